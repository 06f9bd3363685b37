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
| comparator | PMOS-input preamplifier (current-source tail, triode loads), PMOS-input StrongARM latch, output inverters and valid NAND, one column of ringed rows (sar/comparator.py; docs/comparator.md) | 1320.08 | 153.05 | pass | pass |
| topplate_load | one side's DAC top plate as the kickback bench's load until the core exists: cap_array of 16 x 32 units of 1.6 um, top plates joined (x), bottom plates on one net (b), dummy ring on VSS (sar/topplate_load.py) | 6502.50 | 327.97 | pass | pass |
| cap_array_common_top | library example: 4 x 4 cap_cmim units of 1.6 um under one TopMetal1 sheet (x), bottom-plate groups of 1, 1, 2, 4 and 8 units on Metal3 under a Metal4 shield, 3.04 um pitch, one-unit dummy ring (ouray_tiles/cells/cap_array.py) | 324.00 | 51.06 | pass | pass |
| cdac10_array | one side of the 10-bit CDAC: 16 x 32 units on the common-centroid map (b9 .. b1 in halves, cs), common top plate x, dummy ring (sar/cdac.py; docs/cdac.md) | 5617.98 | 955.14 | pass | pass |
| inverter_bank | library example: three single-finger inverters between rails lo and hi, two sharing input a (NMOS 0.6u and 1u, PMOS 0.6u and 2u), p+ ring under n+ ring, Metal3 lines, Metal4 input bus (ouray_tiles/cells/inverter_bank.py); 952be42 | 46.37 | 11.51 | pass | pass |
| cdac6 | the 6-bit CDAC: both sides of 2 x 16 units (b5 .. b1 in halves, cs tied to VSS) with their bottom-edge taps and driver banks, the N side mirrored (sar/cdac.py; docs/cdac.md); 952be42 | 1464.51 | 248.91 | pass | pass |
| cdac7 | the same at 7 bits, 4 x 16 units a side; 952be42 | 2233.46 | 409.85 | pass | pass |
| cdac8 | the same at 8 bits, 8 x 16 units a side; 952be42 | 4032.35 | 717.79 | pass | pass |
| cdac9 | the same at 9 bits, 16 x 16 units a side; 952be42 | 6929.93 | 1214.06 | pass | pass |
| cdac10 | the same at 10 bits, 16 x 32 units a side; the linearity bench's cell; 952be42 | 13713.91 | 2223.48 | pass | pass |

The example instances are built by `example()` (or `EXAMPLES`) in each cell's
file under `ouray_tiles/cells/`.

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
rule alone would make it (the docstring of `ouray_tiles/cells/cap_array.py`
gives the rules).
