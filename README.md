# ouray-tiles

A Python library of IHP SG13G2 layout primitives: guard rings, CMOS switches,
differential pairs, current mirrors and unit-capacitor arrays, drawn as small
as the kit's rules allow. Each cell is one placement record that both draws
the layout (KLayout Python on the kit's SG13_dev PCells) and writes the cell's
SPICE, so the two views cannot drift apart. The library is proved on the
analog core of a 10-bit switchback SAR ADC with a preamplifier-plus-latch
comparator, signed off over corners, mismatch and extraction.

## The two commands

    make          build every layout and netlist from source, then signoff run signoff/sar_core.toml
    make test     the tests (pytest), then make

`make` draws every cell listed in `signoff/sar_core.toml` (the library's
example cells and the core's blocks, so far the comparator) with
`klayout -zz -r scripts/build.py` into `build/gds/CELL.gds` and
`build/spice/CELL.spice`, runs the library's layout check
(`make check-layout`), then runs the whole sign-off. `.ci/run` installs what
the project uses and runs `make test`.

The layout check (`python3 -m ouray_tiles.layout_check`) reads the drawn GDS
of every listed cell, not its record, and fails naming the cell and what is
missing where: a MOS gate outside a closed guard ring of its own type or a
ring whose contacts lie further apart than the library draws them; a device
row without a tied-off finger at both ends; a capacitor array whose units do
not fill a full rectangle of its grid, or whose outer ring holds a unit
joined to an inner unit's top plate, or one that shares its top plate with
other units without being tied to its own bottom plate (no dummy); units of
a matched set (the A and B units of a pair, a mirror's reference and
outputs, a row's two end dummies, as the record declares them and the drawer
tags them in the GDS) whose gate, source or drain contacts differ in count or
place, or a device row that declares no such set. Extraction sees none of
these. The faults `guard_ring_removed`, `dummy_removed`, `mos_dummy_removed`
and `gate_contact_removed` of the sign-off are patches under `tests/faults/`
that it must catch.

The comparator's benches run in the sign-off on its extracted netlist:
`offset` (40 mismatch samples at tt, ss_cold and ff_hot; rows offset and
offset_cm_delta) and `noise` (every corner). The fault `latch_finger` (a
patch under `tests/faults/`) must break the offset row. `opoint` prints the
operating point for the hand calculations
(`signoff sim signoff/sar_core.toml opoint --schematic --corner tt`).

`python3 scripts/area_report.py` prints each listed cell's footprint as the
array compiler measures it, beside the same devices as bare kit PCells, and
writes the table to `build/area/cells.txt`.

## Prerequisites

- KLayout (the `klayout` program, and the `klayout` Python module from
  requirements.txt for the tests)
- the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`)
- ngspice, Magic and netgen (the sign-off runs them)
- `signoff`, the sign-off command that this project needs: it runs the kit's
  DRC, LVS, extraction, the benches over corners and mismatch, and the faults,
  and judges each against the locked specification
- Python 3.11 or later with pip (`pip install -r requirements.txt`)

## Reading the verdict

Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is listed in `signoff/pending`, the one list of unmet items;
`.ci/run` prints that list at its end. Anything else fails CI.

## Layout of the repository

    ouray_tiles/          the library: tech.py, record.py, draw.py, spice.py, mos_row.py,
                          array.py (the array compiler and its area report),
                          layout_check.py (the check of the drawn GDS)
    ouray_tiles/channel.py  a column of cells joined by Metal3 trunks (over the column or in a channel)
    ouray_tiles/cells/    one file per primitive cell, each with its example instance
    sar/                  the SAR core built with the library: comparator.py (cell comparator),
                          benches/ (offset.sp, noise.sp: the sign-off's benches of the comparator),
                          studies/ (comparator_op.sp, the opoint bench; comparator_hand.py, the
                          hand calculations of docs/comparator.md), figures.py (reads benches' figures)
    scripts/build.py      draws every listed cell and writes its GDS and SPICE
    scripts/area_report.py  each cell's footprint beside its bare PCells
    signoff/              sar_core.toml, the locked sar_core.limits.toml, pending
    tests/                pytest; cases/ holds inputs written here, faults/ the
                          deliberate test bugs that the sign-off's faults apply
    docs/                 cells.md (areas), review.md (the review table), comparator.md (design,
                          hand calculations and sign-off figures of the comparator)
