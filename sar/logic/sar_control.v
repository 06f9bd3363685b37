// sar_control: the asynchronous SAR control of the switchback ADC (paper,
// section III C), structural Verilog of sg13g2_stdcell cells only. Clk high
// samples; after Clk falls it runs the comparator ten times, each time as soon
// as the comparator has reset and the DAC has settled, and drives the CDAC's
// bottom plates in the switchback order. Method and figures: doc/sar_control.md.
//
// Driver inputs (CDAC): dpK/dnK HIGH puts bit K's bottom plates at Vrefn, LOW at
// Vrefp (K = 9 the MSB). Sampling state: dp9 = dn9 = 0, every other dpK, dnK = 1.
//
// Glitch-free outputs, by hand: the order of events, plus three timing
// conditions on clkc named at its gate (structure does not prove them; the
// ngspice test measures their margins at tt, doc/sar_control.md):
//  - dpK, dnK, codeK: each is a flop output (or, for code9, one inverter of
//    one). A flop of decision register k is clocked once per conversion (by
//    ck_k) and reset once (while Clk is high); its D (outp or outn) is steady
//    from before valid rises until the comparator resets, which needs clkc to
//    fall first, so the captured level does not change under the clock.
//  - ck_k: the sequencer S changes only at valid's fall (its clock is valid
//    inverted), while every AND gate already sees valid = 0; S has settled
//    long before the next valid rise (one comparator decision away).
//  - clkc: see the comment at its gate.
//  - sample, sample_b: one buffer or inverter of clk each; hold, hold_b: one
//    buffer or inverter of clk_any each.
`timescale 1ns/10ps

module sar_control (clk, outp, outn, valid,
                    sample, sample_b, hold, hold_b, clkc,
                    dp1, dp2, dp3, dp4, dp5, dp6, dp7, dp8, dp9,
                    dn1, dn2, dn3, dn4, dn5, dn6, dn7, dn8, dn9,
                    code9, code8, code7, code6, code5, code4, code3, code2, code1, code0,
                    done);
  input  clk, outp, outn, valid;
  output sample, sample_b, hold, hold_b, clkc;
  output dp1, dp2, dp3, dp4, dp5, dp6, dp7, dp8, dp9;
  output dn1, dn2, dn3, dn4, dn5, dn6, dn7, dn8, dn9;
  output code9, code8, code7, code6, code5, code4, code3, code2, code1, code0;
  output done;

  // sampling switches, reset
  // the CMOS sampling switches' gates, about 40 fF each: the kit's x4 cells
  sg13g2_buf_4 sample_buf (.X(sample), .A(clk));
  sg13g2_inv_4 sample_inv (.Y(sample_b), .A(clk));
  // rst_b holds all 31 flops in reset while Clk is high (31 RESET_B pins,
  // about 160 fF by the typ liberty): an x4 inverter
  wire rst_b;
  sg13g2_inv_4 rst_inv (.Y(rst_b), .A(clk));

  // sequencer: thermometer shift register on valid's fall
  // S_k = 1 once k decisions have been made; S shifts only while valid is low,
  // so the gated clocks ck_k (which all contain valid) cannot glitch.
  wire valid_b, hi;
  wire s1, s2, s3, s4, s5, s6, s7, s8, s9, s10;
  wire s1_b, s2_b, s3_b, s4_b, s5_b, s6_b, s7_b, s8_b, s9_b, s10_b;
  sg13g2_inv_1 valid_inv (.Y(valid_b), .A(valid));
  // the shift register's input: a tie cell, not a constant on a D pin
  sg13g2_tiehi tie_hi (.L_HI(hi));
  sg13g2_dfrbp_1 seq1  (.Q(s1),  .Q_N(s1_b),  .CLK(valid_b), .D(hi), .RESET_B(rst_b));
  sg13g2_dfrbp_1 seq2  (.Q(s2),  .Q_N(s2_b),  .CLK(valid_b), .D(s1), .RESET_B(rst_b));
  sg13g2_dfrbp_1 seq3  (.Q(s3),  .Q_N(s3_b),  .CLK(valid_b), .D(s2), .RESET_B(rst_b));
  sg13g2_dfrbp_1 seq4  (.Q(s4),  .Q_N(s4_b),  .CLK(valid_b), .D(s3), .RESET_B(rst_b));
  sg13g2_dfrbp_1 seq5  (.Q(s5),  .Q_N(s5_b),  .CLK(valid_b), .D(s4), .RESET_B(rst_b));
  sg13g2_dfrbp_1 seq6  (.Q(s6),  .Q_N(s6_b),  .CLK(valid_b), .D(s5), .RESET_B(rst_b));
  sg13g2_dfrbp_1 seq7  (.Q(s7),  .Q_N(s7_b),  .CLK(valid_b), .D(s6), .RESET_B(rst_b));
  sg13g2_dfrbp_1 seq8  (.Q(s8),  .Q_N(s8_b),  .CLK(valid_b), .D(s7), .RESET_B(rst_b));
  sg13g2_dfrbp_1 seq9  (.Q(s9),  .Q_N(s9_b),  .CLK(valid_b), .D(s8), .RESET_B(rst_b));
  sg13g2_dfrbp_1 seq10 (.Q(s10), .Q_N(s10_b), .CLK(valid_b), .D(s9), .RESET_B(rst_b));

  // ck_k: high only during the k-th valid pulse (S_(k-1) = 1, S_k = 0)
  wire ck1, ck2, ck3, ck4, ck5, ck6, ck7, ck8, ck9, ck10;
  sg13g2_and2_1 ck1_and  (.X(ck1),  .A(valid), .B(s1_b));
  sg13g2_and3_1 ck2_and  (.X(ck2),  .A(valid), .B(s1), .C(s2_b));
  sg13g2_and3_1 ck3_and  (.X(ck3),  .A(valid), .B(s2), .C(s3_b));
  sg13g2_and3_1 ck4_and  (.X(ck4),  .A(valid), .B(s3), .C(s4_b));
  sg13g2_and3_1 ck5_and  (.X(ck5),  .A(valid), .B(s4), .C(s5_b));
  sg13g2_and3_1 ck6_and  (.X(ck6),  .A(valid), .B(s5), .C(s6_b));
  sg13g2_and3_1 ck7_and  (.X(ck7),  .A(valid), .B(s6), .C(s7_b));
  sg13g2_and3_1 ck8_and  (.X(ck8),  .A(valid), .B(s7), .C(s8_b));
  sg13g2_and3_1 ck9_and  (.X(ck9),  .A(valid), .B(s8), .C(s9_b));
  sg13g2_and3_1 ck10_and (.X(ck10), .A(valid), .B(s9), .C(s10_b));

  // decision registers: a pair of flops per decision
  // A_k takes outp (Q = 1 for D = 1), B_k takes outn (Q = 1 for D = 0): outp
  // and outn each see ten D pins, so the comparator's two outputs are loaded
  // alike (B_10 is kept for that alone). The drivers are flop outputs with no
  // gate between: one clock-to-Q after ck_k, and nothing that can glitch.
  // Outputs that drive nothing are named *_nc (the netlist leaves no pin open).
  wire a1_qn, b1_qn;
  // decision 1: the higher side's MSB returns to Vrefn (dp9 or dn9 rises)
  sg13g2_dfrbp_1 dec1_a (.Q(dp9), .Q_N(a1_qn), .CLK(ck1), .D(outp), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec1_b (.Q(dn9), .Q_N(b1_qn), .CLK(ck1), .D(outn), .RESET_B(rst_b));
  // code9 = D1 through one inverter from Q_N, so that dp9's net carries the
  // CDAC driver alone
  sg13g2_inv_1 code9_inv (.Y(code9), .A(a1_qn));

  // decisions 2 .. 9: one capacitor of the lower side rises to Vrefp:
  // D = 1 -> dn(10-k) falls (A_k.Q_N), D = 0 -> dp(10-k) falls (B_k.Q_N)
  wire b2_q_nc, b3_q_nc, b4_q_nc, b5_q_nc, b6_q_nc, b7_q_nc, b8_q_nc, b9_q_nc;
  sg13g2_dfrbp_1 dec2_a (.Q(code8),   .Q_N(dn8), .CLK(ck2), .D(outp), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec2_b (.Q(b2_q_nc), .Q_N(dp8), .CLK(ck2), .D(outn), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec3_a (.Q(code7),   .Q_N(dn7), .CLK(ck3), .D(outp), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec3_b (.Q(b3_q_nc), .Q_N(dp7), .CLK(ck3), .D(outn), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec4_a (.Q(code6),   .Q_N(dn6), .CLK(ck4), .D(outp), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec4_b (.Q(b4_q_nc), .Q_N(dp6), .CLK(ck4), .D(outn), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec5_a (.Q(code5),   .Q_N(dn5), .CLK(ck5), .D(outp), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec5_b (.Q(b5_q_nc), .Q_N(dp5), .CLK(ck5), .D(outn), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec6_a (.Q(code4),   .Q_N(dn4), .CLK(ck6), .D(outp), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec6_b (.Q(b6_q_nc), .Q_N(dp4), .CLK(ck6), .D(outn), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec7_a (.Q(code3),   .Q_N(dn3), .CLK(ck7), .D(outp), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec7_b (.Q(b7_q_nc), .Q_N(dp3), .CLK(ck7), .D(outn), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec8_a (.Q(code2),   .Q_N(dn2), .CLK(ck8), .D(outp), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec8_b (.Q(b8_q_nc), .Q_N(dp2), .CLK(ck8), .D(outn), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec9_a (.Q(code1),   .Q_N(dn1), .CLK(ck9), .D(outp), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec9_b (.Q(b9_q_nc), .Q_N(dp1), .CLK(ck9), .D(outn), .RESET_B(rst_b));

  // decision 10: the LSB of the code; nothing switches
  wire a10_qn_nc, b10_q_nc, b10_qn_nc;
  sg13g2_dfrbp_1 dec10_a (.Q(code0),    .Q_N(a10_qn_nc), .CLK(ck10), .D(outp), .RESET_B(rst_b));
  sg13g2_dfrbp_1 dec10_b (.Q(b10_q_nc), .Q_N(b10_qn_nc), .CLK(ck10), .D(outn), .RESET_B(rst_b));

  // done
  // S_10 rises at the tenth valid's fall. The port gets its own buffer so that
  // the load outside does not slow the clkc gate's input.
  sg13g2_buf_1 done_buf (.X(done), .A(s10));

  // DAC settling wait, measured from the DAC's switching
  // T toggles at each valid rise, when the decision flops switch the DAC; the
  // level (not a pulse) goes down six delay cells, so unsettled = T xor T_dly
  // is high for the chain's delay after every valid rise, however short valid
  // is. Ten toggles a conversion: T is back at 0 when the reset comes.
  wire t_q, t_qn, t_d1, t_d2, t_d3, t_d4, t_d5, t_dly, unsettled;
  sg13g2_dfrbp_1 settle_t (.Q(t_q), .Q_N(t_qn), .CLK(valid), .D(t_qn), .RESET_B(rst_b));
  sg13g2_dlygate4sd3_1 settle_dly1 (.X(t_d1),  .A(t_q));
  sg13g2_dlygate4sd3_1 settle_dly2 (.X(t_d2),  .A(t_d1));
  sg13g2_dlygate4sd3_1 settle_dly3 (.X(t_d3),  .A(t_d2));
  sg13g2_dlygate4sd3_1 settle_dly4 (.X(t_d4),  .A(t_d3));
  sg13g2_dlygate4sd3_1 settle_dly5 (.X(t_d5),  .A(t_d4));
  sg13g2_dlygate4sd3_1 settle_dly6 (.X(t_dly), .A(t_d5));
  sg13g2_xor2_1 settle_xor (.X(unsettled), .A(t_q), .B(t_dly));

  // the comparator's input switches, and the first comparison's wait
  // hold (and hold_b, its inverse) keeps the comparator's input switches
  // open, its inputs off the top plates, while Clk is high; the core clamps
  // those inputs on sample (doc/sar_core.md, finding Q1). clk_any rises with clk at once and falls two delay cells after clk
  // falls, when sample has fallen: the input switches close only after the
  // sampling switches have opened. clk_wait falls six delay cells later
  // still, so that the comparator's preamplifier has settled on the plates
  // before the first comparison.
  wire clk_d1, clk_dly, clk_any;
  sg13g2_dlygate4sd3_1 clk_dly1 (.X(clk_d1),  .A(clk));
  sg13g2_dlygate4sd3_1 clk_dly2 (.X(clk_dly), .A(clk_d1));
  sg13g2_or2_1 clk_or (.X(clk_any), .A(clk), .B(clk_dly));
  // the input switches' gates, NMOS on hold_b and PMOS on hold: x4 cells
  sg13g2_buf_4 hold_buf (.X(hold), .A(clk_any));
  sg13g2_inv_4 hold_inv (.Y(hold_b), .A(clk_any));
  wire clk_w1, clk_w2, clk_w3, clk_w4, clk_w5, clk_wdly, clk_wait;
  sg13g2_dlygate4sd3_1 wait_dly1 (.X(clk_w1),   .A(clk_dly));
  sg13g2_dlygate4sd3_1 wait_dly2 (.X(clk_w2),   .A(clk_w1));
  sg13g2_dlygate4sd3_1 wait_dly3 (.X(clk_w3),   .A(clk_w2));
  sg13g2_dlygate4sd3_1 wait_dly4 (.X(clk_w4),   .A(clk_w3));
  sg13g2_dlygate4sd3_1 wait_dly5 (.X(clk_w5),   .A(clk_w4));
  sg13g2_dlygate4sd3_1 wait_dly6 (.X(clk_wdly), .A(clk_w5));
  sg13g2_or2_1 wait_or (.X(clk_wait), .A(clk), .B(clk_wdly));
  // the comparator's clock
  // clkc = NOR(clk_wait, valid, unsettled, done): an OR4 and an x4 inverter, so
  // that the comparator's clock input (about 10 fF) gets an edge as sharp as
  // the one it was characterised with, rather than a NOR4's slow rise.
  // No glitch, by hand: clkc rises only when the last of its inputs falls,
  // and each input makes a single edge then. Three timing conditions:
  //  1. each bit: unsettled rises one clock-to-Q (T) and one XOR after valid
  //     rises; valid must still be high then (valid's high time is this OR4
  //     and inverter, the comparator's reset and its NAND), or clkc pulses
  //     before the DAC has switched.
  //  2. the tenth valid's fall: done rises one inverter and one clock-to-Q
  //     (S_10) after valid falls; unsettled, high since that valid rose, must
  //     still be high then (six delay cells against valid's high time plus
  //     those two), or clkc pulses once more.
  //  3. Clk rising with done high: clk_wait rises through one OR2 before done
  //     falls through the reset inverter and RESET_B-to-Q.
  // With zero-delay cell models condition 2 fails by construction (the chain
  // is zero too): the functional bench runs on typical delays.
  wire clkc_or;
  sg13g2_or4_1 clkc_or4 (.X(clkc_or), .A(clk_wait), .B(valid), .C(unsettled), .D(s10));
  sg13g2_inv_4 clkc_inv (.Y(clkc), .A(clkc_or));
endmodule
