"""Tests of sar.studies.noise_crosscheck: the S-curve fit on synthetic cases
with a known sigma, the checks' limits, the readers on missing and garbled
runs, and the source's sizing on the static deck's figures from a run
(tests/cases/noise_static_tt_*.txt, the figure lines of the runs named in
doc/noise_crosscheck.md)."""

import math
import os
import random

import pytest

from sar import figures
from sar.studies import noise_crosscheck as nc

CASES = os.path.join(os.path.dirname(__file__), "cases")


def _curve(mu, sigma, xs, n):
    """Counts (x, high, low) whose fractions are Phi((x - mu) / sigma), rounded."""
    out = []
    for x in xs:
        h = round(n * 0.5 * math.erfc(-(x - mu) / sigma / math.sqrt(2)))
        out.append((x, h, n - h))
    return out


XS = [(k - 4) * 0.125 for k in range(9)]      # mV


def test_fit_recovers_mu_and_sigma_of_expected_counts():
    mu, sigma, _ = nc.fit_probit(_curve(0.07, 0.25, XS, 100000))
    assert mu == pytest.approx(0.07, abs=1e-3)
    assert sigma == pytest.approx(0.25, rel=5e-3)


def test_fit_of_a_synthetic_draw_lies_within_its_scatter():
    rng = random.Random(20261225)
    mu0, s0, n = -0.05, 0.3, 200
    pts = []
    for x in XS:
        p = 0.5 * math.erfc(-(x - mu0) / s0 / math.sqrt(2))
        h = sum(1 for _ in range(n) if rng.random() < p)
        pts.append((x, h, n - h))
    mu, sigma, se = nc.fit_probit(pts)
    assert abs(sigma - s0) < 3 * se
    assert abs(mu - mu0) < 0.1
    # twice the true sigma is far outside: a fit off by a factor of 2 would be seen
    assert abs(2 * s0 - sigma) > 5 * se


def test_fit_does_not_depend_on_the_points_order():
    pts = _curve(0.02, 0.2, XS, 1000)
    a = nc.fit_probit(pts)
    b = nc.fit_probit(list(reversed(pts)))
    c = nc.fit_probit(pts[4:] + pts[:4])
    assert a == pytest.approx(b) and a == pytest.approx(c)


def test_fit_of_a_falling_curve_fails():
    pts = [(x, lo, hi) for x, hi, lo in _curve(0.0, 0.25, XS, 200)]
    with pytest.raises(nc.CrosscheckError, match="swapped"):
        nc.fit_probit(pts)


def test_fit_with_every_point_saturated_fails():
    pts = [(x, 0 if x < 0 else 200, 200 if x < 0 else 0) for x in XS]
    with pytest.raises(nc.CrosscheckError, match="between all-low and all-high"):
        nc.fit_probit(pts)


def test_fit_with_one_input_fails():
    with pytest.raises(nc.CrosscheckError, match="two inputs"):
        nc.fit_probit([(0.0, 100, 100), (0.0, 90, 110)])


def test_fit_whose_centre_lies_outside_the_inputs_fails():
    pts = _curve(2.0, 0.25, [x + 1.0 for x in XS], 10000)     # centre at 2.0, inputs 0.5 .. 1.5
    with pytest.raises(nc.CrosscheckError):
        nc.fit_probit(pts)


def test_static_check_at_its_limit():
    assert nc.static_ok(1.10) and nc.static_ok(0.90)
    assert not nc.static_ok(1.1001) and not nc.static_ok(0.8999)


def test_scurve_check_at_its_limit():
    assert nc.scurve_ok(0.12, 0.1) and nc.scurve_ok(0.08, 0.1)
    assert not nc.scurve_ok(0.12002, 0.1) and not nc.scurve_ok(0.07998, 0.1)


def _write(tmp_path, name, text):
    p = tmp_path / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return str(p)


GOOD_POINT = "vin_mv = 0.1\ncount_high = 120\ncount_low = 80\ncount_undecided = 0\ncycles = 200\n"


def test_point_reads(tmp_path):
    assert nc.read_point(_write(tmp_path, "run.log", GOOD_POINT)) == (0.1, 120, 80)


@pytest.mark.parametrize("text, match", [
    (GOOD_POINT.replace("count_undecided = 0", "count_undecided = 1").replace("count_low = 80", "count_low = 79"),
     "undecided"),
    (GOOD_POINT.replace("count_low = 80", "count_low = 70"), "do not add up"),
    (GOOD_POINT.replace("count_high = 120", "count_high = 12x"), "not a number"),
    (GOOD_POINT.replace("count_high = 120\n", ""), "no figure count_high"),
    (GOOD_POINT.replace("count_high = 120", "count_high = 120.5"), "not a count"),
    ("", "printed no figure"),
])
def test_bad_point_fails(tmp_path, text, match):
    with pytest.raises((nc.CrosscheckError, figures.FigureError), match=match):
        nc.read_point(_write(tmp_path, "run.log", text))


def test_missing_point_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="no such run log"):
        nc.read_point(str(tmp_path / "none" / "run.log"))


def _scurve_folder(tmp_path, vins, counts=None):
    for i, v in enumerate(vins):
        h = 20 * i + 10 if counts is None else counts[i]
        _write(tmp_path, f"spec/noise_scurve/run_{i}/run.log",
               f"vin_mv = {v}\ncount_high = {h}\ncount_low = {200 - h}\ncount_undecided = 0\ncycles = 200\n")
    return str(tmp_path)


def test_scurve_folder_reads_in_input_order(tmp_path):
    want = nc.scurve_inputs(0.25)
    folder = _scurve_folder(tmp_path, list(reversed(want)), counts=[170 - 20 * i for i in range(9)])
    pts = nc.read_scurve(folder, want)
    assert [p[0] for p in pts] == pytest.approx(want)
    assert [p[1] for p in pts] == sorted(p[1] for p in pts)


def test_scurve_folder_missing_an_input_fails(tmp_path):
    want = nc.scurve_inputs(0.25)
    with pytest.raises(nc.CrosscheckError, match="not the expected"):
        nc.read_scurve(_scurve_folder(tmp_path, want[:-1]), want)


def test_scurve_folder_with_a_wrong_input_fails(tmp_path):
    want = nc.scurve_inputs(0.25)
    got = list(want)
    got[3] += 0.01
    with pytest.raises(nc.CrosscheckError, match="not the expected"):
        nc.read_scurve(_scurve_folder(tmp_path, got), want)


def test_scurve_folder_absent_fails(tmp_path):
    with pytest.raises(nc.CrosscheckError, match="no S-curve runs"):
        nc.read_scurve(str(tmp_path), nc.scurve_inputs(0.25))


def test_scurve_inputs_span_two_sigma_each_side():
    xs = nc.scurve_inputs(0.3)
    assert len(xs) == 9 and xs[0] == pytest.approx(-0.6) and xs[-1] == pytest.approx(0.6)


STATIC_CASES = [(tag, os.path.join(CASES, f"noise_static_tt_{tag}.txt")) for tag in ("cm0p3", "cm0p6")]


@pytest.mark.parametrize("tag, path", STATIC_CASES)
def test_source_amplitude_from_its_density(tag, path):
    """The hand calculation of the sizing: the one-sided density of the source
    (trrandom held samples, as of trnoise) is
    2 NA^2 NT, so NA^2 2 NT must equal the density the deck took from .noise,
    and that density over the thermal noise bandwidth its rms."""
    s = nc.read_static(path, tag)
    density = (s["density"] * 1e-9) ** 2                 # V^2/Hz
    assert (s["na"] * 1e-3) ** 2 * 2 * (s["nt"] * 1e-12) == pytest.approx(density, rel=1e-3)
    assert density * s["bw_th"] * 1e6 == pytest.approx((s["noise_pre_thermal"] * 1e-3) ** 2, rel=1e-3)


@pytest.mark.parametrize("tag, path", STATIC_CASES)
def test_source_rms_in_the_transient_is_its_amplitude(tag, path):
    """A second measurement of the source: its rms over the transient's points
    (one a sample time) against NA, within 3 %: a source off by sqrt(2) or 2
    would be seen."""
    s = nc.read_static(path, tag)
    assert s["src_rms"] == pytest.approx(s["na"], rel=0.03)


def test_static_figures_missing_one_fail(tmp_path):
    text = open(STATIC_CASES[0][1]).read().replace("tint_cm0p3_ns", "tint_cmXp3_ns")
    p = _write(tmp_path, "run.log", text)
    with pytest.raises(nc.CrosscheckError, match="no figure tint_cm0p3_ns"):
        nc.read_static(p, "cm0p3")


def test_static_figure_not_positive_fails(tmp_path):
    lines = [("na_cm0p3_mv = -1" if line.startswith("na_cm0p3_mv") else line)
             for line in open(STATIC_CASES[0][1]).read().splitlines()]
    p = _write(tmp_path, "run.log", "\n".join(lines) + "\n")
    with pytest.raises(nc.CrosscheckError, match="not positive"):
        nc.read_static(p, "cm0p3")


def test_failures_name_each_check():
    s = {"static_ratio": 1.2, "sigma_win": 0.2}
    bad = nc.failures({"cm0p3": (s, [], (0.0, 0.3, 0.01)), "cm0p6": (dict(s, static_ratio=1.0), [], (0.0, 0.2, 0.01))})
    assert len(bad) == 2 and "static ratio" in bad[0] and "S-curve" in bad[1]


def test_scurve_inputs_are_centred_on_the_flip():
    xs = nc.scurve_inputs(0.2, centre_mv=-0.19)
    assert xs[4] == pytest.approx(-0.19) and xs[0] == pytest.approx(-0.59) and xs[-1] == pytest.approx(0.21)


def test_trip_is_read_per_common_mode(tmp_path):
    p = _write(tmp_path, "run.log", "trip_cm0p3_mv = -0.19\ntrip_cm0p6_mv = 0.02\n")
    assert nc.read_trip(p, "cm0p3") == pytest.approx(-0.19)
    assert nc.read_trip(p, "cm0p6") == pytest.approx(0.02)


def test_trip_missing_fails(tmp_path):
    p = _write(tmp_path, "run.log", "trip_cm0p3_mv = -0.19\n")
    with pytest.raises(nc.CrosscheckError, match="no figure trip_cm0p6_mv"):
        nc.read_trip(p, "cm0p6")


def _draws(deck, tmp_path, k):
    import subprocess
    run = tmp_path / f"run{k}"
    run.mkdir()
    done = subprocess.run(["ngspice", "-b", os.path.join(CASES, deck)], cwd=run, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figs = {}
    for line in done.stdout.splitlines():
        if line.startswith("draw_"):
            name, value = line.split(" = ")
            figs[name] = float(value)
    assert set(figs) == {"draw_10", "draw_30"}, done.stdout
    return figs


def test_the_studys_source_gives_the_same_draws_on_every_run(tmp_path):
    """The cross-check's trrandom source follows .option seed: two runs of one
    deck draw the same values."""
    assert _draws("seed_trrandom.sp", tmp_path, 1) == _draws("seed_trrandom.sp", tmp_path, 2)


def test_trnoise_is_not_seeded_by_the_seed_option(tmp_path):
    """Finding N2 (design review table, doc/design_review.rst): with the
    ngspice here, two runs of one trnoise deck draw different values despite
    .option seed, which is why the study does not use trnoise. Should a later
    ngspice seed it, this fails and the study may go back to trnoise."""
    assert _draws("seed_trnoise.sp", tmp_path, 1) != _draws("seed_trnoise.sp", tmp_path, 2)
