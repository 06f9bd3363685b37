"""The conv bench (sar/benches/conv.py): the code centres against a hand
value for ideal weights, its reading of the waveforms on written ones (the
code, ten Valid rises, done, the bit cycles from the Clk fall, the longest in
both orders, energy windows), the inputs that must fail (a missing or garbled
waveform file, a run that stops early, a conversion with nine Valid rises or
no done, ngspice's meas disagreeing), its deck's sources, and the energy of
a tt run against C Vref^2 and the static current by hand."""

import math
import os

import pytest

from conftest import ROOT
from sar import figures, switchback
from sar.benches import conv
from sar.studies import switching_energy as se

VDD = 1.2
LSB = 2 * 1.2 / 1024


def ideal(n=10):
    """Ideal weights (F): bit k 2^(k-1) units of 1 fF, C_X 2^(n-1) units."""
    w = [2 ** (k - 1) * 1e-15 for k in range(1, n)]
    return w, list(w), 2 ** (n - 1) * 1e-15, 2 ** (n - 1) * 1e-15


# the code centres

def test_centre_of_code_512_with_ideal_weights_is_half_an_lsb_up():
    # by hand: with ideal weights T(m) = (m - 512) LSB, LSB = 2 Vref / 1024;
    # code 512 lies between T(512) = 0 and T(513) = 1 LSB, centre 0.5 LSB = 1.171875 mV
    c = switchback.code_centres(*ideal(), 1.2, [512, 511, 0, 1023, 256, 767])
    assert c[512] == pytest.approx(0.5 * LSB, abs=1e-12)
    assert c[512] == pytest.approx(1.171875e-3, abs=1e-12)
    assert c[511] == pytest.approx(-0.5 * LSB, abs=1e-12)
    assert c[256] == pytest.approx((256 - 511.5) * LSB, abs=1e-12)
    assert c[767] == pytest.approx((767 - 511.5) * LSB, abs=1e-12)
    assert c[0] == pytest.approx(-511.5 * LSB, abs=1e-12)
    assert c[1023] == pytest.approx(511.5 * LSB, abs=1e-12)


def test_centres_follow_a_gain_error():
    # C_X 3.5 % larger than the ideal: every shift is 3.5 % smaller, so code
    # 767's centre moves toward the middle by 3.5 % of its distance (finding O2: about 9 LSB)
    wp, wn, cx, _ = ideal()
    c = switchback.code_centres(wp, wn, cx * 1.035, cx * 1.035, 1.2, [767])
    assert c[767] == pytest.approx((767 - 511.5) * LSB / 1.035, rel=1e-9)
    assert (767 - 511.5) - c[767] / LSB == pytest.approx(8.6, abs=0.1)


@pytest.mark.parametrize("bad", [
    lambda w: w.__setitem__(3, float("nan")),
    lambda w: w.__setitem__(0, -1e-15),
    lambda w: w.__setitem__(8, "4.4f"),
    lambda w: w.pop(),
])
def test_garbled_or_missing_weights_fail(bad):
    wp, wn, cxp, cxn = ideal()
    bad(wp)
    with pytest.raises(switchback.SwitchbackError):
        switchback.code_centres(wp, wn, cxp, cxn, 1.2, [512])


def test_a_code_out_of_range_fails():
    with pytest.raises(switchback.SwitchbackError, match="1024"):
        switchback.code_centres(*ideal(), 1.2, [1024])


def test_printed_weights_that_are_missing_or_garbled_fail():
    from sar.benches import linearity
    log = "\n".join(f"w_{s}_{k}_ff = {2 ** (k - 1)}" for s in "pn" for k in range(1, 10)) + "\ncx_p_ff = 512\n"
    with pytest.raises(linearity.LinearityError, match="cx_n_ff"):
        linearity.figures_of(log, list(range(1, 10)))
    with pytest.raises(linearity.LinearityError, match="not a number"):
        linearity.figures_of(log + "cx_n_ff = 5x12\n", list(range(1, 10)))


# written waveforms

def waves_of(conversions, period=conv.CLK_PERIOD_NS * 1e-9, vdd=VDD, dt=0.05e-9, charges=None, extra_clkc=0):
    """Waveforms of len(conversions) conversions on the bench's Clk (low
    for the warm-up half first): each a (code, bitcycles_s, valids, done)
    with Valid pulses evenly spread so that the last rises bitcycles after
    the Clk fall; a last sampling half and a last fall. charges: (qa, qr,
    ql) slopes in fC per ns (falling)."""
    n = len(conversions)
    half = period / 2
    stop = conv.stop_ns(n) * 1e-9
    times = [k * dt for k in range(int(stop / dt) + 1)]
    w = {name: [] for name in ["time"] + conv.WAVES}
    slopes = charges or (1.0, 0.1, 0.2)
    for t in times:
        since_warmup = t - half
        i = int(since_warmup // period) if since_warmup >= 0 else n
        phase = since_warmup - i * period if since_warmup >= 0 else half
        clk = vdd if since_warmup >= 0 and phase < half else 0.0
        w["time"].append(t)
        w["clk"].append(clk)
        w["sample"].append(clk)
        valid = 0.0
        done = 0.0
        code = 0
        if phase >= half and i < n:
            c, tb, nv, dn = conversions[i]
            since = phase - half
            for j in range(1, nv + 1):
                rise = tb * j / nv
                if rise <= since < rise + 0.3e-9:
                    valid = vdd
            if dn and since > tb + 0.5e-9:
                done = vdd
            code = c
        w["valid"].append(valid)
        w["done"].append(done)
        clkc = 0.0
        if phase >= half and i < n:
            c, tb, nv, dn = conversions[i]
            since = phase - half
            for j in range(1, nv + 1 + extra_clkc):
                start = tb * (j - 1) / nv + 0.1e-9
                if start <= since < start + tb / nv * 0.5:
                    clkc = vdd
        w["clkc"].append(clkc)
        for b, name in enumerate(conv.CODE_BITS):
            w[name].append(vdd if (code >> (9 - b)) & 1 else 0.0)
        for q, s in zip(("qa", "qr", "ql"), slopes):
            w[q].append(-s * t * 1e9)
        w["xdut.xp"].append(0.6)
        w["xdut.xn"].append(0.6)
    return w


def write_waves(path, w):
    names = ["time"] + conv.WAVES
    with open(path, "w") as f:
        f.write(" ".join(["time"] + [f"v({n})" for n in conv.WAVES]) + "\n")
        for k in range(len(w["time"])):
            f.write(" ".join(repr(w[n][k]) for n in names) + "\n")


def test_codes_bitcycles_and_energy_from_written_waveforms(tmp_path):
    w = waves_of([(510, 60e-9, 10, True), (511, 70e-9, 10, True)])
    path = tmp_path / "conv.txt"
    write_waves(path, w)
    got = conv.conversions(conv.read_waves(str(path), conv.stop_ns(2)), (510, 511), VDD, VDD)
    assert [r["code"] for r in got] == [510, 511]
    assert [r["valids"] for r in got] == [10, 10]
    assert got[0]["bitcycles_ns"] == pytest.approx(60.0, abs=0.06)
    assert got[1]["bitcycles_ns"] == pytest.approx(70.0, abs=0.06)
    # one Clk period of 240 ns at slopes of 1, 0.1 and 0.2 fC/ns: 240, 24 and 48 fC
    assert conv.CLK_PERIOD_NS == 240
    assert got[0]["energy_ref_pj"] == pytest.approx(1.2 * 24 * 1e-3, rel=1e-3)
    assert got[0]["energy_logic_pj"] == pytest.approx(1.2 * 48 * 1e-3, rel=1e-3)
    assert got[0]["energy_pj"] == pytest.approx(1.2 * 240 * 1e-3 + 1.2 * 24 * 1e-3, rel=1e-3)


def test_the_longest_bitcycles_in_both_orders(tmp_path):
    for order in ([(510, 60e-9, 10, True), (511, 90e-9, 10, True)],
                  [(510, 90e-9, 10, True), (511, 60e-9, 10, True)]):
        got = conv.conversions(waves_of(order), (510, 511), VDD, VDD)
        assert conv.longest(got) == pytest.approx(90.0, abs=0.06)


def test_bitcycles_just_past_the_limit_reads_past_it():
    got = conv.conversions(waves_of([(512, 100.1e-9, 10, True)]), (512,), VDD, VDD)
    assert got[0]["bitcycles_ns"] > 100
    got = conv.conversions(waves_of([(512, 99.9e-9, 10, True)]), (512,), VDD, VDD)
    assert got[0]["bitcycles_ns"] < 100


def test_nine_valid_rises_fail():
    with pytest.raises(conv.ConvError, match="9 Valid rises"):
        conv.conversions(waves_of([(512, 60e-9, 9, True)]), (512,), VDD, VDD)


def test_an_eleventh_clkc_rise_fails():
    with pytest.raises(conv.ConvError, match="clkc rises 11 times"):
        conv.conversions(waves_of([(512, 60e-9, 10, True)], extra_clkc=1), (512,), VDD, VDD)


def test_a_conversion_without_done_fails():
    with pytest.raises(conv.ConvError, match="done is low"):
        conv.conversions(waves_of([(512, 60e-9, 10, False)]), (512,), VDD, VDD)


def test_a_missing_clk_fall_fails():
    w = waves_of([(512, 60e-9, 10, True)])
    with pytest.raises(conv.ConvError, match="Clk falls 2 times in the run, not 3"):
        conv.conversions(w, (512, 513), VDD, VDD)


def test_a_core_that_draws_nothing_fails():
    with pytest.raises(conv.ConvError, match="not above zero"):
        conv.conversions(waves_of([(512, 60e-9, 10, True)], charges=(0.0, 0.0, 0.0)), (512,), VDD, VDD)


def test_a_run_that_stops_early_fails(tmp_path):
    w = waves_of([(510, 60e-9, 10, True), (511, 70e-9, 10, True)])
    keep = len(w["time"]) * 3 // 4
    w = {k: v[:keep] for k, v in w.items()}
    path = tmp_path / "conv.txt"
    write_waves(path, w)
    with pytest.raises(conv.ConvError, match="the run ends at"):
        conv.read_waves(str(path), conv.stop_ns(2))


def test_missing_or_garbled_waveform_files_fail(tmp_path):
    with pytest.raises(conv.ConvError, match="no such waveform file"):
        conv.read_waves(str(tmp_path / "none.txt"), 1.0)
    w = waves_of([(510, 60e-9, 10, True)])
    path = tmp_path / "conv.txt"
    write_waves(path, w)
    lines = path.read_text().splitlines()
    bad = tmp_path / "short.txt"
    bad.write_text("\n".join(lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:]) + "\n")
    with pytest.raises(conv.ConvError, match="columns, not"):
        conv.read_waves(str(bad), conv.stop_ns(1))
    bad.write_text("\n".join(lines[:5] + [lines[5].replace(" ", " nan1x ", 1)[:-8]] + lines[6:]) + "\n")
    with pytest.raises(conv.ConvError):
        conv.read_waves(str(bad), conv.stop_ns(1))
    bad.write_text(lines[0].replace("v(valid)", "v(nokit)") + "\n" + "\n".join(lines[1:]) + "\n")
    with pytest.raises(conv.ConvError, match="columns"):
        conv.read_waves(str(bad), conv.stop_ns(1))
    bad.write_text("")
    with pytest.raises(conv.ConvError, match="no waveforms"):
        conv.read_waves(str(bad), conv.stop_ns(1))


def test_meas_and_waveforms_must_agree():
    conv.agree([60.0, 70.0], [60.001, 69.999])
    with pytest.raises(conv.ConvError, match="conversion 2"):
        conv.agree([60.0, 70.0], [60.0, 70.01])
    with pytest.raises(conv.ConvError, match="conversion 1"):
        conv.agree([60.0], [float("nan")])


def test_meas_lines_missing_or_garbled_fail():
    assert conv.meas_of("meas_bitcycles_1_ns = 61.5\nmeas_bitcycles_2_ns = 70\n", 2) == [61.5, 70.0]
    with pytest.raises(conv.ConvError, match="meas_bitcycles_2_ns"):
        conv.meas_of("meas_bitcycles_1_ns = 61.5\n", 2)
    with pytest.raises(conv.ConvError, match="not a number"):
        conv.meas_of("meas_bitcycles_1_ns = 6x\n", 1)


def test_crossings_pick_the_edge_asked_for():
    t = [0, 1, 2, 3, 4]
    v = [0, 1, 0, 1, 0]
    assert conv.crossings(t, v, 0.5, rising=True) == [0.5, 2.5]
    assert conv.crossings(t, v, 0.5, rising=False) == [1.5, 3.5]


def test_inputs_step_at_the_clk_rise_about_the_common_mode():
    # Clk low first (the warm-up half): the second sampling half starts at 360 ns
    pts = conv.input_pwl([0.01, -0.02], +1).split()
    assert pts[:2] == ["0", repr(0.6 + 0.005)]
    assert pts[2:] == ["360.0n", repr(0.6 + 0.005), repr(360.0 + conv.EDGE_NS) + "n", repr(0.6 - 0.01)]
    assert conv.first_fall_ns() == 240.0 and conv.stop_ns(2) == 240.0 + 2 * 240.0 + 1.0
    # Clk high first, as the sampled-charge bench runs it
    pts = conv.input_pwl([0.01, -0.02], +1, first_rise_ns=0.0).split()
    assert pts[2] == "240.0n"
    low = conv.input_pwl([0.01, -0.02], -1).split()
    assert float(low[1]) == pytest.approx(0.595)


def test_the_deck_drives_every_port_and_fails_on_an_unknown_or_missing_one():
    core = ["vip", "vin", "sample", "sample_b", "hold", "hold_b", "clkc"] + conv.DRIVERS + \
        ["outp", "outn", "valid", "ibias", "vrefp", "vrefn", "VDD", "VSS"]
    ctl = ["clk", "outp", "outn", "valid", "sample", "sample_b", "hold", "hold_b", "clkc"] + conv.DRIVERS + \
        conv.CODE_BITS + ["done", "VDD", "VSS"]
    files = {"stdcells": "cells.spice", "control": "control.spice"}
    text = conv.conv_deck("h.spice", "n.spice", files, core, ctl, VDD, [0.001, -0.001])
    assert "xctl clk outp outn valid sample sample_b hold hold_b clkc" in text
    assert "xdut vip vin sample sample_b hold hold_b clkc" in text
    # a core drawn before the comparator's input switches: neither port, neither driven
    old = [p for p in core if p not in ("hold", "hold_b")]
    assert "xdut vip vin sample sample_b clkc" in conv.conv_deck("h.spice", "n.spice", files, old, ctl, VDD, [0.001])
    with pytest.raises(conv.ConvError, match="but not the other"):
        conv.conv_deck("h.spice", "n.spice", files, [p for p in core if p != "hold_b"], ctl, VDD, [0.001])
    assert text.count("meas tran tval") == 2
    # Clk low first (the warm-up half); Valid's rises counted from the Clk rise that ends it
    assert f"pulse(0 {VDD!r} 120.0n" in text and text.count("td=120.0n") == 2
    assert "rise=20" in text and f"tran {conv.TRAN_STEP_NS!r}n {conv.stop_ns(2)!r}n 0 0.5n uic" in text
    assert "option trtol=1" in text
    with pytest.raises(conv.ConvError, match="nokit_port"):
        conv.conv_deck("h.spice", "n.spice", files, core + ["nokit_port"], ctl, VDD, [0.001])
    with pytest.raises(conv.ConvError, match="has no port dp9"):
        conv.conv_deck("h.spice", "n.spice", files, [p for p in core if p != "dp9"], ctl, VDD, [0.001])
    with pytest.raises(conv.ConvError, match="has no port done"):
        conv.conv_deck("h.spice", "n.spice", files, core, [p for p in ctl if p != "done"], VDD, [0.001])


def test_the_codes_split_into_runs_in_order_and_each_code_is_found():
    assert conv.parts() == [(510, 511), (512, 513), (256, 767), (384, 639)]
    assert [c for part in conv.parts() for c in part] == list(conv.CODES)
    assert conv.part_of(510) == (0, 0) and conv.part_of(767) == (2, 1) and conv.part_of(639) == (3, 1)
    assert conv.parts(size=3) == [(510, 511, 512), (513, 256, 767), (384, 639)]
    with pytest.raises(conv.ConvError, match="no run"):
        conv.part_of(100)
    with pytest.raises(conv.ConvError, match="at least one"):
        conv.parts(size=0)


def test_each_run_writes_its_own_waveforms():
    core = ["vip", "vin", "sample", "sample_b", "hold", "hold_b", "clkc"] + conv.DRIVERS + \
        ["outp", "outn", "valid", "ibias", "vrefp", "vrefn", "VDD", "VSS"]
    ctl = ["clk", "outp", "outn", "valid", "sample", "sample_b", "hold", "hold_b", "clkc"] + conv.DRIVERS + \
        conv.CODE_BITS + ["done", "VDD", "VSS"]
    files = {"stdcells": "cells.spice", "control": "control.spice"}
    text = conv.conv_deck("h.spice", "n.spice", files, core, ctl, VDD, [0.001], waves=conv.waves_name(2))
    assert "wrdata conv_2.txt " in text and "wrdata conv.txt" not in text


def test_the_mean_and_longest_of_nothing_fail():
    with pytest.raises(conv.ConvError):
        conv.longest([])
    with pytest.raises(conv.ConvError):
        conv.mean([], "energy_pj")
    assert math.isclose(conv.mean([{"e": 1.0}, {"e": 3.0}], "e"), 2.0)


# the energy of a tt run (tests/cases/conv_tt.txt, written by sar.studies.conv_report)
# against C Vref^2 of the capacitors switched, and the static current

RECORD = os.path.join(ROOT, "tests", "cases", "conv_tt.txt")


def record():
    with open(RECORD) as f:
        assert f.readline().startswith("# generated by python3 -m sar.studies.conv_report at commit ")
    return figures.read_figures(RECORD)


@pytest.mark.xfail(reason="a listed miss (review table, finding E2): the record is of the extracted core since "
                          "issue 13, and there the references also charge the bottom plates' wiring, which the "
                          "charge model leaves out: 3.95 pJ against 2.69 pJ (make conv at 789804a)", strict=False)
def test_reference_energy_of_code_510_against_the_charge_model():
    """One Clk period of code 510 (its conversion and the reset after it; the
    next input, 511's, is 2.2 mV away) against the charge model on the run's
    own weights: the energy of the capacitors each switching moves between
    the references (sar/studies/switching_energy.py). Within 10 %, against a
    factor of 2 (ngspice adds the drivers' own charge)."""
    f = record()
    wp = [f[f"w_p_{k}_ff"] * 1e-15 for k in range(1, 10)]
    wn = [f[f"w_n_{k}_ff"] * 1e-15 for k in range(1, 10)]
    sides, sampling = se.measured_arrays(wp, wn, f["cx_p_ff"] * 1e-15, f["cx_n_ff"] * 1e-15)
    r = se.conversion("switchback", 510, 10, sides, sampling, f["vref_v"])
    model_pj = (se.reference_energy(r, "conv") + se.reference_energy(r, "reset")) * 1e12
    assert 1.5 < model_pj < 4.0, model_pj
    assert f["energy_ref_510_pj"] == pytest.approx(model_pj, rel=0.10)


def test_core_supply_energy_against_its_static_current():
    """The core's own supply over one Clk period against 1.2 V x 67.5 uA
    (7.5 uA of bias reference and 60 uA of preamplifier tail, the 1:8
    mirror) x 240 ns = 19.44 pJ by hand; the latch's switching adds a few
    per cent. Within 15 %."""
    f = record()
    hand_pj = 1.2 * (conv.IBIAS_A * 9) * conv.CLK_PERIOD_NS * 1e-9 * 1e12
    assert hand_pj == pytest.approx(19.44, abs=0.01)
    for c in conv.CODES:
        assert f[f"energy_{c}_pj"] - f[f"energy_ref_{c}_pj"] == pytest.approx(hand_pj, rel=0.15)
