# Cells and their footprints

Area is the sign-off's `CELL.area_um2` (the bounding box of the cell's drawn
layout) from the run named with each table. Wiring is the sign-off's
`CELL.wiring_fF`, the extracted wiring capacitance of the same run.

Run: `.ci/run` on a clean clone of commit 306ceb1, which runs
`signoff run signoff/sar_core.toml` whole (verdict SIGNOFF OPEN: drc, lvs,
pex and lock passed; the spec rows of the unbuilt blocks are open, each on
signoff/pending).

| cell | what is drawn | area_um2 | wiring_fF | drc | lvs |
|---|---|---|---|---|---|
| guard_ring | a p+ ring (VSS) round a one-finger NMOS 0.3u/0.13u and an n+ ring in NWell (VDD) round a one-finger PMOS 0.3u/0.13u | 11.157 | 2.2193 | pass | pass, 2 devices, 8 ports |
| cmos_switch | transmission gate, NMOS 1u/0.13u and PMOS 2u/0.13u, 2 fingers each, each in its own ring | 16.181 | 3.9377 | pass | pass, 2 devices, 6 ports |
| diffpair_interdigitated | NMOS pair 2u/0.13u a side in 4 fingers a side (A B A B units of 2 fingers), end dummies MDL and MDR of 0.5u, p+ ring | 18.986 | 5.6559 | pass | pass, 6 devices, 6 ports |

The example instances are built by `example()` in each cell's file under
`ouray_tiles/cells/`.
