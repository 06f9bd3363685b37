"""A column of cell records joined by a routing channel.

The cells are stacked bottom to top, each turned R0 with the left edge of its
bounding box at x = 0, gap_nm apart. Every net that the column's cells bring
out runs on a vertical Metal3 trunk in a channel to the right of the column,
one trunk a net. A cell brings a net out on each of its pins (Metal2 shapes
it marks as pins: the tracks of its device rows) and on each of its guard
rings. A pin reaches its net's trunk on Metal2 at its own height, straight to
the right, with a Via2 under the trunk; a ring reaches its trunk from the
bottom right corner of the ring, on a Via1 and a Metal2 stub. The new cell's
ports are labelled on their trunks.

A pin's Metal2 runs right across whatever the cell has to the right of the
pin's end; where the cell has Metal2 of another net within M2.b of that run
(two rows side by side, say), the column is refused, naming the cell and both
nets. Lengths in nm.
"""

from dataclasses import dataclass

from ouray_tiles import tech
from ouray_tiles.record import Box, Cell, Instance, bounding, place_box

VIA2 = tech.CUTS["Via2"]["size"]
VIA1 = tech.CUTS["Via1"]["size"]
M2_VIA2_END = tech.ENCLOSURE[("Metal2", "Via2")][1]        # V2.c1 along the pin's run
M2_VIA1_END = tech.ENCLOSURE[("Metal2", "Via1")][1]        # M2.c1
M3_VIA2_END = tech.ENCLOSURE[("Metal3", "Via2")][1]        # M3.c1 along the trunk
TRUNK_W = 260                                              # M3.a 200 nm, with room for M3.c
TRUNK_PITCH = TRUNK_W + 300                                # M3.b 210 nm between trunks
CHANNEL_GAP = 600                                          # the column's right edge to the first trunk


class ChannelError(ValueError):
    """A column that cannot be joined; the message names the column and the cell."""


@dataclass
class Column:
    """What stack_and_route built: the new record, the placed instances, each
    net's trunk (Metal3 box) and the column's bounding box before the channel."""
    cell: Cell
    instances: list
    trunks: dict
    column_box: Box


def _child_boxes(inst):
    """The placed instance's pins (layer, box, parent net) and rings (box of the
    ring's bottom right corner, parent net)."""
    rec = inst.cell
    pins = []
    for s in rec.shapes:
        if s.pin and s.net in inst.nets:
            if s.layer != "Metal2":
                raise ChannelError(f"cell {rec.name}: pin {s.net} is on {s.layer}; the channel takes Metal2 pins")
            pins.append((place_box(s.box, inst.orient, inst.x, inst.y), inst.nets[s.net]))
    rings = []
    for r in rec.rings:
        o, i = r.outer(), r.inner
        corner = Box(i.x2, o.y1, o.x2, i.y1)
        rings.append((place_box(corner, inst.orient, inst.x, inst.y), inst.nets[r.net]))
    return pins, rings


def _other_metal2(inst, net):
    """Metal2 of the placed instance on nets other than net (parent names where it has them)."""
    out = []
    for s in inst.cell.shapes:
        if s.layer == "Metal2" and inst.nets.get(s.net, s.net) != net:
            out.append(place_box(s.box, inst.orient, inst.x, inst.y))
    return out


def stack_and_route(name, ports, parts, gap_nm, measure):
    """Stack parts bottom to top and join them by a channel.

    parts: [(instance name, record, {port of the record: net here})], bottom
    first. measure: a function record -> Box (nm), the drawn bounding box
    (draw.cell_bbox_nm). Returns a Column."""
    cell = Cell(name, ports=list(ports))
    y = 0
    placed = []
    for iname, rec, nets in parts:
        missing = [p for p in rec.ports if p not in nets]
        if missing:
            raise ChannelError(f"column {name}: instance {iname} of {rec.name} leaves port(s) {missing} unconnected")
        bb = measure(rec)
        inst = Instance(iname, rec, dict(nets), x=-bb.x1, y=y - bb.y1)
        cell.instances.append(inst)
        cell.add_net(*nets.values())
        placed.append((inst, bb.moved(-bb.x1, y - bb.y1)))
        y += bb.height + gap_nm
    column = bounding(b for _, b in placed)
    # every point where a net leaves a cell: (instance, kind, box, net)
    exits = []
    for inst, _ in placed:
        pins, rings = _child_boxes(inst)
        exits += [(inst, "pin", b, n) for b, n in pins] + [(inst, "ring", b, n) for b, n in rings]
    nets = []
    for _, _, _, n in exits:
        if n not in nets:
            nets.append(n)
    for p in ports:
        if p not in nets:
            raise ChannelError(f"column {name}: port {p} is brought out by no cell's pin or ring")
    x0 = column.x2 + CHANNEL_GAP
    trunk_x = {n: x0 + k * TRUNK_PITCH for k, n in enumerate(nets)}
    half = VIA2 // 2
    reach = {n: [] for n in nets}
    for inst, kind, box, net in exits:
        tx = trunk_x[net]
        cx = tx + TRUNK_W // 2
        if kind == "pin":
            cy = box.cy
            run = Box(box.x2 - tech.GRID_NM, box.y1, cx + half + M2_VIA2_END, box.y2)
            for other in _other_metal2(inst, net):
                if other.overlaps(run.grown(tech.SPACE["Metal2"])) and not other.overlaps(box):
                    raise ChannelError(f"column {name}: the Metal2 run of {net} from cell {inst.cell.name} to its "
                                       f"trunk passes within M2.b of that cell's Metal2 at {other.as_tuple()}")
        else:
            # a Via1 in the ring's bottom right corner (Metal1 300 x 300 nm)
            cy = box.cy // tech.GRID_NM * tech.GRID_NM
            vx = box.cx // tech.GRID_NM * tech.GRID_NM
            via1 = Box(vx - VIA1 // 2, cy - VIA1 // 2, vx - VIA1 // 2 + VIA1, cy - VIA1 // 2 + VIA1)
            cell.via("Metal1", "Metal2", via1, net, Metal1="x", Metal2="x")
            run = Box(via1.x1 - M2_VIA1_END, cy - tech.WIDTH["Metal2"] // 2, cx + half + M2_VIA2_END,
                      cy - tech.WIDTH["Metal2"] // 2 + tech.WIDTH["Metal2"])
        cell.shape("Metal2", run, net)
        cut = Box(cx - half, cy - half, cx - half + VIA2, cy - half + VIA2)
        cell.via("Metal2", "Metal3", cut, net, Metal2="x", Metal3="y")
        reach[net].append(cut)
    trunks = {}
    for net in nets:
        cuts = reach[net]
        lo = min(c.y1 for c in cuts) - M3_VIA2_END
        hi = max(c.y2 for c in cuts) + M3_VIA2_END
        need = -(-tech.AREA_NM2["Metal3"] // TRUNK_W)
        if hi - lo < need:
            grow = -(-(need - (hi - lo)) // (2 * tech.GRID_NM)) * tech.GRID_NM
            lo, hi = lo - grow, hi + grow
        trunk = Box(trunk_x[net], lo, trunk_x[net] + TRUNK_W, hi)
        cell.shape("Metal3", trunk, net, pin=net in ports)
        trunks[net] = trunk
    return Column(cell, [i for i, _ in placed], trunks, column)
