"""The loop command bench (sar/benches/loop.py): an ideal 10-bit loop against
the ideal quantiser's 61.96 dB (architecture section 5.2); a known added
noise against the closed form; an input at 1.01 x full scale, which must
fail; the spectrum's reader and the limits reader on written, missing and
garbled input; the kT/C figure against a hand value. The run on the
extracted cdac10 is the sign-off's (row sndr)."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from sar import switchback
from sar.benches import loop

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
