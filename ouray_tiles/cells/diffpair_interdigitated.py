"""Interdigitated differential pair: devices A (d1, g1) and B (d2, g2) with a
common source s, in units of two fingers that share their drain, ordered
A B A B ... in one diffusion so that neighbouring units share a source strip.
A dummy finger at each end (gate on s, both strips on s) gives the outer
units the same neighbourhood as the inner ones; both are declared as the
row's end dummies. NMOS sits in a p+ ring (bulk VSS), PMOS in an n+ ring in
NWell (bulk VDD).
"""

from ouray_tiles.mos_row import Unit, ringed_row
from ouray_tiles.record import Cell, si_to_nm


def diffpair_interdigitated(name="diffpair_interdigitated", type="nmos", w="2u", l="0.13u",
                            fingers=4, dummies=True, access=None):
    """w is the width of each side, split into `fingers` fingers (an even number)."""
    if access is None:
        from ouray_tiles.draw import mos_access as access
    if type not in ("nmos", "pmos"):
        raise ValueError(f"cell {name}: type {type!r} is neither nmos nor pmos")
    if fingers < 2 or fingers % 2:
        raise ValueError(f"cell {name}: fingers per side must be even, got {fingers}")
    width = si_to_nm(w)
    if width % fingers:
        raise ValueError(f"cell {name}: w={w} does not split into {fingers} fingers")
    finger = width // fingers
    bulk = "VSS" if type == "nmos" else "VDD"
    cell = Cell(name, ports=["d1", "d2", "g1", "g2", "s", bulk])
    units = []
    if dummies:
        units.append(Unit("MDL", 1, ["s", "s"], "s", dummy=True))
    for k in range(fingers):   # fingers // 2 units a side, alternating
        side = "A" if k % 2 == 0 else "B"
        units.append(Unit(f"M{side}{k // 2 + 1}", 2, ["s", "d1" if side == "A" else "d2", "s"],
                          "g1" if side == "A" else "g2"))
    if dummies:
        units.append(Unit("MDR", 1, ["s", "s"], "s", dummy=True))
    row, _ = ringed_row(cell, access, type, finger, l, units, ["g1", "g2"], ["d1", "d2", "s"], bulk,
                        row_name="pair" if dummies else None)
    for net, box in list(row.gate_tracks.items()) + list(row.sd_tracks.items()):
        cell.pin("Metal2", box, net)
    return cell


def example():
    return diffpair_interdigitated()
