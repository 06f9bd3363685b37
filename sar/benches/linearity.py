"""linearity: the CDAC's DNL and INL from its extracted capacitor weights
(the sign-off's command bench; architecture section 5.1, finding L1).

    command = "python3 -m sar.benches.linearity CELL"   (signoff runs it once a corner and sample)

The cell is the CDAC with both sides and their drivers (cdac10 until the core
exists): ports xp, xn, dp1 .. dp(N-1), dn1 .. dn(N-1), vrefp, vrefn, VDD, VSS.
Both top plates are held at 0.6 V by ideal sources; vrefp and VDD are at
SIGNOFF_VDD (the references tied to the supplies), vrefn and VSS at 0 V.
Every driver input starts high, so every bottom plate starts at vrefn. One
bit at a time, on both sides at once, has its inputs fall with a 100 ps
ramp, so that its drivers lift its plates to vrefp, and the charge each
side's top-plate source delivers from 0.5 ns to 10 ns, over Vref, is that
side's weight of the bit: each side's plate is held, so the other side's
step cannot reach its source, and the weakest device that lifts a plate
(the MSB's PMOS, which only resets it while sampling) settles it to far
below 1e-4 of its step in that time (on the extracted core at ss_cold the
weights read within 0.0003 fF of a 20 ns window's, doc/cdac.md). With the
top plate held, nothing that hangs on it can pose as a weight. A 10 mV step
of one top-plate source at a time, with every bit held, gives C_X. The
charge that each side's source delivers over the same window with nothing
stepped (a steady leak through switches that are off; leak_p_fc, leak_n_fc)
is taken from every step of that side. The weights go
through the switchback conversion (sar/switchback.py) and DNL and INL by
the end-point method.

Prints w_p_K_ff, w_n_K_ff (K = 1 .. N-1), cx_p_ff, cx_n_ff, dnl_max_lsb,
dnl_min_lsb, inl_max_lsb, inl_min_lsb and the codes where they fall. A
missing file, a port list without xp, xn, the references, the supplies and
the inputs dp1 .. dp(N-1), dn1 .. dn(N-1), an ngspice that fails or a
weight that is not printed exits non-zero.
"""

import os
import re
import subprocess
import sys

from sar import switchback

HOLD_V = 0.6
CX_STEP_V = 0.01
T_FROM, T_TO, T_STEP = "0.5n", "10n", "50p"
FIXED = ("xp", "xn", "vrefp", "vrefn", "VDD", "VSS")
# the core's ports besides the CDAC's: its inputs, the sampling switches'
# gates (sample, sample_b), the comparator's input switches' gates (hold,
# hold_b), the comparator's clock, outputs and bias (sar/core.py)
CORE_CONTROLS = ("vip", "vin", "sample", "sample_b", "hold", "hold_b", "clkc", "outp", "outn", "valid", "ibias")
# the top plates of the core: nets of its top level, so they keep these names
# in the flat extracted netlist (xdut.xp there as in the schematic)
CORE_PLATES = {"p": "xdut.xp", "n": "xdut.xn"}
CORE_FIXED = ("vrefp", "vrefn", "VDD", "VSS")
_INPUT = re.compile(r"^d([pn])([1-9][0-9]*)$")


class LinearityError(RuntimeError):
    """A run that cannot give the weights."""


def subckt_ports(netlist, cell):
    """The port list of .subckt cell in a SPICE file (continuation lines read)."""
    if not os.path.isfile(netlist):
        raise LinearityError(f"{netlist}: no such netlist")
    lines, joined = open(netlist).read().splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise LinearityError(f"{netlist}: no subcircuit {cell}")


def bits_of(ports, fixed=FIXED, others=()):
    """The bits 1 .. N-1 whose inputs dp<k> and dn<k> are ports; every port
    of fixed must be there, and nothing else but the ports others."""
    missing = [p for p in fixed if p not in ports]
    if missing:
        raise LinearityError(f"the ports {ports} lack {', '.join(missing)}")
    bits = {"p": set(), "n": set()}
    for p in ports:
        if p in fixed or p in others:
            continue
        m = _INPUT.match(p)
        if not m:
            known = ", ".join(tuple(fixed) + tuple(others))
            raise LinearityError(f"port {p} is neither a driver input nor one of {known}")
        bits[m.group(1)].add(int(m.group(2)))
    want = list(range(1, max(bits["p"] | bits["n"] | {0}) + 1))
    if not want or sorted(bits["p"]) != want or sorted(bits["n"]) != want:
        raise LinearityError(f"the ports {ports} do not hold inputs dp1 .. dpN-1 and dn1 .. dnN-1 without a gap")
    return want


def is_core(ports):
    """True where the ports are the core's (every one of CORE_CONTROLS; its
    top plates are inner nets), False where they hold none of CORE_CONTROLS
    (the CDAC alone); a port list with some of them fails."""
    have = [p for p in CORE_CONTROLS if p in ports]
    if have and len(have) != len(CORE_CONTROLS):
        lack = [p for p in CORE_CONTROLS if p not in ports]
        raise LinearityError(f"the ports {ports} hold {', '.join(have)} but not {', '.join(lack)}: "
                             "neither the CDAC nor the core")
    return bool(have)


def deck(header, netlist, cell, ports, bits, vref):
    """The ngspice deck: the cell once, every port held, one step a run."""
    if is_core(ports):
        return core_deck(header, netlist, cell, ports, bits, vref)
    supply = {"xp": "xp", "xn": "xn", "vrefp": "vrefp", "vrefn": "0", "VDD": "vrefp", "VSS": "0"}
    dut = f"xdut {' '.join(supply.get(p, p) for p in ports)} {cell}"
    return weights_deck(f"weights of {cell} as the charge into its held top plates", header, [netlist],
                        [f"vrefp vrefp 0 {vref}", dut], {"p": "xp", "n": "xn"}, bits, vref)


def core_instance(ports, nets, cell):
    """The core's instance line, every port on the net that nets names;
    a port that nets does not name, or a net for a port the cell lacks, fails."""
    extra = [p for p in ports if p not in nets]
    if extra:
        raise LinearityError(f"{cell} has port(s) {', '.join(extra)}, which the bench does not hold")
    lacking = [p for p in nets if p not in ports]
    if lacking:
        raise LinearityError(f"{cell} has no port {', '.join(lacking)}, which the bench holds")
    return f"xdut {' '.join(nets[p] for p in ports)} {cell}"


def core_deck(header, netlist, cell, ports, bits, vref):
    """The weights of the core (sar/core.py): its top plates xp and xn, inner
    nets, held as the CDAC's ports are; the sampling switches open (sample
    low, sample_b high), the inputs at VCM; the comparator's input switches
    closed as in a conversion (hold low, hold_b high) and the comparator in
    reset (clkc low) with its bias sink as the conv bench feeds it; the
    outputs left to the comparator. After the weights, C_X once more with
    the input switches open (hold high, hold_b low), as while sampling:
    cx_open_p_ff and cx_open_n_ff, the capacitance that holds the sampled
    charge."""
    from sar.benches import conv          # conv imports this module
    nets = {p: p for p in ports if _INPUT.match(p)}
    nets.update({"vip": "vcm", "vin": "vcm", "sample": "0", "sample_b": "vrefp", "hold": "hold", "hold_b": "hold_b",
                 "clkc": "0", "outp": "outp", "outn": "outn", "valid": "valid", "ibias": "ibias",
                 "vrefp": "vrefp", "vrefn": "0", "VDD": "vrefp", "VSS": "0"})
    lines = [f"vrefp vrefp 0 {vref!r}", f"vcm vcm 0 {conv.VCM_V!r}", f"ibias ibias 0 {conv.IBIAS_A!r}",
             "* the comparator's input switches: closed (hold low), then open for cx_open",
             "vhold hold 0 0", f"vholdb hold_b 0 {vref!r}", core_instance(ports, nets, cell)]
    opened = ("cx_open", [f"alter vhold dc = {vref!r}", "alter vholdb dc = 0"])
    return weights_deck(f"weights of {cell} as the charge into its held top plates", header, [netlist], lines,
                        CORE_PLATES, bits, vref, more_cx=[opened])


def weights_deck(title, header, includes, lines, plates, bits, vref, more_cx=()):
    """A deck that measures the weights: lines (the device under test and
    its fixed sources) with the top-plate nodes plates {"p": node, "n":
    node} held at HOLD_V and driver inputs d<s><k> (k in bits) stepped from
    high to low, one bit a run, on both sides at once. The charge each top-plate source delivers is
    integrated by the simulator itself: a current-controlled source copies the
    source's current (x 1e15) into a 1 F capacitor, so its voltage is the
    charge in fC, stepped with the same integration as the array's capacitors
    (a meas integ over the saved points missed 1e-2 fF of a 4.4 fF step where
    the drivers' edges are fast).

    more_cx: (name, alter lines) pairs; after the weights, each pair's lines
    set another state of the cell (a switch's gate, say) and C_X is measured
    again there, its leak with it, printed as NAME_p_ff and NAME_n_ff."""
    out = [f"* linearity: {title} (written by sar/benches/linearity.py)", f".include {header}"]
    out += [f".include {path}" for path in includes] + list(lines)
    for s in "pn":
        out += [f"vx{s} {plates[s]} 0 pwl(0 {HOLD_V} 1n {HOLD_V} 1.1n {HOLD_V})",
                f"fq{s} 0 q{s} vx{s} 1e15", f"cq{s} q{s} 0 1", f".ic v(q{s})=0"]
        for k in bits:
            out.append(f"vd{s}{k} d{s}{k} 0 pwl(0 {vref} 1n {vref} 1.1n {vref})")
    out += [".control", "set num_threads=1"]

    def charges(scale, sides="pn"):
        """One transient; w_p and w_n (fC times scale): the charge each side's
        holding source delivered over the window, less that side's leak."""
        lines = [f"tran {T_STEP} {T_TO}"]
        for s in sides:
            lines += [f"meas tran qa{s} find v(q{s}) at={T_FROM}", f"meas tran qb{s} find v(q{s}) at={T_TO}",
                      f"let w{s} = (qb{s} - qa{s} - ($base_{s})) * {scale}"]
        return lines

    # the charge each holding source delivers over the same window with
    # nothing stepped: a steady leak from the plate (through switches that
    # are off) that would otherwise pass for capacitance, subtracted from
    # every step of that side (kept in variables, which outlive the plot of
    # the tran that set them)
    def leaks(name):
        lines = ["set base_p = 0", "set base_n = 0"] + charges("1")
        for s in "pn":
            lines += [f"set base_{s} = $&w{s}", f'echo "{name}_{s}_fc = $&w{s}"']
        return lines

    def cx_steps(name):
        # one plate at a time: a step of both would hide what couples the two
        lines = []
        for s in "pn":
            lines += [f"alter @vx{s}[pwl] = [ 0 {HOLD_V} 1n {HOLD_V} 1.1n {HOLD_V + CX_STEP_V} ]"] + \
                charges(f"{-1 / CX_STEP_V!r}", s) + \
                [f'echo "{name}_{s}_ff = $&w{s}"', f"alter @vx{s}[pwl] = [ 0 {HOLD_V} 1n {HOLD_V} 1.1n {HOLD_V} ]"]
        return lines

    out += leaks("leak")
    # bit k of both sides in one run: each side's charge is read at its own
    # held plate, which the other side's step cannot move
    for k in bits:
        out += [f"alter @vd{s}{k}[pwl] = [ 0 {vref} 1n {vref} 1.1n 0 ]" for s in "pn"]
        out += charges(f"{1 / vref!r}")
        out += [f'echo "w_{s}_{k}_ff = $&w{s}"' for s in "pn"]
        out += [f"alter @vd{s}{k}[pwl] = [ 0 {vref} 1n {vref} 1.1n {vref} ]" for s in "pn"]
    out += cx_steps("cx")
    for name, alters in more_cx:
        out += list(alters) + leaks(f"leak_{name}") + cx_steps(name)
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def figures_of(log, bits):
    """The weights and C_X (F) that the deck printed, every one of them."""
    got = {}
    for line in log.splitlines():
        m = re.match(r"^(w_[pn]_[0-9]+_ff|cx_[pn]_ff) = (\S+)\s*$", line)
        if m:
            if m.group(1) in got:
                raise LinearityError(f"{m.group(1)} printed twice")
            try:
                got[m.group(1)] = float(m.group(2)) * 1e-15
            except ValueError:
                raise LinearityError(f"{m.group(1)} = {m.group(2)!r} is not a number") from None
    names = [f"w_{s}_{k}_ff" for s in "pn" for k in bits] + ["cx_p_ff", "cx_n_ff"]
    missing = [n for n in names if n not in got]
    if missing:
        raise LinearityError(f"the deck printed no {', '.join(missing)}")
    wp = [got[f"w_p_{k}_ff"] for k in bits]
    wn = [got[f"w_n_{k}_ff"] for k in bits]
    return wp, wn, got["cx_p_ff"], got["cx_n_ff"]


def signoff_env():
    """What signoff sets for a command bench: {name: value} of
    SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD, each one
    set, or LinearityError naming those that are not."""
    env = {k: os.environ.get(k) for k in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise LinearityError(f"not set: {', '.join(missing)}")
    return env


def cell_bits(ports):
    """The bits of a cell's ports, the CDAC's or the core's."""
    if is_core(ports):
        return bits_of(ports, CORE_FIXED, CORE_CONTROLS)
    return bits_of(ports)


def measure_all(cell, name):
    """Write the deck as $SIGNOFF_DIR/NAME.sp, run ngspice on it (its log in
    NAME.log) and return {wp, wn, cxp, cxn, vref, and for the core
    cx_open_p, cx_open_n}: the weights and C_X (F) of the cell in
    $SIGNOFF_NETLIST and Vref (V, $SIGNOFF_VDD)."""
    env = signoff_env()
    vref = float(env["SIGNOFF_VDD"])
    ports = subckt_ports(env["SIGNOFF_NETLIST"], cell)
    bits = cell_bits(ports)
    path = os.path.join(env["SIGNOFF_DIR"], name + ".sp")
    with open(path, "w") as f:
        f.write(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cell, ports, bits, vref))
    log = run_ngspice(path)
    wp, wn, cxp, cxn = figures_of(log, bits)
    out = {"wp": wp, "wn": wn, "cxp": cxp, "cxn": cxn, "vref": vref, "core": is_core(ports)}
    if out["core"]:
        out["cx_open_p"], out["cx_open_n"] = more_cx_of(log, "cx_open")
    return out


def measure(cell, name):
    """(wp, wn, cxp, cxn, vref) of measure_all."""
    m = measure_all(cell, name)
    return m["wp"], m["wn"], m["cxp"], m["cxn"], m["vref"]


def more_cx_of(log, name):
    """(p, n): C_X (F) that the deck printed as NAME_p_ff and NAME_n_ff, each
    once and a number above zero."""
    got = {}
    for line in log.splitlines():
        m = re.match(rf"^{re.escape(name)}_([pn])_ff = (\S+)\s*$", line)
        if m:
            if m.group(1) in got:
                raise LinearityError(f"{name}_{m.group(1)}_ff printed twice")
            try:
                got[m.group(1)] = float(m.group(2)) * 1e-15
            except ValueError:
                raise LinearityError(f"{name}_{m.group(1)}_ff = {m.group(2)!r} is not a number") from None
    for s in "pn":
        if s not in got:
            raise LinearityError(f"the deck printed no {name}_{s}_ff")
        if not got[s] > 0:
            raise LinearityError(f"{name}_{s}_ff = {got[s] * 1e15!r}: not a capacitance above zero")
    return got["p"], got["n"]


def run_ngspice(path):
    """Run ngspice on the deck at path in its own folder, its log beside it
    (the deck's name with .log), and return what it printed; an exit other
    than 0 or an error line in the log fails."""
    done = subprocess.run(["ngspice", "-b", path], cwd=os.path.dirname(path), capture_output=True, text=True)
    log = os.path.splitext(path)[0] + ".log"
    text = done.stdout + done.stderr
    with open(log, "w") as f:
        f.write(text)
    if done.returncode != 0 or re.search(r"^Error|error:|failed", text, re.M | re.I):
        raise LinearityError(f"ngspice failed ({done.returncode}); see {log}")
    return done.stdout


def print_weights(wp, wn, cxp, cxn):
    for s, w, cx in (("p", wp, cxp), ("n", wn, cxn)):
        for k, x in enumerate(w, 1):
            print(f"w_{s}_{k}_ff = {x * 1e15:.9g}")
        print(f"cx_{s}_ff = {cx * 1e15:.9g}")


def main(argv):
    if len(argv) != 1:
        raise LinearityError("give the cell, the bench's cell in signoff/sar_core.toml, as the one argument")
    m = measure_all(argv[0], "linearity")
    wp, wn, cxp, cxn, vref = m["wp"], m["wn"], m["cxp"], m["cxn"], m["vref"]
    print_weights(wp, wn, cxp, cxn)
    if m["core"]:
        print(f"cx_open_p_ff = {m['cx_open_p'] * 1e15:.9g}")
        print(f"cx_open_n_ff = {m['cx_open_n'] * 1e15:.9g}")
    res = switchback.dnl_inl(switchback.transitions(wp, wn, cxp, cxn, vref))
    for k in ("dnl_max", "dnl_min", "inl_max", "inl_min"):
        print(f"{k}_lsb = {res[k + '_lsb']:.6g}")
        print(f"{k}_code = {res[k + '_code']}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LinearityError, switchback.SwitchbackError, OSError, ValueError) as e:
        print(f"linearity: {e}", file=sys.stderr)
        sys.exit(1)
