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
transient (bench header). By hand, the input pair alone gives
8 kT / gm_latch x 1 / (2 t_int): at tt, gm_latch 238 uS (opoint) and t_int
0.44 ns (sign-off, noise bench) give 0.40 mV at the latch's input; the bench
reads more (table below), since it also holds the cross-coupled PMOS and the
flicker noise from 1 kHz. Referred through A1 this is 0.1 to 0.2 mV at the
comparator's input.

Total against 0.6 mV: the sign-off's noise row (table below).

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

ss_hot is over the 0.3 mV budget by about 0.1 mV: not met. The latch is
sensitive to the wiring capacitance of la against lb (an exploratory run, not
kept, moved the offset by about 3 mV for 1 fF at tt before the cross-coupled
NMOS were doubled), and the layout is mirror-symmetric except for the order
of the tracks within each row, which no mirror can give to both sides. This
stays open for the core step, where the carry rows judge it.

### Kickback (finding B1): an estimate

When the latch fires, p and q swing by about a volt; the latch input devices'
gate-drain overlap (about 0.3 fF/um on 5.6 um, 1.7 fF) couples that into on
and op, whose capacitance is about 40 to 55 fF: some 30 to 40 mV, nearly all
common mode. The preamplifier's input devices' gate-drain overlap (about
0.3 fF/um on 40 um, 12 fF) couples that into the DAC top plate of about
2.1 pF (512 units of 4.1 fF): about 0.2 mV common mode, a small fraction of
it differential, well under the 0.1 LSB (0.23 mV) left at the next decision.
The preamplifier's outputs recover with tau of 0.2 to 0.4 ns, so nothing of it
is left one bit cycle later. The kickback bench comes with the
characterisation issue.

### Decision time: an estimate

At 0.5 LSB (1.17 mV) the latch sees A1 x 1.17 mV, 3.6 mV at ss_cold. It
integrates for t_int (0.49 ns at ss_cold, noise bench) and regenerates with
tau = C / gm of the cross-coupled NMOS, about 25 fF over 0.6 mS, 40 ps; from a
few mV to half the supply takes ln(600 / 3) x 40 ps, about 0.2 ns; the output
inverter and the NAND add about 0.1 ns. About 0.8 ns against the 3 ns of the
bit-cycle budget at ss_cold. The decision bench comes with the
characterisation issue.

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

## Not done here

- Decision time against overdrive, kickback at the DAC, the trnoise
  cross-check and the 500-sample Monte Carlo: the characterisation issue.
- The systematic offset at ss_hot is over the carry budget (above).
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
