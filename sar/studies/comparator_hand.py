"""The comparator's hand calculations (doc/comparator.md), from its operating
point as the opoint bench prints it (sar/studies/comparator_op.sp) and the
kit's mismatch parameters. Each returns its figure and the terms it summed.

The comparator's structure these formulas assume is sar/comparator.py's: per
side four input devices (MA1..MA4 of cmp_pre_pair) and one triode load (MA1
of cmp_pre_load); the latch input device MA1 of cmp_latch_pair (two fingers).
"""

import math
import os
import re

K_BOLTZMANN = 1.380649e-23

# devices of one side, as drawn (W, L in um; fingers); a side of the input
# pair is four devices in parallel
INPUT = {"w_um": 10.0, "l_um": 0.25, "count": 4, "kind": "pmos"}
LOAD = {"w_um": 1.0, "l_um": 1.9, "count": 1, "kind": "nmos"}
LATCH = {"w_um": 5.6, "l_um": 0.5, "count": 1, "kind": "pmos", "fingers": 2}

MISMATCH_LIB = os.path.join("libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
_PARAMS = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")


class HandError(ValueError):
    """An operating point or a kit file that the calculation cannot use."""


def kit_mismatch(pdk_root=None):
    """{kind: {delvto_mm, factuo_mm, dw_mm, dl_mm}} from the kit's lv MOS mismatch
    parameters (one sigma: delvto in V um, factuo relative um, dw and dl in m)."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise HandError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", MISMATCH_LIB)
    if not os.path.isfile(path):
        raise HandError(f"{path}: no such file")
    text = open(path).read()
    out = {}
    for kind in ("nmos", "pmos"):
        out[kind] = {}
        for p in _PARAMS:
            m = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{p}\s*=\s*(\S+)\s*$", text, re.M)
            if not m:
                raise HandError(f"{path}: no parameter sg13g2_lv_{kind}_{p}")
            try:
                out[kind][p] = float(m.group(1))
            except ValueError:
                raise HandError(f"{path}: sg13g2_lv_{kind}_{p} is {m.group(1)!r}, not a number") from None
    return out


def _need(op, *names):
    for n in names:
        if n not in op:
            raise HandError(f"the operating point has no figure {n}")
        if not isinstance(op[n], (int, float)) or op[n] != op[n]:
            raise HandError(f"figure {n} is {op[n]!r}")
    return [float(op[n]) for n in names]


def preamp(op, cm="cm0p6"):
    """Gain, output resistance and capacitance of the preamplifier at one
    input common mode: R_out = 1 / (g_load + 4 gds_in), A1 = 4 gm R_out,
    C_out = 1 / (2 pi f3 R_out)."""
    gm, gds, gl, f3 = _need(op, f"pre_gm_us_{cm}", f"pre_gds_us_{cm}", f"load_gds_us_{cm}", f"f3_mhz_{cm}")
    if min(gm, gl, f3) <= 0 or gds < 0:
        raise HandError(f"operating point at {cm}: gm, load conductance and f3 must be positive")
    n = INPUT["count"]
    r_out = 1.0 / ((gl + n * gds) * 1e-6)
    gain = n * gm * 1e-6 * r_out
    c_out = 1.0 / (2 * math.pi * f3 * 1e6 * r_out)
    return {"gm_side_s": n * gm * 1e-6, "g_load_s": gl * 1e-6, "r_out_ohm": r_out, "gain": gain,
            "c_out_f": c_out}


def preamp_noise_mv(op, temp_c, cm="cm0p6", gamma_in=1.0, gamma_load=1.0):
    """Input-referred rms noise of the preamplifier: on each side the input
    devices' channel noise 4kT gamma gm and the triode load's 4kT g_load, into
    R_out and integrated over the single output pole, 1 / (4 R_out C_out);
    the two sides added and referred to the input by A1:
        v_in^2 = 2 * 4kT (gamma_in gm + gamma_load g_load) R_out / (4 C_out) / A1^2.
    gamma_in = 1 for the input devices, short (L = 0.25 um, twice the least
    length) and in moderate inversion (I/gm near 50 mV); gamma_load = 1 for a
    device in triode. Channel noise only: the models' induced gate noise and
    flicker noise are left out."""
    p = preamp(op, cm)
    kt = K_BOLTZMANN * (temp_c + 273.15)
    i2 = 4 * kt * (gamma_in * p["gm_side_s"] + gamma_load * p["g_load_s"])
    v2_out = 2 * i2 * p["r_out_ohm"] / (4 * p["c_out_f"])
    return math.sqrt(v2_out) / p["gain"] * 1e3, p


def _device_sigma(mm, dev, over_gm_v):
    """One side's sigma of the input-referred offset (V) from one device
    group: delvto over the group's area, plus the current mismatch (factuo,
    dw over W, dl over L) times I/gm."""
    area = dev["w_um"] * dev["l_um"] * dev["count"]
    dvt = mm["delvto_mm"] / math.sqrt(area)
    rel = math.sqrt((mm["factuo_mm"] / math.sqrt(area)) ** 2
                    + (mm["dw_mm"] * 1e6 / dev["w_um"]) ** 2 / dev["count"]
                    + (mm["dl_mm"] * 1e6 / dev["l_um"]) ** 2 / dev["count"])
    return math.hypot(dvt, rel * over_gm_v)


def offset_sigma_mv(op, mismatch, cm="cm0p6"):
    """Pelgrom estimate of the comparator's offset sigma: the input pair, the
    loads (a triode load's resistance mismatch, read as an input pair current
    mismatch times I/gm of the input devices) and the latch input pair divided
    by A1; each pair sqrt(2) times one side. The latch's cross-coupled devices
    and resets are left out (they reach the input through the latch's own
    integration gain as well)."""
    ids, gm = _need(op, f"pre_ids_ua_{cm}", f"pre_gm_us_{cm}")
    l_ids, l_gm, l_vsg, l_vth = _need(op, "latch_ids_ua", "latch_gm_us", "latch_vsg_mv", "latch_vth_mv")
    if min(ids, gm, l_ids, l_gm) <= 0:
        raise HandError("currents and transconductances must be positive")
    p = preamp(op, cm)
    over_gm_in = ids / gm
    pair = math.sqrt(2) * _device_sigma(mismatch["pmos"], INPUT, over_gm_in)
    # a triode load: delta R / R = delta Vth / (Vgs - Vth - Vds/2) (+) current terms,
    # taken here with Vgs - Vth - Vds/2 = 0.6 V
    mm_n = mismatch["nmos"]
    area = LOAD["w_um"] * LOAD["l_um"]
    rel_r = math.sqrt((mm_n["delvto_mm"] / math.sqrt(area) / 0.6) ** 2 + (mm_n["factuo_mm"] / math.sqrt(area)) ** 2
                      + (mm_n["dw_mm"] * 1e6 / LOAD["w_um"]) ** 2 + (mm_n["dl_mm"] * 1e6 / LOAD["l_um"]) ** 2)
    load = math.sqrt(2) * rel_r * over_gm_in
    latch = math.sqrt(2) * _device_sigma(mismatch["pmos"], LATCH, l_ids / l_gm) / p["gain"]
    terms = {"input_pair_mv": pair * 1e3, "loads_mv": load * 1e3, "latch_pair_mv": latch * 1e3, "gain": p["gain"]}
    return math.sqrt(pair ** 2 + load ** 2 + latch ** 2) * 1e3, terms


def latch_finger_shift_mv(op, cm="cm0p6"):
    """The offset that one finger less on a latch input device of n fingers
    makes, referred to the comparator's input: in square law the short side
    needs sqrt(n / (n - 1)) times the overdrive for the same current, so
    shift = Vov (sqrt(n / (n - 1)) - 1) / A1 (about Vov / (2 n A1) for large n)."""
    vsg, vth = _need(op, "latch_vsg_mv", "latch_vth_mv")
    if vsg <= vth:
        raise HandError("the latch input device is not above threshold at the noise bench's bias")
    n = LATCH["fingers"]
    gain = preamp(op, cm)["gain"]
    return (vsg - vth) * (math.sqrt(n / (n - 1)) - 1) / gain


# the latch's devices on la at its metastable point (comparator_op.sp): drains
# (junction and the gate-drain overlap to lb), gates of the cross-coupled pair
# (intrinsic, source overlap, and the gate-drain overlap to lb) and the output
# inverter's gates (their drain overlap to outn)
_LA_DRAINS = ("mxa", "pa")
_LA_GATES_CROSS = ("mxb", "pb")
_LA_GATES_INVERTER = ("mib", "mpib")


def latch_node_ff(op):
    """The devices' capacitance on la while the latch regenerates (fF): each
    capacitance from la to a net that stays put counted once, each one to lb
    (which swings the other way) twice, and the output inverter's gate-drain
    overlap twice (its output swings about as much as its input, the other
    way). The reset MRA's drain: junction and overlap to clkb, once."""
    names = []
    for d in _LA_DRAINS:
        names += [f"meta_{d}_cjd_ff", f"meta_{d}_cgdol_ff"]
    for g in _LA_GATES_CROSS + _LA_GATES_INVERTER:
        names += [f"meta_{g}_cgg_ff", f"meta_{g}_cgsol_ff", f"meta_{g}_cgdol_ff"]
    names += ["meta_mra_cjd_ff", "meta_mra_cgdol_ff"]
    v = dict(zip(names, _need(op, *names)))
    if min(v.values()) < 0:
        raise HandError("a device capacitance on la is negative")
    total = v["meta_mra_cjd_ff"] + v["meta_mra_cgdol_ff"]
    for d in _LA_DRAINS:
        total += v[f"meta_{d}_cjd_ff"] + 2 * v[f"meta_{d}_cgdol_ff"]
    for g in _LA_GATES_CROSS + _LA_GATES_INVERTER:
        total += v[f"meta_{g}_cgg_ff"] + v[f"meta_{g}_cgsol_ff"] + 2 * v[f"meta_{g}_cgdol_ff"]
    return total


def regeneration_tau_ps(op, wiring_la_ff):
    """The latch's regeneration time constant at its metastable point,
    tau = C_la / (gm_n + gm_p): both cross-coupled pairs' gm, the devices'
    capacitance on la (latch_node_ff) and its extracted wiring (la to lb
    counted twice). The PMOS pair's sources p and q are taken as fixed,
    which they are not quite (they carry the latch input pair's drains)."""
    gm_n, gm_p = _need(op, "meta_gm_n_us", "meta_gm_p_us")
    if min(gm_n, gm_p) <= 0 or wiring_la_ff < 0:
        raise HandError("the metastable point's gm must be positive and the wiring not negative")
    c_ff = latch_node_ff(op) + wiring_la_ff
    return c_ff * 1e-15 / ((gm_n + gm_p) * 1e-6) * 1e12, {"c_la_ff": c_ff, "gm_us": gm_n + gm_p}


def kickback_mv(op, wiring, on_mv, op_mv, cx_ff, cm="cm0p6"):
    """The differential top-plate kick (v(inp) - v(inn), mV) that changes on and
    op (mV) of the preamplifier's outputs put through the charge they move:
    each input's gate-drain capacitance to its own output (four input devices,
    overlap and intrinsic, from the operating point) and the extracted wiring
    from each input to each output, over C_X (fF). wiring: {(input, output): fF}
    for inp and inn against on and op. The PMOS inp drives on, inn drives op."""
    cgdol, cgd = _need(op, f"pre_cgdol_ff_{cm}", f"pre_cgd_ff_{cm}")
    if cx_ff <= 0:
        raise HandError("C_X must be positive")
    dev = INPUT["count"] * (cgdol + abs(cgd))
    try:
        w = {k: float(wiring[k]) for k in (("inp", "on"), ("inp", "op"), ("inn", "on"), ("inn", "op"))}
    except KeyError as e:
        raise HandError(f"no wiring capacitance for {e.args[0]}") from None
    q_p = (dev + w[("inp", "on")]) * on_mv + w[("inp", "op")] * op_mv
    q_n = (dev + w[("inn", "op")]) * op_mv + w[("inn", "on")] * on_mv
    return (q_p - q_n) / cx_ff, {"c_gd_side_ff": dev, **{f"{a}_{b}_ff": v for (a, b), v in w.items()}}
