"""Placement maps of capacitor units on a grid: which group each unit of an
array belongs to. Each group's share of the edge and corner positions
(edge_corner_shares), a map that gives every group its share as one connected
region (assignment_from_sizes), the CDAC's common-centroid map
(assignment_common_centroid), and the check of a map (check_assignment). The
reasoning of the shares is in doc/cells.md, section "Placement maps: edge and
corner shares".
"""

from ouray_tiles.record import IDENTIFIER as _NAME
from ouray_tiles.record import RecordError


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
