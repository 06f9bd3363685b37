"""sar/cdac.py: one side's array of the 10-bit CDAC (cdac10_array), extracted
with `signoff extract`: each group's wiring coupling to the top plate per
unit, the MSB group against the rest (section 3.2 of the architecture: at most
0.04 % of a unit apart), and the DNL and INL that those extracted weights
give through the switchback transfer with the same array on both sides (the
position effects alone: no mismatch, no drivers, no comparator)."""

import os
import re

import pytest

from ouray_tiles import unit_maps as maps
from ouray_tiles.cells import cap_array as ca
from ouray_tiles.cells import cap_array_common_top as common_top
from ouray_tiles.record import RecordError
from sar import cdac, switchback
from sar.extracted import cmim_ff
from conftest import run_kit_deck
from test_cap_array import _extract_example, wiring_caps

UNIT_MODEL = {"carea": 1.5e-15, "cjsw": 40e-18, "tc1": 3.6e-6, "tc2": 2e-9, "tnom": 27.0}


def test_group_sizes_and_shapes():
    for n in range(6, 11):
        sizes = cdac.group_sizes(n)
        rows, cols = cdac.SHAPES[n]
        assert sum(sizes.values()) == rows * cols == 2 ** (n - 1)
        assert sizes[f"b{n - 1}"] == 2 ** (n - 2) and sizes["b1"] == sizes["cs"] == 1
    for n in (5, 11):
        with pytest.raises(ValueError, match="6 to 10 bits"):
            cdac.group_sizes(n)


@pytest.mark.parametrize("n_bits", [6, 7, 8, 9, 10])
def test_every_size_builds(n_bits):
    cell = cdac.cdac_array(n_bits)
    rows, cols = cdac.SHAPES[n_bits]
    assert sum(1 for d in cell.devices if not d.dummy) == rows * cols
    assert cell.ports[0] == "x" and cell.ports[-1] == "VSS"


@pytest.fixture(scope="module")
def extracted_groups(tmp_path_factory):
    """{group: (units, coupling to x in F)} and all of x's wiring, from the
    extraction of cdac10_array."""
    caps = wiring_caps(_extract_example(tmp_path_factory.mktemp("cdac10"), "cdac10_array"))
    sizes = cdac.group_sizes(10)
    _, nets = maps.assignment_common_centroid(sizes, *cdac.SHAPES[10])
    out = {}
    for g, n in sizes.items():
        keys = [frozenset(("x", net)) for net in nets[g]]
        missing = [k for k in keys if k not in caps]
        assert not missing, f"no coupling between x and {missing} in the extracted netlist"
        out[g] = (n, sum(caps[k] for k in keys))
    x_total = sum(c for k, c in caps.items() if "x" in k and len(k) == 2)
    return out, x_total


def test_msb_and_the_rest_carry_the_same_coupling_per_unit(extracted_groups):
    groups, _ = extracted_groups
    unit = cmim_ff(UNIT_MODEL, 1.6, 1.6) * 1e-15
    msb = groups["b9"][1] / groups["b9"][0]
    rest = sum(c for g, (n, c) in groups.items() if g != "b9") / sum(n for g, (n, c) in groups.items() if g != "b9")
    print({g: round(c / n * 1e18, 2) for g, (n, c) in groups.items()}, "aF a unit")
    assert abs(msb - rest) <= 0.0004 * (unit + rest), (msb, rest)


def test_position_effects_alone_leave_dnl_and_inl_far_inside_the_rows(extracted_groups):
    """Weights: each group's units at the kit's cap_cmim value and its
    extracted coupling to x; C_X: every unit and every extracted capacitor on x.
    The same array on both sides. |DNL| and |INL| under 0.05 LSB."""
    groups, x_total = extracted_groups
    unit = cmim_ff(UNIT_MODEL, 1.6, 1.6) * 1e-15
    weights = [groups[f"b{k}"][0] * unit + groups[f"b{k}"][1] for k in range(1, 10)]
    cx = 512 * unit + x_total
    t = switchback.transitions(weights, weights, cx, cx)
    res = switchback.dnl_inl(t)
    print({k: round(res[k], 4) for k in ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb")})
    for k in ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb"):
        assert abs(res[k]) < 0.05, (k, res[k])


# the CDAC cells: both sides, their taps and their drivers (records only)

def _mos(cell):
    """Every MOS of a record and its instances, with the nets of the cell
    that holds it: [(cell name, device)]."""
    out = []
    for c in cell.subcells() + [cell]:
        out += [(c.name, d) for d in c.devices if d.kind in ("nmos", "pmos")]
    return out


@pytest.mark.parametrize("n_bits", [6, 7, 8, 9, 10])
def test_each_cdac_cell_has_both_sides_and_one_inverter_a_driven_net(n_bits):
    cell = cdac.cdac(n_bits)
    inputs = [f"d{s}{k}" for s in "pn" for k in range(1, n_bits)]
    assert cell.ports == ["xp", "xn"] + inputs + ["vrefp", "vrefn", "VDD", "VSS"]
    side = cell.instances[0].cell
    caps, bank = side.instances[0].cell, side.instances[1].cell
    rows, cols = cdac.SHAPES[n_bits]
    assert sum(1 for d in caps.devices if not d.dummy) == rows * cols
    # cs is no port: its bottom plate is the dummy net VSS
    assert "cs" not in caps.ports and "cs" not in caps.nets
    cs = [d for d in caps.devices if d.name.startswith("C") and not d.dummy and d.nets["bottom"] == "VSS"]
    assert len(cs) == 1 and cs[0].nets["top"] == "x"
    driven = [p for p in caps.ports if p not in ("x", "VSS")]
    assert sorted(d.nets["d"] for d in bank.devices) == sorted(driven * 2)
    for d in bank.devices:
        k = int(d.nets["g"][1:])
        assert d.nets["d"].startswith(f"b{k}") and d.nets["s"] == ("vrefn" if d.kind == "nmos" else "vrefp")
        assert d.nets["b"] == ("VSS" if d.kind == "nmos" else "VDD")


def test_driver_widths_by_the_hold_rule_just_under_and_past_each_step():
    # hold rule, by hand: PMOS 2450 ohm um x 4.8 fF a unit / 0.3 ns = 0.0392 um a unit
    assert cdac.driver_widths(15, False) == ("0.6u", "0.6u")      # 0.588 um: the least width
    assert cdac.driver_widths(16, True) == ("0.6u", "0.7u")       # 0.627 um
    # NMOS 870 ohm um: 0.01392 um a unit
    assert cdac.driver_widths(43, False)[0] == "0.6u" and cdac.driver_widths(44, False)[0] == "0.7u"
    assert cdac.driver_widths(128, False) == ("1.8u", "5.1u")     # 1.78 and 5.02 um
    # the switching device's own table, just at and just under each step
    assert cdac.driver_widths(128, True)[0] == "2u" and cdac.driver_widths(127, True)[0] == "1.8u"
    assert cdac.driver_widths(64, True)[0] == "1u" and cdac.driver_widths(63, True)[0] == "0.9u"
    assert cdac.driver_widths(64, False)[1] == "3u" and cdac.driver_widths(63, False)[1] == "2.5u"
    assert cdac.driver_widths(32, False)[1] == "1.5u" and cdac.driver_widths(31, False)[1] == "1.3u"
    assert cdac.driver_widths(16, False)[1] == "1u" and cdac.driver_widths(15, False)[1] == "0.6u"


def test_the_msb_and_the_bit_below_it_get_their_strong_device():
    bank = cdac.cdac_side(10).instances[1].cell
    w = {(d.nets["d"], d.kind): d.params["w"] for d in bank.devices}
    assert w[("b9_l", "nmos")] == "2u" and w[("b9_l", "pmos")] == "5.1u"
    assert w[("b8_l", "pmos")] == "3u" and w[("b1", "pmos")] == "0.6u"


@pytest.mark.parametrize("n_bits", [6, 7, 8, 9, 10])
def test_bottom_taps_give_each_net_a_lane_of_its_own_in_reach_of_its_unit(n_bits):
    rows, cols = cdac.SHAPES[n_bits]
    grid, _ = maps.assignment_common_centroid(cdac.group_sizes(n_bits), rows, cols)
    owner, nx, ny = ca.grid_owner(grid, 1, "VSS")
    nets = sorted({g for row in grid for g in row} - {"cs"})
    taps = common_top.bottom_taps(owner, nx, 1, nets)
    assert sorted(taps) == nets
    lanes = [lane for _, _, _, lane in taps.values()]
    assert len(set(lanes)) == len(lanes)
    for net, (i, j, via, lane) in taps.items():
        assert owner[(i, j)] == net and via[0] == i
        assert all(owner[(i, jj)] != net for jj in range(j))          # its lowest unit in the column
        assert lane == via or lane == (i + via[1], -via[1])
        if lane != via and via in lanes:                              # a line in the via's lane starts lower
            other = next(n for n, t in taps.items() if t[3] == via)
            assert taps[other][1] < j


def test_three_nets_in_one_column_take_a_jog_and_five_in_two_columns_fail():
    # column 1 holds a, b and c (c lowest); column 2 holds d, and e above it
    owner = {(1, 1): "c", (1, 2): "b", (1, 3): "a", (2, 1): "d", (2, 2): "d", (2, 3): "e"}
    owner.update({(i, j): "VSS" for i in range(4) for j in range(5) if (i, j) not in owner})
    taps = common_top.bottom_taps(owner, 4, 1, ["a", "b", "c"])
    assert sum(1 for t in taps.values() if t[2] != t[3]) == 1
    taps = common_top.bottom_taps(owner, 4, 1, ["a", "b", "c", "d"])
    assert sum(1 for t in taps.values() if t[2] != t[3]) == 1 and taps["d"][2] == taps["d"][3]
    with pytest.raises(RecordError, match="no lane of its own"):
        common_top.bottom_taps(owner, 4, 1, ["a", "b", "c", "d", "e"])


def test_a_tied_group_that_is_not_in_the_map_fails():
    grid = [["a", "b"], ["a", "b"]]
    with pytest.raises(RecordError, match="tied group"):
        common_top.cap_array_common_top("t", assignment=grid, tied=("cs",))


def test_driver_on_resistance_constants_match_ngspice(tmp_path):
    """R_N_OHM_UM and R_P_OHM_UM against ngspice on the kit's models at ss,
    85 C (tests/cases/driver_ron.sp), within 2 %."""
    out = run_kit_deck(tmp_path, "driver_ron.sp")
    got = dict(re.findall(r"^(r[np]_ohm) = (\S+)", out, re.M))
    assert set(got) == {"rn_ohm", "rp_ohm"}, out[-4000:]
    assert float(got["rn_ohm"]) == pytest.approx(cdac.R_N_OHM_UM, rel=0.02)
    assert float(got["rp_ohm"]) == pytest.approx(cdac.R_P_OHM_UM, rel=0.02)
