"""full_scale: the hand value of the loop's full scale from the capacitors of
a netlist of the core (or of the CDAC), for the loop bench's cross-check.

    python3 -m sar.benches.full_scale NETLIST CELL [VREF_V] [TEMP_C]

The loop's range is [T(1) - LSB, T(M) + LSB] of the switchback conversion of
the weights (sar/benches/loop.py), and with both sides alike its full scale is
Vref (C_bits + C_1) / C_top a side: C_bits the capacitance between the top
plate and the bottom-plate nets of all bits, C_1 that of bit 1 (the LSB added
at each end), C_top everything on the top plate. Each is summed from the
netlist: the cap_cmim units at the kit's cap_cmim model (sar.extracted) and
every capacitor element (the extracted wiring) between the nets. The nets a
bit's input drives are those of the MOS devices with their gates on it and
one end on vrefp or vrefn. What the netlist holds only as devices (the MOS
capacitance of the switches and the comparator on the top plate) is not
counted. A hierarchical netlist (the schematic) is flattened first, inner
nets named INSTANCE/NET; a flat one (the extracted) is read as it stands.
Prints full_scale_p_v, full_scale_n_v and their mean full_scale_v, with
c_bits_S_ff, c_1_S_ff and c_top_S_ff of each side S.
"""

import os
import sys
import tempfile

from sar import extracted
from sar.benches import comparator_noise, linearity

TOPS = {"p": "xp", "n": "xn"}
RAILS = ("vrefp", "vrefn")


class FullScaleError(RuntimeError):
    """A netlist whose full scale cannot be summed."""


def _subckts(netlist):
    """comparator_noise.subckts, its failure as this module's."""
    try:
        return comparator_noise.subckts(netlist)
    except comparator_noise.NoiseError as e:
        raise FullScaleError(str(e)) from None


def flatten(netlist, cell):
    """(ports, [words]) of cell with every instance of a subcircuit that the
    file defines expanded: each element line with its nets mapped, inner
    nets of an instance named INSTANCE/NET (instance names lower case)."""
    subs = _subckts(netlist)
    if cell not in subs:
        raise FullScaleError(f"{netlist}: no subcircuit {cell}")

    def expand(name, nets, prefix, depth):
        if depth > 20:
            raise FullScaleError(f"{netlist}: subcircuits nested more than 20 deep at {prefix}")
        ports, elements = subs[name]
        out = []
        for words in elements:
            terms = [w for w in words[1:] if "=" not in w]
            params = [w for w in words[1:] if "=" in w]
            if words[0].lower().startswith("x") and terms and terms[-1] in subs:
                sub = terms[-1]
                sub_ports = subs[sub][0]
                if len(sub_ports) != len(terms) - 1:
                    raise FullScaleError(f"{netlist}: {words[0]} in {name} gives {len(terms) - 1} nets to {sub}, "
                                         f"which has {len(sub_ports)} ports")
                mapped = {p: nets.get(n, prefix + n) for p, n in zip(sub_ports, terms[:-1])}
                out += expand(sub, mapped, f"{prefix}{words[0].lower()}/", depth + 1)
                continue
            k = len(terms) - (1 if words[0].lower().startswith("x") else 0)
            mapped = [nets.get(n, prefix + n) for n in terms[:k]] + terms[k:]
            out.append([prefix + words[0]] + mapped + params)
        return out

    ports = subs[cell][0]
    return ports, expand(cell, {p: p for p in ports}, "", 0)


def _flat_file(ports, elements, folder):
    path = os.path.join(folder, "flat.spice")
    with open(path, "w") as f:
        f.write(".subckt flat " + " ".join(ports) + "\n")
        for words in elements:
            f.write(" ".join(words) + "\n")
        f.write(".ends\n")
    return path


def side_caps_ff(mims, caps, mos, model, top, inputs, temp):
    """{c_bits, c_1, c_top} (fF) of one side: inputs the driver inputs of its
    bits, LSB first."""
    def between(nets):
        units = sum(extracted.cmim_ff(model, w, l, temp) for a, b, w, l in mims
                    if (a == top and b in nets) or (b == top and a in nets))
        wiring = sum(c for a, b, c in caps if (a == top and b in nets) or (b == top and a in nets)) * 1e15
        return units, wiring

    per_bit = []
    for gate in inputs:
        try:
            nets = extracted.driven_nets(mos, gate, RAILS)
        except extracted.ExtractedError as e:
            raise FullScaleError(str(e)) from None
        units, wiring = between(nets)
        if not units > 0:
            raise FullScaleError(f"no cap_cmim between {top} and the nets {sorted(nets)} that {gate} drives")
        per_bit.append(units + wiring)
    top_units = sum(extracted.cmim_ff(model, w, l, temp) for a, b, w, l in mims if top in (a, b) and a != b)
    top_wiring = sum(c for a, b, c in caps if top in (a, b) and a != b) * 1e15
    if not top_units > 0:
        raise FullScaleError(f"no cap_cmim on the top plate {top}")
    return {"c_bits": sum(per_bit), "c_1": per_bit[0], "c_top": top_units + top_wiring}


def hand_full_scale(netlist, cell, vref, models_dir, temp=27.0, section="cap_typ"):
    """{full_scale_v, full_scale_p_v, full_scale_n_v, and each side's
    c_bits_S_ff, c_1_S_ff, c_top_S_ff} of cell in netlist (see the module's
    docstring)."""
    ports, elements = flatten(netlist, cell)
    if linearity.is_core(ports):
        bits = linearity.bits_of(ports, linearity.CORE_FIXED, linearity.CORE_CONTROLS)
    else:
        bits = linearity.bits_of(ports)
    try:
        model = extracted.cmim_model(models_dir, section)
    except extracted.ExtractedError as e:
        raise FullScaleError(str(e)) from None
    with tempfile.TemporaryDirectory() as folder:
        path = _flat_file(ports, elements, folder)
        mims, caps = extracted.read_mims(path, "flat"), extracted.read_capacitors(path, "flat")
        mos = extracted.read_mos(path, "flat")
    out = {}
    for s, top in TOPS.items():
        c = side_caps_ff(mims, caps, mos, model, top, [f"d{s}{k}" for k in bits], temp)
        out.update({f"{k}_{s}_ff": v for k, v in c.items()})
        out[f"full_scale_{s}_v"] = vref * (c["c_bits"] + c["c_1"]) / c["c_top"]
    out["full_scale_v"] = (out["full_scale_p_v"] + out["full_scale_n_v"]) / 2
    return out


def main(argv):
    if len(argv) not in (2, 3, 4):
        raise FullScaleError("give NETLIST CELL [VREF_V] [TEMP_C]")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FullScaleError("PDK_ROOT is not set: the kit's cap_cmim model cannot be read")
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    vref = float(argv[2]) if len(argv) > 2 else 1.2
    temp = float(argv[3]) if len(argv) > 3 else 27.0
    for k, v in hand_full_scale(argv[0], argv[1], vref, models, temp).items():
        print(f"{k} = {v:.9g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (FullScaleError, extracted.ExtractedError, linearity.LinearityError, OSError, ValueError) as e:
        print(f"full_scale: {e}", file=sys.stderr)
        sys.exit(1)
