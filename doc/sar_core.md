# The SAR core

The analog core of the 10-bit switchback SAR ADC (sar/core.py, cell
`sar_core`): both sides of the 10-bit CDAC with their drivers, a
bootstrapped sampling switch a side (sar/switches.py, cell `boot_switch`),
the comparator's input switches and clamps, and the comparator, laid out
whole (section 'The layout'), and how its conversions are run at transistor
level with the SAR control (doc/sar_control.md). Since issue 13 the
sign-off lists the core with its layout, so every bench on `sar_core` runs
on the core's extracted netlist (Magic, parasitics "c"); the figures below
that name a run on the schematic are from before.

## Ports

In the record's order (sar/core.PORTS):

| port | direction | meaning |
|---|---|---|
| vip, vin | in | the differential input, sampled onto the top plates while sample is high |
| sample, sample_b | in | the sampling phase, from the control's Clk: high (sample_b low) the bootstrapped switches join the inputs to the top plates; low, their boost capacitors charge. sample also clamps the comparator's inputs |
| hold, hold_b | in | the comparator's input switches: hold high (hold_b low) keeps them open, from the start of sampling until after sample has fallen (the control's clk_any) |
| clkc | in | the comparator's clock: high evaluates, low resets |
| dp1 .. dp9, dn1 .. dn9 | in | the CDAC's driver inputs, side p and side n, bit 9 the MSB: high puts the bit's bottom plates at vrefn, low at vrefp |
| outp, outn | out | the comparator's outputs: both high in reset; outn falls when xp is above xn, outp when it is below |
| valid | out | NAND(outp, outn): rises with each decision, falls when the comparator resets |
| ibias | in | the comparator's bias: a current drawn from it (the benches draw 7.5 uA), mirrored 1:8 into the preamplifier's tail |
| vrefp, vrefn | in | the references of the bottom-plate drivers (the benches tie them to VDD and VSS) |
| VDD, VSS | supply | 1.2 V and ground |

Inside: the top plates xp and xn, the comparator's inputs gp and gn, and
the instances `side_p` and `side_n` (cdac10_side: one side's array over its
driver bank), `bsp` and `bsn` (boot_switch), `isp` and `isn`
(sample_switch, the comparator's input switches), `clamp` (input_clamp)
and `cmp` (comparator). In the extracted netlist, which is flat, an inner
net keeps its schematic name with the instance's SPICE name before it
(xcmp_on is the comparator's on, xbsp_g the P sampling switch's gate); the
bit groups' bottom-plate nets, which no label names in the top cell, get
Magic's names.

## The layout

The floorplan of architecture section 3.3, drawn by sar/core.py:

- The array compiler (ouray_tiles.array.place) places one row of three
  sites: the P side of the CDAC (cdac10_side, its 16 x 32 array in a
  one-unit dummy ring over its driver bank), the comparator (turned MX, so
  that its input pair sits near the switches above it) in the centre lane,
  and the N side mirrored (MY). The lane is as tall as a side and as wide
  as the comparator's channel, a sampling switch and 2 um of margin either
  side of the comparator's axis, so the two arrays are mirror images about
  the comparator, and the bit drivers lie along the arrays' outer (bottom)
  edges.
- In the lane beside the comparator, above the references' crossing: the
  two bootstrapped sampling switches, P left, N its mirror image right.
  Above the comparator: the clamps (input_clamp, on the axis), then the
  two input switches, P left, N its mirror image right.
- Each top plate is one TopMetal1 sheet inside its array's dummy ring. It
  leaves the array on TopMetal2 (a 2 um strap over the ring) to a stack
  down to Metal3 on its sampling switch's b, and from there on Metal3 up
  the lane and Metal4 across to its input switch's a. TopMetal2 is new to
  the library (ouray_tiles/tech.py: TV2.a .. TV2.d, TM2.a, TM2.b).
- The two driver banks' references (vrefn, vrefp on Metal2) and rings
  (VSS, VDD on Metal1) cross the lane on Metal4 at the banks' height, over
  the comparator, which uses no Metal4; the comparator's VDD and VSS trunks
  land on them and carry the supplies up the lane to the switches.
- gp and gn run from the clamps' drains and the input switches' b to the
  comparator's input trunks on Metal4 lines of one length a side (from the
  same x), 210 nm apart (M4.b), and Metal3 risers of like length.
- Ports are labelled on metal in the top cell: the references and supplies
  on their Metal4 crossings at the axis, the driver inputs on the banks'
  Metal4 buses, vip and vin on the sampling switches' a trunks, sample and
  sample_b on their Metal4 lines across the lane, hold and hold_b above the
  input switches, and the comparator's ports on its own trunks.

## The sampling switches

Each side's sampling switch is bootstrapped (issue 30; sar/switches.py,
BOOT_DEVICES; drawn as the cell boot_switch in issue 13): an NMOS of 0.5 um / 0.13 um whose gate, while sample is
high, is the top plate of a boost capacitor (cap_cmim, 11.5 um a side, about
200 fF) whose bottom plate is on the input. While sample is low the
capacitor charges to the supply (M1 and M3) and M7 and M8 hold the gate at
VSS; when sample rises, M6B and M6 turn on M4, which puts the capacitor's
top plate on the gate, and M5 puts its bottom plate on the input. The gate
then stands about a supply above the input whatever the input, so the
channel's charge, and the charge it leaves on the plate when it opens,
hardly follow the input. M7, a thick-oxide NMOS (the kit's nmosHV,
2 um / 0.45 um, gate on VDD), keeps the boosted gate off M8. Until issue 30
the switch was a transmission gate of 6 um of NMOS and 6 um of PMOS
(`sample_switch`, which is now the comparator's input switch, below): its
two devices' channel charges both follow the input in the same sense (the
NMOS's electrons fall and the PMOS's holes rise as the input rises), and
their injection made 0.65 to 0.90 LSB at full scale (the attempts are in
doc/comparator.md, section 'The sampled charge (finding Q1)').

Voltages beyond the thin oxide's supply, read off a transient at ss_cold and
ff_hot of an experimental netlist of issue 30 with the same devices (not
kept):
the switch's gate stands up to 2.32 V above the substrate while on (its
channel, at the input, keeps the gate-channel voltage near the supply); the
boost capacitor's top plate and the NWell of M3 and M4 reach 2.32 V; M7
(thick oxide) sees 2.1 V from drain to source; and the switch's gate stands
up to 1.92 V above the top plate for a few ns at the start of sampling,
while the plate still holds the last conversion's value. The last is a
stress on the thin oxide that neither issue 30 nor the core's layout (issue
13) resolves: the layout draws the switch as designed, and the stress stays
open in the review table (row Q1) for a reliability review; no run of it
on the extracted core has been made.

Hand sizing: one 1 um NMOS finger with its gate a full supply above its
source measures 810 ohm at the slow corner, -40 C, both sides at 0.6 V
(tests/cases/boot_ron.sp; sar/switches.BOOT_RON_OHM_UM, held to ngspice within
2 % by tests/test_core.py). With 0.5 um, 1.62 kohm into 512 MIM units of
1.6 um at cap wcs and -40 C: tau = 3.72 ns by hand. The boost capacitor
shares its charge with the gate's node, so the gate stands about 1.13 V
above the input rather than 1.2 V, and the switch is somewhat slower.

The bench `sampling` (sar/studies/sampling.sp, no row) steps the inputs by
0.3 V to 0.9 V at the start of a sampling half (sample low for the 20 ns
before each step, so that the boost capacitors charge as in a conversion
half) and reads each plate 120 ns after the step against its settled value.
`signoff sim signoff/sar_core.toml sampling --schematic --corner ss_cold`,
run at the uncommitted tree of issue 30: settle_max_lsb 0.0032 LSB, and
tau_mid_ns 5.16 ns (xp's approach to 0.6 V from 1.2 V, read 20 and 30 ns
after the step: for the first 15 ns or so the switch slews in saturation)
against 3.72 ns by hand. `tests/test_core.py` runs the same and holds
tau_mid_ns between the hand value and 1.6 times it. The comparator's input
switch's on-resistance (the transmission gate at mid-rail, ss, -40 C) is
still held by tests/cases/switch_ron.sp: 31.07 kohm um, 5.18 kohm for 6 um.

## The comparator's input switches (finding Q1)

The comparator's PMOS input pair (4 x 10/0.25 um a side, 60 uA tail) used to
sit on the top plates while they sampled. Its channel charge follows the
differential (the pair steers), so the charge that the plates held when the
sampling switches opened departed from a line of the input: 1.98 LSB at
code 256 and 5.6 LSB at the ends of the range at tt (the sampled-charge
bench, below, on the core as it was; finding Q1). Since issue 30 the
comparator sees the plates through a switch a side (`isp`, `isn`: the
6 um transmission gate sample_switch, from xp to gp and xn to gn), open
while hold is high, and its inputs gp and gn are clamped to VSS by
`input_clamp` (an interdigitated NMOS pair, 1 um a side, gates on sample)
while sample is high. The pair is then in one state, both gates at VSS,
whatever the input, when the sampling switches open; the clamps open with
them; and the input switches close two delay cells later (the control's
clk_any, doc/sar_control.md), after the sampling switches have opened.
The charge that the plates and the comparator's inputs then hold together
is the plates' sampled charge and the inputs' clamped charge, which does
not depend on the input; from there the two plates' charges are kept, and
the comparator's charge is an odd, monotonic function of the differential,
which cannot change a decision's sign (architecture section 3.1).

What the conversion now takes as C_X is the plates' capacitance with the
input switches open (the capacitance that holds the sampled charge):
conv.measure_weights holds the plates with hold high. With the switches
closed the plates carry the comparator's inputs too (cx_conv, about 100 fF
more a side at tt); the plates' voltage while converting is the model's
scaled by cx / cx_conv, the same for the input and every step, so it moves
no decision.

The clamps open on sample, not on hold: on hold, the input switches began
to close while the clamps were still on, and the plates lost a charge that
follows the input through them (1.1 LSB at full scale at tt, an attempt in
doc/comparator.md). The first comparison waits six delay cells more than
before (the control's clk_wait), so that the preamplifier has settled on
the plates: 3.25 ns from Clk falling to the first clkc at tt (the control's
tt run, doc/sar_control.md), against 1.09 ns before.

## The sampled charge (finding Q1)

The bench `sampled_charge` (sar/benches/sampled_charge.py; `make
sampled_charge` runs it at the four corners and writes doc/sampled_charge.md)
samples eighteen inputs, the centres of codes 16, 64, .., 1007 (mirror pairs
about the middle, 256 and 767 among them), in the core's own sequence: Clk
from the conv bench's period, sample, sample_b, hold and hold_b made from
it by the same kit cells as the control's, clkc low. Ten ns after each Clk
fall it sets every driver input at once to the state that the code's own
decisions leave, and 40 ns after the fall (about when the last decision
comes) it reads the plates' differential: the residue. Against the
switchback conversion's residue of the same input on the weights and C_X
measured on the same netlist, the difference is what the last comparison
sees beyond the line of the weights. The sampling switches' part is read
apart in the same run: the plates' step from 1 ns before the Clk fall to
just before the input switches start to close (hold_b through 10 % of the
supply), when the sampling switches must already be open (or the run
fails). The rest is the comparator's: sampled_charge_lsb is its largest
magnitude over the inputs, held to 0.1 LSB (architecture section 3.2);
switch_injection_lsb the switches', held to 0.15 LSB. The run starts with
one warm-up window that is not read, since the bootstrapped switches'
capacitors charge only while Clk is low.

With the comparator's static pair on the plates (the core before issue 30,
tests/cases/sampled_charge_tt_static_pair.txt, a run of this bench at tt):
sampled_charge_lsb 5.56 LSB, 1.98 LSB at code 256 (the third review read
1.96 LSB there from a small-signal analysis, finding Q1), and the
switches' part 0.78 LSB. tests/test_sampled_charge.py keeps that run as the
case that must read above 1 LSB. It also checks the charge that full
steering moves against a hand value: beyond full steering the pair's part
of the departure is a line in the input whose intercept is that charge,
9.41 fC; by hand, four devices a side each with C_gs = 7.49 fF and
V_ov = 2 I_d / g_m = 98.9 mV at the balanced point (the operating-point
bench at tt, 0.6 V), the channel charge 4 sqrt(2) C_gs V_ov = 4.19 fC plus
the drains' swing through the gate-drain overlap (3.98 fF a device, the
on side's drain from 174 mV to twice that, the off side's to 0 V),
4 x 3.98 fF x 348 mV = 5.54 fC: 9.73 fC in all. Without the drains' part
the hand value would be off by a factor 2.2.

The figures of the core as it now is, at every corner: doc/sampled_charge.md.

On the extracted core (issue 13; `make sampled_charge` at commit 789804a,
doc/sampled_charge.md) the bench reads over both limits at every corner:
the comparator's part 0.451 (ss_hot) to 0.555 LSB (ff_hot), the switches'
part 0.303 to 0.358 LSB, against 0.022 to 0.039 and 0.073 to 0.094 LSB on
the schematic (make sampled_charge at 8e15066). Both parts run nearly on a
line through the middle of the range, +0.43 / +0.32 LSB at code 16 and
-0.49 / -0.33 LSB at code 1007 at tt: a gain of the sampled charge against
the weights' line of about 0.1 %, not a bend. It is what moves codes 256
and 767 in the conversions below (comparison 1 reads -0.80 and +0.46 LSB
from the model there at tt). Its cause is not found (finding X1 of the
review table, doc/design_review.rst); the extracted top plate's couplings
to nodes that swing with the input when the sampling switches open (the
switch's gate 0.47 fF, the boost capacitor's plates 0.46 and 0.35 fF, from
`signoff extract` of sar_core at 789804a) account for about 0.14 LSB at
code 256 by hand, not all of it. The test that holds the bench to its
limits (`test_the_core_holds_its_sampled_charge_to_a_line`) still runs on
the schematic.

## The conv bench

`conv` (sar/benches/conv.py, a command bench on sar_core) gives the rows
bitcycles, carry_510 .. carry_513, low_cm_256 and low_cm_767, and prints
energy_pj (the stretch row energy). One corner is one command:

1. The weights and C_X of both sides, measured on the same netlist as the
   linearity bench measures them: both top plates held at 0.6 V by ideal
   sources on the nets xdut.xp and xdut.xn, the sampling switches open, the
   comparator's input switches open (hold high: C_X is then the capacitance
   that holds the sampled charge) and the comparator in reset; each driver
   input steps alone, and the charge that the holding source delivers, over
   Vref, is the bit's weight; a 10 mV step of the holding source gives C_X;
   a run with nothing stepped gives the charge that leaks through devices
   that are off over the same window, which is taken from every step
   (finding Q2; conv_weights.sp). The same with the input switches closed
   gives cx_conv_p_ff and cx_conv_n_ff (conv_weights_connected.sp).
2. The input at the centre of each code, from the switchback conversion of
   those weights (switchback.code_centres: halfway between the code's two
   transitions). With ideal weights the centre of code 512 is +0.5 LSB,
   1.171875 mV (tests/test_conv.py).
3. The transients, the eight codes split over four runs of two (conv_0.sp
   .. conv_3.sp, run at once, one ngspice thread each: on the extracted
   core one run of all eight takes over 15 minutes, architecture section
   6). Each is: the core, the control's transistor netlist
   (build/logic/sar_control.spice on the kit's sg13g2_stdcell subcircuits),
   a Clk of 240 ns with 50 % duty, low for its first half (a warm-up in
   which the bootstrapped switches' capacitors charge; the control runs from
   its power-up state then, and nothing of it is read); conversion i of a
   run samples the centre of the run's i-th code (runs 510, 511; 512, 513;
   256, 767; 384, 639) and converts in the low half after it. The bench's own elements are ideal:
   the supplies (the core's VDD and the control's apart), vrefp, the inputs
   about 0.6 V, Clk and the 7.5 uA bias sink. One thread; ngspice's
   truncation-error tolerance trtol = 1 (default 7), steps up to 0.5 ns;
   the run starts from every node at 0 V (uic), since ngspice's operating
   point of the flops and the latch took minutes at ss_cold, and the
   warm-up and the first sampling half settle the circuit.
4. From the waveforms: each code, read from code9 .. code0 0.5 ns before
   Clk rises again, with done high there; ten Valid rises in the conversion
   half, or the run fails; bit cycles from the Clk fall to the tenth Valid
   rise (crossings at VDD/2), checked against ngspice's own meas of the
   same two edges within 2 ps (its Valid rises counted from the end of the
   warm-up half); the energy of one Clk period from that Clk
   fall to the next (the conversion and the sampling-phase reset after it,
   finding O5), drawn from the core's VDD and the references (energy_pj),
   the references alone (energy_ref_pj) and the control's supply
   (energy_logic_pj, not in energy_pj).

The conversions at every corner, and the top plates' differential at each
comparison against the switchback conversion of the run's own weights
(times cx_conv / cx, which refers the plates, with the comparator's inputs
on them, to the sampled charge's capacitance): doc/conversions.md
(generated by `python3 -m sar.studies.conv_report`).

## Cross-checks of the bench's figures

- Code centres: against the hand value for ideal weights (above) and a 3.5 %
  gain error (code 767's centre moves 8.6 LSB toward the middle); garbled or
  missing weights fail (tests/test_conv.py).
- Energy: the references' share of one Clk period against the charge model
  of sar/studies/switching_energy.py (C Vref^2 of the capacitors each
  switching moves, on the run's own weights, conversion and reset windows),
  and the core's supply against its static current by hand, 1.2 V x 67.5 uA
  (7.5 uA of reference and 60 uA of preamplifier tail) x 240 ns = 19.44 pJ
  (tests/test_conv.py, on the committed record of a tt run). Since the
  record is of the extracted core (make conv at 789804a), the references'
  share reads 3.95 pJ against the model's 2.69 pJ for code 510: the model
  leaves out the bottom plates' wiring, which the references also charge.
  That test is kept as a listed miss (finding E2); the core's supply reads
  22.24 pJ against 19.44 pJ, within its 15 %.
- Bit cycles: ngspice's meas against the waveform reading within 2 ps, in
  every run.

## The conversions

### On the extracted core (issue 13)

`make conv` at commit 789804a (doc/conversions.md, generated from it; the
same figures as the sign-off of the clean-clone CI run at 789804a):

| corner | codes that miss | bitcycles_ns | energy_pj |
|---|---|---|---|
| tt | 256 to 255 | 36.61 | 26.16 |
| ss_cold | none | 40.35 | 25.58 |
| ss_hot | 256 to 255, 767 to 768 | 45.95 | 26.13 |
| ff_hot | 512 to 511, 256 to 255, 767 to 768 | 34.15 | 26.59 |

Codes 510, 511, 513, 384 and 639 convert to themselves at every corner and
ten bit cycles end within 46 ns against the 100 ns limit: rows carry_510,
carry_511, carry_513 and bitcycles are met; carry_512, low_cm_256 and
low_cm_767 stay on signoff/pending with these figures (issue 14 mends them
at the cause). At codes 256 and 767 comparison 1 already reads 0.5 to 1.1
LSB from the model (the sampled charge above, finding X1); at ss_hot and
ff_hot the error after the MSB's step (comparison 2 of codes 510 and 513,
-2.4 and +2.2 LSB at ss_hot) decays over several comparisons, and at ff_hot
it carries code 512 across. make conv took 11 minutes for the four
corners at -j 2, that is two corners, eight ngspice runs, at once.

Two changes of issue 13 moved these figures. The top plate's riser ran
beside the sampling switch's gate trunk inside the switch (xp to the gate
1.66 fF in the extracted netlist); with the switch's trunks reordered (b
beside the input a) it is 0.47 fF. And the comparator's inp coupled to on
2.585 fF against 0.69 fF from inn to op (finding K1), which with the input
switches closed made the two plates' C_X differ by 3.9 fF and moved the
switchback's first step on one side only; with the pair's source track
between its drains and gates they differ by 0.25 fF (doc/cdac.md, 'On the
core'). Between the CI run at b671e79 (before the second change) and
these runs, code 256 at tt went from 256 to 255 and at ss_cold from 257 to
256; the other misses stayed.

### On the schematic (issue 30)

Since issue 30 (the comparator's input switches and the bootstrapped
sampling switches), in the runs of doc/conversions.md (`signoff sim
signoff/sar_core.toml conv --schematic` at each corner, at the tree of
8e15066): all eight codes, 510 .. 513, 256, 767, 384 and 639, convert to
themselves at every corner, and ten bit cycles take 30.8 ns (ff_hot) to
42.1 ns (ss_hot) against the 100 ns limit; the first comparison's longer
wait (the control's clk_wait) adds about 2 ns. Reading the top plates at
each comparison against the switchback conversion of the run's own weights
(the tables at the end of doc/conversions.md):

- Comparison 1 at codes 256 and 767 reads 2.4 to 3.3 LSB from the model:
  the comparator's pair, now on the plates, is fully steered by the 0.6 V
  differential and holds the odd, monotonic charge of finding Q1; at
  255 LSB from the threshold it decides nothing near, and by the last
  comparisons, where the pair is balanced again, it is under 0.1 LSB.
- At every code the last comparisons are within 0.1 LSB of the model.
- At ss_hot the error after the MSB's step still decays over several
  comparisons (code 510: -1.6, -2.2, -1.6, -0.7 LSB at comparisons 2 to 5;
  -2.9, -2.6, -1.9, -0.7 before issue 30). It moves no code in these runs;
  it is the carry error budget's, on the extracted core (issue 14).

Energy: the preamplifier still draws its tail current through the whole
Clk period (while sampling its inputs are clamped at VSS, and the pair
stays on), so energy_pj gains nothing from the change: 23.80 pJ at tt in
these runs against 22.92 pJ before (the references' share 2.52 pJ in both).
Where the 0.9 pJ more goes was not analysed.

Before issue 30 (the sign-off of the clean-clone CI run at 81e21ce): codes
256 and 767 converted to 258 and 765 at tt and ss_cold, 253 and 770 at
ss_hot, 257 and 766 at ff_hot, and codes 384 and 639 to 381 and 642 at
ss_hot and 383 and 640 at ff_hot. The comparator's steered pair on the
sampled charge (about 2 LSB at codes 256 and 767), the sampling switches'
injection (0.4 to 0.6 LSB there) and, at ss_hot, the slow tail of the first
step were the causes. With the comparator's input switches alone (the
transmission gates still sampling; runs at the uncommitted tree of issue 30,
not kept), codes 256 and 767 read 255 and 768 at tt, ss_hot and ff_hot,
the switches' 0.5 LSB left, and ss_cold stopped on a time step too small in
conversion 8. The rows low_cm_256/schematic and low_cm_767/schematic are
met and off signoff/pending; on the extracted core they wait for its layout.

Run time: in the CI run at 81e21ce each corner's conv command took 558 s
(ss_hot) to 589 s (ss_cold), the four corners at once beside the sign-off's
other benches. Since issue 30 (a warm-up half, the bootstrapped switches)
the transients of the runs above took 14 to 15 minutes each, four at once
beside other runs on the same machine: over the 10 minutes a run was asked
to take; the extracted core will be slower still.

The transient's tolerance (finding C2 of the review table): two-code runs
of codes 256 and 767 (the conv deck with two inputs at tt, on the
uncommitted tree of this issue, not kept) read 258 and 766 at a 0.1 ns
largest step and 258 and 765 at 0.05 ns with ngspice's default trtol, bit
cycles 33.1 and 31.9 ns, and the sampled differential 0.35 LSB apart; a
0.5 ns step lost codes. With trtol = 1, 0.1 ns and 0.5 ns largest steps
agree within 0.01 LSB at every comparison and within 2 ps in bit cycles
(31.34 ns); trtol = 2 moved the bit cycles by 0.5 ns, trtol = 3 a
comparison by 0.3 LSB.
