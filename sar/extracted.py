"""Wiring capacitances read from a cell's extracted netlist (Magic's, as the
sign-off leaves it in build/signoff/.../netlists/CELL.spice), for the hand
calculations of docs/comparator.md.

Each capacitor is a line "Cname a b value" inside ".subckt CELL ... .ends";
the value is in farads, a plain number or one with a SPICE scale suffix. A
missing file or cell, a capacitor line that does not read so, or a net that
no capacitor touches fails: nothing is read as zero.
"""

import os
import re

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
_VALUE = re.compile(r"^([0-9.+\-eE]+?)([fpnum]?)(F?)$")


class ExtractedError(ValueError):
    """An extracted netlist that cannot be read."""


def _farads(text, where):
    m = _VALUE.match(text)
    if not m:
        raise ExtractedError(f"{where}: capacitance {text!r} is no number")
    try:
        value = float(m.group(1))
    except ValueError:
        raise ExtractedError(f"{where}: capacitance {text!r} is no number") from None
    return value * _SCALE.get(m.group(2), 1.0)


def read_capacitors(path, cell):
    """[(net_a, net_b, farads)] of the capacitors of subcircuit cell."""
    if not os.path.isfile(path):
        raise ExtractedError(f"{path}: no such netlist")
    caps, inside, seen = [], False, False
    with open(path) as f:
        for number, line in enumerate(f, 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                inside = len(words) > 1 and words[1] == cell
                seen = seen or inside
                continue
            if head == ".ends":
                inside = False
                continue
            if inside and head.startswith("c"):
                where = f"{path}:{number}"
                if len(words) != 4:
                    raise ExtractedError(f"{where}: a capacitor line of {len(words)} fields, not 4")
                caps.append((words[1], words[2], _farads(words[3], where)))
    if not seen:
        raise ExtractedError(f"{path}: no subcircuit {cell}")
    return caps


def coupling_ff(caps, a, b):
    """The capacitance between nets a and b (fF); 0 where none is extracted,
    as long as each net has some capacitor (a net that none touches fails)."""
    for net in (a, b):
        if not any(net in (x, y) for x, y, _ in caps):
            raise ExtractedError(f"no extracted capacitor touches net {net}")
    return sum(c for x, y, c in caps if {x, y} == {a, b}) * 1e15


def node_ff(caps, net, doubled=()):
    """The wiring capacitance of net (fF): every capacitor from it to another
    net, those to the nets in doubled counted twice (a net that swings
    opposite to it, as lb does to la while the latch regenerates)."""
    total, found = 0.0, False
    for x, y, c in caps:
        if net not in (x, y) or x == y:
            continue
        found = True
        other = y if x == net else x
        total += c * (2 if other in doubled else 1)
    if not found:
        raise ExtractedError(f"no extracted capacitor touches net {net}")
    return total * 1e15
