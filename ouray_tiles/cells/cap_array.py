"""Capacitor array with its groups on the top plates: cap_cmim units (the
kit's cmim PCell) on one square grid, one top-plate net per group of an
assignment map, one common bottom-plate net, and a full ring of dummy units
with both plates on the dummy net. The wiring, the pitch and the rules that
set it are in doc/cells.md, section "cap_array: wiring and pitch".
"""

from ouray_tiles import tech
from ouray_tiles.record import IDENTIFIER as _NAME
from ouray_tiles.record import Box, Cell, Device, RecordError, si_to_nm
from ouray_tiles.unit_maps import assignment_from_sizes, check_assignment

UNIT_SIDE = "1.6u"

TM1_WIDTH = tech.WIDTH["TopMetal1"]        # TM1.a
TM1_SPACE = tech.SPACE["TopMetal1"]        # TM1.b
M5_SPACE_WIDE = 240                        # M5.e: plates wider than 0.39 um, run over 1 um
MIM_SPACE = 600                            # MIM.b
M5_JOIN_OVERLAP = 300                      # Metal5 join square: overlap onto each plate
TV1 = tech.CUTS["TopVia1"]["size"]         # TV1.a
TV1_M5_ENC = tech.ENCLOSURE[("Metal5", "TopVia1")][0]   # TV1.c


# the unit, read from the kit's variant

_GEOMETRY = {}


def unit_geometry(side=UNIT_SIDE):
    """Boxes (nm, in the variant's frame) of the kit's cmim w = l = side:
    mim, metal5, tm1 (its TopMetal1 pad), vmim (bounding box of its cuts)."""
    key = si_to_nm(side)
    if key not in _GEOMETRY:
        import klayout.db as db
        from ouray_tiles import draw
        layout = draw.new_layout()
        cell = draw.pcell_variant(layout, "cmim", {"w": side, "l": side}, owner="cap_array")
        out = {}
        for name, layer in (("mim", "MIM"), ("metal5", "Metal5"), ("tm1", "TopMetal1"), ("vmim", "Vmim")):
            region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))).merged()
            if region.is_empty():
                raise RecordError(f"cell cap_array: the kit's cmim {side} draws no {layer}")
            b = region.bbox()
            out[name] = Box(b.left, b.bottom, b.right, b.top)
        _GEOMETRY[key] = out
    return _GEOMETRY[key]


# drawing

def grid_owner(assignment, ring, dummy):
    """{(i, j): net} over the whole grid, i the column from the left and j
    the row from the bottom, with the dummy ring around the map."""
    rows, cols = len(assignment), len(assignment[0])
    nx, ny = cols + 2 * ring, rows + 2 * ring
    owner = {}
    for j in range(ny):
        for i in range(nx):
            r, c = rows - 1 - (j - ring), i - ring
            owner[(i, j)] = assignment[r][c] if 0 <= r < rows and 0 <= c < cols else dummy
    return owner, nx, ny


def _pad(geom):
    """The unit's TopMetal1 pad grown about its centre to TM1.a where the
    kit's pad is narrower (1.26 um for a 1.6 um side)."""
    core = geom["tm1"]
    dx = max(0, TM1_WIDTH - core.width)
    dy = max(0, TM1_WIDTH - core.height)
    lx, ly = dx // 2 // tech.GRID_NM * tech.GRID_NM, dy // 2 // tech.GRID_NM * tech.GRID_NM
    return Box(core.x1 - lx, core.y1 - ly, core.x2 + dx - lx, core.y2 + dy - ly)


def _tm1_boxes(owner, pitch, geom):
    """[(net, Box)]: every unit's pad (_pad), a bridge as wide as the pad
    between neighbours of one net, and the square between four pads of one
    net, so that each net's TopMetal1 is at least TM1.a wide everywhere."""
    pad = _pad(geom)

    def at(i, j):
        return pad.moved(i * pitch, j * pitch)

    def same(a, b):
        return b in owner and owner[a] == owner[b]

    out = []
    for (i, j), net in owner.items():
        out.append((net, at(i, j)))
        if same((i, j), (i + 1, j)):
            out.append((net, Box(at(i, j).x2, at(i, j).y1, at(i + 1, j).x1, at(i, j).y2)))
        if same((i, j), (i, j + 1)):
            out.append((net, Box(at(i, j).x1, at(i, j).y2, at(i, j).x2, at(i, j + 1).y1)))
        if all(same((i, j), q) for q in ((i + 1, j), (i, j + 1), (i + 1, j + 1))):
            out.append((net, Box(at(i, j).x2, at(i, j).y2, at(i + 1, j + 1).x1, at(i + 1, j + 1).y1)))
    return out


def min_pitch_nm(side=UNIT_SIDE, geom=None):
    """The smallest grid pitch (nm, on the grid): the largest of Metal5 plate
    + M5.e, MIM + MIM.b, and TopMetal1 pad + TM1.b (two pads of different
    nets face each other; the dummy ring makes every map have such a pair)."""
    geom = geom or unit_geometry(side)
    pad = _pad(geom)
    least = max(geom["metal5"].width + M5_SPACE_WIDE, geom["mim"].width + MIM_SPACE,
                max(pad.width, pad.height) + TM1_SPACE)
    return -(-least // tech.GRID_NM) * tech.GRID_NM


def m5_joins(owner, nx, ny, geom, pitch, dummy):
    """Metal5 squares at the crossings of plates of one kind (all active or
    all dummy), clipped to the grid's outer Metal5 edge: [(kind, Box)]."""
    m5 = geom["metal5"]
    gap = pitch - m5.width
    half = gap // 2 + M5_JOIN_OVERLAP
    outer = Box(m5.x1, m5.y1, m5.x2 + (nx - 1) * pitch, m5.y2 + (ny - 1) * pitch)
    out = []
    for i in range(-1, nx):
        for j in range(-1, ny):
            around = [owner.get(q) for q in ((i, j), (i + 1, j), (i, j + 1), (i + 1, j + 1))]
            present = [n for n in around if n is not None]
            kinds = {n == dummy for n in present}
            if len(present) < 2 or len(kinds) != 1:
                continue
            if not kinds.pop() and len(present) < 4:
                continue
            cx, cy = m5.x2 + i * pitch + gap // 2, m5.y2 + j * pitch + gap // 2
            b = Box(max(cx - half, outer.x1), max(cy - half, outer.y1),
                    min(cx + half, outer.x2), min(cy + half, outer.y2))
            out.append((present[0] == dummy, b))
    return out


def dummy_vias(owner, geom, pitch, dummy):
    """TopVia1 boxes in each bridge between two dummy MIMs."""
    mim = geom["mim"]
    gap = pitch - mim.width
    out = []
    for (i, j), net in owner.items():
        if net != dummy:
            continue
        cx, cy = (mim.x1 + mim.x2) // 2 + i * pitch, (mim.y1 + mim.y2) // 2 + j * pitch
        h = TV1 // 2
        if owner.get((i + 1, j)) == dummy:
            x = mim.x2 + i * pitch + (gap - TV1) // 2 // tech.GRID_NM * tech.GRID_NM
            out.append(Box(x, cy - h, x + TV1, cy - h + TV1))
        if owner.get((i, j + 1)) == dummy:
            y = mim.y2 + j * pitch + (gap - TV1) // 2 // tech.GRID_NM * tech.GRID_NM
            out.append(Box(cx - h, y, cx - h + TV1, y + TV1))
    return out


def place_units(cell, owner, nx, ny, rows, ring, unit_side, pitch, dummy, nets_of):
    """One cmim a grid position: a dummy (CDj_i) with both plates on the
    dummy net, an active unit (Cr_c, r and c in the map) with nets_of(its
    group)."""
    for j in range(ny):
        for i in range(nx):
            net = owner[(i, j)]
            is_dummy = net == dummy
            r, c = rows - 1 - (j - ring), i - ring
            cell.devices.append(Device(f"CD{j}_{i}" if is_dummy else f"C{r}_{c}", "cmim",
                                       {"w": unit_side, "l": unit_side},
                                       {"top": dummy, "bottom": dummy} if is_dummy else nets_of(net),
                                       x=i * pitch, y=j * pitch, dummy=is_dummy))


def array_parameters(name, unit_side, assignment, ring, plate, plate_what, dummy, pitch_nm, least_pitch):
    """The checks both array records share: (rows, cols, groups, geom,
    pitch). plate is the common plate's net (bottom or top), least_pitch the
    function that gives the smallest pitch for the unit."""
    if assignment is None:
        raise RecordError(f"cell {name}: no assignment map is given")
    for net, what in ((plate, plate_what), (dummy, "dummy")):
        if not isinstance(net, str) or not _NAME.match(net):
            raise RecordError(f"cell {name}: the {what} net {net!r} is no plain identifier")
    if plate == dummy:
        raise RecordError(f"cell {name}: the {plate_what} and the dummy net must differ")
    if not isinstance(ring, int) or ring < 1:
        raise RecordError(f"cell {name}: the dummy ring must be a whole number of at least 1 unit, got {ring!r}")
    rows, cols, groups = check_assignment(assignment, plate, dummy, name)
    try:
        side_nm = si_to_nm(unit_side)
    except ValueError as e:
        raise RecordError(f"cell {name}: unit side: {e}") from None
    if side_nm < tech.MIM_SIDE_MIN_NM:
        raise RecordError(f"cell {name}: a unit side of {side_nm} nm is under MIM.a ({tech.MIM_SIDE_MIN_NM} nm)")
    geom = unit_geometry(unit_side)
    least = least_pitch(unit_side, geom)
    pitch = least if pitch_nm is None else pitch_nm
    if pitch < least or pitch % tech.GRID_NM:
        raise RecordError(f"cell {name}: pitch {pitch} nm is under the least {least} nm or off the grid")
    return rows, cols, groups, geom, pitch


def cap_array(name="cap_array", unit_side=UNIT_SIDE, assignment=None, ring=1, bottom="bot", dummy="VSS",
              pitch_nm=None):
    """The record. assignment: rows x cols of group names (first row on top);
    ring: the dummy ring's width in units; pitch_nm: None for the smallest
    the rules allow (min_pitch_nm), or a larger value on the grid."""
    rows, cols, groups, geom, pitch = array_parameters(name, unit_side, assignment, ring, bottom, "bottom", dummy,
                                                       pitch_nm, min_pitch_nm)
    owner, nx, ny = grid_owner(assignment, ring, dummy)

    cell = Cell(name, ports=list(groups) + [bottom, dummy])
    place_units(cell, owner, nx, ny, rows, ring, unit_side, pitch, dummy,
                lambda net: {"top": net, "bottom": bottom})
    tm1 = _tm1_boxes(owner, pitch, geom)
    for net, box in tm1:
        cell.shape("TopMetal1", box, net)
    joins = m5_joins(owner, nx, ny, geom, pitch, dummy)
    for is_dummy, box in joins:
        cell.shape("Metal5", box, dummy if is_dummy else bottom)
    for v in dummy_vias(owner, geom, pitch, dummy):
        pad = v.grown(TV1_M5_ENC + (M5_JOIN_OVERLAP - TV1_M5_ENC) // 2)
        cell.shape("Metal5", pad, dummy)
        cell.shape("TopVia1", v, dummy)
    # ports: a pad of each group and of the dummies, a join square of the bottom net
    for net in groups + [dummy]:
        first = next(b for n, b in tm1 if n == net)
        cell.pin("TopMetal1", first, net)
    cell.pin("Metal5", next(b for d, b in joins if not d), bottom)
    return cell


def example(name="cap_array"):
    """4 x 4 active units in 5 groups (1, 1, 2, 4, 8 units), each holding its
    share of edge and corner positions, in a one-unit dummy ring (6 x 6)."""
    sizes = {"c0": 1, "c1": 1, "c2": 2, "c3": 4, "c4": 8}
    return cap_array(name, assignment=assignment_from_sizes(sizes, 4, 4, name))
