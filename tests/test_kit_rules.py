"""Kit-rule margins (ouray_tiles.kit_rules) on small GDS files drawn here with
klayout.db: each limit just inside and just past, a run the wide-line rules do
not reach, the worst of unequal figures in both orders, a missing or garbled
GDS and N+ Activ with no tie, drawn cases against distances worked by hand,
the largest distance against a fine grid and against KLayout's Minkowski sums,
and the listed cells as scripts/build.py builds them."""

import math
import os
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest

from conftest import ROOT
from ouray_tiles import kit_rules, layout_check
from test_layout_check import new_cell, write


def put(layout, cell, layer, *boxes):
    """Boxes on a layer of the kit's deck (KIT_LAYERS, which holds layers the
    library does not draw)."""
    shapes = cell.shapes(layout.layer(*kit_rules.KIT_LAYERS[layer]))
    for b in boxes:
        shapes.insert(db.Box(*b))


def tie(layout, cell, x1, y1, x2, y2):
    """A contacted substrate tie: p+ Activ under pSD with one contact."""
    put(layout, cell, "Activ", (x1, y1, x2, y2))
    put(layout, cell, "pSD", (x1 - 100, y1 - 100, x2 + 100, y2 + 100))
    cx, cy = (x1 + x2) // 2, (y1 + y2) // 2
    put(layout, cell, "Cont", (cx - 80, cy - 80, cx + 80, cy + 80))


def figures(path, name="t"):
    result = kit_rules.measure_gds(path, name, kit_rules.rule_values())
    return {f.rule: f for f in result.figures}


# the kit's values are the ones the plan's table names

def test_kit_rule_values_are_the_planned_limits():
    v = kit_rules.rule_values()
    assert kit_rules.lu_limit_um(v) == 20.0
    rules = {r.name: r for r in kit_rules.wide_rules(v)}
    assert (rules["M1.e"].limit_nm, rules["M1.e"].width_nm, rules["M1.e"].run_nm) == (220, 300, 1000)
    assert (rules["M1.f"].limit_nm, rules["M1.f"].width_nm, rules["M1.f"].run_nm) == (600, 10000, 10000)
    for n in range(2, 6):
        assert (rules[f"M{n}.e"].layer, rules[f"M{n}.e"].limit_nm, rules[f"M{n}.e"].width_nm) == (f"Metal{n}", 240, 390)
        assert (rules[f"M{n}.f"].limit_nm, rules[f"M{n}.f"].width_nm, rules[f"M{n}.f"].run_nm) == (600, 10000, 10000)
    assert (rules["TM2.bR"].limit_nm, rules["TM2.bR"].width_nm, rules["TM2.bR"].run_nm) == (5000, 5000, 50000)


def test_rule_values_missing_or_garbled_fail(tmp_path, monkeypatch):
    with pytest.raises(kit_rules.KitRulesError, match="cannot be read"):
        kit_rules.rule_values(str(tmp_path))
    path = tmp_path / kit_rules.RULE_VALUES
    path.parent.mkdir(parents=True)
    path.write_text('{"drc_rules": {"LU_b": 20.0}')
    with pytest.raises(kit_rules.KitRulesError, match="cannot be read"):
        kit_rules.rule_values(str(tmp_path))
    path.write_text('{"drc_rules": {"LU_b": 20.0}}')
    with pytest.raises(kit_rules.KitRulesError, match="no number M1_e"):
        kit_rules.wide_rules(kit_rules.rule_values(str(tmp_path)))
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit_rules.KitRulesError, match="PDK_ROOT is not set"):
        kit_rules.rule_values()


# LU.b

def lu_case(tmp_path, far_nm, name="t"):
    """A tie (0, 0)-(1, 1) um and N+ Activ from x = 1 um to far_nm, as tall as
    the tie: its farthest points are far_nm from the tie's right edge."""
    layout, cell = new_cell(name)
    tie(layout, cell, -1000, 0, 0, 1000)
    put(layout, cell, "Activ", (1000, 0, far_nm, 1000))
    return write(layout, tmp_path, name)


def test_lu_b_just_inside_and_just_past(tmp_path):
    inside = figures(lu_case(tmp_path, 19990))["LU.b"]
    assert inside.value_um == pytest.approx(19.99, abs=1e-6) and not inside.broken
    assert inside.margin_um == pytest.approx(0.01, abs=1e-6)
    past = figures(lu_case(tmp_path, 20010))["LU.b"]
    assert past.value_um == pytest.approx(20.01, abs=1e-6) and past.broken
    assert past.margin_um == pytest.approx(-0.01, abs=1e-6)


def test_lu_b_reads_any_portion_of_the_n_activ(tmp_path):
    """N+ Activ from 1 to 25 um beside a tie: its near end is within reach,
    its far end is not, and the rule's text ("any portion") breaks it
    (review finding U1: the kit's deck passes this case)."""
    fig = figures(lu_case(tmp_path, 25000))["LU.b"]
    assert fig.broken and fig.value_um == pytest.approx(25.0, abs=1e-6)


def test_lu_b_exactly_at_the_limit_is_kept(tmp_path):
    at_limit = figures(lu_case(tmp_path, 20000))["LU.b"]
    assert at_limit.value_um == pytest.approx(20.0, abs=1e-9) and not at_limit.broken


def test_lu_b_no_tie_fails(tmp_path):
    layout, cell = new_cell()
    put(layout, cell, "Activ", (0, 0, 2000, 1000))
    fig = figures(write(layout, tmp_path))["LU.b"]
    assert fig.broken and fig.state == "N+ Activ and no substrate tie at all"
    assert "(0.000, 0.000) um-(2.000, 1.000) um" in fig.where


def test_lu_b_uncontacted_or_well_tie_is_no_tie(tmp_path):
    layout, cell = new_cell()
    put(layout, cell, "Activ", (0, 0, 2000, 1000), (3000, 0, 4000, 1000))
    put(layout, cell, "pSD", (2900, -100, 4100, 1100))          # p+ with no contact
    fig = figures(write(layout, tmp_path))["LU.b"]
    assert fig.broken and fig.short == "no tie"
    layout, cell = new_cell()
    put(layout, cell, "Activ", (0, 0, 2000, 1000))
    tie(layout, cell, 3000, 0, 4000, 1000)
    put(layout, cell, "NWell", (2500, -500, 4500, 1500))        # the tie sits in NWell
    assert figures(write(layout, tmp_path))["LU.b"].broken


def test_lu_b_n_activ_in_nwell_and_no_n_activ(tmp_path):
    layout, cell = new_cell()
    put(layout, cell, "Activ", (0, 0, 2000, 1000))
    put(layout, cell, "NWell", (-500, -500, 2500, 1500))
    fig = figures(write(layout, tmp_path))["LU.b"]
    assert fig.value_um is None and fig.state == "no N+ Activ outside NWell" and not fig.broken


@pytest.mark.parametrize("order", [(5000, 7000), (7000, 5000)])
def test_lu_b_takes_the_worst_piece_in_both_orders(tmp_path, order):
    """Two N+ pieces, each beside its own tie, 5 and 7 um at their far ends;
    drawn in both orders, the figure is 7 um."""
    layout, cell = new_cell()
    for k, far in enumerate(order):
        y = k * 20000
        tie(layout, cell, -1000, y, 0, y + 1000)
        put(layout, cell, "Activ", (1000, y, far, y + 1000))
    fig = figures(write(layout, tmp_path))["LU.b"]
    assert fig.value_um == pytest.approx(7.0, abs=1e-6)
    assert "(7.000, " in fig.where


def test_lu_b_by_hand(tmp_path):
    """Worked by hand: a 1 um tie square at the origin and N+ Activ
    (3, 0)-(7, 2) um: its farthest point is the corner (7, 2), 6 um right of
    and 1 um above the tie's corner (1, 1): sqrt(6^2 + 1^2) = 6.0828 um. And
    a 30 um strip between two ties at its ends: 15 um at its middle."""
    layout, cell = new_cell()
    tie(layout, cell, 0, 0, 1000, 1000)
    put(layout, cell, "Activ", (3000, 0, 7000, 2000))
    fig = figures(write(layout, tmp_path))["LU.b"]
    assert fig.value_um == pytest.approx(math.hypot(6.0, 1.0), abs=1e-3)
    assert fig.where.endswith("(7.000, 2.000) um")
    layout, cell = new_cell()
    tie(layout, cell, -1000, 0, 0, 1000)
    tie(layout, cell, 30000, 0, 31000, 1000)
    put(layout, cell, "Activ", (200, 0, 29800, 1000))
    fig = figures(write(layout, tmp_path))["LU.b"]
    assert fig.value_um == pytest.approx(15.0, abs=1e-3)
    assert fig.where.startswith("farthest N+ Activ point at (15.000, ")


def test_farthest_point_against_a_fine_grid():
    """Three ties about an L of N+ boxes: the branch and bound against every
    point of a 10 nm grid over each box (the grid cannot be farther than the
    figure, and falls short of it by at most half a grid diagonal)."""
    ties = db.Region()
    for b in [(0, 0, 800, 900), (9000, 300, 9600, 700), (4100, 7400, 4700, 8100)]:
        ties.insert(db.Box(*b))
    edges = kit_rules._edges(ties)
    for box in [db.Box(1500, 200, 8300, 1400), db.Box(2000, 1400, 3300, 7900)]:
        d, upper, p = kit_rules.farthest_point(box, edges)
        xs, ys = np.meshgrid(np.arange(box.left, box.right + 1, 10), np.arange(box.bottom, box.top + 1, 10))
        grid = np.column_stack((xs.ravel(), ys.ravel())).astype(float)
        brute = max(kit_rules.edge_distances(grid[s:s + 20000], edges).min(axis=1).max()
                    for s in range(0, len(grid), 20000))
        assert d - 10 / math.sqrt(2) - 1e-6 <= brute <= upper + 1e-6
        assert upper - d <= kit_rules.LU_TOLERANCE_NM
        assert box.contains(db.Point(round(p[0]), round(p[1])))


# wide-line spacing

def wide_case(tmp_path, layer, width, gap, run, length=10000, name="t"):
    """A line of the given width along x, and a 0.2 um line above it gap away
    over run."""
    layout, cell = new_cell(name)
    put(layout, cell, layer, (0, 0, length, width))
    put(layout, cell, layer, (1000, width + gap, 1000 + run, width + gap + 200))
    return write(layout, tmp_path, name)


def test_m1_e_just_inside_just_past_and_short_run(tmp_path):
    past = figures(wide_case(tmp_path, "Metal1", 310, 219, 1010))["M1.e"]
    assert past.broken and past.value_um == pytest.approx(0.219)
    assert "the nearest edges face each other in (1.000, 0.310) um-(2.010, 0.529) um" in past.where
    inside = figures(wide_case(tmp_path, "Metal1", 310, 221, 1010))["M1.e"]
    assert not inside.broken and inside.margin_um == pytest.approx(0.001, abs=1e-9)
    short = figures(wide_case(tmp_path, "Metal1", 310, 219, 990))["M1.e"]
    assert not short.broken and short.value_um is None and short.state.startswith("no space under 1 um")
    narrow = figures(wide_case(tmp_path, "Metal1", 300, 219, 1010))["M1.e"]
    assert not narrow.broken and narrow.state == "no Metal1 line wider than 0.3 um"


def test_mn_e_on_metal2_and_metal5(tmp_path):
    past = figures(wide_case(tmp_path, "Metal2", 400, 239, 1010))["M2.e"]
    assert past.broken and past.value_um == pytest.approx(0.239)
    inside = figures(wide_case(tmp_path, "Metal2", 400, 241, 1010))["M2.e"]
    assert not inside.broken and inside.value_um == pytest.approx(0.241)
    short = figures(wide_case(tmp_path, "Metal2", 400, 239, 990))["M2.e"]
    assert short.value_um is None and not short.broken
    narrow = figures(wide_case(tmp_path, "Metal2", 390, 239, 1010))["M2.e"]
    assert narrow.state == "no Metal2 line wider than 0.39 um"
    on5 = figures(wide_case(tmp_path, "Metal5", 400, 239, 1010))
    assert on5["M5.e"].broken and on5["M2.e"].state == "Metal2 not drawn"


def test_f_rules_past_ten_um(tmp_path):
    for layer, rule, near in (("Metal1", "M1.f", "M1.e"), ("Metal3", "M3.f", "M3.e")):
        past = figures(wide_case(tmp_path, layer, 10010, 590, 10010, length=30000))
        assert past[rule].broken and past[rule].value_um == pytest.approx(0.59)
        assert not past[near].broken                         # 0.59 um keeps the 0.22 / 0.24 um rule
        inside = figures(wide_case(tmp_path, layer, 10010, 610, 10010, length=30000))[rule]
        assert not inside.broken and inside.value_um == pytest.approx(0.61)
        short = figures(wide_case(tmp_path, layer, 10010, 590, 9990, length=30000))[rule]
        assert short.value_um is None and not short.broken
        narrow = figures(wide_case(tmp_path, layer, 10000, 590, 10010, length=30000))[rule]
        assert narrow.state == f"no {layer} line wider than 10 um"


def test_topmetal2_wide_space_and_ind(tmp_path):
    past = figures(wide_case(tmp_path, "TopMetal2", 5010, 4990, 50010, length=60000))["TM2.bR"]
    assert past.broken and past.value_um == pytest.approx(4.99)
    inside = figures(wide_case(tmp_path, "TopMetal2", 5010, 5010, 50010, length=60000))["TM2.bR"]
    assert not inside.broken and inside.value_um == pytest.approx(5.01)
    short = figures(wide_case(tmp_path, "TopMetal2", 5010, 4990, 49990, length=60000))["TM2.bR"]
    assert short.value_um is None and not short.broken
    layout = db.Layout()
    layout.read(wide_case(tmp_path, "TopMetal2", 5010, 4990, 50010, length=60000))
    put(layout, layout.top_cell(), "IND", (-100, -100, 60100, 5110))   # the wide line is an inductor's
    fig = figures(write(layout, tmp_path))["TM2.bR"]
    assert not fig.broken and fig.state == "no TopMetal2 line wider than 5 um"


@pytest.mark.parametrize("gaps", [(250, 230), (230, 250)])
def test_wide_space_takes_the_least_in_both_orders(tmp_path, gaps):
    """A wide Metal1 line with a neighbour above at one gap and one below at
    the other, drawn in both orders: the figure is the lesser."""
    layout, cell = new_cell()
    put(layout, cell, "Metal1", (0, 0, 10000, 500))
    above, below = gaps
    put(layout, cell, "Metal1", (1000, 500 + above, 3000, 700 + above))
    put(layout, cell, "Metal1", (1000, -below - 200, 3000, -below))
    fig = figures(write(layout, tmp_path))["M1.e"]
    assert fig.value_um == pytest.approx(0.23) and not fig.broken


def test_wide_space_by_hand(tmp_path):
    """Worked by hand: a 0.5 um Metal2 line from y = 0 to 0.5 um and a
    neighbour whose lower edge is at y = 0.85 um over a 3 um run: 0.35 um of
    space, 0.11 um over Mn.e's 0.24 um; the figure reads 0.350 (+0.110)."""
    layout, cell = new_cell()
    put(layout, cell, "Metal2", (0, 0, 8000, 500), (2000, 850, 5000, 1050))
    fig = figures(write(layout, tmp_path))["M2.e"]
    assert fig.value_um == pytest.approx(0.35) and fig.margin_um == pytest.approx(0.11)
    assert kit_rules.cell_entry(fig) == "0.350 (+0.110)"


# what cannot be read

def test_missing_and_garbled_gds_fail(tmp_path, capsys):
    values = kit_rules.rule_values()
    with pytest.raises(kit_rules.KitRulesError, match="does not exist"):
        kit_rules.measure_gds(str(tmp_path / "none.gds"), "none", values)
    garbled = tmp_path / "bad.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    with pytest.raises(kit_rules.KitRulesError, match="not a readable layout"):
        kit_rules.measure_gds(str(garbled), "bad", values)
    assert kit_rules.main(["--gds-dir", str(tmp_path), "none", "bad"]) == 1
    out = capsys.readouterr().out
    assert "kit_rules none: FAIL" in out and "kit_rules bad: FAIL" in out and "2 failing" in out


def test_a_command_line_that_is_not_understood_fails(tmp_path, capsys):
    assert kit_rules.main(["--gds-dir"]) == 2
    assert kit_rules.main(["--bogus", "t"]) == 2
    err = capsys.readouterr().err
    assert "kit_rules: --gds-dir needs a folder" in err and "kit_rules: unknown option --bogus" in err


def test_digisub_cannot_be_measured(tmp_path):
    layout, cell = new_cell()
    put(layout, cell, "Activ", (0, 0, 2000, 1000))
    put(layout, cell, "DigiSub", (-500, -500, 2500, 1500))
    with pytest.raises(kit_rules.KitRulesError, match="DigiSub"):
        figures(write(layout, tmp_path))


def test_a_broken_rule_names_cell_rule_and_place(tmp_path, capsys):
    lu_case(tmp_path, 20010, name="far")
    wide_case(tmp_path, "Metal1", 310, 219, 1010, name="close")
    assert kit_rules.main(["--gds-dir", str(tmp_path), "far", "close"]) == 1
    out = capsys.readouterr().out
    assert "kit_rules far: FAIL" in out and "kit_rules close: FAIL" in out
    assert "LU.b: BROKEN: 20.010 um from a tie (at most 20 um), margin -0.010 um; " \
           "farthest N+ Activ point at (20.010, " in out
    assert "M1.e: BROKEN: 0.219 um of space beside a wide line (at least 0.22 um), margin -0.001 um; " \
           "the nearest edges face each other in (1.000, 0.310) um-(2.010, 0.529) um" in out
    assert "| far | **20.010 (-0.010)** |" in out


# the listed cells

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    env = dict(os.environ, OURAY_BUILD=str(out))
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "build.py")], env=env, check=True,
                   capture_output=True)
    return str(out / "gds")


def test_listed_cells_as_built(built, capsys):
    cells = layout_check.listed_cells()
    assert kit_rules.main(["--gds-dir", built]) == 0
    out = capsys.readouterr().out
    for c in cells:
        assert f"kit_rules {c}: pass" in out
        assert f"| {c} | " in out
    assert "kit_rules: 17 cells measured, 0 failing" in out or f"{len(cells)} cells measured, 0 failing" in out
    ring = figures(os.path.join(built, "guard_ring.gds"), "guard_ring")
    assert ring["M3.e"].state == "Metal3 not drawn" and ring["M3.e"].value_um is None
    cap = figures(os.path.join(built, "cap_array.gds"), "cap_array")
    assert cap["LU.b"].state == "no N+ Activ outside NWell"


def minkowski_bracket(ties, nplus, radius_nm, sides=256):
    """Whether N+ lies wholly within radius of the ties, by KLayout's
    Minkowski sum of the ties with a polygon: inscribed in the circle
    (vertices rounded inwards) when asking 'within', circumscribed (rounded
    outwards) when asking 'beyond'."""
    def polygon(r, outward):
        pts = []
        for k in range(sides):
            a = 2 * math.pi * k / sides
            x, y = r * math.cos(a), r * math.sin(a)
            rnd = (lambda v: math.copysign(math.ceil(abs(v)), v)) if outward else \
                  (lambda v: math.copysign(math.floor(abs(v)), v))
            pts.append(db.Point(int(rnd(x)), int(rnd(y))))
        return db.Polygon(pts)
    inner = ties.minkowski_sum(polygon(radius_nm, False)).merged()
    outer = ties.minkowski_sum(polygon(radius_nm / math.cos(math.pi / sides), True)).merged()
    return (nplus - inner).is_empty(), (nplus - outer).is_empty()


@pytest.mark.parametrize("name", ["comparator", "cdac10"])
def test_lu_b_against_minkowski_sums(built, name):
    """The figure on a built cell against KLayout's own geometry: the N+
    Activ lies within the ties grown by the figure plus 5 nm, and not within
    the ties grown by the figure less 5 nm."""
    layout, top = layout_check.read_gds(os.path.join(built, name + ".gds"), name)
    R = kit_rules.regions(layout, top)
    nplus, ties = kit_rules.nplus_and_ties(R)
    d_nm = kit_rules.measure_lu_b(R, 20.0).value_um * 1000
    assert minkowski_bracket(ties, nplus, d_nm + 5)[0]
    assert not minkowski_bracket(ties, nplus, d_nm - 5)[1]
