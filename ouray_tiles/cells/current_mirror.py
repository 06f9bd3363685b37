"""Current mirror: a diode-connected reference and outputs of integer ratios,
interdigitated in one diffusion.

Every device is made of units of two fingers that share their drain, so each
unit's sources are outer strips on the source net (the bulk: VSS for NMOS,
VDD for PMOS) shared with its neighbours. ratios gives the unit counts, the
reference first: (1, 2) is a reference of one unit and one output of two,
mirroring 1:2. The units are ordered symmetric about the row's centre (each
device's even part split between the two halves, odd units in the middle), so
a linear gradient moves every device's centroid alike. The reference's drain
strips rise on Metal1 to its gate bar (the diode); all gates share the ref
net's Metal2 track. The source track runs out over the guard ring and drops a
Via1 on it, so sources, bulk and ring are one net. A dummy finger at each end
(gate, source and drain on the source net) is declared as the row's end dummy.
"""

from ouray_tiles import tech
from ouray_tiles.mos_row import Unit, ringed_row, widen_track
from ouray_tiles.record import Box, Cell, si_to_nm

VIA1 = tech.CUTS["Via1"]["size"]
M2_VIA1_END = tech.ENCLOSURE[("Metal2", "Via1")][1]


def mirror_order(counts):
    """Device index of each unit, left to right, symmetric about the centre:
    half of each device's units (rounded down) spread evenly over one half,
    the odd units in the middle, the other half its mirror image."""
    if not counts or any((not isinstance(n, int)) or n < 1 for n in counts):
        raise ValueError(f"unit counts must be whole numbers of at least 1, got {counts}")
    halves = [n // 2 for n in counts]
    total = sum(halves)
    placed = [0] * len(counts)
    half = []
    for t in range(total):
        # the device furthest behind its even share of the half so far
        lag = [(halves[i] * (t + 1) / total - placed[i], -i) for i in range(len(counts))] if total else []
        i = -max(lag)[1]
        placed[i] += 1
        half.append(i)
    middle = [i for i, n in enumerate(counts) if n % 2]
    return list(reversed(half)) + middle + half


def current_mirror(name="current_mirror", type="nmos", w="1u", l="0.5u", ratios=(1, 2), dummies=True, access=None):
    """w is the width of one unit (two fingers); ratios the unit counts, reference first."""
    if access is None:
        from ouray_tiles.draw import mos_access as access
    if type not in ("nmos", "pmos"):
        raise ValueError(f"cell {name}: type {type!r} is neither nmos nor pmos")
    ratios = list(ratios)
    if len(ratios) < 2:
        raise ValueError(f"cell {name}: a mirror needs a reference and at least one output, got ratios {ratios}")
    unit_w = si_to_nm(w)
    if unit_w % 2:
        raise ValueError(f"cell {name}: w={w} does not split into 2 fingers")
    finger = unit_w // 2
    rail = "VSS" if type == "nmos" else "VDD"
    outs = [f"out{k}" for k in range(1, len(ratios))]
    drains = ["ref"] + outs
    cell = Cell(name, ports=["ref"] + outs + [rail])
    order = mirror_order(ratios)
    units = [Unit("MDL", 1, [rail, rail], rail, dummy=True)] if dummies else []
    made = [0] * len(ratios)
    for i in order:
        made[i] += 1
        label = "R" if i == 0 else f"O{i}_"
        units.append(Unit(f"M{label}{made[i]}", 2, [rail, drains[i], rail], "ref", diode=(i == 0)))
    if dummies:
        units.append(Unit("MDR", 1, [rail, rail], rail, dummy=True))
    row, ring = ringed_row(cell, access, type, finger, l, units, ["ref"], drains + [rail], rail,
                           row_name="mirror" if dummies else None)
    # the source track out over the ring's left side, with a Via1 onto it
    side = ring.sides()[2]
    track = row.sd_tracks[rail]
    half = VIA1 // 2
    cut = Box(side.cx - half, track.cy - half, side.cx - half + VIA1, track.cy - half + VIA1)
    row.sd_tracks[rail] = widen_track(cell, track, rail, cut.x1 - M2_VIA1_END, track.x2)
    cell.via("Metal1", "Metal2", cut, rail, Metal1="y", Metal2="x")
    for net, box in list(row.gate_tracks.items()) + list(row.sd_tracks.items()):
        cell.pin("Metal2", box, net)
    return cell


def example():
    return current_mirror()
