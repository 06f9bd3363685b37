"""The array compiler (ouray_tiles/array.py): pitch, fit, mirroring, bad
input, and its areas against the sign-off's CELL.area_um2.

The bookkeeping tests measure with a stand-in (the bounding box of a
record's shapes) and need no KLayout; the drawn tests use the kit's PCells."""

import hashlib
import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT
from ouray_tiles import array
from ouray_tiles.config import CONFIG, read_config
from ouray_tiles.record import Box, Cell, bounding


def block(name, box):
    """A record whose bounding box is box: one Metal1 shape on its port a."""
    c = Cell(name, ports=["a"])
    c.shape("Metal1", box, "a")
    return c


def shapes_bbox(rec):
    return bounding(s.box for s in rec.shapes)


SMALL = block("small", Box(0, 0, 1000, 400))      # 0.4 um2
BIG = block("big", Box(0, 0, 1500, 800))          # 1.2 um2


# pitch and the largest cell

@pytest.mark.parametrize("order", [[SMALL, BIG], [BIG, SMALL]])
def test_largest_cell_and_least_pitch_do_not_depend_on_order(order):
    tile = array.place("t", [order], measure=shapes_bbox)
    assert tile.largest.name == "big"
    assert tile.widths_nm == [1500, 1500] and tile.heights_nm == [800]
    # the small cell is centred in its 1500 x 800 site: offset (250, 200)
    small = next(s for s in tile.sites if s.cell.name == "small")
    assert (small.box.x1 - 1500 * small.col, small.box.y1) == (250, 200)


def test_a_pitch_one_grid_step_under_the_cell_fails_and_the_cell_itself_fits():
    with pytest.raises(array.ArrayError, match=r"tile t: cell big at row 0 column 1 .* 1500 x 800 nm, larger "
                                               r"than its site of 1495 x 800 nm"):
        array.place("t", [[SMALL, BIG]], pitch=(1495, 800), measure=shapes_bbox)
    with pytest.raises(array.ArrayError, match="tile t: cell big .* larger than its site of 1500 x 795 nm"):
        array.place("t", [[SMALL, BIG]], pitch=(1500, 795), measure=shapes_bbox)
    tile = array.place("t", [[SMALL, BIG]], pitch=(1500, 800), measure=shapes_bbox)
    assert [s.box.as_tuple() for s in tile.sites] == [(250, 200, 1250, 600), (1500, 0, 3000, 800)]


# mirroring

def test_two_by_two_mirrored_tile_places_each_instance_where_computed():
    """A cell whose box is (-100, -50, 900, 350), 1000 x 400 nm, mirrored MY on
    odd columns and MX on odd rows. Each oriented box, computed from place_box's
    rules (MY: x -> -x, MX: y -> -y), is moved to its site's corner (c * 1000, r * 400):
      R0   (-100, -50, 900, 350)  to (0, 0):       x = 100,  y = 50
      MY   (-900, -50, 100, 350)  to (1000, 0):    x = 1900, y = 50
      MX   (-100, -350, 900, 50)  to (0, 400):     x = 100,  y = 750
      R180 (-900, -350, 100, 50)  to (1000, 400):  x = 1900, y = 750"""
    unit = block("unit", Box(-100, -50, 900, 350))
    tile = array.place("t", [[unit, unit], [unit, unit]], mirror="both", measure=shapes_bbox)
    got = {i.name: (i.orient, i.x, i.y) for i in tile.cell.instances}
    assert got == {"R0C0": ("R0", 100, 50), "R0C1": ("MY", 1900, 50),
                   "R1C0": ("MX", 100, 750), "R1C1": ("R180", 1900, 750)}
    assert tile.bbox == Box(0, 0, 2000, 800) and tile.area_um2 == pytest.approx(1.6)
    # default nets: one per port and instance
    assert tile.cell.instances[3].nets == {"a": "R1C1_a"}


def test_drawn_tile_has_the_boxes_the_compiler_reports(tmp_path):
    """Drawn with the kit's PCells: each instance's drawn box and the tile's
    box are those the compiler placed, and the report says so."""
    from ouray_tiles import draw
    from ouray_tiles.cells.cmos_switch import cmos_switch
    from ouray_tiles.cells.guard_ring import example as guard_ring
    a, b = guard_ring(), cmos_switch()
    tile = array.place("t", [[a, b], [b, a]], mirror="both")
    layout = draw.new_layout()
    kcell = draw.draw_cell(layout, tile.cell)
    drawn = {}
    for inst in kcell.each_inst():
        bb = inst.bbox()
        drawn[(bb.left, bb.bottom, bb.right, bb.top)] = True
    assert sorted(drawn) == sorted(s.box.as_tuple() for s in tile.sites)
    bb = kcell.bbox()
    assert (bb.left, bb.bottom, bb.right, bb.top) == tile.bbox.as_tuple()
    path = array.write_area_report(tile, str(tmp_path / "t.txt"))
    text = open(path).read()
    assert f"area {tile.area_um2:.4f} um2" in text and "largest cell: cmos_switch" in text


# bad input

@pytest.mark.parametrize("grid, kw, says", [
    ([], {}, "the grid is empty"),
    ([[]], {}, "row 0 of the grid has no site"),
    ([[None, None]], {}, "holds no cell"),
    ([[SMALL, "small"]], {}, "row 0 column 1 holds a str, not a cell record"),
    ([[SMALL, BIG], [SMALL]], {}, "row 1 of the grid has 1 sites"),
    ([SMALL, BIG, SMALL], {"rows": 2, "cols": 2}, "a flat list of 3 sites does not fill 2 rows x 2 columns"),
    ([[SMALL]], {"pitch": (-1000, 400)}, "the x pitch must be a positive whole number"),
    ([[SMALL]], {"pitch": (1000, 0)}, "the y pitch must be a positive whole number"),
    ([[SMALL]], {"pitch": (1002, 400)}, "off the 5 nm grid"),
    ([[SMALL]], {"mirror": "sideways"}, "mirror 'sideways' is not one of"),
    ([[SMALL]], {"mirror": lambda r, c: "R45"}, "gives 'R45' at row 0 column 0"),
    ([[SMALL]], {"nets": lambda r, c, cell: {}}, "port a of cell small is given no net"),
    ([[SMALL, block("small", Box(0, 0, 500, 500))]], {}, "two different cell records are named small"),
])
def test_missing_or_garbled_input_fails(grid, kw, says):
    with pytest.raises(array.ArrayError, match=says):
        array.place("t", grid, measure=shapes_bbox, **kw)


# cross-check against the sign-off

SIGNOFF_REPORT = os.path.join(ROOT, "build", "signoff", "sar_core", "report.json")


def read_report(path):
    """The sign-off's report.json; a missing one raises, naming what makes it."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no sign-off report at {path}: signoff run signoff/sar_core.toml --only lvs "
                                "writes it")
    with open(path) as f:
        return json.load(f)


def signoff_area_um2(report, cell):
    """CELL.area_um2 as the sign-off's report.json holds it. The report is
    read as: checks -> lvs -> figures -> "CELL.area_um2" -> value (um2, to 4
    decimals; the console line prints 3). A missing check or figure raises."""
    lvs = report.get("checks", {}).get("lvs")
    if lvs is None:
        raise KeyError("the sign-off report has no lvs check")
    key = f"{cell}.area_um2"
    if key not in lvs.get("figures", {}):
        raise KeyError(f"the sign-off report's lvs check has no figure {key}")
    return float(lvs["figures"][key]["value"])


def same_to_3_decimals(a_um2, b_um2):
    """Equal to the precision the sign-off prints (3 decimals): within half its last digit."""
    return abs(a_um2 - b_um2) <= 0.0005


def test_reading_a_missing_report_or_figure_fails():
    with pytest.raises(FileNotFoundError, match="no sign-off report"):
        read_report(os.path.join(ROOT, "tests", "cases", "array_no_such_report.json"))
    cut = read_report(os.path.join(ROOT, "tests", "cases", "array_report_no_area.json"))
    assert signoff_area_um2(cut, "guard_ring") == 11.1573
    with pytest.raises(KeyError, match="no figure cmos_switch.area_um2"):
        signoff_area_um2(cut, "cmos_switch")
    with pytest.raises(KeyError, match="no lvs check"):
        signoff_area_um2({"checks": {}}, "guard_ring")
    assert same_to_3_decimals(11.1573, 11.1577) and not same_to_3_decimals(11.1573, 11.1579)
    assert not same_to_3_decimals(11.1579, 11.1573)


def _sha256(path):
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()


def test_compiler_area_of_each_listed_cell_equals_the_signoff_figure():
    """Builds the listed cells (build/gds, build/spice), runs the sign-off's
    LVS on signoff/sar_core.toml (its run folder build/signoff/sar_core), and
    compares each cell's area from the compiler (the record placed alone,
    measured from the drawn layout) with CELL.area_um2 in report.json. The
    report's inputs map each GDS path to its sha256: it must be the GDS built here."""
    env = {k: v for k, v in os.environ.items() if k != "OURAY_BUILD"}
    subprocess.run([sys.executable, os.path.join("scripts", "build.py")], cwd=ROOT, env=env, check=True)
    run = subprocess.run(["signoff", "run", os.path.join("signoff", "sar_core.toml"), "--only", "lvs"],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    report = read_report(SIGNOFF_REPORT)
    cells, _ = read_config(os.path.join(ROOT, CONFIG))
    assert cells, "signoff/sar_core.toml lists no cell"
    from sar import GENERATORS as EXAMPLES
    for cell in cells:
        gds = f"build/gds/{cell}.gds"
        assert report.get("inputs", {}).get(gds) == _sha256(os.path.join(ROOT, gds)), \
            f"the sign-off report was not made from the {gds} just built:\n{run.stdout}{run.stderr}"
        signoff_um2 = signoff_area_um2(report, cell)
        ours_um2 = array.place(cell, [[EXAMPLES[cell]()]]).sites[0].area_um2
        assert same_to_3_decimals(ours_um2, signoff_um2), \
            f"{cell}: the compiler measures {ours_um2:.4f} um2, the sign-off {signoff_um2:.4f} um2"
