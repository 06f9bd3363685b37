"""sar/cdac.py: one side's array of the 10-bit CDAC (cdac10_array), extracted
with `signoff extract`: each group's wiring coupling to the top plate per
unit, the MSB group against the rest (section 3.2 of the architecture: at most
0.04 % of a unit apart), and the DNL and INL that those extracted weights
give through the switchback transfer with the same array on both sides (the
position effects alone: no mismatch, no drivers, no comparator)."""

import pytest

from ouray_tiles.cells import cap_array as ca
from sar import cdac, switchback
from sar.extracted import cmim_ff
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
    _, nets = ca.assignment_common_centroid(sizes, *cdac.SHAPES[10])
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
