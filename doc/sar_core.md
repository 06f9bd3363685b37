# The SAR core

The analog core of the 10-bit switchback SAR ADC (sar/core.py, cell
`sar_core`): both CDACs of cdac10 with their drivers, a sampling switch a
side and the comparator, and how its conversions are run at transistor level
with the SAR control (doc/sar_control.md). Until its layout is drawn the core
is a schematic only: the sign-off lists it with `layout = ""` and holds the
schematic to the rows through the items ROW/schematic.

## Ports

In the record's order (sar/core.PORTS):

| port | direction | meaning |
|---|---|---|
| vip, vin | in | the differential input, sampled onto the top plates while sample is high |
| sample, sample_b | in | the sampling switches' gates: NMOS on sample, PMOS on sample_b (from the control's Clk) |
| clkc | in | the comparator's clock: high evaluates, low resets |
| dp1 .. dp9, dn1 .. dn9 | in | the CDAC's driver inputs, side p and side n, bit 9 the MSB: high puts the bit's bottom plates at vrefn, low at vrefp |
| outp, outn | out | the comparator's outputs: both high in reset; outn falls when xp is above xn, outp when it is below |
| valid | out | NAND(outp, outn): rises with each decision, falls when the comparator resets |
| ibias | in | the comparator's bias: a current drawn from it (the benches draw 7.5 uA), mirrored 1:8 into the preamplifier's tail |
| vrefp, vrefn | in | the references of the bottom-plate drivers (the benches tie them to VDD and VSS) |
| VDD, VSS | supply | 1.2 V and ground |

Inside: the top plates xp and xn (the comparator's inputs), instance `dac`
(cdac10), `swp` and `swn` (sample_switch) and `cmp` (comparator).

## The sampling switch

`sample_switch` (listed in the sign-off, with its layout) is cmos_switch
with 6 um of NMOS and 6 um of PMOS (3 fingers of 2 um each, l = 0.13 um).
The top plate is sampled directly (architecture section 3.1), so the switch
charges all of C_X. It is weakest at the slow corner, cold, with the plate
near mid-rail, where both devices have about 0.6 V of gate drive.

Hand sizing: one 1 um NMOS finger beside one 1 um PMOS finger measure
31.07 kohm there (tests/cases/switch_ron.sp at ss, -40 C, both sides at
0.6 V; sar/core.SWITCH_RON_OHM_UM, held to ngspice within 2 % by
tests/test_core.py). With 6 um each, 5.18 kohm into 512 MIM units of 1.6 um
at cap wcs and -40 C: tau = 11.9 ns by hand. A full 1.2 V step to 0.25 LSB
needs ln(1.2 V / 0.586 mV) = 7.6 tau, 90 ns, inside the 120 ns sampling half
of the conv bench's 240 ns Clk period.

The bench `sampling` (sar/studies/sampling.sp, no row) steps the inputs by
0.3 V to 0.9 V and reads each plate 120 ns after the step against its
settled value. `signoff sim signoff/sar_core.toml sampling --schematic
--corner ss_cold`, run at the uncommitted tree of this issue: settle_max_lsb
0.00192 LSB, and tau_mid_ns 11.28 ns (xp's approach to 0.6 V from 1.2 V)
against 11.9 ns by hand. `tests/test_core.py` runs the same and holds
tau_mid_ns within 30 % of the hand value. An 8 um switch read 0.0007 LSB at
100 ns in an earlier run of the bench, at the same tree with 8 um (not kept);
6 um was taken for its smaller charge injection (below) and footprint.

## The conv bench

`conv` (sar/benches/conv.py, a command bench on sar_core) gives the rows
bitcycles, carry_510 .. carry_513, low_cm_256 and low_cm_767, and prints
energy_pj (the stretch row energy). One corner is one command:

1. The weights and C_X of both sides, measured on the same netlist as the
   linearity bench measures them: both top plates held at 0.6 V by ideal
   sources on the nets xdut.xp and xdut.xn, the sampling switches open and
   the comparator in reset; each driver input steps alone, and the charge
   that the holding source delivers, over Vref, is the bit's weight; a
   10 mV step of the holding source gives C_X (conv_weights.sp).
2. The input at the centre of each code, from the switchback conversion of
   those weights (switchback.code_centres: halfway between the code's two
   transitions). With ideal weights the centre of code 512 is +0.5 LSB,
   1.171875 mV (tests/test_conv.py).
3. One transient (conv.sp): the core, the control's transistor netlist
   (build/logic/sar_control.spice on the kit's sg13g2_stdcell subcircuits),
   a Clk of 240 ns with 50 % duty, high first; conversion i samples the
   centre of the i-th code of 510, 511, 512, 513, 256, 767, 384, 639 and
   converts in the low half after it. The bench's own elements are ideal:
   the supplies (the core's VDD and the control's apart), vrefp, the inputs
   about 0.6 V, Clk and the 7.5 uA bias sink. One thread; ngspice's
   truncation-error tolerance trtol = 1 (default 7), steps up to 0.5 ns;
   the run starts from every node at 0 V (uic), since ngspice's operating
   point of the flops and the latch took minutes at ss_cold, and the first
   120 ns sampling half settles the circuit.
4. From the waveforms: each code, read from code9 .. code0 0.5 ns before
   Clk rises again, with done high there; ten Valid rises in the conversion
   half, or the run fails; bit cycles from the Clk fall to the tenth Valid
   rise (crossings at VDD/2), checked against ngspice's own meas of the
   same two edges within 2 ps; the energy of one Clk period from that Clk
   fall to the next (the conversion and the sampling-phase reset after it,
   finding O5), drawn from the core's VDD and the references (energy_pj),
   the references alone (energy_ref_pj) and the control's supply
   (energy_logic_pj, not in energy_pj).

The conversions at every corner, and the top plates' differential at each
comparison against the switchback conversion of the run's own weights:
doc/conversions.md (generated by `python3 -m sar.studies.conv_report`).

## Cross-checks of the bench's figures

- Code centres: against the hand value for ideal weights (above) and a 3.5 %
  gain error (code 767's centre moves 8.6 LSB toward the middle); garbled or
  missing weights fail (tests/test_conv.py).
- Energy: the references' share of one Clk period against the charge model
  of sar/studies/switching_energy.py (C Vref^2 of the capacitors each
  switching moves, on the run's own weights, conversion and reset windows),
  and the core's supply against its static current by hand, 1.2 V x 67.5 uA
  (7.5 uA of reference and 60 uA of preamplifier tail) x 240 ns = 19.44 pJ
  (tests/test_conv.py, on the committed record of a tt run).
- Bit cycles: ngspice's meas against the waveform reading within 2 ps, in
  every run.

## Findings of the first runs

The conversions of the sign-off in the clean-clone CI run at 81e21ce
(doc/conversions.md, generated from that run; `make conv` on the uncommitted
tree before it printed the same figures): the carry codes 510 .. 513 convert to themselves at every
corner, and ten bit cycles take 28.7 ns (ff_hot) to 39.5 ns (ss_hot)
against the 100 ns limit. Codes 256 and 767 do not: 258 and 765 at tt and
ss_cold, 253 and 770 at ss_hot, 257 and 766 at ff_hot; codes 384 and 639
(no row) convert to themselves at tt and ss_cold, to 381 and 642 at ss_hot
and 383 and 640 at ff_hot. Reading the top plates at each comparison against
the switchback conversion of the run's own weights (the tables at the end of
doc/conversions.md):

- Sampling leaves 0.4 to 0.6 LSB more differential than the source gives at
  codes 256 and 767 (the first comparison): charge injected by the sampling
  switches as they open, unequal on the two sides where one plate is near
  0.3 V (the NMOS well on) and the other near 0.9 V (the PMOS well on).
- The first switching (the higher side's MSB back to vrefn) moves the
  differential 1.2 to 2.9 LSB from the model at every corner, also at the
  carry codes, where the plate falls from 0.60 V to 0.03 V. The step passes
  the comparator's PMOS input pair (40 um / 0.25 um a side) from off to on
  (codes 256, 767) or deep into one side (510 .. 513), and its gate
  capacitance and shared source node couple into both plates: at code 256
  and tt the falling plate moves about 8 mV further than the weights
  measured at 0.6 V predict, and the other plate -3 mV though none of its
  capacitors switched.
- At the carry codes the later switchings bring this back to under 0.1 LSB
  by the last comparisons; at codes 256 and 767 about 1.5 LSB stays, more
  than the 0.5 LSB that an input at a code's centre has, and comparison 9
  decides wrongly.
- At ss_hot the error after the MSB's step decays over several comparisons
  (code 510: -2.9, -2.6, -1.9, -0.7 LSB at comparisons 2 to 5), so the wait
  before comparison 2 does not cover it there: code 256's second comparison
  reads -2.4 LSB where +0.5 was due, and decides wrongly.

The rows low_cm_256 and low_cm_767 stay on signoff/pending with these
figures. The causes are the comparator's input capacitance against C_X, the
switches' charge injection and a slow tail of the first step at ss_hot, all
at the circuit: the next issues mend them there (issue 14: the carry error
budget on the extracted core).

Run time: in that CI run each corner's conv command took 558 s (ss_hot)
to 589 s (ss_cold), the four corners at once beside the sign-off's other
benches; `make conv` took 9 min 45 s a corner at tt and ss_cold. That is
under the 10 minutes a run asked of the bench, with little to spare; the
extracted core will be slower.

The transient's tolerance (finding C2 of the review table): two-code runs
of codes 256 and 767 (the conv deck with two inputs at tt, on the
uncommitted tree of this issue, not kept) read 258 and 766 at a 0.1 ns
largest step and 258 and 765 at 0.05 ns with ngspice's default trtol, bit
cycles 33.1 and 31.9 ns, and the sampled differential 0.35 LSB apart; a
0.5 ns step lost codes. With trtol = 1, 0.1 ns and 0.5 ns largest steps
agree within 0.01 LSB at every comparison and within 2 ps in bit cycles
(31.34 ns); trtol = 2 moved the bit cycles by 0.5 ns, trtol = 3 a
comparison by 0.3 LSB.
