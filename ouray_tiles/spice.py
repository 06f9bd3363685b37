"""The library's netlister: a placement record as a hierarchical SPICE .subckt.

MOS:  XM<name> d g s b sg13_lv_nmos w=.. l=.. ng=.. m=..
MIM:  XC<name> top bottom cap_cmim w=.. l=.. m=1   (the top plate first)
Dummy devices are written with their real terminals; declared rings are wires
to their net and write nothing.
"""

from ouray_tiles import tech
from ouray_tiles.record import nm_to_si, si_to_nm


def _device_line(d):
    if d.kind == "cmim":
        nets = [d.nets["top"], d.nets["bottom"]]
        params = [("w", d.params["w"]), ("l", d.params["l"]), ("m", d.params.get("m", "1"))]
        model = tech.MIM_MODEL
    else:
        nets = [d.nets[t] for t in ("d", "g", "s", "b")]
        params = [("w", d.params["w"]), ("l", d.params["l"]),
                  ("ng", d.params.get("ng", "1")), ("m", d.params.get("m", "1"))]
        model = tech.MOS_MODELS[d.kind]
    values = []
    for k, v in params:
        values.append(f"{k}={nm_to_si(si_to_nm(v)) if k in ('w', 'l') else v}")
    return f"X{d.name} {' '.join(nets)} {model} {' '.join(values)}"


def subckt(cell):
    """The .subckt of one record, without its subcells."""
    lines = [f"* {cell.name}: written by ouray_tiles.spice from its placement record",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    for d in cell.devices:
        lines.append(_device_line(d))
    for inst in cell.instances:
        nets = " ".join(inst.nets[p] for p in inst.cell.ports)
        lines.append(f"X{inst.name} {nets} {inst.cell.name}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def netlist(cell, laid_out=True):
    """The record and every cell it instances, leaves first, each once
    (laid_out False: a record with no layout yet, as Cell.validate takes it)."""
    cell.validate(laid_out)
    parts = [subckt(c) for c in cell.subcells()] + [subckt(cell)]
    return "\n".join(parts)
