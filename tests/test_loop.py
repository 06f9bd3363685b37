"""The loop command bench (sar/benches/loop.py): an ideal 10-bit loop against
the ideal quantiser's 61.96 dB (architecture section 5.2); a known added
noise against the closed form; an input at 1.01 x full scale, which must
fail; the spectrum's reader and the limits reader on written, missing and
garbled input; the kT/C figure against a hand value. The comparator noise it
measures inside the core's netlist (sar/benches/comparator_noise.py): the
probes' names chosen from written netlists, hierarchical and flat, and a
netlist that holds neither, both or too few, which must fail; the deck made
from noise.sp; its figures' reader. The hand value of the full scale
(sar/benches/full_scale.py) on written netlists. On the kit's models, at tt
on the extracted core: the comparator noise the loop measures against the
noise bench's own figure for the lone extracted comparator (within 3 %: the
same devices and wiring), and the loop's full scale against the hand value
from the capacitors of the extracted netlist the loop ran on (within 1 %)."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from sar import figures, switchback
from sar.benches import comparator_noise as cn
from sar.benches import full_scale, loop

UNIT_F = 4.8e-15
W10 = [UNIT_F * 2 ** (k - 1) for k in range(1, 10)]
CX10 = 512 * UNIT_F                                  # 511 units and Cs
LSB10 = 2 * 1.2 / 1024


def ideal(**kw):
    args = dict(temp_c=27.0, comparator_noise_v=0.0, input_noise_v=0.0)
    args.update(kw)
    return loop.run(W10, W10, CX10, CX10, 1.2, **args)


def closed_form_db(amplitude, sigma, lsb=LSB10):
    """SNDR of a sine of this peak over quantisation and white noise sigma."""
    return 10 * math.log10(amplitude ** 2 / 2 / (lsb ** 2 / 12 + sigma ** 2))


def test_ideal_10_bit_loop_reads_the_ideal_quantiser():
    got = ideal(dbfs=0.0)
    assert got["full_scale_v"] == pytest.approx(1.2, rel=1e-12)
    assert got["sndr_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.3)
    assert got["enob"] == pytest.approx(10.0, abs=0.05)


def test_minus_half_dbfs_loses_half_a_db():
    assert ideal()["sndr_db"] == pytest.approx(61.96 - 0.5, abs=0.3)


@pytest.mark.parametrize("where", ["input", "comparator"])
def test_known_noise_against_the_closed_form(where):
    sigma = 1.0e-3
    got = ideal(**{"input_noise_v" if where == "input" else "comparator_noise_v": sigma})
    assert got["sndr_db"] == pytest.approx(closed_form_db(got["amplitude_v"], sigma), abs=0.3)
    # twice the noise reads about 3.6 dB less here: a factor of 2 is seen
    assert abs(got["sndr_db"] - closed_form_db(got["amplitude_v"], 2 * sigma)) > 2.0


def test_an_input_beyond_full_scale_fails():
    with pytest.raises(loop.LoopError, match="beyond the range"):
        ideal(dbfs=20 * math.log10(1.01))
    ideal(dbfs=0.0)                                  # exactly at full scale: converted


def test_kt_noise_beyond_full_scale_fails():
    with pytest.raises(loop.LoopError, match="beyond full scale"):
        ideal(dbfs=0.0, input_noise_v=1e-3)


def test_full_scale_is_the_nearer_end_in_both_orders():
    assert loop.full_scale(-1.1, 1.2) == 1.1
    assert loop.full_scale(-1.2, 1.1) == 1.1
    with pytest.raises(loop.LoopError, match="does not hold zero"):
        loop.full_scale(0.1, 1.2)


def test_the_range_shrinks_with_top_plate_parasitic():
    lo, hi = loop.input_range(W10, W10, CX10 * 1.035, CX10 * 1.035, 1.2)
    assert hi == pytest.approx(1.2 / 1.035, rel=1e-9)
    assert lo == pytest.approx(-1.2 / 1.035, rel=1e-9)


def test_ktc_against_a_hand_value():
    # k 300 K (1/1 pF + 1/1 pF) = 8.28e-9 V^2: 91.0 uV
    assert loop.ktc_noise_v(1e-12, 1e-12, 300 - 273.15) == pytest.approx(91.0e-6, rel=2e-3)
    with pytest.raises(loop.LoopError):
        loop.ktc_noise_v(0.0, 1e-12, 27)
    with pytest.raises(loop.LoopError):
        loop.ktc_noise_v(1e-12, 1e-12, -300)


def test_cycles_must_be_prime():
    with pytest.raises(loop.LoopError, match="prime"):
        loop.sine(1.0, cycles=1023)
    with pytest.raises(loop.LoopError, match="prime"):
        loop.sine(1.0, cycles=2053)                  # prime, above half the points


def _tones(*bins_amps, points=4096, scale=1e6):
    n = np.arange(points)
    x = sum(a * np.sin(2 * np.pi * b * n / points) for b, a in bins_amps)
    return np.round(scale * x)


@pytest.mark.parametrize("a3, a5", [(1e-2, 1e-3), (1e-3, 1e-2)])
def test_sfdr_takes_the_larger_spur_in_both_orders(a3, a5):
    got = loop.spectrum(_tones((101, 1.0), (303, a3), (505, a5)), 101)
    assert got["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert got["sndr_db"] == pytest.approx(-10 * math.log10(a3 ** 2 + a5 ** 2), abs=0.01)


@pytest.mark.parametrize("codes, cycles, says", [
    (np.zeros(4095), 101, "power of two"),
    (np.full(4096, 0.5), 101, "whole number"),
    (np.array([1.0] * 4095 + [float("nan")]), 101, "whole number"),
    (np.zeros(4096), 2048, "outside"),
    (np.zeros(4096), 101, "no power"),
])
def test_a_garbled_record_fails(codes, cycles, says):
    with pytest.raises(loop.LoopError, match=says):
        loop.spectrum(codes, cycles)


def test_comparator_noise_flips_a_close_decision():
    assert switchback.convert(1e-4, W10, W10, CX10, CX10) == 512
    assert switchback.convert(1e-4, W10, W10, CX10, CX10, noise=[-2e-4] + [0.0] * 9) == 511
    with pytest.raises(switchback.SwitchbackError, match="one a comparison"):
        switchback.convert(1e-4, W10, W10, CX10, CX10, noise=[0.0] * 9)
    with pytest.raises(switchback.SwitchbackError, match="not a finite number"):
        switchback.convert(1e-4, W10, W10, CX10, CX10, noise=[float("nan")] + [0.0] * 9)


def test_the_specification_noise_is_read_from_the_limits(tmp_path):
    assert loop.specified_noise_v() == pytest.approx(0.6e-3)
    with pytest.raises(loop.LoopError, match="no such limits file"):
        loop.specified_noise_v(str(tmp_path / "none.toml"))
    bad = tmp_path / "bad.toml"
    bad.write_text("[[spec]\nname = 'noise'\n")
    with pytest.raises(loop.LoopError):
        loop.specified_noise_v(str(bad))
    volts = tmp_path / "volts.toml"
    volts.write_text("[[spec]]\nname = 'noise'\nmax = 0.0006\nunit = 'V'\n")
    with pytest.raises(loop.LoopError, match="no max in mV"):
        loop.specified_noise_v(str(volts))
    none = tmp_path / "none_row.toml"
    none.write_text("[[spec]]\nname = 'offset'\nmax = 12\nunit = 'mV'\n")
    with pytest.raises(loop.LoopError, match="0 rows named noise"):
        loop.specified_noise_v(str(none))


def test_the_command_fails_without_its_environment(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "sar.benches.loop", "cdac10"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "not set" in done.stderr
    env.update(SIGNOFF_TEMP="27", SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2",
               SIGNOFF_HEADER=str(tmp_path / "h.spice"), SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    done = subprocess.run([sys.executable, "-m", "sar.benches.loop", "cdac10"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "no such netlist" in done.stderr


# the comparator noise inside the core's netlist

CORE_PORTS = "vip vin sample sample_b hold hold_b clkc " + " ".join(f"d{s}{k}" for s in "pn" for k in range(1, 3)) + \
    " outp outn valid ibias vrefp vrefn VDD VSS"
HIER = f"""* a hierarchical core written for the test
.subckt comparator inp inn clk outp outn valid ibias VDD VSS
XIN on op inp inn t0 VDD pair
XLN la lb p q clk clkb outp outn VSS latch
.ends
.subckt core {CORE_PORTS}
Xisp xp gp hold_b hold VDD VSS sw
Xisn xn gn hold_b hold VDD VSS sw
Xcmp gp gn clkc outp outn valid ibias VDD VSS comparator
.ends
"""
FLAT = f"""* a flat core written for the test
.subckt core {CORE_PORTS}
X0 PREFIX_on gp PREFIX_t0 VDD sg13_lv_pmos w=10u l=0.25u
X1 PREFIX_op gn PREFIX_t0 VDD sg13_lv_pmos w=10u l=0.25u
X2 PREFIX_la PREFIX_lb VSS VSS sg13_lv_nmos w=2u l=0.13u
C0 xp gp 1f
.ends
"""


def _netlist(tmp_path, text, name="n.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_probes_of_a_hierarchical_core_are_its_instance_paths(tmp_path):
    names = cn.probe_names(_netlist(tmp_path, HIER), "core")
    assert names == {"gp": "xdut.gp", "gn": "xdut.gn", "on": "xdut.xcmp.on", "op": "xdut.xcmp.op",
                     "la": "xdut.xcmp.la", "lb": "xdut.xcmp.lb"}


@pytest.mark.parametrize("prefix", ["xcmp", "cmp", "Xcmp"])
def test_probes_of_a_flat_core_are_its_flat_names(tmp_path, prefix):
    names = cn.probe_names(_netlist(tmp_path, FLAT.replace("PREFIX", prefix)), "core")
    assert names["on"] == f"xdut.{prefix.lower()}_on" and names["lb"] == f"xdut.{prefix.lower()}_lb"
    assert names["gp"] == "xdut.gp"


@pytest.mark.parametrize("text, says", [
    (FLAT.replace("PREFIX_la", "PREFIX_lx").replace("PREFIX", "xcmp"), "missing: xcmp_la$"),            # one flat net missing
    (FLAT.replace("PREFIX", "cmpx"), "missing: xcmp_on, xcmp_op, xcmp_la, xcmp_lb"),
    (FLAT.replace("PREFIX", "xcmp") + FLAT.replace("PREFIX", "cmp").replace(".subckt core", ".subckt core2"),
     None),                                                                 # another cell's nets do not count
    (FLAT.replace("PREFIX", "xcmp").replace("C0 xp gp 1f", "C0 cmp_on cmp_op 1f\nC1 cmp_la cmp_lb 1f"), "both"),
    (FLAT.replace("PREFIX", "xcmp").replace(" gp ", " gx "), "no net gp"),
    (HIER.replace("XLN la lb", "XLN la lx"), "comparator has no net lb"),
    (HIER.replace("Xcmp gp gn", "Xcmp2 gp gn clkc outp outn valid ibias VDD VSS comparator\nXcmp gp gn"),
     "2 instances"),
    (HIER.replace(".subckt comparator", ".subckt comparator_other"), "does not define"),
])
def test_a_netlist_without_clear_probes_fails(tmp_path, text, says):
    path = _netlist(tmp_path, text)
    if says is None:
        assert cn.probe_names(path, "core")["on"] == "xdut.xcmp_on"
        return
    with pytest.raises(cn.NoiseError, match=says):
        cn.probe_names(path, "core")


def test_probes_of_a_missing_netlist_or_cell_fail(tmp_path):
    with pytest.raises(cn.NoiseError, match="no such netlist"):
        cn.probe_names(str(tmp_path / "none.spice"), "core")
    with pytest.raises(cn.NoiseError, match="no subcircuit nokit_core"):
        cn.probe_names(_netlist(tmp_path, HIER), "nokit_core")


def test_the_noise_deck_is_noise_sp_on_the_core(tmp_path):
    text = open(cn.NOISE_DECK).read()
    ports = CORE_PORTS.split()
    names = cn.probe_names(_netlist(tmp_path, FLAT.replace("PREFIX", "cmp")), "core")
    deck = cn.core_noise_deck(text, "h.spice", "n.spice", "core", ports, names, 1.2)
    assert cn.LONE_INSTANCE not in deck and "{vdd}" not in deck
    assert not re.search(r"(?<![\w.])xdut\.(on|op|la|lb)\b", deck)
    assert "noise v(xdut.cmp_op, xdut.cmp_on) vd dec 10 1k 10g" in deck
    assert "rfla xdut.cmp_la las 1e12" in deck
    assert "vjp xdut.gp inp 0" in deck and "vjn xdut.gn inn 0" in deck
    inst = [line for line in deck.splitlines() if line.startswith("xdut ")]
    assert inst == ["xdut vhalf vhalf vss vdd vss vdd clk vdd vdd vdd vdd outp outn valid ibias vdd vss vdd vss core"]
    # the figures noise.sp prints, and its method, are all still there
    for line in text.splitlines()[1:]:
        if line.startswith("echo") or line.strip().startswith("noise "):
            assert re.sub(r"xdut\.(on|op)", lambda m: names[m.group(1)], line) in deck, line


def test_a_noise_deck_that_changed_or_a_core_with_other_ports_fails(tmp_path):
    text = open(cn.NOISE_DECK).read()
    ports = CORE_PORTS.split()
    names = cn.probe_names(_netlist(tmp_path, HIER), "core")
    with pytest.raises(cn.NoiseError, match="no longer holds"):
        cn.core_noise_deck(text.replace(cn.LONE_INSTANCE, "xdut inp inn clk outp outn valid ibias vdd vss cmp2"),
                           "h", "n", "core", ports, names, 1.2)
    with pytest.raises(cn.NoiseError, match="no longer probes xdut.la"):
        cn.core_noise_deck(text.replace("xdut.la", "xdut.lx"), "h", "n", "core", ports, names, 1.2)
    with pytest.raises(cn.NoiseError, match="which the bench does not hold"):
        cn.core_noise_deck(text, "h", "n", "core", ports + ["spare"], names, 1.2)
    with pytest.raises(cn.NoiseError, match="no port hold_b"):
        cn.core_noise_deck(text, "h", "n", "core", [p for p in ports if p != "hold_b"], names, 1.2)


NOISE_LOG = "gain_0p3 = 3.9\nnoise_mv = 0.354\nnoise_pre_mv = 0.29\nnoise_latch_mv = 0.75\ngain = 3.74\n"


def test_the_noise_figures_are_read_and_a_missing_twice_or_garbled_one_fails():
    got = cn.figures_of(NOISE_LOG)
    assert got["noise_mv"] == 0.354 and got["gain_0p3"] == 3.9
    with pytest.raises(cn.NoiseError, match="no noise_latch_mv"):
        cn.figures_of(NOISE_LOG.replace("noise_latch_mv = 0.75\n", ""))
    with pytest.raises(cn.NoiseError, match="twice"):
        cn.figures_of(NOISE_LOG + "gain = 3.7\n")
    with pytest.raises(cn.NoiseError, match="not a number"):
        cn.figures_of(NOISE_LOG.replace("noise_mv = 0.354", "noise_mv = 0.3S4"))
    with pytest.raises(cn.NoiseError, match="not above zero"):
        cn.figures_of(NOISE_LOG.replace("noise_mv = 0.354", "noise_mv = 0"))
    with pytest.raises(cn.NoiseError, match="not above zero"):
        cn.figures_of(NOISE_LOG.replace("noise_mv = 0.354", "noise_mv = nan"))


# the hand value of the full scale

SMALL = """* a two-bit core written for the test: 4 fF units, bit 1 one unit, bit 2 two
.subckt drv d1 d2 b1 b2 vrefp vrefn VDD VSS
X0 b1 d1 vrefn VSS sg13_lv_nmos w=1u l=0.13u
X1 vrefp d1 b1 VDD sg13_lv_pmos w=1u l=0.13u
X2 b2 d2 vrefn VSS sg13_lv_nmos w=1u l=0.13u
X3 vrefp d2 b2 VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt side x d1 d2 vrefp vrefn VDD VSS
Xd d1 d2 b1 b2 vrefp vrefn VDD VSS drv
XC0 x b1 cap_cmim w=2u l=2u m=1
XC1 x b2 cap_cmim w=2u l=2u m=1
XC2 x b2 cap_cmim w=2u l=2u m=1
XCS x VSS cap_cmim w=2u l=2u m=1
.ends
.subckt core PORTS
Xp xp dp1 dp2 vrefp vrefn VDD VSS side
Xn xn dn1 dn2 vrefp vrefn VDD VSS side
Cw xp VSS 0.4f
Cb xp xp_b 0.1f
.ends
""".replace("PORTS", CORE_PORTS)
MODEL = {"carea": 1.0e-15, "cjsw": 0.0, "tc1": 0.0, "tc2": 0.0, "tnom": 27.0}


def test_flatten_names_inner_nets_by_instance(tmp_path):
    ports, elements = full_scale.flatten(_netlist(tmp_path, SMALL), "core")
    lines = {" ".join(w[:3]) for w in elements}
    assert "xp/XC0 xp xp/b1" in lines and "xn/xd/X0 xn/b1 dn1" in lines


def test_hand_full_scale_of_a_written_core(tmp_path, monkeypatch):
    monkeypatch.setattr(full_scale.extracted, "cmim_model", lambda models_dir, section="cap_typ": MODEL)
    got = full_scale.hand_full_scale(_netlist(tmp_path, SMALL.replace("Cb xp xp_b 0.1f", "Cb xp xp/b2 0.1f")),
                                     "core", 1.2, "nokit")
    # p: units of 4 fF; bits 4 + 8.1 (with 0.1 fF to bit 2's plate), bit 1 4,
    # the plate 16 + 0.4 + 0.1; n: the same without the wiring
    assert got["c_bits_p_ff"] == pytest.approx(12.1, rel=1e-12) and got["c_1_p_ff"] == pytest.approx(4.0)
    assert got["full_scale_n_v"] == pytest.approx(1.2 * (12 + 4) / 16, rel=1e-12)
    assert got["c_top_p_ff"] == pytest.approx(16.5, rel=1e-12)
    assert got["full_scale_p_v"] == pytest.approx(1.2 * 16.1 / 16.5, rel=1e-12)
    assert got["full_scale_v"] == pytest.approx((got["full_scale_p_v"] + got["full_scale_n_v"]) / 2)


def test_hand_full_scale_of_a_missing_or_garbled_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(full_scale.extracted, "cmim_model", lambda models_dir, section="cap_typ": MODEL)
    with pytest.raises(full_scale.FullScaleError, match="no such netlist"):
        full_scale.hand_full_scale(str(tmp_path / "none.spice"), "core", 1.2, "nokit")
    with pytest.raises(full_scale.FullScaleError, match="no subcircuit nokit_core"):
        full_scale.hand_full_scale(_netlist(tmp_path, SMALL), "nokit_core", 1.2, "nokit")
    with pytest.raises(full_scale.FullScaleError, match="gives 6 nets to side"):
        full_scale.hand_full_scale(_netlist(tmp_path, SMALL.replace("Xn xn dn1", "Xn dn1")), "core", 1.2, "nokit")
    # bit 2's input drives no MOS: the nets it steps cannot be found
    with pytest.raises(full_scale.FullScaleError, match="no MOS has its gate on dp2"):
        full_scale.hand_full_scale(_netlist(tmp_path, SMALL.replace("Xp xp dp1 dp2", "Xp xp dp1 dpx")),
                                   "core", 1.2, "nokit")
    # a bit with no unit on the top plate
    with pytest.raises(full_scale.FullScaleError, match="no cap_cmim between"):
        full_scale.hand_full_scale(_netlist(tmp_path, SMALL.replace("XC0 x b1", "XC0 VSS b1")), "core", 1.2, "nokit")


# on the kit's models, at tt on the extracted core

@pytest.fixture(scope="module")
def loop_tt():
    run = figures.sim("loop", "tt", log_name="command.log")[0]
    base = os.path.join(ROOT, "build", "signoff", "sar_core.sim.loop", "spec", "loop", "tt")
    return run, os.path.join(base, "cells.spice")


def test_comparator_noise_in_the_core_matches_the_noise_bench(loop_tt):
    run, _ = loop_tt
    lone = figures.sim("noise", "tt")[0]
    assert run["comparator_noise_mv"] == pytest.approx(lone["noise_mv"], rel=0.03), (run, lone)
    assert run["comparator_gain"] == pytest.approx(lone["gain"], rel=0.03)


def test_full_scale_against_the_netlists_capacitors(loop_tt):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the kit's cmim model cannot be read")
    run, netlist = loop_tt
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    hand = full_scale.hand_full_scale(netlist, "sar_core", 1.2, models, 27.0)
    assert run["full_scale_v"] == pytest.approx(hand["full_scale_v"], rel=0.01), (run["full_scale_v"], hand)
