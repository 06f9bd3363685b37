"""The library's layout check: guard rings, MOS end dummies and capacitor
dummies, read from the drawn GDS (never from the record). Extraction sees
none of them: LVS drops shorted dummies and the extracted netlist has no
proximity terms, so a missing ring or dummy passes DRC, LVS and PEX.

    python3 -m ouray_tiles.layout_check [--gds-dir DIR] [CELL ...]

checks DIR/CELL.gds (DIR is $OURAY_BUILD/gds, build/gds by default) for every
cell listed in signoff/sar_core.toml (or the cells named), prints one line a
cell and exits non-zero when any cell fails or cannot be read.

1. Guard rings. Every MOS gate (GatPoly over Activ) lies in the hole of a
   closed ring of its own type: an NMOS gate (outside NWell) in a p+ ring (a
   merged Activ polygon with a hole, all under pSD, touching no NWell), a PMOS
   gate (inside NWell) in an n+ ring (Activ with a hole, all inside NWell,
   touching no pSD). A ring with a gap has no hole. Along the ring, contacts
   under Metal1 lie no further apart than tech.RING_CONT_PITCH_MAX_NM centre
   to centre: the ring's Activ less its contacts grown by (pitch - Cnt.a) / 2
   must leave nothing.
2. MOS end dummies. A merged Activ polygon that holds the gates of two or
   more separate cell instances (kit PCells) is a device row, and the library
   declares end dummies on every such row: at each end of the row the
   outermost gate finger must be tied off, its merged GatPoly holding a
   Cont whose Metal1 also lands (by a Cont) on the outermost source/drain
   strip on that side.
3. Capacitor arrays. MIM units less than one unit side plus TM1.b apart
   form an array; the units fill every position of the grid spanned by their x and y
   centres, and no unit of the outer ring (a dummy) has its top plate (MIM,
   Vmim, TopMetal1 and the metals below by their vias) on the net of an
   inner unit's top plate. A unit of the outer ring is a dummy when its top
   plate is tied to its own bottom plate (the Metal5 under its MIM), as the
   library ties its dummies, or joins no other unit's top plate (a floating
   dummy); one whose top plate is shared with other units and not tied to its
   bottom plate is an active unit on the edge, so the ring is missing there.
   What the GDS cannot tell: an array with no dummy ring whose every outer
   unit is a one-unit group of its own passes.

The check never registers the kit's PCell library: read in its own process it
sees the shapes stored in the GDS, not PCells re-evaluated by the kit.
"""

import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from ouray_tiles import tech
from ouray_tiles.config import read_config

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CONFIG = os.path.join(ROOT, "signoff", "sar_core.toml")

CHECKED_LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "MIM", "Vmim",
                  "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
                  "Via1", "Via2", "Via3", "Via4", "TopVia1"]

# a ring contact grown by this on every side meets its neighbour's when they
# are at most RING_CONT_PITCH_MAX_NM apart, centre to centre
RING_CONT_REACH_NM = (tech.RING_CONT_PITCH_MAX_NM - tech.CUTS["Cont"]["size"]) // 2

# the top plate's conductors, bottom to top, and the cut above each; MIM
# (the plate itself) reaches TopMetal1 through Vmim only
PLATE_STACK = [("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4"),
               ("Metal5", "TopVia1"), ("TopMetal1", None)]


class LayoutCheckError(RuntimeError):
    """A GDS that cannot be checked (missing, unreadable, no such top cell)."""


@dataclass
class Report:
    cell: str
    gates: int = 0
    rings: dict = field(default_factory=lambda: {"p": 0, "n": 0})
    rows: int = 0
    arrays: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    def summary(self):
        arrays = ", ".join(f"{c} x {r} units ({d} dummies)" for c, r, d in self.arrays) or "none"
        # no word of a fault's message ("guard ring", "dummy") in a passing line
        return (f"{self.gates} MOS gates; rings {self.rings['p']} p+, {self.rings['n']} n+; "
                f"{self.rows} device rows with end dummies; capacitor arrays: {arrays}")


# ---- coordinates in messages -------------------------------------------------

def um(v):
    return f"{v / 1000:.3f}"


def at(box):
    """A box in um, as messages give it."""
    return f"({um(box.left)}, {um(box.bottom)})-({um(box.right)}, {um(box.top)}) um"


def point(x, y):
    return f"({um(x)}, {um(y)}) um"


# ---- reading -------------------------------------------------------------------

def read_gds(path, cell):
    """The layout and its top cell named cell; LayoutCheckError where it cannot be read."""
    if not os.path.isfile(path):
        raise LayoutCheckError(f"cell {cell}: {path} does not exist (build it first)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise LayoutCheckError(f"cell {cell}: {path} is not a readable layout: {e}") from None
    tops = [c for c in layout.top_cells() if c.name == cell]
    if not tops:
        names = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise LayoutCheckError(f"cell {cell}: {path} has no top cell {cell} (top cells: {names})")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutCheckError(f"cell {cell}: {path} holds no shapes")
    return layout, top


def flat_regions(layout, top):
    """Each checked layer of the cell, flattened, in nm."""
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LayoutCheckError(f"cell {top.name}: database unit {layout.dbu} um; the library draws in 1 nm")
    out = {}
    for name in CHECKED_LAYERS:
        index = layout.find_layer(*tech.LAYERS[name])
        out[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return out


def gatpoly_owners(layout, top):
    """GatPoly of every placed cell instance below top (a kit PCell in the
    library), keyed by the instance's cell and placement; top's own poly is left out."""
    index = layout.find_layer(*tech.LAYERS["GatPoly"])
    owners = {}
    if index is None:
        return owners
    it = top.begin_shapes_rec(index)
    while not it.at_end():
        if it.cell_index() != top.cell_index() and it.shape().is_valid():
            key = (it.cell().name, str(it.trans()))
            poly = it.shape().polygon
            if poly is not None:
                owners.setdefault(key, db.Region()).insert(poly.transformed(it.trans()))
        it.next()
    return owners


# ---- 1. guard rings --------------------------------------------------------------

def _hull(poly):
    return db.Polygon(list(poly.each_point_hull()))


def find_rings(R):
    """(kind, ring region, hole region) for every merged Activ polygon with a
    hole: kind 'p' under pSD outside NWell, 'n' inside NWell clear of pSD, None otherwise."""
    nwell, psd = R["NWell"].merged(), R["pSD"].merged()
    rings = []
    for poly in R["Activ"].merged().each():
        if poly.holes() == 0:
            continue
        ring = db.Region(poly)
        holes = db.Region(_hull(poly)) - ring
        if (ring - psd).is_empty() and (ring & nwell).is_empty():
            kind = "p"
        elif (ring - nwell).is_empty() and (ring & psd).is_empty():
            kind = "n"
        else:
            kind = None
        rings.append((kind, ring, holes))
    return rings


def ring_contact_gaps(ring, R):
    """Parts of a ring's Activ that no contact under Metal1 reaches within
    half the largest allowed contact pitch."""
    conts = R["Cont"].inside(ring).inside(R["Metal1"].merged())
    reach = db.Region()
    for c in conts.each():
        reach.insert(c.bbox().enlarged(RING_CONT_REACH_NM, RING_CONT_REACH_NM))
    return (ring - reach).merged()


def check_rings(cell, R, report):
    gates = (R["GatPoly"] & R["Activ"]).merged()
    report.gates = gates.count()
    nwell = R["NWell"].merged()
    rings = find_rings(R)
    for kind, ring, _ in rings:
        box = ring.bbox()
        if kind is None:
            report.problems.append(f"cell {cell}: guard ring at {at(box)} is neither p+ (all under pSD, "
                                   f"outside NWell) nor n+ (all inside NWell, no pSD)")
            continue
        report.rings[kind] += 1
        for gap in ring_contact_gaps(ring, R).each():
            report.problems.append(
                f"cell {cell}: {kind}+ guard ring at {at(box)}: its contacts under Metal1 are more than "
                f"{um(tech.RING_CONT_PITCH_MAX_NM)} um apart (centre to centre) about {at(gap.bbox())}")
    holes = {k: db.Region() for k in ("p", "n")}
    for kind, _, hole in rings:
        if kind:
            holes[kind] += hole
    want = {"p": ("NMOS", "p+", "outside NWell"), "n": ("PMOS", "n+", "in NWell")}
    typed = {"p": gates.outside(nwell), "n": gates.inside(nwell)}
    activ = R["Activ"].merged()
    straddle = gates.overlapping(nwell).not_inside(nwell)
    for diff in activ.interacting(straddle).each():
        n = straddle.interacting(db.Region(diff)).count()
        report.problems.append(f"cell {cell}: {n} MOS gate(s) in the diffusion at {at(diff.bbox())} straddle "
                               f"the NWell edge: they are in no guard ring of their own type")
    for kind, (mos, ring_name, where) in want.items():
        other = holes["n" if kind == "p" else "p"]
        bare = typed[kind].not_inside(holes[kind])
        for diff in activ.interacting(bare).each():
            gs = bare.interacting(db.Region(diff))
            why = f" (they lie in {'an n+' if kind == 'p' else 'a p+'} ring, the wrong type)" \
                if not gs.inside(other).is_empty() else ""
            report.problems.append(f"cell {cell}: {gs.count()} {mos} gate(s) ({where}) in the diffusion at "
                                   f"{at(diff.bbox())} are in no closed {ring_name} guard ring{why}")


# ---- 2. MOS end dummies ------------------------------------------------------------

def _gate_owners(gates, owners):
    """Owner key of each gate polygon (by its bbox), from the instance whose GatPoly overlaps it."""
    out = {}
    for key, poly in owners.items():
        for g in gates.overlapping(poly).each():
            out.setdefault(g.bbox().to_s(), set()).add(key)
    return out


def _tie_fault(R, row, gate, side):
    """Why the outermost finger gate at side ('left', 'right', 'bottom', 'top')
    of a row is not tied off to the row's outermost source/drain strip, or None."""
    gb = gate.bbox()
    beyond = {"left": lambda b: b.right <= gb.left, "right": lambda b: b.left >= gb.right,
              "bottom": lambda b: b.top <= gb.bottom, "top": lambda b: b.bottom >= gb.top}[side]
    strips = [p for p in (row - R["GatPoly"]).merged().each() if beyond(p.bbox())]
    if not strips:
        return "the diffusion ends at the finger, with no source/drain strip beyond it"
    strip = db.Region(strips)
    poly = R["GatPoly"].merged().interacting(db.Region(gate))
    poly_conts = R["Cont"].inside(poly).not_interacting(R["Activ"])
    if poly_conts.is_empty():
        return "its gate poly has no contact"
    strip_conts = R["Cont"].inside(strip)
    if strip_conts.is_empty():
        return f"the outer strip at {at(strip.bbox())} has no contact"
    tie = R["Metal1"].merged().interacting(poly_conts).interacting(strip_conts)
    if tie.is_empty():
        return f"no Metal1 joins its gate poly's contact to the outer strip at {at(strip.bbox())}"
    return None


def check_rows(cell, R, owners, report):
    gates = (R["GatPoly"] & R["Activ"]).merged()
    owner_of = _gate_owners(gates, owners)
    for poly in R["Activ"].merged().each():
        row = db.Region(poly)
        row_gates = list(gates.interacting(row).each())
        keys = set()
        for g in row_gates:
            keys |= owner_of.get(g.bbox().to_s(), set())
        if len(keys) < 2:
            continue
        report.rows += 1
        xs = [g.bbox().center().x for g in row_gates]
        ys = [g.bbox().center().y for g in row_gates]
        if max(xs) - min(xs) >= max(ys) - min(ys):
            ordered = sorted(row_gates, key=lambda g: g.bbox().center().x)
            ends = (("left", ordered[0]), ("right", ordered[-1]))
        else:
            ordered = sorted(row_gates, key=lambda g: g.bbox().center().y)
            ends = (("bottom", ordered[0]), ("top", ordered[-1]))
        for side, gate in ends:
            why = _tie_fault(R, row, gate, side)
            if why:
                report.problems.append(
                    f"cell {cell}: device row at {at(row.bbox())} ({len(keys)} devices): no tied-off end "
                    f"dummy at its {side} end: the outermost finger at {at(gate.bbox())} is not tied to "
                    f"the outer source/drain strip ({why})")


# ---- 3. capacitor arrays ------------------------------------------------------------

def mim_arrays(R):
    """MIM units (merged MIM polygons) grouped into arrays: units whose MIM
    edges are closer than one unit side plus TM1.b belong to one array. (Two
    TopMetal1 pads of TM1.a on units of different nets need TM1.b between
    them, so the library's arrays leave gaps of at most that much.)"""
    units = list(R["MIM"].merged().each())
    if not units:
        return []
    side = max(max(u.bbox().width(), u.bbox().height()) for u in units)
    reach = (side + tech.SPACE["TopMetal1"]) // 2
    halos = db.Region()
    for u in units:
        halos.insert(u.bbox().enlarged(reach, reach))
    arrays = []
    for halo in halos.merged().each():
        arrays.append([u for u in units if halo.inside(u.bbox().center())])
    return arrays


def plate_extractor(R):
    """A flat extraction of the top plates' conductors: MIM, Vmim, TopMetal1
    and the metals below it by their vias (MIM does not reach Metal5, the
    bottom plate, except through them). Returns a function from a MIM unit
    (and a layer, MIM by default, or Metal5 for the bottom plate under it)
    to the net's cluster id there, None where that layer is absent."""
    l2n = db.LayoutToNetlist("plates", 0.001)
    regs = {name: R[name].dup() for name in ["MIM", "Vmim"] + [m for m, _ in PLATE_STACK]
            + [v for _, v in PLATE_STACK if v]}
    for name, reg in regs.items():
        l2n.register(reg, name)
        l2n.connect(reg)
    l2n.connect(regs["MIM"], regs["Vmim"])
    l2n.connect(regs["Vmim"], regs["TopMetal1"])
    for (lower, via), (upper, _) in zip(PLATE_STACK, PLATE_STACK[1:]):
        l2n.connect(regs[lower], regs[via])
        l2n.connect(regs[via], regs[upper])
    l2n.extract_netlist()

    def net_of(unit, layer="MIM"):
        c = unit.bbox().center()
        net = l2n.probe_net(regs[layer], db.DPoint(c.x / 1000, c.y / 1000))
        if net is None:
            if layer != "MIM":
                return None
            raise LayoutCheckError(f"MIM unit at {at(unit.bbox())}: no net found at its centre")
        return net.cluster_id
    return net_of


def check_arrays(cell, R, report):
    arrays = mim_arrays(R)
    net_of = plate_extractor(R) if arrays else None
    for units in arrays:
        box = db.Region(units).bbox()
        centres = {(u.bbox().center().x, u.bbox().center().y): u for u in units}
        xs = sorted({x for x, _ in centres})
        ys = sorted({y for _, y in centres})
        where = f"cell {cell}: capacitor array at {at(box)}"
        for x in xs:
            for y in ys:
                if (x, y) in centres:
                    continue
                outer = x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])
                corner = x in (xs[0], xs[-1]) and y in (ys[0], ys[-1])
                what = "a corner dummy" if corner else "an edge dummy" if outer else "an inner unit"
                report.problems.append(f"{where}: no unit at grid position {point(x, y)}: {what} is missing "
                                       f"(units and dummies must fill their {len(xs)} x {len(ys)} grid)")
        nets = {p: net_of(u) for p, u in centres.items()}
        sharing = {}
        for p, n in nets.items():
            sharing[n] = sharing.get(n, 0) + 1
        outer = {p for p in centres if p[0] in (xs[0], xs[-1]) or p[1] in (ys[0], ys[-1])}
        inner_nets = {}
        for p in centres:
            if p not in outer:
                inner_nets.setdefault(nets[p], p)
        for p in sorted(outer):
            if nets[p] in inner_nets:
                q = inner_nets[nets[p]]
                report.problems.append(f"{where}: the dummy at {point(*p)} (outer ring) has its top plate joined "
                                       f"to the top plate of the inner unit at {point(*q)}")
            elif sharing[nets[p]] > 1 and net_of(centres[p], "Metal5") != nets[p]:
                report.problems.append(f"{where}: the unit at {point(*p)} (outer ring) is no dummy: its top plate "
                                       f"is joined to {sharing[nets[p]] - 1} other unit(s) and not tied to its "
                                       f"own bottom plate")
        report.arrays.append((len(xs), len(ys), len(outer)))


# ---- a cell, the listed cells ---------------------------------------------------------

def check_gds(path, cell):
    """The report of one cell's GDS; LayoutCheckError where it cannot be read."""
    layout, top = read_gds(path, cell)
    R = flat_regions(layout, top)
    report = Report(cell)
    check_rings(cell, R, report)
    check_rows(cell, R, gatpoly_owners(layout, top), report)
    check_arrays(cell, R, report)
    return report


def listed_cells(config=CONFIG):
    """The cells of the sign-off configuration, by the project's own reader."""
    cells, kit = read_config(config)
    tech.check_kit(kit)
    return cells


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    gds_dir = os.path.join(os.environ.get("OURAY_BUILD", "build"), "gds")
    if "--gds-dir" in argv:
        i = argv.index("--gds-dir")
        if i + 1 >= len(argv):
            print("layout_check: --gds-dir needs a folder", file=sys.stderr)
            return 2
        gds_dir = argv[i + 1]
        del argv[i:i + 2]
    unknown = [a for a in argv if a.startswith("-")]
    if unknown:
        print(f"layout_check: unknown option {unknown[0]}", file=sys.stderr)
        return 2
    cells = argv or listed_cells()
    if not cells:
        print("layout_check: FAIL: no cells to check", file=sys.stderr)
        return 1
    failed = 0
    for cell in cells:
        path = os.path.join(gds_dir, cell + ".gds")
        try:
            report = check_gds(path, cell)
        except LayoutCheckError as e:
            print(f"layout_check {cell}: FAIL: {e}")
            failed += 1
            continue
        verdict = "FAIL" if report.problems else "pass"
        print(f"layout_check {cell}: {verdict}: {report.summary()}")
        for p in report.problems:
            print(f"  {p}")
        failed += bool(report.problems)
    print(f"layout_check: {len(cells)} cells checked, {failed} failing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
