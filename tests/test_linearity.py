"""The linearity command bench (sar/benches/linearity.py): its readers and
deck on written inputs; its weights on the extracted cdac10_array at tt
against a hand sum over the same netlist (the kit's cap_cmim model plus every
extracted capacitor between a bit's nets and the top plate), to 1e-4 of the
MSB weight (architecture section 5.2); and the fault msb_unit's DNL against
its hand value, -1 LSB at the carry (codes 511 and 512 lose their width when
the MSB weighs what the bits below it weigh)."""

import os
import shutil
import subprocess

import pytest

from conftest import ROOT
from sar import extracted, figures
from sar.benches import linearity as lin

CELL = "cdac10_array"
MODELS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models")


def _write(tmp_path, text, name="n.spice"):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def test_ports_are_read_across_continuation_lines(tmp_path):
    path = _write(tmp_path, "* t\n.subckt other a b\n.ends\n.subckt arr x b2_l\n+ b1 cs b2_r VSS\nC0 x b1 1f\n.ends\n")
    assert lin.subckt_ports(path, "arr") == ["x", "b2_l", "b1", "cs", "b2_r", "VSS"]
    with pytest.raises(lin.LinearityError, match="no subcircuit"):
        lin.subckt_ports(path, "nokit_cell")
    with pytest.raises(lin.LinearityError, match="no such netlist"):
        lin.subckt_ports(str(tmp_path / "none.spice"), "arr")


def test_bits_and_held_nets_of_a_port_list():
    bits, held = lin.bits_of(["x", "b2_l", "b1", "cs", "b2_r", "spare", "VSS"])
    assert bits == {1: ["b1"], 2: ["b2_l", "b2_r"]} and held == ["cs", "spare", "VSS"]
    with pytest.raises(lin.LinearityError, match="without a gap"):
        lin.bits_of(["x", "b1", "b3", "VSS"])
    with pytest.raises(lin.LinearityError, match="no top plate"):
        lin.bits_of(["b1", "b2", "VSS"])


def test_deck_holds_two_sides_and_steps_each_bit_once_a_side():
    ports = ["x", "b2_l", "b1", "cs", "b2_r", "VSS"]
    bits, _ = lin.bits_of(ports)
    text = lin.deck("h.spice", "n.spice", "arr", ports, bits, 1.2)
    assert "xpdut xp p_b2_l p_b1 p_cs p_b2_r 0 arr" in text and "xndut xn n_b2_l n_b1 n_cs n_b2_r 0 arr" in text
    for s in "pn":
        for net in ("b1", "b2_l", "b2_r"):
            assert text.count(f"alter @v{s}_{net}[pwl] = [ 0 0 1n 0 1.1n 1.2 ]") == 1
        assert text.count(f'echo "cx_{s}_ff = $&w"') == 1
    assert "cs[pwl] = [ 0 0 1n 0 1.1n 1.2 ]" not in text


LOG = "w_p_1_ff = 4.37\nw_p_2_ff = 8.75\ncx_p_ff = 20\nw_n_1_ff = 4.37\nw_n_2_ff = 8.75\ncx_n_ff = 20\n"


def test_printed_figures_are_read_and_a_missing_twice_or_garbled_one_fails():
    bits = {1: ["b1"], 2: ["b2"]}
    wp, wn, cxp, cxn = lin.figures_of(LOG, bits)
    assert wp == pytest.approx([4.37e-15, 8.75e-15]) and cxn == pytest.approx(20e-15)
    with pytest.raises(lin.LinearityError, match="no w_n_2_ff"):
        lin.figures_of(LOG.replace("w_n_2_ff = 8.75\n", ""), bits)
    with pytest.raises(lin.LinearityError, match="twice"):
        lin.figures_of(LOG + "cx_p_ff = 21\n", bits)
    with pytest.raises(lin.LinearityError, match="not a number"):
        lin.figures_of(LOG.replace("cx_p_ff = 20", "cx_p_ff = 2o"), bits)


def _bench(root=ROOT, rows_may_miss=False):
    run = figures.sim("linearity", "tt", root=root, log_name="command.log", rows_may_miss=rows_may_miss)[0]
    return run, os.path.join(root, "build", "signoff", "sar_core.sim.linearity")


def test_weights_match_the_hand_sum_to_1e4_of_the_msb():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit's cmim model cannot be read")
    run, base = _bench()
    path = os.path.join(base, "netlists", f"{CELL}.spice")
    ports = lin.subckt_ports(path, CELL)
    bits, _ = lin.bits_of(ports)
    mims, caps = extracted.read_mims(path, CELL), extracted.read_capacitors(path, CELL)
    model = extracted.cmim_model(MODELS)
    hand = {}
    for k, nets in bits.items():
        units = [extracted.cmim_ff(model, w, l) for a, b, w, l in mims if a == "x" and b in nets]
        wiring = sum(c for a, b, c in caps if (a == "x" and b in nets) or (b == "x" and a in nets))
        hand[k] = sum(units) + wiring * 1e15
        assert len(units) == 2 ** (k - 1), (k, len(units))
    msb = max(hand.values())
    for s in "pn":
        apart = {k: (run[f"w_{s}_{k}_ff"], hand[k]) for k in bits if abs(run[f"w_{s}_{k}_ff"] - hand[k]) > 1e-4 * msb}
        assert apart == {}, (s, apart)


def test_msb_unit_fault_gives_the_hand_dnl_at_the_carry(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    subprocess.run(["patch", "-p1", "-i", os.path.join(ROOT, "tests", "faults", "msb_unit.patch")],
                   cwd=copy, check=True, capture_output=True)
    subprocess.run(["klayout", "-zz", "-r", "scripts/build.py"], cwd=copy, check=True, capture_output=True)
    run, _ = _bench(str(copy), rows_may_miss=True)
    assert run["dnl_min_lsb"] == pytest.approx(-1.0, abs=0.05), run["dnl_min_lsb"]
    assert run["dnl_min_code"] in (511, 512)
