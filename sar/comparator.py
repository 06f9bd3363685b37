"""The comparator of the SAR core: a static preamplifier that blocks kickback
and drives a dynamic latch (the switchback paper, section III B), built from
the library's cells and ringed device rows. doc/comparator.md gives the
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
both ends. The cells are stacked in one column, centred, and joined by a
channel of Metal3 trunks (ouray_tiles.channel); the latch's own nodes (p, q,
la, lb, ta) run on trunks over the latch's rows instead, mirror-symmetric, so
that they carry a few fF of wiring and the same on both sides.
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


def latch_nmos(name="cmp_latch_n"):
    """The latch's NMOS, mirror-symmetric about the row's centre (side A left,
    B right; fingers 0.5u/0.13u): from the outside in, half of the clock
    inverter's NMOS, the output inverter (outn from la, outp from lb), the
    resets of p and la (q and lb) on clkb, and the cross-coupled pair at the
    centre."""
    units = [Unit("MDL", 1, ["VSS", "VSS"], "VSS", dummy=True),
             Unit("MCNA", 2, ["VSS", "clkb", "VSS"], "clk"),
             Unit("MIB", 2, ["VSS", "outn", "VSS"], "la"),
             Unit("MRP", 2, ["VSS", "p", "VSS"], "clkb"),
             Unit("MRA", 2, ["VSS", "la", "VSS"], "clkb"),
             Unit("MXA", 4, ["VSS", "la", "VSS", "la", "VSS"], "lb"),
             Unit("MXB", 4, ["VSS", "lb", "VSS", "lb", "VSS"], "la"),
             Unit("MRB", 2, ["VSS", "lb", "VSS"], "clkb"),
             Unit("MRQ", 2, ["VSS", "q", "VSS"], "clkb"),
             Unit("MIA", 2, ["VSS", "outp", "VSS"], "lb"),
             Unit("MCNB", 2, ["VSS", "clkb", "VSS"], "clk"),
             Unit("MDR", 1, ["VSS", "VSS"], "VSS", dummy=True)]
    sets = [MatchedSet("clock", ("MCNA", "MCNB"), ("MCNB",)),
            MatchedSet("inverters", ("MIB", "MIA"), ("MIA",)),
            MatchedSet("resets", ("MRP", "MRA", "MRB", "MRQ"), ("MRB", "MRQ")),
            MatchedSet("cross", ("MXA", "MXB"), ("MXB",)),
            MatchedSet("ends", ("MDL", "MDR"), ("MDR",))]
    return _ringed(name, "nmos", 500, "0.13u", units, ["la", "clkb", "lb", "clk"],
                   ["VSS", "outn", "p", "la", "lb", "q", "outp", "clkb"], "VSS",
                   ["la", "lb", "p", "q", "clk", "clkb", "outp", "outn", "VSS"], matched=sets)


def latch_pmos(name="cmp_latch_p"):
    """The latch's tail (two fingers on ta, at the centre), the output
    inverters' PMOS and the halves of the clock inverter's PMOS at the ends,
    mirror-symmetric (fingers 1u/0.13u)."""
    units = [Unit("MDL", 1, ["VDD", "VDD"], "VDD", dummy=True),
             Unit("MCPA", 2, ["VDD", "clkb", "VDD"], "clk"),
             Unit("MPIB", 2, ["VDD", "outn", "VDD"], "la"),
             Unit("MT", 2, ["VDD", "ta", "VDD"], "clkb"),
             Unit("MPIA", 2, ["VDD", "outp", "VDD"], "lb"),
             Unit("MCPB", 2, ["VDD", "clkb", "VDD"], "clk"),
             Unit("MDR", 1, ["VDD", "VDD"], "VDD", dummy=True)]
    sets = [MatchedSet("clock", ("MCPA", "MCPB"), ("MCPB",)),
            MatchedSet("inverters", ("MPIB", "MPIA"), ("MPIA",)),
            MatchedSet("ends", ("MDL", "MDR"), ("MDR",))]
    return _ringed(name, "pmos", 1000, "0.13u", units, ["la", "clkb", "lb", "clk"],
                   ["VDD", "outn", "ta", "outp", "clkb"], "VDD",
                   ["la", "lb", "clk", "clkb", "ta", "outp", "outn", "VDD"], matched=sets)


def logic_nmos(name="cmp_nand_n"):
    """valid's NAND, NMOS: two devices in series through xv (two fingers of
    0.5u/0.13u each, xv on their outer strips), between dummies on xv."""
    units = [Unit("MDL", 1, ["xv", "xv"], "xv", dummy=True),
             Unit("MNA", 2, ["xv", "valid", "xv"], "outp"),
             Unit("MNB", 2, ["xv", "VSS", "xv"], "outn"),
             Unit("MDR", 1, ["xv", "xv"], "xv", dummy=True)]
    return _ringed(name, "nmos", 500, "0.13u", units, ["outp", "outn"], ["xv", "valid", "VSS"],
                   "VSS", ["outp", "outn", "valid", "VSS"], internal=["xv"],
                   matched=[MatchedSet("ends", ("MDL", "MDR"), ("MDR",))])


def logic_pmos(name="cmp_nand_p"):
    """valid's NAND, PMOS: two devices in parallel from VDD (fingers 1u/0.13u)."""
    units = [Unit("MDL", 1, ["VDD", "VDD"], "VDD", dummy=True),
             Unit("MVA", 2, ["VDD", "valid", "VDD"], "outp"),
             Unit("MVB", 2, ["VDD", "valid", "VDD"], "outn"),
             Unit("MDR", 1, ["VDD", "VDD"], "VDD", dummy=True)]
    sets = [MatchedSet("nand", ("MVA", "MVB")), MatchedSet("ends", ("MDL", "MDR"), ("MDR",))]
    return _ringed(name, "pmos", 1000, "0.13u", units, ["outp", "outn"], ["VDD", "valid"], "VDD",
                   ["outp", "outn", "valid", "VDD"], matched=sets)


def _same(*nets):
    return {n: n for n in nets}


def parts():
    """The comparator's cells, bottom to top, each with its ports' nets: the
    preamplifier (bias mirror, input pair, loads), the latch (NMOS row, the two
    cross-coupled PMOS, the input pair, the tail and inverter PMOS), then the
    clock inverter and valid's NAND."""
    from ouray_tiles.cells.current_mirror import current_mirror
    from ouray_tiles.cells.diffpair_common_centroid import diffpair_common_centroid
    from ouray_tiles.cells.diffpair_interdigitated import diffpair_interdigitated
    return [
        ("BI", current_mirror("cmp_bias", "pmos", w="10u", l="0.5u", ratios=(1, 8)),
         {"ref": "ibias", "out1": "t0", "VDD": "VDD"}),
        ("IN", diffpair_common_centroid("cmp_pre_pair", "pmos", w="40u", l="0.25u", units=4),
         {"d1": "on", "g1": "inp", "d2": "op", "g2": "inn", "s": "t0", "VDD": "VDD"}),
        ("LD", diffpair_interdigitated("cmp_pre_load", "nmos", w="1u", l="1.9u", fingers=2),
         {"d1": "on", "g1": "VDD", "d2": "op", "g2": "VDD", "s": "VSS", "VSS": "VSS"}),
        ("LN", latch_nmos(), _same("la", "lb", "p", "q", "clk", "clkb", "outp", "outn", "VSS")),
        ("PA", cross_pmos("cmp_cross_pa", "p", "la", "lb"), _same("p", "la", "lb", "VDD")),
        ("PB", cross_pmos("cmp_cross_pb", "q", "lb", "la"), _same("q", "lb", "la", "VDD")),
        ("LI", diffpair_interdigitated("cmp_latch_pair", "pmos", w="5.6u", l="0.5u", fingers=2),
         {"d1": "p", "g1": "on", "d2": "q", "g2": "op", "s": "ta", "VDD": "VDD"}),
        ("LP", latch_pmos(), _same("la", "lb", "clk", "clkb", "ta", "outp", "outn", "VDD")),
        ("GN", logic_nmos(), _same("outp", "outn", "valid", "VSS")),
        ("GP", logic_pmos(), _same("outp", "outn", "valid", "VDD")),
    ]


# The latch's own nodes, its clkb, the preamplifier's outputs and the
# comparator's outputs run over the column, mirror-symmetric about its centre
# line (x = 0): p and q, la and lb, on and op, outn and outp carry equal wiring
# and cross the same wires. clkb has a trunk on each side, so that its pins at
# the centre reach out on both sides alike.
OVER_NM = {"ta": 0, "p": -560, "q": 560, "la": -1120, "lb": 1120, "on": -1680, "op": 1680,
           "outn": -2240, "outp": 2240, "clkb": (-2800, 2800)}


def comparator(name="comparator"):
    from ouray_tiles.draw import cell_bbox_nm
    column = stack_and_route(name, PORTS, parts(), GAP_NM, cell_bbox_nm, over=OVER_NM, align="centre")
    return column.cell


EXAMPLES = {"comparator": comparator}
