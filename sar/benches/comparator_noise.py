"""comparator_noise: the input-referred noise of the comparator inside the
core's netlist, by the noise bench's own deck (sar/benches/noise.sp), for the
loop bench (architecture section 5.1, findings O1 and S2).

The deck is noise.sp itself with its comparator instance replaced by the
core (cell CELL of $SIGNOFF_NETLIST) and its probes of the comparator's inner
nets (xdut.on, xdut.op, xdut.la, xdut.lb) renamed to the nets that netlist
holds: xdut.xcmp.on and so on where the core holds the comparator as an
instance (the schematic), xdut.xcmp_on or xdut.cmp_on where it is flat (the
extracted netlist). The bench's inputs inp and inn drive the comparator's
inputs gp and gn, nets of the core's top level, through 0 V sources. The
sampling switches are open (sample low, sample_b high), so the clamps on gp
and gn are off; the input switches are closed (hold low, hold_b high), so the
top plates follow gp and gn, which the ideal sources hold; the inputs vip,
vin sit at 0.6 V, the driver inputs high; the outputs carry the loads that
noise.sp puts on them. The method and its figures are noise.sp's: gain,
noise_pre_mv, noise_latch_mv and the rest at each common mode, and noise_mv,
the larger total.
"""

import os
import re

from sar.benches import linearity

NOISE_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "noise.sp")
# the comparator's instance in the core's record (sar/core.py: Instance "cmp"),
# written Xcmp in its SPICE; a flat netlist names its nets xcmp_NET or cmp_NET
CMP_CELL = "comparator"
CMP_INSTANCE = "cmp"
INNER = ("on", "op", "la", "lb")          # the nets noise.sp probes
INPUTS = ("gp", "gn")                     # the comparator's inputs in the core
LONE_INSTANCE = "xdut inp inn clk outp outn valid ibias vdd vss comparator"
FIGURES = ("noise_mv", "noise_pre_mv", "noise_latch_mv", "gain")


class NoiseError(RuntimeError):
    """A comparator noise that cannot be measured or read."""


def subckts(netlist):
    """{name: (ports, [element words])} of every .subckt in a SPICE file,
    continuation lines joined (full_scale reads netlists with it too)."""
    if not os.path.isfile(netlist):
        raise NoiseError(f"{netlist}: no such netlist")
    joined = []
    for line in open(netlist).read().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    out, current = {}, None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1]
            out[current] = ([w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            out[current][1].append(words)
    return out


def _nets(ports, elements):
    """Every net word of a subcircuit, lower case: its ports and each
    element's words between its name and its parameters."""
    nets = {p.lower() for p in ports}
    for words in elements:
        nets.update(w.lower() for w in words[1:] if "=" not in w)
    return nets


def probe_names(netlist, cell):
    """{net: node} for the comparator's inner nets INNER and the inputs
    INPUTS, as a deck that instantiates cell as xdut reaches them: from the
    comparator's instance in cell where the netlist holds one, else from the
    flat names xcmp_NET or cmp_NET. A netlist that holds neither, or both
    flat forms, fails naming what is missing."""
    subs = subckts(netlist)
    if cell not in subs:
        raise NoiseError(f"{netlist}: no subcircuit {cell}")
    ports, elements = subs[cell]
    nets = _nets(ports, elements)
    lack = [n for n in INPUTS if n not in nets]
    if lack:
        raise NoiseError(f"{netlist}: {cell} has no net {', '.join(lack)} (the comparator's inputs)")
    out = {n: f"xdut.{n}" for n in INPUTS}
    instances = [w for w in elements if w[0].lower().startswith("x") and
                 [x for x in w[1:] if "=" not in x][-1:] == [CMP_CELL]]
    if len(instances) > 1:
        raise NoiseError(f"{netlist}: {cell} holds {len(instances)} instances of {CMP_CELL}, not one")
    if instances:
        inst = instances[0][0].lower()
        if CMP_CELL not in subs:
            raise NoiseError(f"{netlist}: {cell} instantiates {CMP_CELL}, which the netlist does not define")
        inner = _nets(*subs[CMP_CELL])
        lack = [n for n in INNER if n not in inner]
        if lack:
            raise NoiseError(f"{netlist}: {CMP_CELL} has no net {', '.join(lack)}")
        out.update({n: f"xdut.{inst}.{n}" for n in INNER})
        return out
    found = {}
    for prefix in ("x" + CMP_INSTANCE, CMP_INSTANCE):
        have = [n for n in INNER if f"{prefix}_{n}" in nets]
        if len(have) == len(INNER):
            found[prefix] = {n: f"xdut.{prefix}_{n}" for n in INNER}
    if len(found) > 1:
        raise NoiseError(f"{netlist}: {cell} holds both {' and '.join(f'{p}_on' for p in found)}: "
                         "which is the comparator's is not clear")
    if not found:
        wanted = ", ".join(f"x{CMP_INSTANCE}_{n} (or {CMP_INSTANCE}_{n})" for n in INNER)
        missing = [f"x{CMP_INSTANCE}_{n}" for n in INNER
                   if f"x{CMP_INSTANCE}_{n}" not in nets and f"{CMP_INSTANCE}_{n}" not in nets]
        raise NoiseError(f"{netlist}: {cell} holds no instance of {CMP_CELL} and not all of the flat nets "
                         f"{wanted}; missing: {', '.join(missing)}")
    out.update(found.popitem()[1])
    return out


def core_instance(ports, cell):
    """The core's instance line in noise.sp's nets: the supplies on vdd and
    vss, the clock on clk, the outputs on noise.sp's loads, the switches and
    inputs held as the module's docstring says (by nets hi and lo, VDD and 0)."""
    # driver inputs high: every bottom plate at vrefn
    nets = {p: "vdd" for p in ports if re.match(r"^d[pn][1-9][0-9]*$", p)}
    nets.update({"vip": "vhalf", "vin": "vhalf", "sample": "vss", "sample_b": "vdd", "hold": "vss", "hold_b": "vdd",
                 "clkc": "clk", "outp": "outp", "outn": "outn", "valid": "valid", "ibias": "ibias",
                 "vrefp": "vdd", "vrefn": "vss", "VDD": "vdd", "VSS": "vss"})
    extra = [p for p in ports if p not in nets]
    if extra:
        raise NoiseError(f"{cell} has port(s) {', '.join(extra)}, which the bench does not hold")
    lacking = [p for p in nets if p not in ports]
    if lacking:
        raise NoiseError(f"{cell} has no port {', '.join(lacking)}, which the bench holds")
    return f"xdut {' '.join(nets[p] for p in ports)} {cell}"


def core_noise_deck(noise_sp, header, netlist, cell, ports, names, vdd):
    """noise.sp's text with the core in place of the lone comparator: the
    instance line replaced, the inputs joined to gp and gn, the inner nets
    renamed (names from probe_names), {vdd} given its value. A noise.sp that
    no longer holds the lone comparator's instance or its probes fails."""
    lines = noise_sp.splitlines()
    if LONE_INSTANCE not in lines:
        raise NoiseError(f"{NOISE_DECK} no longer holds the line {LONE_INSTANCE!r}: the core cannot take its place")
    body = "\n".join(lines[1:])
    for n in INNER:
        if not re.search(rf"(?<![\w.])xdut\.{n}\b", body):
            raise NoiseError(f"{NOISE_DECK} no longer probes xdut.{n}")
    core = [f"* the core in place of the lone comparator (sar/benches/comparator_noise.py)",
            core_instance(ports, cell),
            f"vhalf vhalf 0 {linearity.HOLD_V!r}",
            "* the bench's inputs onto the comparator's inputs, inner nets of the core",
            f"vjp {names['gp']} inp 0", f"vjn {names['gn']} inn 0"]
    out = []
    for line in lines[1:]:
        if line == LONE_INSTANCE:
            out += core
            continue
        line = re.sub(r"(?<![\w.])xdut\.(on|op|la|lb)\b", lambda m: names[m.group(1)], line)
        out.append(line.replace("{vdd}", repr(vdd)))
    title = f"* comparator_noise: noise.sp on the comparator inside {cell} (written by sar/benches/comparator_noise.py)"
    return "\n".join([title, f".include {header}", f".include {netlist}"] + out) + "\n"


def figures_of(log):
    """{name: value} of every "name = number" line that noise.sp prints;
    each of FIGURES must be there, a number, once."""
    got = {}
    for line in log.splitlines():
        m = re.match(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", line)
        if not m:
            continue
        name = m.group(1)
        if name in got:
            raise NoiseError(f"{name} printed twice")
        try:
            got[name] = float(m.group(2))
        except ValueError:
            raise NoiseError(f"{name} = {m.group(2)!r} is not a number") from None
    missing = [k for k in FIGURES if k not in got]
    if missing:
        raise NoiseError(f"the noise deck printed no {', '.join(missing)}")
    if not (got["noise_mv"] > 0 and got["gain"] > 0) or got["noise_mv"] != got["noise_mv"]:
        raise NoiseError(f"noise_mv = {got['noise_mv']!r}, gain = {got['gain']!r}: not above zero")
    return got


def measure(cell, name):
    """Write the deck as $SIGNOFF_DIR/NAME.sp, run it and return its figures
    ({name: value}, noise_mv the comparator's input-referred rms noise in mV)."""
    env = linearity.signoff_env()
    vdd = float(env["SIGNOFF_VDD"])
    ports = linearity.subckt_ports(env["SIGNOFF_NETLIST"], cell)
    names = probe_names(env["SIGNOFF_NETLIST"], cell)
    path = os.path.join(env["SIGNOFF_DIR"], name + ".sp")
    with open(NOISE_DECK) as f:
        text = f.read()
    with open(path, "w") as f:
        f.write(core_noise_deck(text, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cell, ports, names, vdd))
    return figures_of(linearity.run_ngspice(path))
