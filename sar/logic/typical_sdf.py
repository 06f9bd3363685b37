"""Typical-corner delays of a structural sg13g2_stdcell netlist as SDF, from
the kit's typ liberty (sg13g2_stdcell_typ_1p20V_25C.lib), for the functional
testbench: the kit's Verilog models are zero-delay, and with zero delays the
control's one timing assumption (the settle chain outlasts valid's high time,
doc/sar_control.md) cannot hold.

Each instance's arcs (combinational, clock edge, clear and preset; not the
timing checks) get the liberty's cell_rise and cell_fall at an input
transition of 0.0966 ns (the table's second index) and the load on the
instance's output net: the liberty input capacitances of the pins it drives,
interpolated linearly between the table's load points (no wire, nothing
outside the netlist). Slews do not propagate: a first-order picture of the
order of events, not a timing sign-off (that is the ngspice run's).

    python3 -m sar.logic.typical_sdf sar/logic/sar_control.v

prints the load on every net of the design (load_NET_ff = .., the same sums
the SDF is read at), for the port table of doc/sar_control.md.
"""

import argparse
import os
import re
import sys

from sar.logic import spice
from sar.logic.spice import NetlistError

INPUT_SLEW_INDEX = 1      # index_1[1] = 0.0966 ns in the kit's 7x7 tables
EDGE = {"rising_edge": "posedge", "falling_edge": "negedge"}


def _block(text, start):
    """The text inside the braces that open at or after start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j]
    raise NetlistError("the liberty ends inside a group")


def _groups(text, kind):
    """[(argument, body)] of the top-level groups 'kind (argument) { .. }' in text."""
    out, pos = [], 0
    pat = re.compile(r"\b%s\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{" % kind)
    while True:
        m = pat.search(text, pos)
        if not m:
            return out
        body = _block(text, m.start())
        out.append((m.group(1), body))
        pos = m.end() + len(body)


def _numbers(s):
    return [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?(?:[eE]-?\d+)?", s)]


def _table_at(body, load_pf):
    """A 2-D delay table read at the chosen input slew, linear in load."""
    idx2 = _numbers(re.search(r"index_2\s*\(\s*\"([^\"]*)\"", body).group(1))
    rows = re.search(r"values\s*\((.*?)\)\s*;", body, re.S).group(1)
    row = _numbers(re.findall(r"\"([^\"]*)\"", rows)[INPUT_SLEW_INDEX])
    if load_pf <= idx2[0]:
        return row[0]
    for k in range(1, len(idx2)):
        if load_pf <= idx2[k] or k == len(idx2) - 1:
            f = (load_pf - idx2[k - 1]) / (idx2[k] - idx2[k - 1])
            return row[k - 1] + f * (row[k] - row[k - 1])


def liberty_cells(liberty_path, names):
    """{cell: {"caps": {pin: pF}, "arcs": [(out, related, edge, body)]}} for the cells named."""
    text = open(liberty_path).read()
    cells = {}
    for name in names:
        m = re.search(r"\n\s*cell\s*\(\s*\"?%s\"?\s*\)\s*\{" % re.escape(name), text)
        if not m:
            raise NetlistError(f"cell {name} is not in the kit's liberty {liberty_path}")
        body = _block(text, m.start())
        caps, arcs = {}, []
        for pin, pbody in _groups(body, "pin"):
            head = pbody.split("timing ()")[0]
            c = re.search(r"\n\s*capacitance\s*:\s*([\d.eE-]+)", head)
            if c:
                caps[pin] = float(c.group(1))
            for _, tbody in _groups(pbody, "timing"):
                rel = re.search(r"related_pin\s*:\s*\"?(\w+)", tbody).group(1)
                ttype = re.search(r"timing_type\s*:\s*(\w+)", tbody)
                ttype = ttype.group(1) if ttype else "combinational"
                if ttype in EDGE:
                    edge = EDGE[ttype]
                elif ttype in ("clear", "preset"):
                    # the kit's resets are active low (RESET_B): the arc starts at the fall
                    edge = "negedge" if rel.endswith("_B") else "posedge"
                elif ttype == "combinational":
                    edge = None
                else:
                    continue        # setup, hold, recovery, removal, pulse width
                arcs.append((pin, rel, edge, tbody))
        cells[name] = {"caps": caps, "arcs": arcs}
    return cells


def net_loads(instances, pin_orders, lib):
    """{node: pF}: the liberty input capacitances of the pins on each node."""
    load = {}
    for _, _, cell, nets in instances:
        for pin, net in zip(pin_orders[cell], nets):
            if pin in lib[cell]["caps"] and pin not in ("VDD", "VSS"):
                load[net] = load.get(net, 0.0) + lib[cell]["caps"][pin]
    return load


def sdf_text(top, instances, pin_orders, liberty_path, tool_note):
    """instances: [(Verilog name, SPICE name, cell, nodes)] as
    sar.logic.spice.netlist gives them, nodes in the order of pin_orders[cell]."""
    lib = liberty_cells(liberty_path, sorted({c for _, _, c, _ in instances}))
    load = net_loads(instances, pin_orders, lib)
    out = ["(DELAYFILE", '(SDFVERSION "3.0")', f'(DESIGN "{top}")',
           f'(VENDOR "{tool_note}")', "(TIMESCALE 1ns)"]
    for name, _, cell, nets in instances:
        net_of = dict(zip(pin_orders[cell], nets))
        worst = {}      # (out, related, edge) -> [rise, fall]: the slowest of its conditions
        for pin, rel, edge, body in lib[cell]["arcs"]:
            c = load.get(net_of[pin], 0.0)
            got = []
            for kind in ("cell_rise", "cell_fall"):
                m = re.search(r"%s\s*\([^)]*\)\s*\{" % kind, body)
                got.append(_table_at(_block(body, m.start()), c) if m else None)
            r, f = got
            r = f if r is None else r
            f = r if f is None else f
            if r is None:
                raise NetlistError(f"arc {rel} -> {pin} of {cell} has no delay table in the liberty")
            old = worst.setdefault((pin, rel, edge), [r, f])
            old[0], old[1] = max(old[0], r), max(old[1], f)
        paths = []
        for (pin, rel, edge), (r, f) in worst.items():
            src = f"({edge} {rel})" if edge else rel
            paths.append(f"(IOPATH {src} {pin} ({r:.4f}) ({f:.4f}))")
        if paths:
            out.append(f'(CELL (CELLTYPE "{cell}") (INSTANCE {name})')
            out.append(" (DELAY (ABSOLUTE " + " ".join(paths) + ")))")
    out.append(")")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="the liberty pin loads on every net of a structural design")
    ap.add_argument("verilog")
    ap.add_argument("--top", help="top module (default: the file's name without .v)")
    args = ap.parse_args(argv)
    top = args.top or os.path.splitext(os.path.basename(args.verilog))[0]
    try:
        kit = spice.kit_files()
        cells = spice.kit_subckts(kit["spice"])
        ports, instances = spice.netlist(spice.yosys_module(args.verilog, top, kit["liberty"]), cells)
        lib = liberty_cells(kit["liberty"], sorted({c for _, _, c, _ in instances}))
    except NetlistError as e:
        print(f"sar.logic.typical_sdf: {e}", file=sys.stderr)
        return 1
    for net, pf in sorted(net_loads(instances, cells, lib).items()):
        print(f"load_{net}_ff = {pf * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
