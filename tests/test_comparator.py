"""The comparator (sar/comparator.py) and its benches.

Cross-checks on the kit's models: the preamplifier's gain from its operating
point against .ac; noise_pre_mv of the noise bench against the hand
calculation of doc/comparator.md; the offset bench's sigma over the 40
samples of the sign-off's seeds against the Pelgrom estimate; the offset of
the latch_finger fault, with no mismatch, against the square-law estimate.
The offset bench's search on a stand-in comparator of known offset (a
behavioural cell written here): both common modes, a window that must widen,
the larger magnitude picked in both orders, and a comparator that never
decides or never raises valid, which must print no figure. The figure reader
and the hand calculations on missing and garbled input.
"""

import os
import re
import shutil
import statistics
import subprocess

import pytest

from conftest import ROOT
from sar import figures
from sar.studies import comparator_hand as hand

CORNER = "tt"
TEMP_C = 27


@pytest.fixture(scope="module")
def built():
    subprocess.run([shutil.which("klayout") or "klayout", "-zz", "-r", "scripts/build.py"], cwd=ROOT, check=True,
                   capture_output=True)
    return True


@pytest.fixture(scope="module")
def op(built):
    return figures.sim("opoint", CORNER, schematic=True)[0]


# the preamplifier

def test_gain_from_the_operating_point_matches_ac(op):
    for cm in ("cm0p3", "cm0p6"):
        p = hand.preamp(op, cm)
        assert p["gain"] == pytest.approx(op[f"a1_{cm}"], rel=0.05), (cm, p, op[f"a1_{cm}"])


def test_noise_pre_matches_the_hand_calculation(op):
    """The bench's preamplifier noise above the flicker corner (10 MHz up;
    the hand calculation has thermal noise only), on the schematic so that
    it sees the same circuit as the operating point, within 25 % of the hand
    value; the whole noise_pre_mv (from 1 kHz) is the larger."""
    bench = figures.sim("noise", CORNER, schematic=True)[0]
    for cm, tag in (("cm0p3", "0p3"), ("cm0p6", "0p6")):
        ours, p = hand.preamp_noise_mv(op, TEMP_C, cm)
        got = bench[f"noise_pre_thermal_{tag}_mv"]
        assert 0.75 < got / ours < 1.33, (cm, got, ours, p)
        assert bench[f"noise_pre_{tag}_mv"] > got
        assert bench[f"gain_{tag}"] == pytest.approx(op[f"a1_{cm}"], rel=0.02)


# the offset

def test_offset_sigma_matches_the_pelgrom_estimate(op):
    """The sign-off's 40 samples at tt (extracted netlist): sigma of the
    offset at 0.6 V within 0.7 to 1.5 times the estimate, which leaves out
    the latch's smaller devices and so should read low."""
    runs = figures.sim("offset", CORNER, samples=40)
    sigma = statistics.stdev(r["offset_0p6_mv"] for r in runs)
    est, terms = hand.offset_sigma_mv(op, hand.kit_mismatch())
    assert 0.7 < sigma / est < 1.5, (sigma, est, terms)


def test_latch_finger_shift_matches_the_square_law(op, tmp_path):
    """The fault's patch applied to a copy: its offset with no mismatch, less
    the clean comparator's, within 25 % of Vov (sqrt(2) - 1) / A1."""
    clean = figures.sim("offset", CORNER)[0]["offset_0p6_mv"]
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    subprocess.run(["patch", "-p1", "-i", os.path.join(ROOT, "tests", "faults", "latch_finger.patch")],
                   cwd=copy, check=True, capture_output=True)
    subprocess.run(["klayout", "-zz", "-r", "scripts/build.py"], cwd=copy, check=True, capture_output=True)
    faulty = figures.sim("offset", CORNER, root=str(copy))[0]["offset_0p6_mv"]
    expect = hand.latch_finger_shift_mv(op)
    assert 0.75 < (faulty - clean) / expect < 1.33, (faulty, clean, expect)


# the offset bench's search, on a stand-in comparator

STAND_IN = """
* a stand-in comparator written for the test: outp high when inp - inn exceeds
* the offset (os03 at 0.3 V common mode, os06 at 0.6 V, interpolated), valid
* high {valid} ns after the clock edge unless novalid
.subckt comparator inp inn clk outp outn valid ibias VDD VSS
.param os03={os03} os06={os06} never={never} novalid={novalid}
bth th 0 v = os03 + (os06 - os03) * ((v(inp) + v(inn)) / 2 - 0.3) / 0.3
bdec dec 0 v = (never < 0.5) * (v(inp) - v(inn) > v(th) ? 1.2 : 0)
rd dec decd 1k
cd decd 0 0.1p
bop outp 0 v = v(clk) > 0.6 ? v(decd) : 1.2
bon outn 0 v = v(clk) > 0.6 ? 1.2 - v(decd) : 1.2
bva valid 0 v = (novalid < 0.5) * (v(clk) > 0.6 ? 1.2 : 0)
rb ibias 0 1k
.ends
"""


def run_offset_deck(tmp_path, os03, os06, never=0, novalid=0):
    deck = open(os.path.join(ROOT, "sar", "benches", "offset.sp")).read()
    title, body = deck.split("\n", 1)
    stand_in = STAND_IN.format(os03=os03, os06=os06, never=never, novalid=novalid, valid=0)
    path = tmp_path / "offset_stand_in.sp"
    path.write_text(title + "\n.param vdd=1.2\n" + stand_in + body)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    found = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(offset\w*) = (\S+)", done.stdout, re.M)}
    return found, done.stdout


@pytest.mark.parametrize("os03, os06", [(3.3e-3, 2.9e-3), (-1.2e-3, 0.7e-3)])
def test_search_finds_a_known_offset_at_both_common_modes(tmp_path, os03, os06):
    found, out = run_offset_deck(tmp_path, os03, os06)
    assert found["offset_0p3_mv"] == pytest.approx(os03 * 1e3, abs=0.04), out[-2000:]
    assert found["offset_0p6_mv"] == pytest.approx(os06 * 1e3, abs=0.04)
    assert found["offset_cm_delta_mv"] == pytest.approx((os03 - os06) * 1e3, abs=0.07)
    assert found["offset_widened"] == 0


@pytest.mark.parametrize("os03, os06, larger", [(2e-3, -5e-3, -5.0), (-5e-3, 2e-3, -5.0), (5e-3, -2e-3, 5.0)])
def test_offset_mv_is_the_larger_magnitude_in_both_orders(tmp_path, os03, os06, larger):
    found, _ = run_offset_deck(tmp_path, os03, os06)
    assert found["offset_mv"] == pytest.approx(larger, abs=0.04)


def test_a_window_that_misses_the_flip_widens(tmp_path):
    """20 mV lies outside the first window of +-16 mV at 0.3 V: the search
    widens to +-128 mV; at 0.6 V the window is centred on the 0.3 V result."""
    found, _ = run_offset_deck(tmp_path, 20e-3, 21e-3)
    assert found["offset_0p3_mv"] == pytest.approx(20.0, abs=0.04)
    assert found["offset_0p6_mv"] == pytest.approx(21.0, abs=0.04)
    assert found["offset_widened"] == 1


@pytest.mark.parametrize("os03, os06, widened", [
    (15.9e-3, 15.9e-3, 0), (16.1e-3, 16.1e-3, 1),        # the first window at 0.3 V, +-16 mV
    (-1e-3, 2.9e-3, 0), (-1e-3, 3.1e-3, 1),              # at 0.6 V, the 0.3 V result +-4 mV
])
def test_windows_just_inside_and_just_past_their_edges(tmp_path, os03, os06, widened):
    found, _ = run_offset_deck(tmp_path, os03, os06)
    assert found["offset_widened"] == widened
    assert found["offset_0p3_mv"] == pytest.approx(os03 * 1e3, abs=0.04)
    assert found["offset_0p6_mv"] == pytest.approx(os06 * 1e3, abs=0.04)


@pytest.mark.parametrize("kwargs", [{"never": 1}, {"novalid": 1}, {"os03": 0.2, "os06": 0.2}])
def test_a_comparator_that_does_not_decide_gives_no_figure(tmp_path, kwargs):
    args = dict(os03=1e-3, os06=1e-3)
    args.update(kwargs)
    found, out = run_offset_deck(tmp_path, **args)
    assert "offset_mv" not in found and "no figure" in out


# the figure reader and the hand calculations on bad input

def test_read_figures_reads_numbers_and_refuses_garbled_ones(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: a line\nnoise_mv = 0.31\ngain = 3.9e+00\nv(x) = 3\n")
    assert figures.read_figures(str(log)) == {"noise_mv": 0.31, "gain": 3.9}
    log.write_text("noise_mv = nan\n")
    with pytest.raises(figures.FigureError, match="noise_mv"):
        figures.read_figures(str(log))
    log.write_text("noise_mv = 0.3mV\n")
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.read_figures(str(log))
    log.write_text("nothing here\n")
    with pytest.raises(figures.FigureError, match="no figure"):
        figures.read_figures(str(log))
    with pytest.raises(figures.FigureError, match="no such run log"):
        figures.read_figures(str(tmp_path / "missing.log"))


def test_kit_mismatch_reads_the_kit_and_refuses_a_bad_file(tmp_path):
    mm = hand.kit_mismatch()
    assert mm["nmos"]["delvto_mm"] > mm["pmos"]["delvto_mm"] > 0
    lib = tmp_path / "ihp-sg13g2" / hand.MISMATCH_LIB
    lib.parent.mkdir(parents=True)
    lib.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(hand.HandError, match="no parameter"):
        hand.kit_mismatch(str(tmp_path))
    text = "".join(f".param sg13g2_lv_{k}_{p} = 1e-3\n" for k in ("nmos", "pmos") for p in hand._PARAMS)
    lib.write_text(text.replace("= 1e-3", "= one", 1))
    with pytest.raises(hand.HandError, match="not a number"):
        hand.kit_mismatch(str(tmp_path))
    with pytest.raises(hand.HandError, match="no such file"):
        hand.kit_mismatch(str(tmp_path / "nokit"))


def test_hand_calculations_refuse_a_missing_or_impossible_operating_point():
    op = {"pre_gm_us_cm0p6": 140.0, "pre_gds_us_cm0p6": 1.6, "load_gds_us_cm0p6": 143.0, "f3_mhz_cm0p6": 620.0}
    assert hand.preamp(op)["gain"] == pytest.approx(4 * 140 / (143 + 4 * 1.6), rel=1e-9)
    with pytest.raises(hand.HandError, match="f3_mhz_cm0p6"):
        hand.preamp({k: v for k, v in op.items() if k != "f3_mhz_cm0p6"})
    with pytest.raises(hand.HandError, match="positive"):
        hand.preamp(dict(op, pre_gm_us_cm0p6=-1.0))
    with pytest.raises(hand.HandError, match="threshold"):
        hand.latch_finger_shift_mv(dict(op, latch_vsg_mv=300.0, latch_vth_mv=400.0))


def test_noise_hand_value_on_round_numbers():
    """gm 4 x 100 uS a side, g_load 100 uS (gds 0, so R_out = 10 kohm and
    A1 = 4), f3 chosen for C_out = 100 fF, at 27 C:
    v^2 = 2 * 4kT (1.0 * 400u + 1.0 * 100u) * R_out / (4 C) / A1^2."""
    op = {"pre_gm_us_cm0p6": 100.0, "pre_gds_us_cm0p6": 0.0, "load_gds_us_cm0p6": 100.0,
          "f3_mhz_cm0p6": 1 / (2 * 3.141592653589793 * 1e4 * 100e-15) / 1e6}
    got, p = hand.preamp_noise_mv(op, 27.0)
    kt = 1.380649e-23 * 300.15
    want = (2 * 4 * kt * (400e-6 + 100e-6) * 1e4 / (4 * 100e-15)) ** 0.5 / 4 * 1e3
    assert p["gain"] == pytest.approx(4.0) and p["r_out_ohm"] == pytest.approx(1e4)
    assert got == pytest.approx(want, rel=1e-9)
