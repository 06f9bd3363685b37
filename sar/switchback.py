"""The switchback SAR conversion (architecture section 3.1) from capacitor
weights, and its DNL and INL by the end-point method.

Each side (p and n) has a top plate X of total capacitance C_X (everything on
the top plate: the DAC's bit capacitors, the sampling capacitor Cs whose
bottom plate stays on VSS, parasitics) and an (N-1)-bit reference DAC of bit
weights W[1] .. W[N-1] (farads as seen at the top plate; W[N-1] is the MSB,
nominally 2^(N-2) units, W[1] one unit). N runs from 6 to 10. A side's
weights are a list, index 0 = W[1], the LSB capacitor.

Top-plate sampling: the differential input Vin = V(X_p) - V(X_n) is sampled
with every DAC bottom plate preset, the MSB to Vrefp and all others to Vrefn
(Vref = Vrefp - Vrefn). Comparison 1 is made with nothing switched. After it
the MSB capacitor of the higher side switches back from Vrefp to Vrefn (that
top plate falls by Vref W[N-1] / C_X). After each later comparison k
(k = 2 .. N-1) one capacitor of the lower side switches from Vrefn up to
Vrefp (that top plate rises by Vref W[N-k] / C_X), so the capacitors switch in
the order W[N-2], W[N-3], .., W[1]. N comparisons, N-1 switchings; the code is
D1 D2 .. DN read as a binary number, D1 the most significant bit. Every
comparison decides D = 1 if the running differential V = V(X_p) - V(X_n) is
above zero, D = 0 at or below it.

With ideal weights (W[k] = 2^(k-1) C, C_X = 2^(N-1) C: Cs = 1 C, no
parasitic) the transitions are those of an ideal N-bit ADC over -Vref..+Vref:
T(m) = (m - 2^(N-1)) LSB, LSB = 2 Vref / 2^N.

A switching's shift does not depend on Vin, so the binary search never makes
the code fall as Vin rises; a transition list from transitions() that
decreases means that thresholds have crossed and codes are missing from the
conversion. dnl_inl() reports that as a DNL below -1 and does not reorder.
Beside such a crossing a code's DNL is not its width in the conversion:
codes whose DNL is above -1 can be missing too.

Anything that is not a finite number, a weight or C_X not above zero, a C_X
below the sum of its side's weights, sides of unequal length, an N outside
6 .. 10, fails with SwitchbackError; nothing is read as zero or skipped.
"""

import math
import numbers

N_MIN = 6
N_MAX = 10
VREF_V = 1.2


class SwitchbackError(ValueError):
    """Weights, an input or a transition list that the conversion cannot take."""


def _number(x, what):
    if isinstance(x, bool) or not isinstance(x, numbers.Real) or not math.isfinite(x):
        raise SwitchbackError(f"{what} is {x!r}, not a finite number")
    return float(x)


def _side(w, cx, name):
    """One side's weights and C_X as floats, checked."""
    if not isinstance(w, (list, tuple)):
        raise SwitchbackError(f"weights of side {name} are {type(w).__name__}, not a list")
    w = [_number(x, f"weight {k} of side {name}") for k, x in enumerate(w, 1)]
    for k, x in enumerate(w, 1):
        if x <= 0:
            raise SwitchbackError(f"weight {k} of side {name} is {x!r} F, not above zero")
    cx = _number(cx, f"C_X of side {name}")
    if cx <= 0:
        raise SwitchbackError(f"C_X of side {name} is {cx!r} F, not above zero")
    total = math.fsum(w)
    if cx < total:
        # C_X holds every bit capacitor and more (Cs, parasitics), never less
        raise SwitchbackError(f"C_X of side {name} is {cx!r} F, below the sum of its weights {total!r} F")
    return w, cx


def _sides(wp, wn, cxp, cxn, vref):
    wp, cxp = _side(wp, cxp, "p")
    wn, cxn = _side(wn, cxn, "n")
    if len(wp) != len(wn):
        raise SwitchbackError(f"side p has {len(wp)} weights, side n {len(wn)}")
    n = len(wp) + 1
    if not N_MIN <= n <= N_MAX:
        raise SwitchbackError(f"{len(wp)} weights a side make N = {n} bits, not {N_MIN} .. {N_MAX}")
    vref = _number(vref, "Vref")
    if vref <= 0:
        raise SwitchbackError(f"Vref is {vref!r} V, not above zero")
    return wp, wn, cxp, cxn, vref, n


def _shift_v(k, d, n, wp, wn, cxp, cxn, vref):
    """The change of V = V(X_p) - V(X_n) by the switching after comparison k
    with decision d: the capacitor W[N-k] of the higher side switches down
    after comparison 1, of the lower side up after the later ones."""
    b = n - k - 1                          # list index of W[N-k]
    if k == 1:
        return -vref * wp[b] / cxp if d else vref * wn[b] / cxn
    return -vref * wn[b] / cxn if d else vref * wp[b] / cxp


def convert(vin, wp, wn, cxp, cxn, vref=VREF_V, noise=None):
    """The code (0 .. 2^N - 1) for a differential input vin (V). noise, where
    given, is the comparator's input-referred noise at each of the N
    comparisons (V, one value a comparison): comparison k decides on
    V + noise[k-1], and the switchings move V alone."""
    wp, wn, cxp, cxn, vref, n = _sides(wp, wn, cxp, cxn, vref)
    v = _number(vin, "Vin")
    if noise is None:
        noise = [0.0] * n
    if not isinstance(noise, (list, tuple)) or len(noise) != n:
        raise SwitchbackError(f"noise must be {n} values, one a comparison, not {noise!r}")
    noise = [_number(x, f"noise at comparison {k}") for k, x in enumerate(noise, 1)]
    code = 0
    for k in range(1, n + 1):
        d = 1 if v + noise[k - 1] > 0 else 0   # zero decides 0
        code = 2 * code + d
        if k < n:
            v += _shift_v(k, d, n, wp, wn, cxp, cxn, vref)
    return code


def transitions(wp, wn, cxp, cxn, vref=VREF_V):
    """[T(1), .., T(2^N - 1)] (V), T(m) the input between codes m-1 and m.

    Codes m-1 and m share the decisions before comparison k, the most
    significant bit where they differ (m has a 1 there); T(m) is the input at
    which V at comparison k is zero: minus the sum of the shifts of the
    switchings along that shared prefix."""
    wp, wn, cxp, cxn, vref, n = _sides(wp, wn, cxp, cxn, vref)
    out = []
    for m in range(1, 2 ** n):
        b = (m & -m).bit_length() - 1      # the bit position where m-1 and m first differ
        k = n - b                          # its comparison
        prefix = [(m >> (n - j)) & 1 for j in range(1, k)]
        shifts = [_shift_v(j, d, n, wp, wn, cxp, cxn, vref) for j, d in enumerate(prefix, 1)]
        out.append(-math.fsum(shifts))
    return out


def decisions(code, n):
    """The decisions D1 .. DN of an N-bit code, D1 the most significant."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** n:
        raise SwitchbackError(f"code {code!r} is not a whole number in 0 .. {2 ** n - 1}")
    return [(code >> (n - k)) & 1 for k in range(1, n + 1)]


def residue_v(vin, code, wp, wn, cxp, cxn, vref=VREF_V):
    """V = V(X_p) - V(X_n) (V) once the N-1 switchings of the code's own
    decisions have all been made, from a differential input vin: the
    residue that the last comparison decides on."""
    wp, wn, cxp, cxn, vref, n = _sides(wp, wn, cxp, cxn, vref)
    v = _number(vin, "Vin")
    d = decisions(code, n)
    return v + math.fsum(_shift_v(k, d[k - 1], n, wp, wn, cxp, cxn, vref) for k in range(1, n))


def code_centres(wp, wn, cxp, cxn, vref, codes):
    """{code: differential input (V) at the centre of the code} in the
    switchback conversion of these weights: halfway between the code's two
    transitions; codes 0 and 2^N - 1 half an end-point LSB beyond their one
    transition. A code outside 0 .. 2^N - 1 fails."""
    t = transitions(wp, wn, cxp, cxn, vref)
    lsb = dnl_inl(t)["lsb_v"]
    top = len(t)
    out = {}
    for c in codes:
        if isinstance(c, bool) or not isinstance(c, int) or not 0 <= c <= top:
            raise SwitchbackError(f"code {c!r} is not a whole number in 0 .. {top}")
        lo = t[c - 1] if c >= 1 else t[0] - lsb
        hi = t[c] if c < top else t[-1] + lsb
        out[c] = (lo + hi) / 2
    return out


def dnl_inl(t):
    """DNL and INL (LSB) of a transition list t = [T(1), .., T(M)] (V), end-point method.

    LSB = (T(M) - T(1)) / (M - 1); DNL of code m (1 .. M-1) = (T(m+1) - T(m)) / LSB - 1;
    INL at T(m) (m = 1 .. M) = (T(m) - T(1)) / LSB - (m - 1). Returns a dict:
    lsb_v, dnl_lsb {code: DNL}, inl_lsb {m: INL}, dnl_max_lsb, dnl_max_code,
    dnl_min_lsb, dnl_min_code, inl_max_lsb, inl_max_code, inl_min_lsb,
    inl_min_code; where an extreme is shared, the lowest code is named."""
    if not isinstance(t, (list, tuple)):
        raise SwitchbackError(f"transitions are {type(t).__name__}, not a list")
    if len(t) < 3:
        raise SwitchbackError(f"{len(t)} transitions; the end-point method needs at least 3")
    t = [_number(x, f"T({m})") for m, x in enumerate(t, 1)]
    lsb = (t[-1] - t[0]) / (len(t) - 1)
    if not lsb > 0:
        raise SwitchbackError(f"end-point LSB is {lsb!r} V (T(1) = {t[0]!r}, T({len(t)}) = {t[-1]!r}), not above zero")
    dnl = {m: (t[m] - t[m - 1]) / lsb - 1 for m in range(1, len(t))}
    inl = {m: (t[m - 1] - t[0]) / lsb - (m - 1) for m in range(1, len(t) + 1)}
    out = {"lsb_v": lsb, "dnl_lsb": dnl, "inl_lsb": inl}
    for name, values in (("dnl", dnl), ("inl", inl)):
        hi = max(values, key=lambda m: (values[m], -m))
        lo = min(values, key=lambda m: (values[m], m))
        out.update({f"{name}_max_lsb": values[hi], f"{name}_max_code": hi,
                    f"{name}_min_lsb": values[lo], f"{name}_min_code": lo})
    return out
