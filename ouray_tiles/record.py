"""The placement record: one cell as plain data, with no KLayout import.

A Cell holds devices (kit PCells), instances of other cells, shapes, via
stacks, declared guard rings and declared device rows with end dummies and
matched sets (units drawn alike, which the layout check compares). All
lengths are integers in nm; PCell parameters are strings in SI units, as the
kit's PCells take them ("2u", "130n"). draw.py turns a record into layout and
spice.py into a subcircuit; nothing else writes either view.
"""

import re
from dataclasses import dataclass, field

from ouray_tiles import tech


class RecordError(ValueError):
    """A record that cannot be drawn or netlisted; the message names the cell."""


# lengths

# a plain identifier: the names of cells, tiles, groups and nets that the
# library makes up
IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

_SI = re.compile(r"^(\d+(?:\.\d*)?|\.\d+)(?:[eE]([+-]?\d+))?([munpf]?)$")
_SCALE_NM = {"": 1e9, "m": 1e6, "u": 1e3, "n": 1.0, "p": 1e-3, "f": 1e-6}


def si_to_nm(text):
    """A PCell length such as '2u', '130n' or '2e-6' in nm; anything else is refused."""
    m = _SI.match(str(text).strip())
    if not m:
        raise ValueError(f"{text!r} is not a length in SI units (such as 2u or 130n)")
    value = float(m.group(1)) * (10.0 ** int(m.group(2) or 0)) * _SCALE_NM[m.group(3)]
    nm = round(value)
    if abs(value - nm) > 1e-6:
        raise ValueError(f"{text!r} is not a whole number of nm")
    return int(nm)


def nm_to_si(nm):
    """A length in nm as the PCells and SPICE take it: 2000 -> '2u', 130 -> '0.13u'."""
    text = f"{nm / 1000:.4f}".rstrip("0").rstrip(".")
    return text + "u"


# boxes

@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"box {self.as_tuple()} has a negative side")

    def as_tuple(self):
        return (self.x1, self.y1, self.x2, self.y2)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))

    def overlaps(self, other):
        return (self.x1 < other.x2 and other.x1 < self.x2
                and self.y1 < other.y2 and other.y1 < self.y2)

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2


def union_area(boxes):
    """Area in nm2 covered by the union of a few boxes (coordinate compression)."""
    boxes = list(boxes)
    xs = sorted({v for b in boxes for v in (b.x1, b.x2)})
    ys = sorted({v for b in boxes for v in (b.y1, b.y2)})
    area = 0
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            if any(b.x1 <= xa and xb <= b.x2 and b.y1 <= ya and yb <= b.y2 for b in boxes):
                area += (xb - xa) * (yb - ya)
    return area


def bounding(boxes):
    boxes = list(boxes)
    out = boxes[0]
    for b in boxes[1:]:
        out = out.union(b)
    return out


# record items

ORIENTATIONS = ("R0", "R90", "R180", "R270", "MX", "MY")


@dataclass
class Device:
    """One kit PCell: kind nmos | pmos | cmim, parameters as SI strings."""
    name: str
    kind: str
    params: dict
    nets: dict
    x: int = 0
    y: int = 0
    orient: str = "R0"
    dummy: bool = False


@dataclass
class Instance:
    """A placed copy of another cell record; nets maps its ports to nets here."""
    name: str
    cell: "Cell"
    nets: dict
    x: int = 0
    y: int = 0
    orient: str = "R0"


@dataclass
class Shape:
    """A box on a drawing layer, on a named net; pin marks where a port is labelled."""
    layer: str
    box: Box
    net: str
    pin: bool = False


@dataclass
class Via:
    """A via stack from bottom to top: its cuts fill box, and each conducting
    layer covers them with its enclosure; ends names the axis ('x' or 'y') on
    which a layer takes its endcap enclosure (default 'x')."""
    bottom: str
    top: str
    box: Box
    net: str
    ends: dict = field(default_factory=dict)


@dataclass
class GuardRing:
    """A closed, contacted ring of Activ under Metal1: kind 'p' (p+ in the
    substrate) or 'n' (n+ in an NWell that covers all it encloses)."""
    kind: str
    inner: Box
    net: str

    def activ_width(self):
        return tech.CUTS["Cont"]["size"] + 2 * tech.ENCLOSURE[("Activ", "Cont")][0]

    def outer(self):
        return self.inner.grown(self.activ_width())

    def extent(self):
        """The ring with its implant or well: what a neighbour must keep clear of."""
        if self.kind == "p":
            return self.outer().grown(tech.PSD_ENCLOSE_PTAP)
        return self.outer().grown(tech.NWELL_ENCLOSE_NTAP)

    def sides(self):
        """The four Activ (and Metal1) boxes of the ring, corners in the bottom and top sides."""
        i, o = self.inner, self.outer()
        return [Box(o.x1, o.y1, o.x2, i.y1), Box(o.x1, i.y2, o.x2, o.y2),
                Box(o.x1, i.y1, i.x1, i.y2), Box(i.x2, i.y1, o.x2, i.y2)]

    def contacts(self):
        """Cont boxes on the centre line of the ring: one in each corner, and
        along each side as many as the contact pitch (Cnt.a + Cnt.b) allows,
        spread evenly, so that neighbours are at least one pitch and less than
        tech.RING_CONT_PITCH_MAX_NM apart, centre to centre."""
        size = tech.CUTS["Cont"]["size"]
        enc = tech.ENCLOSURE[("Activ", "Cont")][0]
        o = self.outer()
        xl, xr = o.x1 + enc, o.x2 - enc - size
        yb, yt = o.y1 + enc, o.y2 - enc - size
        starts = set()
        for y in (yb, yt):
            starts |= {(x, y) for x in _spread(xl, xr)}
        for x in (xl, xr):
            starts |= {(x, y) for y in _spread(yb, yt)}
        return [Box(x, y, x + size, y + size) for x, y in sorted(starts)]


def _spread(a, b):
    """Starts of cuts from a to b, both ends included, evenly spread on the
    grid with no two closer than the contact pitch (Cnt.a + Cnt.b)."""
    pitch = tech.CUTS["Cont"]["size"] + tech.CUTS["Cont"]["space"]
    span = b - a
    if span == 0:
        return [a]
    if span < pitch:
        raise ValueError(f"a ring side of {span} nm between corner contacts is under the contact pitch {pitch} nm")
    gaps = span // pitch
    g = tech.GRID_NM
    # floor to the grid keeps every step at least pitch, as span / gaps >= pitch
    return [a + (k * span // gaps) // g * g for k in range(gaps)] + [b]


@dataclass
class MatchedSet:
    """Units drawn alike, so that their contacts agree in the drawn GDS: the A
    and B units of a pair, a mirror's reference and output units, the two end
    dummies of a row. A unit named in mirrored is drawn as the mirror image of
    the others about its own centre (the right end dummy of a row)."""
    name: str
    units: tuple
    mirrored: tuple = ()


@dataclass
class DeviceRow:
    """Devices in one diffusion row, left to right, whose two ends are dummies,
    and the sets of its units that must be drawn alike."""
    name: str
    devices: list
    end_dummies: tuple
    matched: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    ports: list
    nets: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    rows: list = field(default_factory=list)

    # building helpers
    def add_net(self, *names):
        for n in names:
            if n not in self.nets and n not in self.ports:
                self.nets.append(n)

    def shape(self, layer, box, net, pin=False):
        self.shapes.append(Shape(layer, box, net, pin))

    def pin(self, layer, box, net):
        """Mark where a port is labelled: an existing shape, or a new one."""
        for s in self.shapes:
            if s.layer == layer and s.box == box and s.net == net:
                s.pin = True
                return
        self.shapes.append(Shape(layer, box, net, True))

    def via(self, bottom, top, box, net, **ends):
        self.vias.append(Via(bottom, top, box, net, dict(ends)))

    def known_nets(self):
        return list(self.ports) + [n for n in self.nets if n not in self.ports]

    def subcells(self):
        """Every cell record instanced below this one, each once, leaves first."""
        seen, order = set(), []

        def walk(cell):
            for inst in cell.instances:
                if inst.cell.name not in seen:
                    walk(inst.cell)
                    seen.add(inst.cell.name)
                    order.append(inst.cell)
        walk(self)
        return order

    # checks
    def validate(self, laid_out=True):
        """Raise RecordError naming this cell and the fault, or return self.
        A record that is a schematic only (laid_out False: its layout is not
        drawn yet) need not put its ports on metal; its subcells must."""
        def fail(msg):
            raise RecordError(f"cell {self.name}: {msg}")

        if not IDENTIFIER.match(self.name or ""):
            fail("a cell name must be a plain identifier")
        if len(set(self.ports)) != len(self.ports):
            fail("a port is listed twice")
        known = set(self.known_nets())
        names = [d.name for d in self.devices] + [i.name for i in self.instances]
        for n in names:
            if names.count(n) > 1:
                fail(f"two devices or instances are named {n}")
        for d in self.devices:
            _check_device(d, known, fail)
        for inst in self.instances:
            inst.cell.validate()
            for port in inst.cell.ports:
                if port not in inst.nets:
                    fail(f"instance {inst.name}: port {port} of {inst.cell.name} is not connected")
            for port, net in inst.nets.items():
                if port not in inst.cell.ports:
                    fail(f"instance {inst.name}: {inst.cell.name} has no port {port}")
                if net not in known:
                    fail(f"instance {inst.name}: port {port} is on unknown net {net}")
            if inst.orient not in ORIENTATIONS:
                fail(f"instance {inst.name}: orientation {inst.orient} is not one of {ORIENTATIONS}")
        for s in self.shapes:
            if s.layer not in tech.LAYERS:
                fail(f"a shape is on unknown layer {s.layer}")
            if s.net not in known:
                fail(f"a {s.layer} shape is on unknown net {s.net}")
            _check_grid(s.box, fail, f"{s.layer} shape of {s.net}")
        for v in self.vias:
            if v.net not in known:
                fail(f"a via {v.bottom}-{v.top} is on unknown net {v.net}")
            try:
                via_layers(v)
            except ValueError as e:
                fail(f"via {v.bottom}-{v.top} of {v.net} at {v.box.as_tuple()}: {e}")
        for r in self.rings:
            if r.kind not in ("p", "n"):
                fail(f"guard ring of {r.net}: kind {r.kind!r} is neither 'p' nor 'n'")
            if r.net not in known:
                fail(f"guard ring of {r.net}: unknown net")
            _check_grid(r.inner, fail, f"guard ring of {r.net}")
        devices = {d.name: d for d in self.devices}
        for row in self.rows:
            for n in list(row.devices) + list(row.end_dummies):
                if n not in devices:
                    fail(f"row {row.name} names device {n}, which the cell does not have")
            if len(row.end_dummies) != 2 or row.devices[0] != row.end_dummies[0] \
                    or row.devices[-1] != row.end_dummies[1]:
                fail(f"row {row.name}: its end dummies must be its first and last devices")
            for ms in row.matched:
                _check_matched(row, ms, devices, fail)
        in_sets = [u for row in self.rows for ms in row.matched for u in ms.units]
        for u in in_sets:
            if in_sets.count(u) > 1:
                fail(f"device {u} is in two matched sets")
        metal_nets = {s.net for s in self.shapes if s.layer in tech.METALS}
        metal_nets |= {r.net for r in self.rings}
        for p in self.ports if laid_out else ():
            if p not in metal_nets:
                fail(f"port {p} is on no metal shape")
        return self


def _check_matched(row, ms, devices, fail):
    """A matched set names two or more MOS devices of the cell, each once,
    all of one kind and PCell parameters; its mirrored units are among them."""
    where = f"row {row.name}: matched set {ms.name}"
    if not IDENTIFIER.match(ms.name or ""):
        fail(f"{where}: a set's name must be a plain identifier")
    if len(ms.units) < 2 or len(set(ms.units)) != len(ms.units):
        fail(f"{where}: a set names two or more units, each once; got {list(ms.units)}")
    for u in ms.units:
        if u not in devices:
            fail(f"{where} names device {u}, which the cell does not have")
        if devices[u].kind not in tech.MOS_MODELS:
            fail(f"{where}: {u} is a {devices[u].kind}, not a MOS unit")
    for u in ms.mirrored:
        if u not in ms.units:
            fail(f"{where}: mirrored unit {u} is not in the set")
    first = devices[ms.units[0]]
    for u in ms.units[1:]:
        d = devices[u]
        if d.kind != first.kind or d.params != first.params:
            fail(f"{where}: {u} ({d.kind} {d.params}) is not drawn alike with {first.name} "
                 f"({first.kind} {first.params})")


def _check_grid(box, fail, what):
    if any(v % tech.GRID_NM for v in box.as_tuple()):
        fail(f"{what} at {box.as_tuple()} is off the {tech.GRID_NM} nm grid")


def _check_device(d, known, fail):
    if d.kind not in tech.TERMINALS:
        fail(f"device {d.name}: kind {d.kind!r} is not one of {sorted(tech.TERMINALS)}")
    terms = tech.TERMINALS[d.kind]
    for t in terms:
        if t not in d.nets:
            fail(f"device {d.name}: terminal {t} is not connected")
    for t, net in d.nets.items():
        if t not in terms:
            fail(f"device {d.name}: {d.kind} has no terminal {t}")
        if net not in known:
            fail(f"device {d.name}: terminal {t} is on unknown net {net}")
    if d.orient not in ORIENTATIONS:
        fail(f"device {d.name}: orientation {d.orient} is not one of {ORIENTATIONS}")
    if d.x % tech.GRID_NM or d.y % tech.GRID_NM:
        fail(f"device {d.name}: position ({d.x}, {d.y}) is off the {tech.GRID_NM} nm grid")
    allowed = {"w", "l", "ng", "m"} if d.kind != "cmim" else {"w", "l", "m"}
    for k in d.params:
        if k not in allowed:
            fail(f"device {d.name}: parameter {k} is not one the library passes to the PCell")
    try:
        w = si_to_nm(d.params["w"])
        length = si_to_nm(d.params["l"])
    except KeyError as e:
        fail(f"device {d.name}: parameter {e.args[0]} is missing")
    except ValueError as e:
        fail(f"device {d.name}: {e}")
    m = str(d.params.get("m", "1"))
    if m != "1":
        fail(f"device {d.name}: m={m!r}: the library draws each device once (m=1); place more devices instead")
    if d.kind == "cmim":
        if min(w, length) < tech.MIM_SIDE_MIN_NM:
            fail(f"device {d.name}: a MIM side of {min(w, length)} nm is under MIM.a ({tech.MIM_SIDE_MIN_NM} nm)")
        if w * length < tech.MIM_AREA_MIN_NM2:
            fail(f"device {d.name}: a MIM area of {w * length} nm2 is under MIM.f ({tech.MIM_AREA_MIN_NM2} nm2)")
        return
    ng = str(d.params.get("ng", "1"))
    if not ng.isdigit() or int(ng) < 1:
        fail(f"device {d.name}: ng={ng!r} is not a whole number of at least 1")
    ng = int(ng)
    least = tech.MOS_HV_L_MIN_NM if d.kind == "nmosHV" else tech.MOS_L_MIN_NM
    if length < least:
        fail(f"device {d.name}: l of {length} nm is under the kit's least gate length for {d.kind} ({least} nm)")
    if w % ng:
        fail(f"device {d.name}: w of {w} nm does not split into {ng} equal fingers")
    finger = w // ng
    if finger < tech.MOS_FINGER_MIN_NM:
        fail(f"device {d.name}: a finger of {finger} nm is under the kit's least finger width ({tech.MOS_FINGER_MIN_NM} nm)")
    if finger < tech.MOS_FINGER_FINE_BELOW_NM and finger % tech.MOS_FINGER_STEP_NM:
        fail(f"device {d.name}: a finger of {finger} nm under {tech.MOS_FINGER_FINE_BELOW_NM} nm must be a multiple of "
             f"{tech.MOS_FINGER_STEP_NM} nm, or the PCell draws it without contacts")
    if finger % tech.GRID_NM or length % tech.GRID_NM:
        fail(f"device {d.name}: finger width and length must be on the {tech.GRID_NM} nm grid")


# via stacks

def _stack_layers(v):
    """The conducting layers of a via stack, bottom to top."""
    if v.bottom == "GatPoly":
        if v.top == "GatPoly":
            raise ValueError("a via must join two layers")
        rest = tech.STACK[tech.STACK.index("Metal1"):tech.STACK.index(v.top) + 1]
        return ["GatPoly"] + rest
    if v.bottom not in tech.STACK or v.top not in tech.STACK:
        raise ValueError("layers must be among " + ", ".join(["GatPoly"] + tech.STACK))
    lo, hi = tech.STACK.index(v.bottom), tech.STACK.index(v.top)
    if hi <= lo:
        raise ValueError("the top layer must lie above the bottom layer")
    return tech.STACK[lo:hi + 1]


def _cut_starts(lo, hi, size, space):
    if hi - lo < size:
        return []
    n = (hi - lo - size) // (size + space) + 1
    span = n * size + (n - 1) * space
    start = lo + ((hi - lo - span) // 2 // tech.GRID_NM) * tech.GRID_NM
    return [start + k * (size + space) for k in range(n)]


def cut_array(box, cut):
    """Cut boxes of one layer, as many as fit in box at the rule's space
    (the wider array space where the array is large), centred on the grid."""
    rule = tech.CUTS[cut]
    size = rule["size"]
    xs = _cut_starts(box.x1, box.x2, size, rule["space"])
    ys = _cut_starts(box.y1, box.y2, size, rule["space"])
    if not xs or not ys:
        raise ValueError(f"no {cut} of {size} nm fits in {box.width} x {box.height} nm")
    if len(xs) >= rule["array_min"] and len(ys) >= rule["array_min"]:
        # a large array keeps the wider space of its rule (Cnt.b1, V1.b1 ...)
        xs = _cut_starts(box.x1, box.x2, size, rule["array_space"])
        ys = _cut_starts(box.y1, box.y2, size, rule["array_space"])
    return [Box(x, y, x + size, y + size) for x in xs for y in ys]


def via_layers(v):
    """(layer, boxes) to draw for a via stack. The cuts fill v.box; each
    conducting layer covers the cuts with its enclosure, the endcap on the
    axis v.ends gives for it ('x' by default), the side value on the other."""
    layers = _stack_layers(v)
    cuts = {}
    for lower, upper in zip(layers, layers[1:]):
        cut = tech.CUT_ABOVE[lower]
        cuts[(lower, upper)] = (cut, cut_array(v.box, cut))
    out = []
    for i, layer in enumerate(layers):
        grown = None
        for pair in ((layers[i - 1], layer) if i else None, (layer, layers[i + 1]) if i + 1 < len(layers) else None):
            if pair is None:
                continue
            cut, boxes = cuts[pair]
            side, endcap = tech.ENCLOSURE[(layer, cut)]
            ext = bounding(boxes)
            axis = v.ends.get(layer, "x")
            if axis not in ("x", "y"):
                raise ValueError(f"the endcap axis of {layer} must be 'x' or 'y'")
            b = ext.grown(endcap, side) if axis == "x" else ext.grown(side, endcap)
            grown = b if grown is None else grown.union(b)
        w = tech.WIDTH.get(layer, 0)
        if min(grown.width, grown.height) < w:
            grown = grown.grown(max(0, (w - grown.width + 1) // 2), max(0, (w - grown.height + 1) // 2))
        out.append((layer, [grown]))
    for cut, boxes in cuts.values():
        out.append((cut, boxes))
    return out


# placement

def place_box(box, orient, x, y):
    """A box of a child's frame as it lies in the parent after orient, then (x, y).
    MX mirrors about the x axis (y -> -y), MY about the y axis (x -> -x)."""
    pts = [(box.x1, box.y1), (box.x2, box.y2)]
    turn = {
        "R0": lambda a, b: (a, b), "R90": lambda a, b: (-b, a),
        "R180": lambda a, b: (-a, -b), "R270": lambda a, b: (b, -a),
        "MX": lambda a, b: (a, -b), "MY": lambda a, b: (-a, b),
    }[orient]
    (ax, ay), (bx, by) = (turn(*p) for p in pts)
    return Box(min(ax, bx) + x, min(ay, by) + y, max(ax, bx) + x, max(ay, by) + y)
