# Cells and their footprints

Area is the sign-off's `CELL.area_um2` (the bounding box of the cell's drawn
layout) from the run named with each table. Wiring is the sign-off's
`CELL.wiring_fF`, the extracted wiring capacitance of the same run.

Run: `.ci/run` on a clean clone of commit 5afe2fc, which runs the tests, the
library's layout check (all 7 cells pass) and `signoff run
signoff/sar_core.toml` whole (verdict SIGNOFF OPEN: lock, drc, lvs, pex and
faults passed, the three faults guard_ring_removed, dummy_removed and
mos_dummy_removed each caught; the spec rows of the unbuilt blocks are open,
each on signoff/pending). The figures are read from that run's report.json.

| cell | what is drawn | area_um2 | wiring_fF | drc | lvs |
|---|---|---|---|---|---|
| guard_ring | a p+ ring (VSS) round a one-finger NMOS 0.3u/0.13u and an n+ ring in NWell (VDD) round a one-finger PMOS 0.3u/0.13u | 11.157 | 2.2193 | pass | pass, 2 devices, 8 ports |
| cmos_switch | transmission gate, NMOS 1u/0.13u and PMOS 2u/0.13u, 2 fingers each, each in its own ring | 16.181 | 3.9377 | pass | pass, 2 devices, 6 ports |
| diffpair_interdigitated | NMOS pair 2u/0.13u a side in 4 fingers a side (A B A B units of 2 fingers), end dummies MDL and MDR of 0.5u, p+ ring | 18.986 | 5.6559 | pass | pass, 6 devices, 6 ports |
| diffpair_common_centroid | NMOS pair 2u/0.13u a side in 2 units of 2 fingers a side, one row A B B A, end dummy fingers, p+ ring | 18.986 | 5.5910 | pass | pass, 6 devices, 6 ports |
| diffpair_common_centroid_2d | the same pair in two rows, A B over B A, each row with its end dummies, Metal3 straps joining the rows' tracks, p+ ring | 22.289 | 8.1776 | pass | pass, 8 devices, 6 ports |
| current_mirror | NMOS mirror 1:2, units of 1u/0.5u in 2 fingers, diode reference in the middle, end dummy fingers, p+ ring | 21.218 | 3.6579 | pass | pass, 5 devices, 3 ports |
| cap_array | 4 x 4 cap_cmim units of 1.6 um side in groups of 1, 1, 2, 4 and 8 units (c0 to c4) on a 3.28 um pitch, in a one-unit ring of 20 dummies on VSS | 368.64 | 23.784 | pass | pass, 36 devices, 7 ports |

## Blocks of the SAR core, and the library's common-top array

Run: `.ci/run` on a clean clone of commit ce54de1 (394 tests passed; `signoff
run` whole, SIGNOFF OPEN: drc, lvs, pex pass for all 11 listed cells, faults 6
of 6 caught, the spec rows of blocks not built yet open on signoff/pending).
Figures from that run's report.json; the comparator's are those of the runs
at 495d52e and d21fd1c too. The rows marked 952be42 are from `.ci/run` on a
clean clone of commit 952be42 (414 tests passed; `signoff run` whole, SIGNOFF
OPEN: drc, lvs, pex pass for all 17 listed cells, faults 6 of 6 caught),
where the rows above read the same figures.

| cell | what is drawn | area_um2 | wiring_fF | drc | lvs |
|---|---|---|---|---|---|
| comparator | PMOS-input preamplifier (current-source tail, triode loads), PMOS-input StrongARM latch, output inverters and valid NAND, one column of ringed rows (sar/comparator.py; doc/comparator.md) | 1320.08 | 153.05 | pass | pass |
| topplate_load | one side's DAC top plate, the kickback bench's load until the core was laid out (issue 13): cap_array of 16 x 32 units of 1.6 um, top plates joined (x), bottom plates on one net (b), dummy ring on VSS (sar/topplate_load.py) | 6502.50 | 327.97 | pass | pass |
| cap_array_common_top | library example: 4 x 4 cap_cmim units of 1.6 um under one TopMetal1 sheet (x), bottom-plate groups of 1, 1, 2, 4 and 8 units on Metal3 under a Metal4 shield, 3.04 um pitch, one-unit dummy ring (ouray_tiles/cells/cap_array_common_top.py) | 324.00 | 51.06 | pass | pass |
| cdac10_array | one side of the 10-bit CDAC: 16 x 32 units on the common-centroid map (b9 .. b1 in halves, cs), common top plate x, dummy ring (sar/cdac.py; doc/cdac.md) | 5617.98 | 955.14 | pass | pass |
| inverter_bank | library example: three single-finger inverters between rails lo and hi, two sharing input a (NMOS 0.6u and 1u, PMOS 0.6u and 2u), p+ ring under n+ ring, Metal3 lines, Metal4 input bus (ouray_tiles/cells/inverter_bank.py); 952be42 | 46.37 | 11.51 | pass | pass |
| cdac6 | the 6-bit CDAC: both sides of 2 x 16 units (b5 .. b1 in halves, cs tied to VSS) with their bottom-edge taps and driver banks, the N side mirrored (sar/cdac.py; doc/cdac.md); 952be42 | 1464.51 | 248.91 | pass | pass |
| cdac7 | the same at 7 bits, 4 x 16 units a side; 952be42 | 2233.46 | 409.85 | pass | pass |
| cdac8 | the same at 8 bits, 8 x 16 units a side; 952be42 | 4032.35 | 717.79 | pass | pass |
| cdac9 | the same at 9 bits, 16 x 16 units a side; 952be42 | 6929.93 | 1214.06 | pass | pass |
| cdac10 | the same at 10 bits, 16 x 32 units a side; the linearity bench's cell; 952be42 | 13713.91 | 2223.48 | pass | pass |

The example instances are built by `example()` (or `EXAMPLES`) in each cell's
file under `ouray_tiles/cells/`.

## The core and its sampling switch (issue 13)

Run: `.ci/run` on a clean clone of commit b671e79 (empty HOME; 714 tests
passed and one listed miss; `signoff run` whole: drc, lvs and pex pass for
all 21 listed cells, faults 9 of 9 caught, SIGNOFF OPEN with the conv rows
of signoff/pending). Figures from that run's report.json.

| cell | what is drawn | area_um2 | wiring_fF | drc | lvs |
|---|---|---|---|---|---|
| boot_switch | the bootstrapped sampling switch: six device rows in five guard rings, stacked and joined by Metal3 trunks, the boost capacitor (11.5 um MIM) over the lower rows (sar/switches.py; doc/sar_core.md) | 249.38 | 43.65 | pass | pass, 24 devices, 6 ports |
| sar_core | the analog core: both CDAC sides, the comparator in a centre lane with the two sampling switches beside it and the clamps and input switches above it, top plates out on TopMetal2 (sar/core.py; doc/sar_core.md, section 'The layout') | 17691.23 | 2538.96 | pass | pass, 1410 devices, 33 ports |

The core's footprint beside its parts' (`python3 scripts/area_report.py`
at commit a5712c3; each part is its cell's drawn bounding box, counted once
an instance):

| part | cell | um2 |
|---|---|---|
| side_p, side_n | cdac10_side (one side's array over its driver bank) | 2 x 6778.08 |
| cmp | comparator | 1320.08 |
| bsp, bsn | boot_switch | 2 x 249.38 |
| isp, isn | sample_switch | 2 x 25.67 |
| clamp | input_clamp | 13.01 |
| sum of the parts | | 15439.34 |
| sar_core as drawn | | 17691.23 |

The tile adds 2251.89 um2 (14.6 %) to its parts: the centre lane, as tall
as a side (65.73 um) and 62.91 um wide, holds 1,883 um2 of cells, and the
rest of it is the spacing the lane keeps (2 um to each array, the
comparator's channel beside the switches) and the room of its wiring.
cdac10 alone (both sides 2.4 um apart) is 13713.91 um2, 1.2 % over its two
sides. The row sar_core.area (at most 40,000 um2) is met, and the stretch
row (20,000 um2) too. In boot_switch the boost capacitor lies over the
rows: its 24 devices as bare PCells in one row would take 666.50 um2
(drawn / bare 0.37, the same report).

## Beside the same devices as plain PCells

Run: `python3 scripts/area_report.py` in the same clean clone of commit
5afe2fc after its CI run (it writes build/area/cells.txt). "drawn" is the
array compiler's bounding box of the cell, equal to the sign-off's area above
(the test `test_compiler_area_of_each_listed_cell_equals_the_signoff_figure`
compares them). "bare" is the same devices as bare kit PCells in one row with
abutting bounding boxes: no guard rings, no wiring, no shared diffusion. It is
a lower bound, not a DRC-clean layout (the bare cmim row, for one, abuts 36
Metal5 plates into one short).

| cell | devices | drawn w x h um | drawn um2 | bare w x h um | bare um2 | drawn / bare |
|---|---|---|---|---|---|---|
| guard_ring | 2 | 4.410 x 2.530 | 11.1573 | 2.240 x 0.920 | 2.0608 | 5.41 |
| cmos_switch | 2 | 5.430 x 2.980 | 16.1814 | 3.260 x 1.620 | 5.2812 | 3.06 |
| diffpair_interdigitated | 6 | 6.480 x 2.930 | 18.9864 | 6.900 x 0.860 | 5.9340 | 3.20 |
| diffpair_common_centroid | 6 | 6.480 x 2.930 | 18.9864 | 6.900 x 0.860 | 5.9340 | 3.20 |
| diffpair_common_centroid_2d | 8 | 4.440 x 5.020 | 22.2888 | 8.520 x 0.860 | 7.3272 | 3.04 |
| current_mirror | 5 | 8.420 x 2.520 | 21.2184 | 8.540 x 0.860 | 7.3444 | 2.89 |
| cap_array | 36 | 19.200 x 19.200 | 368.6400 | 100.800 x 2.800 | 282.2400 | 1.31 |

In the MOS cells the guard rings take most of the difference: a ring's width
on each side of a small device outweighs the device. The shared diffusion of
the rows makes a cell's own row shorter than the bare row (6.48 um against
6.90 um for the pairs).

The cap_array pitch is 3.28 um, not the 3.04 um that the Metal5 plate and
M5.e alone would give: each unit's TopMetal1 pad must be TM1.a (1.64 um)
wide and two pads of different nets TM1.b (1.64 um) apart, so TopMetal1 sets
the pitch and the array is (3.28 / 3.04)^2 - 1 = 16 % larger than the Metal5
rule alone would make it (section "cap_array: wiring and pitch" below gives
the rules).

## One file per cell: the split of cap_array.py

Until f779903, ouray_tiles/cells/cap_array.py held both capacitor arrays and
their placement maps. It is now three files: cells/cap_array.py,
cells/cap_array_common_top.py and ouray_tiles/unit_maps.py (the maps). The
split changed no drawn shape and no netlist: every listed cell built with
scripts/build.py at f779903 and at fe38cbd (the split) gives a byte-equal
netlist, the same labels, and an empty XOR on every layer of
its GDS (a KLayout Python comparison of the two build folders, run outside
the repository and not kept).

## cap_array: wiring and pitch

`cap_array` (ouray_tiles/cells/cap_array.py) puts cap_cmim units, the kit's
cmim PCell, on one square grid: one top-plate net for each group of an
assignment map, one common bottom-plate net, and a full ring of dummy units
with both plates on the dummy net. The unit is the kit's cmim variant as it
is drawn. `unit_geometry` reads its MIM, the Metal5 bottom plate that it
draws past the MIM (MIM.c), its Vmim and its TopMetal1 pad from the variant,
so none of them is assumed. The MIM layer stays unit by unit.

The top plates, one net for each group, are joined on TopMetal1 only. Each
unit's TopMetal1 pad (the PCell's pad is 1.26 um for a 1.6 um side) is grown
about its centre to TM1.a (1.64 um). A bridge as wide as the pad joins
neighbours of one group, and the square between four pads of one group is
filled. Every group's TopMetal1 is therefore at least TM1.a wide everywhere.

At each crossing of four active plates, a small Metal5 square joins the
PCell's Metal5 plates of the active units. The bottom net is then a mesh
with a hole between each pair of plates. A solid sheet over 10 um would be a
wide line under M5.f (0.6 um to the dummies). The dummy plates are joined in
the same way along the ring's outer side. The dummies' TopMetal1 ring and
Metal5 ring are both the dummy net. Over a Metal5 patch, a TopVia1 in each
bridge between two dummy MIMs joins them (TV1.a, TV1.c, TV1.d). No TopVia1
lies over a MIM.

The least pitch (`min_pitch_nm`) is the largest of three sums:

- the Metal5 plate + M5.e (0.24 um, because the plates are wider than
  0.39 um): 2.8 + 0.24 = 3.04 um for a 1.6 um side;
- the MIM + MIM.b: 1.6 + 0.6 = 2.2 um;
- the TopMetal1 pad + TM1.b: 1.64 + 1.64 = 3.28 um. Two pads of different
  nets face each other in every map, because the dummy ring is a net of its
  own.

So for a 1.6 um unit, TopMetal1 sets the pitch, not the bottom plate. The
array is (3.28 / 3.04)^2 - 1 = 16 % larger in area than the Metal5 rule alone
would make it. `test_least_pitch_is_set_by_topmetal1_and_a_pitch_under_it_fails`
(tests/test_cap_array.py) holds the 2.8 um plate, the 1.6 um MIM and the
3.28 um pitch. Each bridge puts TopMetal1 over the bottom plate outside the
MIM, so a unit's fringe to the bottom net grows with its same-group
neighbours. tests/test_cap_array.py compares each group's extracted fringe
with a second calculation of it.

## cap_array_common_top: wiring and pitch

`cap_array_common_top` (ouray_tiles/cells/cap_array_common_top.py) is the
CDAC's orientation (architecture section 3.3; the plan's design review,
finding B4). Its top plate is one net, and the groups of the map are
bottom-plate nets. The unit, its geometry and the dummy ring are those of
cap_array.

- Top plate. One TopMetal1 sheet covers every active unit, from the first
  active unit's pad to the last one's in both directions, so every interior
  unit sees the same TopMetal1. The MIM stays unit by unit, and the PCell's
  TopVia1 lie over each MIM only.
- Bottom plates. Each active unit's Metal5 plate belongs to its group and is
  joined to nothing on Metal5. A Via4 at its centre lands on a Metal4 square
  (0.8 um) under the plate, and a Via3 lands on a Metal3 square under that.
  A Metal3 bridge (0.4 um wide) under their gap joins two plates of one
  group that stand side by side. Each group is one connected region of the
  map, so it is one net below its plates.
- Shield. A Metal4 shield on the dummy net is a 0.6 um line under each gap
  between two plates of the grid, across the grid's Metal5 outline (each
  plate's window is a pitch wide and centred on its plate). Each active
  plate's own Metal4 square sits alone inside its window. The shield keeps
  the top plate's field through the gaps off the groups' Metal3 joins below
  it, so a group's coupling to the top plate does not grow with its joins.
  An exploratory extraction of the example, drawn with Metal4 bridges under
  the gaps instead of the shield, gave each group about 3 to 4 aF more
  coupling to the top plate per join. That coupling does not follow the
  group's unit count. No commit or command of that run is recorded.
  Under each dummy plate, Metal4 covers the plate's whole window, cut back
  to the grid's Metal5 outline so that it adds nothing to the cell's area;
  the windows of neighbouring dummies abut. Through a Via4, this Metal4
  joins the shield to the dummy plate.
- Dummies. Both plates of a dummy are on the dummy net. The dummies'
  TopMetal1 is a frame of four boxes: it starts at the inner edge of the
  first dummy pads, TM1.b or more from the sheet, runs outward over every
  dummy pad and is at least TM1.a wide. Their Metal5 is joined at the
  crossings of dummy plates. A TopVia1 in each gap between two dummy MIMs
  joins TopMetal1 to Metal5.
- Tied groups (`tied`). These are groups whose bottom plates are the dummy
  net, such as a sampling capacitor's bottom plate on VSS. They are drawn as
  active units under the sheet, and they have no port. Each plate's Metal4
  square joins the shield line on its right, under the plate itself, where
  the top plate does not see it.

The least pitch (`common_top_pitch_nm`) is the largest of the Metal5 plate +
M5.e, the MIM + MIM.b, and a dummy's TopMetal1 pad at TM1.b from the sheet.
The sheet ends at the outer active pads' edges, and within the sheet no two
pads of different nets face each other. The pad here is the PCell's own:
1.26 + 1.64 = 2.9 um for a 1.6 um side. So Metal5 sets the pitch, 3.04 um,
which `test_common_top_pitch_is_set_by_metal5_and_a_pitch_under_it_fails`
(tests/test_cap_array_common_top.py) holds.

With `taps=True`, each port group leaves the array's bottom edge on a Metal2
line of its own (`bottom_taps`), 0.3 um wide. Each active column has two
lanes, 0.76 um either side of its centre (1.52 um apart). A net's tap plate
is its lowest unit in a column. A Metal3 stub runs from that plate's square
to the lane, and a Via2 leads onto the Metal2 line down. The line may also
run in the next lane beyond, in the neighbouring column, which a Metal2 jog
at the tap's row reaches. No two nets share a line's lane. A lane in which a
jog's via stands may carry another net's line only from a tap lower down.
The search places the nets with fewest choices first, and straight lines and
low taps before jogs; it backtracks. Where no placement exists, it fails and
names the cell. The dummy net comes down on a Metal3 line in the free lane
nearest the middle. That line starts at a Via3 on the Metal4 window of the
bottom dummy row. The last 600 nm of each line at the bottom edge is its
pin. Without taps, each port group's pin is its first Metal4 square. The
sheet is the top plate's pin, and the frame's bottom box is the dummy net's
pin.
doc/cdac.md describes the taps as the CDAC uses them.

## Placement maps: edge and corner shares

The maps of both arrays are in ouray_tiles/unit_maps.py. The active array's
outermost ring has 4 corner positions and 2 (rows + cols) - 8 edge
positions. An edge unit carries about 1.1 % less fringe and a corner unit
2.3 % less (the plan's design review, finding B2). `edge_corner_shares`
gives each group corners, then edges, in proportion to its unit count by
largest remainder. Ties go to the larger group, then to the name, so the
order of the sizes does not matter. No group gets more than its units.

`assignment_from_sizes` cuts the ring into one contiguous arc per group that
holds exactly its corners and edges (a search over the order of the arcs and
where they start). Groups with no share on the ring sit at the centre, each
a connected blob. The other groups grow inward from their arcs, the group
furthest from its count first. Each claims the free cell next to it with the
most neighbours of its own group. So every group is one connected region,
which TopMetal1 joins (or Metal3, under a common top plate; `check_assignment`
checks this for any map). The map cannot give two things:

- a share below one unit. A one-unit group in a 16-unit array is owed 0.25
  corner and 0.5 edge, and it gets 0 or 1 of each as the remainders fall;
- a set of arcs with exactly the quotas, where the ring's corners sit in the
  wrong places for them. The map then fails and names the cell.

The CDAC's map (`assignment_common_centroid`) draws each group of even size
n as two halves of n / 2 units, GROUP_l in the left half and GROUP_r in the
right. A half turn about the array's centre maps the halves onto each other,
so the group's centroid is the array's. Two groups of one unit may stand in
the left half and at the image of that place. Each half-group is one
connected region. It holds its half's share of corner and edge positions, by
largest remainder over the half sizes, so a group holds twice that.

The left half is built from its share of the outer ring, a path from the
centre line along the top row, down the left column and back along the
bottom row. That path is cut into one run per group with exactly its corners
and edges. Each ring position's inward ray, to the nearest of the top,
bottom and left sides, goes to the group whose run holds it. The groups with
no ring share take the deepest cells by the middle of the centre line. Then
the surplus passes from group to group along the path, from the deep ends of
the rays beside each boundary. Swaps of cells of one kind join any group
that this splits, up to REPAIR_LIMIT (200) swaps. tests/test_unit_maps.py
lists a request that the construction cannot serve although a map exists
(4 x 4 units in groups of 8, 4, 2, 1 and 1); it stays in as a miss.

## Kit-rule margins

The kit's DRC passes or fails; it gives no margin. `make check-layout` runs
`python3 -m ouray_tiles.kit_rules` after the layout check. It measures two of
the kit's rules on the drawn GDS of every listed cell, as the plan's section
5.2 ("Kit-rule margins") asks, and prints each cell's figure and margin for
each rule. Where a rule has nothing to measure in a cell, it says why (the
layer is not drawn, or no line is wide enough) and gives no figure. A broken
rule fails the target, naming the cell, the rule and the place; a GDS that
cannot be read, a layer the measurement cannot derive and an undecided
figure fail too. The limits are read from the kit's rule values (the
`drc_rules` that its KLayout DRC applies), and a test holds them to the
plan's table.

LU.b, as the kit's DRC deck states it in table 7.2 (Latch-up): "Max. space
from any portion of N+Activ inside PWell to an pSD-PWell tie is 20.00 um".

- PWell is derived as the deck derives it: everywhere outside NWell and
  PWell:block. N+ Activ is Activ under neither pSD nor nSD:block. A tie is
  p+ Activ (Activ under pSD) inside PWell that holds a contact. The deck
  takes any p+ Activ in PWell; the plan asks for a contacted tie.
- The figure is the largest distance from any point of N+ Activ to the
  nearest tie. It is found by branch and bound over sub-boxes of each N+
  rectangle. The distance to one tie edge is convex, so over a box it is
  largest at a corner; the nearest tie is no farther than any one edge, so
  that corner value bounds the box.
- Each figure is a distance that some point of the N+ Activ has, and no
  point lies more than 1 nm farther. Near the limit the search goes on to
  0.001 nm. A figure still undecided there fails.
- DigiSub, whose outline the deck also takes out of PWell, is not derived:
  a cell that draws it cannot be measured and fails.

The spaces beside wide lines, as the deck states them in tables 5.16
(Metal1), 5.17 (Metaln) and 5.25 (TopMetal2):

| rule | layer | a line wider than | over a parallel run above | least space |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| M2.e .. M5.e | Metal2 .. Metal5 | 0.39 um | 1 um | 0.24 um |
| M2.f .. M5.f | Metal2 .. Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2, less IND | 5 um | 50 um | 5 um |

- The wide lines are selected as the deck selects them. The metal is sized
  in and then out by half the width, so only the parts wider than the width
  are left.
- The metal's Euclidean separation from those parts is then taken where the
  two edges' projection onto each other exceeds the run by 1 nm, as the
  deck's projection limit has it. The check is shielded: no space is
  measured through other metal.
- The figure is the least space found under a window: 1 um for the .e
  rules, 2 um for the .f rules and 10 um for TM2.bR. Where none is found,
  the table says "none < W", and the margin is at least W less the limit.

### Cross-checks

The tests (tests/test_kit_rules.py) check these cases:

- Each limit, just inside and just past: 19.99 and 20.01 um from a tie;
  0.219 and 0.221 um beside a 0.31 um Metal1 line over a 1.01 um run, and a
  0.99 um run that the rule does not reach. The same on Metal2 (0.239 and
  0.241 um), for the 0.6 um rules on Metal1 and Metal3, and for TopMetal2,
  with and without IND over the wide line.
- A case exactly at 20 um from a tie, which is kept.
- The worst of two unequal figures, drawn in both orders.
- A missing GDS, a garbled GDS, missing or garbled rule values, N+ Activ
  with no tie, a tie with no contact and a tie inside NWell. Each must fail.
- Two drawn cases worked by hand:
  - a tie square and an N+ box whose far corner is sqrt(6^2 + 1^2) =
    6.083 um away;
  - a 0.35 um space beside a 0.5 um Metal2 line, which reads 0.350
    (+0.110).
- The largest distance against every point of a 10 nm grid, and on the
  built comparator and cdac10 against KLayout's Minkowski sums of the ties
  with 256-sided polygons. The N+ Activ lies within the ties grown by the
  figure plus 5 nm, and not within the ties grown by the figure less 5 nm.

A one-off run of the kit's own DRC deck was made in this repair. It ran
KLayout on the deck with tables latchup, metal1, metaln and topmetal2, on 13
cases: 12 drawn by the tests' helpers `lu_case` and `wide_case`, and one
piece of N+ Activ drawn wholly 21 to 25 um from its tie. The script was not
kept.

- On the wide-line cases the deck and the measurement broke and kept the
  same rules in every case:
  - M1.e: 0.219 um broken; 0.221 um and a 0.99 um run kept;
  - M2.e: 0.239 um broken; 0.241 um kept;
  - M1.f: 0.59 um broken; 0.61 um kept;
  - TM2.bR: 4.99 um broken; 5.01 um kept.
- The deck also broke TM2.a in the two TopMetal2 cases. Their neighbour is
  a 0.2 um line, drawn for the spacing case only.
- On LU.b the two differ (review finding U1). The deck grows the ties by
  20 um in steps of 0.5 um and flags a piece of N+ Activ only where no part
  of it touches the grown ties. It passed N+ Activ reaching 20.01 um and
  25 um from a tie, whose near ends lie 1 um away. It flagged N+ Activ
  wholly 21 to 25 um away. The measurement breaks all three, as the rule's
  text ("any portion") reads.

### Margins of the listed cells

Run: `.ci/run` on a clean clone of commit 14e3dbb, with an empty HOME: 525
tests passed; `make check-layout` measured 17 cells with 0 failing; `signoff
run` whole ended SIGNOFF OPEN (drc, lvs and pex 17 of 17, faults 6 of 6, the
spec rows left on signoff/pending open). The table is that run's, as
`ouray_tiles/kit_rules.py` printed it. Each entry is the figure in um with
its margin in brackets, or the reason there is none. "none < 1 (> +0.760)"
means that no space under 1 um lies beside a wide line over a run above
1 um, so the margin exceeds 0.76 um.

| cell | LU.b | M1.e | M1.f | M2.e | M3.e | M4.e | M5.e | M2.f | M3.f | M4.f | M5.f | TM2.bR |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| guard_ring | 0.615 (+19.385) | no wide line | no wide line | no wide line | not drawn | not drawn | not drawn | no wide line | not drawn | not drawn | not drawn | not drawn |
| cmos_switch | 0.725 (+19.275) | no wide line | no wide line | no wide line | not drawn | not drawn | not drawn | no wide line | not drawn | not drawn | not drawn | not drawn |
| diffpair_interdigitated | 1.135 (+18.865) | no wide line | no wide line | no wide line | not drawn | not drawn | not drawn | no wide line | not drawn | not drawn | not drawn | not drawn |
| diffpair_common_centroid | 1.135 (+18.865) | no wide line | no wide line | no wide line | not drawn | not drawn | not drawn | no wide line | not drawn | not drawn | not drawn | not drawn |
| diffpair_common_centroid_2d | 1.480 (+18.520) | no wide line | no wide line | no wide line | no wide line | not drawn | not drawn | no wide line | no wide line | not drawn | not drawn | not drawn |
| current_mirror | 0.930 (+19.070) | no wide line | no wide line | no wide line | not drawn | not drawn | not drawn | no wide line | not drawn | not drawn | not drawn | not drawn |
| cap_array | no N+ Activ | not drawn | not drawn | not drawn | not drawn | not drawn | none < 1 (> +0.760) | not drawn | not drawn | not drawn | no wide line | not drawn |
| comparator | 2.300 (+17.700) | no wide line | no wide line | no wide line | no wide line | not drawn | not drawn | no wide line | no wide line | not drawn | not drawn | not drawn |
| topplate_load | no N+ Activ | not drawn | not drawn | not drawn | not drawn | not drawn | none < 1 (> +0.760) | not drawn | not drawn | not drawn | no wide line | not drawn |
| cap_array_common_top | no N+ Activ | not drawn | not drawn | not drawn | none < 1 (> +0.760) | none < 1 (> +0.760) | none < 1 (> +0.760) | not drawn | no wide line | no wide line | no wide line | not drawn |
| cdac10_array | no N+ Activ | not drawn | not drawn | not drawn | none < 1 (> +0.760) | none < 1 (> +0.760) | none < 1 (> +0.760) | not drawn | no wide line | no wide line | no wide line | not drawn |
| inverter_bank | 0.950 (+19.050) | no wide line | no wide line | no wide line | no wide line | no wide line | not drawn | no wide line | no wide line | no wide line | not drawn | not drawn |
| cdac6 | 0.750 (+19.250) | no wide line | no wide line | none < 1 (> +0.760) | none < 1 (> +0.760) | none < 1 (> +0.760) | none < 1 (> +0.760) | no wide line | no wide line | no wide line | no wide line | not drawn |
| cdac7 | 0.750 (+19.250) | no wide line | no wide line | none < 1 (> +0.760) | none < 1 (> +0.760) | none < 1 (> +0.760) | none < 1 (> +0.760) | no wide line | no wide line | no wide line | no wide line | not drawn |
| cdac8 | 0.750 (+19.250) | no wide line | no wide line | none < 1 (> +0.760) | none < 1 (> +0.760) | none < 1 (> +0.760) | none < 1 (> +0.760) | no wide line | no wide line | no wide line | no wide line | not drawn |
| cdac9 | 0.950 (+19.050) | no wide line | no wide line | none < 1 (> +0.760) | none < 1 (> +0.760) | none < 1 (> +0.760) | none < 1 (> +0.760) | no wide line | no wide line | no wide line | no wide line | not drawn |
| cdac10 | 1.450 (+18.550) | no wide line | no wide line | none < 1 (> +0.760) | none < 1 (> +0.760) | none < 1 (> +0.760) | none < 1 (> +0.760) | no wide line | no wide line | no wide line | no wide line | not drawn |

What the table shows:

- Every cell with N+ Activ keeps LU.b with more than 17 um to spare. The
  comparator's 2.300 um is the largest figure. The figures are small
  because the layout check requires every NMOS gate to sit inside a p+
  ring.
- No cell draws a Metal1 line wider than 0.3 um, and none draws TopMetal2.
- Lines wider than 0.39 um on Metal2 to Metal5 are drawn only in the
  capacitor arrays and the CDACs. None of them has another shape of its
  metal under 1 um away along a run above 1 um.
- No cell draws a line wider than 10 um on any metal, so the 0.6 um rules
  have nothing to measure.

## Antenna rules (finding R2)

The sign-off's drc runs the kit's DRC with antennas aside, and nothing else
ran them (finding R2). `make check-layout` now runs
`python3 -m ouray_tiles.antenna` after the kit-rule margins: the kit's own
runner, `run_drc.py --antenna_only` (its deck `rule_decks/antenna.drc`,
rules Ant.a to Ant.i, 31 report categories), on every listed cell that has
a layout, in a run folder of its own (`build/antenna/CELL`), one thread a
run and four runs at once. The runner reads the GDS as stored: KLayout's
macro path is pointed at an empty folder, so the kit's PCell library does
not load and redraw the GDS's kit devices. The project's code reads the
report and fails on any marker, naming the cell, the rule and the place; a
missing GDS, runner or report, a report that cannot be parsed, is for
another cell or lacks one of the 31 categories, a runner that exits
non-zero with no marker, and a run past its time-out each fail as a check
that cannot run. Since issue 13 the core (sar_core) is listed with its
layout and is run like any other cell.

What the kit's deck judges, read from its text and tried on drawn cases
(tests/test_antenna.py):

- Ant.b (no diode on the net) and Ant.e (a diode on it) hold the ratio of
  the cumulative metal area, Metal1 up to each level, to the gate area on
  the net: 200 and 20000. The vias have Ant.d and Ant.f (20 and 500), the
  poly and the contacts Ant.a and Ant.c.
- Any contacted N+ or P+ diffusion of more than 0.16 um2 on the net counts
  as a diode, a transistor's source or drain included, so Ant.b reaches
  only nets that join gates and nothing else.
- The deck judges the diode on the net as the whole stack joins it, and the
  ratio at each level with the stack up to that level. A Metal1 line at a
  ratio of 1025.64 whose only diode joins it through Via1 and Metal2
  passes (`test_diode_joined_only_through_metal2_passes_the_kits_deck`):
  while Metal1 is etched, that gate has no diode. This is the kit deck's
  reading, which the check takes as it is; it is kept as a case, and it is
  not covered by any check of the project.
- It writes a ratio only on a marker, so a pass gives no margin.

Cross-checks (tests/test_antenna.py): a 100 um Metal1 line onto one
0.15 x 0.13 um gate (20 um2 over 0.0195 um2 is a ratio of 1025.64) fails
Ant.b at the gate, and the ratio that the deck writes on its marker
agrees to 0.01; the same net with a 1 um2 tie diode passes; lines one 5 nm
grid step either side of the limit read 199.95 (pass) and 200.05 (fail on
all seven metal levels). A shape added to the stored shapes of the kit's
nmos cell, which the kit would redraw away, is seen by the run.

For the core (issue 13): before issue 30 its top plates would have joined a
TopMetal1 sheet of some 5,000 um2 a side to the comparator's input gates,
10 um2 a side, a ratio of about 500 on TopMetal1 alone, past Ant.b's 200,
passing only under Ant.e with the sampling switches' diffusion on the same
net. Since issue 30 the comparator's input gates are on gp and gn, behind
the input switches, with the clamps' drains on the same nets, and the top
plates carry diffusion (the sampling and input switches') and no gate. The
core's own run (issue 13, `.ci/run` on a clean clone of b671e79): all 31
rules run, no marker.

### Results of the listed cells

From `.ci/run` on a clean clone of commit 4025985 (empty HOME), its `make
check-layout`: 18 listed cells, each with all 31 of the deck's rules run and
no marker. Four cells hold no MOS gate, so the rules had no net to judge in
them; sar_core had no layout then and was not run. In `.ci/run` on a clean
clone of b671e79, 21 cells (these, boot_switch and sar_core): all pass, no
marker.

| cell | result | rules run | markers |
|---|---|---|---|
| guard_ring | pass | 31 | none |
| cmos_switch | pass | 31 | none |
| diffpair_interdigitated | pass | 31 | none |
| diffpair_common_centroid | pass | 31 | none |
| diffpair_common_centroid_2d | pass | 31 | none |
| current_mirror | pass | 31 | none |
| cap_array | pass (no MOS gate) | 31 | none |
| comparator | pass | 31 | none |
| topplate_load | pass (no MOS gate) | 31 | none |
| cap_array_common_top | pass (no MOS gate) | 31 | none |
| cdac10_array | pass (no MOS gate) | 31 | none |
| inverter_bank | pass | 31 | none |
| cdac6 | pass | 31 | none |
| cdac7 | pass | 31 | none |
| cdac8 | pass | 31 | none |
| cdac9 | pass | 31 | none |
| cdac10 | pass | 31 | none |
| sample_switch | pass | 31 | none |

input_clamp, listed since issue 30: pass, 31 rules run, no marker (`make
check-layout` of `.ci/run` on a clean clone of 8e15066).

## Kit devices as the kit draws them (finding D3)

The review's random layout draws 9303 and 9312 removed one source/drain
contact inside the PMOS PCell of cmos_switch and inside the NMOS PCell of
sample_switch. DRC, LVS and the layout check passed both: the strip keeps
its other contacts, and the check compared units with each other, not with
the kit. Item 6 of the layout check now compares every kit device with the
kit's own PCell.

- The drawer tags each kit PCell instance with the PCell and the
  parameters it gave the kit (cmos_switch's PMOS: `pmos l=0.13u ng=2
  w=2u`; the SPICE's m is not drawn and not tagged) and with the record's
  placement of it in the cell that holds it (`R0 3030 -1000`, nm). It refuses a parameter that the
  kit's PCell does not declare: the kit's PCell drops one unsaid.
- The check collects the tags of all the cells it checks and has one child
  process draw each afresh (`ouray_tiles.kit_devices`), writing plain
  shapes with no PCell context. It has to be another process: once the
  kit's library is registered, KLayout redraws every PCell of a layout it
  has read from the library, and the removed contact is back (tried on
  cmos_switch: its PMOS PCell read 8 contacts from the edited GDS, and 9
  again once the library was registered). The check's own process never registers it, and item
  6 refuses to run in one that has.
- Each device, its recorded placement undone, is compared with its fresh
  copy on every layer: the XOR of the merged shapes must be empty. A shape
  removed, added or moved inside the PCell differs on its layer; a device
  moved in its cell differs on every layer. Equal devices share one PCell
  variant, so each variant is compared once for each placement it has
  relative to its tags (cdac10: 1,292 devices in 9 variants).
- A device whose tag is missing or garbled, that names a parameter the PCell
  does not take or a size it refuses, and a MIM in no tagged device stop
  the check as one that cannot run.

What it does not see: shapes that the library draws over or beside a device
in the holding cell (the straps and gate contacts; items 1 to 4, DRC and LVS
judge those), and a device whose tag and shapes were changed alike, which is
a different device that the kit would draw (LVS compares its size with the
schematic).

Cross-check (tests/test_kit_devices.py): each draw case fails on Cont alone,
one piece of 0.0256 um2, which is Cnt.a (0.16 um) squared; a contact moved
one 5 nm grid step inside a PCell gives two pieces on Cont; a device moved
one grid step in its cell differs on Activ, GatPoly, Cont and Metal1. The
fault `pcell_contact_removed` plants draw 9303 at build time and must make
`make check-layout` fail with "differs from the kit's PCell".

The listed cells, from the same run (`.ci/run` on a clean clone of commit
4025985, `make check-layout`): every kit device equals the kit's PCell
drawn afresh. A variant is counted once for each placement it has relative
to its tags.

| cell | kit devices | variants compared | result |
|---|---|---|---|
| guard_ring | 2 | 2 | pass |
| cmos_switch | 2 | 2 | pass |
| diffpair_interdigitated | 6 | 2 | pass |
| diffpair_common_centroid | 6 | 2 | pass |
| diffpair_common_centroid_2d | 8 | 2 | pass |
| current_mirror | 5 | 2 | pass |
| cap_array | 36 | 1 | pass |
| comparator | 62 | 13 | pass |
| topplate_load | 612 | 1 | pass |
| cap_array_common_top | 36 | 1 | pass |
| cdac10_array | 612 | 1 | pass |
| inverter_bank | 6 | 4 | pass |
| cdac6 | 156 | 3 | pass |
| cdac7 | 244 | 4 | pass |
| cdac8 | 412 | 5 | pass |
| cdac9 | 708 | 7 | pass |
| cdac10 | 1292 | 9 | pass |
| sample_switch | 2 | 2 | pass |

input_clamp, listed since issue 30: 4 kit devices in 2 variants compared,
pass (`make check-layout` of `.ci/run` on a clean clone of 8e15066).
