# The switchback CDAC

What exists: the cells `cdac6` .. `cdac10` (sar/cdac.py), each both sides of
the switchback CDAC of architecture sections 3.1 and 3.3 with their
bottom-plate drivers; `cdac10_array`, one side's array alone; the sign-off's
`linearity` bench on cdac10; the study bench `settling` on cdac10. Every
figure below names its run; nothing was measured on silicon.

| name here | what was run | commit |
|---|---|---|
| sign-off | `.ci/run` on a clean clone: its `signoff run` report and `build/signoff/sar_core/spec/` | 952be42 |
| settling | `signoff sim signoff/sar_core.toml settling --corner ss_cold,ss_hot` in the clean clone of that CI run, after it | 952be42 |
| tests | the same CI run's `python3 -m pytest -q tests` (414 passed) | 952be42 |
| array run | the clean-clone CI run of the array alone, before the drivers (the position effects below) | ce54de1 |

## One side

For N bits a side holds 2^(N-1) units of 1.6 um: the reference DAC's groups
b(N-1) .. b1 of 2^(N-2) .. 1 units and the sampling capacitor cs of one, in
a one-unit dummy ring (shapes in `SHAPES`: 2 x 16 at 6 bits, 4 x 16 at 7,
8 x 16 at 8, 16 x 16 at 9, 16 x 32 at 10; 6 and 7 bits are wide and low so
that every bit net finds a tap lane, see below). The array is the library's
`cap_array_common_top`: one TopMetal1 sheet over every active unit is the
top plate x; each bit group is a bottom-plate net joined on Metal3 under a
Metal4 shield on the dummy net (finding B4, 3.04 um pitch). The map
(`assignment_common_centroid`) draws each group of two or more units as two
halves, GROUP_l and GROUP_r, that a half turn about the array's centre maps
onto each other, each half holding its half's share of corners and edges; b1
and cs stand at each other's image. cs is tied: its plate's Metal4 square
joins the shield beside it, so its bottom plate is VSS (architecture section
3.1) and it is no port.

Taps (`bottom_taps`, `cap_array_common_top(..., taps=True)`): every bit net
comes out at the array's bottom edge on a Metal2 line of its own, 0.3 um
wide, under the array, where the Metal4 shield and the plates keep it from
the top plate. Each active column has two lanes, 0.76 um either side of its
centre (1.52 um apart everywhere); a net's line starts under its lowest unit
in the column it takes (a Via2 on a Metal3 stub from the plate's square,
under the plate's own Metal5), or where a column holds three nets, jogs on
Metal2 into the next column's near lane; the search places the nets with
fewest choices first and backtracks. The dummy net comes down on a Metal3
line in a free lane near the middle. At 10 bits the nets b1, b2_l and b4_l
share column 14 of the map, so one of them jogs (`test_bottom_taps_*`,
tests/test_cdac.py).

## The drivers

Under each array, `inverter_bank` (the library's, ouray_tiles/cells/inverter_bank.py)
puts one single-finger inverter under each tap line: NMOS from the plate to
vrefn in one p+ ring on VSS, PMOS to vrefp in one n+ ring on VDD, input d<k>
(both halves of a bit on one Metal4 bus track over the bank), output on a
Metal3 line that meets the tap line. An input high holds the bit's plates at
vrefn; low lifts them to vrefp. While sampling the control holds dp(N-1) and
dn(N-1) low (the MSBs at vrefp) and every other input high (architecture
section 3.1, R6).

Sizing (`driver_widths`): after comparison 1 the MSB of the higher side
switches down through its NMOS; each later step lifts one bit of the lower
side through its PMOS. Every step moves the top plate, which kicks every
other plate of that side by as much, and each of those drivers must hold its
plates against the kick: the first drawing, sized for the switching device
alone, left bit 8's step 1.30 LSB from its settled value at 3 ns at ss_hot,
the top plate coming down late as the MSB's small reset PMOS pulled its
plates back (a run of the settling bench on an uncommitted tree, not kept).
So both devices of every driver now meet R_on x C_half <= 0.3 ns, with
R_on 869 ohm um (NMOS) and 2448 ohm um (PMOS) for one finger at ss, 85 C,
Vgs 1.2 V, |Vds| 50 mV (`test_driver_on_resistance_constants_match_ngspice`,
tests/cases/driver_ron.sp) and 4.8 fF a unit; the switching device is at
least as wide as a sweep of one half-group's inverter into its capacitors in
series with the rest of C_X found enough (that sweep's script was not kept;
the settling bench below is the check). Widths a half-group at 10 bits:

| half-group | units | NMOS | PMOS |
|---|---|---|---|
| b9 (MSB) | 128 | 2 um | 5.1 um |
| b8 | 64 | 0.9 um | 3 um |
| b7 | 32 | 0.6 um | 1.5 um |
| b6 | 16 | 0.6 um | 1 um |
| b5 .. b1 | 8 .. 1 | 0.6 um | 0.6 um |

Settling on the extracted cdac10 (sar/studies/settling.sp; the top plates
float through 1e12 ohm, one step a transient from the state sampling leaves,
inputs switched with a 50 ps ramp): the error 3 ns after the input switches,
against the value at 40 ns, in LSB of the step (settling run):

| bit (step) | ss_cold | ss_hot |
|---|---|---|
| b9, side p, 256 LSB down | 0.0024 | 0.0126 |
| b8, side n, 128 LSB up | 0.0033 | 0.0121 |
| b7, 64 LSB | 0.0022 | 0.0094 |
| b6, 32 LSB | 0.00022 | 0.0015 |
| b5, 16 LSB | 0.00013 | 0.0010 |
| b4, 8 LSB | 0.00013 | 0 (the two readings printed equal) |
| b3, 4 LSB | 0.00009 | 0 (the two readings printed equal) |
| b2, 2 LSB | 0.00009 | 0.00004 |
| b1, 1 LSB | 0.00013 | 0.00004 |
| worst (settle_max_lsb) | 0.0033 | 0.0126 |

The limit of architecture section 3.2 (finding B1) is 0.05 LSB for the last
step at ss_cold and ss_hot. What this bench does not see: the input edges of
the real control (ideal 50 ps ramps here), the sampling switches and the
comparator on the top plate (the core, step 7), and the references' own
impedance (ideal sources).

## Linearity (finding L1)

The command bench `linearity` (sar/benches/linearity.py) runs on the
extracted cdac10 with its drivers: both top plates held at 0.6 V, vrefp and
VDD at the supply, every input high; one bit of one side at a time has its
input fall, and the charge into that side's held top plate from 0.5 ns to
20 ns, over Vref, is the bit's weight. The charge is integrated by the
simulator (a current-controlled source into a 1 F capacitor), since
ngspice's `meas integ` over the saved points misreads a charge whose current
edge is a few ps, as the drivers' edges are (finding I1): bit 1 of cdac10
stepped through its driver read 4.3645 fF from `meas integ` at a 10 ps step
against 4.3748 fF with an ideal source on the same netlist, 0.24 % light,
and the two agreed at a 1 ps step (runs on the extracted netlist of an
uncommitted tree, not kept). The integrator reads 4.37467 fF at a 50 ps step
against 4.37483 fF at 1 ps (the commit of that run was not recorded). C_X
from a 10 mV step of the held plate; then DNL and INL of the
switchback conversion (sar/switchback.py) by the end-point method.

At tt the weights are 4.375, 8.747, 17.495, 34.906, 69.898, 139.71, 279.43,
558.76 and 1117.70 fF and C_X 2,274.2 fF, the same on both sides (sign-off,
its tt log; the array alone gave 1117.71 fF for the MSB, array run).

| row | limit | worst (sign-off) | where |
|---|---|---|---|
| dnl_max | at most 0.5 LSB | +0.0037 LSB | tt |
| dnl_min | at least -0.5 LSB | -0.0413 LSB | ff_hot (code 255) |
| inl_max | at most 1 LSB | +0.0535 LSB | ff_hot |
| inl_min | at least -1 LSB | -0.0535 LSB | ff_hot |
| dnl_max_mismatch | at most 0.5 LSB | +0.344 LSB | tt, mean + 3 sigma of 40 samples |
| dnl_min_mismatch | at least -0.5 LSB | -0.335 LSB | tt, mean - 3 sigma of 40 samples |
| inl_max_mismatch | at most 1 LSB | +0.341 LSB | tt, mean + 3 sigma of 40 samples |
| inl_min_mismatch | at least -1 LSB | -0.338 LSB | tt, mean - 3 sigma of 40 samples |

The samples draw the drivers' MOS mismatch too; it moves no weight (the
plates settle to the rails), but it moves where the capacitors' draws fall
in the sequence, so these 40 samples are not those of the array run (0.380
LSB there).

The weights match a hand sum over the extracted netlist (the kit's cap_cmim
value of every unit between the top plate and the nets the bit's drivers
drive, plus every extracted capacitor between them, less the one to the
bit's input, which falls as the plates rise) to 1e-4 of the MSB weight
(`test_weights_match_the_hand_sum_to_1e4_of_the_msb`, tests run). The fault
`msb_unit` (the MSB's corner unit made a group of its own, tied to VSS like
cs) reads DNL about -1 LSB at code 511 (`test_msb_unit_fault_gives_the_hand_dnl_at_the_carry`,
bound 0.05 LSB of the hand value -1) and fails dnl_min in the sign-off's
faults check.

Before the drivers existed, the bench held one side's array (cdac10_array)
twice, with ideal sources on the bit nets (array run). The table above is
cdac10's; since issue 13 the bench runs on sar_core (below).

### On the core (issue 13)

Since the core is laid out, the sign-off's linearity bench runs on the
extracted sar_core: both top plates (inner nets xp and xn) held by ideal
sources, the sampling switches open (sample low), the comparator's input
switches closed as in a conversion (hold low), the comparator in reset
(clkc low) with its bias fed, and the inputs at 0.6 V. After the weights,
C_X once more with the input switches open (cx_open_p_ff, cx_open_n_ff:
the capacitance that holds the sampled charge, which the loop takes).

The deck (sar/benches/linearity.py, commit a5712c3) steps bit k of both
sides in one transient, each side's charge read at its own held plate, and
ends its window at 10 ns: on the extracted core at ss_cold the weights and
DNL agree with the deck of one side a run and a 20 ns window to 0.0003 fF
(w_p_1, 4.75645 against 4.75671 fF) and 0.0002 LSB (`signoff sim
signoff/sar_core.toml linearity --corner ss_cold` in clones of 65d22cf,
with and without the change), and the run takes 44 s against 123 s.

The first run on the core (the CI run at b671e79) met every row, but with
little room: dnl_min -0.296 LSB at ff_hot, dnl_min_mismatch -0.491 LSB at
tt, against -0.041 and -0.335 on cdac10. The weights were cdac10's to five
digits; what differed was C_X with the input switches closed, 2399.04 fF on
the P side against 2395.16 fF on the N side at tt, where cdac10's two sides
are equal. The switchback's first switching moves one side only, by its
MSB's weight over that side's C_X, so a C_X that differs between the sides
shows at the major carries (codes 255, 256 and 768). The 3.9 fF was the
comparator's: its inp coupled 2.585 fF to on and inn 0.69 fF to op
(finding K1), and the preamplifier's gain multiplies that coupling as the
plate moves. With the pair's source track moved between its drains and
its gates (commit 789804a, ouray_tiles/cells/diffpair_common_centroid.py)
the couplings are 0.714 and 0.690 fF, the sides' C_X 2395.46 and 2395.21 fF,
and dnl_min -0.050 LSB at tt (`signoff sim signoff/sar_core.toml linearity
--corner tt` on a clone of 789804a). The rows of the CI run at 789804a:
| row | limit | worst | where |
|---|---|---|---|
| dnl_max | at most 0.5 LSB | +0.0148 LSB | ff_hot (code 511) |
| dnl_min | at least -0.5 LSB | -0.0544 LSB | ff_hot (code 255) |
| inl_max | at most 1 LSB | +0.0609 LSB | ff_hot |
| inl_min | at least -1 LSB | -0.0609 LSB | ff_hot |
| dnl_max_mismatch | at most 0.5 LSB | +0.313 LSB | tt, mean + 3 sigma of 40 samples |
| dnl_min_mismatch | at least -0.5 LSB | -0.306 LSB | tt, mean - 3 sigma of 40 samples |
| inl_max_mismatch | at most 1 LSB | +0.283 LSB | tt, mean + 3 sigma of 40 samples |
| inl_min_mismatch | at least -1 LSB | -0.278 LSB | tt, mean - 3 sigma of 40 samples |

C_X at tt with the input switches closed 2395.46 fF (P) and 2395.21 fF
(N), open 2293.93 and 2294.43 fF; the weights are cdac10's to five digits
(w_p_9 1117.73 fF against 1117.70 fF).

## Position effects (the array alone)

Extracted coupling of each group to the top plate, per unit, on cdac10_array
(array run): b9 270.00 aF, b8 269.31, b7 270.04, b6 270.04, b5 272.67, b4
267.40, b3, b2, b1 and cs 277.94 aF. The MSB and the rest carry the same
coupling per unit to the digits printed (the bound of architecture section
3.2 is 0.04 % of a unit, about 1.7 aF;
`test_msb_and_the_rest_carry_the_same_coupling_per_unit`, tests/test_cdac.py);
the small groups sit inside and differ by a few aF. With the same array on
both sides and no mismatch they leave DNL -0.039 to +0.002 LSB and INL
+-0.049 LSB, under the bound of 0.05 LSB set before the run
(`test_position_effects_alone_leave_dnl_and_inl_far_inside_the_rows`,
tests/test_cdac.py, which prints them; the commit of the run that printed
these figures was not recorded).

## Area

From the sign-off (`CELL.area_um2` and `CELL.wiring_fF`); doc/cells.md
holds the same rows.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| cdac6 | 1,464.5 | 248.9 |
| cdac7 | 2,233.5 | 409.8 |
| cdac8 | 4,032.3 | 717.8 |
| cdac9 | 6,929.9 | 1,214.1 |
| cdac10 | 13,713.9 | 2,223.5 |
| cdac10_array (one side's array alone) | 5,618.0 | 955.1 |

At 10 bits the two arrays are 11,236 um2 of the 13,714: the driver banks,
their 0.4 um gap to the arrays and the 2.4 um between the sides take about
2,480 um2, against the 1,000 um2 that architecture section 3.2 planned for
the drivers and the switches together. The banks run the arrays' width and
their height is set by the tallest single-finger device, the MSB's 5.1 um
PMOS (a bank about 10.9 um high); two-finger devices for the MSB and bit 8
would take about 2 um of it, which the lane pitch of 1.52 um does not give
where two neighbouring lanes both hold a driver. Not done in this step.

## Review findings

The design review table (doc/design_review.rst) gives one row per finding.
The accounts of L1 and I1 stand in "Linearity", those of H1 and of B1's
settling part in "The drivers". What has no place above is here.

### The unit array's positions (finding B2)

The plan set a unit side of 1.6 um and asked that every bit group hold its
share of edge and corner positions (the plan's design review, finding B2:
edge units carry 1.1 % and corner units 2.3 % less fringe, about 1 LSB of
DNL at the carry for a centred MSB group). The library's `cap_array`
(ouray_tiles/cells/cap_array.py) takes the unit side as a parameter (1.6 um
by default); its maps (ouray_tiles/unit_maps.py) split the corners and edges
among the groups by largest remainder (`edge_corner_shares`) and give each
group exactly its share as one connected region (`assignment_from_sizes`).
Tests: `test_shares_of_unequal_groups_do_not_depend_on_their_order` and
`test_example_shares_and_map` (tests/test_unit_maps.py);
`test_fringe_model_of_a_lone_unit_matches_the_hand_sum` (the second
calculation against a hand sum for one unit, 161.6 aF) and
`test_each_groups_extracted_fringe_is_within_10_percent_of_the_model`
(tests/test_cap_array.py: `signoff extract` of the example array against the
second calculation from the coefficients of the kit's Magic extract rules,
section topmetal1->metal5). Extracted against the model, in aF a group: c0
176.4 / 176.4, c1 191.2 / 191.2, c2 439.5 / 439.5, c3 1095.7 / 1095.7, c4
2364.7 / 2380.7 (-0.7 %) (run `python3 -m pytest -s tests/test_cap_array.py`
at commit 5afe2fc).

The layout check reads the drawn array (a full rectangle, a dummy ring free
of top-plate nets): `test_array_missing_one_dummy_fails` (a corner and an
edge), `test_array_with_a_dummy_joined_to_an_inner_top_plate_fails`,
`test_array_whose_ring_is_tied_to_its_bottom_plates_passes` and
`test_array_whose_outer_units_share_a_top_plate_untied_fails` (an array
without its ring, at commit bea5b06), in tests/test_layout_check.py. The
fault `dummy_removed` is caught in `signoff run` (the CI run at 5afe2fc of
the cells document, doc/cells.md).

For the CDAC (step 5), the array of each side (`cdac10_array` and the cells
cdac6 .. cdac10) stands on the common-centroid map, each half-group holding
its half's share of corners and edges
(`test_common_centroid_map_of_each_cdac_size` at 6 to 10 bits and
`test_common_centroid_shares_follow_the_half_sizes`,
tests/test_unit_maps.py). The MSB and the rest carry the same coupling per
unit ("Position effects"). With the kit's mismatch, DNL over 40 samples at
tt reads 0.344 LSB mean + 3 sigma against 0.5 on cdac10 with its drivers
(row dnl_max_mismatch, "Linearity", sign-off at 952be42); cdac6 .. cdac10
pass drc, lvs and pex in that run (cells document, doc/cells.md, "Blocks of
the SAR core").

### What building cap_array found (step 2)

Found while the library's cap_array was built, before the CDAC:

- Pitch. The 1.6 um unit needs a 3.28 um pitch, not 3.04 um: TopMetal1
  (TM1.a and TM1.b, 1.64 um each) sets it, not the Metal5 plate and M5.e.
  That array is 16 % larger in area than finding B2's pitch would make it
  (cells document, doc/cells.md).
- Bridges outweigh position. A group's TopMetal1 bridges between its own
  units lie over the bottom plate outside the MIM, so a unit's fringe to the
  bottom net grows with its same-group neighbours. In the example array (the
  run at 5afe2fc above) it is, per unit: c0 176.4 aF (one edge unit), c1
  191.2 aF (one interior unit), c2 219.8, c3 273.9, c4 295.6 aF. Beside a
  unit of about 4.10 fF (cap_cmim at cap_typ: 1.5 fF/um2 x 2.56 um2 +
  40 aF/um x 6.4 um, from the kit's capacitor model), c4's units are 2.9 %
  larger than c0's, more than the edge and corner differences of finding B2
  (1.1 % and 2.3 %). The edge and corner shares alone do not make the
  groups' weights proportional: the CDAC must give every unit the same
  TopMetal1 around it or take its weights from extraction (finding L1 takes
  them from extraction). Nothing was simulated for this beyond the
  extraction above.

This became finding B4 below.

### The common top plate (finding B4)

An array whose bit groups are top-plate nets cannot serve the CDAC: its
TopMetal1 bridges give the per-unit fringe above (176.4 to 295.6 aF, growing
with same-group neighbours, up to 2.9 % of a unit), and TM1.b sets its 3.28
um pitch. The library's `cap_array_common_top`
(ouray_tiles/cells/cap_array_common_top.py) draws one TopMetal1 sheet over
every active unit and makes the bit groups bottom-plate nets: Via4 to a
Metal4 square, Via3 to Metal3, Metal3 bridges between the plates of one
group, and a Metal4 shield on the dummy net under every gap between plates.
Metal5 sets its 3.04 um pitch (the 6 x 6 example: 324 um2 against 368.64 um2
at 3.28 um).

Its extracted coupling of each group to the top plate follows the kit's
Magic coefficients on the drawn TopMetal1 and Metal5 within 0.01 %, and the
groups' corner, edge and interior positions within 0.02 aF: c3 938.91
against 938.91 aF and c4 1877.82 against 1877.82 aF predicted from c0, c1
and c2; corner 189.4, edge 235.8, interior 277.9 aF a unit
(`test_common_top_groups_follow_their_positions_and_the_model`, with the
record tests `test_common_top_*`, tests/test_cap_array_common_top.py; these
figures were first written down at commit b1490f0, the run's commit was not
recorded). DRC, LVS and pex of the cell pass in `signoff run` (the CI run at
ce54de1, cells document, doc/cells.md). With Metal4 bridges under the gaps
instead of the shield, an exploratory extraction (not kept) gave c3 and c4
12 and 33 aF more than their positions predict, about 3 aF per join of two
units.

In this orientation an edge unit carries 42 aF less wiring coupling than an
interior one and a corner unit 89 aF less, about 1.0 % and 2.2 % of a 4.1 fF
unit, near finding B2's 1.1 % and 2.3 %; the groups' edge and corner shares
must carry it. On the CDAC's map (`assignment_common_centroid`,
ouray_tiles/unit_maps.py: each group in two halves that a half turn maps
onto each other, each half one region holding its half's share of corners
and edges by largest remainder), cdac10_array is 16 x 32 units, 5,618 um2,
and passes drc, lvs and pex (array run at ce54de1); its per-unit couplings
and the DNL and INL they give are in "Position effects". The cells cdac6 ..
cdac10 carry the same array with the bottom-edge taps on Metal2 under the
shield ("One side").

### Switching energy (findings O5 and E1)

The tables are in the switching energy document (doc/energy.md, generated by
`make energy` at commit 890f6f6); what follows reads them.

Two windows (finding O5): the conversion window, from the end of sampling to
the tenth Valid, is compared with the paper's sums; the sampling-phase reset
window has its own closed form. The paper's sums equal their closed forms
exactly at 3 to 16 bits (`test_sums_equal_their_closed_forms_exactly`,
tests/test_energy.py). The charge model over every code of unit arrays gives
switchback 127.5 CVref^2 in the conversion window and 255.5 CVref^2 in the
reset window at 10 bits, the sum and the reset's closed form 2^(n-2) (1 -
C/C_X); `test_the_model_means_against_the_sums` holds the conversion window
within 1 % of the sum and the reset window exactly, at 6 to 10 bits. The
127.4 CVref^2 of the plan's design review is not reproduced: this model
holds Cs = 1 C beside the 511 units. ngspice's charge from vrefp on the
extracted cdac10 at tt over 22 codes, in both windows, is held to the model
on the same run's weights within 5 %
(`test_record_spice_against_the_model_within_5_percent`, on the run's record
tests/cases/conversions_tt.txt); it lies within 0.5 %.

What the model had to include (finding E1): the paper's sums, and the charge
model on the measured weights alone, leave out what each bit's nets take
from the reference beyond the weight. On the extracted cdac10, ngspice's
conversion-window charge from vrefp is 1.67 to 3.28 times the model's on the
weights alone (the energy document's ngspice column over its column of the
model without parasitics, make energy at 890f6f6). Each bit stepped up alone
with both top plates held (the conversions bench) takes 0.31 (bit 9) to 1.75
(bit 1) times its weight from vrefp beyond the weight and the couplings to
the other bits' nets (54 pairs, 198 fF in all, from the extracted netlist):
the bottom plates' Metal5, Metal4 and Metal3 beside and under the dummy
plates and the Metal4 shield (on VSS), the Metal2 tap lines, the drivers'
junctions and crowbar. The model with both meets ngspice within 0.5 % in the
conversion window and 0.5 % in the reset window over the 22 codes; over
every code it gives 246.8 CVref^2 (1.55 pJ) in the conversion window and
352.8 CVref^2 (2.22 pJ) in the reset window at tt, against the paper's 127.5
CVref^2 (0.80 pJ with this unit C). No row limits energy (energy_pj is
printed only, step 7), and a bottom plate of lower parasitic (a shield
further down, narrower tap lines) was not studied.
