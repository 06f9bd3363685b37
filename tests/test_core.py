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
    assert nets["swp"]["b"] == "xp" and nets["swn"]["b"] == "xn"
    assert nets["cmp"]["inp"] == "xp" and nets["cmp"]["inn"] == "xn"
    assert nets["dac"]["xp"] == "xp" and nets["dac"]["xn"] == "xn"
    assert nets["swp"]["clk"] == nets["swn"]["clk"] == "sample"
    assert nets["cmp"]["clk"] == "clkc"


def test_a_schematic_only_record_netlists_but_a_laid_out_one_needs_its_port_metal():
    rec = core.sar_core()
    text = spice.netlist(rec, laid_out=False)
    assert ".subckt sar_core " + " ".join(core.PORTS) in text
    with pytest.raises(RecordError, match="is on no metal shape"):
        spice.netlist(rec)


def test_switch_on_resistance_constant_matches_ngspice(tmp_path):
    """SWITCH_RON_OHM_UM against ngspice at ss, -40 C (tests/cases/switch_ron.sp), within 2 %."""
    out = run_kit_deck(tmp_path, "switch_ron.sp")
    got = re.findall(r"^ron_ohm_um = (\S+)", out, re.M)
    assert len(got) == 1, out[-4000:]
    assert float(got[0]) == pytest.approx(core.SWITCH_RON_OHM_UM, rel=0.02)


def hand_tau_ns(temp=-40.0):
    """R_on C_X at the slow cold corner: the switch's mid-rail on-resistance
    over its width, times 512 units of 1.6 um at cap wcs (the MIMs alone:
    the comparator's input and the switch's junction add about 2 %)."""
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    unit_ff = extracted.cmim_ff(extracted.cmim_model(models, "cap_wcs"), 1.6, 1.6, temp)
    w_um = float(core.SWITCH_W.rstrip("u"))
    return core.SWITCH_RON_OHM_UM / w_um * 512 * unit_ff * 1e-15 * 1e9


def test_sampling_time_constant_at_ss_cold_against_the_hand_value():
    """The sampling bench's tau_mid_ns (xp from 1.2 V to 0.6 V) within 30 % of
    R_on C_X: a factor of 2 in the switch or the load would show."""
    subprocess.run(["klayout", "-zz", "-r", os.path.join("scripts", "build.py")], cwd=ROOT, check=True,
                   capture_output=True)
    runs = figures.sim("sampling", "ss_cold", schematic=True)
    hand = hand_tau_ns()
    assert 9 < hand < 16, hand
    assert runs[0]["tau_mid_ns"] == pytest.approx(hand, rel=0.3)
    assert runs[0]["settle_max_lsb"] < 0.25


def test_a_corner_given_as_a_product_is_read_and_a_garbled_one_fails(tmp_path):
    (tmp_path / "capacitors_mod.lib").write_text(".model cmim_core C (CJSW=1e-17 TC1=0 TC2=0 TNOM=27)\n")
    (tmp_path / "cornerCAP.lib").write_text(".lib cap_wcs\n.param cap_carea = 1.1*1.5E-15\n.endl\n"
                                            ".lib cap_bcs\n.param cap_carea = 0.9*1.5E-15*\n.endl\n")
    assert extracted.cmim_model(str(tmp_path), "cap_wcs")["carea"] == pytest.approx(1.65e-15)
    with pytest.raises(extracted.ExtractedError, match="product"):
        extracted.cmim_model(str(tmp_path), "cap_bcs")
