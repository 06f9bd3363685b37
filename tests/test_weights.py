"""Bit weights as the charge into the held top plate (sar/studies/weights.sp,
the linearity bench's method, finding L1), on the library's common-top array
example at tt, against a hand sum over its extracted netlist: each group's
cap_cmim values from the kit's model (sar.extracted.cmim_model) plus every
extracted capacitor between the group's net and the top plate, to 1e-4 of the
largest weight; C_X against every capacitor on the top plate. And the readers
of the MIM instances and the kit's model on missing and garbled input."""

import os

import pytest

from conftest import ROOT
from sar import extracted, figures

CELL = "cap_array_common_top"
GROUPS = ("c0", "c1", "c2", "c3", "c4")
MODELS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models")
TOL = 1e-4                  # of the largest weight (architecture section 5.2)


def hand_weight_ff(mims, caps, model, top, net, temp=27.0):
    """A group's weight at the top plate: its MIM units and the extracted
    capacitors between its net and the top plate (fF)."""
    units = [extracted.cmim_ff(model, w, l, temp) for a, b, w, l in mims if {a, b} == {top, net}]
    if not units:
        raise extracted.ExtractedError(f"no cap_cmim between {top} and {net}")
    return sum(units) + sum(c for a, b, c in caps if {a, b} == {top, net}) * 1e15


def hand_cx_ff(mims, caps, model, top, temp=27.0):
    """All the top plate sees: every MIM unit and every extracted capacitor on it."""
    units = sum(extracted.cmim_ff(model, w, l, temp) for a, b, w, l in mims if top in (a, b) and a != b)
    return units + sum(c for a, b, c in caps if top in (a, b) and a != b) * 1e15


def apart(got, hand, ref, tol=TOL):
    """The figures that differ from their hand values by more than tol x ref."""
    return {k: (got[k], hand[k]) for k in hand if abs(got[k] - hand[k]) > tol * ref}


@pytest.fixture(scope="module", autouse=True)
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit's cmim model cannot be read")


@pytest.fixture(scope="module")
def run():
    return figures.sim("weights", "tt")[0]


def test_weights_match_the_hand_sum_to_1e4_of_the_largest(run):
    path = os.path.join(ROOT, "build", "signoff", "sar_core.sim.weights", "netlists", f"{CELL}.spice")
    mims, caps = extracted.read_mims(path, CELL), extracted.read_capacitors(path, CELL)
    model = extracted.cmim_model(MODELS)
    got = {g: run[f"w_{g}_ff"] for g in GROUPS}
    hand = {g: hand_weight_ff(mims, caps, model, "x", g) for g in GROUPS}
    print({g: (round(got[g], 5), round(hand[g], 5)) for g in GROUPS})
    assert apart(got, hand, max(hand.values())) == {}
    # the MIM units alone are 1, 1, 2, 4 and 8 x 4.096 fF, and the wiring adds
    # some per cent: a factor of 2 or a lost unit would be far outside
    for g, n in zip(GROUPS, (1, 1, 2, 4, 8)):
        assert n * 4.096 < got[g] < n * 4.096 * 1.1, (g, got[g])
    cx = hand_cx_ff(mims, caps, model, "x")
    assert abs(run["cx_ff"] - cx) <= TOL * cx, (run["cx_ff"], cx)


def test_apart_just_inside_and_just_past_in_both_senses():
    hand = {"a": 100.0, "b": 50.0}
    assert apart({"a": 100.0099, "b": 49.9901}, hand, 100.0) == {}
    assert apart({"a": 100.0101, "b": 49.9899}, hand, 100.0) == {"a": (100.0101, 100.0), "b": (49.9899, 50.0)}


NETLIST = """* a netlist written for the test
.subckt arr x a b VSS
X0 x a cap_cmim l=1.6u w=1.6u
X1 x b cap_cmim l=1.6u w=2u
Cw0 x a 1e-16
.ends
"""


def _write(tmp_path, text, name="n.spice"):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def test_mims_are_read_with_their_sizes(tmp_path):
    assert extracted.read_mims(_write(tmp_path, NETLIST), "arr") == [("x", "a", 1.6, 1.6), ("x", "b", 2.0, 1.6)]


@pytest.mark.parametrize("line, says", [
    ("X1 x b cap_cmim l=1.6u w=2", "not a number of um"),
    ("X1 x b cap_cmim l=1.6u", "no w="),
    ("X1 x b c cap_cmim l=1.6u w=2u", "3 nets"),
    ("X1 x b cap_cmim l=abcu w=2u", "not a number of um"),
])
def test_a_garbled_mim_line_fails(tmp_path, line, says):
    text = NETLIST.replace("X1 x b cap_cmim l=1.6u w=2u", line)
    with pytest.raises(extracted.ExtractedError, match=says):
        extracted.read_mims(_write(tmp_path, text), "arr")


def test_a_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no such netlist"):
        extracted.read_mims(str(tmp_path / "none.spice"), "arr")
    with pytest.raises(extracted.ExtractedError, match="no subcircuit"):
        extracted.read_mims(_write(tmp_path, NETLIST), "other")


def test_hand_weight_of_a_net_with_no_mim_fails(tmp_path):
    path = _write(tmp_path, NETLIST)
    model = {"carea": 1.5e-15, "cjsw": 40e-18, "tc1": 0.0, "tc2": 0.0, "tnom": 27.0}
    mims, caps = extracted.read_mims(path, "arr"), extracted.read_capacitors(path, "arr")
    assert hand_weight_ff(mims, caps, model, "x", "a") == pytest.approx(4.096 + 0.1)
    with pytest.raises(extracted.ExtractedError, match="no cap_cmim"):
        hand_weight_ff(mims, caps, model, "x", "VSS")


def test_cmim_model_of_the_kit_and_its_hand_value():
    model = extracted.cmim_model(MODELS)
    # 1.5 fF/um2 x 2.56 um2 + 40 aF/um x 6.4 um at 27 C
    assert extracted.cmim_ff(model, 1.6, 1.6) == pytest.approx(4.096, rel=1e-9)
    # 85 C: (1 + 3.6e-6 x 58 + 2e-9 x 58^2)
    assert extracted.cmim_ff(model, 1.6, 1.6, 85.0) == pytest.approx(4.096 * (1 + 3.6e-6 * 58 + 2e-9 * 58 ** 2))


def test_cmim_model_with_a_missing_section_or_file_fails(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no cap_carea in section nokit"):
        extracted.cmim_model(MODELS, section="nokit")
    with pytest.raises(extracted.ExtractedError, match="no such model file"):
        extracted.cmim_model(str(tmp_path))
