"""The core's record (sar/core.py) and its layout: the record's ports and
nets, the mirror symmetry of its floorplan, the layout's labelled ports
against the record's, the library's layout check on both arrays (and on
one dummy removed), the switches' on-resistance constants against ngspice,
and the sampling bench's time constant at the slow cold corner against
R_on C_X by hand."""

import os
import re
import subprocess

import pytest

from conftest import ROOT, run_kit_deck
from ouray_tiles import spice
from ouray_tiles.record import RecordError
from sar import core, extracted, figures


def test_the_record_joins_the_blocks_on_the_top_plates():
    rec = core.sar_core()
    assert rec.ports == core.PORTS and rec.devices == []
    nets = {i.name: i.nets for i in rec.instances}
    cells = {i.name: i.cell.name for i in rec.instances}
    assert cells == {"side_p": "cdac10_side", "cmp": "comparator", "side_n": "cdac10_side", "clamp": "input_clamp",
                     "isp": "sample_switch", "isn": "sample_switch", "bsp": "boot_switch", "bsn": "boot_switch"}
    # the bootstrapped sampling switches: input to plate, on while sample is high
    for side, vin in (("p", "vip"), ("n", "vin")):
        assert (nets[f"bs{side}"]["a"], nets[f"bs{side}"]["b"]) == (vin, "x" + side)
        assert (nets[f"bs{side}"]["clk"], nets[f"bs{side}"]["clkb"]) == ("sample", "sample_b")
        assert nets[f"side_{side}"]["x"] == "x" + side
        assert [nets[f"side_{side}"][f"d{k}"] for k in range(1, core.N_BITS)] == \
            [f"d{side}{k}" for k in range(1, core.N_BITS)]
    assert nets["cmp"]["clk"] == "clkc"
    # the comparator on the plates through its input switches, closed by
    # hold_b (NMOS) and hold (PMOS), its inputs clamped on sample
    assert nets["cmp"]["inp"] == "gp" and nets["cmp"]["inn"] == "gn"
    assert (nets["isp"]["a"], nets["isp"]["b"]) == ("xp", "gp") and (nets["isn"]["a"], nets["isn"]["b"]) == ("xn", "gn")
    assert nets["isp"]["clk"] == nets["isn"]["clk"] == "hold_b" and nets["isp"]["clkb"] == nets["isn"]["clkb"] == "hold"
    assert (nets["clamp"]["d1"], nets["clamp"]["d2"]) == ("gp", "gn")
    assert nets["clamp"]["g1"] == nets["clamp"]["g2"] == "sample" and nets["clamp"]["s"] == "VSS"


def test_the_two_sides_are_mirror_images_about_the_comparator():
    rec = core.sar_core()
    at = {i.name: i for i in rec.instances}
    axis = at["cmp"].x
    assert (at["side_p"].orient, at["side_n"].orient, at["cmp"].orient) == ("R0", "MY", "MX")
    assert at["side_p"].x + at["side_n"].x == 2 * axis and at["side_p"].y == at["side_n"].y
    for a, b in (("isp", "isn"), ("bsp", "bsn")):
        assert (at[a].orient, at[b].orient) == ("R0", "MY")
        assert at[a].x + at[b].x == 2 * axis and at[a].y == at[b].y


@pytest.fixture(scope="module")
def core_gds(tmp_path_factory):
    from ouray_tiles import draw
    path = str(tmp_path_factory.mktemp("core") / "sar_core.gds")
    draw.write_gds(core.sar_core(), path)
    return path


def _labels(path, cell="sar_core"):
    import klayout.db as db
    from ouray_tiles import tech
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(cell)
    out = {}
    for metal, spec in tech.TEXT_LAYERS.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                out.setdefault(shape.text.string, []).append(metal)
    return out


def test_the_layouts_labelled_ports_are_the_records(core_gds):
    labels = _labels(core_gds)
    assert sorted(labels) == sorted(core.PORTS)
    assert all(len(v) == 1 for v in labels.values()), {k: v for k, v in labels.items() if len(v) != 1}


def test_a_label_list_missing_a_port_or_with_another_is_told_apart(core_gds):
    """The comparison above against a list one port short and one with a
    port more: both differ (the test's own reading of the labels is checked)."""
    labels = sorted(_labels(core_gds))
    assert labels != sorted(core.PORTS[:-1]) and labels != sorted(core.PORTS + ["xp"])


def _without_one_dummy(path, out_path, mirrored):
    """The core's GDS with one dummy (the first of the ring, CD0_0) taken out
    of one side's array only: that side's cell tree copied and the copy's
    dummy removed (both sides share one array cell)."""
    import klayout.db as db
    from ouray_tiles import tech
    layout = db.Layout()
    layout.read(path)
    top = layout.cell("sar_core")
    side = [i for i in top.each_inst() if i.cell.name == "cdac10_side" and i.trans.is_mirror() == mirrored][0]
    copy = layout.cell(layout.add_cell("cdac10_side_copy"))
    copy.copy_tree(side.cell)
    removed = 0
    for cell in [copy] + [layout.cell(c) for c in copy.each_child_cell()]:
        for inst in list(cell.each_inst()):
            if inst.property(tech.PROP_UNIT) == "CD0_0":
                inst.delete()
                removed += 1
    side.cell_index = copy.cell_index()
    layout.write(out_path)
    return removed


@pytest.mark.parametrize("mirrored", [False, True])
def test_the_layout_check_reads_both_arrays_and_fails_on_one_dummy_removed(core_gds, tmp_path, mirrored):
    from ouray_tiles import layout_check
    report = layout_check.check_gds(core_gds, "sar_core")
    assert report.problems == [], report.problems[:3]
    assert sorted(report.arrays)[-2:] == [(34, 18, 100), (34, 18, 100)]
    out = str(tmp_path / "sar_core.gds")
    assert _without_one_dummy(core_gds, out, mirrored) == 1
    found = layout_check.check_gds(out, "sar_core").problems
    assert len(found) == 1 and "dummy" in found[0], found


def test_switch_on_resistance_constants_match_ngspice(tmp_path):
    """SWITCH_RON_OHM_UM (the comparator's input switch, a transmission gate
    at mid-rail, tests/cases/switch_ron.sp) and BOOT_RON_OHM_UM (the
    bootstrapped sampling switch, tests/cases/boot_ron.sp) against ngspice
    at ss, -40 C, within 2 %."""
    for case, want in (("switch_ron.sp", core.SWITCH_RON_OHM_UM), ("boot_ron.sp", core.BOOT_RON_OHM_UM)):
        out = run_kit_deck(tmp_path, case)
        got = re.findall(r"^ron_ohm_um = (\S+)", out, re.M)
        assert len(got) == 1, out[-4000:]
        assert float(got[0]) == pytest.approx(want, rel=0.02), case


def hand_tau_ns(temp=-40.0):
    """R_on C_X at the slow cold corner: the bootstrapped switch's
    on-resistance with its gate a full supply above the input, over its
    width, times 512 units of 1.6 um at cap wcs (the MIMs alone: the
    comparator's input switches and the junctions add a few %)."""
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    unit_ff = extracted.cmim_ff(extracted.cmim_model(models, "cap_wcs"), 1.6, 1.6, temp)
    w_um = float(core.BOOT_SWITCH_W.rstrip("u"))
    return core.BOOT_RON_OHM_UM / w_um * 512 * unit_ff * 1e-15 * 1e9


def test_sampling_time_constant_at_ss_cold_against_the_hand_value():
    """The sampling bench's tau_mid_ns (xp toward 0.6 V from 1.2 V, once the
    switch has left saturation) against R_on C_X: at least the hand value
    (the gate is boosted a little less than a full supply: the boost
    capacitor shares its charge with the gate's node) and at most 1.6 times
    it, so that a factor of 2 in the switch or the load would show."""
    subprocess.run(["klayout", "-zz", "-r", os.path.join("scripts", "build.py")], cwd=ROOT, check=True,
                   capture_output=True)
    runs = figures.sim("sampling", "ss_cold", schematic=True)
    hand = hand_tau_ns()
    assert 3 < hand < 5, hand
    assert hand <= runs[0]["tau_mid_ns"] <= 1.6 * hand
    assert runs[0]["settle_max_lsb"] < 0.25


def test_a_corner_given_as_a_product_is_read_and_a_garbled_one_fails(tmp_path):
    (tmp_path / "capacitors_mod.lib").write_text(".model cmim_core C (CJSW=1e-17 TC1=0 TC2=0 TNOM=27)\n")
    (tmp_path / "cornerCAP.lib").write_text(".lib cap_wcs\n.param cap_carea = 1.1*1.5E-15\n.endl\n"
                                            ".lib cap_bcs\n.param cap_carea = 0.9*1.5E-15*\n.endl\n")
    assert extracted.cmim_model(str(tmp_path), "cap_wcs")["carea"] == pytest.approx(1.65e-15)
    with pytest.raises(extracted.ExtractedError, match="product"):
        extracted.cmim_model(str(tmp_path), "cap_bcs")
