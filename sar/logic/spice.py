"""Structural Verilog of sg13g2_stdcell cells -> a SPICE subcircuit on the
kit's own sg13g2_stdcell.spice subcircuits (one X line per cell instance).

    python3 -m sar.logic.spice sar/logic/sar_control.v -o build/logic/sar_control.spice

yosys parses the design (hierarchy -top, write_json); the cells are known to
it from the kit's typ liberty (read_liberty -lib): yosys 0.69 cannot read the
kit's sg13g2_stdcell.v (its specify blocks hold conditional paths and
ifnone). Each X line lists its nets in the order of the
cell's .subckt line in sg13g2_stdcell.spice, VDD and VSS on the cell's VDD and
VSS pins. Nets keep their Verilog names; a character SPICE cannot take in a
node name (anything but a letter, a digit or _) becomes _, and two names that
then meet (SPICE does not tell case apart) stop the run, as does a net named
0, gnd, vdd or vss. Any fault stops the run with one line on stderr, a
non-zero exit and nothing written. Method: doc/sar_control.md.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

SUPPLY_PINS = ("VDD", "VSS")
# node names that ngspice reads as ground or that the supply ports take
RESERVED_NODES = ("0", "gnd", "vdd", "vss")


class NetlistError(Exception):
    """A design that cannot become a correct netlist, or a tool that failed."""


def kit_files():
    """The kit's stdcell SPICE and typ liberty under $PDK_ROOT (they must exist)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set: the kit's sg13g2_stdcell views cannot be read")
    lib = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    files = {"spice": os.path.join(lib, "spice", "sg13g2_stdcell.spice"),
             "liberty": os.path.join(lib, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")}
    for path in files.values():
        if not os.path.isfile(path):
            raise NetlistError(f"the kit's file {path} is missing")
    return files


def kit_subckts(spice_path):
    """{cell: [pins in .subckt order]} from the kit's SPICE ('+' lines joined)."""
    lines = []
    with open(spice_path) as f:
        for line in f:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = words[2:]
    if not cells:
        raise NetlistError(f"no .subckt in {spice_path}")
    return cells


def yosys_module(verilog, top, liberty):
    """The top module of the design as yosys's JSON (a dict)."""
    if not os.path.isfile(verilog):
        raise NetlistError(f"no such design file: {verilog}")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise NetlistError("yosys is not on PATH: the design cannot be parsed")
    with tempfile.TemporaryDirectory() as tmp:
        out = os.path.join(tmp, "design.json")
        # -noautowire: a net name that was never declared (a typo) is an error
        script = (f'read_liberty -lib "{liberty}"; read_verilog -noautowire "{verilog}"; '
                  f'hierarchy -top {top}; write_json "{out}"')
        done = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True)
        if done.returncode != 0:
            said = [l for l in (done.stderr + done.stdout).splitlines() if "ERROR" in l]
            raise NetlistError(f"yosys failed on {verilog}: "
                               + (said[-1].strip() if said else f"exit {done.returncode}"))
        try:
            with open(out) as f:
                design = json.load(f)
        except (OSError, ValueError) as e:
            raise NetlistError(f"yosys's JSON for {verilog} cannot be read: {e}")
    try:
        return design["modules"][top]
    except (KeyError, TypeError):
        raise NetlistError(f"yosys's JSON for {verilog} holds no module {top}")


def sanitise(name):
    """A Verilog name as a SPICE node or instance name."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def _src_order(cell):
    """Sort key: where the instance stands in the Verilog (file line, column)."""
    m = re.search(r":(\d+)\.(\d+)", str(cell.get("attributes", {}).get("src", "")))
    return (int(m.group(1)), int(m.group(2))) if m else (sys.maxsize, 0)


def netlist(module, subckts):
    """(ports, instances) of the module: ports the SPICE node of each port in
    order; instances a list of (Verilog name, SPICE name, cell, [node of each
    .subckt pin, VDD and VSS as themselves]). Raises NetlistError on anything
    the SPICE would carry wrong or not at all."""
    try:
        ports_json = module["ports"]
        cells_json = module["cells"]
        netnames = module["netnames"]
        names = {}       # bit -> chosen name
        for name, info in sorted(netnames.items()):
            for bit in info["bits"]:
                if isinstance(bit, int) and not info.get("hide_name", 0):
                    names.setdefault(bit, name)
        ports, port_bits = [], {}      # ports: (name, direction, bit)
        for name, info in ports_json.items():
            bits = info["bits"]
            if len(bits) != 1:
                raise NetlistError(f"port {name} is {len(bits)} bits wide: scalar ports only")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is driven by the constant {bit}: use sg13g2_tiehi or sg13g2_tielo")
            if bit in port_bits:
                raise NetlistError(f"ports {port_bits[bit]} and {name} are one net")
            if info["direction"] not in ("input", "output"):
                raise NetlistError(f"port {name} is {info['direction']}: inputs and outputs only")
            port_bits[bit] = name
            names[bit] = name
            ports.append((name, info["direction"], bit))
        instances = []
        drivers, loads = {}, {}
        for name, direction, bit in ports:
            (drivers if direction == "input" else loads).setdefault(bit, []).append(f"port {name}")
        for inst, cell in sorted(cells_json.items(), key=lambda kv: (_src_order(kv[1]), kv[0])):
            kind = cell["type"]
            if kind.startswith("$"):
                raise NetlistError(f"{kind} ({inst}) is not a cell instance: structural Verilog of kit cells only")
            if kind not in subckts:
                raise NetlistError(f"cell {kind} (instance {inst}) is not defined in the kit's sg13g2_stdcell.spice")
            pins = subckts[kind]
            conns = cell["connections"]
            dirs = cell.get("port_directions", {})
            for pin in conns:
                if pin not in pins:
                    raise NetlistError(f"instance {inst} connects pin {pin}, which {kind} of the kit's SPICE lacks")
                if pin in SUPPLY_PINS:
                    raise NetlistError(f"instance {inst} connects its supply pin {pin} in the Verilog: "
                                       "the netlist ties VDD and VSS itself")
            nets = []
            for pin in pins:
                if pin in SUPPLY_PINS:
                    nets.append(None)
                    continue
                bits = conns.get(pin, [])
                if len(bits) != 1 or bits[0] in ("x", "z"):
                    raise NetlistError(f"pin {pin} of instance {inst} ({kind}) is unconnected")
                bit = bits[0]
                if not isinstance(bit, int):
                    raise NetlistError(f"pin {pin} of instance {inst} ({kind}) is tied to the constant {bit}: "
                                       "use sg13g2_tiehi or sg13g2_tielo")
                if pin not in dirs:
                    raise NetlistError(f"the kit's liberty gives no direction for pin {pin} of {kind}")
                where = f"{inst}.{pin}"
                (drivers if dirs[pin] == "output" else loads).setdefault(bit, []).append(where)
                nets.append(bit)
            instances.append((inst, kind, nets))
    except (KeyError, TypeError, AttributeError) as e:
        raise NetlistError(f"yosys's JSON is not as expected ({type(e).__name__}: {e})")
    for bit, who in loads.items():
        if bit not in drivers:
            raise NetlistError(f"net {names.get(bit, bit)} ({', '.join(who)}) is not driven")
    for bit, who in drivers.items():
        if len(who) > 1:
            raise NetlistError(f"net {names.get(bit, bit)} has {len(who)} drivers: {', '.join(who)}")
    # node names: each bit's Verilog name, sanitised; no two may meet in SPICE
    node, taken = {}, {}
    for bit in sorted(set(drivers) | set(loads)):
        n = sanitise(names.get(bit, f"n{bit}"))
        if n.lower() in RESERVED_NODES:
            raise NetlistError(f"net {names.get(bit, bit)} would be the SPICE node {n}, a supply or ground")
        if n.lower() in taken:
            raise NetlistError(f"nets {taken[n.lower()]} and {names.get(bit, bit)} are one SPICE node {n}")
        taken[n.lower()] = names.get(bit, bit)
        node[bit] = n
    seen = set()
    out = []
    for inst, kind, nets in instances:
        x = "X" + sanitise(inst)
        if x.lower() in seen:
            raise NetlistError(f"instance {inst} is one SPICE name {x} with another")
        seen.add(x.lower())
        out.append((inst, x, kind, [pin if b is None else node[b]
                                    for pin, b in zip(subckts[kind], nets)]))
    return [node[bit] for _, _, bit in ports], out


def _wrapped(words, first):
    """A SPICE line of words, continued with '+' past about 90 characters."""
    lines, line = [], first
    for w in words:
        if len(line) + 1 + len(w) > 90:
            lines.append(line)
            line = "+"
        line += " " + w
    lines.append(line)
    return "\n".join(lines)


def spice_text(top, ports, instances, source, command):
    head = [f"* {top}: generated by `{command}` (sar/logic/spice.py) from {source}; do not edit.",
            "* Cells: the kit's sg13g2_stdcell.spice subcircuits, pins in the order of their .subckt lines.",
            "* Nets: the Verilog names (a character other than a letter, digit or _ became _).",
            _wrapped(ports + list(SUPPLY_PINS), f".subckt {top}")]
    body = [_wrapped(nets + [kind], x) for _, x, kind, nets in instances]
    return "\n".join(head + body + [f".ends {top}", ""])


def generate(verilog, output, top=None):
    """Write the SPICE of verilog's top module (default: the file's stem) to output."""
    top = top or os.path.splitext(os.path.basename(verilog))[0]
    kit = kit_files()
    subckts = kit_subckts(kit["spice"])
    module = yosys_module(verilog, top, kit["liberty"])
    ports, instances = netlist(module, subckts)
    text = spice_text(top, ports, instances, verilog,
                      f"python3 -m sar.logic.spice {verilog} -o {output}")
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    tmp = output + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, output)
    return ports, instances


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("verilog")
    ap.add_argument("-o", "--output", required=True)
    ap.add_argument("--top", help="top module (default: the file's name without .v)")
    args = ap.parse_args(argv)
    try:
        ports, instances = generate(args.verilog, args.output, args.top)
    except NetlistError as e:
        print(f"sar.logic.spice: {e}", file=sys.stderr)
        return 1
    print(f"{args.output}: {len(instances)} cells, {len(ports)} ports")
    return 0


if __name__ == "__main__":
    sys.exit(main())
