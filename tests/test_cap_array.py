"""cap_array: the assignment map, the pitch, and each group's extracted
fringe against a second calculation of it.

The fringe cross-check builds the example array (4 x 4 active units in groups
of 1, 1, 2, 4 and 8 units, a ring of dummies around them), extracts it with
`signoff extract`, and compares the wiring capacitance between each group and
the bottom plate with fringe_to_bottom(), which applies the coefficients of the
kit's Magic extraction rules (section "topmetal1->metal5" of its extract tech
file) to the drawn shapes of the record: TopMetal1 over Metal5 outside the MIM,
the fringe of each TopMetal1 edge down onto the bottom plate beyond it, and of
each bottom-plate edge up onto TopMetal1 beyond it. It follows the group's
position kinds: a side that faces a dummy sees a VSS plate and adds nothing to
the bottom net, a side that faces another group's unit adds the edge of that
unit's plate, a side that faces the same group adds a TopMetal1 bridge.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from bisect import bisect_left

import pytest

from ouray_tiles.cells import cap_array as ca
from ouray_tiles.record import RecordError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# the kit's Magic extract rules, section "topmetal1->metal5", in aF/um2 and aF/um
OVERLAP = 42.708          # defaultoverlap allm6 metal6 allm5 metal5
SIDE_TM1_TO_M5 = 65.859   # defaultsideoverlap allm6 metal6 allm5 metal5
SIDE_M5_TO_TM1 = 36.377   # defaultsideoverlap allm5 metal5 allm6 metal6
SIDEHALO_UM = 8.0         # sidehalo 8


# the map

@pytest.mark.parametrize("sizes", [{"a": 3, "b": 13}, {"b": 13, "a": 3}])
def test_shares_of_unequal_groups_do_not_depend_on_their_order(sizes):
    shares = ca.edge_corner_shares(sizes, 4, 4)
    # 4 corners and 8 edges split 3 : 13 by largest remainder
    assert shares == {"a": (1, 1, 1), "b": (3, 7, 3)}


def test_example_shares_and_map():
    sizes = {"c0": 1, "c1": 1, "c2": 2, "c3": 4, "c4": 8}
    shares = ca.edge_corner_shares(sizes, 4, 4)
    assert sum(c for c, _, _ in shares.values()) == 4
    assert sum(e for _, e, _ in shares.values()) == 8
    assert shares["c4"] == (2, 4, 2)
    grid = ca.assignment_from_sizes(sizes, 4, 4)
    kinds = ca.position_kinds(4, 4)
    for g, (c, e, i) in shares.items():
        got = [kinds[(r, k)] for r in range(4) for k in range(4) if grid[r][k] == g]
        assert (got.count("corner"), got.count("edge"), got.count("interior")) == (c, e, i), g
    assert ca.check_assignment(grid)[:2] == (4, 4)


@pytest.mark.parametrize("grid, says", [
    ([["a", "b"], ["b", "a"]], "not one connected region"),
    ([["a", "b"], ["a"]], "differ in length"),
    ([["a", "b"], ["a", "bot"]], "bottom or the dummy net"),
    ([["a", "b"], ["a", "1x"]], "no plain identifier"),
    ([["a", "a"]], "at least 2 x 2"),
    ("a b / a b", "list of rows"),
    ([], "list of rows"),
])
def test_a_bad_map_fails_naming_the_cell(grid, says):
    with pytest.raises(RecordError, match=says) as err:
        ca.check_assignment(grid, name="cap_x")
    assert "cap_x" in str(err.value)


def test_sizes_that_do_not_fill_the_array_fail():
    with pytest.raises(RecordError, match="17 units"):
        ca.assignment_from_sizes({"a": 9, "b": 8}, 4, 4)
    with pytest.raises(RecordError, match="whole number"):
        ca.assignment_from_sizes({"a": 16, "b": 0}, 4, 4)


def test_least_pitch_is_set_by_topmetal1_and_a_pitch_under_it_fails():
    geom = ca.unit_geometry("1.6u")
    assert (geom["mim"].width, geom["metal5"].width) == (1600, 2800)
    assert ca.min_pitch_nm("1.6u") == 3280       # pad 1.64 um + TM1.b 1.64 um
    grid = [["a", "b"], ["a", "b"]]
    with pytest.raises(RecordError, match="under the least 3280"):
        ca.cap_array("cap_x", assignment=grid, pitch_nm=3275)
    cell = ca.cap_array("cap_x", assignment=grid, pitch_nm=3280)
    assert len(cell.devices) == 16 and sum(d.dummy for d in cell.devices) == 12


# the second calculation of the fringe

def _frac(d_near, d_far):
    """Magic's share of a sideoverlap coefficient that falls on conductor
    from d_near to d_far um beyond the edge: (2/pi)(atan(m d_far) - atan(m
    d_near)), m the overlap coefficient x 0.02 (its fringe shape)."""
    m = OVERLAP * 0.02
    return (2 / math.pi) * (math.atan(m * d_far) - math.atan(m * d_near))


class Plane:
    """Axis-aligned boxes on a compressed grid: layer masks per cell."""

    def __init__(self, boxes):
        self.xs = sorted({v for b in boxes for v in (b.x1, b.x2)})
        self.ys = sorted({v for b in boxes for v in (b.y1, b.y2)})
        self.nx, self.ny = len(self.xs) - 1, len(self.ys) - 1

    def mask(self, boxes):
        m = [[False] * self.ny for _ in range(self.nx)]
        for b in boxes:
            for i in range(bisect_left(self.xs, b.x1), bisect_left(self.xs, b.x2)):
                for j in range(bisect_left(self.ys, b.y1), bisect_left(self.ys, b.y2)):
                    m[i][j] = True
        return m


def _regions(cell, geom):
    tm1, m5, mim = {}, {}, []
    for d in cell.devices:
        for key in ("mim", "metal5", "tm1"):
            box = geom[key].moved(d.x, d.y)
            if key == "mim":
                mim.append(box)
            elif key == "metal5":
                m5.setdefault(d.nets["bottom"], []).append(box)
            else:
                tm1.setdefault(d.nets["top"], []).append(box)
    for s in cell.shapes:
        if s.layer == "TopMetal1":
            tm1.setdefault(s.net, []).append(s.box)
        elif s.layer == "Metal5":
            m5.setdefault(s.net, []).append(s.box)
    return tm1, m5, mim


def _edge_rays(plane, src, walk_on, stop, coeff):
    """Sum over every edge of mask src, outward in all four directions, of the
    edge length x coeff x _frac over the cells of walk_on met before the first
    cell of stop (or the side halo). Lengths in um, result in aF."""
    total = 0.0
    xs, ys = plane.xs, plane.ys
    for horizontal in (True, False):
        n_along, n_across = (plane.nx, plane.ny) if horizontal else (plane.ny, plane.nx)
        size_along = [(xs if horizontal else ys)[k + 1] - (xs if horizontal else ys)[k] for k in range(n_along)]
        size_across = [(ys if horizontal else xs)[k + 1] - (ys if horizontal else xs)[k] for k in range(n_across)]

        def at(mask, a, c):
            return mask[a][c] if horizontal else mask[c][a]

        for c in range(n_across):
            length = size_across[c] / 1000
            for a in range(n_along):
                if not at(src, a, c):
                    continue
                for step in (1, -1):
                    b = a + step
                    if 0 <= b < n_along and at(src, b, c):
                        continue
                    dist = 0.0
                    while 0 <= b < n_along and dist < SIDEHALO_UM and not at(stop, b, c):
                        w = size_along[b] / 1000
                        if at(walk_on, b, c):
                            total += coeff * length * _frac(dist, min(dist + w, SIDEHALO_UM))
                        dist += w
                        b += step
    return total


def fringe_to_bottom(cell, group, bottom="bot"):
    """aF between a group's top plate and the bottom net, outside the MIM
    devices, from the drawn shapes of the record."""
    geom = ca.unit_geometry(cell.devices[0].params["w"])
    tm1, m5, mim = _regions(cell, geom)
    if group not in tm1 or bottom not in m5:
        raise KeyError(f"{cell.name}: no TopMetal1 of {group} or no Metal5 of {bottom}")
    every = [b for boxes in list(tm1.values()) + list(m5.values()) for b in boxes] + mim
    plane = Plane(every)
    g = plane.mask(tm1[group])
    other_tm1 = plane.mask([b for n, boxes in tm1.items() if n != group for b in boxes])
    mim_m = plane.mask(mim)
    bot = plane.mask(m5[bottom])
    any_m5 = plane.mask([b for boxes in m5.values() for b in boxes])
    # the bottom plate where no MIM lies on it (under a MIM it is the device)
    bot_open = [[bot[i][j] and not mim_m[i][j] for j in range(plane.ny)] for i in range(plane.nx)]
    overlap = sum((plane.xs[i + 1] - plane.xs[i]) * (plane.ys[j + 1] - plane.ys[j]) / 1e6
                  for i in range(plane.nx) for j in range(plane.ny) if g[i][j] and bot_open[i][j])
    down = _edge_rays(plane, g, bot_open, other_tm1, SIDE_TM1_TO_M5)
    up = _edge_rays(plane, bot, g, any_m5, SIDE_M5_TO_TM1)
    return OVERLAP * overlap + down + up


def test_fringe_model_of_a_lone_unit_matches_the_hand_sum():
    """One active unit in its dummy ring: a 1.64 um pad over the Metal5
    plate's 0.58 um margin on four sides, plus its overhang over the MIM."""
    cell = ca.cap_array("cap_x", assignment=[["a", "b"], ["c", "d"]])
    # unit a faces b and c (active plates beyond a 0.48 um gap, up to their
    # pads at 1.64 um) and two dummies
    pad, margin = 1.64, 0.58
    own = 4 * pad * SIDE_TM1_TO_M5 * _frac(0, margin)
    overhang = OVERLAP * (pad ** 2 - 1.6 ** 2)
    neighbour = 2 * pad * SIDE_TM1_TO_M5 * _frac(1.06, 1.64)
    hand = own + overhang + neighbour
    assert hand == pytest.approx(161.6, abs=0.1)        # 126.5 + 5.5 + 2 x 14.8
    assert fringe_to_bottom(cell, "a") == pytest.approx(hand, rel=1e-3)


def _extract_example(tmp_path, cell="cap_array"):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH: the fringe cross-check cannot run")
    env = dict(os.environ, OURAY_BUILD=str(tmp_path / "build"))
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "build.py"), cell],
                   cwd=ROOT, env=env, check=True)
    conf = tmp_path / "cap.toml"
    conf.write_text(f'include = "{ROOT}/signoff/sar_core.limits.toml"\n[library]\ncells = ["{cell}"]\n'
                    f'layout = "{tmp_path}/build/gds/{{cell}}.gds"\n'
                    f'schematic = "{tmp_path}/build/spice/{{cell}}.spice"\n')
    run = subprocess.run(["signoff", "extract", str(conf), cell], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return (tmp_path / "build" / "extracted" / f"{cell}.spice").read_text()


_CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")


def wiring_caps(text):
    """{frozenset(net_a, net_b): F} of the C lines of an extracted netlist;
    a C line that does not parse fails."""
    out = {}
    for line in text.splitlines():
        if line[:1] in ("C", "c"):
            m = _CAP.match(line)
            if not m:
                raise ValueError(f"unparsed capacitor line: {line!r}")
            key = frozenset((m.group(1), m.group(2)))
            out[key] = out.get(key, 0.0) + float(m.group(3))
    return out


def test_reading_the_wiring_caps_fails_on_a_garbled_line():
    assert wiring_caps("Cw0 bot c0 1.5e-16\nCw1 c0 bot 0.5e-16\n") == {frozenset(("bot", "c0")): 2e-16}
    with pytest.raises(ValueError, match="unparsed"):
        wiring_caps("Cw0 bot c0 lots\n")


def outside(rows, tol=0.10):
    """The (group, extracted, model) rows whose extracted value differs from
    the model by more than tol of the model; a model of zero or less fails."""
    out = []
    for g, got, model in rows:
        if model <= 0:
            raise ValueError(f"{g}: the model gives {model} aF")
        if abs(got / model - 1) > tol:
            out.append((g, got, model))
    return out


def test_the_10_percent_bound_just_inside_and_just_past_in_both_senses():
    assert outside([("a", 109.9, 100.0), ("b", 90.1, 100.0)]) == []
    assert outside([("a", 110.1, 100.0), ("b", 89.9, 100.0)]) == [("a", 110.1, 100.0), ("b", 89.9, 100.0)]
    with pytest.raises(ValueError):
        outside([("a", 1.0, 0.0)])


# Groups whose extracted fringe is outside 10 % of the model are listed here
# with both figures and stay in as misses; none is listed at present.
MISSES = {}


def test_each_groups_extracted_fringe_is_within_10_percent_of_the_model(tmp_path):
    cell = ca.example()
    caps = wiring_caps(_extract_example(tmp_path))
    groups = [p for p in cell.ports if p not in ("bot", "VSS")]
    assert sorted(groups) == ["c0", "c1", "c2", "c3", "c4"]
    rows = []
    for g in groups:
        key = frozenset((g, "bot"))
        assert key in caps, f"no wiring capacitance between {g} and bot in the extracted netlist"
        got = caps[key] * 1e18
        model = fringe_to_bottom(cell, g)
        rows.append((g, got, model))
    print("\n".join(f"{g}: extracted {got:.1f} aF, model {model:.1f} aF ({got / model - 1:+.1%})"
                    for g, got, model in rows))
    bad = [r for r in outside(rows) if r[0] not in MISSES]
    assert not bad, bad


# the common top plate (the CDAC's orientation, finding B4)

def test_common_top_pitch_is_set_by_metal5_and_a_pitch_under_it_fails():
    assert ca.common_top_pitch_nm("1.6u") == 3040          # Metal5 plate 2.8 um + M5.e 0.24 um
    with pytest.raises(RecordError, match="under the least"):
        ca.cap_array_common_top("t", assignment=[["a", "b"], ["b", "b"]], pitch_nm=3030)


@pytest.mark.parametrize("kw, says", [
    (dict(top="VSS"), "top and the dummy net must differ"),
    (dict(assignment=[["x", "b"], ["b", "b"]]), "is the bottom or the dummy net"),
    (dict(assignment=[["a", "b"], ["b", "a"]]), "not one connected region"),
    (dict(assignment=None), "no assignment map"),
    (dict(top="x y"), "no plain identifier"),
])
def test_a_bad_common_top_array_fails_naming_the_cell(kw, says):
    args = dict(assignment=[["a", "b"], ["b", "b"]])
    args.update(kw)
    with pytest.raises(RecordError, match=says) as e:
        ca.cap_array_common_top("t", **args)
    assert "cell t" in str(e.value)


def test_common_top_sheet_covers_every_active_pad_and_the_dummies_keep_tm1_b_from_it():
    cell = ca.example_common_top()
    geom = ca.unit_geometry("1.6u")
    sheets = [sh.box for sh in cell.shapes if sh.layer == "TopMetal1" and sh.net == "x"]
    frame = [sh.box for sh in cell.shapes if sh.layer == "TopMetal1" and sh.net == "VSS"]
    assert len(sheets) == 1 and len(frame) == 4
    sheet = sheets[0]
    for d in cell.devices:
        pad = geom["tm1"].moved(d.x, d.y)
        inside = sheet.x1 <= pad.x1 and pad.x2 <= sheet.x2 and sheet.y1 <= pad.y1 and pad.y2 <= sheet.y2
        assert inside == (not d.dummy), d.name
        assert d.nets["top"] == ("VSS" if d.dummy else "x"), d.name
    for b in frame:
        dx = max(b.x1 - sheet.x2, sheet.x1 - b.x2, 0)
        dy = max(b.y1 - sheet.y2, sheet.y1 - b.y2, 0)
        assert max(dx, dy) >= ca.TM1_SPACE
        assert min(b.width, b.height) >= ca.TM1_WIDTH


def test_common_top_groups_join_on_metal3_under_a_metal4_shield():
    cell = ca.example_common_top()
    active = [d for d in cell.devices if not d.dummy]
    by_layer = {}
    for sh in cell.shapes:
        by_layer.setdefault((sh.layer, sh.net), []).append(sh.box)
    for layer in ("Via4", "Via3", "Metal3"):
        got = sum(len(v) for (lay, net), v in by_layer.items() if lay == layer and net != "VSS")
        assert got >= len(active), layer
    # one Metal3 bridge for each pair of side-by-side units of one group
    grid = ca.assignment_from_sizes({"c0": 1, "c1": 1, "c2": 2, "c3": 4, "c4": 8}, 4, 4)
    pairs = sum(1 for r in range(4) for c in range(4) for dr, dc in ((0, 1), (1, 0))
                if r + dr < 4 and c + dc < 4 and grid[r][c] == grid[r + dr][c + dc])
    bridges = sum(len(v) for (lay, net), v in by_layer.items() if lay == "Metal3" and net != "VSS") - len(active)
    assert bridges == pairs
    # the shield: a line under each of the 5 inner column gaps and 5 row gaps of the 6 x 6 grid
    lines = [b for b in by_layer[("Metal4", "VSS")] if min(b.width, b.height) == ca.SHIELD]
    assert len(lines) == 10


def _position_values(per_group):
    """Per-unit corner, edge and interior figures of the example from its
    groups c0 (one edge unit), c1 (one interior unit) and c2 (a corner and an
    edge), and what they predict for c3 and c4 by their positions."""
    edge, interior = per_group["c0"], per_group["c1"]
    corner = per_group["c2"] - edge
    shares = ca.edge_corner_shares({"c0": 1, "c1": 1, "c2": 2, "c3": 4, "c4": 8}, 4, 4)
    predict = {g: shares[g][0] * corner + shares[g][1] * edge + shares[g][2] * interior for g in ("c3", "c4")}
    return (corner, edge, interior), predict


def test_position_values_on_round_numbers():
    (corner, edge, interior), predict = _position_values({"c0": 10.0, "c1": 12.0, "c2": 18.0})
    assert (corner, edge, interior) == (8.0, 10.0, 12.0)
    assert predict == {"c3": 8 + 20 + 12, "c4": 16 + 40 + 24}


def test_common_top_groups_follow_their_positions_and_the_model(tmp_path):
    """Each group's extracted wiring coupling to the top plate x: against
    fringe_to_bottom (the kit's Magic coefficients on the drawn TopMetal1 and
    Metal5) within 1 %, and the largest groups against what their corner,
    edge and interior positions predict from the three smallest, within
    0.5 aF (about 0.01 % of a 4.1 fF unit; finding B4's bound is 0.04 %)."""
    cell = ca.example_common_top()
    caps = wiring_caps(_extract_example(tmp_path, "cap_array_common_top"))
    got = {}
    rows = []
    for g in ("c0", "c1", "c2", "c3", "c4"):
        key = frozenset((g, "x"))
        assert key in caps, f"no wiring capacitance between {g} and x in the extracted netlist"
        got[g] = caps[key] * 1e18
        rows.append((g, got[g], fringe_to_bottom(cell, "x", g)))
    print("\n".join(f"{g}: extracted {e:.2f} aF, model {m:.2f} aF ({e / m - 1:+.2%})" for g, e, m in rows))
    assert outside(rows, tol=0.01) == []
    (corner, edge, interior), predict = _position_values(got)
    assert corner < edge < interior, (corner, edge, interior)
    for g, p in predict.items():
        assert abs(got[g] - p) <= 0.5, (g, got[g], p)


# the common-centroid map

CDAC_SHAPES = {6: (4, 8), 7: (8, 8), 8: (8, 16), 9: (16, 16), 10: (16, 32)}


def _cdac_sizes(n_bits):
    sizes = {f"b{k}": 2 ** (k - 1) for k in range(1, n_bits)}
    sizes["cs"] = 1
    return sizes


@pytest.mark.parametrize("n_bits", sorted(CDAC_SHAPES))
def test_common_centroid_map_of_each_cdac_size(n_bits):
    rows, cols = CDAC_SHAPES[n_bits]
    sizes = _cdac_sizes(n_bits)
    grid, nets = ca.assignment_common_centroid(sizes, rows, cols)
    assert ca.check_assignment(grid, "x", "VSS")[:2] == (rows, cols)      # every net one region
    kinds = ca.position_kinds(rows, cols)
    for g, n in sizes.items():
        cells = [(r, c) for r in range(rows) for c in range(cols) if grid[r][c] in nets[g]]
        assert len(cells) == n, g
        if n % 2 == 0:
            # the half turn maps the left half-group onto the right one
            for r, c in cells:
                a, b = grid[r][c], grid[rows - 1 - r][cols - 1 - c]
                assert {a, b} == {f"{g}_l", f"{g}_r"}, (g, r, c)
            assert sum(r for r, _ in cells) / n == pytest.approx((rows - 1) / 2)
            assert sum(c for _, c in cells) / n == pytest.approx((cols - 1) / 2)
            # both halves hold the same corners and edges
            for kind in ("corner", "edge"):
                left = sum(1 for p in cells if kinds[p] == kind and grid[p[0]][p[1]] == f"{g}_l")
                right = sum(1 for p in cells if kinds[p] == kind and grid[p[0]][p[1]] == f"{g}_r")
                assert left == right, (g, kind)
    # the two one-unit groups stand at each other's image
    (r1, c1), = [(r, c) for r in range(rows) for c in range(cols) if grid[r][c] == "b1"]
    assert grid[rows - 1 - r1][cols - 1 - c1] == "cs"


def test_common_centroid_shares_follow_the_half_sizes():
    """N = 10: the left half's ring (2 corners, 44 edges) by largest remainder
    over the half sizes 128, 64, .. 1 and the one-unit group: b9 gets a
    corner and 22 edges, b8 a corner and 11, b7 6, b6 3, b5 and b4 one each."""
    grid, nets = ca.assignment_common_centroid(_cdac_sizes(10), 16, 32)
    kinds = ca.position_kinds(16, 32)
    got = {}
    for g, names in nets.items():
        cells = [(r, c) for r in range(16) for c in range(16) if grid[r][c] == names[0]]
        got[g] = (sum(kinds[p] == "corner" for p in cells), sum(kinds[p] == "edge" for p in cells))
    assert got == {"b9": (1, 22), "b8": (1, 11), "b7": (0, 6), "b6": (0, 3), "b5": (0, 1), "b4": (0, 1),
                   "b3": (0, 0), "b2": (0, 0), "b1": (0, 0), "cs": (0, 0)}


def test_common_centroid_map_does_not_depend_on_the_order_of_the_sizes():
    sizes = _cdac_sizes(8)
    backwards = dict(reversed(list(sizes.items())))
    assert ca.assignment_common_centroid(sizes, 8, 16) == ca.assignment_common_centroid(backwards, 8, 16)


@pytest.mark.parametrize("sizes, rows, cols, says", [
    ({"a": 8, "b": 3, "c": 3, "d": 1, "e": 1}, 4, 4, "only two one-unit groups"),
    ({"a": 12, "b": 1, "c": 1, "d": 1, "e": 1}, 4, 4, "only two one-unit groups"),
    ({"a": 12, "b": 3}, 3, 5, "even number of columns"),
    ({"a": 8, "b": 4}, 4, 4, "hold 12 units"),
])
def test_a_bad_common_centroid_request_fails(sizes, rows, cols, says):
    with pytest.raises(RecordError, match=says) as e:
        ca.assignment_common_centroid(sizes, rows, cols, "t")
    assert "cell t" in str(e.value)


# Requests that the map's construction cannot serve although a map exists,
# listed with what it says; they stay in as misses and do not fail the run.
CENTROID_MISSES = {
    "4 x 4, 8 4 2 1 1": "group b has 1 units too few to pass on",
}
CENTROID_CASES = {
    "4 x 4, 8 4 2 1 1": ({"a": 8, "b": 4, "c": 2, "d": 1, "e": 1}, 4, 4),
    "4 x 8, 16 8 4 2 1 1": ({"a": 16, "b": 8, "c": 4, "d": 2, "e": 1, "f": 1}, 4, 8),
    "6 x 6, 18 8 6 2 1 1": ({"a": 18, "b": 8, "c": 6, "d": 2, "e": 1, "f": 1}, 6, 6),
}


@pytest.mark.parametrize("case", sorted(CENTROID_CASES))
def test_common_centroid_map_of_other_requests(case):
    sizes, rows, cols = CENTROID_CASES[case]
    try:
        grid, _ = ca.assignment_common_centroid(sizes, rows, cols)
    except RecordError as e:
        if case in CENTROID_MISSES:
            assert CENTROID_MISSES[case] in str(e)
            return
        raise
    assert case not in CENTROID_MISSES, f"{case} is listed as a miss but now passes: take it off the list"
    ca.check_assignment(grid, "x", "VSS")
