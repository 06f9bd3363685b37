"""linearity: the CDAC's DNL and INL from its extracted capacitor weights
(the sign-off's command bench; architecture section 5.1, finding L1).

    command = "python3 -m sar.benches.linearity CELL"   (signoff runs it once a corner and sample)

The cell is one side's CDAC array (cdac10_array until the CDAC with its
drivers exists). The deck written here instantiates the extracted array twice,
side p and side n, so that with mismatch samples each side draws its own
capacitors. Both top plates are held at 0.6 V by ideal sources. Each bit's
nets (b<k>, or its halves b<k>_l and b<k>_r) are driven by ideal sources;
every other port (cs, VSS and any net that is no bit) stays at 0 V, so that
its capacitors count in C_X and never switch. One bit of one side at a time
steps by Vref (SIGNOFF_VDD: the references are tied to the supplies) with a
100 ps ramp, and the charge that side's top-plate source delivers from 0.5 ns
to 3 ns, over Vref, is that bit's weight; with the top plate held, nothing
that hangs on it can pose as a weight. A 10 mV step of the top-plate source
with every bit held gives C_X. The weights go through the switchback
conversion (sar/switchback.py) and DNL and INL by the end-point method.

Prints w_p_K_ff, w_n_K_ff (K = 1 .. N-1), cx_p_ff, cx_n_ff, dnl_max_lsb,
dnl_min_lsb, inl_max_lsb, inl_min_lsb and the codes where they fall. A
missing file, a port list without the bits 1 .. N-1, an ngspice that fails
or a weight that is not printed exits non-zero.
"""

import os
import re
import subprocess
import sys

from sar import switchback

HOLD_V = 0.6
CX_STEP_V = 0.01
_BIT = re.compile(r"^b([1-9][0-9]*)(?:_[lr])?$")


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


def bits_of(ports):
    """{bit number: [its nets]} and the held nets, from the port list; the
    top plate is x. The bits must run 1 .. N-1 without a gap."""
    if "x" not in ports:
        raise LinearityError(f"the ports {ports} have no top plate x")
    bits, held = {}, []
    for p in ports:
        if p == "x":
            continue
        m = _BIT.match(p)
        if m:
            bits.setdefault(int(m.group(1)), []).append(p)
        else:
            held.append(p)
    if not bits or sorted(bits) != list(range(1, max(bits) + 1)):
        raise LinearityError(f"the ports {ports} do not hold bits b1 .. bN-1 without a gap")
    return bits, held


def deck(header, netlist, cell, ports, bits, vref):
    """The ngspice deck: two instances, every port held, one step a run."""
    out = [f"* linearity: weights of {cell} as the charge into its held top plates (written by sar/benches/linearity.py)",
           f".include {header}", f".include {netlist}"]
    for s in "pn":
        out.append(f"vx{s} x{s} 0 pwl(0 {HOLD_V} 1n {HOLD_V} 1.1n {HOLD_V})")
        nets = []
        for p in ports:
            if p == "x":
                nets.append(f"x{s}")
            elif p.upper() == "VSS":
                nets.append("0")
            else:
                nets.append(f"{s}_{p}")
                out.append(f"v{s}_{p} {s}_{p} 0 pwl(0 0 1n 0 1.1n 0)")
        out.append(f"x{s}dut {' '.join(nets)} {cell}")
    out += [".control", "set num_threads=1", "let q = 0", "let w = 0"]
    for s in "pn":
        for k in sorted(bits):
            for p in bits[k]:
                out.append(f"alter @v{s}_{p}[pwl] = [ 0 0 1n 0 1.1n {vref} ]")
            out += ["tran 2p 3n", f"meas tran q integ i(vx{s}) from=0.5n to=3n",
                    f"let w = q / {vref} * 1e15", f'echo "w_{s}_{k}_ff = $&w"']
            for p in bits[k]:
                out.append(f"alter @v{s}_{p}[pwl] = [ 0 0 1n 0 1.1n 0 ]")
        out += [f"alter @vx{s}[pwl] = [ 0 {HOLD_V} 1n {HOLD_V} 1.1n {HOLD_V + CX_STEP_V} ]",
                "tran 2p 3n", f"meas tran q integ i(vx{s}) from=0.5n to=3n",
                f"let w = -q / {CX_STEP_V} * 1e15", f'echo "cx_{s}_ff = $&w"',
                f"alter @vx{s}[pwl] = [ 0 {HOLD_V} 1n {HOLD_V} 1.1n {HOLD_V} ]"]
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
    names = [f"w_{s}_{k}_ff" for s in "pn" for k in sorted(bits)] + ["cx_p_ff", "cx_n_ff"]
    missing = [n for n in names if n not in got]
    if missing:
        raise LinearityError(f"the deck printed no {', '.join(missing)}")
    wp = [got[f"w_p_{k}_ff"] for k in sorted(bits)]
    wn = [got[f"w_n_{k}_ff"] for k in sorted(bits)]
    return wp, wn, got["cx_p_ff"], got["cx_n_ff"]


def main(argv):
    if len(argv) != 1:
        raise LinearityError("give the cell, the bench's cell in signoff/sar_core.toml, as the one argument")
    cell = argv[0]
    env = {k: os.environ.get(k) for k in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise LinearityError(f"not set: {', '.join(missing)}")
    vref = float(env["SIGNOFF_VDD"])
    ports = subckt_ports(env["SIGNOFF_NETLIST"], cell)
    bits, _ = bits_of(ports)
    path = os.path.join(env["SIGNOFF_DIR"], "linearity.sp")
    with open(path, "w") as f:
        f.write(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cell, ports, bits, vref))
    done = subprocess.run(["ngspice", "-b", path], cwd=env["SIGNOFF_DIR"], capture_output=True, text=True)
    with open(os.path.join(env["SIGNOFF_DIR"], "linearity.log"), "w") as f:
        f.write(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^Error|error:|failed", text, re.M | re.I):
        raise LinearityError(f"ngspice failed ({done.returncode}); see {env['SIGNOFF_DIR']}/linearity.log")
    wp, wn, cxp, cxn = figures_of(done.stdout, bits)
    for s, w, cx in (("p", wp, cxp), ("n", wn, cxn)):
        for k, x in enumerate(w, 1):
            print(f"w_{s}_{k}_ff = {x * 1e15:.9g}")
        print(f"cx_{s}_ff = {cx * 1e15:.9g}")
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
