"""ouray_tiles/unit_maps.py: each group's share of the edge and corner
positions, the map that gives every group its share as one region, the check
of a map, and the CDAC's common-centroid map."""

import pytest

from ouray_tiles import unit_maps as maps
from ouray_tiles.record import RecordError


# the map

@pytest.mark.parametrize("sizes", [{"a": 3, "b": 13}, {"b": 13, "a": 3}])
def test_shares_of_unequal_groups_do_not_depend_on_their_order(sizes):
    shares = maps.edge_corner_shares(sizes, 4, 4)
    # 4 corners and 8 edges split 3 : 13 by largest remainder
    assert shares == {"a": (1, 1, 1), "b": (3, 7, 3)}


def test_example_shares_and_map():
    sizes = {"c0": 1, "c1": 1, "c2": 2, "c3": 4, "c4": 8}
    shares = maps.edge_corner_shares(sizes, 4, 4)
    assert sum(c for c, _, _ in shares.values()) == 4
    assert sum(e for _, e, _ in shares.values()) == 8
    assert shares["c4"] == (2, 4, 2)
    grid = maps.assignment_from_sizes(sizes, 4, 4)
    kinds = maps.position_kinds(4, 4)
    for g, (c, e, i) in shares.items():
        got = [kinds[(r, k)] for r in range(4) for k in range(4) if grid[r][k] == g]
        assert (got.count("corner"), got.count("edge"), got.count("interior")) == (c, e, i), g
    assert maps.check_assignment(grid)[:2] == (4, 4)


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
        maps.check_assignment(grid, name="cap_x")
    assert "cap_x" in str(err.value)


def test_sizes_that_do_not_fill_the_array_fail():
    with pytest.raises(RecordError, match="17 units"):
        maps.assignment_from_sizes({"a": 9, "b": 8}, 4, 4)
    with pytest.raises(RecordError, match="whole number"):
        maps.assignment_from_sizes({"a": 16, "b": 0}, 4, 4)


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
    grid, nets = maps.assignment_common_centroid(sizes, rows, cols)
    assert maps.check_assignment(grid, "x", "VSS")[:2] == (rows, cols)      # every net one region
    kinds = maps.position_kinds(rows, cols)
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
    grid, nets = maps.assignment_common_centroid(_cdac_sizes(10), 16, 32)
    kinds = maps.position_kinds(16, 32)
    got = {}
    for g, names in nets.items():
        cells = [(r, c) for r in range(16) for c in range(16) if grid[r][c] == names[0]]
        got[g] = (sum(kinds[p] == "corner" for p in cells), sum(kinds[p] == "edge" for p in cells))
    assert got == {"b9": (1, 22), "b8": (1, 11), "b7": (0, 6), "b6": (0, 3), "b5": (0, 1), "b4": (0, 1),
                   "b3": (0, 0), "b2": (0, 0), "b1": (0, 0), "cs": (0, 0)}


def test_common_centroid_map_does_not_depend_on_the_order_of_the_sizes():
    sizes = _cdac_sizes(8)
    backwards = dict(reversed(list(sizes.items())))
    assert maps.assignment_common_centroid(sizes, 8, 16) == maps.assignment_common_centroid(backwards, 8, 16)


@pytest.mark.parametrize("sizes, rows, cols, says", [
    ({"a": 8, "b": 3, "c": 3, "d": 1, "e": 1}, 4, 4, "only two one-unit groups"),
    ({"a": 12, "b": 1, "c": 1, "d": 1, "e": 1}, 4, 4, "only two one-unit groups"),
    ({"a": 12, "b": 3}, 3, 5, "even number of columns"),
    ({"a": 8, "b": 4}, 4, 4, "hold 12 units"),
])
def test_a_bad_common_centroid_request_fails(sizes, rows, cols, says):
    with pytest.raises(RecordError, match=says) as e:
        maps.assignment_common_centroid(sizes, rows, cols, "t")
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
        grid, _ = maps.assignment_common_centroid(sizes, rows, cols)
    except RecordError as e:
        if case in CENTROID_MISSES:
            assert CENTROID_MISSES[case] in str(e)
            return
        raise
    assert case not in CENTROID_MISSES, f"{case} is listed as a miss but now passes: take it off the list"
    maps.check_assignment(grid, "x", "VSS")
