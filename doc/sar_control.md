# The asynchronous SAR control

The control of the switchback SAR (paper, section III C) as structural
Verilog of the kit's sg13g2_stdcell cells (sar/logic/sar_control.v), its
SPICE on the kit's own cell subcircuits (sar/logic/spice.py, `make logic`),
its functional bench on every code (iverilog) and two conversions of its
netlist at transistor level (ngspice, tt) with a behavioural comparator.
With the real comparator and CDAC, on the core's schematic at every corner,
it runs in the conv bench (section 'With the core, at transistor level');
nothing here has been run on the extracted core.

| name here | what was run | tree |
|---|---|---|
| netlist | `make logic` (`python3 -m sar.logic.spice sar/logic/sar_control.v -o build/logic/sar_control.spice`), then `awk '/^X/{print $NF}' build/logic/sar_control.spice \| sort \| uniq -c` | uncommitted, issue 30 (on 323d5f0) |
| loads | `python3 -m sar.logic.typical_sdf sar/logic/sar_control.v` (liberty pin capacitances, typ) | uncommitted, issue 30 (on 323d5f0) |
| functional run | `python3 -m sar.logic.testbench` (iverilog + vvp of sar/logic/sar_control_tb.v, typical delays) | uncommitted, issue 30 (on 323d5f0) |
| zero-delay run | `iverilog -g2012 -o $TMP/tb sar/logic/sar_control_tb.v sar/logic/sar_control.v $KIT/verilog/sg13g2_stdcell.v $KIT/verilog/sg13g2_udp.v`, then `vvp -n tb` in $TMP, a temporary folder (no `-gspecify`: the kit's models as they are, zero delay) | uncommitted, on 95ae2be |
| tt run | `python3 -m pytest -q -s tests/test_sar_control.py -k two_codes` (ngspice 45, sar/logic/sar_control_two_codes.sp) | uncommitted, issue 30 (on 323d5f0) |

$KIT is $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell.

## Ports

Inputs first, in the module's order. Loads are the sums of the kit's typ
liberty pin capacitances (loads run), without wiring.

| port | direction | meaning | load |
|---|---|---|---|
| clk | in | Clk, 50 % duty; high = sampling (every flop held reset) | presents 32.58 fF (buf_4, two inv_4, one delay cell, two OR2; loads run of issue 30) |
| outp | in | comparator output; falls at a decision D = 0 (p below n); high in reset | presents 15.50 fF (ten D pins, A_1 .. A_10) |
| outn | in | comparator output; falls at a decision D = 1 (p above n); high in reset | presents 15.50 fF (ten D pins, B_1 .. B_10) |
| valid | in | NAND(outp, outn), made by the comparator: rises with each decision, falls when it resets | presents 33.52 fF (inverter, ten ANDs, T's clock, the OR4) |
| sample | out | buffered Clk (sg13g2_buf_4) | meant for the NMOS gates of the CMOS sampling switches, about 40 fF |
| sample_b | out | inverted Clk (sg13g2_inv_4) | meant for the PMOS gates of the sampling switches, about 40 fF |
| hold | out | clk_any buffered (sg13g2_buf_4): high while sampling and two delay cells after Clk falls | meant for the PMOS gates of the comparator's input switches (sar/core.py) |
| hold_b | out | clk_any inverted (sg13g2_inv_4) | meant for the NMOS gates of the comparator's input switches |
| clkc | out | the comparator's clock: high = evaluate, low = reset (OR4 then sg13g2_inv_4) | meant for the comparator's clock input, about 10 fF |
| dp1 .. dp9 | out | bottom-plate driver inputs of side p, K = 9 the MSB: high = the bit's plates at Vrefn, low = at Vrefp | meant for the CDAC's driver inverters (sar/cdac.py); their input capacitance is not yet measured |
| dn1 .. dn9 | out | the same for side n | the same |
| code9 .. code0 | out | the code, code9 = D1 (MSB) .. code0 = D10; valid from done rising until Clk rises (then reset to 0) | meant for an output register, not yet drawn |
| done | out | rises at the tenth valid's fall; reset when Clk rises (sg13g2_buf_1) | the same |

Sampling state: dp9 = dn9 = 0 (both MSBs at Vrefp), every other dpK, dnK = 1.

The comparator's benches load outp and outn with 15.5 fF each and valid with
33.5 fF, what this control presents (finding C4; until issue 30 they carried
5 fF and 10 fF).

## The circuit

Every flop is sg13g2_dfrbp_1, reset by rst_b = Clk inverted (one inv_4 for
31 RESET_B pins, 159.12 fF): all flops are 0 while sampling, which is the
drivers' sampling state and code 0.

**Decision registers.** Decision k (k = 1 .. 10) is a pair of flops on one
gated clock ck_k: A_k takes outp (Q = 1 for D = 1), B_k takes outn (Q = 1 for
D = 0). outp and outn each drive ten D pins, so the comparator's two
outputs see the same load; B_10 drives nothing and is kept for that alone.
The drivers are flop outputs with no gate between: dp9 = A_1.Q, dn9 = B_1.Q
(after comparison 1 the higher side's MSB returns to Vrefn), and for
k = 2 .. 9 dn(10-k) = A_k.Q_N, dp(10-k) = B_k.Q_N (after comparison k one
capacitor of the lower side rises to Vrefp). Each driver is one clock-to-Q
after ck_k and makes at most one edge a conversion. code(10-k) = A_k.Q for
k = 2 .. 10; code9 comes from A_1.Q_N through an inverter so that dp9's net
carries the CDAC driver alone.

**Sequencer.** A thermometer shift register S_1 .. S_10 clocked on valid's
fall (its clock is valid inverted), S_1.D from a tie cell (sg13g2_tiehi;
the generator refuses a constant on a pin). ck_1 = AND2(valid, S_1.Q_N),
ck_k = AND3(valid, S_(k-1).Q, S_k.Q_N): ck_k is high during the k-th valid
pulse only. S changes only while valid is low, and every AND sees valid = 0
by then, so the gated clocks cannot glitch. done = S_10.Q (buffered for the
port; the clkc gate takes S_10.Q directly).

**Settle wait.** A toggle flop T (clock valid, D = T.Q_N) toggles at each
valid rise, when the decision flops switch the DAC; T.Q goes down six
sg13g2_dlygate4sd3_1 to T_dly, and unsettled = XOR(T.Q, T_dly) is high for
the chain's delay after every valid rise. The chain carries a level, so it
cannot swallow a short valid pulse. The wait is measured from the switching
(valid's rise), not from the comparator's reset.

**The comparator's input switches.** clk_any = OR2(clk, clk through two
delay cells) rises with Clk at once and falls two delay cells after Clk
falls; hold (buf_4) and hold_b (inv_4) carry it to the core, where they keep
the comparator's inputs off the top plates while sampling (the core clamps
those inputs on sample; finding Q1, doc/sar_core.md). They close the input switches only after
sample has fallen, so the sampling switches are open first.

**clkc.** clkc = NOR(clk_wait, valid, unsettled, done), drawn as an OR4 and an
inv_4 so that the comparator's clock input gets a sharp edge (its benches
drive it with 50 ps edges) rather than a NOR4's slow rise. clk_wait =
OR2(clk, clk through eight delay cells): it rises with Clk at once and falls
six delay cells after clk_any, so the first comparison starts after the
comparator's preamplifier has settled on the plates that the input switches
have just joined.

**Glitches, reasoned from the gates.** clkc rises only when the last of its four inputs
falls, and each input makes one edge then. That leaves three timing
conditions, which structure does not prove; the tt run measures their
margins (below):

1. each bit: unsettled rises one clock-to-Q (T) and one XOR after valid
   rises, and valid must still be high then; valid's high time is the OR4 and
   inverter, the comparator's reset and its NAND. If valid fell first, clkc
   would pulse before the DAC had switched.
2. the tenth valid's fall: done rises one inverter and one clock-to-Q (S_10)
   after valid falls, and unsettled (high since that valid rose) must still
   be high then, or clkc pulses an eleventh time.
3. Clk rising with done high: clk_wait rises through one OR2 before done falls
   through the reset inverter and RESET_B-to-Q.

The drivers, code and done are flop outputs (code9 one inverter of one);
sample and sample_b one cell of Clk each.

## Cells

From the netlist run (its count rerun at issue 30): 69 cells.

| cell | count | role |
|---|---|---|
| sg13g2_dfrbp_1 | 31 | 20 decision flops, 10 sequencer flops, T |
| sg13g2_and3_1 | 9 | ck_2 .. ck_10 |
| sg13g2_and2_1 | 1 | ck_1 |
| sg13g2_dlygate4sd3_1 | 14 | six in the settle chain, two on clk_any, six more on clk_wait |
| sg13g2_inv_4 | 4 | sample_b, hold_b, rst_b, clkc |
| sg13g2_inv_1 | 2 | valid inverted (the sequencer's clock), code9 |
| sg13g2_buf_4 | 2 | sample, hold |
| sg13g2_buf_1 | 1 | done |
| sg13g2_xor2_1 | 1 | unsettled |
| sg13g2_or2_1 | 2 | clk_any, clk_wait |
| sg13g2_or4_1 | 1 | the clkc gate |
| sg13g2_tiehi | 1 | S_1's input |

## The generator

`python3 -m sar.logic.spice DESIGN.v -o OUT.spice` (sar/logic/spice.py).
yosys parses the design (`read_verilog -noautowire`, `hierarchy -top`,
`write_json` to a temporary file). The cells come to yosys from the kit's
typ liberty (`read_liberty -lib`), not from the kit's sg13g2_stdcell.v:
yosys 0.69 stops on that file's specify blocks (line 165, a conditional path;
with `-specify`, line 42, `ifnone`). The output is `.subckt sar_control <ports in order> VDD VSS`, one X
line per instance in the Verilog's order with its nets in the order of the
cell's .subckt line in the kit's sg13g2_stdcell.spice (VDD and VSS on the
cell's VDD and VSS), then `.ends`; its first line says what generated it,
with which command, from which file. Nets keep their Verilog names; any
character other than a letter, a digit or _ becomes _, and two names that
then meet (SPICE does not tell case apart), or a net named 0, gnd, vdd or
vss, stop the run.

It stops with one line and a non-zero exit, writing nothing, on: a missing
design file, no yosys on PATH, a yosys error (a syntax error, an undeclared
net, behavioural `always`), JSON it cannot read or that lacks what it needs,
a cell the kit's SPICE does not define, a pin the kit's subckt lacks, a pin
left open or omitted, a constant on a pin or a port (a tie cell is
required), a yosys cell such as `$and` (an `assign` with logic), a bus or
inout port, two ports on one net, a net with a load and no driver or with
two drivers. tests/test_sar_control.py plants each of these on a copy in a
temporary folder (a fake yosys on PATH for the unreadable JSON, a PATH
without yosys), except JSON that parses but lacks a key, a constant on a
port, an inout port and the name collisions, which are not planted.

## The functional bench (iverilog)

sar/logic/sar_control_tb.v converts every code 0 .. 1023 at its centre
(vin = (m - 511.5) LSB, LSB = 2 x 1.2 V / 1024), Clk period 200 ns. Around the
control, on the kit's Verilog models: a behavioural comparator (clkc rising
to valid rising 1.0 ns, about the extracted comparator's decision time at
tt and 1 LSB in doc/decision_time.md; clkc falling to both outputs high
0.3 ns; valid's NAND 0.05 ns; a clkc pulse that ends before the decision
makes none) and an ideal CDAC in real arithmetic (top-plate sampling, per
side 512 units, bit k = 2^(k-1), Cs = 1 unit on VSS, Vref = 1.2 V, vcm =
0.6 V). It checks: the code at done; ten valid and ten clkc rises a
conversion; at each clkc rise and at done, that registers 1 .. n were
clocked once each and the others never after n decisions, and that the
drivers are in the switchback state of those n decisions; each driver moves
at most once; done rises after the tenth valid has fallen; no clkc rise
while sampling or after done; every driver in its sampling state from 1 ns
after sample rises until sample falls. One line per failure, then the
counts.

The kit's Verilog models are zero-delay, and with zero delays condition 2
above fails by construction: the zero-delay run gave every code right but
an eleventh, zero-width clkc pulse in every conversion
(`conversions = 1024, codes_right = 0, failures = 2048, valid_pulses =
10240, clkc_pulses = 11264`; its 2048 lines are "clkc rose 11 times" and
"11 clkc pulses", 1024 each). So sar/logic/testbench.py annotates typical
delays: sar/logic/typical_sdf.py writes an SDF from the kit's typ liberty,
each arc's cell_rise and cell_fall at an input transition of 0.0966 ns and
the liberty pin load on the instance's output net (slews do not propagate;
the slowest of a cell's conditional arcs), and the bench runs with
`iverilog -gspecify` and `$sdf_annotate`. The runner fails if iverilog or vvp
is missing, the design file is missing, the compile fails, vvp prints any
SDF warning or error (an SDF it cannot open, an instance it cannot find), or
the bench ends without its counts line.

Functional run: `conversions = 1024, codes_right = 1024, failures = 0,
valid_pulses = 10240, clkc_pulses = 10240`; at these typical delays the
settle wait (valid rising to the next clkc rising) was 2.97 .. 3.02 ns and
the tenth valid came at most 40.55 ns after Clk fell (the bench's
comparator, not the transistor-level figures below). A copy of the design
with dp1 and dn1 exchanged on their flops (A_9.Q_N and B_9.Q_N) makes the
bench report failures (`test_swapped_drivers_are_caught`).

## Timing of one conversion at tt (ngspice)

The netlist from the generator, the kit's sg13g2_stdcell.spice and models
(`.lib cornerMOSlv.lib mos_tt`, PSP through the kit's OSDI), 1.2 V, in
sar/logic/sar_control_two_codes.sp with bench elements around it: the
comparator as XSPICE digital models between bridges (the input's sign taken
at clkc's rise, outputs falling 0.9 ns after clkc rises, 50 ps edges, back
high 0.3 ns after clkc falls, valid's NAND 0.05 ns), an ideal CDAC of
capacitors on B-source bottom plates, ideal sampling switches driven by
sample, 40 fF on sample and on sample_b, 10 fF on clkc, 5 fF on each driver
net (a stand-in for the CDAC driver's gate). Two conversions: code 511 and
code 512 at their centres (-0.5 and +0.5 LSB, the major carry: every
decision after the first goes the other way), each converted to its code,
with the drivers in switchback order, one per valid, between that valid and
the next (`test_two_codes_at_tt`). Maximum time step 20 ps: against a run of
the same deck at 5 ps (a one-off run at the tree of 95ae2be, before the
first comparison's wait grew, not kept) the tenth valid came 0.4 % later
(34.67 against 34.53 ns) and the first clkc 0.4 % later (1.094 against
1.090 ns); not repeated since. Without a step limit (ngspice's own
control, one-off trial runs of the first 12 ns of an earlier form of the deck
whose comparator model was RC delays, not kept) Clk falling to the first
clkc, a path through the control's cells alone, read 1.155 ns against
1.090 ns at 5 ps.

Events of conversion 1 (code 511), in ns from Clk falling through 0.6 V, each
edge through 0.6 V (tt run). Conversion 2 (code 512) is the same within
0.021 ns, with dp9 .. dp1 in place of dn9 .. dn1.

| k | clkc rises | valid k rises | driver switches |
|---|---|---|---|
| 1 | 3.250 | 4.232 | dn9 rises, 4.528 |
| 2 | 6.829 | 7.808 | dn8 falls, 8.105 |
| 3 | 10.492 | 11.477 | dn7 falls, 11.767 |
| 4 | 14.075 | 15.062 | dn6 falls, 15.353 |
| 5 | 17.749 | 18.733 | dn5 falls, 19.023 |
| 6 | 21.332 | 22.318 | dn4 falls, 22.609 |
| 7 | 25.002 | 25.986 | dn3 falls, 26.277 |
| 8 | 28.585 | 29.572 | dn2 falls, 29.862 |
| 9 | 32.256 | 33.240 | dn1 falls, 33.530 |
| 10 | 35.839 | 36.825 | none |

done rises at 37.755 ns; clkc stays low after the tenth valid until Clk
rises. Clk falling to the tenth valid rising: 36.825 ns (conversion 1) and
36.816 ns (conversion 2). The first clkc comes 3.250 ns after Clk falls,
eight delay cells, an OR2, the OR4 and the inverter (1.094 ns with the two
delay cells of 95ae2be). Settle wait, valid rising to the next clkc rising:
2.598 .. 2.687 ns (the longer waits alternate with T's edge: the chain's
rising and falling delays differ); from a driver's switching to the next
clkc rising it is 2.30 .. 2.40 ns. The comparator model's clkc-to-valid time
is 0.985 ns. The three conditions, as margins at tt with this comparator
model:

| condition | margin (tt run) |
|---|---|
| 1. valid falls after unsettled rises | 0.225 ns (valid is high 0.521 ns at most) |
| 2. unsettled falls after done (S_10) rises, tenth valid | 1.554 ns |
| 3. done (S_10) falls after clk_wait rises, Clk rising | 0.316 ns |

Condition 1 has the thinnest margin, and it rests on the comparator model's
reset time (0.3 ns from clkc falling). A comparator that resets about 0.2 ns
faster would leave none: clkc would rise for a moment before unsettled rises.
It is to be measured with the real comparator in the conversion bench.

The ngspice test took 132 s in the tt run and 120.5 s in a later run of
the whole file (`python3 -m pytest -q -s --durations=8
tests/test_sar_control.py`: 23 passed in 124.8 s, the same figures), not
the 60 s asked of it:
about 1,240 PSP devices at about 10 ms a Newton iteration on one thread,
and the cells' edges hold the time step to a few ps whatever the step limit.

## Waveforms

doc/sar_control.png: the conversion of code 256 at tt with the real
comparator and CDAC on the core's schematic (Clk, clkc, Valid, done and the
two top plates), drawn by `python3 -m sar.studies.conv_report` from the conv
bench's run named in doc/conversions.md.

## With the core, at transistor level

The conv bench (sar/benches/conv.py, doc/sar_core.md) runs this netlist with
the core's schematic at every corner: eight conversions a corner, each with
ten Valid rises and ten clkc rises (a glitch of clkc past half the supply
fails the run), the code read at done. Codes, bit cycles and energies at each
corner: doc/conversions.md. The real comparator there carries the loads
above; its decision time with them is inside each bit cycle that the bench
times.

## Not covered

- Mismatch: the conv bench runs without it. Since issue 13 it runs on the
  extracted core (the control itself is simulated from its stdcell
  netlists, not laid out; doc/sar_core.md, 'The conversions'). The margins of the table above are of
  the functional bench's comparator model at tt; with the real comparator
  only the count of clkc and Valid rises is checked, at each corner.
- The settle chain's length (six delay cells) is not yet judged against the
  CDAC's settling: doc/cdac.md checks 3 ns after the driver input switches
  at ss_cold and ss_hot, while this wait, from the driver input switching to
  the next clkc, is 2.30 .. 2.40 ns at tt (longer at ss, where the chain slows
  too, not run).
- The comparator's own benches carry this control's loads (15.5 fF on outp
  and outn, 33.5 fF on valid) since issue 30; their rows are the sign-off's.
- The flops take outp and outn one AND3 after valid rises; a slow decision
  that crosses valid's NAND threshold before the falling output crosses the
  flop's could set both A_k and B_k (both sides switch). With the
  behavioural comparator's 50 ps edges this cannot happen; it is not checked
  with the real comparator.
- sample_b comes from one inverter and sample from a two-stage buffer, so
  sample_b switches first by about one stage. The sampled-charge bench
  (doc/sar_core.md) drives the core's sample, sample_b, hold and hold_b
  through the same kit cells as this control, so its switches' part has
  that skew in it.
- The drivers return to their sampling state one inverter and one
  RESET_B-to-Q after Clk rises, while the sampling switches are already
  closing (about 0.5 ns at typical delays).
