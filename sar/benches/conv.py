"""conv: conversions of the SAR core at transistor level with its control
(the sign-off's command bench; architecture section 5.1, findings O2, B1, O5).

    command = "python3 -m sar.benches.conv sar_core"   (signoff runs it once a corner)

First the weights and C_X of the core's two sides are measured on the same
netlist as the linearity bench measures them (sar/benches/linearity.py): both
top plates (the core's nets xp and xn) held at 0.6 V by ideal sources, the
sampling switches open and the comparator in reset, each driver input stepped
alone. The input at the centre of each code of CODES is taken from the
switchback conversion of those weights (switchback.code_centres).

Then the transients, the codes split over runs of PART_CODES each (conv_K.sp,
K = 0, 1, ..., run at once, one ngspice thread each: a run of all eight
codes on the extracted core takes over ten minutes, architecture section
6). Each is: the core, the SAR control's transistor netlist
(build/logic/sar_control.spice, made by `make logic` from
sar/logic/sar_control.v) on the kit's sg13g2_stdcell subcircuits, and a Clk
of CLK_PERIOD_NS with 50 % duty (Clk high samples), low for its first half:
a warm-up in which the bootstrapped sampling switches' capacitors charge,
as they do in every conversion half, so that the first sampling is like
every later one (the control runs from its power-up state then and is
reset when Clk rises; nothing of that half is read). Conversion i of a run
samples the centre of its i-th code (vip and vin about VCM_V) in its sampling half
and converts in the low half that follows; the run ends just after the Clk
fall that ends the sampling half after the last conversion. The bench's own
elements are ideal: the supplies (the core's VDD, the control's VDD apart,
vrefp; vrefn and VSS are ground), the inputs, Clk and the comparator's bias
sink (IBIAS_A).

From the waveforms (wrdata, conv_K.txt): each conversion's code, read from the
control's code9 .. code0 just before Clk rises again, with done high there;
the number of Valid rises and of clkc rises in its low half (ten each, or
the run fails: an eleventh clkc rise is a glitch of the control); the time
from the Clk fall to the tenth Valid rise (all crossings at VDD/2); and the
energy drawn over one Clk period, from that Clk fall to the next, from the
core's supply and the references (energy), the references alone (energy_ref)
and the control's supply (energy_logic), each from a simulator-integrated
charge (a current-controlled source into a 1 F capacitor, as the linearity
bench integrates). The transient runs with trtol = 1 and steps up to 0.5 ns,
from every node at 0 V. ngspice's own meas of each conversion's Clk fall and tenth
Valid must agree with the waveform reading within TIME_AGREE_NS.

Prints the weights (w_p_K_ff ..., cx_p_ff, cx_n_ff), vref_v, and for each code
C: vin_C_v, code_C, valids_C, bitcycles_C_ns, energy_C_pj, energy_ref_C_pj,
energy_logic_C_pj; then bitcycles_ns (the longest of all), energy_pj,
energy_ref_pj and energy_logic_pj (means over the conversions, one Clk period
each). A missing file or environment, a failed simulation, a run that stops
early, a conversion without ten Valid rises or without done, or a figure that
cannot be read exits non-zero.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from sar import switchback
from sar.benches import linearity

CODES = (510, 511, 512, 513, 256, 767, 384, 639)
PART_CODES = 2                 # codes a run: four runs at once, one thread each
N_BITS = 10
VCM_V = 0.6
CLK_PERIOD_NS = 240.0          # a conversion half of 120 ns: bit cycles past the 100 ns limit are still read
EDGE_NS = 0.05
IBIAS_A = 7.5e-6
# ngspice's truncation-error tolerance tightened from 7 to 1, with steps up to
# 0.5 ns: two-code runs (256, 767) read the same codes, bit cycles within
# 2 ps and each comparison's differential within 0.01 LSB at 0.1 ns and 0.5 ns
# largest steps; at the default tolerance a 0.1 ns step was 0.35 LSB and
# 1.2 ns of bit cycles from a 0.05 ns step, and a 0.5 ns step lost codes
# (doc/sar_core.md)
TRAN_STEP_NS = 0.1
TRAN_MAX_NS = 0.5
TRTOL = 1
# the run starts from every node at 0 V (uic): ngspice's operating point of
# the control's flops and the latch took minutes at ss_cold (gmin and source
# stepping failed); the warm-up half and the first sampling half, 120 ns
# each, settle the circuit long before the first conversion
READ_BEFORE_NS = 0.5          # the code is read this long before Clk rises again
TIME_AGREE_NS = 0.002
CONTROL = os.path.join("build", "logic", "sar_control.spice")
STDCELLS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
DRIVERS = [f"d{s}{k}" for s in "pn" for k in range(1, N_BITS)]
CODE_BITS = [f"code{b}" for b in range(N_BITS - 1, -1, -1)]      # code9 (D1) .. code0 (D10)
CORE_SIGNALS = ["vip", "vin", "sample", "sample_b", "hold", "hold_b", "clkc", "outp", "outn", "valid", "ibias"] + DRIVERS
# the comparator's input switches' gates: a core drawn before them (finding
# Q1) has neither port, and the benches then drive neither
HOLD_PORTS = ("hold", "hold_b")
WAVES = ["clk", "valid", "done", "clkc", "sample"] + CODE_BITS + ["qa", "qr", "ql", "xdut.xp", "xdut.xn"]


class ConvError(RuntimeError):
    """A run that cannot give the conversions' figures."""


def parts(codes=CODES, size=PART_CODES):
    """The codes split into runs of size, in order: [(codes of run 0), ...]."""
    if size < 1:
        raise ConvError(f"a run must hold at least one code, not {size}")
    return [tuple(codes[i:i + size]) for i in range(0, len(codes), size)]


def part_of(code, codes=CODES, size=PART_CODES):
    """(run, place in the run) of a code."""
    for k, part in enumerate(parts(codes, size)):
        if code in part:
            return k, part.index(code)
    raise ConvError(f"code {code} is in no run")


def waves_name(k):
    """The waveform file of run k."""
    return f"conv_{k}.txt"


def paths():
    """The files the deck includes besides the sign-off's: the control's
    netlist and the kit's stdcell SPICE; a missing one fails."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ConvError("PDK_ROOT is not set: the kit's sg13g2_stdcell SPICE cannot be found")
    out = {"control": os.path.abspath(CONTROL), "stdcells": os.path.join(pdk, STDCELLS)}
    for what, path in out.items():
        if not os.path.isfile(path):
            raise ConvError(f"{path}: no such file (the {what}{'; run make logic' if what == 'control' else ''})")
    return out


def first_fall_ns():
    """The Clk fall that ends the first conversion's sampling half: after
    the warm-up half (Clk low first) and one sampling half."""
    return CLK_PERIOD_NS


def stop_ns(n_codes):
    """The run's end: just after the Clk fall that ends the sampling half
    after the last conversion (the end of the last energy window)."""
    return first_fall_ns() + n_codes * CLK_PERIOD_NS + 1.0


def input_pwl(centres, sign, vcm=VCM_V, first_rise_ns=CLK_PERIOD_NS / 2):
    """The pwl points of vip (sign +1) or vin (-1): each conversion's centre
    from the Clk rise that starts its sampling half (the first at
    first_rise_ns); the last input is held."""
    values = [vcm + sign * v / 2 for v in centres]
    pts = [f"0 {values[0]!r}"]
    for i, (a, b) in enumerate(zip(values, values[1:]), 1):
        t = first_rise_ns + i * CLK_PERIOD_NS
        pts += [f"{t!r}n {a!r}", f"{t + EDGE_NS!r}n {b!r}"]
    return " ".join(pts)


def core_nets(ports, nets):
    """nets without hold and hold_b where the core has neither port; a core
    with one of them and not the other fails."""
    have = [p for p in HOLD_PORTS if p in ports]
    if len(have) == 1:
        raise ConvError(f"the core has port {have[0]} but not the other of {', '.join(HOLD_PORTS)}")
    if have:
        return dict(nets)
    return {p: n for p, n in nets.items() if p not in HOLD_PORTS}


def _instance(name, ports, nets, cell):
    """The instance line; the cell's ports and the nets the bench gives must
    be the same names, each way."""
    extra = [p for p in ports if p not in nets]
    if extra:
        raise ConvError(f"{cell} has port(s) {', '.join(extra)}, which the bench does not drive or read")
    lacking = [p for p in nets if p not in ports]
    if lacking:
        raise ConvError(f"{cell} has no port {', '.join(lacking)}, which the bench drives or reads")
    return f"{name} {' '.join(nets[p] for p in ports)} {cell}"


def conv_deck(header, netlist, files, core_ports, control_ports, vdd, centres, cell="sar_core",
              waves="conv.txt"):
    """The deck of the conversions: centres a list of inputs (V), one a
    conversion; the waveforms written to the file waves."""
    n = len(centres)
    core = {p: p for p in CORE_SIGNALS}
    core.update({"vrefp": "vrefp", "vrefn": "0", "VDD": "vdd", "VSS": "0"})
    core = core_nets(core_ports, core)
    ctl = {p: p for p in ["clk", "outp", "outn", "valid", "sample", "sample_b", "hold", "hold_b", "clkc", "done"]
           + DRIVERS + CODE_BITS}
    ctl.update({"VDD": "vddl", "VSS": "0"})
    half = CLK_PERIOD_NS / 2
    out = [f"* conv: {n} conversions of {cell} with the SAR control (written by sar/benches/conv.py)",
           f".include {header}", f".include {netlist}", f".include {files['stdcells']}",
           f".include {files['control']}",
           f"vvdd vdd 0 {vdd!r}", f"vvddl vddl 0 {vdd!r}", f"vrefp vrefp 0 {vdd!r}",
           f"ibias ibias 0 {IBIAS_A!r}",
           "* Clk low first: a warm-up half in which the bootstrapped switches' capacitors charge",
           f"vclk clk 0 pulse(0 {vdd!r} {half!r}n {EDGE_NS!r}n {EDGE_NS!r}n {half - EDGE_NS!r}n {CLK_PERIOD_NS!r}n)",
           f"vvip vip 0 pwl({input_pwl(centres, +1)})", f"vvin vin 0 pwl({input_pwl(centres, -1)})"]
    for q, src in (("qa", "vvdd"), ("qr", "vrefp"), ("ql", "vvddl")):
        out += [f"f{q} 0 {q} {src} 1e15", f"c{q} {q} 0 1", f".ic v({q})=0"]
    out.append(_instance("xdut", core_ports, core, cell))
    out.append(_instance("xctl", control_ports, ctl, "sar_control"))
    mid = vdd / 2
    out += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"option trtol={TRTOL}",
            f"tran {TRAN_STEP_NS!r}n {stop_ns(n)!r}n 0 {TRAN_MAX_NS!r}n uic"]
    for i in range(1, n + 1):
        # Valid's rises counted from the Clk rise that ends the warm-up half
        out += [f"meas tran tclk{i} when v(clk)={mid!r} fall={i}",
                f"meas tran tval{i} when v(valid)={mid!r} rise={N_BITS * i} td={half!r}n",
                f"let d = (tval{i} - tclk{i}) * 1e9", f'echo "meas_bitcycles_{i}_ns = $&d"']
    out += [f"wrdata {waves} " + " ".join(f"v({w})" for w in WAVES), ".endc", ".end"]
    return "\n".join(out) + "\n"


# the waveforms

def read_waves(path, stop):
    """{name: [values]} with "time", from wrdata's file (one time column,
    names on the first line); a run that ends before stop (ns) fails."""
    if not os.path.isfile(path):
        raise ConvError(f"{path}: no such waveform file")
    with open(path) as f:
        head = f.readline().split()
        rows = []
        for number, line in enumerate(f, 2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(head):
                raise ConvError(f"{path}:{number}: {len(words)} columns, not {len(head)}")
            try:
                rows.append([float(w) for w in words])
            except ValueError:
                raise ConvError(f"{path}:{number}: a value that is no number") from None
    if not head or head[0] != "time" or not rows:
        raise ConvError(f"{path}: no waveforms (first line {' '.join(head)!r})")
    want = ["time"] + [f"v({w})" for w in WAVES]
    if head != want:
        raise ConvError(f"{path}: columns {head}, not {want}")
    waves = {name: [r[k] for r in rows] for k, name in enumerate(["time"] + WAVES)}
    end_ns = waves["time"][-1] * 1e9
    if end_ns < stop - 1e-6:
        raise ConvError(f"{path}: the run ends at {end_ns:.3f} ns, before {stop:.3f} ns")
    return waves


def crossings(t, v, level, rising):
    """The times at which v crosses level upward (rising) or downward,
    interpolated between samples."""
    out = []
    for k in range(1, len(v)):
        a, b = v[k - 1] - level, v[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[k - 1] + (t[k] - t[k - 1]) * (-a / (b - a) if b != a else 1.0))
    return out


def value_at(t, v, when):
    """v at time when, interpolated; outside the run fails."""
    if not t[0] <= when <= t[-1]:
        raise ConvError(f"no sample at {when * 1e9:.3f} ns")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def conversions(waves, codes, vdd, vref):
    """One dict a conversion, in order: code, valids, bitcycles_ns, the Clk
    fall (s) and energy_pj, energy_ref_pj, energy_logic_pj over one Clk period
    from that fall. Fails where Clk does not fall once for each conversion and
    once after, where a conversion has not ten Valid rises, or not ten rises
    of clkc (a glitch that starts the comparator once more), or no done."""
    t = waves["time"]
    mid = vdd / 2
    falls = crossings(t, waves["clk"], mid, rising=False)
    rises = crossings(t, waves["clk"], mid, rising=True)
    n = len(codes)
    if len(falls) != n + 1:
        raise ConvError(f"Clk falls {len(falls)} times in the run, not {n + 1}")
    valid_rises = crossings(t, waves["valid"], mid, rising=True)
    clkc_rises = crossings(t, waves["clkc"], mid, rising=True)
    out = []
    for i in range(n):
        t0, t_next = falls[i], falls[i + 1]
        t_end = min(r for r in rises if r > t0)
        inside = [r for r in valid_rises if t0 < r < t_end]
        if len(inside) != N_BITS:
            raise ConvError(f"conversion {i + 1} (code {codes[i]}): {len(inside)} Valid rises, not {N_BITS}")
        starts = [r for r in clkc_rises if t0 < r < t_end]
        if len(starts) != N_BITS:
            raise ConvError(f"conversion {i + 1} (code {codes[i]}): clkc rises {len(starts)} times, not {N_BITS}")
        t_read = t_end - READ_BEFORE_NS * 1e-9
        if value_at(t, waves["done"], t_read) < mid:
            raise ConvError(f"conversion {i + 1} (code {codes[i]}): done is low at the end of its conversion half")
        code = 0
        for b in CODE_BITS:
            code = 2 * code + (1 if value_at(t, waves[b], t_read) > mid else 0)
        energy = {}
        for name, q, volts in (("energy_pj", "qa", vdd), ("energy_ref_pj", "qr", vref), ("energy_logic_pj", "ql", vdd)):
            # the charge a source delivers is the integrator's fall (fC)
            fc = value_at(t, waves[q], t0) - value_at(t, waves[q], t_next)
            energy[name] = volts * fc * 1e-3
        energy["energy_pj"] += energy["energy_ref_pj"]
        if not energy["energy_pj"] > 0:
            raise ConvError(f"conversion {i + 1}: the core drew {energy['energy_pj']!r} pJ, not above zero")
        out.append({"code": code, "valids": len(inside), "bitcycles_ns": (inside[-1] - t0) * 1e9,
                    "clk_fall_s": t0, **energy})
    return out


def meas_of(log, n):
    """ngspice's own bitcycles of each conversion (ns), every one of them."""
    got = {}
    for line in log.splitlines():
        m = re.match(r"^meas_bitcycles_([0-9]+)_ns = (\S+)\s*$", line)
        if m:
            try:
                got[int(m.group(1))] = float(m.group(2))
            except ValueError:
                raise ConvError(f"meas_bitcycles_{m.group(1)}_ns = {m.group(2)!r} is not a number") from None
    missing = [i for i in range(1, n + 1) if i not in got]
    if missing:
        raise ConvError(f"ngspice printed no meas_bitcycles_{missing[0]}_ns")
    return [got[i] for i in range(1, n + 1)]


def agree(ours, theirs, tol=TIME_AGREE_NS):
    """The waveform reading of each conversion's bit cycles against ngspice's meas."""
    for i, (a, b) in enumerate(zip(ours, theirs), 1):
        if not (math.isfinite(b) and abs(a - b) <= tol):
            raise ConvError(f"conversion {i}: bit cycles {a:.4f} ns from the waveforms, {b!r} ns from ngspice's meas")


def longest(results):
    """The longest bit cycles of the conversions (ns)."""
    if not results:
        raise ConvError("no conversion to take the longest of")
    return max(r["bitcycles_ns"] for r in results)


def mean(results, key):
    if not results:
        raise ConvError("no conversion to average")
    return math.fsum(r[key] for r in results) / len(results)


def measure_weights(env, cell, core_ports, vdd, name, connected=False):
    """The core's weights and C_X (F) as the charge into its top plates held
    at 0.6 V, the sampling switches open and the comparator in reset (the
    deck $SIGNOFF_DIR/NAME). The comparator's input switches are open
    (hold high), as they are when the sampling switches open: C_X is then
    the capacitance that holds the sampled charge, the one that the
    switchback conversion of the input takes (doc/sar_core.md). connected:
    the input switches closed instead, as while converting."""
    bits = list(range(1, N_BITS))
    held = {p: p for p in CORE_SIGNALS}
    held.update({"vip": "vcm", "vin": "vcm", "sample": "0", "sample_b": "vrefp", "clkc": "0",
                 "hold": "0" if connected else "vrefp", "hold_b": "vrefp" if connected else "0",
                 "vrefp": "vrefp", "vrefn": "0", "VDD": "vrefp", "VSS": "0"})
    lines = [f"vrefp vrefp 0 {vdd!r}", f"vcm vcm 0 {VCM_V!r}", f"ibias ibias 0 {IBIAS_A!r}",
             _instance("xdut", core_ports, core_nets(core_ports, held), cell)]
    path = os.path.join(env["SIGNOFF_DIR"], name)
    with open(path, "w") as f:
        f.write(linearity.weights_deck(f"weights of {cell} as the charge into its held top plates",
                                       env["SIGNOFF_HEADER"], [env["SIGNOFF_NETLIST"]], lines,
                                       {"p": "xdut.xp", "n": "xdut.xn"}, bits, vdd))
    return linearity.figures_of(linearity.run_ngspice(path), bits)


def print_connected_cx(figures):
    """C_X of both sides with the comparator's input switches closed, as
    while converting (cx_conv_p_ff, cx_conv_n_ff): the plates' voltages
    during the conversion are the model's scaled by cx / cx_conv."""
    _, _, cxp, cxn = figures
    print(f"cx_conv_p_ff = {cxp * 1e15:.9g}")
    print(f"cx_conv_n_ff = {cxn * 1e15:.9g}")


def residue_scale(cxp, cxn, cx_conv_p, cx_conv_n):
    """The residue read with the comparator's inputs on the plates, times
    this, is on the sampled charge's scale (C_X with the input switches open,
    cxp and cxn): the sum of the connected C_X over the sum of the open."""
    for name, x in (("cx_p", cxp), ("cx_n", cxn), ("cx_conv_p", cx_conv_p), ("cx_conv_n", cx_conv_n)):
        if not (isinstance(x, float) and math.isfinite(x) and x > 0):
            raise ConvError(f"{name} is {x!r}, not a capacitance above zero")
    return (cx_conv_p + cx_conv_n) / (cxp + cxn)


def main(argv):
    if len(argv) != 1:
        raise ConvError("give the cell, the bench's cell in signoff/sar_core.toml, as the one argument")
    cell = argv[0]
    env = linearity.signoff_env()
    files = paths()
    vdd = float(env["SIGNOFF_VDD"])
    core_ports = linearity.subckt_ports(env["SIGNOFF_NETLIST"], cell)
    control_ports = linearity.subckt_ports(files["control"], "sar_control")
    wp, wn, cxp, cxn = measure_weights(env, cell, core_ports, vdd, "conv_weights.sp")
    linearity.print_weights(wp, wn, cxp, cxn)
    print_connected_cx(measure_weights(env, cell, core_ports, vdd, "conv_weights_connected.sp", connected=True))
    print(f"vref_v = {vdd!r}")
    centres = switchback.code_centres(wp, wn, cxp, cxn, vdd, CODES)
    runs = []
    for k, part in enumerate(parts()):
        path = os.path.join(env["SIGNOFF_DIR"], f"conv_{k}.sp")
        with open(path, "w") as f:
            f.write(conv_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], files, core_ports, control_ports, vdd,
                              [centres[c] for c in part], cell, waves_name(k)))
        runs.append(path)
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        logs = list(pool.map(linearity.run_ngspice, runs))
    results = []
    for k, (part, log) in enumerate(zip(parts(), logs)):
        waves = read_waves(os.path.join(env["SIGNOFF_DIR"], waves_name(k)), stop_ns(len(part)))
        got = conversions(waves, part, vdd, vdd)
        agree([r["bitcycles_ns"] for r in got], meas_of(log, len(part)))
        results += got
    for c, r in zip(CODES, results):
        print(f"vin_{c}_v = {centres[c]!r}")
        print(f"code_{c} = {r['code']}")
        print(f"valids_{c} = {r['valids']}")
        print(f"bitcycles_{c}_ns = {r['bitcycles_ns']:.6g}")
        for k in ("energy", "energy_ref", "energy_logic"):
            print(f"{k}_{c}_pj = {r[k + '_pj']:.6g}")
    print(f"bitcycles_ns = {longest(results):.6g}")
    for k in ("energy", "energy_ref", "energy_logic"):
        print(f"{k}_pj = {mean(results, k + '_pj'):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ConvError, linearity.LinearityError, switchback.SwitchbackError, OSError, ValueError) as e:
        print(f"conv: {e}", file=sys.stderr)
        sys.exit(1)
