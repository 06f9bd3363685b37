"""The array compiler: cell records placed on a grid of sites, and its area report.

Row 0 is the bottom row and column 0 the left one. Site (r, c) is pitch_x
wide and pitch_y tall; each cell is turned to its site's orientation and its
bounding box is centred in the site (the offset rounded down to the 5 nm
grid), so a cell and its mirrored neighbour are symmetric about their common
site edge, exactly so where the pitch equals the cell (the default).

The pitch is, by default, the least that fits the largest cell: the widest
and the tallest bounding box of the grid's cells as oriented. It may be given
as (x_nm, y_nm), or as "packed": each column as wide as its widest cell and
each row as tall as its tallest, so that bounding boxes abut.

A bounding box is measured from the drawn layout (draw.cell_bbox_nm, KLayout's
cell.bbox(): every layer, guard rings' pSD and NWell included), the box the
sign-off's CELL.area_um2 is taken from. This module imports no KLayout: the
measuring function is a parameter, and the default imports draw only when called.
"""

import os
import re
from dataclasses import dataclass

from ouray_tiles import tech
from ouray_tiles.record import IDENTIFIER, Box, Cell, Instance, ORIENTATIONS, RecordError, bounding, place_box

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))


class ArrayError(ValueError):
    """A grid the compiler cannot place; the message names the tile (and the cell)."""


# Orientation of site (row, col) for symmetry: MY mirrors about the y axis
# (left-right), MX about the x axis (up-down); both together are R180.
MIRRORS = {
    "none": lambda r, c: "R0",
    "columns": lambda r, c: "MY" if c % 2 else "R0",
    "rows": lambda r, c: "MX" if r % 2 else "R0",
    "both": lambda r, c: ("R0", "MY", "MX", "R180")[(c % 2) + 2 * (r % 2)],
}


@dataclass
class Site:
    """One placed cell: where it sits in the grid and its bounding box in the tile (nm)."""
    row: int
    col: int
    cell: Cell
    orient: str
    box: Box
    instance: Instance

    @property
    def area_um2(self):
        return self.box.width * self.box.height / 1e6


@dataclass
class Tile:
    """What the compiler placed: the new record and its bookkeeping."""
    cell: Cell
    sites: list
    widths_nm: list        # of each column
    heights_nm: list       # of each row
    pitch_rule: str        # 'least', 'given' or 'packed'
    mirror: str
    largest: Cell
    largest_box: Box       # its bounding box in its own frame
    bbox: Box              # of the whole tile

    @property
    def area_um2(self):
        return self.bbox.width * self.bbox.height / 1e6


def _measure_drawn(rec):
    from ouray_tiles.draw import cell_bbox_nm
    return cell_bbox_nm(rec)


def instance_name(row, col):
    return f"R{row}C{col}"


def _default_nets(row, col, cell):
    """A net of its own for each port of each instance: R0C1_a, R0C1_b ..."""
    return {p: f"{instance_name(row, col)}_{p}" for p in cell.ports}


# reading the grid

def _grid_entries(name, grid, rows, cols, fail):
    """[(row, col, entry)] from a 2-D list (rows of sites) or a flat list with rows and cols."""
    if not isinstance(grid, (list, tuple)) or len(grid) == 0:
        fail("the grid is empty (give a list of rows, or a flat list with rows and cols)")
    if rows is None and cols is None:
        if not all(isinstance(r, (list, tuple)) for r in grid):
            fail("a 2-D grid is a list of rows, each a list of sites; a flat list needs rows and cols")
        ncols = len(grid[0])
        if ncols == 0:
            fail("row 0 of the grid has no site")
        for r, line in enumerate(grid):
            if len(line) != ncols:
                fail(f"row {r} of the grid has {len(line)} sites, row 0 has {ncols}")
        flat = [x for line in grid for x in line]
        rows = len(grid)
    else:
        for what, n in (("rows", rows), ("cols", cols)):
            if isinstance(n, bool) or not isinstance(n, int) or n < 1:
                fail(f"{what} must be a whole number of at least 1, got {n!r}")
        if len(grid) != rows * cols:
            fail(f"a flat list of {len(grid)} sites does not fill {rows} rows x {cols} columns")
        if any(isinstance(x, (list, tuple)) for x in grid):
            fail("a flat list of sites holds a list: give a 2-D grid without rows and cols")
        flat, ncols = list(grid), cols
    out = []
    for k, entry in enumerate(flat):
        r, c = divmod(k, ncols)
        if entry is not None and not isinstance(entry, Cell):
            fail(f"the site at row {r} column {c} holds a {type(entry).__name__}, "
                 "not a cell record (record.Cell) or None")
        out.append((r, c, entry))
    if all(e is None for _, _, e in out):
        fail("the grid holds no cell, only empty sites")
    return out, rows, ncols


def _distinct_cells(entries, fail):
    """Each record once by name; two different records under one name would draw as one."""
    by_name = {}
    for r, c, rec in entries:
        if rec is None:
            continue
        seen = by_name.get(rec.name)
        if seen is None:
            by_name[rec.name] = rec
        elif seen is not rec and seen != rec:
            fail(f"two different cell records are named {rec.name} (one at row {r} column {c})")
    return by_name


def _measured_boxes(cells, measure, fail):
    boxes = {}
    for cname, rec in cells.items():
        try:
            rec.validate()
        except RecordError as e:
            fail(str(e))
        box = measure(rec)
        if not isinstance(box, Box):
            fail(f"cell {cname}: the measuring function returned {box!r}, not a record.Box")
        if box.width <= 0 or box.height <= 0:
            fail(f"cell {cname}: its bounding box {box.as_tuple()} has no area")
        if any(v % tech.GRID_NM for v in box.as_tuple()):
            fail(f"cell {cname}: its bounding box {box.as_tuple()} is off the {tech.GRID_NM} nm grid, "
                 "so its instances would be")
        boxes[cname] = box
    return boxes


def _largest(boxes):
    """The cell of greatest bounding-box area; of equal areas, the first name in order."""
    return sorted(boxes, key=lambda n: (-boxes[n].width * boxes[n].height, n))[0]


def _pitch(pitch, oriented, rows, cols, fail):
    """Column widths and row heights (nm), and which rule gave them."""
    if pitch is None or pitch == "packed":
        widths, heights = [0] * cols, [0] * rows
        for (r, c), ob in oriented.items():
            widths[c] = max(widths[c], ob.width)
            heights[r] = max(heights[r], ob.height)
        if pitch == "packed":
            return widths, heights, "packed"
        return [max(widths)] * cols, [max(heights)] * rows, "least"
    if not isinstance(pitch, (tuple, list)) or len(pitch) != 2:
        fail(f"the pitch must be (x_nm, y_nm), 'packed' or None, got {pitch!r}")
    for axis, v in zip("xy", pitch):
        if isinstance(v, bool) or not isinstance(v, int) or v <= 0:
            fail(f"the {axis} pitch must be a positive whole number of nm, got {v!r}")
        if v % tech.GRID_NM:
            fail(f"the {axis} pitch of {v} nm is off the {tech.GRID_NM} nm grid")
    return [pitch[0]] * cols, [pitch[1]] * rows, "given"


def _site_orient(mirror, r, c, fail):
    orient = mirror(r, c)
    if orient not in ORIENTATIONS:
        fail(f"the mirroring gives {orient!r} at row {r} column {c}, not one of {ORIENTATIONS}")
    return orient


def _instance_nets(nets, inst_name, r, c, rec, fail):
    got = nets(r, c, rec)
    if not isinstance(got, dict):
        fail(f"the net function gave {type(got).__name__} for {inst_name} ({rec.name}), not a dict")
    for p in rec.ports:
        if p not in got:
            fail(f"instance {inst_name}: port {p} of cell {rec.name} is given no net")
    for p, net in got.items():
        if p not in rec.ports:
            fail(f"instance {inst_name}: cell {rec.name} has no port {p}")
        if not isinstance(net, str) or not re.match(r"^[^\s]+$", net):
            fail(f"instance {inst_name}: port {p} is on net {net!r}, not a name without spaces")
    return dict(got)


def _check_no_overlap(sites, fail):
    """No two placed bounding boxes overlap (a sweep along x)."""
    order = sorted(sites, key=lambda s: s.box.x1)
    for i, a in enumerate(order):
        for b in order[i + 1:]:
            if b.box.x1 >= a.box.x2:
                break
            if a.box.overlaps(b.box):
                fail(f"cell {a.cell.name} at row {a.row} column {a.col} overlaps cell {b.cell.name} "
                     f"at row {b.row} column {b.col}")


# placing

def place(name, grid, rows=None, cols=None, pitch=None, mirror="none", nets=None, measure=None):
    """Place the grid's cells; return a Tile (tile.cell is the new record).

    grid: rows of sites (each a record.Cell or None for an empty site), row 0
    at the bottom; or a flat list, row by row, with rows and cols.
    pitch: None (least that fits the largest cell), (x_nm, y_nm) or 'packed'.
    mirror: 'none', 'columns' (MY on odd columns), 'rows' (MX on odd rows),
    'both', or a function (row, col) -> orientation.
    nets: a function (row, col, cell) -> {port: net}; by default each port of
    instance R<r>C<c> is on a net of its own, R<r>C<c>_<port>.
    measure: a function record -> record.Box (nm); draw.cell_bbox_nm by default.
    """
    def fail(msg):
        raise ArrayError(f"tile {name}: {msg}")

    if not isinstance(name, str) or not IDENTIFIER.match(name):
        raise ArrayError(f"tile {name!r}: a tile name must be a plain identifier")
    if isinstance(mirror, str):
        if mirror not in MIRRORS:
            fail(f"mirror {mirror!r} is not one of {sorted(MIRRORS)} or a function (row, col) -> orientation")
        mirror_name, mirror_fn = mirror, MIRRORS[mirror]
    elif callable(mirror):
        mirror_name, mirror_fn = getattr(mirror, "__name__", "a function"), mirror
    else:
        fail(f"mirror must be a name or a function (row, col) -> orientation, got {mirror!r}")
    measure = measure or _measure_drawn
    nets = nets or _default_nets

    entries, nrows, ncols = _grid_entries(name, grid, rows, cols, fail)
    cells = _distinct_cells(entries, fail)
    boxes = _measured_boxes(cells, measure, fail)
    orients, oriented = {}, {}
    for r, c, rec in entries:
        if rec is not None:
            orients[(r, c)] = _site_orient(mirror_fn, r, c, fail)
            oriented[(r, c)] = place_box(boxes[rec.name], orients[(r, c)], 0, 0)
    widths, heights, rule = _pitch(pitch, oriented, nrows, ncols, fail)

    tile = Cell(name, ports=[])
    sites = []
    g = tech.GRID_NM
    for r, c, rec in entries:
        if rec is None:
            continue
        ob, orient = oriented[(r, c)], orients[(r, c)]
        if ob.width > widths[c] or ob.height > heights[r]:
            fail(f"cell {rec.name} at row {r} column {c} ({orient}) is {ob.width} x {ob.height} nm, "
                 f"larger than its site of {widths[c]} x {heights[r]} nm: it would overlap its neighbours")
        x0, y0 = sum(widths[:c]), sum(heights[:r])
        # centre the box in its site, the offset rounded down to the grid
        off_x = (widths[c] - ob.width) // 2 // g * g
        off_y = (heights[r] - ob.height) // 2 // g * g
        x, y = x0 + off_x - ob.x1, y0 + off_y - ob.y1
        iname = instance_name(r, c)
        inst_nets = _instance_nets(nets, iname, r, c, rec, fail)
        inst = Instance(iname, rec, inst_nets, x=x, y=y, orient=orient)
        tile.instances.append(inst)
        tile.add_net(*inst_nets.values())
        sites.append(Site(r, c, rec, orient, ob.moved(x, y), inst))
    _check_no_overlap(sites, fail)
    try:
        tile.validate()
    except RecordError as e:
        fail(str(e))
    big = _largest(boxes)
    return Tile(tile, sites, widths, heights, rule, mirror_name, cells[big], boxes[big],
                bounding(s.box for s in sites))


# the area report

_PITCH_RULE = {"least": "the least that fits the largest cell", "given": "given",
               "packed": "packed: each column and row as wide as its largest cell, bounding boxes abut"}


def area_table(tile):
    """The tile's area report as text: each placed cell's bounding box and area, then the tile's."""
    t = tile
    lb = t.largest_box
    if len(set(t.widths_nm)) == 1 and len(set(t.heights_nm)) == 1:
        pitch = f"{t.widths_nm[0]} x {t.heights_nm[0]} nm"
    else:
        pitch = f"columns {t.widths_nm} nm wide, rows {t.heights_nm} nm tall"
    lines = [
        f"tile {t.cell.name}: {len(t.heights_nm)} rows x {len(t.widths_nm)} columns, "
        f"pitch {pitch} ({_PITCH_RULE[t.pitch_rule]}), mirror {t.mirror}",
        f"largest cell: {t.largest.name}, {lb.width} x {lb.height} nm, {lb.width * lb.height / 1e6:.4f} um2",
        "areas are bounding boxes of the drawn cells (every layer, rings' implant and NWell included)",
        "",
        f"{'instance':<10} {'cell':<28} {'row':>4} {'col':>4} {'orient':>6} {'x_nm':>9} {'y_nm':>9} "
        f"{'w_um':>8} {'h_um':>8} {'area_um2':>10}",
    ]
    for s in t.sites:
        lines.append(f"{s.instance.name:<10} {s.cell.name:<28} {s.row:>4} {s.col:>4} {s.orient:>6} "
                     f"{s.instance.x:>9} {s.instance.y:>9} {s.box.width / 1e3:>8.3f} {s.box.height / 1e3:>8.3f} "
                     f"{s.area_um2:>10.4f}")
    cells_um2 = sum(s.area_um2 for s in t.sites)
    b = t.bbox
    lines += [
        "",
        f"cells placed: {len(t.sites)}, sum of their areas {cells_um2:.4f} um2",
        f"tile bounding box: ({b.x1}, {b.y1}, {b.x2}, {b.y2}) nm, {b.width / 1e3:.3f} x {b.height / 1e3:.3f} um, "
        f"area {t.area_um2:.4f} um2 (the cells' boxes fill {100 * cells_um2 / t.area_um2:.1f} %)",
    ]
    return "\n".join(lines) + "\n"


def report_path(tile_name):
    """build/area/TILE.txt (OURAY_BUILD names another build folder, as for scripts/build.py)."""
    return os.path.join(ROOT, os.environ.get("OURAY_BUILD", "build"), "area", tile_name + ".txt")


def write_area_report(tile, path=None):
    """Write the tile's area table (to build/area/TILE.txt by default), print it, return the path."""
    path = path or report_path(tile.cell.name)
    text = area_table(tile)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)
    print(text, end="")
    return path


def compile_array(name, grid, rows=None, cols=None, pitch=None, mirror="none", nets=None, measure=None,
                  report=None):
    """Place the grid (see place), write and print its area report (to the
    path report, by default build/area/NAME.txt) and return the new record."""
    tile = place(name, grid, rows=rows, cols=cols, pitch=pitch, mirror=mirror, nets=nets, measure=measure)
    write_area_report(tile, report)
    return tile.cell
