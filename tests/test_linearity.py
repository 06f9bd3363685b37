"""The linearity command bench (sar/benches/linearity.py): its readers and
decks on written inputs, the CDAC's (cdac10) and the core's (sar_core: every
control port held, the top plates its inner nets xdut.xp and xdut.xn, C_X
once more with the input switches open); the extracted netlist's MIM and
MOS readers and the kit's cmim model (sar.extracted) on written and missing
input; the bench's weights on the core at tt against a hand sum over the
same netlist, flattened where it is the schematic (the kit's cap_cmim model
plus every extracted capacitor between the nets a bit's drivers drive and
the top plate, less the one to the bit's input, which falls as the plates
rise), to 1e-4 of the MSB weight (architecture section 5.2); and the fault
msb_unit's DNL on the core against its hand value, -1 LSB at the carry
(codes 511 and 512 lose their width when the MSB weighs what the bits below
it weigh)."""

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from sar import extracted, figures, switchback
from sar.benches import full_scale
from sar.benches import linearity as lin

CELL = "sar_core"
MODELS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models")
TOL = 1e-4                  # of the MSB weight (architecture section 5.2)


def hand_weight_ff(mims, caps, model, top, nets, temp=27.0):
    """A bit's weight at the top plate: the MIM units between the top plate
    and the bit's nets at the kit's cap_cmim value, and every extracted
    capacitor between them (fF)."""
    units = [extracted.cmim_ff(model, w, l, temp) for a, b, w, l in mims
             if (a == top and b in nets) or (b == top and a in nets)]
    if not units:
        raise extracted.ExtractedError(f"no cap_cmim between {top} and {nets}")
    wiring = sum(c for a, b, c in caps if (a == top and b in nets) or (b == top and a in nets))
    return sum(units) + wiring * 1e15


def apart(got, hand, ref, tol=TOL):
    """The figures that differ from their hand values by more than tol x ref."""
    return {k: (got[k], hand[k]) for k in hand if abs(got[k] - hand[k]) > tol * ref}


def _write(tmp_path, text, name="n.spice"):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def test_ports_are_read_across_continuation_lines(tmp_path):
    path = _write(tmp_path, "* t\n.subckt other a b\n.ends\n.subckt arr xp xn dp1\n+ dn1 vrefp vrefn VDD VSS\n"
                            "C0 xp dp1 1f\n.ends\n")
    assert lin.subckt_ports(path, "arr") == ["xp", "xn", "dp1", "dn1", "vrefp", "vrefn", "VDD", "VSS"]
    with pytest.raises(lin.LinearityError, match="no subcircuit"):
        lin.subckt_ports(path, "nokit_cell")
    with pytest.raises(lin.LinearityError, match="no such netlist"):
        lin.subckt_ports(str(tmp_path / "none.spice"), "arr")


PORTS = ["xp", "xn", "dp1", "dp2", "dn1", "dn2", "vrefp", "vrefn", "VDD", "VSS"]


def test_bits_of_a_port_list_and_a_gap_a_stray_or_a_missing_port_fails():
    assert lin.bits_of(PORTS) == [1, 2]
    with pytest.raises(lin.LinearityError, match="without a gap"):
        lin.bits_of([p for p in PORTS if p != "dn1"])
    with pytest.raises(lin.LinearityError, match="without a gap"):
        lin.bits_of(["xp", "xn", "dp1", "dp3", "dn1", "dn3", "vrefp", "vrefn", "VDD", "VSS"])
    with pytest.raises(lin.LinearityError, match="neither a driver input"):
        lin.bits_of(PORTS + ["spare"])
    with pytest.raises(lin.LinearityError, match="lack xn"):
        lin.bits_of([p for p in PORTS if p != "xn"])


def test_deck_holds_the_cell_and_steps_each_input_once():
    text = lin.deck("h.spice", "n.spice", "arr", PORTS, [1, 2], 1.2)
    assert "xdut xp xn dp1 dp2 dn1 dn2 vrefp 0 vrefp 0 arr" in text
    for s in "pn":
        for k in (1, 2):
            assert text.count(f"alter @vd{s}{k}[pwl] = [ 0 1.2 1n 1.2 1.1n 0 ]") == 1
        assert text.count(f'echo "cx_{s}_ff = $&w{s}"') == 1
        assert f"fq{s} 0 q{s} vx{s} 1e15" in text and f"cq{s} q{s} 0 1" in text
    # one run a bit, both sides stepped in it; one run for the leaks, one a C_X
    assert text.count("\ntran ") == 1 + 2 + 2
    first = text.index("alter @vdp1[pwl] = [ 0 1.2 1n 1.2 1.1n 0 ]")
    assert text.index("alter @vdn1[pwl] = [ 0 1.2 1n 1.2 1.1n 0 ]") < text.index("\ntran ", first)


LOG = "w_p_1_ff = 4.37\nw_p_2_ff = 8.75\ncx_p_ff = 20\nw_n_1_ff = 4.37\nw_n_2_ff = 8.75\ncx_n_ff = 20\n"


def test_printed_figures_are_read_and_a_missing_twice_or_garbled_one_fails():
    bits = [1, 2]
    wp, wn, cxp, cxn = lin.figures_of(LOG, bits)
    assert wp == pytest.approx([4.37e-15, 8.75e-15]) and cxn == pytest.approx(20e-15)
    with pytest.raises(lin.LinearityError, match="no w_n_2_ff"):
        lin.figures_of(LOG.replace("w_n_2_ff = 8.75\n", ""), bits)
    with pytest.raises(lin.LinearityError, match="twice"):
        lin.figures_of(LOG + "cx_p_ff = 21\n", bits)
    with pytest.raises(lin.LinearityError, match="not a number"):
        lin.figures_of(LOG.replace("cx_p_ff = 20", "cx_p_ff = 2o"), bits)
    # a line with a unit after its number is no figure: the weight is missing
    with pytest.raises(lin.LinearityError, match="no w_p_2_ff"):
        lin.figures_of(LOG.replace("w_p_2_ff = 8.75", "w_p_2_ff = 8.75 fF"), bits)
    # a weight that reads but is no finite positive number fails in the conversion
    wp, wn, cxp, cxn = lin.figures_of(LOG.replace("w_n_2_ff = 8.75", "w_n_2_ff = nan"), bits)
    with pytest.raises(switchback.SwitchbackError, match="not a finite number"):
        switchback.transitions(wp + [4.37e-15] * 3, wn + [4.37e-15] * 3, cxp * 10, cxn * 10)


def _bench(root=ROOT, rows_may_miss=False):
    run = figures.sim("linearity", "tt", root=root, log_name="command.log", rows_may_miss=rows_may_miss)[0]
    return run, os.path.join(root, "build", "signoff", "sar_core.sim.linearity")


def test_weights_match_the_hand_sum_to_1e4_of_the_msb(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit's cmim model cannot be read")
    run, base = _bench()
    # the netlist the command ran on, flattened where it is the schematic
    ports, elements = full_scale.flatten(os.path.join(base, "spec", "linearity", "tt", "cells.spice"), CELL)
    path = str(tmp_path / "flat.spice")
    with open(path, "w") as f:
        f.write(".subckt flat " + " ".join(ports) + "\n" + "".join(" ".join(w) + "\n" for w in elements) + ".ends\n")
    bits = lin.cell_bits(ports)
    mims, caps = extracted.read_mims(path, "flat"), extracted.read_capacitors(path, "flat")
    mos = extracted.read_mos(path, "flat")
    model = extracted.cmim_model(MODELS)
    for s in "pn":
        hand = {}
        for k in bits:
            nets = extracted.driven_nets(mos, f"d{s}{k}", ("vrefp", "vrefn"))
            units = sum(1 for a, b, w, l in mims if a == f"x{s}" and b in nets)
            assert units == 2 ** (k - 1), (s, k, units)
            into_input = sum(c for a, b, c in caps if {a, b} == {f"x{s}", f"d{s}{k}"}) * 1e15
            hand[k] = hand_weight_ff(mims, caps, model, f"x{s}", nets) - into_input
        msb = max(hand.values())
        assert apart({k: run[f"w_{s}_{k}_ff"] for k in bits}, hand, msb) == {}, s


def test_msb_unit_fault_gives_the_hand_dnl_at_the_carry(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    subprocess.run(["patch", "-p1", "-i", os.path.join(ROOT, "tests", "faults", "msb_unit.patch")],
                   cwd=copy, check=True, capture_output=True)
    subprocess.run(["klayout", "-zz", "-r", "scripts/build.py"], cwd=copy, check=True, capture_output=True)
    run, _ = _bench(str(copy), rows_may_miss=True)
    assert run["dnl_min_lsb"] == pytest.approx(-1.0, abs=0.05), run["dnl_min_lsb"]
    assert run["dnl_min_code"] in (511, 512)


# the extracted netlist's MIM units and the kit's cmim model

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
    assert hand_weight_ff(mims, caps, model, "x", ["a"]) == pytest.approx(4.096 + 0.1)
    with pytest.raises(extracted.ExtractedError, match="no cap_cmim"):
        hand_weight_ff(mims, caps, model, "x", ["VSS"])


def test_cmim_model_of_the_kit_and_its_hand_value():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit's cmim model cannot be read")
    model = extracted.cmim_model(MODELS)
    # 1.5 fF/um2 x 2.56 um2 + 40 aF/um x 6.4 um at 27 C
    assert extracted.cmim_ff(model, 1.6, 1.6) == pytest.approx(4.096, rel=1e-9)
    # 85 C: (1 + 3.6e-6 x 58 + 2e-9 x 58^2)
    assert extracted.cmim_ff(model, 1.6, 1.6, 85.0) == pytest.approx(4.096 * (1 + 3.6e-6 * 58 + 2e-9 * 58 ** 2))


def test_cmim_model_with_a_missing_section_or_file_fails(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit's cmim model cannot be read")
    with pytest.raises(extracted.ExtractedError, match="no cap_carea in section nokit"):
        extracted.cmim_model(MODELS, section="nokit")
    with pytest.raises(extracted.ExtractedError, match="no such model file"):
        extracted.cmim_model(str(tmp_path))


MOS = """* drivers written for the test
.subckt drv d1 d2 vrefp vrefn VDD VSS
X0 o1 d1 vrefn VSS sg13_lv_nmos w=0.6u l=0.13u
X1 vrefp d1 o1 VDD sg13_lv_pmos w=0.6u l=0.13u
X2 o2 d2 vrefn VSS sg13_lv_nmos w=0.6u l=0.13u
X3 vrefp d2 o3 VDD sg13_lv_pmos w=0.6u l=0.13u
C0 o1 d1 1f
.ends
"""


def test_driven_nets_of_an_input_whichever_end_is_the_rail(tmp_path):
    mos = extracted.read_mos(_write(tmp_path, MOS), "drv")
    assert len(mos) == 4 and mos[1] == ("vrefp", "d1", "o1", "VDD", "sg13_lv_pmos")
    assert extracted.driven_nets(mos, "d1", ("vrefp", "vrefn")) == {"o1"}
    assert extracted.driven_nets(mos, "d2", ("vrefp", "vrefn")) == {"o2", "o3"}
    with pytest.raises(extracted.ExtractedError, match="no MOS has its gate on d3"):
        extracted.driven_nets(mos, "d3", ("vrefp", "vrefn"))
    with pytest.raises(extracted.ExtractedError, match="not one end on a rail"):
        extracted.driven_nets(mos, "d1", ("vrefn",))


def test_a_garbled_mos_line_fails(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="3 terminals"):
        extracted.read_mos(_write(tmp_path, MOS.replace("X0 o1 d1 vrefn VSS", "X0 o1 d1 VSS")), "drv")


def test_the_command_without_its_cell_fails():
    with pytest.raises(lin.LinearityError, match="one argument"):
        lin.main([])


def test_a_steady_leak_from_the_held_plate_is_not_read_as_capacitance(tmp_path):
    """A plate of 2 pF with 1 Gohm to ground (0.6 nA at 0.6 V, as a switch
    that is off leaks at the hot fast corner): C_X must read 2 pF. The leak
    over the 9.5 ns window is 5.7 aC, which a 10 mV step would read as
    0.57 fF more; the baseline run takes it out (and prints it)."""
    (tmp_path / "h.spice").write_text("* no models\n")
    (tmp_path / "n.spice").write_text("* nothing\n")
    lines = ["cxp xp 0 2p", "rxp xp 0 1g", "cxn xn 0 2p", "rxn xn 0 1g"]
    deck = lin.weights_deck("a leaky plate", str(tmp_path / "h.spice"), [str(tmp_path / "n.spice")], lines,
                            {"p": "xp", "n": "xn"}, [], 1.2)
    (tmp_path / "d.sp").write_text(deck)
    log = lin.run_ngspice(str(tmp_path / "d.sp"))
    _, _, cxp, cxn = lin.figures_of(log, [])
    assert cxp == pytest.approx(2e-12, abs=0.05e-15) and cxn == pytest.approx(2e-12, abs=0.05e-15)
    leak = [float(x) for x in re.findall(r"^leak_p_fc = (\S+)", log, re.M)]
    window_s = float(lin.T_TO.rstrip("n")) * 1e-9 - float(lin.T_FROM.rstrip("n")) * 1e-9
    assert window_s == pytest.approx(9.5e-9)
    assert leak and leak[0] == pytest.approx(-0.6e-9 * window_s * 1e15, rel=0.02)


# the core

CORE_PORTS = ["vip", "vin", "sample", "sample_b", "hold", "hold_b", "clkc", "dp1", "dp2", "dn1", "dn2",
              "outp", "outn", "valid", "ibias", "vrefp", "vrefn", "VDD", "VSS"]


def test_the_core_is_told_from_the_cdac_and_a_mix_fails():
    assert lin.is_core(CORE_PORTS) and not lin.is_core(PORTS)
    assert lin.cell_bits(CORE_PORTS) == [1, 2] and lin.cell_bits(PORTS) == [1, 2]
    with pytest.raises(lin.LinearityError, match="but not hold_b"):
        lin.is_core([p for p in CORE_PORTS if p != "hold_b"])
    with pytest.raises(lin.LinearityError, match="neither a driver input"):
        lin.cell_bits(CORE_PORTS + ["spare"])
    with pytest.raises(lin.LinearityError, match="lack vrefn"):
        lin.cell_bits([p for p in CORE_PORTS if p != "vrefn"])


def test_core_deck_holds_every_control_and_the_inner_plates():
    text = lin.deck("h.spice", "n.spice", "core", CORE_PORTS, [1, 2], 1.2)
    assert "xdut vcm vcm 0 vrefp hold hold_b 0 dp1 dp2 dn1 dn2 outp outn valid ibias vrefp 0 vrefp 0 core" in text
    assert "vhold hold 0 0" in text and "vholdb hold_b 0 1.2" in text
    assert "ibias ibias 0 7.5e-06" in text and "vcm vcm 0 0.6" in text
    for s in "pn":
        assert f"vx{s} xdut.x{s} 0 pwl(0 0.6 1n 0.6 1.1n 0.6)" in text
        assert text.count(f'echo "cx_{s}_ff = $&w{s}"') == 1 and text.count(f'echo "cx_open_{s}_ff = $&w{s}"') == 1
        assert text.count(f'echo "leak_cx_open_{s}_fc = $&w{s}"') == 1
    # the input switches open (hold high) only after every weight
    assert text.index("alter vhold dc = 1.2") > text.rindex('echo "w_n_2_ff = $&wn"')


def test_a_core_with_a_port_the_bench_does_not_hold_fails():
    with pytest.raises(lin.LinearityError, match="which the bench does not hold"):
        lin.core_instance(CORE_PORTS + ["trim"], {p: p for p in CORE_PORTS}, "core")
    with pytest.raises(lin.LinearityError, match="no port clkc"):
        lin.core_instance([p for p in CORE_PORTS if p != "clkc"], {p: p for p in CORE_PORTS}, "core")


def test_the_more_cx_are_read_and_a_missing_twice_garbled_or_zero_one_fails():
    log = "cx_open_p_ff = 2105.1\ncx_open_n_ff = 2105.2\n"
    assert lin.more_cx_of(log, "cx_open") == pytest.approx((2105.1e-15, 2105.2e-15))
    with pytest.raises(lin.LinearityError, match="no cx_open_n_ff"):
        lin.more_cx_of(log.replace("cx_open_n_ff", "cx_n_ff"), "cx_open")
    with pytest.raises(lin.LinearityError, match="twice"):
        lin.more_cx_of(log + "cx_open_p_ff = 2105\n", "cx_open")
    with pytest.raises(lin.LinearityError, match="not a number"):
        lin.more_cx_of(log.replace("2105.2", "21O5.2"), "cx_open")
    with pytest.raises(lin.LinearityError, match="not a capacitance"):
        lin.more_cx_of(log.replace("2105.2", "-1"), "cx_open")


def test_a_second_state_reads_its_own_capacitance(tmp_path):
    """A plate of 2 pF with 0.1 pF more through a switch that hold closes:
    C_X 2.1 pF with hold low, as the core's deck holds it, and 2 pF once hold
    rises (the extra C_X's lines)."""
    (tmp_path / "h.spice").write_text("* no models\n")
    (tmp_path / "n.spice").write_text("* nothing\n")
    # the switch closes while hold_b (1.2 V - hold) is high, as the core's input switches
    lines = ["vhold hold 0 0", "bhb hold_b 0 v = 1.2 - v(hold)", ".model closed sw vt=0.6 vh=0.05 ron=1 roff=1e16"]
    for s in "pn":
        lines += [f"cx{s} x{s} 0 2p", f"s{s} x{s} g{s} hold_b 0 closed", f"cg{s} g{s} 0 0.1p"]
    deck = lin.weights_deck("a plate with a switched part", str(tmp_path / "h.spice"), [str(tmp_path / "n.spice")],
                            lines, {"p": "xp", "n": "xn"}, [], 1.2, more_cx=[("cx_open", ["alter vhold dc = 1.2"])])
    (tmp_path / "d.sp").write_text(deck)
    log = lin.run_ngspice(str(tmp_path / "d.sp"))
    _, _, cxp, cxn = lin.figures_of(log, [])
    assert cxp == pytest.approx(2.1e-12, rel=1e-4) and cxn == pytest.approx(2.1e-12, rel=1e-4)
    assert lin.more_cx_of(log, "cx_open") == pytest.approx((2e-12, 2e-12), rel=1e-4)
