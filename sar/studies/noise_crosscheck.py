"""The trnoise cross-check (make noise_crosscheck): a transient noise source
at the comparator's input, sized from the preamplifier's .noise as the
architecture sizes trnoise (section 5.2: one-sided density 2 NA^2 NT), checked against
.noise on a static case, then run through the comparator as an S-curve whose
fitted sigma is held against the source's own rms as the latch sees it. The
source is ngspice's trrandom type 2 rather than trnoise, since the ngspice
here does not seed trnoise from .option seed (the static deck's header).
Writes doc/noise_crosscheck.md and doc/noise_crosscheck_scurve.png
(generated; do not edit).

    python3 -m sar.studies.noise_crosscheck [--corner tt] [-j 4] [--out build/noise_crosscheck]

ngspice simulates no device noise in a transient, so the S-curve checks the
source's sizing only, not the comparator's noise (which the noise bench and
the sign-off's noise row give).

Two checks, each a count of failures in the report and a non-zero exit:
- static: the transient rms of the preamplifier's output with the source
  alone at its input, over the rms that .ac and the source's density give,
  within STATIC_TOL (10 %) of 1, at each common mode;
- S-curve: the probit fit's sigma over sigma_win (the source's rms seen
  through the preamplifier and an integration over the latch's t_int, from
  the static deck) within SCURVE_TOL of 1.
A missing, garbled or incomplete run fails (sar.figures.read_figures); a point
with an undecided cycle, an S-curve that does not rise with the input, or
one with no point between all-low and all-high, cannot be fitted and fails.
"""

import argparse
import math
import os
import subprocess
import sys

from sar import figures

CONFIG = os.path.join("signoff", "sar_core.toml")
COMMON_MODES = (("cm0p3", 0.3), ("cm0p6", 0.6))
STATIC_TOL = 0.10
SCURVE_TOL = 0.20
POINTS = 9                  # the S-curve's inputs: (k - 4) * step, k = 0 .. 8
STEP_SIGMAS = 0.5           # step = 0.5 sigma_win: the points span +-2 sigma_win
FIT_ITERATIONS = 100        # the fit's count limit
STATIC_FIGURES = ("gain", "noise_pre_thermal", "bw_th", "bw_pre", "density", "na", "nt", "src_rms",
                  "static_tran", "static_expect", "static_ratio", "tint", "sigma_win", "sigma_out")
_UNITS = {"gain": "", "noise_pre_thermal": "_mv", "bw_th": "_mhz", "bw_pre": "_mhz", "density": "_nv_rthz",
          "na": "_mv", "nt": "_ps", "src_rms": "_mv", "static_tran": "_mv", "static_expect": "_mv",
          "static_ratio": "", "tint": "_ns", "sigma_win": "_mv", "sigma_out": "_mv"}


class CrosscheckError(RuntimeError):
    """Runs that cannot be read or fitted."""


# the static deck

def read_static(path, tag):
    """The static deck's figures of one common mode, {figure: value}."""
    run = figures.read_figures(path)
    out = {}
    for f in STATIC_FIGURES:
        name = f"{f}_{tag}{_UNITS[f]}"
        if name not in run:
            raise CrosscheckError(f"{path}: no figure {name}")
        out[f] = run[name]
    for f in ("gain", "na", "nt", "static_expect", "sigma_win", "tint"):
        if out[f] <= 0:
            raise CrosscheckError(f"{path}: {f} = {out[f]} is not positive")
    return out


def static_ok(ratio, tol=STATIC_TOL):
    """The static check: transient rms over expected within tol of 1."""
    return abs(ratio - 1.0) <= tol + 1e-12


# the S-curve

def read_point(path):
    """One S-curve run: (vin_mv, high, low). An undecided cycle fails."""
    run = figures.read_figures(path)
    for name in ("vin_mv", "count_high", "count_low", "count_undecided", "cycles"):
        if name not in run:
            raise CrosscheckError(f"{path}: no figure {name}")
    high, low, und, cyc = (run[n] for n in ("count_high", "count_low", "count_undecided", "cycles"))
    for name, v in (("count_high", high), ("count_low", low), ("count_undecided", und), ("cycles", cyc)):
        if v < 0 or v != int(v):
            raise CrosscheckError(f"{path}: {name} = {v} is not a count")
    if und:
        raise CrosscheckError(f"{path}: {int(und)} cycle(s) undecided at the reading: the point cannot be fitted")
    if high + low != cyc or cyc == 0:
        raise CrosscheckError(f"{path}: {int(high)} high and {int(low)} low do not add up to {int(cyc)} cycles")
    return run["vin_mv"], int(high), int(low)


def _phi(x):
    return math.exp(-0.5 * x * x) / math.sqrt(2 * math.pi)


def _cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def fit_probit(points):
    """Maximum-likelihood fit of P(high) = Phi((x - mu) / sigma) to points
    [(x, high, low)], by iteratively reweighted least squares (a count of
    FIT_ITERATIONS). Returns (mu, sigma, sigma_se). Fails where the curve
    cannot be fitted: fewer than two inputs, no point between all-low and
    all-high, a curve that falls with the input, or no convergence."""
    pts = sorted((float(x), int(h), int(l)) for x, h, l in points)
    if len({x for x, _, _ in pts}) < 2:
        raise CrosscheckError("an S-curve needs at least two inputs")
    if not any(h and l for _, h, l in pts):
        raise CrosscheckError("no point lies between all-low and all-high: the S-curve cannot be fitted")
    xs = [x for x, _, _ in pts]
    centre = sum(xs) / len(xs)
    fractions = [h / (h + l) for _, h, l in pts]
    mean_f = sum(fractions) / len(fractions)
    if sum((x - centre) * (f - mean_f) for x, f in zip(xs, fractions)) <= 0:
        raise CrosscheckError("the S-curve falls with the input: high and low are swapped")
    # start: a slope that spans the inputs, centred on them
    b = 4.0 / (max(xs) - min(xs))
    a = -b * centre
    for _ in range(FIT_ITERATIONS):
        swx = swx2 = sw = swz = swxz = 0.0
        for x, h, l in pts:
            n = h + l
            eta = a + b * x
            p = min(max(_cdf(eta), 1e-12), 1 - 1e-12)
            d = max(_phi(eta), 1e-300)
            w = n * d * d / (p * (1 - p))
            z = eta + (h / n - p) / d
            sw += w
            swx += w * x
            swx2 += w * x * x
            swz += w * z
            swxz += w * x * z
        det = sw * swx2 - swx * swx
        if det <= 0:
            raise CrosscheckError("the S-curve's fit is singular")
        a_new = (swx2 * swz - swx * swxz) / det
        b_new = (sw * swxz - swx * swz) / det
        done = abs(a_new - a) <= 1e-12 * (1 + abs(a)) and abs(b_new - b) <= 1e-12 * (1 + abs(b))
        a, b = a_new, b_new
        if done:
            break
    else:
        raise CrosscheckError(f"the S-curve's fit did not converge in {FIT_ITERATIONS} iterations")
    if b <= 0:
        raise CrosscheckError("the S-curve falls with the input: high and low are swapped")
    # the standard error of sigma = 1 / b from the Fisher information of (a, b)
    var_b = sw / det
    mu, sigma = -a / b, 1.0 / b
    if not (min(xs) <= mu <= max(xs)):
        raise CrosscheckError(f"the fitted centre {mu:.4g} lies outside the inputs {min(xs):.4g} .. {max(xs):.4g}")
    return mu, sigma, math.sqrt(var_b) / (b * b)


def scurve_ok(sigma_fit, sigma_expected, tol=SCURVE_TOL):
    return abs(sigma_fit / sigma_expected - 1.0) <= tol + 1e-12


# running

def _run(cmd):
    done = subprocess.run(cmd, cwd=figures.ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrosscheckError(f"{' '.join(cmd)} failed ({done.returncode}):\n{done.stdout[-3000:]}{done.stderr[-3000:]}")


def static_logs(out, corner):
    return {tag: os.path.join(out, "static", "spec", "noise_static", f"{corner}_cm_v_{v}", "run.log")
            for tag, v in COMMON_MODES}


def scurve_inputs(sigma_win_mv, centre_mv=0.0):
    """The S-curve's inputs in mV: centre + (k - 4) * step, k = 0 .. 8, the
    step STEP_SIGMAS times sigma_win, rounded to 0.1 uV (as the runs are given
    them)."""
    step = STEP_SIGMAS * sigma_win_mv
    return [round(centre_mv + (k - (POINTS - 1) / 2) * step, 4) for k in range(POINTS)]


def read_trip(path, tag):
    """The decision bench's flip (no noise, the same 10 ps steps) at a common
    mode, in mV: the S-curve is centred there."""
    run = figures.read_figures(path)
    name = f"trip_{tag}_mv"
    if name not in run:
        raise CrosscheckError(f"{path}: no figure {name}")
    return run[name]


def scurve_command(corner, cm, s, centre_mv, out):
    """The signoff sim of one S-curve: every input in one sweep (--at vin=...)."""
    vins = ",".join(f"{v * 1e-3:.7e}" for v in scurve_inputs(s["sigma_win"], centre_mv))
    return ["signoff", "sim", CONFIG, "noise_scurve", "--corner", corner, "--at", f"cm_v={cm}",
            "--at", f"na={s['na'] * 1e-3:.6e}", "--at", f"nt={s['nt'] * 1e-12:.6e}", "--at", f"vin={vins}",
            "--out", out]


def read_scurve(folder, expected_mv):
    """The points of one S-curve run folder (spec/noise_scurve/*/run.log), in
    input order. Each run names its own input (vin_mv); the set must be the
    expected inputs, one run each, to 0.1 % of the step, and every run must
    count the same cycles."""
    base = os.path.join(folder, "spec", "noise_scurve")
    if not os.path.isdir(base):
        raise CrosscheckError(f"{base}: no S-curve runs")
    logs = sorted(os.path.join(base, d, "run.log") for d in os.listdir(base))
    pts = sorted(read_point(p) for p in logs)
    want = sorted(expected_mv)
    tol = 1e-3 * abs(want[1] - want[0]) if len(want) > 1 else 1e-9
    if len(pts) != len(want) or any(abs(p[0] - w) > tol for p, w in zip(pts, want)):
        raise CrosscheckError(f"{base}: inputs {[round(p[0], 6) for p in pts]} mV are not the expected "
                              f"{[round(w, 6) for w in want]} mV")
    cycles = {p[1] + p[2] for p in pts}
    if len(cycles) != 1:
        raise CrosscheckError(f"{base}: the runs count different cycles {sorted(cycles)}")
    return pts


def decision_log(out, corner):
    return os.path.join(out, "decision", "spec", "decision", corner, "run.log")


def run_all(out, corner, jobs):
    _run(["signoff", "sim", CONFIG, "noise_static", "--corner", corner, "--at", "cm_v=0.3,0.6",
          "-j", str(jobs), "--out", os.path.join(out, "static")])
    _run(["signoff", "sim", CONFIG, "decision", "--corner", corner, "--out", os.path.join(out, "decision")])
    statics = {tag: read_static(p, tag) for tag, p in static_logs(out, corner).items()}
    for tag, cm in COMMON_MODES:
        centre = read_trip(decision_log(out, corner), tag)
        _run(scurve_command(corner, cm, statics[tag], centre, os.path.join(out, f"scurve_{tag}"))
             + ["-j", str(jobs)])
    return collect(out, corner)


def collect(out, corner):
    """{tag: (static figures, [(vin_mv, high, low)], fit)} from a finished run."""
    result = {}
    for tag, cm in COMMON_MODES:
        s = read_static(static_logs(out, corner)[tag], tag)
        s["trip"] = read_trip(decision_log(out, corner), tag)
        pts = read_scurve(os.path.join(out, f"scurve_{tag}"), scurve_inputs(s["sigma_win"], s["trip"]))
        result[tag] = (s, pts, fit_probit(pts))
    return result


# the report

def failures(result):
    """The checks that fail, as sentences."""
    bad = []
    for tag, (s, _, (mu, sigma, se)) in result.items():
        if not static_ok(s["static_ratio"]):
            bad.append(f"{tag}: static ratio {s['static_ratio']:.3f} is not within {STATIC_TOL:.0%} of 1")
        if not scurve_ok(sigma, s["sigma_win"]):
            bad.append(f"{tag}: S-curve sigma {sigma * 1e3:.1f} uV against sigma_win "
                       f"{s['sigma_win'] * 1e3:.1f} uV is not within {SCURVE_TOL:.0%}")
    return bad


def report(result, corner, commit):
    lines = ["# The trnoise cross-check", "",
             "Generated by `python3 -m sar.studies.noise_crosscheck` (do not edit), run by",
             f"`make noise_crosscheck` at commit {commit}, at {corner}, on the extracted comparator",
             "with no mismatch. Decks: sar/studies/noise_crosscheck_static.sp (bench noise_static) and",
             "sar/studies/noise_crosscheck_scurve.sp (bench noise_scurve); what each computes is in",
             "its header. ngspice simulates no device noise in a transient: the S-curve checks the",
             "source's sizing only. The comparator's own noise is the noise row (doc/comparator.md).",
             "The source is trrandom type 2 (Gaussian samples of sigma NA held for NT), sized as trnoise",
             "would be: two runs of one trnoise deck gave different draws with ngspice-45 here",
             "(.option seed does not reach it), so trnoise cannot give fixed seeds; trrandom follows",
             "the seed. Its density is 2 NA^2 NT shaped by sinc^2(pi f NT).", "",
             "## The source, and the static check", "",
             "| common mode | A1 | preamplifier thermal rms, input (mV) | noise bandwidth 10 MHz-10 GHz (MHz) | "
             "density (nV/rtHz) | NA (mV) | NT (ps) | source rms in the transient (mV) | "
             "output rms: transient (mV) | output rms: expected (mV) | ratio |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for tag, (s, _, _) in result.items():
        lines.append(f"| {tag[2:].replace('p', '.')} V | {s['gain']:.2f} | {s['noise_pre_thermal']:.4f} | "
                     f"{s['bw_th']:.0f} | {s['density']:.2f} | {s['na']:.4f} | {s['nt']:.0f} | "
                     f"{s['src_rms']:.4f} | {s['static_tran']:.4f} | {s['static_expect']:.4f} | "
                     f"{s['static_ratio']:.3f} |")
    lines += ["", f"The check: the ratio within {STATIC_TOL:.0%} of 1. NA = sqrt(S_in / (2 NT)), S_in the",
              "thermal rms squared over its noise bandwidth (10 MHz to 10 GHz), since the source's",
              "one-sided density is 2 NA^2 NT. The expected rms integrates S_in |A(f)|^2 sinc^2 over the",
              ".ac sweep (1 kHz to 100 GHz).", "",
              "## The S-curve", "",
              "| common mode | t_int (ns) | sigma_out (mV) | sigma_win (mV) | flip with no noise (mV) | inputs (mV) | "
              "fitted centre (mV) | fitted sigma (mV) | sigma / sqrt(2 N) (mV) | fitted over sigma_win |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for tag, (s, pts, (mu, sigma, se)) in result.items():
        n = pts[0][1] + pts[0][2]
        lines.append(f"| {tag[2:].replace('p', '.')} V | {s['tint']:.3f} | {s['sigma_out']:.4f} | "
                     f"{s['sigma_win']:.4f} | {s['trip']:.4f} | {pts[0][0]:.3f} .. {pts[-1][0]:.3f} | {mu:.4f} | "
                     f"{sigma:.4f} | "
                     f"{sigma / math.sqrt(2 * n):.4f} | {sigma / s['sigma_win']:.3f} |")
    lines += ["", "Counts of decisions 'inp above inn' (of the cycles) at each input:", ""]
    for tag, (_, pts, _) in result.items():
        lines.append(f"- {tag[2:].replace('p', '.')} V: " +
                     ", ".join(f"{x:.3f} mV {h}/{h + l}" for x, h, l in pts))
    lines += ["", "signoff runs every point with the same seed, so all inputs see the same N noise draws",
              "(N the cycles): the S-curve is their distribution read at nine inputs, and a sigma",
              "from N draws scatters by about sigma / sqrt(2 N), given beside it. The fit is a binomial",
              "maximum likelihood over the points all the same.", "",
              f"The check: fitted sigma within {SCURVE_TOL:.0%} of sigma_win. sigma_out is the source's",
              "rms at the preamplifier's output referred to the input, with no window. The inputs are",
              "centred on the flip that the decision bench finds with no noise (same corner, same 10 ps",
              "steps), which holds the comparator's systematic offset and the bench's numerical one;",
              "the fitted centre is printed beside it.", ""]
    bad = failures(result)
    lines.append("Result: " + ("both checks pass at both common modes." if not bad else
                               "FAILS: " + "; ".join(bad) + "."))
    return "\n".join(lines) + "\n"


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.8), dpi=100)
    for (tag, (s, pts, (mu, sigma, _))), mark in zip(result.items(), ("o", "s")):
        xs = [x for x, _, _ in pts]
        ax.plot(xs, [h / (h + l) for _, h, l in pts], mark, label=f"{tag[2:].replace('p', '.')} V: runs")
        lo, hi = min(xs), max(xs)
        grid = [lo + (hi - lo) * i / 200 for i in range(201)]
        ax.plot(grid, [_cdf((x - mu) / sigma) for x in grid],
                label=f"fit: sigma {sigma * 1e3:.0f} uV (sigma_win {s['sigma_win'] * 1e3:.0f} uV)")
    ax.set_xlabel("differential input (mV)")
    ax.set_ylabel("fraction of decisions inp > inn")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("-j", "--jobs", type=int, default=4)
    ap.add_argument("--out", default=os.path.join("build", "noise_crosscheck"))
    ap.add_argument("--doc", default=os.path.join(figures.ROOT, "doc"))
    ap.add_argument("--collect", action="store_true", help="only read a finished run in --out")
    a = ap.parse_args(argv)
    out = os.path.join(figures.ROOT, a.out)
    result = collect(out, a.corner) if a.collect else run_all(out, a.corner, a.jobs)
    text = report(result, a.corner, figures.commit_name())
    figures.write_doc(a.doc, "noise_crosscheck.md", text)
    plot(result, os.path.join(a.doc, "noise_crosscheck_scurve.png"))
    return 1 if failures(result) else 0


if __name__ == "__main__":
    sys.exit(main())
