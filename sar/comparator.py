"""The comparator of the SAR core: a static preamplifier that blocks kickback
and drives a dynamic latch (the switchback paper, section III B), built from
the library's cells and ringed device rows. docs/comparator.md gives the
design and its hand calculations.

Preamplifier: a PMOS input pair (common centroid, 40u/0.25u a side) with a
current-source tail mirrored 1:8 from the ibias port, into triode NMOS loads
(1u/1.9u, gates on VDD). A PMOS pair because the input common mode runs from
about 0.3 V to 0.6 V; a current-source tail so that the pair's current, and
with it the gain and the offset, do not move with the common mode.

Latch: a StrongARM with a PMOS input pair on the preamplifier's outputs
(their common mode sits near 0.2 V), clocked by clkb: while clk is low the
NMOS resets hold p, q, la and lb at VSS; when clk rises, the tail charges p
and q through the input pair, the cross-coupled PMOS pass the charge to la
and lb, and the cross-coupled NMOS regenerate. The latch input devices MA1 and
MB1 are single PCell instances of two fingers, so that a finger less changes
ng and keeps the list of device instances (fault latch_finger).

Outputs: inverters give outp (from lb) and outn (from la), both high in
reset; valid = NAND(outp, outn) rises when either falls.

Every MOS sits in a guard ring of its type; every row has a tied-off dummy at
both ends. The cells are stacked in one column and joined by a channel of
Metal3 trunks (ouray_tiles.channel).
"""

from ouray_tiles.channel import stack_and_route
from ouray_tiles.mos_row import Unit, ringed_row
from ouray_tiles.record import Cell, MatchedSet

PORTS = ["inp", "inn", "clk", "outp", "outn", "valid", "ibias", "VDD", "VSS"]

# the cells' stacking gap: NW.f (NWell to a p+ tie) with room to spare
GAP_NM = 1000


def _ringed(name, kind, finger_nm, l, units, gate_nets, sd_nets, rail, ports, internal=(), matched=None):
    """One row of units in its guard ring, as a cell whose port nets are pinned on their tracks."""
    from ouray_tiles.draw import mos_access
    cell = Cell(name, ports=list(ports))
    cell.add_net(*internal)
    row, _ = ringed_row(cell, mos_access, kind, finger_nm, l, units, gate_nets, sd_nets, rail,
                        row_name="row", matched=matched)
    for net, box in list(row.gate_tracks.items()) + list(row.sd_tracks.items()):
        if net in ports:
            cell.pin("Metal2", box, net)
    return cell


def cross_pmos(name, source, drain, gate):
    """One PMOS of the latch's cross-coupled pair: two fingers of 1u/0.13u,
    drain in the middle, between dummies on its source."""
    units = [Unit("MDL", 1, [source, source], source, dummy=True),
             Unit("MX", 2, [source, drain, source], gate),
             Unit("MDR", 1, [source, source], source, dummy=True)]
    return _ringed(name, "pmos", 1000, "0.13u", units, [gate], [drain, source], "VDD",
                   [source, drain, gate, "VDD"])


def logic_nmos(name="cmp_logic_n"):
    """The NMOS of the clock inverter, the output inverters, the latch resets
    and valid's NAND, in one row on VSS (fingers 0.5u/0.13u)."""
    units = [Unit("MDL", 1, ["VSS", "VSS"], "VSS", dummy=True),
             Unit("MCN", 2, ["VSS", "clkb", "VSS"], "clk"),
             Unit("MIA", 2, ["VSS", "outp", "VSS"], "lb"),
             Unit("MIB", 2, ["VSS", "outn", "VSS"], "la"),
             Unit("MRP", 2, ["VSS", "p", "VSS"], "clkb"),
             Unit("MRQ", 2, ["VSS", "q", "VSS"], "clkb"),
             Unit("MRA", 2, ["VSS", "la", "VSS"], "clkb"),
             Unit("MRB", 2, ["VSS", "lb", "VSS"], "clkb"),
             Unit("MNB", 1, ["VSS", "xv"], "outn"),
             Unit("MNA", 1, ["xv", "valid"], "outp"),
             Unit("MDR", 1, ["valid", "valid"], "valid", dummy=True)]
    sets = [MatchedSet("inverters", ("MIA", "MIB")), MatchedSet("resets", ("MRP", "MRQ", "MRA", "MRB")),
            MatchedSet("ends", ("MDL", "MDR"), ("MDR",))]
    return _ringed(name, "nmos", 500, "0.13u", units, ["clk", "lb", "la", "clkb", "outn", "outp"],
                   ["VSS", "clkb", "outp", "outn", "p", "q", "la", "lb", "xv", "valid"], "VSS",
                   ["clk", "clkb", "la", "lb", "p", "q", "outp", "outn", "valid", "VSS"], internal=["xv"],
                   matched=sets)


def logic_pmos(name="cmp_logic_p"):
    """The PMOS of the clock inverter, the output inverters, valid's NAND and
    the latch's tail, in one row on VDD (fingers 1u/0.13u)."""
    units = [Unit("MDL", 1, ["VDD", "VDD"], "VDD", dummy=True),
             Unit("MCP", 2, ["VDD", "clkb", "VDD"], "clk"),
             Unit("MPA", 2, ["VDD", "outp", "VDD"], "lb"),
             Unit("MPB", 2, ["VDD", "outn", "VDD"], "la"),
             Unit("MVA", 2, ["VDD", "valid", "VDD"], "outp"),
             Unit("MVB", 2, ["VDD", "valid", "VDD"], "outn"),
             Unit("MT", 2, ["VDD", "ta", "VDD"], "clkb"),
             Unit("MDR", 1, ["VDD", "VDD"], "VDD", dummy=True)]
    sets = [MatchedSet("inverters", ("MPA", "MPB")), MatchedSet("nand", ("MVA", "MVB")),
            MatchedSet("ends", ("MDL", "MDR"), ("MDR",))]
    return _ringed(name, "pmos", 1000, "0.13u", units, ["clk", "lb", "la", "outp", "outn", "clkb"],
                   ["VDD", "clkb", "outp", "outn", "valid", "ta"], "VDD",
                   ["clk", "clkb", "la", "lb", "outp", "outn", "valid", "ta", "VDD"], matched=sets)


def parts():
    """The comparator's cells, bottom to top, each with its ports' nets."""
    from ouray_tiles.cells.current_mirror import current_mirror
    from ouray_tiles.cells.diffpair_common_centroid import diffpair_common_centroid
    from ouray_tiles.cells.diffpair_interdigitated import diffpair_interdigitated
    return [
        ("LN", logic_nmos(), {n: n for n in ["clk", "clkb", "la", "lb", "p", "q", "outp", "outn", "valid", "VSS"]}),
        ("CN", diffpair_interdigitated("cmp_cross_n", "nmos", w="1u", l="0.13u", fingers=2),
         {"d1": "la", "g1": "lb", "d2": "lb", "g2": "la", "s": "VSS", "VSS": "VSS"}),
        ("LD", diffpair_interdigitated("cmp_pre_load", "nmos", w="1u", l="1.9u", fingers=2),
         {"d1": "on", "g1": "VDD", "d2": "op", "g2": "VDD", "s": "VSS", "VSS": "VSS"}),
        ("PA", cross_pmos("cmp_cross_pa", "p", "la", "lb"), {"p": "p", "la": "la", "lb": "lb", "VDD": "VDD"}),
        ("PB", cross_pmos("cmp_cross_pb", "q", "lb", "la"), {"q": "q", "lb": "lb", "la": "la", "VDD": "VDD"}),
        ("LI", diffpair_interdigitated("cmp_latch_pair", "pmos", w="5.6u", l="0.5u", fingers=2),
         {"d1": "p", "g1": "on", "d2": "q", "g2": "op", "s": "ta", "VDD": "VDD"}),
        ("LP", logic_pmos(), {n: n for n in ["clk", "clkb", "la", "lb", "outp", "outn", "valid", "ta", "VDD"]}),
        ("IN", diffpair_common_centroid("cmp_pre_pair", "pmos", w="40u", l="0.25u", units=4),
         {"d1": "on", "g1": "inp", "d2": "op", "g2": "inn", "s": "t0", "VDD": "VDD"}),
        ("BI", current_mirror("cmp_bias", "pmos", w="10u", l="0.5u", ratios=(1, 8)),
         {"ref": "ibias", "out1": "t0", "VDD": "VDD"}),
    ]


def comparator(name="comparator"):
    from ouray_tiles.draw import cell_bbox_nm
    column = stack_and_route(name, PORTS, parts(), GAP_NM, cell_bbox_nm)
    return column.cell


EXAMPLES = {"comparator": comparator}
