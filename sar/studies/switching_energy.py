"""switching_energy: the reference energy of switchback, monotonic and
Vcm-based switching (finding O5; architecture section 3.2, energy), three ways:

1. the sums of "Improved 10-Bit 30-MS/s SAR ADC using Switchback Switching
   Method", section II B (paper_sum), against their closed forms
   (closed_form), exactly (fractions), at 6 .. 10 bits;
2. a charge model of each scheme (conversion): the top plates float from the
   end of sampling, each switching moves the bottom plates it names, and each
   reference delivers the charge that its plates take; averaged over every
   code, in two windows: the conversion (end of sampling to the last
   switching, the window of the sums) and the sampling-phase reset (the
   plates back to the sampling state, the top plates back to the input);
3. the charge that vrefp delivers in ngspice on the extracted cdac10 over the
   codes of the conversions bench (sar/studies/conversions.py), in the same
   two windows, against the charge model on the weights measured in the same
   run.

    python3 -m sar.studies.switching_energy build/conversions   (make energy)

writes doc/energy.md. The comparison with the paper gates nothing; the
study fails (exit 1) where a run cannot be read, where the model's
switchback mean is more than MODEL_TOL from the sum, or where ngspice's
conversion-window charge of a code is more than SPICE_TOL from the model's.

Schemes, per side, capacitances in units C (MSB first), bottom plates
between the references vrefp (Vref) and vrefn (0), and for Vcm-based also vcm
(Vref/2); D_k = 1 where the p side is the higher at comparison k:
- switchback (this design): 2^(n-2) C .. C and Cs = C whose bottom plate stays
  on a supply; sampling: the MSB on vrefp, the rest on vrefn; after comparison
  1 the higher side's MSB to vrefn, after comparison k = 2 .. n-1 the lower
  side's capacitor k to vrefp;
- monotonic: 2^(n-2) C .. C, C; sampling: all on vrefp; after comparison k =
  1 .. n-1 the higher side's capacitor k to vrefn;
- Vcm-based: 2^(n-2) C .. C, C; sampling: all on vcm; after comparison k =
  1 .. n-1 the higher side's capacitor k to vrefn, the lower side's to vrefp.
"""

import math
import os
import re
import sys
from fractions import Fraction

from sar import figures
from sar.benches import linearity
from sar.studies import conversions as conv

SCHEMES = ("switchback", "monotonic", "vcm")
NAMES = {"switchback": "switchback", "monotonic": "monotonic", "vcm": "Vcm-based"}
PAPER_10_BIT = {"switchback": 127.5, "monotonic": 255.5, "vcm": 170.2}  # CVref^2, as the paper prints them
MODEL_TOL = 0.01           # the model's switchback mean against the sum
SPICE_TOL = 0.05           # ngspice's conversion-window charge against the model's, a code
CORNER = "tt"


class EnergyError(RuntimeError):
    """A sum, a model or a run that cannot be taken."""


def _bits(n):
    if isinstance(n, bool) or not isinstance(n, int) or not 3 <= n <= 16:
        raise EnergyError(f"{n!r} bits: not a whole number in 3 .. 16")
    return n


def paper_sum(scheme, n):
    """The paper's average switching energy (CVref^2), term by term."""
    n = _bits(n)
    two = Fraction(2)
    if scheme == "switchback":
        return sum(two ** (n - 3 - i) for i in range(1, n - 1))
    if scheme == "monotonic":
        return sum(two ** (n - 2 - i) for i in range(1, n))
    if scheme == "vcm":
        return sum(two ** (n - 2 - 2 * i) * (2 ** i - 1) for i in range(1, n))
    raise EnergyError(f"no scheme {scheme!r}")


def closed_form(scheme, n):
    """The sums in closed form (geometric series): switchback 2^(n-3) - 1/2,
    monotonic 2^(n-2) - 1/2, Vcm-based (2^(n-1) + 2^-n)/3 - 1/2."""
    n = _bits(n)
    two = Fraction(2)
    if scheme == "switchback":
        return two ** (n - 3) - Fraction(1, 2)
    if scheme == "monotonic":
        return two ** (n - 2) - Fraction(1, 2)
    if scheme == "vcm":
        return (two ** (n - 1) + two ** (-n)) / 3 - Fraction(1, 2)
    raise EnergyError(f"no scheme {scheme!r}")


def reset_closed_form(n, cx_units=None):
    """Switchback's sampling-phase reset (CVref^2) for a DC input: the MSB
    that switched back returns to vrefp while the top plates return to the
    input; over both sides 2^(n-2) (1 - C/C_X), 2^(n-2) - 1/2 at C_X = 2^(n-1) C.
    (The switchings move the two top plates' sum by -Vref C/C_X in all: the
    MSB's fall less every other capacitor's rise once.)"""
    n = _bits(n)
    cx = Fraction(2) ** (n - 1) if cx_units is None else Fraction(cx_units)
    return Fraction(2) ** (n - 2) * (1 - 1 / cx)


def unit_arrays(scheme, n):
    """{side: (caps MSB first, other, bottom)} in units C, and the sampling
    state; no bottom-plate parasitic (bottom all 0), as the paper's sums."""
    n = _bits(n)
    if scheme == "switchback":
        caps, other, samp = [2 ** (n - 2 - i) for i in range(n - 1)], 1, ["vrefp"] + ["vrefn"] * (n - 2)
    elif scheme in ("monotonic", "vcm"):
        caps, other = [2 ** (n - 2 - i) for i in range(n - 1)] + [1], 0
        samp = [("vrefp" if scheme == "monotonic" else "vcm")] * n
    else:
        raise EnergyError(f"no scheme {scheme!r}")
    bottom = [0] * len(caps)
    return {"p": (caps, other, bottom), "n": (caps, other, bottom)}, samp


def measured_arrays(wp, wn, cxp, cxn, bp=None, bn=None):
    """switchback's arrays from measured weights (F): W[N-1] .. W[1] a side,
    C_X less their sum (Cs and the top plate's parasitics) as the other
    capacitance, and bp, bn (bit 1 first, F; zero where not given): each bit's
    bottom-plate parasitic to fixed nodes."""
    sides = {}
    for s, w, cx, b in (("p", wp, cxp, bp), ("n", wn, cxn, bn)):
        other = cx - math.fsum(w)
        if not (all(x > 0 for x in w) and other >= 0):
            raise EnergyError(f"side {s}: weights {w} and C_X {cx}: not a capacitor array")
        b = [0.0] * len(w) if b is None else list(b)
        if len(b) != len(w) or not all(isinstance(x, float) and x >= 0 for x in b):
            raise EnergyError(f"side {s}: bottom-plate parasitics {b}: not {len(w)} values at or above zero")
        sides[s] = (list(reversed(w)), other, list(reversed(b)))
    return sides, ["vrefp"] + ["vrefn"] * (len(wp) - 1)


def bottom_parasitics(qup, wp, wn, vref, coupling):
    """(bp, bn): each bit's charge from vrefp as it rises alone with the top
    plates held and every other bit at vrefn (qup {(side, bit): C}), over
    Vref, less its weight and its couplings to the other bits' nets
    (coupling {((side, bit), (side, bit)): F}): what it carries to fixed
    nodes (F, bit 1 first). Below zero fails."""
    out = []
    for s, w in (("p", wp), ("n", wn)):
        b = []
        for k, x in enumerate(w, 1):
            cc = sum(c for pair, c in coupling.items() if (s, k) in pair)
            c = qup[(s, k)] / vref - x - cc
            if c < 0:
                raise EnergyError(f"bit {k} of side {s} took {qup[(s, k)]!r} C from vrefp, less than its weight "
                                  "and couplings")
            b.append(c)
        out.append(b)
    return out[0], out[1]


def bit_coupling(coupling, n):
    """The couplings between bits' nets {((side, bit), (side, bit)): C} as
    couplings between plates of the model {((side, index), (side, index)): C}
    (index 0 the MSB)."""
    out = {}
    for ((s, k), (t, j)), c in coupling.items():
        for side, bit in ((s, k), (t, j)):
            if side not in ("p", "n") or not 1 <= bit <= n - 1:
                raise EnergyError(f"coupling of bit {bit} of side {side!r}: no such plate")
        if (s, k) == (t, j) or not c >= 0:
            raise EnergyError(f"coupling {(s, k)} to {(t, j)} of {c!r} F: not between two plates, at or above zero")
        out[((s, n - 1 - k), (t, n - 1 - j))] = c
    return out


def step(sides, before, after, volts, coupling=None, dx=None):
    """({source: charge delivered}, {side: dx}) as the bottom plates of both
    sides go from before to after ({side: [source a plate]}): dx, a top
    plate's move, from charge conservation where it floats (dx None), else
    as given. A plate's charge C (dV_bottom - dx), its parasitic's Cb
    dV_bottom and its couplings' Cc (dV_bottom - dV_other) come from the
    source it is on after the step."""
    coupling = coupling or {}
    for s, (caps, other, bottom) in sides.items():
        if len(bottom) != len(caps):
            raise EnergyError(f"{len(bottom)} bottom-plate parasitics for {len(caps)} capacitors")
        for state in (before[s], after[s]):
            if len(state) != len(caps) or any(x not in volts for x in state):
                raise EnergyError(f"state {state} does not fit {len(caps)} capacitors and sources {sorted(volts)}")
    dv = {(s, i): volts[a] - volts[b] for s in sides for i, (b, a) in enumerate(zip(before[s], after[s]))}
    if dx is None:
        dx = {s: sum(c * dv[(s, i)] for i, c in enumerate(caps)) / (sum(caps) + other)
              for s, (caps, other, _) in sides.items()}
    q = {}
    for s, (caps, _, bottom) in sides.items():
        for i, (c, cb) in enumerate(zip(caps, bottom)):
            src = after[s][i]
            q[src] = q.get(src, 0) + c * (dv[(s, i)] - dx[s]) + cb * dv[(s, i)]
    for (a, b), c in coupling.items():
        for x, y in ((a, b), (b, a)):
            src = after[x[0]][x[1]]
            q[src] = q.get(src, 0) + c * (dv[x] - dv[y])
    return q, dx


def switching(scheme, k, d):
    """The moves after comparison k with decision d: [(side, index, source)]."""
    hi, lo = ("p", "n") if d else ("n", "p")
    if scheme == "switchback":
        return [(hi, 0, "vrefn")] if k == 1 else [(lo, k - 1, "vrefp")]
    if scheme == "monotonic":
        return [(hi, k - 1, "vrefn")]
    if scheme == "vcm":
        return [(hi, k - 1, "vrefn"), (lo, k - 1, "vrefp")]
    raise EnergyError(f"no scheme {scheme!r}")


def conversion(scheme, code, n, sides, sampling, vref=1, coupling=None):
    """One conversion of a code: {"conv": {source: energy}, "reset": {source:
    energy}, "cm": [common-mode move from the sampled value at comparisons 1
    .. n]}; energy = the source's voltage x the charge it delivers (in C
    Vref^2 with unit capacitances and vref 1). coupling: between plates, as
    bit_coupling gives it."""
    n = _bits(n)
    try:
        d = conv.bits_of_code(code, n)
    except conv.ConversionsError as e:
        raise EnergyError(f"code {code!r} outside 0 .. {2 ** n - 1}") from e
    volts = {"vrefp": vref, "vrefn": 0 * vref, "vcm": vref / 2}
    state = {s: list(sampling) for s in "pn"}
    moved = {"p": 0, "n": 0}
    energy = {"conv": {}, "reset": {}}
    cm = [0 * vref]
    for k in range(1, n):
        new = {s: list(state[s]) for s in "pn"}
        for side, i, src in switching(scheme, k, d[k - 1]):
            new[side][i] = src
        q, dx = step(sides, state, new, volts, coupling)
        for s in "pn":
            moved[s] += dx[s]
        for src, x in q.items():
            energy["conv"][src] = energy["conv"].get(src, 0) + volts[src] * x
        state = new
        cm.append((moved["p"] + moved["n"]) / 2)
    q, _ = step(sides, state, {s: list(sampling) for s in "pn"}, volts, coupling,
                dx={s: -moved[s] for s in "pn"})
    for src, x in q.items():
        energy["reset"][src] = energy["reset"].get(src, 0) + volts[src] * x
    return {"conv": energy["conv"], "reset": energy["reset"], "cm": cm}


def reference_energy(result, window):
    """The energy the references deliver in a window (vrefp and vcm; vrefn is 0 V)."""
    return sum(v for src, v in result[window].items() if src != "vrefn")


def mean_energy(scheme, n):
    """The model's mean over every code of unit arrays (CVref^2, exact):
    {"conv": .., "reset": .., "vcm_conv": the Vcm source's share}."""
    sides, samp = unit_arrays(scheme, n)
    total = {"conv": Fraction(0), "reset": Fraction(0), "vcm_conv": Fraction(0)}
    for code in range(2 ** n):
        r = conversion(scheme, code, n, sides, samp, Fraction(1))
        total["conv"] += reference_energy(r, "conv")
        total["reset"] += reference_energy(r, "reset")
        total["vcm_conv"] += r["conv"].get("vcm", 0)
    return {k: v / 2 ** n for k, v in total.items()}


def read_run(path):
    """The conversions bench's command.log: {"wp", "wn", "cxp", "cxn" (F),
    "qup" {(side, bit): C}, "vin" {code: V}, "runs" {code: figures}}; every
    code of conv.CODES must be there."""
    if not os.path.isfile(path):
        raise EnergyError(f"{path}: no such run log")
    text = open(path).read()
    bits = list(range(1, conv.N_BITS))
    wp, wn, cxp, cxn = linearity.figures_of(text, bits)
    vin = {}
    for m in re.finditer(r"^vin_([0-9]+)_v = (\S+)\s*$", text, re.M):
        try:
            vin[int(m.group(1))] = float(m.group(2))
        except ValueError:
            raise EnergyError(f"{path}: vin_{m.group(1)}_v = {m.group(2)!r} is not a number") from None
    missing = [c for c in conv.CODES if c not in vin]
    if missing:
        raise EnergyError(f"{path}: no vin for codes {missing}")
    vref = re.findall(r"^vref_v = (\S+)\s*$", text, re.M)
    if len(vref) != 1:
        raise EnergyError(f"{path}: vref_v printed {len(vref)} times, not once")
    try:
        vref = float(vref[0])
    except ValueError:
        raise EnergyError(f"{path}: vref_v = {vref[0]!r} is not a number") from None
    if not vref > 0:
        raise EnergyError(f"{path}: vref_v = {vref!r}, not above zero")
    return {"wp": wp, "wn": wn, "cxp": cxp, "cxn": cxn, "vref": vref, "qup": conv.bottom_of(text, bits),
            "coupling": conv.coupling_of(text), "vin": vin, "runs": conv.figures_of(text, conv.CODES)}


def run_model(run):
    """The model of a run: {"full": arrays with the bottom-plate parasitics,
    "ideal": arrays without them, "coupling": between plates, "bp", "bn"}."""
    bp, bn = bottom_parasitics(run["qup"], run["wp"], run["wn"], run["vref"], run["coupling"])
    return {"full": measured_arrays(run["wp"], run["wn"], run["cxp"], run["cxn"], bp, bn),
            "ideal": measured_arrays(run["wp"], run["wn"], run["cxp"], run["cxn"]),
            "coupling": bit_coupling(run["coupling"], conv.N_BITS), "bp": bp, "bn": bn}


def spice_against_model(run, model):
    """[(code, q_spice_conv, q_model_conv, q_ideal_conv, q_spice_reset,
    q_model_reset)] (C): the model on the measured weights with the measured
    bottom-plate parasitics (q_model_*) and without them (q_ideal_conv)."""
    vref = run["vref"]
    out = []
    for c, r in run["runs"].items():
        m = conversion("switchback", c, conv.N_BITS, *model["full"], vref, model["coupling"])
        i = conversion("switchback", c, conv.N_BITS, *model["ideal"], vref)
        out.append((c, r["q_conv_c"], reference_energy(m, "conv") / vref, reference_energy(i, "conv") / vref,
                    r["q_reset_c"], reference_energy(m, "reset") / vref))
    return out


def apart(rows, tol=SPICE_TOL):
    """The codes whose ngspice conversion-window charge is more than tol of
    the model's (with bottom-plate parasitics) from it."""
    bad = []
    for row in rows:
        c, qs, qm = row[:3]
        if not qm > 0:
            raise EnergyError(f"code {c}: the model's charge is {qm!r}, not above zero")
        if abs(qs - qm) > tol * qm:
            bad.append(c)
    return bad


def report(run_dir, commit):
    n = conv.N_BITS
    log = os.path.join(run_dir, "spec", "conversions", CORNER, "command.log")
    run = read_run(log)
    wp, wn, cxp, cxn = run["wp"], run["wn"], run["cxp"], run["cxn"]
    vref = run["vref"]
    unit_f = (math.fsum(wp) + math.fsum(wn)) / (2 * (2 ** (n - 1) - 1))
    cv2 = unit_f * vref ** 2
    model = run_model(run)
    bp, bn = model["bp"], model["bn"]
    lines = ["# Switching energy", "",
             "Generated by `make energy` (sar/studies/switching_energy.py, on the",
             f"conversions bench at {CORNER}: sar/studies/conversions.py) at commit {commit}. Finding O5;",
             "architecture section 3.2 (energy). The comparison with the paper gates nothing.", "",
             "## The paper's sums and the charge model", "",
             "\"Improved 10-Bit 30-MS/s SAR ADC using Switchback Switching Method\", section II B,",
             "gives the average switching energy of each scheme as a sum; here each sum is",
             "taken term by term and against its closed form (exact fractions), and the",
             "charge model (the module's docstring) is averaged over every code of unit arrays",
             "(C_X = 2^(n-1) C a side, no parasitic) in the two windows. Energies in CVref^2.", "",
             "| bits | scheme | paper's sum | closed form | model, conversion | model, reset | model / sum |",
             "|---|---|---|---|---|---|---|"]
    for bits in range(6, 11):
        for s in SCHEMES:
            ps, cf, me = paper_sum(s, bits), closed_form(s, bits), mean_energy(s, bits)
            if ps != cf:
                raise EnergyError(f"{s} at {bits} bits: the sum {ps} is not its closed form {cf}")
            lines.append(f"| {bits} | {NAMES[s]} | {float(ps):.4f} | {float(cf):.4f} | {float(me['conv']):.4f} | "
                         f"{float(me['reset']):.4f} | {float(me['conv'] / ps):.5f} |")
            if s == "switchback" and abs(me["conv"] - ps) > MODEL_TOL * ps:
                raise EnergyError(f"the model's switchback mean {float(me['conv'])} at {bits} bits is more than "
                                  f"{MODEL_TOL:.0%} from the sum")
    lines += ["", f"At 10 bits the paper prints {PAPER_10_BIT['switchback']}, {PAPER_10_BIT['monotonic']} and "
              f"{PAPER_10_BIT['vcm']} CVref^2. Switchback's reset window has its own",
              f"closed form, 2^(n-2) (1 - C/C_X) = 2^(n-2) - 1/2 CVref^2 ({float(reset_closed_form(10))} at 10 bits): the",
              "MSB that switched back returns to vrefp while the top plates return to the input, so a",
              "whole Clk period of switchback draws about three times its sum. Monotonic and Vcm-based",
              "switching draw nothing in their reset windows in this model (the plates return to where they",
              "started from the sources that moved them); the Vcm source's net energy over every code is",
              f"{float(mean_energy('vcm', 10)['vcm_conv'])} CVref^2 at 10 bits.", "",
              "## ngspice on the extracted cdac10", "",
              f"The conversions bench at {CORNER} (signoff sim, `make energy`): the extracted cdac10 with its",
              "drivers, the top plates sampled through ideal switches, the drivers' inputs stepped through",
              "each code's switchback sequence (the code's own bits as the decisions), the charge that",
              "vrefp delivers integrated by the simulator. The model runs on the weights and C_X measured",
              f"in the same run (unit C = the mean of the 2 x 511 units' weights = {unit_f * 1e15:.4f} fF;",
              f"C_X = {cxp * 1e15:.1f}, {cxn * 1e15:.1f} fF; CVref^2 = {cv2 * 1e15:.4f} fJ at Vref = {vref} V),",
              "and with each bit's bottom-plate parasitic measured in the same run: the charge vrefp",
              "delivers as the bit rises alone with both top plates held, over Vref, less its weight and",
              "less its couplings to the other bits' nets, which the model takes from the extracted netlist",
              f"({len(run['coupling'])} pairs, {sum(run['coupling'].values()) * 1e15:.1f} fF in all) and charges by the "
              "difference of the two nets' moves. What is left sits on fixed nodes: the bottom plates'",
              "Metal5, Metal4 squares and Metal3 bridges beside and under the dummy plates and the Metal4",
              "shield (all on VSS), the Metal2 tap lines, the drivers' junctions, and the drivers' crowbar",
              "charge, counted here as a capacitance:", "",
              "| bit | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |", "|---" * 10 + "|",
              "| side p, bottom-plate parasitic (fF) | " + " | ".join(f"{x * 1e15:.2f}" for x in bp) + " |",
              "| side n, bottom-plate parasitic (fF) | " + " | ".join(f"{x * 1e15:.2f}" for x in bn) + " |",
              "| parasitic / weight, side p | " + " | ".join(f"{x / w:.3f}" for x, w in zip(bp, wp)) + " |", "",
              "Charge from vrefp (fC); the model with the bottom-plate parasitics is the one ngspice is held to",
              f"(within {SPICE_TOL:.0%}); the model without them is the paper's view.", "",
              "| code | Vin (mV) | conversion, ngspice | model | ngspice / model | model without parasitics | "
              "reset, ngspice | reset, model | conversion + reset, ngspice (CVref^2) |",
              "|---|---|---|---|---|---|---|---|---|"]
    rows = spice_against_model(run, model)
    for c, qs, qm, qi, rs, rm in rows:
        lines.append(f"| {c} | {run['vin'][c] * 1e3:.3f} | {qs * 1e15:.2f} | {qm * 1e15:.2f} | {qs / qm:.4f} | "
                     f"{qi * 1e15:.2f} | {rs * 1e15:.2f} | {rm * 1e15:.2f} | {(qs + rs) * vref / cv2:.2f} |")

    def mean(i):
        return sum(r[i] for r in rows) / len(rows) * vref / cv2

    every = [conversion("switchback", c, n, *model["full"], vref, model["coupling"]) for c in range(2 ** n)]
    all_conv = sum(reference_energy(r, "conv") for r in every) / 2 ** n
    all_reset = sum(reference_energy(r, "reset") for r in every) / 2 ** n
    bad = apart(rows)
    ratios = [r[1] / r[2] for r in rows]
    lines += ["", f"Over these {len(rows)} codes (CVref^2): conversion window {mean(1):.2f} in ngspice, "
              f"{mean(2):.2f} from the model with the parasitics (ngspice / model {min(ratios):.4f} .. "
              f"{max(ratios):.4f} a code), {mean(3):.2f} without them; reset window {mean(4):.2f} in ngspice, "
              f"{mean(5):.2f} from the model, {float(reset_closed_form(10)):.1f} from the closed form for unit "
              "arrays. The codes are a fixed set, not a uniform draw, so their mean is not the all-code mean of the "
              "table above.", ""]
    lines += [f"The model with the parasitics over every code, this cdac10 at {CORNER}: conversion window "
              f"{all_conv / cv2:.2f} CVref^2 ({all_conv * 1e12:.3f} pJ), reset window {all_reset / cv2:.2f} CVref^2 "
              f"({all_reset * 1e12:.3f} pJ), {(all_conv + all_reset) * 1e12:.3f} pJ a conversion in all; the paper's "
              f"sum is {PAPER_10_BIT['switchback']} CVref^2 ({PAPER_10_BIT['switchback'] * cv2 * 1e12:.3f} pJ with this "
              "unit C).", ""]
    lines += ["The parasitics come from single-bit steps of the same netlist in the same run, so the agreement",
              "checks the model's sums over each code's sequence (the top-plate terms, the couplings, which",
              "plates are up when each one moves), not the parasitics on their own; the ideal model's column",
              "shows how far from the paper's view they put this layout.", ""]
    if bad:
        lines.append(f"Codes whose ngspice conversion charge is more than {SPICE_TOL:.0%} from the model's: {bad}.")
    else:
        lines.append(f"Every code's ngspice conversion charge is within {SPICE_TOL:.0%} of the model's.")
    lines.append("")
    return "\n".join(lines), bad


def main(argv):
    if len(argv) != 1:
        raise EnergyError("give the run folder of the conversions bench (signoff sim ... --out DIR)")
    text, bad = report(argv[0], figures.commit_name(generated=conv.GENERATED))
    figures.write_doc(os.path.join(figures.ROOT, "doc"), "energy.md", text)
    if bad:
        raise EnergyError(f"codes {bad}: ngspice's conversion charge is more than {SPICE_TOL:.0%} from the model's")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (EnergyError, conv.ConversionsError, linearity.LinearityError, figures.FigureError, OSError) as e:
        print(f"switching_energy: {e}", file=sys.stderr)
        sys.exit(1)
