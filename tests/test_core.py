"""The core's record (sar/core.py) and its sampling switch: the record's
ports and nets, the schematic-only build of sar_core, the switch's
on-resistance constant against ngspice, and the sampling bench's time
constant at the slow cold corner against R_on C_X by hand."""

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
    assert rec.ports == core.PORTS
    nets = {i.name: i.nets for i in rec.instances}
    dev = {d.name: d for d in rec.devices}
    # the bootstrapped sampling switches: input to plate, gate on the boost node
    for side, vin in (("P", "vip"), ("N", "vin")):
        sw = dev[f"MSW{side}"]
        assert (sw.kind, sw.nets["s"], sw.nets["d"]) == ("nmos", vin, "x" + side.lower())
        assert sw.nets["g"] == f"bs{side.lower()}_g" and sw.params["w"] == core.BOOT_SWITCH_W
        assert dev[f"CB{side}"].nets == {"top": f"bs{side.lower()}_ct", "bottom": f"bs{side.lower()}_cb"}
        assert dev[f"M6B{side}"].nets["g"] == "sample" and dev[f"M8{side}"].nets["g"] == "sample_b"
        assert dev[f"M7{side}"].kind == "nmosHV"
    assert len(rec.devices) == 2 * (len(core.BOOT_DEVICES) + 1)
    assert nets["dac"]["xp"] == "xp" and nets["dac"]["xn"] == "xn"
    assert nets["cmp"]["clk"] == "clkc"
    # the comparator on the plates through its input switches, closed by
    # hold_b (NMOS) and hold (PMOS), its inputs clamped on sample
    assert nets["cmp"]["inp"] == "gp" and nets["cmp"]["inn"] == "gn"
    assert (nets["isp"]["a"], nets["isp"]["b"]) == ("xp", "gp") and (nets["isn"]["a"], nets["isn"]["b"]) == ("xn", "gn")
    assert nets["isp"]["clk"] == nets["isn"]["clk"] == "hold_b" and nets["isp"]["clkb"] == nets["isn"]["clkb"] == "hold"
    assert (nets["clamp"]["d1"], nets["clamp"]["d2"]) == ("gp", "gn")
    assert nets["clamp"]["g1"] == nets["clamp"]["g2"] == "sample" and nets["clamp"]["s"] == "VSS"


def test_a_schematic_only_record_netlists_but_a_laid_out_one_needs_its_port_metal():
    rec = core.sar_core()
    text = spice.netlist(rec, laid_out=False)
    assert ".subckt sar_core " + " ".join(core.PORTS) in text
    with pytest.raises(RecordError, match="is on no metal shape"):
        spice.netlist(rec)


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
