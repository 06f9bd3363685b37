"""The sampled-charge bench (sar/benches/sampled_charge.py): its reader, its
worsts in both orders, the sweep's ends, the drivers' final state against
the switchback conversion, and the kept run of the comparator's static input
pair on the plates (finding Q1), with the hand check of the charge that the
fully steered pair moves."""

import math
import os
import re

import pytest

from conftest import ROOT
from sar import switchback
from sar.benches import conv, linearity
from sar.benches import sampled_charge as sc

CASE = os.path.join(ROOT, "tests", "cases", "sampled_charge_tt_static_pair.txt")
LSB = 2 * 1.2 / 1024


def ideal():
    c = 4e-15
    w = [c * 2 ** k for k in range(9)]
    return w, list(w), 512 * c, 512 * c


def log_lines(n, res=None, inj=None, skip=None, tinj=120.8e-9, sample=1e-5, sample_b=1.2):
    res = res or [0.0] * n
    inj = inj or [0.0] * n
    out = []
    for k in range(1, n + 1):
        for name, v in (("pre", 0.0), ("inj", inj[k - 1]), ("res", res[k - 1]), ("tinj", tinj),
                        ("sample", sample), ("sample_b", sample_b)):
            label = f"{name}_{k}_{'ns' if name == 'tinj' else 'v'}"
            if label != skip:
                out.append(f"{label} = {v!r}")
    return "\n".join(out) + "\n"


def run_of(codes, departures_lsb, injections_lsb=None):
    """Measured figures for codes whose residues depart from the model's by
    the given LSB, on ideal weights."""
    wp, wn, cxp, cxn = ideal()
    centres = switchback.code_centres(wp, wn, cxp, cxn, 1.2, codes)
    vin = [centres[c] for c in codes]
    res = [switchback.residue_v(v, c, wp, wn, cxp, cxn, 1.2) + d * LSB
           for v, c, d in zip(vin, codes, departures_lsb)]
    inj = [x * LSB for x in (injections_lsb or [0.0] * len(codes))]
    measured = sc.read_log(log_lines(len(codes), res, inj), len(codes))
    return sc.figures(codes, vin, measured, wp, wn, cxp, cxn, 1.2, 1.0)


def test_the_largest_departure_is_taken_in_both_orders():
    codes = [16, 256, 767, 1007]
    _, a = run_of(codes, [0.02, -0.3, 0.1, 0.05], [0.01, 0.2, -0.05, 0.0])
    _, b = run_of(codes, [0.02, 0.1, -0.3, 0.05], [0.01, -0.05, 0.2, 0.0])
    # the comparator's part is the departure less the switches' step
    assert a["sampled_charge_lsb"] == pytest.approx(0.5) == b["sampled_charge_lsb"]
    assert a["switch_injection_lsb"] == pytest.approx(0.2) == b["switch_injection_lsb"]
    assert a["departure_lsb"] == pytest.approx(0.3) == b["departure_lsb"]


def test_a_departure_just_past_the_limit_reads_past_it():
    _, w = run_of([16, 512, 1007], [0.0, 0.1001, 0.0])
    assert w["sampled_charge_lsb"] > 0.1
    _, w = run_of([16, 512, 1007], [0.0, 0.0999, 0.0])
    assert w["sampled_charge_lsb"] < 0.1


@pytest.mark.parametrize("codes, ok", [([32, 991], True), ([33, 1007], False), ([16, 990], False),
                                       ([16, 1007], True)])
def test_a_sweep_must_reach_both_ends_of_the_range(codes, ok):
    if ok:
        sc.check_sweep(codes)
    else:
        with pytest.raises(sc.SampledChargeError, match="must reach"):
            sc.check_sweep(codes)
    assert min(sc.CODES) <= sc.END_CODES and max(sc.CODES) >= 1023 - sc.END_CODES
    assert len(sc.CODES) >= 17


@pytest.mark.parametrize("skip", ["res_2_v", "inj_1_v", "tinj_3_ns", "sample_b_2_v"])
def test_a_missing_figure_fails(skip):
    with pytest.raises(sc.SampledChargeError, match="printed no"):
        sc.read_log(log_lines(3, skip=skip), 3)


def test_a_garbled_or_repeated_figure_fails():
    with pytest.raises(sc.SampledChargeError, match="not a number"):
        sc.read_log(log_lines(2).replace("res_2_v = 0.0", "res_2_v = nan"), 2)
    with pytest.raises(sc.SampledChargeError, match="not a number"):
        sc.read_log(log_lines(2).replace("res_2_v = 0.0", "res_2_v = 0.0.1"), 2)
    with pytest.raises(sc.SampledChargeError, match="twice"):
        sc.read_log(log_lines(2) + "res_1_v = 0.0\n", 2)
    with pytest.raises(sc.SampledChargeError, match="printed no"):
        sc.read_log("", 2)


def test_the_split_fails_where_the_sampling_switches_are_not_open():
    ok = sc.read_log(log_lines(2), 2)
    sc.check_switches_open(ok, 1.2)
    for bad in (dict(sample=0.121), dict(sample_b=1.079)):
        with pytest.raises(sc.SampledChargeError, match="not open yet"):
            sc.check_switches_open(sc.read_log(log_lines(2, **bad), 2), 1.2)


def test_unequal_numbers_of_codes_and_figures_fail():
    wp, wn, cxp, cxn = ideal()
    measured = sc.read_log(log_lines(2), 2)
    with pytest.raises(sc.SampledChargeError, match="unequal"):
        sc.figures([16, 512, 1007], [0.0, 0.0, 0.0], measured, wp, wn, cxp, cxn, 1.2, 1.0)


@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan"), None])
def test_a_garbled_capacitance_fails_the_residue_scale(bad):
    with pytest.raises(conv.ConvError, match="not a capacitance"):
        conv.residue_scale(2e-12, 2e-12, bad, 2e-12)
    assert conv.residue_scale(2e-12, 2e-12, 2.1e-12, 2.1e-12) == pytest.approx(1.05)


@pytest.mark.parametrize("code", [0, 16, 256, 511, 512, 767, 1007, 1023])
def test_the_drivers_final_state_is_the_codes_own_conversion(code):
    """Every driver input's final level against the switchback order by hand:
    D1 = 1 returns dp9 to vrefn (high); decision k (2 .. 9) pulls dn(10-k)
    low for D = 1 and dp(10-k) for D = 0; nothing else moves."""
    d = [(code >> (10 - k)) & 1 for k in range(1, 11)]
    want = {f"d{s}{k}": (0 if k == 9 else 1) for s in "pn" for k in range(1, 10)}
    want["dp9" if d[0] else "dn9"] = 1
    for k in range(2, 10):
        want[(f"dn{10 - k}" if d[k - 1] else f"dp{10 - k}")] = 0
    assert sc.driver_state(code) == want
    # and the model's residue at the code's centre is half an LSB from zero
    wp, wn, cxp, cxn = ideal()
    v = switchback.code_centres(wp, wn, cxp, cxn, 1.2, [code])[code]
    r = switchback.residue_v(v, code, wp, wn, cxp, cxn, 1.2) / LSB
    if 0 < code < 1023:
        assert abs(r) == pytest.approx(0.5, abs=1e-9)
        assert (r > 0) == bool(code & 1)


def test_a_code_out_of_range_fails():
    with pytest.raises(switchback.SwitchbackError):
        sc.driver_state(1024)


def kept_case():
    text = open(CASE).read()
    wp, wn, cxp, cxn = linearity.figures_of(text, list(range(1, 10)))
    cx_conv = [float(re.search(rf"^cx_conv_{s}_ff = (\S+)", text, re.M).group(1)) * 1e-15 for s in "pn"]
    centres = switchback.code_centres(wp, wn, cxp, cxn, 1.2, sc.CODES)
    measured = sc.read_log(text, len(sc.CODES))
    sc.check_switches_open(measured, 1.2)
    scale = conv.residue_scale(cxp, cxn, *cx_conv)
    return sc.figures(sc.CODES, [centres[c] for c in sc.CODES], measured, wp, wn, cxp, cxn, 1.2, scale), cxp


def test_the_static_input_pair_on_the_plates_reads_above_one_lsb():
    """The kept run of the comparator's static pair sampling with the plates
    (finding Q1): its departure must read well above the limit, and about
    2 LSB at code 256 (0.6 V of differential), the review's 1.96 LSB."""
    (rows, worst), _ = kept_case()
    assert worst["sampled_charge_lsb"] > 1.0
    at = {r["code"]: r for r in rows}
    assert 1.5 < at[256]["charge_lsb"] < 2.5 and -2.5 < at[767]["charge_lsb"] < -1.5


def test_the_charge_a_fully_steered_pair_moves_against_the_hand_value():
    """Beyond full steering the pair's part of the departure is a line in the
    input (finding Q1; doc/sar_core.md): its intercept Q_s is the charge
    that full steering moves, q_p - q_n with one side on and the other off.
    By hand, from the operating-point bench at tt and 0.6 V common mode
    (opoint): four devices a side, each with C_gs = 7.49 fF and
    V_ov = 2 I_d / g_m = 2 x 6.913 uA / 139.74 uS = 98.9 mV at the balanced
    point. Its channel charge, C_gs V_ov, becomes sqrt(2) of it at twice the
    current on the on side and goes on the off side: 4 sqrt(2) C_gs V_ov.
    Its drain moves too, through the gate-drain overlap (3.98 fF): from the
    balanced 174 mV to twice that on the on side (the triode load taken as a
    resistor) and to 0 V on the off side: 4 C_gdol x 2 x 174 mV. A PMOS
    gate's charge is the inversion charge's opposite, so both parts have
    the sign of the measured intercept. Held to a factor of 2."""
    (rows, _), cxp = kept_case()
    steered = [r for r in rows if r["code"] <= 192]          # d below -0.7 V: fully steered
    xs = [r["vin_v"] for r in steered]
    ys = [r["charge_lsb"] * LSB * cxp for r in steered]       # q_p - q_n (C): C_X times the differential
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    q_s = -(my - slope * mx)
    channel = 4 * math.sqrt(2) * 7.49e-15 * (2 * 6.913e-6 / 139.74e-6)
    miller = 4 * 3.98e-15 * 2 * 0.174
    print(f"steered charge {q_s * 1e15:.2f} fC; hand {channel * 1e15:.2f} + {miller * 1e15:.2f} fC")
    assert 0.5 < q_s / (channel + miller) < 2.0
    # without the drains' part the hand value would miss by more than 2
    assert q_s / channel > 2.0


@pytest.fixture(scope="module")
def core_runs():
    """The bench on the core's schematic at the four corners, two at once
    (signoff sim, its own run folder under build/)."""
    import subprocess
    from sar import figures
    subprocess.run(["klayout", "-zz", "-r", os.path.join("scripts", "build.py")], cwd=ROOT, check=True,
                   capture_output=True)
    out = os.path.join("build", "test_sampled_charge")
    done = subprocess.run(["signoff", "sim", os.path.join("signoff", "sar_core.toml"), "sampled_charge",
                           "--schematic", "--corner", "tt,ss_cold,ss_hot,ff_hot", "-j", "2", "--out", out],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-2000:]
    return {c: figures.read_figures(os.path.join(ROOT, out, "spec", "sampled_charge", c, "command.log"))
            for c in ("tt", "ss_cold", "ss_hot", "ff_hot")}


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_hot"])
def test_the_core_holds_its_sampled_charge_to_a_line(core_runs, corner):
    """The core as it is: the comparator's part at most 0.1 LSB and the
    sampling switches' part at most 0.15 LSB (architecture section 3.2)."""
    f = core_runs[corner]
    print(f"{corner}: sampled_charge_lsb {f['sampled_charge_lsb']:.4f}, "
          f"switch_injection_lsb {f['switch_injection_lsb']:.4f}, departure_lsb {f['departure_lsb']:.4f}")
    assert f["sampled_charge_lsb"] <= 0.1
    assert f["switch_injection_lsb"] <= 0.15


def test_the_deck_reads_each_window_after_its_own_clk_fall():
    """The switches' part is read at hold_b's first rise after the window's
    own Clk fall (not by counting rises from the start, which a glitch at
    the start would shift), and the warm-up window is not read."""
    codes = [16, 512, 1007]
    text = sc.deck("h.spice", "n.spice", "cells.spice", ["vip", "vin", "sample", "sample_b", "hold", "hold_b",
                   "clkc"] + [f"d{s}{k}" for s in "pn" for k in range(1, 10)] +
                   ["outp", "outn", "valid", "ibias", "vrefp", "vrefn", "VDD", "VSS"], 1.2, [0.0, 0.0, 0.0], codes)
    for k in range(1, 4):
        assert f"meas tran tiso{k} when v(hold_b)=0.12 rise=1 td={sc.fall_ns(k)!r}n" in text
    assert "tiso4" not in text and " uic" in text


def test_the_command_without_signoffs_environment_fails():
    import subprocess
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run(["python3", "-m", "sar.benches.sampled_charge", "sar_core"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "not set" in done.stderr
