"""The sampling switches of the SAR core (architecture: "sar/switches.py:
the sampling switches"): the bootstrapped sampling switch, its devices
(BOOT_DEVICES) and its drawn cell boot_switch. doc/sar_core.md gives its
design and the role of each device.

boot_switch: the devices of BOOT_DEVICES in six rows, in five guard-ringed
cells stacked in one column and joined by Metal3 trunks
(ouray_tiles.channel): the nets that the rings bring out (VSS, ct, VDD) in a
channel on the right, the others on trunks over the column. The boost
capacitor CB (the kit's cmim, top plate ct, bottom plate cb) lies over the
lower rows and the channel: nothing but cb is drawn on Metal4 and Metal5 under
its plate. The bottom plate (Metal5) drops onto the cb trunk by a Via4 and a
Via3 under it; the top plate's TopMetal1 runs out past the plate's Metal5 to
a TopVia1 on a Metal5 pad of ct, M5.e beside the plate, which drops onto the
ct trunk.

Rows, bottom to top (l = 0.13 um unless said): the switch MSW beside the
holding NMOS M8 and M1 in one p+ ring on VSS; M6, M5 and M6B in a p+ ring on
VSS; the thick-oxide M7 (nmosHV, l = 0.45 um) in a p+ ring of its own, TGO.b
clear of its ThickGateOx; the PMOS M3 and M4 (bulk on ct) in an n+ ring on ct
in their own NWell; M9 and M2 in an n+ ring on VDD. Every row has a tied-off
dummy at both ends. doc/cells.md gives its footprint.
"""

from ouray_tiles import tech
from ouray_tiles.channel import stack_and_route
from ouray_tiles.mos_row import Unit
from ouray_tiles.record import Box, Cell, Device, GuardRing, MatchedSet, RecordError

# The bootstrapped sampling switch (one a side): an NMOS of BOOT_SWITCH_W whose
# gate, while sampling, is the boost capacitor's top plate with its bottom
# plate on the input, so that its gate-source voltage is about VDD whatever
# the input. Its channel charge then hardly follows the input, and the
# charge it leaves on the plate when it opens is nearly the same for every
# input (finding Q1; doc/sar_core.md gives the attempts and figures).
BOOT_SWITCH_W = "0.5u"
# one 1 um NMOS finger with its gate a full supply above its source, both
# sides at 0.6 V, ss at -40 C (tests/cases/boot_ron.sp)
BOOT_RON_OHM_UM = 810.4
BOOT_CAP_SIDE = "11.5u"          # about 200 fF: about 40 times the switch's gate
BOOT_DEVICES = [
    # name, kind, d, g, s, b, w, l
    ("MSW", "nmos", "b", "g", "a", "VSS", BOOT_SWITCH_W, "0.13u"),     # the switch
    ("M1", "nmos", "cb", "clkb", "VSS", "VSS", "1u", "0.13u"),        # boost cap bottom to VSS, holding
    ("M3", "pmos", "ct", "g", "VDD", "ct", "1u", "0.13u"),            # boost cap top to VDD, holding
    ("M4", "pmos", "g", "n1", "ct", "ct", "2u", "0.13u"),             # boost cap top onto the gate, sampling
    ("M5", "nmos", "a", "g", "cb", "VSS", "2u", "0.13u"),             # boost cap bottom onto the input, sampling
    ("M6", "nmos", "n1", "g", "cb", "VSS", "0.5u", "0.13u"),          # M4's gate follows the input
    ("M6B", "nmos", "n1", "clk", "cb", "VSS", "0.5u", "0.13u"),       # and starts the boost
    ("M2", "pmos", "n1", "clk", "VDD", "VDD", "0.5u", "0.13u"),       # M4 off, holding
    ("M7", "nmosHV", "g", "VDD", "m", "VSS", "2u", "0.45u"),          # keeps the boosted gate off M8
    ("M8", "nmos", "m", "clkb", "VSS", "VSS", "2u", "0.13u"),         # the gate to VSS, holding
    ("M9", "pmos", "m", "clkb", "VDD", "VDD", "1u", "0.13u"),         # M8's drain at VDD, sampling
]

PORTS = ["a", "b", "clk", "clkb", "VDD", "VSS"]
INTERNAL = ["g", "ct", "cb", "n1", "m"]

# the rows' stacking gap: NW.b between the two NWells (ct and VDD); NW.f
# (NWell to a p+ tie), pSD.d and Act.b are less
GAP_NM = tech.SPACE["NWell"]


def _row_spec(kind, finger_nm, l, units, gate_nets, sd_nets, bulk, swapped=()):
    return {"kind": kind, "finger_nm": finger_nm, "l": l, "units": units, "gate_nets": gate_nets,
            "sd_nets": sd_nets, "bulk": bulk, "swapped": swapped}


def _ringed(name, *specs):
    """Rows of units side by side (left to right, their diffusions' tops at
    y = 0) in one guard ring of their bulk, as a cell whose nets are all
    ports, pinned on their tracks. Each row's two ends are dummies; a unit
    named in a row's swapped has its drain on its outer strips: a MOS is the
    same either way round, and the record names its terminals as
    BOOT_DEVICES does."""
    from ouray_tiles.draw import mos_access
    from ouray_tiles.mos_row import draw_row, ring_inner
    nets = []
    for sp in specs:
        for n in list(sp["gate_nets"]) + list(sp["sd_nets"]) + [sp["bulk"]]:
            if n not in nets:
                nets.append(n)
    bulks = {sp["bulk"] for sp in specs}
    kinds = {"p" if sp["kind"] != "pmos" else "n" for sp in specs}
    if len(bulks) != 1 or len(kinds) != 1:
        raise RecordError(f"cell {name}: rows in one ring need one bulk net and one ring type")
    cell = Cell(name, ports=nets)
    inner = None
    for k, sp in enumerate(specs):
        args = (mos_access, sp["kind"], sp["finger_nm"], sp["l"], sp["units"], sp["gate_nets"], sp["sd_nets"],
                sp["bulk"])
        probe = draw_row(Cell("trial", ports=[]), *args)
        # each row's least ring box starts where the previous one's ends
        x1 = 0 if inner is None else inner.x2
        units = sp["units"]
        dummies = (units[0].name, units[-1].name)
        row = draw_row(cell, *args, x0=x1 + probe.activ.x1 - ring_inner(probe, sp["kind"]).x1,
                       row_name=f"row{k}", matched=[MatchedSet("ends", dummies, (dummies[1],))])
        box = ring_inner(row, sp["kind"])
        inner = box if inner is None else inner.union(box)
        for net, track in list(row.gate_tracks.items()) + list(row.sd_tracks.items()):
            cell.pin("Metal2", track, net)
    cell.rings.append(GuardRing(kinds.pop(), inner, bulks.pop()))
    swapped = {u for sp in specs for u in sp["swapped"]}
    for d in cell.devices:
        if d.name in swapped:
            d.nets["d"], d.nets["s"] = d.nets["s"], d.nets["d"]
    return cell


def _dummy(name, net):
    return Unit(name, 1, [net, net], net, dummy=True)


def rows():
    """The row cells, bottom to top, each with its ports' nets (all named as here)."""
    return [
        # the switch (left), and the gate (M8) and the bottom plate (M1) to
        # VSS, holding (right), in one p+ ring
        _ringed("boot_n_hold",
                _row_spec("nmos", 250, "0.13u",
                          [_dummy("MDSL", "a"), Unit("MSW", 2, ["a", "b", "a"], "g"), _dummy("MDSR", "a")],
                          ["g"], ["a", "b"], "VSS"),
                _row_spec("nmos", 500, "0.13u",
                          [_dummy("MDL", "VSS"), Unit("M8", 4, ["VSS", "m", "VSS", "m", "VSS"], "clkb"),
                           Unit("M1", 2, ["VSS", "cb", "VSS"], "clkb"), _dummy("MDR", "VSS")],
                          ["clkb"], ["VSS", "m", "cb"], "VSS")),
        # the bottom plate onto the input (M5) and M4's gate onto the bottom plate (M6, M6B)
        _ringed("boot_n_boost",
                _row_spec("nmos", 250, "0.13u",
                          [_dummy("MDL", "cb"), Unit("M6", 2, ["cb", "n1", "cb"], "g"),
                           Unit("M5", 8, ["cb", "a"] * 4 + ["cb"], "g"),
                           Unit("M6B", 2, ["cb", "n1", "cb"], "clk"), _dummy("MDR", "cb")],
                          ["g", "clk"], ["cb", "n1", "a"], "VSS")),
        # the thick-oxide M7 between the gate and M8's drain, its gate on VDD
        _ringed("boot_n_hv",
                _row_spec("nmosHV", 1000, "0.45u",
                          [_dummy("MDL", "m"), Unit("M7", 2, ["m", "g", "m"], "VDD"), _dummy("MDR", "m")],
                          ["VDD"], ["m", "g"], "VSS")),
        # the boost capacitor's top plate to VDD (M3, its drain on the outer
        # strips) and onto the gate (M4), bulk on ct
        _ringed("boot_p_top",
                _row_spec("pmos", 500, "0.13u",
                          [_dummy("MDL", "ct"), Unit("M3", 2, ["ct", "VDD", "ct"], "g"),
                           Unit("M4", 4, ["ct", "g", "ct", "g", "ct"], "n1"), _dummy("MDR", "ct")],
                          ["g", "n1"], ["ct", "g", "VDD"], "ct", swapped=("M3",))),
        # M8's drain at VDD (M9) and M4 off (M2), sampling
        _ringed("boot_p_vdd",
                _row_spec("pmos", 250, "0.13u",
                          [_dummy("MDL", "VDD"), Unit("M9", 4, ["VDD", "m", "VDD", "m", "VDD"], "clkb"),
                           Unit("M2", 2, ["VDD", "n1", "VDD"], "clk"), _dummy("MDR", "VDD")],
                          ["clkb", "clk"], ["VDD", "m", "n1"], "VDD")),
    ]


# the top plate's way down beside the bottom plate: a TopVia1 on a Metal5
# pad of ct, M5.e (beside a plate wider than 0.39 um) from the plate's Metal5
TV1 = tech.CUTS["TopVia1"]["size"]                           # TV1.a
TV1_M5_ENC = tech.ENCLOSURE[("Metal5", "TopVia1")][0]        # TV1.c
TV1_TM1_ENC = tech.ENCLOSURE[("TopMetal1", "TopVia1")][0]    # TV1.d
M5_SPACE_WIDE = 240                                          # M5.e
TM1_WIDTH = tech.WIDTH["TopMetal1"]                          # TM1.a
VIA = tech.CUTS["Via4"]["size"]                              # V3.a, V4.a
M4_PAD = 400                                                 # Metal4 pad of a via stack: M4.d's area
# The nets that the rings bring out run in the channel, left to right (ct
# in the middle, under the top plate's TopVia1); the others on trunks over
# the column, at these x (nm; the rows' left edges are at x = 0), under the
# boost capacitor, whose bottom plate drops onto the cb trunk.
TRUNK_ORDER = ["VSS", "ct", "VDD"]
# (the switch's nets left of the holding row's in their shared ring, whose
# pins reach them without crossing the other row)
OVER_NM = {"b": 1050, "a": 1610, "g": 2170, "n1": 2730, "clk": 3290, "m": 4620, "clkb": 5180, "cb": 6440}


def _centred(cx, cy, size):
    h = size // 2 // tech.GRID_NM * tech.GRID_NM
    return Box(cx - h, cy - h, cx - h + size, cy - h + size)


def _plate_via(cell, cx, cy, net):
    """A Via3 and a Via4 at (cx, cy), from a Metal3 trunk (endcap along it)
    to Metal5, on a Metal4 pad of M4.d's area."""
    cut = _centred(cx, cy, VIA)
    cell.via("Metal3", "Metal5", cut, net, Metal3="y", Metal4="y", Metal5="y")
    cell.shape("Metal4", _centred(cx, cy, M4_PAD), net)


def boot_switch(name="boot_switch"):
    """The bootstrapped sampling switch as a drawn cell (ports a the input,
    b the top plate's side, clk high while sampling, clkb its complement,
    VDD, VSS; inner nets g, ct, cb, n1, m): the rows of rows() stacked and
    joined by a channel, and the boost capacitor CB over them."""
    from ouray_tiles.cells.cap_array import unit_geometry
    from ouray_tiles.draw import cell_bbox_nm
    parts = [(f"R{k}", rec, {p: p for p in rec.ports}) for k, rec in enumerate(rows())]
    col = stack_and_route(name, PORTS, parts, GAP_NM, cell_bbox_nm, over=OVER_NM, right=TRUNK_ORDER)
    cell = col.cell
    cell.add_net(*INTERNAL)
    geom = unit_geometry(BOOT_CAP_SIDE)
    m5, pad = geom["metal5"], geom["tm1"]
    ct, cb = col.trunks["ct"][0], col.trunks["cb"][0]
    # the MIM: its Metal5 from the column's bottom edge, its right edge M5.e
    # short of the ct pad over the ct trunk
    island = _centred(ct.cx, 0, TV1 + 2 * TV1_M5_ENC)
    g = tech.GRID_NM
    x0 = (island.x1 - M5_SPACE_WIDE - m5.x2) // g * g
    y0 = -((-(col.column_box.y1 - m5.y1)) // g) * g
    cell.devices.append(Device("CB", "cmim", {"w": BOOT_CAP_SIDE, "l": BOOT_CAP_SIDE},
                               {"top": "ct", "bottom": "cb"}, x=x0, y=y0))
    # top plate: TopMetal1 from the MIM's pad out to a TopVia1 on the ct pad
    # (Metal5) beside the plate, near the plate's top; down to the ct trunk
    iy = y0 + pad.y2 - TM1_WIDTH // 2 // g * g
    tv1 = _centred(ct.cx, iy, TV1)
    island = _centred(ct.cx, iy, TV1 + 2 * TV1_M5_ENC)
    cell.shape("TopVia1", tv1, "ct")
    cell.shape("Metal5", island, "ct")
    cell.shape("TopMetal1", Box(x0 + pad.x2 - TM1_WIDTH, iy - TM1_WIDTH // 2 // g * g,
                                tv1.x2 + TV1_TM1_ENC, iy - TM1_WIDTH // 2 // g * g + TM1_WIDTH), "ct")
    _plate_via(cell, ct.cx, iy, "ct")
    # the ct trunk lengthened to the via where it ends short of it
    cell.shape("Metal3", Box(ct.x1, min(ct.y1, iy - M4_PAD // 2), ct.x2, max(ct.y2, iy + M4_PAD // 2)), "ct")
    # bottom plate: a Via3 and Via4 from the cb trunk up to the plate, at the
    # trunk's top end (within the plate's Metal5)
    plate = Box(x0 + m5.x1, y0 + m5.y1, x0 + m5.x2, y0 + m5.y2)
    if not (plate.x1 + M4_PAD <= cb.cx <= plate.x2 - M4_PAD):
        raise RecordError(f"cell {name}: the cb trunk does not lie under the boost capacitor's plate")
    by = min(cb.y2 - M4_PAD // 2, plate.y2 - M4_PAD) // g * g
    by = max(by, plate.y1 + M4_PAD)
    _plate_via(cell, cb.cx, by, "cb")
    cell.shape("Metal3", Box(cb.x1, min(cb.y1, by - M4_PAD // 2), cb.x2, max(cb.y2, by + M4_PAD // 2)), "cb")
    return cell


EXAMPLES = {"boot_switch": boot_switch}
