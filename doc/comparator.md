# The comparator

The comparator of the switchback paper (section III B): a preamplifier that
blocks kickback and drives a dynamic latch. Generator `sar/comparator.py`
(cell `comparator`), benches `sar/benches/offset.sp` and
`sar/benches/noise.sp`, operating-point study `sar/studies/comparator_op.sp`
(bench `opoint`), hand calculations `sar/studies/comparator_hand.py`, tests
`tests/test_comparator.py`.

Ports: `inp inn clk outp outn valid ibias VDD VSS`. `ibias` takes 7.5 uA out
of the bias mirror's reference (the benches draw it with an ideal sink; the
core must supply it). While `clk` is low, outp and outn are high and
valid low; when `clk` rises, outn falls if inp > inn (outp if inp < inn),
and valid rises with the decision.

## Where figures come from

| name here | command (from the project's root) | commit |
|---|---|---|
| opoint | `signoff sim signoff/sar_core.toml opoint --schematic --corner C` | 4ebefa8 |
| hand | `sar/studies/comparator_hand.py` on the opoint figures of the same corner (the script of the closing section below) | 4ebefa8 |
| nominal offset | `signoff sim signoff/sar_core.toml offset --corner C --samples 0` (extracted netlist, no mismatch) | 4ebefa8 |
| fault, nominal | the same on a copy with `tests/faults/latch_finger.patch` applied and `scripts/build.py` rerun | 4ebefa8 |
| sign-off | `.ci/run` on a clean clone, its `signoff run` report (`build/signoff/sar_core/report.json`) | 495d52e |
| characterisation, tt | `python3 -m pytest tests/test_characterisation.py`, which runs `signoff sim` of opoint (schematic), decision and kickback at tt, then the script at the end of this document on those runs | 64d325d |
| step study | `signoff sim signoff/sar_core.toml offset_step --corner tt,ss_hot` | 64d325d |
| sign-off, characterisation | `.ci/run` on a clean clone: the decision and kickback runs of its `signoff run` (`build/signoff/sar_core/spec/`) | d21fd1c |
| mc500 | `make mc500` in a clean clone (doc/mc500.md) | aed1dc9 |
| noise cross-check | `make noise_crosscheck` in a clean clone (doc/noise_crosscheck.md) | aed1dc9 |

Nothing below was measured on silicon; every figure is a simulation of the
kit's models.

## Topology, and why

**Input common mode 0.3 V to 0.6 V** (architecture, section 3.1). An NMOS
pair cannot work at 0.3 V; a PMOS pair runs out of tail headroom near 0.6 V
at ss_cold. The preamplifier is a PMOS pair, large (W/L = 160 a side) so that
its source-gate voltage stays low, on a PMOS current-source tail.

**A current-source tail, not a dynamic preamplifier.** The offset row is now
held at both ends of the common-mode range and their difference within 0.5
LSB (row `offset_cm_delta`, finding S1). Whatever sets the pair's current
sets its I/gm, and I/gm multiplies the pair's current mismatch and divides
the latch's offset. With a tail that fixes the current, both stay put when
the common mode moves; a dynamic stage whose current follows the common mode
(as the switchback paper's dynamic first stage would) moves them with it.
Bias therefore comes from a current mirror fed by the `ibias` port (1:8,
60 uA of tail current), at the cost of static current.

**Triode NMOS loads** (1u/1.9u, gates on VDD). With the pair near weak
inversion the gain is about the output common mode over n Ut, and the output
common mode must stay low: at 0.3 V input the pair's drain needs room below
its source. Diode loads would sit a threshold up; the triode loads hold the
output common mode at 0.12 to 0.28 V over the corners (opoint, below).

**A PMOS-input StrongARM latch.** The preamplifier's outputs sit near 0.2 V,
where PMOS inputs are strongly on. The latch input devices MA1 and MB1 are
single PCell instances of two fingers (5.6u/0.5u each), so that the fault
latch_finger lowers ng of one instance and keeps the list of instances (and
so the order of the mismatch draws, finding L2). A double-tail latch was
tried first in exploratory schematic runs (not kept in the repository); its
second stage's mismatch, poorly suppressed by its first stage, dominated the
offset, and it was dropped.

**Outputs.** Inverters give outp (from lb) and outn (from la); valid is
NAND(outp, outn). The clock inverter that makes clkb is split into two halves,
one at each end of the latch's NMOS and PMOS rows, to keep those rows
mirror-symmetric.

| device | role | W/L (um) | fingers |
|---|---|---|---|
| cmp_bias MR1 / MO1_1..8 | bias mirror, 1:8 | 10/0.5 each | 2 |
| cmp_pre_pair MA1..4, MB1..4 | preamplifier input pair, common centroid | 10/0.25 each, 40/0.25 a side | 2 |
| cmp_pre_load MA1, MB1 | triode loads | 1/1.9 | 2 |
| cmp_latch_pair MA1, MB1 | latch input devices | 5.6/0.5 | 2 |
| cmp_cross_pa/pb MX | cross-coupled PMOS | 2/0.13 | 2 |
| cmp_latch_n MXA, MXB | cross-coupled NMOS | 2/0.13 | 4 |
| cmp_latch_n MRP, MRQ, MRA, MRB | resets of p, q, la, lb | 1/0.13 | 2 |
| cmp_latch_p MT | latch tail (clkb) | 2/0.13 | 2 |
| inverters, clock inverter, NAND | see `sar/comparator.py` | 1/0.13 N, 2/0.13 P | 2 |

## Hand calculations

All from the opoint figures at commit 4ebefa8 (schematic; "cm0p3" and
"cm0p6" are the two input common modes).

### Common-mode range and headroom

| corner | tail VSD at 0.6 V (mV) | pair VSD at 0.3 V (mV) | output CM at 0.3 / 0.6 V (mV) | pair current at 0.3 / 0.6 V (uA, one of four devices) |
|---|---|---|---|---|
| tt | 163 | 595 | 190 / 174 | 7.47 / 6.91 |
| ss_cold | 96 | 715 | 137 / 116 | 7.23 / 6.23 |
| ss_hot | 153 | 515 | 282 / 256 | 7.44 / 6.88 |
| ff_hot | 236 | 467 | 245 / 232 | 7.66 / 7.29 |

The pair keeps at least 467 mV across it at 0.3 V input. The tail is the
tight place: at ss_cold and 0.6 V it has 96 mV and its current falls 14 %
from the 0.3 V value, through its output conductance (L = 0.5 um). That
moves the gain, and with it the latch's share of the offset, between the two
common modes: it is what uses up most of the `offset_cm_delta` margin at
ss_cold (sign-off table below).

### Gain and output pole

R_out = 1 / (g_load + 4 gds_in), A1 = 4 gm R_out, C_out = 1 / (2 pi f3 R_out)
(`comparator_hand.preamp`). A1 from the operating point equals the .ac gain
to the printed digits at every corner (test
`test_gain_from_the_operating_point_matches_ac`).

| corner | A1 at 0.3 / 0.6 V | R_out (kohm) | C_out (fF) | f3 (MHz, opoint) | tau (ns) |
|---|---|---|---|---|---|
| tt | 3.92 / 3.74 | 6.7 | 38 | 606 / 624 | 0.26 |
| ss_cold | 3.42 / 3.09 | 4.9 | 37 | 839 / 879 | 0.19 |
| ss_hot | 5.47 / 5.15 | 10.6 | 38 | 380 / 394 | 0.42 |
| ff_hot | 4.41 / 4.35 | 8.5 | 39 | 470 / 478 | 0.34 |

The gain is kept low on purpose: the preamplifier must follow the DAC within
its share of the bit cycle (tau 0.42 ns at ss_hot on the schematic; the
extracted outputs carry about 15 fF more), and the fault latch_finger must
still show at the input (below). The latch's offset and noise are divided by
this gain.

### Noise (finding O1)

Preamplifier (`comparator_hand.preamp_noise_mv`): on each side the input
devices' channel noise 4kT gamma gm and the load's 4kT g_load, into R_out,
over one pole (noise bandwidth 1 / (4 R_out C_out)), both sides, referred by
A1; gamma = 1 for both (short input devices in moderate inversion, a load in
triode).

| corner | hand, 0.3 / 0.6 V (mV rms) |
|---|---|
| tt | 0.259 / 0.270 |
| ss_cold | 0.251 / 0.272 |
| ss_hot | 0.232 / 0.244 |
| ff_hot | 0.261 / 0.267 |

The noise bench's own figure above the flicker corner
(`noise_pre_thermal_*_mv`, on the schematic) is held within 25 % of the hand
value at tt by `test_noise_pre_matches_the_hand_calculation`; it reads above
it. A per-device breakdown of the .noise analysis (an exploratory run, not
kept) showed the models' induced gate noise of the input devices as the
largest term that the hand calculation leaves out.

Latch: the bench holds the latch at its evaluation bias and integrates its
input-referred noise over 1 / (2 t_int), t_int the integration time from a
transient (bench header). The hand calculation, with the input pair alone, gives
8 kT / gm_latch x 1 / (2 t_int): at tt, gm_latch 238 uS (opoint) and t_int
0.44 ns (sign-off, noise bench) give 0.40 mV at the latch's input; the bench
reads more (table below), since it also holds the cross-coupled PMOS and the
flicker noise from 1 kHz. Referred through A1 this is 0.1 to 0.2 mV at the
comparator's input.

Total against 0.6 mV: the sign-off's noise row (table below). The bench
(sar/benches/noise.sp; its header gives the method) takes A1 from .ac at 1
kHz and integrates the preamplifier's output noise from 1 kHz to 10 GHz; at
each common mode it prints noise_pre_mv, noise_latch_mv (at the latch's
input), the gain and the latch's bandwidth, and noise_mv is the larger total
of the two common modes.

### Offset (findings L2, L3 and B1)

Pelgrom estimate (`comparator_hand.offset_sigma_mv`) from the kit's mismatch
parameters (sg13g2_moslv_mismatch.lib: delvto 3.9 and 2.2 mV um for NMOS and
PMOS, factuo, and 4 nm and 2 nm sigma of W and L per device): each pair
sqrt(2) times one side; the current terms times I/gm.

| corner | input pair | loads | latch pair / A1 | total sigma (mV), at 0.6 V |
|---|---|---|---|---|
| tt | 1.03 | 0.51 | 0.74 | 1.36 |
| ss_cold | 1.01 | 0.40 | 0.92 | 1.42 |
| ss_hot | 1.04 | 0.58 | 0.47 | 1.28 |
| ff_hot | 1.04 | 0.59 | 0.64 | 1.35 |

So 3 sigma is about 4.3 mV against the 12 mV of the offset row; the 40
samples of the sign-off (table below) read higher, since the estimate leaves
out the latch's cross-coupled devices and resets and the wiring's effect on
them. `test_offset_sigma_matches_the_pelgrom_estimate` holds the sign-off
seeds' sigma at tt within 0.7 to 1.5 times the estimate. The margin to 12 mV
(about 5 mV at the worst corner, below) is more than the 2 mV that a
reshuffled set of draws can move a met row by (architecture, section 8).

Systematic offset (no mismatch, extracted; nominal offset runs), against the
0.3 mV of the carry budget (finding B1):

| corner | at 0.3 V (mV) | at 0.6 V (mV) |
|---|---|---|
| tt | -0.05 | 0.00 |
| ss_cold | -0.08 | +0.03 |
| ss_hot | -0.42 | -0.41 |
| ff_hot | +0.17 | +0.22 |

ss_hot is over the 0.3 mV budget by about 0.1 mV: not met. (These were read
with the offset bench's 50 ps steps, which leave a numerical offset of up to
0.2 mV; "The offset bench's time step" below gives the figures at 10 ps.) The latch is
sensitive to the wiring capacitance of la against lb (an exploratory run, not
kept, moved the offset by about 3 mV for 1 fF at tt before the cross-coupled
NMOS were doubled), and the layout is mirror-symmetric except for the order
of the tracks within each row, which no mirror can give to both sides. This
stays open for the core step, where the carry rows judge it.

### Kickback and decision time

The estimates that stood here before the benches existed (a kickback of
about 0.2 mV, nearly all common mode; a decision time of about 0.8 ns at
ss_cold) are replaced by the benches and their hand calculations in
"Characterisation" below. The decision-time estimate was short by a factor
of about 1.7 (the bench reads 1.39 ns at 0.5 LSB at ss_cold in the CI run at
d21fd1c): it took the latch's time constant as 40 ps from the cross-coupled
NMOS alone, where the bench measures 160 ps at ss_cold.

### The fault latch_finger

One finger less on MA1 (of two): in square law the short side needs
sqrt(2) times the overdrive, so the input-referred shift is
Vov (sqrt(2) - 1) / A1 (`comparator_hand.latch_finger_shift_mv`; about
Vov / (2 n A1) for large n).

| corner | Vov of MA1 (mV, opoint) | hand shift at 0.6 V (mV) | fault, nominal, at 0.6 V (mV) |
|---|---|---|---|
| tt | 467 | 51.7 | 50.6 |
| ss_cold | 443 | 59.4 | 59.7 |
| ss_hot | 403 | 32.4 | 30.6 |
| ff_hot | 504 | 48.1 | 45.8 |

The clean comparator's |mean| + 3 sigma is under 7 mV (below), so the fault
breaks the 12 mV row with a wide margin at every corner without weakening
the design. `test_latch_finger_shift_matches_the_square_law` holds the
nominal shift at tt within 25 % of the hand value.

## Layout

One column, centred, in `ouray_tiles.channel`: from the bottom, the bias
mirror, the preamplifier's input pair and loads, the latch's NMOS row, the
two cross-coupled PMOS, the latch input pair, the latch's tail and inverter
PMOS, and valid's NAND. Every device sits in a guard ring of its type and
every row has tied-off end dummies and declared matched sets (the layout
check compares them). The latch's nodes (p, q, la, lb, ta), clkb, on, op,
outn and outp run on Metal3 trunks over the column at mirrored places
(x = 0, +-0.56, +-1.12, +-1.68, +-2.24 and +-2.8 um), so that the two sides
carry equal wiring; the other nets run in a channel to the right. A first
layout with every net in the channel gave la and lb about 70 fF of wiring
each and a decision time of about 2 ns; it was redrawn this way.

Area: 1,320 um2 (sign-off, `comparator.area_um2`), under the 1,600 um2 that
architecture section 3.2 plans for the comparator. Kit DRC and LVS pass
(sign-off).

## Sign-off

From the sign-off report of the clean-clone CI run at 495d52e (extracted
netlist; offset rows 40 samples each, fixed seeds):

| corner | offset: mean - 3 sigma / mean + 3 sigma (mV; row: within +-12) | offset_cm_delta: mean - 3 sigma / mean + 3 sigma (mV; row: within +-1.17) | noise (mV; row: at most 0.6) | its preamplifier part, latch part at the latch's input, gain (the larger common mode, 0.6 V) |
|---|---|---|---|---|
| tt | -5.56 / +5.13 | -0.39 / +0.26 | 0.312 | 0.255 mV, 0.676 mV, 3.74 |
| ss_cold | -6.83 / +6.51 | -0.99 / +0.69 | 0.359 | 0.250 mV, 0.795 mV, 3.09 |
| ss_hot | (not a corner of the offset rows) | (not a corner of the offset rows) | 0.261 | 0.236 mV, 0.567 mV, 5.15 |
| ff_hot | -5.05 / +5.00 | -0.18 / +0.10 | 0.299 | 0.256 mV, 0.673 mV, 4.35 |

Every row is met at every corner; the worst of each is at ss_cold. The
offset figures are the sign-off's values.csv; the noise parts are the noise
bench's run logs of the same run (spec/noise/CORNER/run.log). The sign-off
ended SIGNOFF OPEN (lock n/a in a clone; drc, lvs, pex pass for all 8 listed
cells; faults 5 of 5 caught, latch_finger among them; the spec rows of the
blocks not built yet stay open on signoff/pending); the 214 tests passed.

With the SAR control's loads on the outputs (15.5 fF on outp and outn,
33.5 fF on valid, finding C4; issue 30), the sign-off of the clean-clone CI
run at 8e15066 (its spec/table.md): every comparator row met at every
corner, the worst of each at ss_cold: offset -6.86 mV (mean - 3 sigma; +6.44
the greatest), offset_cm_delta -0.97 mV, noise 0.359 mV; kickback (stretch)
0.166 LSB at ff_hot; decision time at 1 LSB (printed) 1.08 ns at tt, 0.87
to 1.42 ns over the corners.

## Characterisation (findings O1, O2 and B1)

The benches `decision` (sar/benches/decision.sp) and `kickback`
(sar/benches/kickback.sp) run in the sign-off at every corner on the
extracted comparator (rows decision_time, printed only, and kickback, at
most 0.5 LSB; both stretch rows). What each does is in its header.

### Decision time against overdrive (finding O2)

From the flip that the bench finds with no noise (its binary search, 10 ps
steps), the overdrive is added both ways at 0.3 V and 0.6 V input common
mode and the longer decision is kept: clk rising through 0.6 V to valid
rising through 0.6 V. The plot and the table of every point at every corner:
doc/decision_time.md and decision_time.png (generated by
`python3 -m sar.studies.decision_plot` from the sign-off's decision runs).

From the sign-off of the clean-clone CI run at d21fd1c:

| corner | 1 LSB, the row (ns) | 0.5 LSB (ns) | 0.1 LSB, slower common mode (ns) | 100 mV (ns) | regeneration tau, 0.3 / 0.6 V (ps) |
|---|---|---|---|---|---|
| tt | 0.994 | 1.053 | 1.189 | 0.678 | 92 / 92 |
| ss_cold | 1.288 | 1.392 | 1.624 | 0.831 | 160 / 158 |
| ss_hot | 1.313 | 1.395 | 1.579 | 0.837 | 132 / 129 |
| ff_hot | 0.802 | 0.845 | 0.945 | 0.558 | 67 / 66 |

The bit-cycle budget gives the decision 3 ns at 0.5 LSB and the lowest input
common mode (architecture, section 3.2): at 0.3 V the bench reads 1.379 ns at
ss_cold and 1.395 ns at ss_hot, the slowest. The slowest point of all, 0.1 LSB
at ss_cold and 0.6 V (1.624 ns), is still 1.38 ns inside the 3 ns. The two
common modes differ by 21 ps at most at any point: the current-source tail
holds the latch's drive.

Hand estimate of the regeneration (`comparator_hand.regeneration_tau_ps`):
at the latch's metastable point (`opoint`, la = lb with the inputs equal),
tau = C_la / (gm_n + gm_p) of the cross-coupled pair. At tt: gm_n 235.0 uS
and gm_p 193.5 uS; C_la = 17.4 fF of the devices on la (junctions, gate and
overlap capacitances at that point) plus 14.2 fF of extracted wiring (la to
ground and to every other net, the coupling to lb counted twice, as the two
swing apart), 31.6 fF: tau = 73.9 ps. The bench measures 92.2 ps (0.3 V) and
91.5 ps (0.6 V): the time la - lb takes from 10 mV to 100 mV at 0.1 LSB, over
ln 10. The hand value is 20 % short. It holds p and q, the sources of the
cross-coupled NMOS, fixed, where in the circuit they move with la and lb;
that is the likeliest cause, not separated here.
`test_regeneration_tau_matches_the_hand_estimate` holds it within 35 %.
Going from 1 LSB to 0.1 LSB adds ln 10 tau to the decision: 170 ps from the
hand value against 195 ps (0.3 V) and 194 ps (0.6 V) from the bench
(`test_decision_time_at_0p1_lsb_against_the_hand_estimate`, within 35 %).

### Kickback at the DAC top plate (finding B1)

Since issue 13 the bench (sar/benches/kickback.sp) runs on the extracted
core: the inputs sampled through the core's own bootstrapped switches
(sample high from 0.1 to 20 ns), the input switches closed at 20.5 ns
(hold low), the first clkc edge at 40 ns (after hold falls, the
preamplifier's common source settles over about 15 ns and drags both
plates by up to 1 mV), and the next at 46 ns; the LSB from the step of
dp4 (8 units) and C_X from 10.1 fC put on the P plate. Every corner, from
the sign-off of the clean-clone CI run at 789804a:

| corner | LSB at 0.3 / 0.6 V (mV) | C_X at 0.3 / 0.6 V (fF) | kick_lsb (row: at most 0.5) | where: common mode, sign sampled, ns after the edge | kick_left_lsb (budget 0.1) |
|---|---|---|---|---|---|
| tt | 2.193 / 2.196 | 2435 / 2438 | 0.195 (-0.195) | 0.3 V, +0.5 LSB, 3.21 | 0.00010 |
| ss_cold | 2.217 / 2.229 | 2685 / 2727 | 0.167 (-0.167) | 0.3 V, +0.5 LSB, 3.24 | 0.00011 |
| ss_hot | 2.235 / 2.239 | 2869 / 2876 | 0.185 (-0.185) | 0.3 V, +0.5 LSB, 3.25 | 0.00057 |
| ff_hot | 2.170 / 2.172 | 2219 / 2220 | 0.212 (-0.212) | 0.3 V, +0.5 LSB, 3.19 | 0.00027 |

As on the stand-in load, the largest kick comes when clk falls and the
latch resets, and what is left at the next decision is under 0.001 LSB.
The kick is larger than on the stand-in (0.131 to 0.159 LSB), where the
plates were sampled by ideal switches and had no input switch between them
and the comparator.

The hand estimate below no longer holds on the core: it gives 0.43 to 0.68
of the kick there (finding K2), and its test is kept as a listed miss. The
rest of this section is the comparator alone, before the core.

Before issue 13 the bench's load was `topplate_load` (sar/topplate_load.py): one side's top
plate as cap_array draws it, 16 x 32 units of 1.6 um with their bottom
plates on one net held at VSS, 6,502.5 um2. Its top plates are sampled from ideal sources through ideal switches that
open before the clock. The bench measures the LSB (a 12 mV bottom-plate step)
and C_X (10.1 fC put on one top plate) and reports the differential
disturbance of the top plates in LSB over one bit cycle with +0.5 LSB and
-0.5 LSB sampled.

At tt (characterisation run): LSB 2.234 mV, C_X 2,427 fF at 0.3 V. The largest
disturbance, -0.152 LSB (-0.340 mV), comes 3.2 ns after the rising edge, that
is when clk falls and the latch resets, not when it fires: on and op both fall
by about 200 to 230 mV then (the bench's on_* and op_* figures), as the
latch's nodes reset under the gates of its input pair, which on and op
drive. What is left at the next decision, 3 ns later, is
0.00016 LSB against the 0.1 LSB of the carry budget.

Hand estimate (`comparator_hand.kickback_mv`): the charge that the falls of
on and op push through the preamplifier input devices' gate-drain
capacitance (17.2 fF a side at 0.3 V, opoint) and through the extracted
wiring couplings between inputs and outputs, over C_X. The wiring is not
symmetric: inp runs beside on for 2.59 fF, inn beside op for only 0.69 fF
(0.05 and 0.08 fF across). With the bench's own on and op falls, the estimate
gives -0.386 mV (bench -0.340 mV) with +0.5 LSB sampled and -0.210 mV (bench
-0.204 mV) with -0.5 LSB; `test_kickback_matches_the_charge_estimate` holds
sign and size within 30 % at both common modes. So most of the differential
kick is the layout's: a 1.9 fF difference of coupling times a common-mode
fall of about 0.2 V. The core's layout should give inp and inn equal
coupling to on and op (design review table, doc/design_review.rst, finding
K1).

Every corner, from the sign-off of the CI run at d21fd1c (the kick's sign in brackets):

| corner | LSB at 0.3 / 0.6 V (mV) | C_X at 0.3 / 0.6 V (fF) | kick_lsb (row: at most 0.5) | where: common mode, sign sampled, ns after the edge | kick_left_lsb (budget 0.1) |
|---|---|---|---|---|---|
| tt | 2.234 / 2.235 | 2427 / 2423 | 0.152 (-0.152) | 0.3 V, +0.5 LSB, 3.21 | 0.00016 |
| ss_cold | 2.242 / 2.243 | 2610 / 2606 | 0.139 (-0.139) | 0.3 V, +0.5 LSB, 3.23 | 0.00009 |
| ss_hot | 2.242 / 2.243 | 2659 / 2653 | 0.131 (-0.131) | 0.6 V, +0.5 LSB, 3.25 | 0.00098 |
| ff_hot | 2.224 / 2.225 | 2244 / 2239 | 0.159 (-0.159) | 0.3 V, +0.5 LSB, 3.19 | 0.00048 |

At every corner the largest kick comes at the latch's reset and what is left
at the next decision is under 0.001 LSB. C_X follows the MIM capacitance's
corner.

### The offset bench's time step

The offset bench reads one clock cycle with 50 ps steps. The step study
(bench `offset_step`, no mismatch, 0.3 V) repeats its search at smaller
steps:

| corner | 50 ps | 20 ps | 10 ps | 5 ps | 2 ps (mV, the flip) |
|---|---|---|---|---|---|
| tt | -0.009 | -0.033 | -0.189 | -0.209 | -0.211 |
| ss_hot | -0.383 | -0.355 | -0.407 | -0.413 | -0.415 |

At 50 ps the flip is off by up to 0.2 mV at tt; from 10 ps on it settles
within about 0.02 mV. The offset rows are not moved by anything near their
margins (12 mV and 1.17 mV against worst values of 6.8 and 0.99 mV), and the
offset bench keeps 50 ps for its run time over 120 samples; but the
systematic offsets of the table in "Offset" above were read with it. The
decision bench's flips, at 10 ps, stand in for them here:

Flips of the decision bench, no mismatch, 10 ps steps (CI run at d21fd1c):

| corner | flip at 0.3 V (mV) | flip at 0.6 V (mV) |
|---|---|---|
| tt | -0.189 | -0.146 |
| ss_cold | -0.219 | -0.134 |
| ss_hot | -0.406 | -0.400 |
| ff_hot | +0.071 | +0.105 |

Against the 0.3 mV of the carry budget: met at tt, ss_cold and ff_hot
(0.22 mV at most), not met at ss_hot (-0.41 and -0.40 mV), as the 50 ps table
said. These are first decisions from rest; see "Periodic clocking shifts the
threshold" below for what consecutive cycles do.

### The 500-sample Monte Carlo

`make mc500`: the offset bench at tt over 500 mismatch samples
(doc/mc500.md, with its histogram mc500_offset.png). Its samples 1 to 40
give the same |mean| + 3 sigma as the sign-off's 40 at tt (5.555 mV), so the
draws are the sign-off's. Over all 500, offset_mv has mean -0.07 mV and
sigma 1.79 mV, so |mean| + 3 sigma is 5.43 mV against 5.56 mV from the first
40 (2 % lower) and the row's 12 mV; no sample reaches 12 mV (the largest
magnitude is 5.00 mV). offset_cm_delta: 0.37 mV over 500, 0.39 mV over 40,
against 1.17 mV. The sign-off's offset figures rest on 40 samples; the 500
agree with them to within a few per cent at tt, and were not run at the
other corners.

### The noise source of the loop (finding O1)

`make noise_crosscheck` (doc/noise_crosscheck.md): a transient noise source
sized from the preamplifier's .noise (one-sided density 2 NA^2 NT), checked
against .ac on a static case, then run through the comparator as an S-curve
whose fitted sigma is held against the source's own rms as the latch sees
it. ngspice simulates no device noise in a transient, so this checks the
source's sizing only. The source is trrandom type 2 rather than trnoise:
with the ngspice here, two runs of one trnoise deck gave different draws
despite .option seed, so trnoise cannot keep seeds fixed (finding N2 of the
design review table, doc/design_review.rst): the static deck, then still on
trnoise, printed a ratio of 1.059 and then 1.064 at 0.3 V in two runs of the
same deck with ngspice-45 (runs before the change of source, not kept);
trrandom follows the seed.
`test_the_studys_source_gives_the_same_draws_on_every_run` and
`test_trnoise_is_not_seeded_by_the_seed_option`
(tests/test_noise_crosscheck.py, on one-source decks in tests/cases/) run
each kind twice, and `signoff help spec` says the same ("trrandom repeats;
trnoise does not").

At tt (the run at aed1dc9): NA 1.35 and 1.38 mV with NT 20 ps at 0.3 and
0.6 V. The static check reads 0.916 and 0.915 (the transient's rms over the
.ac expectation; limit within 10 %). The S-curve's fitted sigma is 0.213 and
0.221 mV against sigma_win 0.189 and 0.195 mV, 1.13 times (limit within
20 %). A sizing off by the factor 2 of 2 NA^2 NT would read 0.71 or 1.41 in
the static check. The same static deck with trnoise, in an earlier run before
the change of source, read 1.06: the two sources are shaped differently above
the preamplifier's band (sinc^2 against sinc^4), where the extracted
preamplifier still passes part of its input (its noise bandwidth from 1 kHz
to 100 GHz is 2.29 GHz, against 0.82 GHz from 10 MHz to 10 GHz); the deck
does not separate the causes further. The fitted sigma lies between sigma_win
and sigma_out (the source's rms at the preamplifier's output, 0.277 mV): the
latch lets through more of the source than a plain integration over t_int
would.

`test_source_amplitude_from_its_density` (tests/test_noise_crosscheck.py) is
the hand calculation of the source's sizing; the S-curve's fit is tested on
synthetic curves of known sigma in the same file.

The S-curve's counts are not 1,800 independent trials (finding N3): signoff
gives every run without mismatch samples the same seed (`.option seed=1` in
its run.sp, also with `--seed`) and refuses a seed in a deck, so the nine
inputs see the same 200 noise draws, and the counts are the distribution of
those 200 draws read at nine inputs. The noise cross-check document gives the
fit's scatter as that of 200 draws (sigma / sqrt(2 N)) beside it; the S-curve
checks the source's sizing only.

The loop (doc/loop.md) does not use this source: it draws the comparator's
input-referred noise as a Gaussian at each comparison with a fixed seed, at
the figure that the noise bench's deck gives for the comparator inside the
core's netlist at the same corner (since issue 13; the specification's
largest, 0.6 mV rms, stood in before).

### Periodic clocking shifts the threshold

The S-curve's fitted centre (-0.256 mV at 0.3 V, -0.219 mV at 0.6 V) lies
below the flip that the decision bench finds (-0.189 and -0.146 mV). The
benches time one cycle from the circuit's DC state; the S-curve clocks 200
cycles of 5 ns one after another. An exploratory run without noise, in the
clean clone of aed1dc9 (`signoff sim signoff/sar_core.toml noise_scurve
--corner tt --at cm_v=0.3 --at na=1e-12 --at nt=2e-11 --at
vin=-1.9e-4,-2.3e-4,-2.7e-4`), decided 200 of 200 cycles "above" at
-0.19 mV, 199 of 200 at -0.23 mV and none at -0.27 mV: in periodic clocking
the threshold lies between -0.23 and -0.27 mV, some 0.06 mV below the first
decision from rest. One cycle of the 200 at -0.23 mV decided "below"; the deck
prints counts only, so which one is not known, but a first decision from rest
decides "below" there, its flip being at -0.189 mV. In the SAR the
comparator fires every bit cycle, so the systematic offset of the carry
budget (finding B1) should be read in periodic clocking; this was not done at
the other corners (design review table, doc/design_review.rst, finding P1).

## The sampled charge (finding Q1)

The comparator's input pair sat on the top plates while they sampled, and
its steered channel charge made the sampled charge depart from a line of the
input (doc/sar_core.md, sections 'The comparator's input switches (finding
Q1)' and 'The sampled charge (finding Q1)', which give the fix that was
kept, the bench and its figures). The comparator cell itself is unchanged
by that fix: its inputs are isolated and clamped in the core. The attempts,
each a run of the sampled-charge bench (sar/benches/sampled_charge.py) at
the uncommitted tree of issue 30 (on 323d5f0) on an experimental copy of the
core's netlist (not kept), in LSB of 2 Vref / 1024. The comparator's part is
the bench's departure less the switches' part; in attempts 2 to 8 it was
read without the C_X scaling and the leak baseline of the final bench (a few
hundredths of an LSB at tt; at ff_hot the leak made up most of the 0.18 of
attempt 5, finding Q2 of the review table).

| # | attempt | comparator's part | switches' part |
|---|---|---|---|
| 1 | the static pair on the plates (the core before issue 30; the kept case, tests/cases/sampled_charge_tt_static_pair.txt, a run of the committed bench) | 5.56 at tt (1.98 at code 256) | 0.78 at tt |
| 2 | the pair's common source pulled to VSS by an NMOS while sampling, the tail left on | 8.08 at tt (4.20 at code 256) | 0.56 at tt |
| 3 | as 2, with the tail cut by a PMOS while sampling (the trial of the third review that lost comparison 1) | 4.45 at tt | 3.08 at tt: the cut tail moved the plates before the step was read |
| 4 | the inputs isolated by a 6 um transmission gate a side and clamped to VSS by 1 um NMOS, all on hold | 1.11 at tt: the input switches start to close while the clamps are still on | 0.80 at tt |
| 5 | as 4, the clamps on sample | 0.064 at tt, 0.048 at ss_cold, 0.044 at ss_hot, 0.18 at ff_hot | 0.80, 0.70, 0.67, 0.90 |
| 6 | as 5, the inputs pulled to VDD by PMOS on sample_b instead | 0.047 at tt, 0.67 at ff_hot | 0.78 at tt |
| 7 | as 5, clamps of l = 1 um | 1.50 at ff_hot | 0.87 at ff_hot |
| 8 | as 5, input switches of 2 um | 0.19 at ff_hot | 0.90 at ff_hot |

Kept: attempt 5, with the clamps as an interdigitated pair and the
bootstrapped sampling switches below. Its 0.18 LSB at ff_hot was mostly the
bench's: the weights deck read a steady leak through the open input switch
and the clamp as capacitance (finding Q2 of the review table), and with that
leak taken out the comparator's part is under 0.1 LSB at every corner
(doc/sampled_charge.md).

The sampling switches' part, the same way (doc/sar_core.md, 'The sampling
switches'):

| # | attempt | switches' part |
|---|---|---|
| a | the 6 um / 6 um transmission gate (before issue 30) | 0.80 at tt, 0.68 at ss_cold, 0.65 at ss_hot, 0.89 at ff_hot |
| b | as a, with half-size dummies on each plate turned on by hold after the switches open | 0.79 at tt; the whole departure 0.757 against 0.751 without: the dummies only move charge within the plate's own network, which the conversion sees whole |
| c | a 3 um / 3 um gate | 0.41 at tt; it would need about 180 ns to settle at ss_cold, against the 120 ns sampling half |
| d | as a, with 50 kohm in series with each gate (slow edges, an experiment only) | 0.47 at tt, the whole departure 0.61 |
| e | 6 um NMOS, 3 um PMOS | 0.52 at tt |
| f | as a, with a 3.2 fF MIM from each plate to a node that follows the own input while sampling and goes to VSS after, which takes out a charge in proportion to the input | 0.130 at tt, 0.068 at ss_cold, 0.107 at ss_hot, 0.237 at ff_hot: the gate's injection is not linear in the input |
| g | a bootstrapped NMOS switch of 4 um, l = 0.13 / 0.2 / 0.3 / 0.45 um | 0.457 / 0.405 / 0.363 / 0.273 at tt |
| h | bootstrapped, 1.5 um | 0.209 at tt |
| i | bootstrapped, 1 um | 0.128 at tt, 0.132 at ss_cold, 0.137 at ss_hot, 0.149 at ff_hot |
| j | bootstrapped, 0.5 um (kept) | 0.064 at tt, 0.081 at ss_cold, 0.081 at ss_hot, 0.094 at ff_hot; the plates settle to 0.0033 LSB at ss_cold |

Attempts e to j were run with a copy of the bench that sampled one input
before the eighteen and did not read it (the bootstrapped switch's capacitor
charges only while Clk is low); the committed bench does the same (its
warm-up window).

## Review findings

The design review table (doc/design_review.rst) gives one row per finding.
The accounts of most comparator findings stand in the sections above: O1 in
"Noise (finding O1)" and "The noise source of the loop (finding O1)", O2 in
"Decision time against overdrive (finding O2)", L2 in "The fault
latch_finger", L3 in "Common-mode range and headroom" and "Sign-off", B1's
offset part in "The offset bench's time step" and its kickback part in
"Kickback at the DAC top plate (finding B1)", T1 in "The offset bench's time
step", K1 in "Kickback at the DAC top plate (finding B1)", N2 and N3 in "The
noise source of the loop (finding O1)", P1 in "Periodic clocking shifts the
threshold". What has no place above is here.

### Offset that moves with the common mode (case S1)

The threshold between codes 767 and 768 is decided at an input common mode
of 0.3 V, that between 766 and 767 at about 0.6 V: an offset of 8 mV at 0.6
V and 5 mV at 0.3 V leaves code 767 1 - 1.28 LSB wide, that is missing,
while every row passes. The offset bench (sar/benches/offset.sp; its header
gives the search) therefore searches each mismatch sample at 0.3 V and at
0.6 V and prints the larger magnitude as offset_mv and the difference as
offset_cm_delta_mv; the locked row offset_cm_delta holds the difference
within 1.17 mV (0.5 LSB, mean and 3 sigma) at the offset row's corners. It
is met in the sign-off of the CI run at 495d52e (table in "Sign-off"), with
the least margin at ss_cold ("Common-mode range and headroom" gives why).
The search is tested on a stand-in comparator of known offset, a behavioural
cell written in tests/test_comparator.py:
`test_search_finds_a_known_offset_at_both_common_modes`,
`test_offset_mv_is_the_larger_magnitude_in_both_orders`,
`test_a_window_that_misses_the_flip_widens`,
`test_windows_just_inside_and_just_past_their_edges` and
`test_a_comparator_that_does_not_decide_gives_no_figure`.

### The noise bench's gain (case S2)

A dynamic preamplifier's .noise at a frozen bias uses its static gain and a
settled pole, where the real stage reaches only gm t_int / C when the latch
decides: with a static gain of 20 and a gain of 5 reached at the decision,
a printed 0.20 mV is really 0.67 mV. This comparator's preamplifier is
static ("Topology, and why"), so its gain is the .ac gain at its bias; the
latch, which is dynamic, is integrated over its own window 1 / (2 t_int),
t_int from a transient, at both common modes ("Noise (finding O1)"). A
dynamic preamplifier would need the gain from a transient at the decision
instant.

Cases S1 and S2 came from a second review of the plan (read, not simulated:
the comparator did not exist yet), filed as an issue. Both held for the plan
as written: the offset bench of architecture section 5.1 named no input
common mode and printed one figure, and its noise bench took a dynamic
preamplifier at its integration-phase bias with the gain .noise gives.

### Corners (finding L3)

The corners are the locked ones: tt at 27 C; ss_cold at -40 C and ss_hot at
85 C, both with the MIM's wcs; ff_hot at 85 C with bcs. The sign-off's spec
check prints `corners: tt, ss_cold, ss_hot, ff_hot` as passed. The offset
rows run at tt, ss_cold and ff_hot with 40 samples, the noise row at all
four ("Sign-off"); ss_cold is the worst corner of all three rows in the CI
run at 495d52e. The 10 ns cycle, sized at ss_cold, is the core's (step 7).

## Not done here

- The systematic offset at ss_hot is over the carry budget (above).
- The kickback bench runs on the core since issue 13; what it leaves at the
  next decision, with the other parts of the carry budget, is issue 14's.
- The input common mode at which the core will really work is set by the DAC
  and the sampling switches, which do not exist yet; the benches drive the
  inputs from ideal sources.

## The hand-calculation tables

The tables of the hand calculations were printed by this script, run at the
commit named above from the project's root:

    python3 -c "
    from sar import figures
    from sar.studies import comparator_hand as hand
    mm = hand.kit_mismatch()
    for c, t in [('tt', 27), ('ss_cold', -40), ('ss_hot', 85), ('ff_hot', 85)]:
        op = figures.sim('opoint', c, schematic=True)[0]
        for cm in ('cm0p3', 'cm0p6'):
            print(c, cm, hand.preamp(op, cm), hand.preamp_noise_mv(op, t, cm)[0], hand.offset_sigma_mv(op, mm, cm))
        print(c, hand.latch_finger_shift_mv(op))
    "

The hand figures of "Characterisation" were printed by this script, run from
the project's root at the commit named in the first table, after
`python3 -m pytest tests/test_characterisation.py` had made the runs it reads:

    PYTHONPATH=. python3 -c "
    import math
    from sar import extracted, figures
    from sar.studies import comparator_hand as hand
    run = lambda b: figures.read_figures(f'build/signoff/sar_core.sim.{b}/spec/{b}/tt/run.log')
    caps = lambda b: extracted.read_capacitors(f'build/signoff/sar_core.sim.{b}/netlists/comparator.spice', 'comparator')
    op, dec, kb = run('opoint'), run('decision'), run('kickback')
    tau, terms = hand.regeneration_tau_ps(op, extracted.node_ff(caps('decision'), 'la', doubled=('lb',)))
    print('tau', tau, terms, op['meta_gm_n_us'], op['meta_gm_p_us'], 'ln10 tau', tau * math.log(10))
    wiring = {(a, b): extracted.coupling_ff(caps('kickback'), a, b) for a in ('inp', 'inn') for b in ('on', 'op')}
    for cm in ('cm0p3', 'cm0p6'):
        print(cm, dec[f'regen_tau_{cm}_ps'], dec[f'tdec_{cm}_od0p1lsb_ns'] - dec[f'tdec_{cm}_od1lsb_ns'])
        for s in ('sp', 'sn'):
            est, t = hand.kickback_mv(op, wiring, kb[f'on_{cm}_{s}_mv'], kb[f'op_{cm}_{s}_mv'], kb[f'cx_{cm}_ff'], cm)
            print(cm, s, kb[f'kick_{cm}_{s}_lsb'] * kb[f'lsb_{cm}_mv'], est, t)
    "

The per-corner tables of "Characterisation" (decision time, flips, kickback)
were printed by this script from the spec folder of the CI run named there
(`build/signoff/sar_core/spec` of the clean clone), run from the project's
root:

    PYTHONPATH=. python3 -c "
    import sys
    from sar import figures
    spec, C = sys.argv[1], ('tt', 'ss_cold', 'ss_hot', 'ff_hot')
    d = {c: figures.read_figures(f'{spec}/decision/{c}/run.log') for c in C}
    k = {c: figures.read_figures(f'{spec}/kickback/{c}/run.log') for c in C}
    for c in C:
        r = d[c]
        print(c, r['tdec_1lsb_ns'], r['tdec_0p5lsb_ns'], max(r['tdec_cm0p3_od0p1lsb_ns'], r['tdec_cm0p6_od0p1lsb_ns']),
              max(r['tdec_cm0p3_od100mv_ns'], r['tdec_cm0p6_od100mv_ns']), r['regen_tau_cm0p3_ps'], r['regen_tau_cm0p6_ps'],
              r['trip_cm0p3_mv'], r['trip_cm0p6_mv'])
        r = k[c]
        cm, s = max(((cm, s) for cm in ('cm0p3', 'cm0p6') for s in ('sp', 'sn')), key=lambda t: abs(r[f'kick_{t[0]}_{t[1]}_lsb']))
        print(c, r['lsb_cm0p3_mv'], r['lsb_cm0p6_mv'], r['cx_cm0p3_ff'], r['cx_cm0p6_ff'], r['kick_lsb'],
              r[f'kick_{cm}_{s}_lsb'], cm, s, r[f'kick_{cm}_{s}_ns'], r['kick_left_lsb'])
    " SPEC_DIR
