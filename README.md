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

`make` draws every cell listed in `signoff/sar_core.toml` with
`klayout -zz -r scripts/build.py` into `build/gds/CELL.gds` and
`build/spice/CELL.spice`, then runs the whole sign-off. The library's own
layout check joins `make` before the sign-off once it is built (it is not
built yet). `.ci/run` installs what the project uses and runs `make test`.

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

    ouray_tiles/          the library: tech.py, record.py, draw.py, spice.py, mos_row.py
    ouray_tiles/cells/    one file per primitive cell, each with its example instance
    scripts/build.py      draws every listed cell and writes its GDS and SPICE
    signoff/              sar_core.toml, the locked sar_core.limits.toml, pending
    tests/                pytest; cases/ holds inputs written here
    docs/                 cells.md (areas), review.md (the review table)
