"""The library's layout check: guard rings, MOS end dummies, capacitor
dummies, matched units and kit devices, read from the drawn GDS (never from
the record). Extraction sees none of them: LVS drops shorted dummies, the
extracted netlist has no proximity terms, and a contact fewer among several
on one strip passes DRC, LVS and PEX.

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
4. Matched units. The drawer tags each kit PCell instance with its device
   name and, for a unit of a matched set that the record declares (the A and
   B units of a pair, a mirror's reference and outputs, a row's two end
   dummies), with the set and its members (tech.PROP_MATCHED). Every member
   must be in the layout once, and each unit's contacts, in the unit's own
   frame (after mirroring it about its own centre where the set says so), must
   equal those of the set's other units: the gate contacts (on the GatPoly
   joined to the unit's fingers, over the unit's span along the row), the
   source and drain contacts (on the unit's diffusion, even strips source, odd
   drain, any off the strips apart), their count and places, and the gate fingers themselves. Units that
   differ from the set's largest group of equal units fail, naming both units
   and what differs. A device row of item 2 none of whose devices is in a
   matched set fails too. Metal1 is not compared: each net's strips rise to
   that net's own Metal2 track, and a mirror's reference has its diode risers,
   so the routing differs between matched units on purpose; Metal1 that opens
   or shorts a contact is left to DRC and LVS.

5. Tags. Items 2 and 4 read the drawer's tags, so a GDS that has lost them
   (flattened, or drawn by something other than the library) would give them
   nothing to check and pass. Every MOS gate must therefore lie in a kit
   PCell instance tagged with tech.PROP_UNIT; a gate in an untagged instance
   or in no instance at all stops the check as one that cannot run, naming
   the cell and the gate, and so does a cell with MOS gates and no tag at all.
6. Kit devices. The drawer also tags each kit PCell instance with what the
   kit was asked to draw (tech.PROP_DEVICE) and where the record placed it
   (tech.PROP_PLACE). Each tagged device is drawn afresh by the kit from its
   tag, in a process of its own (ouray_tiles.kit_devices), and compared with
   the device in the GDS in the device's own frame (its recorded placement
   undone), layer by layer: the XOR of the merged shapes must be empty, so a
   shape removed, added or moved inside the PCell, or the device moved in its
   cell, fails, naming the cell, the device and the layers. A device with no
   tag, a garbled one, or one that the kit cannot draw again (a parameter its
   PCell does not take, a size it refuses) stops the check as one that cannot
   run, and so does a MIM in no tagged device.

The check never registers the kit's PCell library: read in its own process it
sees the shapes stored in the GDS, not PCells re-evaluated by the kit (KLayout
redraws every PCell of a layout it has read once the library is registered,
so item 6 refuses to run in a process that has it). check_gds runs items 1 to
5 on one GDS; the command runs all six over its cells.
"""

import os
import re
import sys
from dataclasses import dataclass, field

import klayout.db as db

from ouray_tiles import tech
from ouray_tiles.config import read_config, read_schematic_only
from ouray_tiles.draw import placement
from ouray_tiles.kit_devices import KitDeviceError, layer_name, layer_regions, reference_devices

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
    devices: int = 0
    rings: dict = field(default_factory=lambda: {"p": 0, "n": 0})
    rows: int = 0
    matched_sets: int = 0
    arrays: list = field(default_factory=list)
    kit_devices: int = 0
    kit_variants: int = 0
    problems: list = field(default_factory=list)

    def summary(self):
        arrays = ", ".join(f"{c} x {r} units ({d} dummies)" for c, r, d in self.arrays) or "none"
        # no word of a fault's message ("guard ring", "dummy") in a passing line
        return (f"{self.gates} MOS gates in {self.devices} tagged MOS devices; rings {self.rings['p']} p+, {self.rings['n']} n+; "
                f"{self.rows} device rows with end dummies; {self.matched_sets} sets of units drawn alike; "
                f"capacitor arrays: {arrays}; {self.kit_devices} kit devices in {self.kit_variants} variant(s) "
                f"compared with the kit's PCells")


# coordinates in messages

def um(v):
    return f"{v / 1000:.3f}"


def at(box):
    """A box in um, as messages give it."""
    return f"({um(box.left)}, {um(box.bottom)})-({um(box.right)}, {um(box.top)}) um"


def point(x, y):
    return f"({um(x)}, {um(y)}) um"


# reading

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


# 1. guard rings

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


# 2. MOS end dummies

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


def check_rows(cell, R, owners, report, matched_keys=frozenset()):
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
        if not keys & matched_keys:
            report.problems.append(
                f"cell {cell}: device row at {at(row.bbox())} ({len(keys)} devices) declares no matched "
                f"units: none of its devices is tagged as a member of a matched set")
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


# 3. capacitor arrays

def mim_arrays(R):
    """MIM units (merged MIM polygons) grouped into arrays: units of one size
    whose MIM edges are closer than one unit side plus TM1.b belong to one
    array. (Two TopMetal1 pads of TM1.a on units of different nets need
    TM1.b between them, so the library's arrays leave gaps of at most that
    much; an array's units are all of one size, so a capacitor of another
    size beside an array, such as a switch's boost capacitor, is not one of
    its units.) A lone MIM, with no unit of its size within reach, is a
    capacitor of its own, not an array, and has no dummy ring to check."""
    units = list(R["MIM"].merged().each())
    by_size = {}
    for u in units:
        by_size.setdefault((u.bbox().width(), u.bbox().height()), []).append(u)
    arrays = []
    for (w, h), group in sorted(by_size.items()):
        reach = (max(w, h) + tech.SPACE["TopMetal1"]) // 2
        halos = db.Region()
        for u in group:
            halos.insert(u.bbox().enlarged(reach, reach))
        for halo in halos.merged().each():
            members = [u for u in group if halo.inside(u.bbox().center())]
            if len(members) > 1:
                arrays.append(members)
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


# 4. matched units

_MEMBER = r"[A-Za-z_][A-Za-z0-9_]*~?"
_MATCHED_TAG = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*/[A-Za-z_][A-Za-z0-9_]*): ({_MEMBER}(?: {_MEMBER})+)$")
# a contact on the unit's diffusion off every strip is of kind "diffusion"
CONTACT_KINDS = ("gate", "source", "drain", "diffusion")


@dataclass
class TaggedUnit:
    """A kit PCell instance that the drawer tagged: its name, the placed copy
    of the record's cell that holds it (holder), its frame (variant to top),
    and its matched set: id "ROW/SET" and members [(name, mirrored)]."""
    name: str
    holder: tuple
    trans: object
    variant: object
    set_id: str = None
    members: tuple = ()
    own: object = None      # its placement in the holder
    device: str = None      # tech.PROP_DEVICE: what the kit was asked to draw
    place: str = None       # tech.PROP_PLACE: where the record placed it in the holder


def parse_matched_tag(cell, unit, text):
    """(set id, ((member, mirrored), ...)) of a tech.PROP_MATCHED value; LayoutCheckError where garbled."""
    m = _MATCHED_TAG.match(str(text))
    if not m:
        raise LayoutCheckError(f"cell {cell}: unit {unit} carries a garbled matched-set tag {text!r} "
                               f"(expected 'ROW/SET: UNIT UNIT~ ...')")
    members = tuple((t.rstrip("~"), t.endswith("~")) for t in m.group(2).split())
    names = [n for n, _ in members]
    if len(set(names)) != len(names) or unit not in names:
        raise LayoutCheckError(f"cell {cell}: unit {unit} carries the matched-set tag {text!r}, which names a "
                               f"unit twice or not {unit} itself")
    return m.group(1), members


def tagged_units(layout, top):
    """Every PCell instance below top that carries tech.PROP_UNIT."""
    out = []
    it = top.begin_instances_rec()
    while not it.at_end():
        inst = it.current_inst_element().inst()
        name = inst.property(tech.PROP_UNIT)
        if name is not None:
            unit = TaggedUnit(str(name), (it.cell().name, str(it.trans())), it.trans() * it.inst_trans(),
                              it.inst_cell(), own=it.inst_trans())
            for attr, prop in (("device", tech.PROP_DEVICE), ("place", tech.PROP_PLACE)):
                value = inst.property(prop)
                setattr(unit, attr, None if value is None else str(value))
            tag = inst.property(tech.PROP_MATCHED)
            if tag is not None:
                unit.set_id, unit.members = parse_matched_tag(top.name, unit.name, tag)
            out.append(unit)
        it.next()
    return out


def _rel(box, origin):
    return (box.left - origin.left, box.bottom - origin.bottom, box.right - origin.left, box.top - origin.bottom)


def unit_contacts(layout, M, unit, mirrored):
    """A unit's gate fingers and its contacts of each kind, each a sorted
    tuple of boxes relative to the lower left of its diffusion, in the unit's
    own frame (mirrored about its own centre where asked). M holds the cell's
    merged Cont, GatPoly and Activ."""
    def own(layer):
        return db.Region(unit.variant.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))).merged()
    activ = own("Activ")
    fingers = (own("GatPoly") & activ).merged()
    if activ.is_empty() or fingers.is_empty():
        raise LayoutCheckError(f"unit {unit.name}: its cell {unit.variant.name} holds no MOS gate")
    to_top, to_own = unit.trans, unit.trans.inverted()
    on_diffusion = M["Cont"].inside(activ.transformed(to_top))
    gate_poly = M["GatPoly"].interacting(fingers.transformed(to_top))
    on_gate = M["Cont"].inside(gate_poly).not_interacting(M["Activ"])
    frame = db.ICplxTrans()
    box = activ.bbox()
    if mirrored:
        # x -> left + right - x: the unit's mirror image about its own centre
        frame = db.ICplxTrans(db.Trans(db.Trans.M90, box.left + box.right, 0))
    local = lambda region: region.transformed(to_own).transformed(frame)
    activ, fingers = activ.transformed(frame), fingers.transformed(frame)
    box = activ.bbox()
    strips = sorted((activ - fingers).merged().each(), key=lambda p: p.bbox().left)
    out = {"fingers": tuple(sorted(_rel(f.bbox(), box) for f in fingers.each()))}
    kinds = {k: [] for k in CONTACT_KINDS}
    for c in local(on_gate).each():
        if box.left <= c.bbox().center().x <= box.right:
            kinds["gate"].append(_rel(c.bbox(), box))
    for c in local(on_diffusion).each():
        k = next((i for i, st in enumerate(strips) if st.bbox().contains(c.bbox().center())), None)
        kind = "diffusion" if k is None else "source" if k % 2 == 0 else "drain"
        kinds[kind].append(_rel(c.bbox(), box))
    for k in CONTACT_KINDS:
        out[k] = tuple(sorted(kinds[k]))
    return out


def _differences(a, b):
    """What differs between two units' contacts, a's value first."""
    out = []
    if a["fingers"] != b["fingers"]:
        na, nb = len(a["fingers"]), len(b["fingers"])
        out.append(f"gate fingers {na} against {nb}" if na != nb else "gate fingers of other sizes or places")
    for k in CONTACT_KINDS:
        if len(a[k]) != len(b[k]):
            out.append(f"{k} contacts {len(a[k])} against {len(b[k])}")
        elif a[k] != b[k]:
            pa, pb = next((p, q) for p, q in zip(a[k], b[k]) if p != q)
            out.append(f"{k} contacts placed differently: one at {point(pa[0], pa[1])} against "
                       f"{point(pb[0], pb[1])} from the unit's corner")
    return out


def check_matched(cell, layout, R, units, report):
    """Each declared matched set: all its members drawn, and alike."""
    M = {k: R[k].merged() for k in ("Cont", "GatPoly", "Activ")}
    sets = {}
    for u in units:
        if u.set_id is not None:
            sets.setdefault((u.holder, u.set_id), []).append(u)
    for (holder, set_id), found in sets.items():
        members = found[0].members
        where = f"cell {cell}: matched set {set_id}"
        if any(u.members != members for u in found):
            raise LayoutCheckError(f"{where}: its units' tags disagree on its members")
        by_name = {}
        for u in found:
            if u.name in by_name:
                raise LayoutCheckError(f"{where}: two instances are tagged as unit {u.name}")
            by_name[u.name] = u
        missing = [n for n, _ in members if n not in by_name]
        for n in missing:
            report.problems.append(f"{where}: unit {n} is declared in the set but not drawn")
        present = [(n, flip) for n, flip in members if n in by_name]
        if len(present) < 2:
            continue
        report.matched_sets += 1
        sig = {n: unit_contacts(layout, M, by_name[n], flip) for n, flip in present}
        groups = []
        for n, _ in present:
            for g in groups:
                if sig[g[0]] == sig[n]:
                    g.append(n)
                    break
            else:
                groups.append([n])
        # the largest group of equal units is the norm (the first declared on a tie)
        norm = max(groups, key=len)
        for g in groups:
            if g is norm:
                continue
            for n in g:
                report.problems.append(f"{where}: matched units {n} and {norm[0]} differ: "
                                       + "; ".join(_differences(sig[n], sig[norm[0]])))


# 5. tags

UNTAGGED_NAMED = 5      # gates named one by one in the message; the rest are counted


def _own_gates(layout, variant):
    """GatPoly over Activ of a placed cell, in its own frame."""
    def own(layer):
        return db.Region(variant.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))).merged()
    return own("GatPoly") & own("Activ")


def check_tags(cell, layout, top, R, units, report):
    """Every MOS gate lies in a tagged kit PCell instance; LayoutCheckError
    naming the cell and the untagged gates otherwise (items 2 and 4 could not
    see them)."""
    gates = (R["GatPoly"] & R["Activ"]).merged()
    tagged = db.Region()
    for u in units:
        own = _own_gates(layout, u.variant)
        if not own.is_empty():
            report.devices += 1
            tagged += own.transformed(u.trans)
    untagged = (gates - tagged.merged()).merged()
    if untagged.is_empty():
        return
    owners = gatpoly_owners(layout, top)
    named = []
    for g in sorted(untagged.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))[:UNTAGGED_NAMED]:
        inst = sorted(name for (name, _), poly in owners.items() if not poly.interacting(db.Region(g)).is_empty())
        where = f"in an untagged instance of {inst[0]}" if inst else "in no cell instance"
        named.append(f"the MOS gate at {at(g.bbox())} ({where})")
    more = untagged.count() - len(named)
    listed = "; ".join(named) + (f"; and {more} more" if more > 0 else "")
    if report.devices == 0:
        raise LayoutCheckError(
            f"cell {cell}: {gates.count()} MOS gates and no tagged MOS device at all: the GDS has lost the "
            f"drawer's tags (flattened?), so its device rows and matched units cannot be checked: {listed}")
    raise LayoutCheckError(
        f"cell {cell}: {untagged.count()} MOS gate(s) lie in no tagged device, so their rows and matched "
        f"units cannot be checked: {listed}")


def matched_owner_keys(units):
    """gatpoly_owners keys of the units that are members of a matched set."""
    return frozenset((u.variant.name, str(u.trans)) for u in units if u.set_id is not None)


# 6. kit devices

_PLACE = re.compile(r"^(R0|R90|R180|R270|MX|MY) (-?[0-9]+) (-?[0-9]+)$")


def parse_place(cell, unit, text):
    """The placement that a tech.PROP_PLACE value names; LayoutCheckError where garbled."""
    m = _PLACE.match(str(text))
    if not m:
        raise LayoutCheckError(f"cell {cell}: kit device {unit} carries a garbled placement tag {text!r} "
                               f"(expected 'ORIENT X Y' in nm)")
    return db.ICplxTrans(placement(m.group(1), int(m.group(2)), int(m.group(3))))


def kit_device_tags(cell, units):
    """The tech.PROP_DEVICE values of a cell's tagged units; LayoutCheckError
    for a unit that lacks one or its placement (it cannot be drawn again)."""
    for u in units:
        for what, value in (("device", u.device), ("placement", u.place)):
            if value is None:
                raise LayoutCheckError(f"cell {cell}: kit device {u.name} carries no {what} tag, so it cannot "
                                       f"be drawn afresh and compared with the kit's PCell")
    return {u.device for u in units}


def check_mims_tagged(cell, layout, R, units):
    """Every MIM lies in a tagged kit device (item 6 compares only those)."""
    tagged = db.Region()
    mim = layout.find_layer(*tech.LAYERS["MIM"])
    if mim is None:
        return
    for u in units:
        tagged += db.Region(u.variant.begin_shapes_rec(mim)).transformed(u.trans)
    bare = R["MIM"].merged() - tagged.merged()
    if not bare.is_empty():
        first = next(bare.each())
        raise LayoutCheckError(f"cell {cell}: {bare.count()} MIM region(s) lie in no tagged kit device, so "
                               f"they cannot be compared with the kit's PCell: the first at {at(first.bbox())}")


def check_kit_devices(cell, layout, R, units, refs, errors, report):
    """Each tagged kit device, in its own frame (the record's placement of it
    undone), equals the kit's PCell drawn afresh from its tag on every layer:
    the XOR of the merged shapes is empty. A device moved in its holder shows
    as a difference on every layer. LayoutCheckError where a device cannot
    be drawn afresh, or where this process has the kit's library registered."""
    if db.Library.library_by_name(tech.PCELL_LIBRARY) is not None:
        raise LayoutCheckError(
            f"cell {cell}: the kit's PCell library {tech.PCELL_LIBRARY} is registered in this process, so "
            f"KLayout redrew the GDS's kit devices on reading and the check cannot see them as drawn: run "
            f"python3 -m ouray_tiles.layout_check in a process of its own")
    kit_device_tags(cell, units)
    check_mims_tagged(cell, layout, R, units)
    groups = {}
    for u in units:
        if u.device in errors:
            raise LayoutCheckError(f"cell {cell}: kit device {u.name} ({u.device}) cannot be drawn afresh: "
                                   f"{errors[u.device]}")
        rel = parse_place(cell, u.name, u.place).inverted() * u.own
        groups.setdefault((u.variant.cell_index(), str(rel), u.device), (rel, []))[1].append(u)
    drawn_of = {}
    for (index, _, tag), (rel, found) in groups.items():
        report.kit_variants += 1
        report.kit_devices += len(found)
        if index not in drawn_of:
            drawn_of[index] = layer_regions(layout, layout.cell(index))
        drawn = {k: v.transformed(rel) for k, v in drawn_of[index].items()}
        ref = refs[tag]
        diffs = []
        for spec in sorted(set(drawn) | set(ref)):
            x = (drawn.get(spec, db.Region()) ^ ref.get(spec, db.Region())).merged()
            if not x.is_empty():
                first = min(x.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
                diffs.append(f"{layer_name(spec)}: {x.count()} piece(s), {x.area() / 1e6:.4f} um2, the first "
                             f"at {at(first.bbox())}")
        if diffs:
            u = found[0]
            names = u.name + (f" and {len(found) - 1} more of its variant" if len(found) > 1 else "")
            moved = "" if rel.is_unity() else (f", placed at {u.own} in {u.holder[0]} where the record "
                                               f"places it at {u.place}")
            report.problems.append(f"cell {cell}: kit device {names} ({tag}{moved}) differs from the kit's "
                                   f"PCell drawn afresh, in the device's frame: " + "; ".join(diffs))


# a cell, the listed cells

def check_layout(layout, top, cell):
    """Items 1 to 5 of a read layout: (report, flat regions, tagged units)."""
    R = flat_regions(layout, top)
    report = Report(cell)
    units = tagged_units(layout, top)
    check_tags(cell, layout, top, R, units, report)
    check_rings(cell, R, report)
    check_rows(cell, R, gatpoly_owners(layout, top), report, matched_owner_keys(units))
    check_matched(cell, layout, R, units, report)
    check_arrays(cell, R, report)
    return report, R, units


def check_gds(path, cell):
    """The report of items 1 to 5 on one cell's GDS; LayoutCheckError where it
    cannot be read. Item 6 needs the kit's PCells drawn in another process:
    check_cells runs it, over all its cells at once."""
    return check_layout(*read_gds(path, cell), cell)[0]


def check_cells(gds_dir, cells, run_dir):
    """{cell: Report or LayoutCheckError} of items 1 to 6 on DIR/CELL.gds of
    each cell, the kit devices of all drawn afresh by one child process in run_dir."""
    read = {}
    for cell in cells:
        try:
            layout, top = read_gds(os.path.join(gds_dir, cell + ".gds"), cell)
            read[cell] = (layout, *check_layout(layout, top, cell))
        except LayoutCheckError as e:
            read[cell] = e
    tags = set()
    for cell, got in read.items():
        if not isinstance(got, LayoutCheckError):
            try:
                tags |= kit_device_tags(cell, got[3])
            except LayoutCheckError as e:
                read[cell] = e
    refs, errors, why = {}, {}, None
    if tags:
        try:
            refs, errors = reference_devices(sorted(tags), run_dir)
        except KitDeviceError as e:
            why = e
    out = {}
    for cell in cells:
        got = read[cell]
        if isinstance(got, LayoutCheckError):
            out[cell] = got
            continue
        layout, report, R, units = got
        try:
            if why is not None and units:
                raise LayoutCheckError(f"cell {cell}: its kit devices cannot be drawn afresh: {why}")
            check_kit_devices(cell, layout, R, units, refs, errors, report)
        except LayoutCheckError as e:
            out[cell] = e
            continue
        out[cell] = report
    return out


def listed_cells(config=CONFIG):
    """The cells of the sign-off configuration that have a layout, by the
    project's own reader; a listed cell with no layout yet is named on
    stdout as not checked."""
    cells, kit = read_config(config)
    tech.check_kit(kit)
    for cell in read_schematic_only(config):
        print(f"{cell}: no layout yet (layout = \"\" in {os.path.relpath(config, ROOT)}): not checked")
    return cells


def gds_arguments(argv, prog):
    """The GDS folder and the cells named on a command line of the form
    [--gds-dir DIR] [CELL ...] (DIR is $OURAY_BUILD/gds, build/gds by
    default); None, after saying why on stderr, for a line that is not."""
    argv = list(argv)
    gds_dir = os.path.join(os.environ.get("OURAY_BUILD", "build"), "gds")
    if "--gds-dir" in argv:
        i = argv.index("--gds-dir")
        if i + 1 >= len(argv):
            print(f"{prog}: --gds-dir needs a folder", file=sys.stderr)
            return None
        gds_dir = argv[i + 1]
        del argv[i:i + 2]
    unknown = [a for a in argv if a.startswith("-")]
    if unknown:
        print(f"{prog}: unknown option {unknown[0]}", file=sys.stderr)
        return None
    return gds_dir, argv


def main(argv=None):
    parsed = gds_arguments(sys.argv[1:] if argv is None else argv, "layout_check")
    if parsed is None:
        return 2
    gds_dir, cells = parsed
    cells = cells or listed_cells()
    if not cells:
        print("layout_check: FAIL: no cells to check", file=sys.stderr)
        return 1
    failed = 0
    run_dir = os.path.join(os.environ.get("OURAY_BUILD", "build"), "layout_check")
    for cell, report in check_cells(gds_dir, cells, run_dir).items():
        if isinstance(report, LayoutCheckError):
            print(f"layout_check {cell}: FAIL: {report}")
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
