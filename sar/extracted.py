"""Devices and wiring capacitances read from a cell's extracted netlist
(Magic's, as the sign-off leaves it in build/signoff/.../netlists/CELL.spice),
for the hand calculations of doc/comparator.md and the hand sum of the
CDAC's bit weights (capacitors, cap_cmim units, MOS devices), and the kit's
cap_cmim model.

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


def _lines_of(path, cell):
    """(where, words) of each element line inside ".subckt cell ... .ends";
    a missing file or subcircuit fails."""
    if not os.path.isfile(path):
        raise ExtractedError(f"{path}: no such netlist")
    out, inside, seen = [], False, False
    with open(path) as f:
        for number, line in enumerate(f, 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                inside = len(words) > 1 and words[1] == cell
                seen = seen or inside
            elif head == ".ends":
                inside = False
            elif inside:
                out.append((f"{path}:{number}", words))
    if not seen:
        raise ExtractedError(f"{path}: no subcircuit {cell}")
    return out


def read_capacitors(path, cell):
    """[(net_a, net_b, farads)] of the capacitors of subcircuit cell."""
    caps = []
    for where, words in _lines_of(path, cell):
        if words[0].lower().startswith("c"):
            if len(words) != 4:
                raise ExtractedError(f"{where}: a capacitor line of {len(words)} fields, not 4")
            caps.append((words[1], words[2], _farads(words[3], where)))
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


# the kit's MIM capacitors, for the hand sum of the bit weights

_PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*([0-9.eE+\-*]+)\s*$", re.I)


def _um(text, where):
    """A length given in um ("1.6u")."""
    try:
        if not text.endswith("u"):
            raise ValueError
        return float(text[:-1])
    except ValueError:
        raise ExtractedError(f"{where}: length {text!r} is not a number of um (a u suffix)") from None


def read_mims(path, cell):
    """[(plus, minus, w_um, l_um)] of the cap_cmim instances of subcircuit
    cell (lines "Xname plus minus cap_cmim ... w=Wu l=Lu")."""
    out = []
    for where, words in _lines_of(path, cell):
        if words[0].lower().startswith("x") and "cap_cmim" in words:
            k = words.index("cap_cmim")
            if k != 3:
                raise ExtractedError(f"{where}: a cap_cmim line with {k - 1} nets, not 2")
            params = dict(w.split("=", 1) for w in words[4:] if "=" in w)
            for n in ("w", "l"):
                if n not in params:
                    raise ExtractedError(f"{where}: a cap_cmim line with no {n}=")
            out.append((words[1], words[2], _um(params["w"], where), _um(params["l"], where)))
    return out


def _product(text, where):
    """A .param value written as a number or a product of numbers
    (cornerCAP.lib gives the corners as 1.1*1.5E-15)."""
    value = 1.0
    for part in text.split("*"):
        try:
            value *= float(part)
        except ValueError:
            raise ExtractedError(f"{where}: {text!r} is neither a number nor a product of numbers") from None
    return value


def cmim_model(models_dir, section="cap_typ"):
    """The kit's cap_cmim model: cap_carea of the corner section (cornerCAP.lib)
    and CJSW, TC1, TC2, TNOM of the cmim_core model (capacitors_mod.lib), as
    {carea, cjsw, tc1, tc2, tnom}: C = (carea w l + cjsw 2 (w + l)) (1 + tc1 dT
    + tc2 dT^2), w and l in um, dT = temp - tnom."""
    corner = os.path.join(models_dir, "cornerCAP.lib")
    model = os.path.join(models_dir, "capacitors_mod.lib")
    for path in (corner, model):
        if not os.path.isfile(path):
            raise ExtractedError(f"{path}: no such model file")
    out, inside = {}, False
    with open(corner) as f:
        for line in f:
            words = line.split()
            if words[:1] and words[0].lower() == ".lib":
                inside = len(words) > 1 and words[1] == section
            elif words[:1] and words[0].lower() == ".endl":
                inside = False
            elif inside:
                m = _PARAM.match(line)
                if m and m.group(1) == "cap_carea":
                    out["carea"] = _product(m.group(2), corner)
    if "carea" not in out:
        raise ExtractedError(f"{corner}: no cap_carea in section {section}")
    text = open(model).read()
    m = re.search(r"^\.model\s+cmim_core\s+C\s*\(([^)]*)\)", text, re.M | re.I)
    if not m:
        raise ExtractedError(f"{model}: no .model cmim_core")
    fields = dict(kv.split("=", 1) for kv in m.group(1).split() if "=" in kv)
    for key, name in (("cjsw", "CJSW"), ("tc1", "TC1"), ("tc2", "TC2"), ("tnom", "TNOM")):
        try:
            out[key] = float(fields[name])
        except (KeyError, ValueError):
            raise ExtractedError(f"{model}: cmim_core has no number {name}") from None
    return out


def cmim_ff(model, w_um, l_um, temp=27.0):
    """One cap_cmim's capacitance (fF) from cmim_model()."""
    dt = temp - model["tnom"]
    area = model["carea"] * w_um * l_um + model["cjsw"] * 2 * (w_um + l_um)
    return area * (1 + model["tc1"] * dt + model["tc2"] * dt * dt) * 1e15


# the drivers' MOS devices, to find the nets each input drives

def read_mos(path, cell):
    """[(d, g, s, b, model)] of the MOS instances of subcircuit cell (lines
    "Xname d g s b sg13_lv_nmos|sg13_lv_pmos ...")."""
    out = []
    for where, words in _lines_of(path, cell):
        models = [w for w in words if w in ("sg13_lv_nmos", "sg13_lv_pmos")]
        if words[0].lower().startswith("x") and models:
            k = words.index(models[0])
            if k != 5:
                raise ExtractedError(f"{where}: a MOS line with {k - 1} terminals, not 4")
            out.append(tuple(words[1:6]))
    return out


def driven_nets(mos, gate, rails):
    """The nets that the devices with this gate net drive: each such
    device's drain or source that is not one of rails. Fails where no device
    has this gate, or where one has neither terminal on a rail."""
    nets = set()
    found = False
    for d, g, s, b, model in mos:
        if g != gate:
            continue
        found = True
        ends = [n for n in (d, s) if n not in rails]
        if len(ends) != 1:
            raise ExtractedError(f"a {model} with gate {gate} between {d} and {s}: not one end on a rail")
        nets.add(ends[0])
    if not found:
        raise ExtractedError(f"no MOS has its gate on {gate}")
    return nets
