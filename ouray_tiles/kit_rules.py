"""Kit-rule margins: the library's own measurement of the kit's latch-up rule
LU.b and its spacing rules beside wide lines (M1.e, M1.f, Mn.e and Mn.f on
Metal2 to Metal5, TM2.bR) on the drawn GDS of every listed cell, as figures
with their margins where the kit's DRC only passes or fails.

    python3 -m ouray_tiles.kit_rules [--gds-dir DIR] [CELL ...]

The limits are read from the kit's DRC rule values. Method and figures:
doc/cells.md, "Kit-rule margins".
"""

import json
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from ouray_tiles import tech
from ouray_tiles.layout_check import LayoutCheckError, gds_arguments, listed_cells, point, read_gds

# the values that the kit's DRC deck reads as drc_rules[...]
RULE_VALUES = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                           "sg13g2_tech_default.json")

# layers of the kit's deck (layers_def.drc) beyond the ones the library draws
KIT_LAYERS = dict(tech.LAYERS, **{
    "nSD.block": (7, 21),
    "IND": (27, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "TopMetal2": (134, 0),
})

# the largest distance is found to within this, and again to within the
# finer one where the figure is that close to its limit; a figure still
# within the finer tolerance of its limit is undecided, and fails
LU_TOLERANCE_NM = 1.0
LU_FINE_TOLERANCE_NM = 0.001
# sub-boxes that one N+ Activ rectangle may take before its figure is undecided
LU_MAX_BOXES = 2_000_000

# point-to-edge distances taken in one numpy array
_CHUNK = 200_000


class KitRulesError(RuntimeError):
    """A measurement that cannot run: no rule values, an unreadable GDS, a
    layer the measurement cannot read, an undecided figure."""


@dataclass(frozen=True)
class WideRule:
    """A space rule beside lines wider than width_nm over a parallel run above
    run_nm; spaces below window_nm are measured, wider ones are not reported."""
    name: str
    layer: str
    limit_nm: int
    width_nm: int
    run_nm: int
    window_nm: int
    less: str = ""          # a layer taken out of the metal first (TM2.bR: IND)


@dataclass
class Figure:
    """One rule on one cell: a measured figure (um) with its limit, or a state
    saying why there is no figure: the layer is not drawn, nothing the rule
    reaches is drawn, no space beside a wide line is under the window (the
    bound is then window_um), or N+ Activ has no tie at all (broken)."""
    rule: str
    limit_um: float
    value_um: float = None
    state: str = ""
    short: str = ""
    window_um: float = None
    where: str = ""
    broken: bool = False
    detail: str = ""

    @property
    def margin_um(self):
        """Positive where the rule is kept, for both senses of limit."""
        if self.value_um is None:
            return None
        return self.limit_um - self.value_um if self.rule == "LU.b" else self.value_um - self.limit_um


@dataclass
class CellMargins:
    cell: str
    figures: list = field(default_factory=list)

    @property
    def broken(self):
        return [f for f in self.figures if f.broken]


# the kit's rule values

def rule_values(pdk_root=None):
    """The kit's drc_rules, read from the kit under PDK_ROOT."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitRulesError("PDK_ROOT is not set: the kit's rule values cannot be read")
    path = os.path.join(root, RULE_VALUES)
    try:
        with open(path) as f:
            values = json.load(f)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise KitRulesError(f"the kit's rule values cannot be read from {path}: {e}") from None
    return values


def _value(values, key):
    try:
        return float(values[key])
    except (KeyError, TypeError, ValueError):
        raise KitRulesError(f"the kit's rule values have no number {key}") from None


def _nm(um_value):
    return int(round(um_value * 1000))


def wide_rules(values):
    """The spacing rules beside wide lines, as the kit's deck applies them."""
    rules = []

    def add(name, layer, key, window_um, less=""):
        rules.append(WideRule(name, layer, _nm(_value(values, key)), _nm(_value(values, key + "_w")),
                              _nm(_value(values, key + "_cr")), _nm(window_um), less))

    add("M1.e", "Metal1", "M1_e", 1.0)
    add("M1.f", "Metal1", "M1_f", 2.0)
    for n in range(2, 6):
        add(f"M{n}.e", f"Metal{n}", "Mn_e", 1.0)
    for n in range(2, 6):
        add(f"M{n}.f", f"Metal{n}", "Mn_f", 2.0)
    add("TM2.bR", "TopMetal2", "TM2_bR", 10.0, less="IND")
    return rules


def lu_limit_um(values):
    return _value(values, "LU_b")


# reading

def regions(layout, top):
    """Each layer the measurements read, flattened, in nm; None for a layer
    the cell does not draw."""
    if abs(layout.dbu - 0.001) > 1e-9:
        raise KitRulesError(f"cell {top.name}: database unit {layout.dbu} um; the library draws in 1 nm")
    out = {}
    for name, (layer, datatype) in KIT_LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = None if index is None else db.Region(top.begin_shapes_rec(index))
        out[name] = region if region is not None and not region.is_empty() else None
    return out


def _r(R, name):
    return R[name] if R[name] is not None else db.Region()


# LU.b

def nplus_and_ties(R):
    """N+ Activ inside PWell and the contacted pSD-PWell ties, with PWell as
    the kit's deck derives it: everywhere outside NWell and PWell:block."""
    if R["DigiSub"] is not None:
        raise KitRulesError("the cell draws DigiSub, whose edge the deck also takes out of PWell; "
                            "this measurement does not derive it")
    extent = db.Region()
    for region in R.values():
        if region is not None:
            extent.insert(region.bbox().enlarged(1000, 1000))
    pwell = extent.merged() - _r(R, "NWell") - _r(R, "PWell.block")
    activ = _r(R, "Activ")
    nplus = ((activ - _r(R, "pSD") - _r(R, "nSD.block")) & pwell).merged()
    ties = ((activ & _r(R, "pSD")) & pwell).merged().interacting(_r(R, "Cont"))
    return nplus, ties


def _edges(region):
    """Every edge of region, hulls and holes, as an (n, 4) float array in nm."""
    rows = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in region.edges().each()]
    return np.array(rows, dtype=float).reshape(-1, 4)


def edge_distances(points, edges):
    """The distance (nm) from each point of a (k, 2) array to each of the
    edges: a (k, n) array."""
    ax, ay, bx, by = (edges[:, i][None, :] for i in range(4))
    dx, dy = bx - ax, by - ay
    length2 = np.maximum(dx * dx + dy * dy, 1e-12)
    px, py = points[:, 0:1], points[:, 1:2]
    t = np.clip(((px - ax) * dx + (py - ay) * dy) / length2, 0.0, 1.0)
    return np.hypot(px - ax - t * dx, py - ay - t * dy)


def box_bounds(boxes, edges):
    """For sub-boxes as rows (cx, cy, half width, half height): the distance
    to the nearest edge at each box's four corners (k, 4), and a bound that no
    point of the box exceeds (k,). The distance to one edge is convex, so over
    a box it is largest at a corner; the nearest of all edges is no farther
    than any one of them."""
    corners_d = np.empty((len(boxes), 4))
    bound = np.empty(len(boxes))
    step = max(1, _CHUNK // (4 * max(1, len(edges))))
    signs = ((-1, -1), (-1, 1), (1, -1), (1, 1))
    for s in range(0, len(boxes), step):
        b = boxes[s:s + step]
        pts = np.concatenate([np.column_stack((b[:, 0] + sx * b[:, 2], b[:, 1] + sy * b[:, 3]))
                              for sx, sy in signs])
        d = edge_distances(pts, edges).reshape(4, len(b), -1)
        corners_d[s:s + step] = d.min(axis=2).T
        bound[s:s + step] = d.max(axis=0).min(axis=1)
    return corners_d, bound


def _rectangles(region):
    """region as rectangles (nm); KitRulesError for a shape that is not Manhattan."""
    rects = []
    for poly in region.each():
        for piece in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise KitRulesError(f"N+ Activ at {point(box.center().x, box.center().y)} is not Manhattan; "
                                    "this measurement reads rectangles only")
            rects.append(box)
    return rects


def _near_edges(box, edges, reach):
    """The edges whose bounding box lies within reach of box."""
    lo_x = np.minimum(edges[:, 0], edges[:, 2])
    hi_x = np.maximum(edges[:, 0], edges[:, 2])
    lo_y = np.minimum(edges[:, 1], edges[:, 3])
    hi_y = np.maximum(edges[:, 1], edges[:, 3])
    gap_x = np.maximum(0.0, np.maximum(lo_x - box.right, box.left - hi_x))
    gap_y = np.maximum(0.0, np.maximum(lo_y - box.top, box.bottom - hi_y))
    return edges[np.hypot(gap_x, gap_y) <= reach]


def farthest_point(box, edges, tolerance=LU_TOLERANCE_NM):
    """The largest distance (nm) from a point of box to the nearest edge:
    (figure, bound, point), where the point of box lies at the figure's
    distance and no point of box lies farther than the bound, which is within
    tolerance of the figure. Branch and bound over sub-boxes (box_bounds);
    KitRulesError past LU_MAX_BOXES sub-boxes."""
    boxes = np.array([[box.center().x, box.center().y, box.width() / 2, box.height() / 2]], dtype=float)
    _, bound = box_bounds(boxes, edges)
    edges = _near_edges(box, edges, bound[0])
    best_d, best_p, upper = -1.0, None, 0.0
    taken = 0
    while len(boxes):
        taken += len(boxes)
        if taken > LU_MAX_BOXES:
            raise KitRulesError(f"LU.b undecided: the N+ Activ box {point(box.left, box.bottom)}-"
                                f"{point(box.right, box.top)} took more than {LU_MAX_BOXES} sub-boxes")
        corners_d, bound = box_bounds(boxes, edges)
        k, c = np.unravel_index(int(np.argmax(corners_d)), corners_d.shape)
        if corners_d[k, c] > best_d:
            sx, sy = ((-1, -1), (-1, 1), (1, -1), (1, 1))[c]
            best_d = float(corners_d[k, c])
            best_p = (boxes[k, 0] + sx * boxes[k, 2], boxes[k, 1] + sy * boxes[k, 3])
        done = bound <= best_d + tolerance
        if done.any():
            upper = max(upper, float(bound[done].max()))
        boxes = _split(boxes[~done])
    return best_d, max(upper, best_d), best_p


def _split(cells):
    """Each box halved across its longer side, or quartered where it is near square."""
    if not len(cells):
        return cells
    cx, cy, hw, hh = cells.T
    wide = hw > 1.5 * hh
    tall = hh > 1.5 * hw
    square = ~(wide | tall)
    parts = []
    for sx, sy, mask in (((-.5, .5), (0, 0), wide), ((0, 0), (-.5, .5), tall)):
        for k in range(2):
            c = cells[mask].copy()
            c[:, 0] += sx[k] * c[:, 2]
            c[:, 1] += sy[k] * c[:, 3]
            c[:, 2] *= 1.0 if sx[k] == 0 else 0.5
            c[:, 3] *= 1.0 if sy[k] == 0 else 0.5
            parts.append(c)
    for qx in (-.5, .5):
        for qy in (-.5, .5):
            c = cells[square].copy()
            c[:, 0] += qx * c[:, 2]
            c[:, 1] += qy * c[:, 3]
            c[:, 2:] *= 0.5
            parts.append(c)
    return np.concatenate(parts)


def measure_lu_b(R, limit_um):
    """LU.b on one cell's layers: the largest distance from any part of N+
    Activ inside PWell to the nearest contacted pSD-PWell tie."""
    fig = Figure("LU.b", limit_um)
    nplus, ties = nplus_and_ties(R)
    if nplus.is_empty():
        fig.state, fig.short = "no N+ Activ outside NWell", "no N+ Activ"
        return fig
    if ties.is_empty():
        b = nplus.bbox()
        fig.state, fig.short = "N+ Activ and no substrate tie at all", "no tie"
        fig.where = f"N+ Activ in {point(b.left, b.bottom)}-{point(b.right, b.top)}"
        fig.broken = True
        return fig
    edges = _edges(ties)
    limit_nm = limit_um * 1000
    worst, worst_p, beyond = -1.0, None, 0
    for box in _rectangles(nplus):
        d, upper, p = farthest_point(box, edges)
        if d <= limit_nm < upper:
            d, upper, p = farthest_point(box, edges, LU_FINE_TOLERANCE_NM)
            if d <= limit_nm < upper:
                raise KitRulesError(f"LU.b undecided: N+ Activ at {point(*p)} is {d / 1000:.6f} um from a tie, "
                                    f"and no point of its piece is known to lie within the limit {limit_um:g} um")
        if d > worst:
            worst, worst_p = d, p
        beyond += d > limit_nm
    fig.value_um = worst / 1000
    fig.where = f"farthest N+ Activ point at {point(*worst_p)}"
    fig.broken = worst > limit_nm
    if beyond > 1:
        fig.detail = f"{beyond} N+ Activ pieces beyond the limit"
    return fig


# wide-line spacing

def _segment_distance(e1, e2):
    """The Euclidean distance (nm, float) between two non-crossing edges."""
    def point_to(p, e):
        ax, ay, bx, by = e.p1.x, e.p1.y, e.p2.x, e.p2.y
        dx, dy = bx - ax, by - ay
        l2 = dx * dx + dy * dy
        t = 0.0 if l2 == 0 else min(1.0, max(0.0, ((p.x - ax) * dx + (p.y - ay) * dy) / l2))
        return math.hypot(p.x - ax - t * dx, p.y - ay - t * dy)
    return min(point_to(e1.p1, e2), point_to(e1.p2, e2), point_to(e2.p1, e1), point_to(e2.p2, e1))


def _facing_part(e, other):
    """The part of edge e that lies across from other (projected onto e's line)."""
    ax, ay = e.p1.x, e.p1.y
    dx, dy = e.p2.x - ax, e.p2.y - ay
    l2 = dx * dx + dy * dy
    if l2 == 0:
        return [(ax, ay)]
    ts = [((p.x - ax) * dx + (p.y - ay) * dy) / l2 for p in (other.p1, other.p2)]
    lo, hi = max(0.0, min(ts)), min(1.0, max(ts))
    if lo > hi:
        return [(ax, ay), (e.p2.x, e.p2.y)]
    return [(ax + t * dx, ay + t * dy) for t in (lo, hi)]


def facing_box(pair):
    """The place of an edge pair: the box of the two edges' parts that face each other."""
    pts = _facing_part(pair.first, pair.second) + _facing_part(pair.second, pair.first)
    xs, ys = [p[0] for p in pts], [p[1] for p in pts]
    return min(xs), min(ys), max(xs), max(ys)


def measure_wide_space(R, rule):
    """One wide-line rule on one cell's layers, as the kit's deck applies it:
    the metal opened by half the width (what is left is wider than the width),
    then the metal's separation from it where the edges' projection onto each
    other is longer than the run; the least space of those found below the
    window."""
    fig = Figure(rule.name, rule.limit_nm / 1000)
    metal = R[rule.layer]
    if metal is None:
        fig.state, fig.short = f"{rule.layer} not drawn", "not drawn"
        return fig
    if rule.less:
        metal = metal - _r(R, rule.less)
    half = rule.width_nm // 2
    if 2 * half != rule.width_nm:
        raise KitRulesError(f"{rule.name}: width {rule.width_nm} nm is not an even number of nm")
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        fig.state = f"no {rule.layer} line wider than {rule.width_nm / 1000:g} um"
        fig.short = "no wide line"
        return fig
    pairs = metal.separation_check(wide, rule.window_nm, False, db.Region.Euclidian, None,
                                   rule.run_nm + 1, None)
    found = [(_segment_distance(p.first, p.second), p) for p in pairs.each()]
    if not found:
        fig.window_um = rule.window_nm / 1000
        fig.state = (f"no space under {fig.window_um:g} um beside a {rule.layer} line wider than "
                     f"{rule.width_nm / 1000:g} um over a run above {rule.run_nm / 1000:g} um "
                     f"(margin above {fig.window_um - fig.limit_um:+.3f} um)")
        fig.short = f"none < {fig.window_um:g} (> {fig.window_um - fig.limit_um:+.3f})"
        return fig
    space, pair = min(found, key=lambda f: (f[0], f[1].bbox().left, f[1].bbox().bottom))
    x1, y1, x2, y2 = facing_box(pair)
    fig.value_um = space / 1000
    fig.where = f"the nearest edges face each other in {point(x1, y1)}-{point(x2, y2)}"
    fig.broken = space < rule.limit_nm
    under = sum(1 for s, _ in found if s < rule.limit_nm)
    if under > 1:
        fig.detail = f"{under} places under the limit"
    return fig


# a cell, the listed cells

def measure_gds(path, cell, values):
    """Every rule's figure on one cell's GDS."""
    try:
        layout, top = read_gds(path, cell)
    except LayoutCheckError as e:
        raise KitRulesError(str(e)) from None
    R = regions(layout, top)
    out = CellMargins(cell)
    out.figures.append(measure_lu_b(R, lu_limit_um(values)))
    for rule in wide_rules(values):
        out.figures.append(measure_wide_space(R, rule))
    return out


def line(fig):
    """One rule's figure as CI prints it."""
    if fig.value_um is None:
        text = fig.state
    elif fig.rule == "LU.b":
        text = (f"{fig.value_um:.3f} um from a tie (at most {fig.limit_um:g} um), "
                f"margin {fig.margin_um:+.3f} um")
    else:
        text = (f"{fig.value_um:.3f} um of space beside a wide line (at least {fig.limit_um:g} um), "
                f"margin {fig.margin_um:+.3f} um")
    where = f"; {fig.where}" if fig.where else ""
    extra = f"; {fig.detail}" if fig.detail else ""
    broken = "BROKEN: " if fig.broken else ""
    return f"{fig.rule}: {broken}{text}{where}{extra}"


def cell_entry(fig):
    """One rule's figure in the margins table: figure and margin, or its state."""
    text = fig.short if fig.value_um is None else f"{fig.value_um:.3f} ({fig.margin_um:+.3f})"
    return f"**{text}**" if fig.broken else text


def table(results):
    """The margins table (markdown): a row a cell, a column a rule."""
    if not results:
        return ""
    rules = [f.rule for f in results[0].figures]
    head = "| cell | " + " | ".join(rules) + " |"
    rule_line = "|---" * (len(rules) + 1) + "|"
    rows = [f"| {r.cell} | " + " | ".join(cell_entry(f) for f in r.figures) + " |" for r in results]
    return "\n".join([head, rule_line] + rows)


def main(argv=None):
    parsed = gds_arguments(sys.argv[1:] if argv is None else argv, "kit_rules")
    if parsed is None:
        return 2
    gds_dir, cells = parsed
    try:
        values = rule_values()
        cells = cells or listed_cells()
    except (KitRulesError, tech.KitError) as e:
        print(f"kit_rules: FAIL: {e}")
        return 1
    if not cells:
        print("kit_rules: FAIL: no cells to measure")
        return 1
    failed, results = 0, []
    for cell in cells:
        try:
            result = measure_gds(os.path.join(gds_dir, cell + ".gds"), cell, values)
        except KitRulesError as e:
            print(f"kit_rules {cell}: FAIL: {e}")
            failed += 1
            continue
        results.append(result)
        verdict = "FAIL" if result.broken else "pass"
        print(f"kit_rules {cell}: {verdict}")
        for fig in result.figures:
            print(f"  {line(fig)}")
        failed += bool(result.broken)
    print("kit_rules: margins (um: a figure, then its margin in brackets; 'none < W': no space under "
          "W um beside a wide line; broken rules in bold):")
    print(table(results))
    print(f"kit_rules: {len(cells)} cells measured, {failed} failing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
