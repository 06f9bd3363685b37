"""Capacitor array: cap_cmim units (the kit's cmim PCell) on one square grid,
one top-plate net per group of an assignment map, one common bottom-plate
net, and a full ring of dummy units with both plates on the dummy net.

The unit is the kit's cmim variant as drawn: its MIM, the Metal5 bottom plate
it draws past the MIM (MIM.c), its Vmim and its TopMetal1 pad are read from
the variant (unit_geometry), never assumed. The MIM layer stays unit by unit.

Wiring
- Top plates (one net per group) are joined on TopMetal1 only. Each unit's
  TopMetal1 pad (the PCell's, 1.26 um for a 1.6 um side) is grown about its
  centre to TM1.a (1.64 um); neighbours of one group are joined by a bridge
  as wide as the pad, and the square between four pads of one group is
  filled, so every group's TopMetal1 is TM1.a wide or wider everywhere.
- Bottom plates: the PCell's Metal5 plates of the active units are joined by
  a small Metal5 square at each crossing of four active plates, so that the
  bottom net is a mesh with a hole between each pair of plates: a solid sheet
  over 10 um would be a wide line under M5.f (0.6 um to the dummies). The
  dummy plates are joined the same way along the ring's outer side.
- Dummies: their TopMetal1 ring and Metal5 ring are both the dummy net,
  joined by a TopVia1 (TV1.a, TV1.c, TV1.d) in each bridge between two dummy
  MIMs, over a Metal5 patch; no TopVia1 lies over a MIM.

Pitch (min_pitch_nm): the largest of
- Metal5 plate + M5.e (0.24 um, the plates are wider than 0.39 um):
  2.8 + 0.24 = 3.04 um for a 1.6 um side;
- MIM + MIM.b: 1.6 + 0.6 = 2.2 um;
- TopMetal1 pad + TM1.b: 1.64 + 1.64 = 3.28 um, since two pads of different
  nets face each other in every map (the dummy ring is a net of its own).
So TopMetal1, not the bottom plate, sets the pitch of a 1.6 um unit: the
array is (3.28 / 3.04)^2 - 1 = 16 % larger in area than the Metal5 rule
alone would make it. Each bridge puts TopMetal1 over the bottom plate
outside the MIM, so a unit's fringe to the bottom net grows with its
same-group neighbours (tests/test_cap_array.py compares each group's
extracted fringe with a second calculation of it).

Edge and corner shares (assignment_from_sizes)
The active array's outermost ring has 4 corner and 2 (rows + cols) - 8 edge
positions; an edge unit carries about 1.1 % less fringe and a corner unit
2.3 % less (design review, finding B2). Each group gets corners, then edges,
in proportion to its unit count by largest remainder (ties to the larger
group, then the name, so that the order of the sizes does not matter); no
group gets more than its units. The ring is cut into one contiguous arc per
group holding exactly its corners and edges (a search over the order of the
arcs and where they start); groups with no share on the ring sit at the
centre, each a connected blob; the others grow inward from their arcs, the
group furthest from its count first, each claiming the free cell next to it
with most neighbours of its own, so every group is one connected region that
TopMetal1 joins. What the map cannot give: a share below one unit (a
one-unit group in a 16-unit array is owed 0.25 corner and 0.5 edge: it gets
0 or 1 of each as the remainders fall), and a set of arcs with exactly the
quotas where the ring's corners sit in the wrong places for them (it then
fails, naming the cell).
"""

from ouray_tiles import tech
from ouray_tiles.record import IDENTIFIER as _NAME
from ouray_tiles.record import Box, Cell, Device, RecordError, si_to_nm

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


# the assignment map

def position_kinds(rows, cols):
    """(row, col) -> 'corner', 'edge' or 'interior' of an active array."""
    out = {}
    for r in range(rows):
        for c in range(cols):
            on_r, on_c = r in (0, rows - 1), c in (0, cols - 1)
            out[(r, c)] = "corner" if on_r and on_c else "edge" if on_r or on_c else "interior"
    return out


def _largest_remainder(total, sizes, caps):
    """Split total in proportion to sizes, no group above its cap; ties go
    to the larger group, then to the name."""
    whole = sum(sizes.values())
    exact = {g: total * n / whole for g, n in sizes.items()}
    got = {g: min(int(exact[g]), caps[g]) for g in sizes}
    left = total - sum(got.values())
    order = sorted(sizes, key=lambda g: (-(exact[g] - int(exact[g])), -sizes[g], g))
    while left > 0:
        moved = False
        for g in order:
            if left and got[g] < caps[g]:
                got[g] += 1
                left -= 1
                moved = True
        if not moved:
            raise ValueError("the groups cannot hold the positions")
        order = sorted(sizes, key=lambda g: (-(exact[g] - got[g]), -sizes[g], g))
    return got


def edge_corner_shares(sizes, rows, cols, name="cap_array"):
    """{group: (corners, edges, interior)} for group sizes on a rows x cols
    active array, each group's share of the outermost ring in proportion to
    its unit count, by largest remainder."""
    _check_sizes(sizes, rows, cols, name)
    kinds = position_kinds(rows, cols)
    n_corner = sum(1 for k in kinds.values() if k == "corner")
    n_edge = sum(1 for k in kinds.values() if k == "edge")
    corners = _largest_remainder(n_corner, sizes, dict(sizes))
    edges = _largest_remainder(n_edge, sizes, {g: sizes[g] - corners[g] for g in sizes})
    return {g: (corners[g], edges[g], sizes[g] - corners[g] - edges[g]) for g in sizes}


def _check_sizes(sizes, rows, cols, name):
    if not isinstance(rows, int) or not isinstance(cols, int) or rows < 2 or cols < 2:
        raise RecordError(f"cell {name}: the active array must be at least 2 x 2 units, got {rows} x {cols}")
    if not sizes:
        raise RecordError(f"cell {name}: no groups are given")
    for g, n in sizes.items():
        if not isinstance(g, str) or not _NAME.match(g):
            raise RecordError(f"cell {name}: group name {g!r} is no plain identifier")
        if not isinstance(n, int) or n < 1:
            raise RecordError(f"cell {name}: group {g} has {n!r} units; it needs a whole number of at least 1")
    if sum(sizes.values()) != rows * cols:
        raise RecordError(f"cell {name}: the groups hold {sum(sizes.values())} units, but a {rows} x {cols} "
                          f"array has {rows * cols} positions")


def _ring_positions(rows, cols):
    """The outermost ring of the active array, clockwise from the top left."""
    ring = [(0, c) for c in range(cols)]
    ring += [(r, cols - 1) for r in range(1, rows)]
    ring += [(rows - 1, c) for c in range(cols - 2, -1, -1)]
    ring += [(r, 0) for r in range(rows - 2, 0, -1)]
    return ring


def _arcs(ring, kinds, quotas):
    """One contiguous arc of the ring per group with exactly its corners and
    edges: {group: [positions]}, or None."""
    need = {g: (c, e) for g, (c, e, _) in quotas.items() if c + e}
    n = len(ring)
    is_corner = [kinds[p] == "corner" for p in ring]
    groups = sorted(need, key=lambda g: (-sum(need[g]), g))
    for start in range(n):
        failed = set()

        def place(pos, left):
            if not left:
                return []
            key = (pos, left)
            if key in failed:
                return None
            for g in left:
                c, e = need[g]
                span = [(start + pos + k) % n for k in range(c + e)]
                if sum(is_corner[k] for k in span) != c:
                    continue
                rest = place(pos + c + e, tuple(x for x in left if x != g))
                if rest is not None:
                    return [(g, span)] + rest
            failed.add(key)
            return None

        found = place(0, tuple(groups))
        if found is not None:
            return {g: [ring[k] for k in span] for g, span in found}
    return None


def _neighbours(p, rows, cols):
    r, c = p
    for q in ((r - 1, c), (r + 1, c), (r, c - 1), (r, c + 1)):
        if 0 <= q[0] < rows and 0 <= q[1] < cols:
            yield q


def assignment_from_sizes(sizes, rows, cols, name="cap_array"):
    """An assignment map (rows x cols lists of group names, first row on top)
    in which each group holds its share of the edge and corner positions
    (edge_corner_shares) and is one connected region."""
    quotas = edge_corner_shares(sizes, rows, cols, name)
    kinds = position_kinds(rows, cols)
    owner = {}
    arcs = _arcs(_ring_positions(rows, cols), kinds, quotas)
    if arcs is None:
        raise RecordError(f"cell {name}: no cut of the outer ring into one arc per group gives each its "
                          f"corners and edges {quotas}")
    for g, cells in arcs.items():
        for p in cells:
            owner[p] = g
    free = {p for p in kinds if p not in owner}
    centre = ((rows - 1) / 2, (cols - 1) / 2)
    inner = sorted((g for g in sizes if not arcs.get(g)), key=lambda g: (-sizes[g], g))
    for g in inner:
        # a small group beside another small one would make both one unit wide face to face
        def crowding(p):
            return sum(1 for q in _neighbours(p, rows, cols) if q in owner and sizes[owner[q]] < 4)
        seed = min(free, key=lambda p: (crowding(p) if sizes[g] < 4 else 0,
                                        (p[0] - centre[0]) ** 2 + (p[1] - centre[1]) ** 2, p))
        _grow_from(g, [seed], sizes[g], owner, free, rows, cols, name)
    left = {g: quotas[g][2] for g in arcs}
    while free:
        active = [g for g in left if left[g] > 0]
        g = max(active, key=lambda g: (left[g] / max(1, quotas[g][2]), sizes[g], g))
        frontier = {q for p, h in owner.items() if h == g for q in _neighbours(p, rows, cols) if q in free}
        if not frontier:
            raise RecordError(f"cell {name}: group {g} is closed in with {left[g]} units still to place")
        best = max(frontier, key=lambda q: (sum(owner.get(x) == g for x in _neighbours(q, rows, cols)),
                                             -_depth(q, rows, cols), -q[0], -q[1]))
        owner[best] = g
        free.discard(best)
        left[g] -= 1
    return [[owner[(r, c)] for c in range(cols)] for r in range(rows)]


def _depth(p, rows, cols):
    return min(p[0], p[1], rows - 1 - p[0], cols - 1 - p[1])


def _grow_from(g, seeds, count, owner, free, rows, cols, name):
    taken = []
    queue = list(seeds)
    while queue and len(taken) < count:
        queue.sort(key=lambda q: (-sum(owner.get(x) == g for x in _neighbours(q, rows, cols)), q))
        p = queue.pop(0)
        if p not in free:
            continue
        owner[p] = g
        free.discard(p)
        taken.append(p)
        queue += [q for q in _neighbours(p, rows, cols) if q in free and q not in queue]
    if len(taken) < count:
        raise RecordError(f"cell {name}: group {g} finds no room for its {count} units at the centre")


def check_assignment(assignment, bottom="bot", dummy="VSS", name="cap_array"):
    """(rows, cols, groups in order of first appearance) of a valid map, or a
    RecordError naming the cell: a list of equal rows of plain identifiers,
    neither the bottom nor the dummy net, each group one connected region."""
    if not isinstance(assignment, (list, tuple)) or not assignment \
            or not all(isinstance(row, (list, tuple)) for row in assignment):
        raise RecordError(f"cell {name}: the assignment map must be a list of rows of group names")
    rows, cols = len(assignment), len(assignment[0])
    if any(len(row) != cols for row in assignment):
        raise RecordError(f"cell {name}: the rows of the assignment map differ in length")
    if rows < 2 or cols < 2:
        raise RecordError(f"cell {name}: the active array must be at least 2 x 2 units, got {rows} x {cols}")
    groups = []
    for row in assignment:
        for g in row:
            if not isinstance(g, str) or not _NAME.match(g):
                raise RecordError(f"cell {name}: group name {g!r} is no plain identifier")
            if g in (bottom, dummy):
                raise RecordError(f"cell {name}: group name {g} is the bottom or the dummy net")
            if g not in groups:
                groups.append(g)
    for g in groups:
        cells = {(r, c) for r in range(rows) for c in range(cols) if assignment[r][c] == g}
        seen, stack = set(), [next(iter(cells))]
        while stack:
            p = stack.pop()
            if p in seen:
                continue
            seen.add(p)
            stack += [q for q in _neighbours(p, rows, cols) if q in cells]
        if seen != cells:
            raise RecordError(f"cell {name}: group {g} is not one connected region, so its plates cannot be joined "
                              f"(on TopMetal1, or on Metal3 under a common top plate)")
    return rows, cols, groups


# drawing

def _grid_owner(assignment, ring, dummy):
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


def _m5_joins(owner, nx, ny, geom, pitch, dummy):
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


def _dummy_vias(owner, geom, pitch, dummy):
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


def _place_units(cell, owner, nx, ny, rows, ring, unit_side, pitch, dummy, nets_of):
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


def _checked(name, unit_side, assignment, ring, plate, plate_what, dummy, pitch_nm, least_pitch):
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
    rows, cols, groups, geom, pitch = _checked(name, unit_side, assignment, ring, bottom, "bottom", dummy,
                                               pitch_nm, min_pitch_nm)
    owner, nx, ny = _grid_owner(assignment, ring, dummy)

    cell = Cell(name, ports=list(groups) + [bottom, dummy])
    _place_units(cell, owner, nx, ny, rows, ring, unit_side, pitch, dummy,
                 lambda net: {"top": net, "bottom": bottom})
    tm1 = _tm1_boxes(owner, pitch, geom)
    for net, box in tm1:
        cell.shape("TopMetal1", box, net)
    joins = _m5_joins(owner, nx, ny, geom, pitch, dummy)
    for is_dummy, box in joins:
        cell.shape("Metal5", box, dummy if is_dummy else bottom)
    for v in _dummy_vias(owner, geom, pitch, dummy):
        pad = v.grown(TV1_M5_ENC + (M5_JOIN_OVERLAP - TV1_M5_ENC) // 2)
        cell.shape("Metal5", pad, dummy)
        cell.shape("TopVia1", v, dummy)
    # ports: a pad of each group and of the dummies, a join square of the bottom net
    for net in groups + [dummy]:
        first = next(b for n, b in tm1 if n == net)
        cell.pin("TopMetal1", first, net)
    cell.pin("Metal5", next(b for d, b in joins if not d), bottom)
    return cell


# the common-centroid map (the CDAC's: each bit group in two halves that map
# onto each other by a half turn about the array's centre)

REPAIR_LIMIT = 200                         # swaps that join a group split by the fill


def _half_kinds(rows, half):
    """(row, col) -> corner, edge or interior of the left half of an array:
    its top row, left column and bottom row lie on the array's outer ring."""
    out = {}
    for r in range(rows):
        for c in range(half):
            top_bottom = r in (0, rows - 1)
            out[(r, c)] = "corner" if top_bottom and c == 0 else "edge" if top_bottom or c == 0 else "interior"
    return out


def _u_path(rows, half):
    """The left half's share of the outer ring as one path: the top row from
    the centre line leftward, down the left column, the bottom row back."""
    path = [(0, c) for c in range(half - 1, -1, -1)]
    path += [(r, 0) for r in range(1, rows)]
    return path + [(rows - 1, c) for c in range(1, half)]


def _open_arcs(path, kinds, quotas):
    """One run of the path per group with exactly its corners and edges, the
    runs covering the path: {group: [positions]}, or None."""
    need = {g: (c, e) for g, (c, e, _) in quotas.items() if c + e}
    is_corner = [kinds[p] == "corner" for p in path]
    failed = set()

    def place(pos, left):
        if not left:
            return [] if pos == len(path) else None
        if (pos, left) in failed:
            return None
        for g in left:
            span = range(pos, pos + sum(need[g]))
            if span[-1] < len(path) and sum(is_corner[k] for k in span) == need[g][0]:
                rest = place(pos + len(span), tuple(x for x in left if x != g))
                if rest is not None:
                    return [(g, span)] + rest
        failed.add((pos, left))
        return None

    found = place(0, tuple(sorted(need, key=lambda g: (-sum(need[g]), g))))
    return None if found is None else {g: [path[k] for k in span] for g, span in found}


def _components(owner, g, rows, cols):
    cells = {p for p, x in owner.items() if x == g}
    out = []
    while cells:
        seen, stack = set(), [min(cells)]
        while stack:
            p = stack.pop()
            if p not in seen:
                seen.add(p)
                stack += [q for q in _neighbours(p, rows, cols) if q in cells]
        out.append(seen)
        cells -= seen
    return sorted(out, key=lambda s: (-len(s), min(s)))


def _join_split_groups(owner, kinds, rows, cols, name):
    """Swap cells of one kind between two groups until every group is one
    region: a cell beside a group's largest part for one of its stray cells,
    where both groups stay whole (a count of REPAIR_LIMIT swaps)."""
    for _ in range(REPAIR_LIMIT):
        split = [g for g in sorted(set(owner.values())) if len(_components(owner, g, rows, cols)) > 1]
        if not split:
            return owner
        g = split[0]
        parts = _components(owner, g, rows, cols)
        main, stray = parts[0], set().union(*parts[1:])
        border = sorted({q for p in main for q in _neighbours(p, rows, cols)} - main)
        for y in sorted(stray):
            for x in border:
                other = owner[x]
                if other == g or kinds[x] != kinds[y]:
                    continue
                trial = dict(owner)
                trial[x], trial[y] = g, other
                if len(_components(trial, other, rows, cols)) == 1 \
                        and len(_components(trial, g, rows, cols)[0]) > len(main):
                    owner = trial
                    break
            else:
                continue
            break
        else:
            raise RecordError(f"cell {name}: group {g} of the common-centroid map cannot be joined into one region")
    raise RecordError(f"cell {name}: the common-centroid map is not joined after {REPAIR_LIMIT} swaps")


def _half_map(halves, rows, half, name):
    """The left half: {(row, col): group} holding each group's half size,
    its share of the half's ring (largest remainder), each group one region.
    Each ring position's inward ray (to the nearest of the top, bottom and
    left sides) goes to the group whose run holds it; the groups with no
    ring share take the deepest cells by the centre line's middle; then the
    surplus passes from group to group along the path, from the deep ends of
    the rays beside each boundary, and split groups are joined by swaps."""
    kinds = _half_kinds(rows, half)
    n_edge = sum(1 for k in kinds.values() if k == "edge")
    corners = _largest_remainder(2, halves, dict(halves))
    edges = _largest_remainder(n_edge, halves, {g: halves[g] - corners[g] for g in halves})
    quotas = {g: (corners[g], edges[g], halves[g] - corners[g] - edges[g]) for g in halves}
    path = _u_path(rows, half)
    arcs = _open_arcs(path, kinds, quotas)
    if arcs is None:
        raise RecordError(f"cell {name}: no cut of the half's ring into one run per group gives each its "
                          f"corners and edges {quotas}")
    foot, depth = {}, {}
    for (r, c) in kinds:
        top, bottom = r, rows - 1 - r
        foot[(r, c)] = ((0, c) if top <= bottom else (rows - 1, c)) if min(top, bottom) <= c else (r, 0)
        depth[(r, c)] = abs(r - foot[(r, c)][0]) + abs(c - foot[(r, c)][1])
    of_foot = {f: g for g, feet in arcs.items() for f in feet}
    owner = {p: of_foot[foot[p]] for p in kinds}
    middle = (rows - 1) / 2

    def deepest(p):
        return (-depth[p], abs(p[0] - middle), -p[1], p[0])

    for g in sorted((g for g in halves if g not in arcs), key=lambda g: (-halves[g], g)):
        taken = [min((p for p in owner if owner[p] in arcs), key=deepest)]
        owner[taken[0]] = g
        while len(taken) < halves[g]:
            room = [q for p in taken for q in _neighbours(p, rows, half) if owner[q] in arcs]
            if not room:
                raise RecordError(f"cell {name}: group {g} finds no room for its {halves[g]} units by the centre line")
            taken.append(min(room, key=deepest))
            owner[taken[-1]] = g
    order = sorted(arcs, key=lambda g: path.index(arcs[g][0]))

    def give(src, dst, count, from_end):
        feet = list(reversed(arcs[src])) if from_end else list(arcs[src])
        for f in feet:
            for p in sorted((p for p in owner if foot[p] == f and owner[p] == src and p != f),
                            key=lambda p: -depth[p]):
                if count == 0:
                    return
                owner[p] = dst
                count -= 1
        if count:
            raise RecordError(f"cell {name}: group {src} has {count} units too few to pass on")

    for i in range(len(order) - 1):
        surplus = sum(1 for p in owner if owner[p] in order[:i + 1]) - sum(halves[g] for g in order[:i + 1])
        if surplus > 0:
            give(order[i], order[i + 1], surplus, True)
        elif surplus < 0:
            give(order[i + 1], order[i], -surplus, False)
    return _join_split_groups(owner, kinds, rows, half, name), quotas


def assignment_common_centroid(sizes, rows, cols, name="cap_array"):
    """An assignment map (rows x cols, first row on top) in common centroid:
    each group of even size n is drawn as two halves of n / 2 units, GROUP_l
    in the left half and GROUP_r in the right, which map onto each other by
    a half turn about the array's centre, so that the group's centroid is
    the array's; two groups of one unit may stand in the left half and at
    the image of that place. Each half-group is one connected region and
    holds its half's share of corner and edge positions (largest remainder
    over the half sizes), so a group holds twice that. Returns (map,
    {group: [its nets in the map]})."""
    _check_sizes(sizes, rows, cols, name)
    if cols % 2:
        raise RecordError(f"cell {name}: a common-centroid map needs an even number of columns, got {cols}")
    odd = sorted(g for g, n in sizes.items() if n % 2)
    if odd and (len(odd) != 2 or any(sizes[g] != 1 for g in odd)):
        raise RecordError(f"cell {name}: only two one-unit groups may be odd, got {odd}")
    half = cols // 2
    halves = {g: n // 2 for g, n in sizes.items() if n % 2 == 0}
    if odd:
        halves[odd[0]] = 1
    left, _ = _half_map(halves, rows, half, name)
    grid = [[None] * cols for _ in range(rows)]
    nets = {}
    for (r, c), g in left.items():
        if g in odd:
            grid[r][c], grid[rows - 1 - r][cols - 1 - c] = odd[0], odd[1]
            nets[odd[0]], nets[odd[1]] = [odd[0]], [odd[1]]
        else:
            grid[r][c], grid[rows - 1 - r][cols - 1 - c] = f"{g}_l", f"{g}_r"
            nets[g] = [f"{g}_l", f"{g}_r"]
    return grid, nets


# the common top plate (the CDAC's orientation: architecture section 3.3)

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
    field through the gaps and the Metal3 bridges: an exploratory extraction
    of the example with Metal4 bridges under the gaps instead gave each
    group about 3 to 4 aF more coupling to the top plate per join, which
    does not follow its unit count. Dummies: both plates on the dummy net, their
    TopMetal1 a frame TM1.b and more from the sheet, their Metal5 joined at
    the crossings of dummy plates, and TopMetal1 to Metal5 by a TopVia1 in
    each gap between two dummy MIMs.

    tied: groups whose bottom plates are the dummy net (a sampling
    capacitor's bottom plate on VSS): drawn as active units under the sheet,
    their Metal4 square joined to the shield beside it, and no port.
    taps: every port group brought out at the array's bottom edge on a
    Metal2 line of its own (bottom_taps), and the dummy net on a Metal3 line
    in a lane no group takes; each line's end on the bottom edge is its pin."""
    rows, cols, groups, geom, pitch = _checked(name, unit_side, assignment, ring, top, "top", dummy,
                                               pitch_nm, common_top_pitch_nm)
    owner, nx, ny = _grid_owner(assignment, ring, dummy)
    unknown = [g for g in tied if g not in groups]
    if unknown:
        raise RecordError(f"cell {name}: tied group(s) {', '.join(unknown)} are not in the map")
    ported = [g for g in groups if g not in tied]
    bottom_of = {g: (dummy if g in tied else g) for g in groups}

    cell = Cell(name, ports=[top] + ported + [dummy])
    _place_units(cell, owner, nx, ny, rows, ring, unit_side, pitch, dummy,
                 lambda net: {"top": top, "bottom": bottom_of[net]})
    sheet = _sheet(owner, nx, ny, ring, geom, pitch)
    cell.shape("TopMetal1", sheet, top)
    frame = _dummy_frame(nx, ny, ring, geom, pitch)
    for box in frame:
        cell.shape("TopMetal1", box, dummy)
    for is_dummy, box in _m5_joins(owner, nx, ny, geom, pitch, dummy):
        if is_dummy:
            cell.shape("Metal5", box, dummy)
    for v in _dummy_vias(owner, geom, pitch, dummy):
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


def example_common_top(name="cap_array_common_top"):
    """4 x 4 active units in bottom-plate groups of 1, 1, 2, 4 and 8 units
    (c0 to c4) under one top plate x, each group holding its share of edge
    and corner positions, in a one-unit dummy ring (6 x 6)."""
    sizes = {"c0": 1, "c1": 1, "c2": 2, "c3": 4, "c4": 8}
    return cap_array_common_top(name, assignment=assignment_from_sizes(sizes, 4, 4, name))


def example(name="cap_array"):
    """4 x 4 active units in 5 groups (1, 1, 2, 4, 8 units), each holding its
    share of edge and corner positions, in a one-unit dummy ring (6 x 6)."""
    sizes = {"c0": 1, "c1": 1, "c2": 2, "c3": 4, "c4": 8}
    return cap_array(name, assignment=assignment_from_sizes(sizes, 4, 4, name))


EXAMPLES = {"cap_array": example, "cap_array_common_top": example_common_top}
