"""sampled_charge: the charge that the core's top plates hold when the
sampling switches open, against the line that the conversion assumes
(finding Q1; architecture sections 3.1 and 3.2). doc/sar_core.md gives the
method and the figures.

    signoff sim signoff/sar_core.toml sampled_charge --corner CORNER   (the extracted core; --schematic its schematic)

First the weights and C_X of both sides, measured as the conv bench measures
them (conv.measure_weights: the plates held at 0.6 V, the comparator's input
switches open as they are when the sampling switches open), C_X again with
the input switches closed (cx_conv), and the centre of each code of CODES
from the switchback conversion of the weights. Then one transient
(sampled_charge.sp) in the core's own sampling sequence: a Clk of the conv
bench's period, high first; sample, sample_b, hold and hold_b made from it
by the same kit cells as the SAR control makes them (sar/logic/sar_control.v:
sg13g2_buf_4 and sg13g2_inv_4 of Clk; the same of Clk OR Clk through two
sg13g2_dlygate4sd3_1); the comparator's clock clkc low all through (in
reset, as the control holds it while sampling). Input K is sampled in the
K-th Clk high half; SET_NS after Clk falls every driver input steps at once
to the state that the code's own decisions leave, and READ_NS after the fall
(about when the conversion's last decision comes) the plates' differential
is read: the residue. With the comparator's inputs on the plates the
residue is the sampled charge's over cx_conv; times cx / cx_conv it is on
the model's scale. Its difference from the switchback conversion's residue
of the same input and code on the measured weights (switchback.residue_v),
in LSB of 2 Vref / 1024, is the departure: what the last comparison sees
beyond the line of the weights and C_X.

The sampling switches' part is read apart in the same run: the step of the
plates' differential from INJ_BEFORE_NS before the Clk fall (the switches
on, the plates settled to the input) to ISO_MARGIN_NS before hold_b passes
ISO_LEVEL of the supply (the comparator's input switches about to close),
where sample and sample_b must already be past that level (or the run
fails). The rest of the departure, departure less the switches' part, is
the comparator's: sampled_charge_lsb is its largest magnitude over the
inputs, switch_injection_lsb the switches' part's, departure_lsb the whole's.

Prints the weights, cx_conv_p_ff, cx_conv_n_ff, vref_v, and for each code C:
vin_C_v, res_C_v (measured), model_C_v, departure_C_lsb, inj_C_lsb,
charge_C_lsb; then sampled_charge_lsb, switch_injection_lsb and
departure_lsb. A missing file or figure, a failed or early-ended run, a
split that the switches' timing does not allow, or a sweep that does not
reach both ends of the range exits non-zero.
"""

import math
import os
import re
import sys

from sar import switchback
from sar.benches import conv, linearity

N_BITS = 10
# eighteen codes across the range, mirror pairs about the middle (C and
# 1023 - C), with 256 and 767 (the low common-mode codes) among them
CODES = (16, 64, 128, 192, 256, 320, 384, 448, 511, 512, 575, 639, 703, 767, 831, 895, 959, 1007)
# a sweep must reach within this many codes of both ends of the range
END_CODES = 32
CLK_PERIOD_NS = conv.CLK_PERIOD_NS
EDGE_NS = conv.EDGE_NS
SET_NS = 10.0            # the drivers step this long after the Clk fall
READ_NS = 40.0          # the residue is read this long after the Clk fall
INJ_BEFORE_NS = 1.0
ISO_LEVEL = 0.1          # the isolation switches start to close as hold_b passes 10 % of the supply
ISO_MARGIN_NS = 0.02     # the switches' part is read this long before that
RETURN_NS = 0.5          # drivers back to the sampling state after Clk rises
WARMUP = 1               # windows before the first that is read
SAMPLING_STATE = {f"d{s}{k}": (0 if k == N_BITS - 1 else 1) for s in "pn" for k in range(1, N_BITS)}


class SampledChargeError(RuntimeError):
    """A run that cannot give the sampled charge's figures."""


def lsb_v(vref):
    return 2 * vref / 2 ** N_BITS


def driver_state(code):
    """{driver input: 0 or 1} once the code's own decisions are all made:
    D1 = 1 puts dp9 high (the p side's MSB back to vrefn), D1 = 0 dn9; a later
    decision k (2 .. 9) pulls dn(10-k) low for D = 1, dp(10-k) for D = 0."""
    d = switchback.decisions(code, N_BITS)
    state = dict(SAMPLING_STATE)
    state["dp9" if d[0] else "dn9"] = 1
    for k in range(2, N_BITS):
        state[f"dn{N_BITS - k}" if d[k - 1] else f"dp{N_BITS - k}"] = 0
    return state


def fall_ns(i):
    """The Clk fall that ends input i's sampling (i from 0)."""
    return i * CLK_PERIOD_NS + CLK_PERIOD_NS / 2


def stop_ns(n):
    return fall_ns(n - 1) + READ_NS + 1.0


def driver_pwl(name, codes, vdd):
    """The pwl points of one driver input through the run."""
    level = {0: 0.0, 1: vdd}
    pts = [f"0 {level[SAMPLING_STATE[name]]!r}"]
    for i, c in enumerate(codes):
        a, b = SAMPLING_STATE[name], driver_state(c)[name]
        t = fall_ns(i) + SET_NS
        pts += [f"{t!r}n {level[a]!r}", f"{t + EDGE_NS!r}n {level[b]!r}"]
        t = (i + 1) * CLK_PERIOD_NS + RETURN_NS
        pts += [f"{t!r}n {level[b]!r}", f"{t + EDGE_NS!r}n {level[a]!r}"]
    return " ".join(pts)


def deck(header, netlist, stdcells, core_ports, vdd, centres, codes, cell="sar_core"):
    """The transient: centres the inputs (V), codes their codes, in order,
    after one warm-up window that samples and sets the last of them and is
    not read: the bootstrapped switches' capacitors charge only while Clk
    is low, and the run starts with Clk high, so that every input read
    follows a Clk low half as in a conversion. The run starts from every
    node at 0 V (uic), as the conv bench's does: ngspice's operating point
    of the bootstrapped switches, whose capacitors have no path to a
    supply while sampling, failed at ss_cold; the warm-up window settles
    the circuit."""
    n = len(centres)
    centres = [centres[-1]] + list(centres)
    codes = [codes[-1]] + list(codes)
    half = CLK_PERIOD_NS / 2
    core = {p: p for p in conv.CORE_SIGNALS}
    core.update({"clkc": "0", "vrefp": "vrefp", "vrefn": "0", "VDD": "vdd", "VSS": "0"})
    core = conv.core_nets(core_ports, core)
    out = [f"* sampled_charge: {n} inputs sampled by {cell} (written by sar/benches/sampled_charge.py)",
           f".include {header}", f".include {netlist}", f".include {stdcells}",
           f"vvdd vdd 0 {vdd!r}", f"vvddl vddl 0 {vdd!r}", f"vrefp vrefp 0 {vdd!r}",
           f"ibias ibias 0 {conv.IBIAS_A!r}",
           f"vclk clk 0 pulse({vdd!r} 0 {half!r}n {EDGE_NS!r}n {EDGE_NS!r}n {half - EDGE_NS!r}n {CLK_PERIOD_NS!r}n)",
           "* the control's own cells for the sampling switches' gates and the comparator's input switches'",
           "xsample_buf sample clk vddl 0 sg13g2_buf_4", "xsample_inv sample_b clk vddl 0 sg13g2_inv_4",
           "xclk_dly1 clk_d1 clk vddl 0 sg13g2_dlygate4sd3_1", "xclk_dly2 clk_dly clk_d1 vddl 0 sg13g2_dlygate4sd3_1",
           "xclk_or clk_any clk clk_dly vddl 0 sg13g2_or2_1",
           "xhold_buf hold clk_any vddl 0 sg13g2_buf_4", "xhold_inv hold_b clk_any vddl 0 sg13g2_inv_4",
           f"vvip vip 0 pwl({conv.input_pwl(centres, +1, first_rise_ns=0.0)})",
           f"vvin vin 0 pwl({conv.input_pwl(centres, -1, first_rise_ns=0.0)})"]
    for name in conv.DRIVERS:
        out.append(f"v{name} {name} 0 pwl({driver_pwl(name, codes, vdd)})")
    out.append(conv._instance("xdut", core_ports, core, cell))
    out += [".control", "set num_threads=1", f"option trtol={conv.TRTOL}",
            f"tran {conv.TRAN_STEP_NS!r}n {stop_ns(n + WARMUP)!r}n 0 {conv.TRAN_MAX_NS!r}n uic"]
    lo, hi = ISO_LEVEL * vdd, (1 - ISO_LEVEL) * vdd
    for i in range(WARMUP, n + WARMUP):
        k = i + 1 - WARMUP
        # the switches' part: read just before the comparator's isolation
        # switches start to close (hold_b's first rise through ISO_LEVEL of
        # the supply after this window's Clk fall), with the sampling
        # switches' gates past the same level by then
        out += [f"meas tran tiso{k} when v(hold_b)={lo!r} rise=1 td={fall_ns(i)!r}n",
                f"let tinj{k} = tiso{k} - {ISO_MARGIN_NS * 1e-9!r}",
                f"meas tran gs{k} find v(sample) at=tinj{k}", f"meas tran gsb{k} find v(sample_b) at=tinj{k}",
                f'echo "tinj_{k}_ns = $&tinj{k}"', f'echo "sample_{k}_v = $&gs{k}"', f'echo "sample_b_{k}_v = $&gsb{k}"']
        for name, t in (("pre", f"{fall_ns(i) - INJ_BEFORE_NS!r}n"), ("inj", f"tinj{k}"),
                        ("res", f"{fall_ns(i) + READ_NS!r}n")):
            out += [f"meas tran {name}p{k} find v(xdut.xp) at={t}",
                    f"meas tran {name}n{k} find v(xdut.xn) at={t}",
                    f"let d = {name}p{k} - {name}n{k}", f'echo "{name}_{k}_v = $&d"']
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


LOG_NAMES = ("pre", "inj", "res", "tinj", "sample", "sample_b")


def read_log(log, n):
    """{name: [...]} for each of LOG_NAMES, every one of the n inputs: the
    plates' differential before the Clk fall (pre), where the switches' part
    is read (inj) and at the end (res), in V; the time of the inj reading
    (tinj, s); and sample and sample_b then (V). A missing, repeated or
    garbled figure fails."""
    got = {}
    for line in log.splitlines():
        m = re.match(r"^(pre|inj|res|tinj|sample|sample_b)_([0-9]+)_(v|ns) = (\S+)\s*$", line)
        if m:
            key = (m.group(1), int(m.group(2)))
            label = f"{m.group(1)}_{m.group(2)}_{m.group(3)}"
            if key in got:
                raise SampledChargeError(f"{label} printed twice")
            try:
                got[key] = float(m.group(4))
            except ValueError:
                raise SampledChargeError(f"{label} = {m.group(4)!r} is not a number") from None
            if not math.isfinite(got[key]):
                raise SampledChargeError(f"{label} = {m.group(4)!r} is not a number")
    out = {}
    for name in LOG_NAMES:
        missing = [k for k in range(1, n + 1) if (name, k) not in got]
        if missing:
            raise SampledChargeError(f"the run printed no {name}_{missing[0]}_{'ns' if name == 'tinj' else 'v'}")
        out[name] = [got[(name, k)] for k in range(1, n + 1)]
    return out


def check_switches_open(measured, vdd):
    """Where the switches' part is read, sample must be below ISO_LEVEL of
    the supply and sample_b above 1 - ISO_LEVEL of it, for every input;
    otherwise the isolation switches start to close before the sampling
    switches have opened, and the split is not defined."""
    for k, (t, g, gb) in enumerate(zip(measured["tinj"], measured["sample"], measured["sample_b"]), 1):
        if not (g < ISO_LEVEL * vdd and gb > (1 - ISO_LEVEL) * vdd):
            raise SampledChargeError(f"input {k}: at {t * 1e9:.3f} ns, where the switches' part is read, sample "
                                     f"is {g:.3f} V and sample_b {gb:.3f} V: the sampling switches are not open yet")


def check_sweep(codes):
    """The sweep must reach both ends of the range (within END_CODES codes)."""
    top = 2 ** N_BITS - 1
    if not codes:
        raise SampledChargeError("no input in the sweep")
    if min(codes) > END_CODES or max(codes) < top - END_CODES:
        raise SampledChargeError(f"the sweep runs from code {min(codes)} to {max(codes)}; it must reach "
                                 f"{END_CODES} or below and {top - END_CODES} or above")


def figures(codes, centres, measured, wp, wn, cxp, cxn, vref, scale):
    """One dict a code (vin_v, res_v, model_v; departure_lsb, the residue's
    departure from the model's; inj_lsb, the switches' step; charge_lsb, the
    departure less the switches' step) and the worsts: sampled_charge_lsb,
    the largest |charge_lsb|; switch_injection_lsb, the largest |inj_lsb|;
    departure_lsb, the largest |departure_lsb|."""
    check_sweep(codes)
    if not (len(centres) == len(codes) and all(len(measured[k]) == len(codes) for k in LOG_NAMES)):
        raise SampledChargeError("the codes, inputs and measured figures are of unequal numbers")
    lsb = lsb_v(vref)
    rows = []
    for c, v, pre, inj, res in zip(codes, centres, measured["pre"], measured["inj"], measured["res"]):
        model = switchback.residue_v(v, c, wp, wn, cxp, cxn, vref)
        row = {"code": c, "vin_v": v, "res_v": res, "model_v": model,
               "departure_lsb": (res * scale - model) / lsb, "inj_lsb": (inj - pre) / lsb}
        row["charge_lsb"] = row["departure_lsb"] - row["inj_lsb"]
        rows.append(row)
    worst = {"sampled_charge_lsb": max(abs(r["charge_lsb"]) for r in rows),
             "switch_injection_lsb": max(abs(r["inj_lsb"]) for r in rows),
             "departure_lsb": max(abs(r["departure_lsb"]) for r in rows)}
    return rows, worst


def main(argv):
    if len(argv) != 1:
        raise SampledChargeError("give the cell, the bench's cell in signoff/sar_core.toml, as the one argument")
    cell = argv[0]
    env = linearity.signoff_env()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SampledChargeError("PDK_ROOT is not set: the kit's sg13g2_stdcell SPICE cannot be found")
    stdcells = os.path.join(pdk, conv.STDCELLS)
    if not os.path.isfile(stdcells):
        raise SampledChargeError(f"{stdcells}: no such file")
    vdd = float(env["SIGNOFF_VDD"])
    core_ports = linearity.subckt_ports(env["SIGNOFF_NETLIST"], cell)
    wp, wn, cxp, cxn = conv.measure_weights(env, cell, core_ports, vdd, "sampled_charge_weights.sp")
    linearity.print_weights(wp, wn, cxp, cxn)
    connected = conv.measure_weights(env, cell, core_ports, vdd, "sampled_charge_connected.sp", connected=True)
    conv.print_connected_cx(connected)
    scale = conv.residue_scale(cxp, cxn, connected[2], connected[3])
    print(f"vref_v = {vdd!r}")
    check_sweep(CODES)
    centres = switchback.code_centres(wp, wn, cxp, cxn, vdd, CODES)
    path = os.path.join(env["SIGNOFF_DIR"], "sampled_charge.sp")
    with open(path, "w") as f:
        f.write(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], stdcells, core_ports, vdd,
                     [centres[c] for c in CODES], CODES, cell))
    measured = read_log(linearity.run_ngspice(path), len(CODES))
    check_switches_open(measured, vdd)
    rows, worst = figures(CODES, [centres[c] for c in CODES], measured, wp, wn, cxp, cxn, vdd, scale)
    for r in rows:
        c = r["code"]
        print(f"vin_{c}_v = {r['vin_v']!r}")
        print(f"res_{c}_v = {r['res_v']!r}")
        print(f"model_{c}_v = {r['model_v']!r}")
        print(f"departure_{c}_lsb = {r['departure_lsb']:.6g}")
        print(f"inj_{c}_lsb = {r['inj_lsb']:.6g}")
        print(f"charge_{c}_lsb = {r['charge_lsb']:.6g}")
    for k, v in worst.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SampledChargeError, conv.ConvError, linearity.LinearityError, switchback.SwitchbackError,
            OSError, ValueError) as e:
        print(f"sampled_charge: {e}", file=sys.stderr)
        sys.exit(1)
