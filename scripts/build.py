"""Draw every cell listed in the sign-off configuration and write its views.

    klayout -zz -r scripts/build.py        (from the project's root)
    python3 scripts/build.py [CELL ...]    (the same, with any Python that has klayout)

For each cell: build/gds/CELL.gds and build/spice/CELL.spice, both from one
placement record; for a cell listed with layout = "" (no layout yet), its
SPICE only. Every record is built, validated and drawn before any file is
written, so a bad record or a refused PCell writes nothing.
"""

import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")) \
    if "__file__" in globals() else os.getcwd()
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from ouray_tiles import draw, spice, tech  # noqa: E402
from ouray_tiles.config import CONFIG, read_config, read_schematic_only  # noqa: E402
from sar import GENERATORS, SCHEMATIC_ONLY  # noqa: E402

# the library's example cells and the core's blocks, by cell name
EXAMPLES = dict(GENERATORS)

def build(cells, out_dir, kit, unlaid=()):
    """Build, validate and draw every cell, then write GDS and SPICE for each;
    the cells of unlaid (listed with no layout yet) are built and written as
    SPICE only."""
    tech.check_kit(kit)
    unknown = [c for c in cells if c not in EXAMPLES] + [c for c in unlaid if c not in SCHEMATIC_ONLY]
    if unknown:
        raise SystemExit(f"no generator for listed cell(s): {', '.join(unknown)}")
    records = [EXAMPLES[c]() for c in cells] + [SCHEMATIC_ONLY[c]() for c in unlaid]
    for rec, name in zip(records, list(cells) + list(unlaid)):
        if rec.name != name:
            raise SystemExit(f"the generator of {name} built a cell named {rec.name}")
        rec.validate(laid_out=name not in unlaid)
    drawn = []
    for rec in records:
        if rec.name in unlaid:
            drawn.append((rec, None, spice.netlist(rec, laid_out=False)))
            continue
        layout = draw.new_layout(kit)
        draw.draw_cell(layout, rec)
        drawn.append((rec, layout, spice.netlist(rec)))
    for sub in ("gds", "spice"):
        os.makedirs(os.path.join(out_dir, sub), exist_ok=True)
    for rec, layout, text in drawn:
        with open(os.path.join(out_dir, "spice", rec.name + ".spice"), "w") as f:
            f.write(text)
        if layout is None:
            print(f"built {rec.name}: {out_dir}/spice/{rec.name}.spice (no layout yet: its schematic only)")
            continue
        layout.write(os.path.join(out_dir, "gds", rec.name + ".gds"), db.SaveLayoutOptions())
        print(f"built {rec.name}: {out_dir}/gds/{rec.name}.gds {out_dir}/spice/{rec.name}.spice")


def main(argv):
    os.chdir(ROOT)
    cells, kit = read_config(CONFIG)
    unlaid = read_schematic_only(CONFIG)
    kit = os.environ.get("OURAY_KIT", kit)
    chosen = [a for a in argv if not a.startswith("-")] or cells + unlaid
    build([c for c in chosen if c not in unlaid], os.environ.get("OURAY_BUILD", "build"), kit,
          [c for c in chosen if c in unlaid])


if __name__ == "__main__":
    # klayout -zz -r runs this file as __main__ too; its sys.argv holds only the program
    main(sys.argv[1:])
