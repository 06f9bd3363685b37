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

A net may instead be given a trunk over the column, at a chosen x (nets
local to a few neighbouring cells, such as a latch's internal nodes, which a
trip to the channel would load with tens of fF): its pins then run left or
right on Metal2 to that x, and its trunk spans only the cells it joins. The
cells are placed with their bounding boxes left-aligned at x = 0, or centred
on x = 0 (align = "centre"), so that such trunks can sit symmetrically.

A pin's Metal2 runs across whatever the cell has between the pin's end and
its trunk; where the cell has Metal2 of another net within M2.b of that run
(two rows side by side, say), the column is refused, naming the cell and the
net. Lengths in nm.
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
    net's trunks (Metal3 boxes) and the column's bounding box before the channels."""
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


def stack_and_route(name, ports, parts, gap_nm, measure, over=None, align="left", left=(), right=()):
    """Stack parts bottom to top and join them.

    parts: [(instance name, record, {port of the record: net here})], bottom
    first. measure: a function record -> Box (nm), the drawn bounding box
    (draw.cell_bbox_nm). over: {net: x} for nets whose trunk runs over the
    column at x (or at each x of a tuple: a net whose pins lie on both sides
    of a mirror-symmetric column, each pin joined to every one of its trunks).
    left: nets whose trunk runs in a second channel, to the left
    of the column, in the order given outward (the mirror image of the right
    channel's order, for nets that come in mirrored pairs). Every other net
    gets a trunk in the right channel: those named in right first, in that
    order, then the rest as the cells bring them out. Returns a Column."""
    if align not in ("left", "centre"):
        raise ChannelError(f"column {name}: align {align!r} is neither 'left' nor 'centre'")
    over = dict(over or {})
    cell = Cell(name, ports=list(ports))
    y = 0
    placed = []
    for iname, rec, nets in parts:
        missing = [p for p in rec.ports if p not in nets]
        if missing:
            raise ChannelError(f"column {name}: instance {iname} of {rec.name} leaves port(s) {missing} unconnected")
        bb = measure(rec)
        x = -bb.x1 if align == "left" else -(bb.x1 + bb.width // 2) // tech.GRID_NM * tech.GRID_NM
        inst = Instance(iname, rec, dict(nets), x=x, y=y - bb.y1)
        cell.instances.append(inst)
        cell.add_net(*nets.values())
        placed.append((inst, bb.moved(x, y - bb.y1)))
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
    for n in over:
        if n not in nets:
            raise ChannelError(f"column {name}: net {n} has a trunk over the column but no cell brings it out")
    for n in left:
        if n not in nets or n in over:
            raise ChannelError(f"column {name}: net {n} of the left channel is brought out by no cell, or runs over")
    x0 = column.x2 + CHANNEL_GAP
    for n in right:
        if n not in nets or n in over or n in left:
            raise ChannelError(f"column {name}: net {n} of the right channel's order is brought out by no cell, "
                               f"or runs elsewhere")
    channel = list(right) + [n for n in nets if n not in over and n not in left and n not in right]
    # each net's trunks (left edges); a net over the column may have several
    trunk_x = {n: [x0 + k * TRUNK_PITCH] for k, n in enumerate(channel)}
    for k, n in enumerate(left):
        trunk_x[n] = [column.x1 - CHANNEL_GAP - TRUNK_W - k * TRUNK_PITCH]
    for n, xs_over in over.items():
        xs_over = [xs_over] if isinstance(xs_over, int) else list(xs_over)
        for x in xs_over:
            if x % tech.GRID_NM:
                raise ChannelError(f"column {name}: the trunk of {n} at x = {x} is off the {tech.GRID_NM} nm grid")
        trunk_x[n] = [x - TRUNK_W // 2 for x in xs_over]
    xs = sorted(x for v in trunk_x.values() for x in v)
    for a, b in zip(xs, xs[1:]):
        if b - a < TRUNK_PITCH:
            raise ChannelError(f"column {name}: trunks at x = {a} and {b} are closer than {TRUNK_PITCH} nm")
    half = VIA2 // 2
    reach = {(n, x): [] for n in nets for x in trunk_x[n]}
    for inst, kind, box, net, tx in [(i, k, b, n, x) for i, k, b, n in exits for x in trunk_x[n]]:
        cx = tx + TRUNK_W // 2
        if kind == "pin":
            cy = box.cy
            if cx + half + M2_VIA2_END <= box.x2 and cx - half - M2_VIA2_END >= box.x1:
                run = None
            elif cx > box.x1:
                run = Box(box.x2 - tech.GRID_NM, box.y1, max(box.x2, cx + half + M2_VIA2_END), box.y2)
            else:
                run = Box(min(box.x1, cx - half - M2_VIA2_END), box.y1, box.x1 + tech.GRID_NM, box.y2)
            if run is not None:
                for other in _other_metal2(inst, net):
                    if other.overlaps(run.grown(tech.SPACE["Metal2"])) and not other.overlaps(box):
                        raise ChannelError(f"column {name}: the Metal2 run of {net} from cell {inst.cell.name} to "
                                           f"its trunk passes within M2.b of that cell's Metal2 at {other.as_tuple()}")
        else:
            if net in over or net in left:
                raise ChannelError(f"column {name}: the ring of {inst.cell.name} is on {net}, whose trunk is not "
                                   f"in the right channel; rings reach the right channel only")
            # a Via1 in the ring's bottom right corner (Metal1 300 x 300 nm)
            cy = box.cy // tech.GRID_NM * tech.GRID_NM
            vx = box.cx // tech.GRID_NM * tech.GRID_NM
            via1 = Box(vx - VIA1 // 2, cy - VIA1 // 2, vx - VIA1 // 2 + VIA1, cy - VIA1 // 2 + VIA1)
            cell.via("Metal1", "Metal2", via1, net, Metal1="x", Metal2="x")
            run = Box(via1.x1 - M2_VIA1_END, cy - tech.WIDTH["Metal2"] // 2, cx + half + M2_VIA2_END,
                      cy - tech.WIDTH["Metal2"] // 2 + tech.WIDTH["Metal2"])
        if run is not None:
            cell.shape("Metal2", run, net)
        cut = Box(cx - half, cy - half, cx - half + VIA2, cy - half + VIA2)
        cell.via("Metal2", "Metal3", cut, net, Metal2="x", Metal3="y")
        reach[(net, tx)].append(cut)
    trunks = {}
    for (net, tx), cuts in reach.items():
        lo = min(c.y1 for c in cuts) - M3_VIA2_END
        hi = max(c.y2 for c in cuts) + M3_VIA2_END
        need = -(-tech.AREA_NM2["Metal3"] // TRUNK_W)
        if hi - lo < need:
            grow = -(-(need - (hi - lo)) // (2 * tech.GRID_NM)) * tech.GRID_NM
            lo, hi = lo - grow, hi + grow
        trunk = Box(tx, lo, tx + TRUNK_W, hi)
        cell.shape("Metal3", trunk, net, pin=net in ports)
        trunks.setdefault(net, []).append(trunk)
    return Column(cell, [i for i, _ in placed], trunks, column)
