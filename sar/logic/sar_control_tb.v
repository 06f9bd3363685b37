// sar_control_tb: every code of the 10-bit switchback SAR through sar_control
// on the kit's sg13g2_stdcell Verilog models, with a behavioural comparator and
// an ideal CDAC in real arithmetic. Run by sar/logic/testbench.py (iverilog +
// vvp); prints one "FAIL ..." line per failure and a last line of counts.
//
// The kit's cell models are zero-delay; the runner annotates typical delays
// from the kit's liberty (sar_control.sdf, written by sar/logic/typical_sdf.py),
// since with zero delays the settle chain is zero too and the tenth valid's
// fall gives clkc a zero-width pulse (doc/sar_control.md). This bench checks
// the order of events; the times it prints are those of the typical delays
// and the behavioural comparator (the transistor-level ones are ngspice's).
`timescale 1ns/1ps

module sar_control_tb;
  // ideal CDAC, one side: C_X = 512 units, bit k = 2^(k-1) units (k = 1 .. 9),
  // Cs = 1 unit on VSS; top-plate sampling
  localparam real VREF_V = 1.2;
  localparam real VCM_V = 0.6;
  localparam real LSB_V = 2.0 * VREF_V / 1024.0;
  // behavioural comparator: clkc rise to valid rise (the extracted
  // comparator's decision time at tt, 1 LSB, is about 1.0 ns,
  // doc/decision_time.md), clkc fall to both outputs high, valid's NAND
  localparam real T_DEC_NS = 1.0;
  localparam real T_RST_NS = 0.3;
  localparam real T_NAND_NS = 0.05;
  // Clk: 200 ns period, 50 % duty, high = sampling
  localparam real T_HALF_NS = 100.0;
  // allowed for the reset's way from Clk to the drivers (an inverter and
  // RESET_B to Q, about 0.5 ns at the typical delays)
  localparam real T_RESET_NS = 1.0;

  reg clk = 1'b1;
  reg outp = 1'b1, outn = 1'b1;
  wire valid;
  wire sample, sample_b, hold, hold_b, clkc, done;
  wire dp1, dp2, dp3, dp4, dp5, dp6, dp7, dp8, dp9;
  wire dn1, dn2, dn3, dn4, dn5, dn6, dn7, dn8, dn9;
  wire code9, code8, code7, code6, code5, code4, code3, code2, code1, code0;

  sar_control dut (.clk(clk), .outp(outp), .outn(outn), .valid(valid),
                   .sample(sample), .sample_b(sample_b), .hold(hold), .hold_b(hold_b), .clkc(clkc),
                   .dp1(dp1), .dp2(dp2), .dp3(dp3), .dp4(dp4), .dp5(dp5),
                   .dp6(dp6), .dp7(dp7), .dp8(dp8), .dp9(dp9),
                   .dn1(dn1), .dn2(dn2), .dn3(dn3), .dn4(dn4), .dn5(dn5),
                   .dn6(dn6), .dn7(dn7), .dn8(dn8), .dn9(dn9),
                   .code9(code9), .code8(code8), .code7(code7), .code6(code6),
                   .code5(code5), .code4(code4), .code3(code3), .code2(code2),
                   .code1(code1), .code0(code0), .done(done));

  initial $sdf_annotate("sar_control.sdf", dut);

  // bus views for the checks: index k-1 is bit k
  wire [8:0] dp = {dp9, dp8, dp7, dp6, dp5, dp4, dp3, dp2, dp1};
  wire [8:0] dn = {dn9, dn8, dn7, dn6, dn5, dn4, dn3, dn2, dn1};
  wire [9:0] code = {code9, code8, code7, code6, code5, code4, code3, code2, code1, code0};
  wire [9:0] ck = {dut.ck10, dut.ck9, dut.ck8, dut.ck7, dut.ck6,
                   dut.ck5, dut.ck4, dut.ck3, dut.ck2, dut.ck1};
  // sampling state: dp9 = dn9 = 0, all others 1
  localparam [8:0] SAMPLING = 9'b011111111;

  // ---- ideal CDAC -------------------------------------------------------
  real vin, vp, vn, vp_s, vn_s, bot_p_s, bot_n_s;

  // bottom-plate level of a side in units of Vref times bit weight: an input
  // LOW puts the bit's plates at Vrefp (1), HIGH at Vrefn (0); an input that
  // is not 0 or 1 counts as Vrefp and is caught by the state checks
  function real bottom(input [8:0] d);
    integer k;
    begin
      bottom = 0.0;
      for (k = 0; k < 9; k = k + 1)
        if (d[k] !== 1'b1) bottom = bottom + (1 << k);
    end
  endfunction

  task update_plates;
    begin
      if (sample === 1'b1) begin
        vp = VCM_V + vin / 2.0;
        vn = VCM_V - vin / 2.0;
        vp_s = vp; vn_s = vn;
        bot_p_s = bottom(dp); bot_n_s = bottom(dn);
      end else begin
        // charge conservation on the floating top plate
        vp = vp_s + VREF_V * (bottom(dp) - bot_p_s) / 512.0;
        vn = vn_s + VREF_V * (bottom(dn) - bot_n_s) / 512.0;
      end
    end
  endtask

  always @(sample or dp or dn) update_plates;

  // ---- behavioural comparator ------------------------------------------
  // a decision is made only if clkc stays high T_DEC; clkc low resets it
  integer ndec;
  reg [10:1] dec;
  assign #(T_NAND_NS) valid = ~(outp & outn);

  always @(posedge clkc) begin : evaluate
    #(T_DEC_NS - T_NAND_NS);
    ndec = ndec + 1;
    if (vp > vn) begin outn = 1'b0; if (ndec <= 10) dec[ndec] = 1'b1; end
    else begin outp = 1'b0; if (ndec <= 10) dec[ndec] = 1'b0; end
  end

  always @(negedge clkc) begin : resetting
    disable evaluate;
    #(T_RST_NS);
    outp = 1'b1; outn = 1'b1;
  end

  // ---- expected driver state after n decisions (switchback order) ----------
  function [17:0] expected_state(input integer n);
    reg [8:0] p, q;
    integer k;
    begin
      p = SAMPLING; q = SAMPLING;
      if (n >= 1) begin
        if (dec[1]) p[8] = 1'b1; else q[8] = 1'b1;   // MSB of the higher side back to Vrefn
      end
      for (k = 2; k <= 9; k = k + 1)
        if (n >= k) begin
          if (dec[k]) q[9 - k] = 1'b0; else p[9 - k] = 1'b0;  // lower side's d(10-k) to Vrefp
        end
      expected_state = {p, q};
    end
  endfunction

  // ---- bookkeeping of one conversion --------------------------------------
  integer m, failures, conv_failures, codes_right, valid_total, clkc_total;
  integer n_valid, n_clkc, k;
  integer ck_count [1:10];
  integer moves [0:17];
  reg done_seen, converting;
  real t_sample_rise;
  reg [17:0] last_drv;

  task fail(input string what);
    begin
      failures = failures + 1;
      conv_failures = conv_failures + 1;
      $display("FAIL code %0d at %0.3f ns: %0s", m, $realtime, what);
    end
  endtask

  task check_registers(input integer n);
    // after n decisions: registers 1 .. n clocked once each, the rest never;
    // the drivers in the switchback state of those n decisions
    integer j;
    reg [17:0] want;
    begin
      want = expected_state(n);
      for (j = 1; j <= 10; j = j + 1)
        if (ck_count[j] != ((j <= n) ? 1 : 0))
          fail($sformatf("after %0d decisions register %0d was clocked %0d times", n, j, ck_count[j]));
      if ({dp, dn} !== want)
        fail($sformatf("after %0d decisions drivers dp9..1=%b dn9..1=%b, expected dp9..1=%b dn9..1=%b",
                       n, dp, dn, want[17:9], want[8:0]));
    end
  endtask

  // timing at the annotated delays: valid rise to the next clkc rise (the
  // settle wait) and Clk's fall to the tenth valid rise
  real t_valid_rise, t_clk_fall, settle_min_ns, settle_max_ns, tenth_max_ns;

  always @(posedge valid) if (converting) begin
    n_valid = n_valid + 1;
    valid_total = valid_total + 1;
    t_valid_rise = $realtime;
    if (n_valid == 10 && $realtime - t_clk_fall > tenth_max_ns) tenth_max_ns = $realtime - t_clk_fall;
  end

  always @(posedge clkc) begin
    if (sample !== 1'b0) fail("clkc rose while sampling");
    if (hold !== 1'b0 || hold_b !== 1'b1) fail("clkc rose while the comparator's inputs were held");
    if (done !== 1'b0) fail("clkc rose after done");
    if (converting) begin
      n_clkc = n_clkc + 1;
      clkc_total = clkc_total + 1;
      if (n_clkc > 10) fail($sformatf("clkc rose %0d times", n_clkc));
      if (n_valid != n_clkc - 1)
        fail($sformatf("clkc rise %0d after %0d valid pulses", n_clkc, n_valid));
      check_registers(n_clkc - 1);
      if (n_clkc > 1) begin
        if ($realtime - t_valid_rise < settle_min_ns) settle_min_ns = $realtime - t_valid_rise;
        if ($realtime - t_valid_rise > settle_max_ns) settle_max_ns = $realtime - t_valid_rise;
      end
    end
  end

  generate
    genvar g;
    for (g = 1; g <= 10; g = g + 1) begin : ck_edges
      always @(posedge ck[g - 1]) if (converting) ck_count[g] = ck_count[g] + 1;
    end
  endgenerate

  // every driver moves at most once a conversion
  reg [17:0] now_drv;
  always @({dp, dn}) begin
    if (sample === 1'b1 && $realtime - t_sample_rise > T_RESET_NS)
      fail($sformatf("driver moved while sampling: dp=%b dn=%b", dp, dn));
    now_drv = {dp, dn};
    if (converting) begin
      for (k = 0; k < 18; k = k + 1)
        if (now_drv[k] !== last_drv[k]) begin
          moves[k] = moves[k] + 1;
          if (moves[k] > 1) fail($sformatf("driver %0d moved %0d times", k, moves[k]));
        end
    end
    last_drv = {dp, dn};
  end

  always @(posedge done) if (converting) begin
    done_seen = 1'b1;
    if (n_valid != 10) fail($sformatf("done rose after %0d valid pulses", n_valid));
    if (valid !== 1'b0) fail("done rose while valid was high");
    check_registers(10);
    if (code !== m) fail($sformatf("code %0d read at done", code));
  end

  always @(posedge sample) begin
    t_sample_rise = $realtime;
    #(T_RESET_NS);
    if ({dp, dn} !== {SAMPLING, SAMPLING})
      fail($sformatf("sampling state wrong: dp=%b dn=%b", dp, dn));
  end

  always @(negedge sample) begin
    if ({dp, dn} !== {SAMPLING, SAMPLING})
      fail($sformatf("sampling state wrong at its end: dp=%b dn=%b", dp, dn));
    if (clkc !== 1'b0) fail("clkc high at the end of sampling");
    if (hold !== 1'b1 || hold_b !== 1'b0) fail("the comparator's inputs not held at the end of sampling");
  end

  // the comparator's input switches close only after the sampling switches
  // have opened, and open again when sampling starts
  always @(negedge hold) if (sample !== 1'b0) fail("hold fell while sample was high");

  // ---- stimulus: code m's centre, vin = (m - 511.5) LSB -------------------
  task start_conversion;
    integer j;
    begin
      n_valid = 0; n_clkc = 0; ndec = 0; dec = 10'b0;
      done_seen = 1'b0; conv_failures = 0;
      for (j = 1; j <= 10; j = j + 1) ck_count[j] = 0;
      for (j = 0; j < 18; j = j + 1) moves[j] = 0;
      last_drv = {dp, dn};
      converting = 1'b1;
    end
  endtask

  task end_conversion;
    begin
      converting = 1'b0;
      if (!done_seen) fail("done never rose");
      if (n_valid != 10) fail($sformatf("%0d valid pulses", n_valid));
      if (n_clkc != 10) fail($sformatf("%0d clkc pulses", n_clkc));
      if (conv_failures == 0) codes_right = codes_right + 1;
    end
  endtask

  initial begin
    failures = 0; codes_right = 0; valid_total = 0; clkc_total = 0;
    converting = 1'b0; t_sample_rise = 0.0;
    settle_min_ns = 1.0e9; settle_max_ns = 0.0; tenth_max_ns = 0.0;
    for (m = 0; m < 1024; m = m + 1) begin
      vin = (m - 511.5) * LSB_V;
      update_plates;
      #(T_HALF_NS);
      start_conversion;
      clk = 1'b0;
      t_clk_fall = $realtime;
      #(T_HALF_NS);
      end_conversion;
      clk = 1'b1;
    end
    #(T_HALF_NS);
    $display("settle_wait_min_ns = %0.3f, settle_wait_max_ns = %0.3f, tenth_valid_max_ns = %0.3f",
             settle_min_ns, settle_max_ns, tenth_max_ns);
    $display("conversions = %0d, codes_right = %0d, failures = %0d, valid_pulses = %0d, clkc_pulses = %0d",
             m, codes_right, failures, valid_total, clkc_total);
    $finish;
  end
endmodule
