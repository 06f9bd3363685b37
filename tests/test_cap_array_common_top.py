"""cap_array_common_top (the CDAC's orientation, finding B4): the pitch, the
checks of its arguments, the sheet, joins and shield of the record, and each
group's extracted coupling to the top plate against the model
(fringe_to_bottom of tests/test_cap_array.py) and against its positions."""

import pytest

from ouray_tiles import unit_maps as maps
from ouray_tiles.cells import cap_array as ca
from ouray_tiles.cells import cap_array_common_top as common_top
from ouray_tiles.record import RecordError
from test_cap_array import _extract_example, fringe_to_bottom, outside, wiring_caps


def test_common_top_pitch_is_set_by_metal5_and_a_pitch_under_it_fails():
    assert common_top.common_top_pitch_nm("1.6u") == 3040          # Metal5 plate 2.8 um + M5.e 0.24 um
    with pytest.raises(RecordError, match="under the least"):
        common_top.cap_array_common_top("t", assignment=[["a", "b"], ["b", "b"]], pitch_nm=3030)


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
        common_top.cap_array_common_top("t", **args)
    assert "cell t" in str(e.value)


def test_common_top_sheet_covers_every_active_pad_and_the_dummies_keep_tm1_b_from_it():
    cell = common_top.example()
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
    cell = common_top.example()
    active = [d for d in cell.devices if not d.dummy]
    by_layer = {}
    for sh in cell.shapes:
        by_layer.setdefault((sh.layer, sh.net), []).append(sh.box)
    for layer in ("Via4", "Via3", "Metal3"):
        got = sum(len(v) for (lay, net), v in by_layer.items() if lay == layer and net != "VSS")
        assert got >= len(active), layer
    # one Metal3 bridge for each pair of side-by-side units of one group
    grid = maps.assignment_from_sizes({"c0": 1, "c1": 1, "c2": 2, "c3": 4, "c4": 8}, 4, 4)
    pairs = sum(1 for r in range(4) for c in range(4) for dr, dc in ((0, 1), (1, 0))
                if r + dr < 4 and c + dc < 4 and grid[r][c] == grid[r + dr][c + dc])
    bridges = sum(len(v) for (lay, net), v in by_layer.items() if lay == "Metal3" and net != "VSS") - len(active)
    assert bridges == pairs
    # the shield: a line under each of the 5 inner column gaps and 5 row gaps of the 6 x 6 grid
    lines = [b for b in by_layer[("Metal4", "VSS")] if min(b.width, b.height) == common_top.SHIELD]
    assert len(lines) == 10


def _position_values(per_group):
    """Per-unit corner, edge and interior figures of the example from its
    groups c0 (one edge unit), c1 (one interior unit) and c2 (a corner and an
    edge), and what they predict for c3 and c4 by their positions."""
    edge, interior = per_group["c0"], per_group["c1"]
    corner = per_group["c2"] - edge
    shares = maps.edge_corner_shares({"c0": 1, "c1": 1, "c2": 2, "c3": 4, "c4": 8}, 4, 4)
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
    cell = common_top.example()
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
