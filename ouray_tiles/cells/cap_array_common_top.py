"""Capacitor array under a common top plate (the CDAC's orientation,
architecture section 3.3): one TopMetal1 sheet over every active cap_cmim
unit, each group of the map a bottom-plate net joined on Metal3 under a
Metal4 shield on the dummy net, and optionally every port group tapped at
the array's bottom edge. The wiring and its reasoning are in doc/cells.md,
section "cap_array_common_top: wiring and pitch".
"""

from ouray_tiles import tech
from ouray_tiles.cells.cap_array import (M5_JOIN_OVERLAP, M5_SPACE_WIDE, MIM_SPACE, TM1_SPACE, TM1_WIDTH, TV1_M5_ENC,
                                         UNIT_SIDE, array_parameters, dummy_vias, grid_owner, m5_joins, place_units,
                                         unit_geometry)
from ouray_tiles.record import Box, Cell, RecordError
from ouray_tiles.unit_maps import assignment_from_sizes

M4_SQUARE = 800                            # Metal4 (and Metal3) under each plate, holding its Via4 (Via3)
M3_BRIDGE = 400                            # Metal3 between two plates of one group, under their gap
SHIELD = 600                               # Metal4 shield line under each gap between plates
V4 = tech.CUTS["Via4"]["size"]             # V4.a


def common_top_pitch_nm(side=UNIT_SIDE, geom=None):
    """The smallest pitch where the top plate is one sheet: Metal5 plate +
    M5.e, MIM + MIM.b, and a dummy's TopMetal1 pad at TM1.b from the sheet
    (the sheet ends at the outer active pads' edges)."""
    geom = geom or unit_geometry(side)
    least = max(geom["metal5"].width + M5_SPACE_WIDE, geom["mim"].width + MIM_SPACE,
                geom["tm1"].width + TM1_SPACE, geom["tm1"].height + TM1_SPACE)
    return -(-least // tech.GRID_NM) * tech.GRID_NM


def _sheet(owner, nx, ny, ring, geom, pitch):
    """The top plate's TopMetal1 sheet: from the first active unit's pad to
    the last one's, in both directions."""
    pad = geom["tm1"]
    return Box(pad.x1 + ring * pitch, pad.y1 + ring * pitch,
               pad.x2 + (nx - 1 - ring) * pitch, pad.y2 + (ny - 1 - ring) * pitch)


def _dummy_frame(nx, ny, ring, geom, pitch):
    """The dummies' TopMetal1 as a frame of four boxes: from the inner edge
    of the first dummy pads (TM1.b and more from the sheet) outward over
    every dummy pad, and at least TM1.a wide."""
    pad = geom["tm1"]
    inner = Box(pad.x2 + (ring - 1) * pitch, pad.y2 + (ring - 1) * pitch,
                pad.x1 + (nx - ring) * pitch, pad.y1 + (ny - ring) * pitch)
    out_x1 = min(pad.x1, inner.x1 - TM1_WIDTH)
    out_y1 = min(pad.y1, inner.y1 - TM1_WIDTH)
    out_x2 = max(pad.x2 + (nx - 1) * pitch, inner.x2 + TM1_WIDTH)
    out_y2 = max(pad.y2 + (ny - 1) * pitch, inner.y2 + TM1_WIDTH)
    return [Box(out_x1, out_y1, out_x2, inner.y1), Box(out_x1, inner.y2, out_x2, out_y2),
            Box(out_x1, inner.y1, inner.x1, inner.y2), Box(inner.x2, inner.y1, out_x2, inner.y2)]


def _plate_centre(i, j, geom, pitch):
    m5 = geom["metal5"]
    return (m5.x1 + m5.x2) // 2 + i * pitch, (m5.y1 + m5.y2) // 2 + j * pitch


def _centred(cx, cy, size):
    h = size // 2 // tech.GRID_NM * tech.GRID_NM
    return Box(cx - h, cy - h, cx - h + size, cy - h + size)


def _shield(nx, ny, geom, pitch):
    """The Metal4 shield on the dummy net: a line under each gap between two
    plates of the grid, across the grid's Metal5 outline (each plate's
    window is a pitch wide, centred on its plate); each active
    plate's own Metal4 square sits alone inside its window. The shield keeps
    the top plate's field through the gaps off the groups' Metal3 joins
    below, so that a group's coupling to the top plate does not grow with
    its joins."""
    cx0, cy0 = _plate_centre(0, 0, geom, pitch)
    m5 = geom["metal5"]
    h, half = SHIELD // 2, pitch // 2
    gx, gy = cx0 - half, cy0 - half                      # the first window's corner
    x1, y1 = m5.x1, m5.y1                                # the grid's Metal5 outline
    x2, y2 = m5.x2 + (nx - 1) * pitch, m5.y2 + (ny - 1) * pitch
    out = [Box(gx + i * pitch - h, y1, gx + i * pitch + h, y2) for i in range(1, nx)]
    out += [Box(x1, gy + j * pitch - h, x2, gy + j * pitch + h) for j in range(1, ny)]
    return out


def cap_array_common_top(name="cap_array_common_top", unit_side=UNIT_SIDE, assignment=None, ring=1, top="x",
                         dummy="VSS", pitch_nm=None, tied=(), taps=False):
    """The record of an array whose top plate is one net and whose groups
    are bottom-plate nets (the CDAC's array, finding B4 of the design
    review). assignment: rows x cols of bottom-plate group names (first row
    on top); ring: the dummy ring's width in units.

    Top plate: one TopMetal1 sheet over every active unit, so that every
    interior unit sees the same TopMetal1; the MIM stays unit by unit and the
    PCell's TopVia1 lie over each MIM only. Bottom plates: each active
    unit's Metal5 plate is its group's, joined to nothing on Metal5; a Via4
    at its centre lands on a Metal4 square under the plate and a Via3 on a
    Metal3 square under that; two plates of one group side by side are
    joined by a Metal3 bridge, so that each group (one connected region of
    the map) is one net below its plates. A Metal4 shield on the dummy net
    runs under every gap between plates (_shield), between the top plate's
    field through the gaps and the Metal3 bridges (why: doc/cells.md).
    Dummies: both plates on the dummy net, their TopMetal1 a frame TM1.b and
    more from the sheet, their Metal5 joined at the crossings of dummy
    plates, and TopMetal1 to Metal5 by a TopVia1 in each gap between two
    dummy MIMs.

    tied: groups whose bottom plates are the dummy net (a sampling
    capacitor's bottom plate on VSS): drawn as active units under the sheet,
    their Metal4 square joined to the shield beside it, and no port.
    taps: every port group brought out at the array's bottom edge on a
    Metal2 line of its own (bottom_taps), and the dummy net on a Metal3 line
    in a lane no group takes; each line's end on the bottom edge is its pin."""
    rows, cols, groups, geom, pitch = array_parameters(name, unit_side, assignment, ring, top, "top", dummy,
                                                       pitch_nm, common_top_pitch_nm)
    owner, nx, ny = grid_owner(assignment, ring, dummy)
    unknown = [g for g in tied if g not in groups]
    if unknown:
        raise RecordError(f"cell {name}: tied group(s) {', '.join(unknown)} are not in the map")
    ported = [g for g in groups if g not in tied]
    bottom_of = {g: (dummy if g in tied else g) for g in groups}

    cell = Cell(name, ports=[top] + ported + [dummy])
    place_units(cell, owner, nx, ny, rows, ring, unit_side, pitch, dummy,
                lambda net: {"top": top, "bottom": bottom_of[net]})
    sheet = _sheet(owner, nx, ny, ring, geom, pitch)
    cell.shape("TopMetal1", sheet, top)
    frame = _dummy_frame(nx, ny, ring, geom, pitch)
    for box in frame:
        cell.shape("TopMetal1", box, dummy)
    for is_dummy, box in m5_joins(owner, nx, ny, geom, pitch, dummy):
        if is_dummy:
            cell.shape("Metal5", box, dummy)
    for v in dummy_vias(owner, geom, pitch, dummy):
        pad = v.grown(TV1_M5_ENC + (M5_JOIN_OVERLAP - TV1_M5_ENC) // 2)
        cell.shape("Metal5", pad, dummy)
        cell.shape("TopVia1", v, dummy)
    # bottom plates: Via4 to a Metal4 square under each active plate, Via3
    # to a Metal3 square under that, Metal3 bridges between plates of one
    # group; a Metal4 shield on the dummy net under every gap between plates
    first = {}
    for (i, j), net in sorted(owner.items()):
        if net == dummy:
            continue
        cx, cy = _plate_centre(i, j, geom, pitch)
        m4 = _centred(cx, cy, M4_SQUARE)
        if net in tied:
            # the plate's own Metal4 square joined to the shield line on its
            # right, under its own plate (the top plate does not see it)
            h = M3_BRIDGE // 2
            cell.shape("Metal4", Box(cx, cy - h, cx + pitch // 2, cy - h + M3_BRIDGE), dummy)
        net = bottom_of[net]
        cell.shape("Via4", _centred(cx, cy, V4), net)
        cell.shape("Metal4", m4, net)
        cell.shape("Via3", _centred(cx, cy, V4), net)
        cell.shape("Metal3", _centred(cx, cy, M4_SQUARE), net)
        first.setdefault(net, m4)
        h = M3_BRIDGE // 2
        for di, dj in ((1, 0), (0, 1)):
            if owner.get((i + di, j + dj)) == net:
                ox, oy = _plate_centre(i + di, j + dj, geom, pitch)
                if di:
                    cell.shape("Metal3", Box(cx, cy - h, ox, cy - h + M3_BRIDGE), net)
                else:
                    cell.shape("Metal3", Box(cx - h, cy, cx - h + M3_BRIDGE, oy), net)
    for box in _shield(nx, ny, geom, pitch):
        cell.shape("Metal4", box, dummy)
    # under each dummy plate, Metal4 over its whole window (windows of
    # neighbouring dummies abut), cut back to the grid's Metal5 outline so
    # that it adds nothing to the cell's area, joins the shield to the dummy
    # plate through a Via4
    m5 = geom["metal5"]
    outline = Box(m5.x1, m5.y1, m5.x2 + (nx - 1) * pitch, m5.y2 + (ny - 1) * pitch)
    for (i, j), net in owner.items():
        if net == dummy:
            cx, cy = _plate_centre(i, j, geom, pitch)
            cell.shape("Via4", _centred(cx, cy, V4), dummy)
            cell.shape("Metal4", Box(max(cx - pitch // 2, outline.x1), max(cy - pitch // 2, outline.y1),
                                     min(cx - pitch // 2 + pitch, outline.x2),
                                     min(cy - pitch // 2 + pitch, outline.y2)), dummy)
    cell.pin("TopMetal1", sheet, top)
    cell.pin("TopMetal1", frame[0], dummy)
    if taps:
        bottom_y = min(m5.y1, frame[0].y1)
        _draw_bottom_taps(cell, owner, nx, ring, geom, pitch, ported, dummy, bottom_y, name)
    else:
        for net in ported:
            cell.pin("Metal4", first[net], net)
    return cell


TAP_LANE = 760          # a tap line's offset from its column's centre: two lanes a column, 1.52 um apart
TAP_WIDTH = 300         # Metal2 (and Metal3) width of a tap line
V2 = tech.CUTS["Via2"]["size"]
TAP_STUB = TAP_WIDTH    # height of the Metal3 stub from a plate's square to its lane


def tap_lanes(nx, ring):
    """Every lane of the active columns: (column i, side -1 | +1)."""
    return [(i, side) for i in range(ring, nx - ring) for side in (-1, 1)]


def bottom_taps(owner, nx, ring, nets, name="cap_array_common_top"):
    """{net: (i, j, via_lane, lane)}: for each net a tap plate (column i, row
    j, its lowest unit in that column), the lane (column, side) of the Via2
    under it (one of its own column's two) and the lane its line runs down
    in: the same, or the next lane beyond it in the neighbouring column,
    reached on a Metal2 jog at the tap's row. No two nets share a line's
    lane; a lane that a jog's via stands in may carry another net's line
    only from a tap lower down. Nets with fewest choices are placed first,
    straight lines and low taps before jogs (a search with backtracking).
    Fails, naming the cell, where no placement exists."""
    cand = {}
    for net in nets:
        lowest = {}
        for (i, j), n in owner.items():
            if n == net and (i not in lowest or j < lowest[i]):
                lowest[i] = j
        if not lowest:
            raise RecordError(f"cell {name}: net {net} has no unit to tap")
        opts = []
        for i, j in lowest.items():
            for side in (-1, 1):
                opts.append((0, j, i, (i, side), (i, side)))
                beyond = (i + side, -side)
                if ring <= beyond[0] < nx - ring:
                    opts.append((1, j, i, (i, side), beyond))
        cand[net] = sorted(opts)
    order = sorted(nets, key=lambda n: (len(cand[n]), nets.index(n)))
    line_of, jogs, out = {}, {}, {}

    def fits(j, via, lane):
        if lane in line_of:
            return False
        if via != lane:
            holder = line_of.get(via)
            if holder is not None and out[holder][1] >= j:
                return False
        # a jog already standing in this line's lane must be above its tap
        return all(jj > j for jj in jogs.get(lane, []))

    def place(k):
        if k == len(order):
            return True
        net = order[k]
        for _, j, i, via, lane in cand[net]:
            if not fits(j, via, lane):
                continue
            line_of[lane] = net
            out[net] = (i, j, via, lane)
            if via != lane:
                jogs.setdefault(via, []).append(j)
            if place(k + 1):
                return True
            del line_of[lane], out[net]
            if via != lane:
                jogs[via].remove(j)
        return False

    if not place(0):
        raise RecordError(f"cell {name}: the columns give no lane of its own to every net ({', '.join(nets)})")
    return out


def _lane_x(lane, geom, pitch):
    i, side = lane
    return _plate_centre(i, 0, geom, pitch)[0] + side * TAP_LANE


def _draw_bottom_taps(cell, owner, nx, ring, geom, pitch, nets, dummy, bottom_y, name):
    """Each net's Metal3 stub from its tap plate's square to its lane, a
    Via2, and a Metal2 line down to bottom_y; the dummy net's Via3 on the
    Metal4 window of the bottom dummy row in the free lane nearest the
    middle, and a Metal3 line down. Each line's last 600 nm is its pin."""
    taps = bottom_taps(owner, nx, ring, nets, name)
    h = TAP_WIDTH // 2
    for net, (i, j, via_lane, lane) in sorted(taps.items()):
        cx, cy = _plate_centre(i, j, geom, pitch)
        vx, lx = _lane_x(via_lane, geom, pitch), _lane_x(lane, geom, pitch)
        side = via_lane[1]
        via = _centred(vx, cy, V2)
        stub_end = vx + side * (V2 // 2 + tech.ENCLOSURE[("Metal3", "Via2")][1])
        cell.shape("Metal3", Box(min(cx, stub_end), cy - h, max(cx, stub_end), cy - h + TAP_STUB), net)
        cell.via("Metal2", "Metal3", via, net, Metal2="y", Metal3="x")
        if lx != vx:
            cell.shape("Metal2", Box(min(vx, lx) - h, cy - h, max(vx, lx) + h, cy + h), net)
        cell.shape("Metal2", Box(lx - h, bottom_y, lx - h + TAP_WIDTH, max(via.y2 + 50, cy + h)), net)
        cell.pin("Metal2", Box(lx - h, bottom_y, lx - h + TAP_WIDTH, bottom_y + 600), net)
    used = {lane for _, _, _, lane in taps.values()}
    free = [lane for lane in tap_lanes(nx, ring) if lane not in used]
    if not free:
        raise RecordError(f"cell {name}: no lane is left for the dummy net's tap")
    mid = nx / 2 - 0.5
    i, side = min(free, key=lambda lane: (abs(lane[0] + 0.25 * lane[1] - mid), lane))
    cx, cy = _plate_centre(i, 0, geom, pitch)
    lx = cx + side * TAP_LANE
    via = _centred(lx, cy, V2)
    cell.via("Metal3", "Metal4", via, dummy, Metal3="y", Metal4="y")
    cell.shape("Metal3", Box(lx - h, bottom_y, lx - h + TAP_WIDTH, via.y2 + 50), dummy)
    cell.pin("Metal3", Box(lx - h, bottom_y, lx - h + TAP_WIDTH, bottom_y + 600), dummy)


def example(name="cap_array_common_top"):
    """4 x 4 active units in bottom-plate groups of 1, 1, 2, 4 and 8 units
    (c0 to c4) under one top plate x, each group holding its share of edge
    and corner positions, in a one-unit dummy ring (6 x 6)."""
    sizes = {"c0": 1, "c1": 1, "c2": 2, "c3": 4, "c4": 8}
    return cap_array_common_top(name, assignment=assignment_from_sizes(sizes, 4, 4, name))
