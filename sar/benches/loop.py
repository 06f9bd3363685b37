"""loop: the behavioural switchback SAR loop on the CDAC's measured weights,
with a coherently sampled FFT (the sign-off's command bench for the row sndr;
architecture section 5.1, findings O1, O4 and B3).

    command = "python3 -m sar.benches.loop CELL"   (signoff runs it once a corner)

The weights and C_X are measured as the linearity bench measures them (the
same deck, sar/benches/linearity.py, on $SIGNOFF_NETLIST at this corner).
On the core (sar_core) the C_X the loop takes is the one with the
comparator's input switches open (cx_open_p_ff, cx_open_n_ff), the
capacitance that holds the sampled charge: it sets the input range and the
kT/C (the input switches close after the sampling switches open, and the
charge they share with the comparator's inputs is the same for every input;
sar/benches/conv.py takes the same C_X for its code centres). The input
range is the one those weights give: the transitions of the switchback
conversion (sar/switchback.py) with one end-point LSB added at
each end, [T(1) - LSB, T(M) + LSB]; with ideal weights that is -Vref ..
+Vref. Full scale is the largest sine about zero that fits in it, the
smaller of its two ends' magnitudes. The input is a sine about zero at
AMPLITUDE_DBFS of that, at CYCLES periods in POINTS conversions (CYCLES
prime, so every conversion falls on its own phase and the record needs no
window).

Two noises are drawn, with the fixed seed SEED: the sampled kT/C of each top
plate at this corner's temperature, sqrt(k T (1/C_Xp + 1/C_Xn)) differential,
added to each sample; and the comparator's input-referred noise, drawn anew
at every comparison. On the core that noise is measured at this corner on
the comparator inside the same netlist by the noise bench's deck
(sar/benches/comparator_noise.py, from sar/benches/noise.sp): the larger
common mode's total of the preamplifier's noise and the latch's referred
through the preamplifier's gain. On the CDAC alone (cdac10), which holds no
comparator, it is a stand-in: the largest that the specification allows
(the row noise's max, read from signoff/sar_core.limits.toml), printed as a
stand-in.

Prints sndr_db, enob, sfdr_db, the amplitude (amplitude_v, peak
differential; amplitude_dbfs), full_scale_v, range_lo_v, range_hi_v, the
noises used (ktc_noise_uv, comparator_noise_mv) and, on the core, how the
comparator's was measured (comparator_FIGURE for each figure of the noise
deck: comparator_noise_pre_mv, comparator_noise_latch_mv, comparator_gain,
and the same at each common mode), cycles, points and seed, then the
weights. A sample beyond the range is an error, never a clipped code; so is
a missing or garbled input, or a failed simulation (exit 1).
"""

import math
import os
import sys
import tomllib

import numpy as np

from sar import switchback
from sar.benches import comparator_noise, linearity

POINTS = 4096
CYCLES = 1021               # prime: 4096 distinct phases
AMPLITUDE_DBFS = -0.5
SEED = 1021
K_BOLTZMANN = 1.380649e-23  # J/K
LIMITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "signoff", "sar_core.limits.toml")


class LoopError(RuntimeError):
    """A loop that cannot be run or read."""


def _is_prime(m):
    return m > 1 and all(m % d for d in range(2, int(math.isqrt(m)) + 1))


def input_range(wp, wn, cxp, cxn, vref):
    """(lo, hi): the input range (V) the weights give, [T(1) - LSB, T(M) + LSB]
    with the end-point LSB."""
    t = switchback.transitions(wp, wn, cxp, cxn, vref)
    lsb = switchback.dnl_inl(t)["lsb_v"]
    return t[0] - lsb, t[-1] + lsb


def full_scale(lo, hi):
    """The peak of the largest sine about zero inside [lo, hi]."""
    if not (lo < 0 < hi):
        raise LoopError(f"the range {lo!r} .. {hi!r} V does not hold zero: no sine about zero fits")
    return min(-lo, hi)


def ktc_noise_v(cxp, cxn, temp_c):
    """The differential rms of the kT/C sampled on both top plates (V)."""
    if not (cxp > 0 and cxn > 0):
        raise LoopError(f"C_X {cxp!r}, {cxn!r} F: not above zero")
    kelvin = temp_c + 273.15
    if not kelvin > 0:
        raise LoopError(f"temperature {temp_c!r} C is not above absolute zero")
    return math.sqrt(K_BOLTZMANN * kelvin * (1 / cxp + 1 / cxn))


def sine(amplitude, cycles=CYCLES, points=POINTS):
    """The coherent record: amplitude * sin(2 pi cycles n / points)."""
    if not _is_prime(cycles) or not 2 < cycles < points // 2:
        raise LoopError(f"{cycles} cycles: not a prime between 2 and {points // 2}")
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * cycles * n / points)


def spectrum(codes, cycles):
    """sndr_db, sfdr_db and enob of a coherent record of codes: no window;
    the signal is bin `cycles`, noise and distortion every other bin but DC,
    spurs the largest of them."""
    x = np.asarray(codes, dtype=float)
    points = len(x)
    if x.ndim != 1 or points < 16 or points & (points - 1):
        raise LoopError(f"a record of {points} codes: not a power of two of at least 16")
    if not np.all(np.isfinite(x)) or not np.all(x == np.round(x)):
        raise LoopError("the record holds a code that is not a whole number")
    if not 0 < cycles < points // 2:
        raise LoopError(f"signal bin {cycles} outside 1 .. {points // 2 - 1}")
    spec = np.abs(np.fft.rfft(x - x.mean())) ** 2
    spec[1:points // 2] *= 2                  # one-sided: both halves of each bin but DC and Nyquist
    spec[0] = 0.0
    signal = spec[cycles]
    rest = spec.copy()
    rest[cycles] = 0.0
    if not signal > 0:
        raise LoopError("no power in the signal bin")
    if not rest.sum() > 0:
        raise LoopError("no noise or distortion at all: the record cannot be a conversion")
    sndr = 10 * math.log10(signal / rest.sum())
    sfdr = 10 * math.log10(signal / rest.max())
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02}


def run(wp, wn, cxp, cxn, vref, temp_c, comparator_noise_v, input_noise_v=None, dbfs=AMPLITUDE_DBFS,
        cycles=CYCLES, points=POINTS, seed=SEED):
    """Convert the coherent sine at dbfs of full scale with kT/C of temp_c
    (or the given input_noise_v, rms V) added to each sample and
    comparator_noise_v (rms V) at each comparison; return the spectrum's
    figures with the amplitude, range and noises used."""
    lo, hi = input_range(wp, wn, cxp, cxn, vref)
    fs = full_scale(lo, hi)
    if not math.isfinite(dbfs) or not -60 <= dbfs:
        raise LoopError(f"amplitude {dbfs!r} dBFS is not a level to measure at")
    amplitude = fs * 10 ** (dbfs / 20)
    if input_noise_v is None:
        input_noise_v = ktc_noise_v(cxp, cxn, temp_c)
    for name, x in (("input noise", input_noise_v), ("comparator noise", comparator_noise_v)):
        if not (isinstance(x, (int, float)) and math.isfinite(x) and x >= 0):
            raise LoopError(f"{name} {x!r} V rms is not a number at or above zero")
    rng = np.random.default_rng(seed)
    vin = sine(amplitude, cycles, points) + rng.normal(0.0, 1.0, points) * input_noise_v
    beyond = np.flatnonzero((vin > hi) | (vin < lo))
    if beyond.size:
        k = int(beyond[0])
        raise LoopError(f"sample {k} is {float(vin[k])!r} V, beyond the range {lo!r} .. {hi!r} V "
                        f"({beyond.size} samples beyond it): an input beyond full scale is not converted")
    n = len(wp) + 1
    draws = rng.normal(0.0, 1.0, (points, n)) * comparator_noise_v
    codes = [switchback.convert(float(v), wp, wn, cxp, cxn, vref, noise=[float(d) for d in row])
             for v, row in zip(vin, draws)]
    out = spectrum(codes, cycles)
    out.update({"amplitude_v": amplitude, "amplitude_dbfs": dbfs, "full_scale_v": fs, "range_lo_v": lo,
                "range_hi_v": hi, "ktc_noise_uv": input_noise_v * 1e6,
                "comparator_noise_mv": comparator_noise_v * 1e3, "cycles": cycles, "points": points,
                "seed": seed})
    return out


def specified_noise_v(path=LIMITS):
    """The largest comparator noise the specification allows: the max of the
    row named noise (mV) in the locked limits, in V."""
    if not os.path.isfile(path):
        raise LoopError(f"{path}: no such limits file")
    with open(path, "rb") as f:
        try:
            limits = tomllib.load(f)
        except tomllib.TOMLDecodeError as e:
            raise LoopError(f"{path}: {e}") from None
    rows = [r for r in limits.get("spec", []) if r.get("name") == "noise"]
    if len(rows) != 1:
        raise LoopError(f"{path}: {len(rows)} rows named noise, not one")
    row = rows[0]
    if row.get("unit") != "mV" or not isinstance(row.get("max"), (int, float)) or isinstance(row.get("max"), bool):
        raise LoopError(f"{path}: the row noise has no max in mV ({row!r})")
    return row["max"] * 1e-3


def main(argv):
    if len(argv) != 1:
        raise LoopError("give the cell, the bench's cell in signoff/sar_core.toml, as the one argument")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not temp:
        raise LoopError("not set: SIGNOFF_TEMP")
    m = linearity.measure_all(argv[0], "loop")
    wp, wn, vref = m["wp"], m["wn"], m["vref"]
    if m["core"]:
        cxp, cxn = m["cx_open_p"], m["cx_open_n"]
        noise = comparator_noise.measure(argv[0], "loop_noise")
        comparator_noise_v = noise["noise_mv"] * 1e-3
        print(f"comparator noise: {noise['noise_mv']:g} mV rms, measured on the comparator inside {argv[0]} "
              f"by the noise bench's deck (loop_noise.sp): the larger common mode's preamplifier noise "
              f"{noise['noise_pre_mv']:g} mV and latch noise {noise['noise_latch_mv']:g} mV over the gain "
              f"{noise['gain']:g}")
    else:
        cxp, cxn = m["cxp"], m["cxn"]
        noise = {}
        comparator_noise_v = specified_noise_v()
        print(f"comparator noise: {comparator_noise_v * 1e3:g} mV rms, a stand-in (the specification's largest, "
              f"row noise): the cell {argv[0]} holds no comparator")
    res = run(wp, wn, cxp, cxn, vref, float(temp), comparator_noise_v)
    for k in ("sndr_db", "enob", "sfdr_db", "amplitude_v", "amplitude_dbfs", "full_scale_v", "range_lo_v",
              "range_hi_v", "ktc_noise_uv", "comparator_noise_mv"):
        print(f"{k} = {res[k]:.6g}")
    for k, v in noise.items():
        if k != "noise_mv":                 # comparator_noise_mv, printed above
            print(f"comparator_{k} = {v:.6g}")
    for k in ("cycles", "points", "seed"):
        print(f"{k} = {res[k]}")
    # the names the linearity bench prints: cx_p_ff with the input switches
    # closed, cx_open_p_ff open (the one the loop takes on the core)
    linearity.print_weights(wp, wn, m["cxp"], m["cxn"])
    if m["core"]:
        print(f"cx_open_p_ff = {cxp * 1e15:.9g}")
        print(f"cx_open_n_ff = {cxn * 1e15:.9g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LoopError, linearity.LinearityError, comparator_noise.NoiseError, switchback.SwitchbackError,
            OSError, ValueError) as e:
        print(f"loop: {e}", file=sys.stderr)
        sys.exit(1)
