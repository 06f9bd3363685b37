"""The analog core of the SAR ADC (architecture sections 3.1, 3.3 and 4.4):
both sides of the 10-bit CDAC with their drivers, the two bootstrapped
sampling switches, the comparator's input switches and clamps, and the
comparator, as one record with its layout (cell sar_core). doc/sar_core.md
gives its ports, floorplan and figures.

Top-plate sampling: while sample is high (sample_b low) the switch of each
side joins its input (vip, vin) to its top plate (xp, xn). The comparator
sees the plates through its input switches (nodes gp, gn): while hold is
high (hold_b low) they are open and the clamps hold gp and gn at VSS, so
that the comparator's input pair is in one state, whatever the input, when
the sampling switches open (finding Q1); hold falls after sample, and the
charge on the plates is then shared with the comparator's inputs, a charge
that does not depend on the input.

The sampling switch is the cell boot_switch (sar/switches.py). The
comparator's input switch (cell sample_switch) is cmos_switch with 6 um of
NMOS and 6 um of PMOS in 3 fingers of 2 um each, l = 0.13 um
(doc/sar_core.md: the sizing of both and the bench `sampling`).
"""

from ouray_tiles import tech
from ouray_tiles.cells.cmos_switch import cmos_switch
from ouray_tiles.record import Box, Instance, RecordError, place_box
from sar.cdac import _pin_box, cdac_side
from sar.comparator import comparator
from sar.switches import BOOT_RON_OHM_UM, BOOT_SWITCH_W, boot_switch  # noqa: F401 (the core's figures use them)

N_BITS = 10
DRIVER_INPUTS = [f"d{s}{k}" for s in "pn" for k in range(1, N_BITS)]
PORTS = ["vip", "vin", "sample", "sample_b", "hold", "hold_b", "clkc"] + DRIVER_INPUTS + \
    ["outp", "outn", "valid", "ibias", "vrefp", "vrefn", "VDD", "VSS"]

SWITCH_W = "6u"
CLAMP_W = "1u"
SWITCH_FINGERS = 3
# one 1 um NMOS finger beside one 1 um PMOS finger, both sides at 0.6 V, ss
# at -40 C (tests/cases/switch_ron.sp): the transmission gate's weakest point
SWITCH_RON_OHM_UM = 31070.0


def sample_switch(name="sample_switch"):
    """A transmission gate of SWITCH_W a device: the comparator's input
    switch of one side in the core (NMOS on hold_b, PMOS on hold)."""
    return cmos_switch(name, w_n=SWITCH_W, w_p=SWITCH_W, l="0.13u", fingers=SWITCH_FINGERS)


def input_clamp(name="input_clamp"):
    """The two clamps of the comparator's inputs: an NMOS a side (1 um in two
    fingers, l = 0.13 um), drains gp and gn, gates on sample, sources on VSS,
    interdigitated so that both sides inject alike when they open."""
    from ouray_tiles.cells.diffpair_interdigitated import diffpair_interdigitated
    return diffpair_interdigitated(name, "nmos", w=CLAMP_W, l="0.13u", fingers=2)


# ---- the core's layout (architecture section 3.3) --------------------------
#
# The array compiler places one row of three sites: the P side of the CDAC
# (cdac10_side, array over its drivers), the comparator (turned MX, so that
# its input pair sits near the switches above it) and the N side mirrored
# (MY). The comparator's site is the centre lane: centre_half_nm() either side
# of its axis, as tall as the sides, so the two arrays are mirror images
# about the comparator's axis. In the lane, beside the comparator, sit the two
# bootstrapped sampling switches (P left, N its mirror image right); above
# the comparator the clamps and the two input switches (P left, N right).
# Each top plate (a TopMetal1 sheet inside the array's dummy ring) leaves the
# array on TopMetal2 over the ring to its sampling switch's b, and goes on
# from there on Metal3 up the lane and Metal4 across to its input switch.
#
# Nets in the lane: Metal3 runs up and down, Metal4 across. The rails of the
# two driver banks (vrefn, vrefp on Metal2, VSS and VDD on the rings' Metal1)
# cross the lane on Metal4 at the banks' height, over the comparator, which
# uses no Metal4. Lengths in nm; the core's frame has its bottom left corner
# at (0, 0).

PAD_AREA_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5")
PAD_LEN = 720                    # Mn.d: 0.144 um2 at 200 nm wide
# a sampling switch's outer edge to its array: TM1.b from the dummy ring's
# TopMetal1, with room
LANE_MARGIN_NM = 2000
W3, W4 = 260, 300                # Metal3 and Metal4 wires
TM2_W = 2000                     # TM2.a
BOOT_Y_NM = 12000                # the sampling switches' bottom, above the rails' Metal4


def _pins(inst, port):
    """(layer, box) of the instance's pins of port, in the parent's frame."""
    out = [(s.layer, place_box(s.box, inst.orient, inst.x, inst.y)) for s in inst.cell.shapes
           if s.pin and s.net == port]
    if not out:
        raise RecordError(f"cell {inst.cell.name} has no pin of {port}")
    return out


def _pin(inst, port, layer=None):
    got = [b for lay, b in _pins(inst, port) if layer is None or lay == layer]
    if not got:
        raise RecordError(f"cell {inst.cell.name} has no {layer} pin of {port}")
    return got[0]


def _ring(inst, net):
    """The placed GuardRing boxes (sides, Metal1) of the instance's ring on net."""
    rings = [r for r in inst.cell.rings if r.net == net]
    if not rings:
        raise RecordError(f"cell {inst.cell.name} has no ring on {net}")
    return [place_box(b, inst.orient, inst.x, inst.y) for b in rings[0].sides()]


def _hline(cell, layer, x1, x2, y, net, w):
    cell.shape(layer, Box(min(x1, x2), y - w // 2, max(x1, x2), y - w // 2 + w), net)


def _vline(cell, layer, x, y1, y2, net, w):
    cell.shape(layer, Box(x - w // 2, min(y1, y2), x - w // 2 + w, max(y1, y2)), net)


def _lane_measure(rec):
    """The compiler's box of a site: the drawn box of a side; for the
    comparator (turned MX in its site) the centre lane, as tall as a side,
    its bottom at the comparator's top (MX puts it at the site's bottom)."""
    from ouray_tiles.draw import cell_bbox_nm
    bb = cell_bbox_nm(rec)
    if rec.name != "comparator":
        return bb
    side_h = cell_bbox_nm(cdac_side(N_BITS)).height
    half = centre_half_nm()
    return Box(-half, bb.y2 - side_h, half, bb.y2)


def centre_half_nm():
    """The lane's half width: the comparator's channel, then a sampling
    switch, then LANE_MARGIN_NM to the array."""
    from ouray_tiles.draw import cell_bbox_nm
    return BOOT_EDGE_NM + cell_bbox_nm(boot_switch()).width + LANE_MARGIN_NM


def _place_row(name):
    """The compiler's row: P side, comparator (MX), N side (MY)."""
    from ouray_tiles.array import place
    side = cdac_side(N_BITS)
    cmp = comparator()
    cmp_nets = {"inp": "gp", "inn": "gn", "clk": "clkc", "outp": "outp", "outn": "outn", "valid": "valid",
                "ibias": "ibias", "VDD": "VDD", "VSS": "VSS"}

    def nets(r, c, rec):
        if rec is cmp:
            return dict(cmp_nets)
        s = "p" if c == 0 else "n"
        out = {"x": f"x{s}", "vrefp": "vrefp", "vrefn": "vrefn", "VDD": "VDD", "VSS": "VSS"}
        out.update({f"d{k}": f"d{s}{k}" for k in range(1, N_BITS)})
        return out

    orient = {0: "R0", 1: "MX", 2: "MY"}
    return place(name, [[side, cmp, side]], pitch="packed", mirror=lambda r, c: orient[c], nets=nets,
                 measure=_lane_measure)


def _stack(cell, bottom, top, cx, cy, net, m3_along_x=False):
    """A via stack from bottom to top at (cx, cy), one cut of each kind,
    each cut layer's own size: a TopVia2 of 900 nm, a TopVia1 of 420 nm
    and single 190 nm cuts below, each pair drawn as its own via so that
    a lower metal's pad stays as small as its cut allows."""
    layers = tech.STACK[tech.STACK.index(bottom):tech.STACK.index(top) + 1]
    for lo, hi in zip(layers, layers[1:]):
        size = tech.CUTS[tech.CUT_ABOVE[lo]]["size"]
        h = size // 2
        cell.via(lo, hi, Box(cx - h, cy - h, cx - h + size, cy - h + size), net)
    # each Metal2 to Metal5 pad of the stack holds Mn.d (0.144 um2) alone: 720 x 200 nm, along
    # its wire (Metal3 runs up and down the lane, the others across)
    for layer in layers:
        if layer not in PAD_AREA_LAYERS:
            continue
        if layer == "Metal3" and not m3_along_x:
            cell.shape(layer, Box(cx - 100, cy - PAD_LEN // 2, cx + 100, cy + PAD_LEN // 2), net)
        else:
            cell.shape(layer, Box(cx - PAD_LEN // 2, cy - 100, cx + PAD_LEN // 2, cy + 100), net)


def _join_rails(cell, sp, sn, xc):
    """The two driver banks' rails and rings joined across the lane on
    Metal4 (at their own height, over the comparator): from each bank's
    right edge on its own metal to a via stack beside the bank, then across."""
    bank = sp.cell.instances[1]
    joins = []
    for ring in bank.cell.rings:
        right = place_box(ring.sides()[3].moved(0, bank.y), "R0", sp.x, sp.y)
        joins.append((ring.net, "Metal1", right.x1, (right.y1 + right.y2) // 2, RAIL_STACK_X[0]))
    for net in ("vrefn", "vrefp"):
        rail = place_box(_pin_box(bank.cell, net, "Metal2").moved(0, bank.y), "R0", sp.x, sp.y)
        joins.append((net, "Metal2", rail.x2 - 300, (rail.y1 + rail.y2) // 2, RAIL_STACK_X[1]))
    out = {}
    for net, layer, x0, y, dx in joins:
        xs = sp.x + dx
        w = 300 if layer == "Metal1" else 200
        for x_from, x_to in ((x0, xs), (2 * xc - x0, 2 * xc - xs)):
            _hline(cell, layer, x_from, x_to, y, net, w)
            _stack(cell, layer, "Metal4", x_to, y, net)
        _hline(cell, "Metal4", xs, 2 * xc - xs, y, net, W4)
        cell.pin("Metal4", Box(xc - 400, y - W4 // 2, xc + 400, y - W4 // 2 + W4), net)
        out[net] = y
    return out


RAIL_STACK_X = (75500, 77000)    # in a side's frame: the rings' stacks, the references' stacks
CLAMP_GAP_NM = 1000              # the comparator's top to the clamps, the clamps to the input switches
BOOT_EDGE_NM = 15500             # the lane's axis to each sampling switch's inner edge (past the comparator's channel)
# Metal4 lines across the lane (the core's y)
Y_BOOT_VSS, Y_SAMPLE_B, Y_SAMPLE, Y_BOOT_VDD = 14000, 29000, 31000, 32700
Y_DROP = 27000                   # each top plate's TopMetal2 strap, and its drop onto the sampling switch's b
RISER_DX = {"gp": -3000, "gn": 3000}
SAMPLE_RISER_DX = -5000


def _mirror(xc, x):
    return 2 * xc - x


def _place_lane_cells(cell, xc):
    """The clamps and the input switches above the comparator, the sampling
    switches beside it (N the mirror image of P). Returns the instances."""
    from ouray_tiles.draw import cell_bbox_nm
    sw, clamp, boot = sample_switch(), input_clamp(), boot_switch()
    cmp = [i for i in cell.instances if i.name == "cmp"][0]
    top = place_box(cell_bbox_nm(cmp.cell), cmp.orient, cmp.x, cmp.y).y2
    cb = cell_bbox_nm(clamp)
    y_clamp = top + CLAMP_GAP_NM - cb.y1
    cl = Instance("clamp", clamp, {"d1": "gp", "g1": "sample", "d2": "gn", "g2": "sample", "s": "VSS", "VSS": "VSS"},
                  xc - (cb.x1 + cb.x2) // 2, y_clamp)
    sb = cell_bbox_nm(sw)
    y_sw = y_clamp + cb.y2 + CLAMP_GAP_NM - sb.y1
    isw = {}
    for side, orient, x in (("p", "R0", xc - 500 - sb.x2), ("n", "MY", xc + 500 + sb.x2)):
        isw[side] = Instance(f"is{side}", sw, {"a": f"x{side}", "b": f"g{side}", "clk": "hold_b", "clkb": "hold",
                                               "VDD": "VDD", "VSS": "VSS"}, x, y_sw, orient)
    bb = cell_bbox_nm(boot)
    bs = {}
    for side, orient, x, vin in (("p", "R0", xc - BOOT_EDGE_NM - bb.x2, "vip"),
                                 ("n", "MY", xc + BOOT_EDGE_NM + bb.x2, "vin")):
        bs[side] = Instance(f"bs{side}", boot, {"a": vin, "b": f"x{side}", "clk": "sample", "clkb": "sample_b",
                                                "VDD": "VDD", "VSS": "VSS"}, x, BOOT_Y_NM - bb.y1, orient)
    for inst in (cl, isw["p"], isw["n"], bs["p"], bs["n"]):
        cell.instances.append(inst)
    return cmp, cl, isw, bs


def _extend(cell, inst, port, y_to, w=W3):
    """A child's Metal3 trunk of port drawn on in the parent up (or down) to y_to; returns its centre x."""
    b = _pin(inst, port, "Metal3")
    cell.shape("Metal3", Box(b.x1, min(b.y1, y_to - w // 2), b.x2, max(b.y2, y_to + w // 2)), inst.nets[port])
    return b.cx


def _wire_comparator(cell, cmp, rails, y_up):
    """The comparator's supply trunks onto the rails' Metal4 (VSS drawn down
    to its ring's line) and up into the cells above it; its input trunks up
    to the clamps' lines; its other ports labelled on their trunks."""
    x_vdd = _extend(cell, cmp, "VDD", y_up["VDD"])
    _stack(cell, "Metal3", "Metal4", x_vdd, rails["VDD"], "VDD")
    x_vss = _extend(cell, cmp, "VSS", rails["VSS"])
    _extend(cell, cmp, "VSS", y_up["VSS"])
    _stack(cell, "Metal3", "Metal4", x_vss, rails["VSS"], "VSS")
    for port in ("clk", "outp", "outn", "valid", "ibias"):
        b = _pin(cmp, port, "Metal3")
        cell.pin("Metal3", Box(b.x1, b.y1, b.x2, min(b.y2, b.y1 + 600)), cmp.nets[port])
    return x_vdd, x_vss


def _hstack(cell, layer, inst, port, x, net=None):
    """A stack from a child's horizontal pin (Metal2) up to Metal4 at x on the pin's centre line."""
    b = _pin(inst, port, layer)
    _stack(cell, layer, "Metal4", x, b.cy, net or inst.nets[port])
    return b.cy


def _ring_stack(cell, inst, net, side, x, top="Metal4"):
    """A stack from a child's guard ring (Metal1; side 0 bottom, 1 top) up to top at x."""
    b = _ring(inst, net)[side]
    _stack(cell, "Metal1", top, x, b.cy, net)
    return b.cy


def _wire_inputs(cell, xc, cmp, cl, isw):
    """gp and gn: each input switch's b and each clamp's drain onto the
    comparator's input trunk, on lines of one shape a side."""
    for net, d, port, sw in (("gp", "d1", "inp", isw["p"]), ("gn", "d2", "inn", isw["n"])):
        dpin = _pin(cl, d, "Metal2")
        y = dpin.cy
        _stack(cell, "Metal2", "Metal4", dpin.cx, y, net, m3_along_x=True)
        x_in = _extend(cell, cmp, port, y)
        _stack(cell, "Metal3", "Metal4", x_in, y, net)
        # both lines from the gp riser's x, so that each side carries as much Metal4
        _hline(cell, "Metal4", xc + RISER_DX["gp"], x_in, y, net, 200)
        xr = xc + RISER_DX[net]
        bpin = _pin(sw, "b", "Metal2")
        _stack(cell, "Metal2", "Metal3", xr, bpin.cy, net)
        _vline(cell, "Metal3", xr, bpin.cy, y, net, W3)
        _stack(cell, "Metal3", "Metal4", xr, y, net)


def _wire_clamp_and_switches(cell, xc, cl, isw, x_vdd, x_vss):
    """The clamps' gates (sample), their sources and ring (VSS), the input
    switches' gates (hold, hold_b) and rings (VDD, VSS)."""
    # the clamps' gates joined on Metal4 at g2's height (g1 rises on Metal3 to
    # it), so that no sample wire runs beside the drains' pads below
    g1, g2 = _pin(cl, "g1", "Metal2"), _pin(cl, "g2", "Metal2")
    _stack(cell, "Metal2", "Metal3", g1.cx, g1.cy, "sample", m3_along_x=True)
    _vline(cell, "Metal3", g1.cx, g1.cy, g2.cy, "sample", 200)
    _stack(cell, "Metal3", "Metal4", g1.cx, g2.cy, "sample")
    _stack(cell, "Metal2", "Metal4", g2.cx, g2.cy, "sample")
    _hline(cell, "Metal4", g1.cx, g2.cx, g2.cy, "sample", W4)
    at_sample = (g1.cx, g2.cy)
    # VSS: the clamps' ring (its bottom side) and sources, then the input switches' p+ rings
    y_cvss = _ring_stack(cell, cl, "VSS", 0, xc - 1900)
    s = _pin(cl, "s", "Metal2")
    xs = xc - 1350
    _stack(cell, "Metal2", "Metal3", xs, s.cy, "VSS")
    _vline(cell, "Metal3", xs, s.cy, y_cvss, "VSS", W3)
    _stack(cell, "Metal3", "Metal4", xs, y_cvss, "VSS")
    _hline(cell, "Metal4", xc - 1900, x_vss, y_cvss, "VSS", W4)
    _stack(cell, "Metal3", "Metal4", x_vss, y_cvss, "VSS")
    ring_p = _ring(isw["p"], "VSS")[0]
    y_svss = ring_p.cy
    for side, x in (("p", xc - 5500), ("n", xc + 5500)):
        _ring_stack(cell, isw[side], "VSS", 0, x)
    _hline(cell, "Metal4", xc - 5500, x_vss, y_svss, "VSS", W4)
    _stack(cell, "Metal3", "Metal4", x_vss, y_svss, "VSS")
    # VDD: the input switches' n+ rings (their top sides)
    y_svdd = _ring(isw["p"], "VDD")[1].cy
    for side, x in (("p", xc - 3300), ("n", xc + 3300)):
        _ring_stack(cell, isw[side], "VDD", 1, x)
    _hline(cell, "Metal4", xc - 3300, x_vdd, y_svdd, "VDD", W4)
    _stack(cell, "Metal3", "Metal4", x_vdd, y_svdd, "VDD")
    # hold (the PMOS gates, clkb) on Metal3 between the two switches; hold_b (NMOS, clk) a line higher on Metal4
    hp, hn = _pin(isw["p"], "clkb", "Metal2"), _pin(isw["n"], "clkb", "Metal2")
    for b in (hp, hn):
        _stack(cell, "Metal2", "Metal3", b.cx, b.cy, "hold")
    _hline(cell, "Metal3", hp.cx, hn.cx, hp.cy, "hold", 200)
    cell.pin("Metal3", Box(xc - 300, hp.cy - 100, xc + 300, hp.cy + 100), "hold")
    bp, bn = _pin(isw["p"], "clk", "Metal2"), _pin(isw["n"], "clk", "Metal2")
    y_hb = y_svdd + 620
    for b in (bp, bn):
        _stack(cell, "Metal2", "Metal3", b.cx, b.cy, "hold_b")
        _vline(cell, "Metal3", b.cx, b.cy, y_hb, "hold_b", W3)
        _stack(cell, "Metal3", "Metal4", b.cx, y_hb, "hold_b")
    _hline(cell, "Metal4", bp.cx, bn.cx, y_hb, "hold_b", W4)
    cell.pin("Metal4", Box(xc - 400, y_hb - W4 // 2, xc + 400, y_hb - W4 // 2 + W4), "hold_b")
    return at_sample, {"VSS": y_svss, "VDD": y_svdd}


def _wire_boot(cell, xc, bs, x_vdd, x_vss, at_sample):
    """The sampling switches' clocks (sample, sample_b), supplies and inputs."""
    bp, bn = bs["p"], bs["n"]
    for net, port, y in (("VSS", "VSS", Y_BOOT_VSS), ("sample_b", "clkb", Y_SAMPLE_B), ("sample", "clk", Y_SAMPLE),
                         ("VDD", "VDD", Y_BOOT_VDD)):
        xs = []
        for inst in (bp, bn):
            b = _pin(inst, port, "Metal3")
            if not b.y1 + 150 <= y <= b.y2 - 150:
                cell.shape("Metal3", Box(b.x1, min(b.y1, y - 150), b.x2, max(b.y2, y + 150)), net)
            _stack(cell, "Metal3", "Metal4", b.cx, y, net)
            xs.append(b.cx)
        _hline(cell, "Metal4", xs[0], xs[1], y, net, W4)
        if net in ("sample", "sample_b"):
            cell.pin("Metal4", Box(xc - 400, y - W4 // 2, xc + 400, y - W4 // 2 + W4), net)
    _stack(cell, "Metal3", "Metal4", x_vss, Y_BOOT_VSS, "VSS")
    _stack(cell, "Metal3", "Metal4", x_vdd, Y_BOOT_VDD, "VDD")
    # sample up the comparator's left side to the clamps' gates
    xr = xc + SAMPLE_RISER_DX
    _stack(cell, "Metal3", "Metal4", xr, Y_SAMPLE, "sample")
    _vline(cell, "Metal3", xr, Y_SAMPLE, at_sample[1], "sample", W3)
    _stack(cell, "Metal3", "Metal4", xr, at_sample[1], "sample")
    _hline(cell, "Metal4", xr, at_sample[0], at_sample[1], "sample", W4)
    for inst, net in ((bp, "vip"), (bn, "vin")):
        b = _pin(inst, "a", "Metal3")
        cell.pin("Metal3", b, net)


def _wire_top_plates(cell, xc, sp, bs, isw):
    """Each top plate on TopMetal2 from its sheet over the dummy ring to its
    sampling switch's b (drawn up on Metal3), then across on Metal4 to its
    input switch's a."""
    for s, side, sgn in (("p", sp, 1), ("n", None, -1)):
        sheet = place_box(_pin_box(sp.cell.instances[0].cell, "x", "TopMetal1"), "R0", sp.x, sp.y)
        x_tv2 = sheet.x2 - 1000
        if s == "n":
            x_tv2 = _mirror(xc, x_tv2)
        net = f"x{s}"
        b = _pin(bs[s], "b", "Metal3")
        a = _pin(isw[s], "a", "Metal2")
        xa = xc - sgn * 4350
        _stack(cell, "TopMetal1", "TopMetal2", x_tv2, Y_DROP, net)
        cell.shape("TopMetal2", Box(min(x_tv2, b.cx) - 1000, Y_DROP - TM2_W // 2, max(x_tv2, b.cx) + 1000,
                                    Y_DROP + TM2_W // 2), net)
        _stack(cell, "Metal3", "TopMetal2", b.cx, Y_DROP, net)
        cell.shape("Metal3", Box(b.x1, b.y1, b.x2, a.cy + 150), net)
        _stack(cell, "Metal3", "Metal4", b.cx, a.cy, net)
        _hline(cell, "Metal4", b.cx, xa, a.cy, net, W4)
        _stack(cell, "Metal2", "Metal4", xa, a.cy, net)


def sar_core(name="sar_core"):
    """The record and its layout: the compiler's row (P side, comparator, N
    side), the lane's cells beside and above the comparator, and the wiring."""
    tile = _place_row(name)
    cell = tile.cell
    cell.ports = list(PORTS)
    sp, cmp, sn = cell.instances
    sp.name, cmp.name, sn.name = "side_p", "cmp", "side_n"
    xc = cmp.x
    cell.add_net("xp", "xn", "gp", "gn")
    rails = _join_rails(cell, sp, sn, xc)
    cmp, cl, isw, bs = _place_lane_cells(cell, xc)
    at_sample, y_up = _wire_clamp_and_switches(cell, xc, cl, isw, _pin(cmp, "VDD", "Metal3").cx,
                                              _pin(cmp, "VSS", "Metal3").cx)
    x_vdd, x_vss = _wire_comparator(cell, cmp, rails, y_up)
    _wire_inputs(cell, xc, cmp, cl, isw)
    _wire_boot(cell, xc, bs, x_vdd, x_vss, at_sample)
    _wire_top_plates(cell, xc, sp, bs, isw)
    side = sp.cell
    for inst, s in ((sp, "p"), (sn, "n")):
        for k in range(1, N_BITS):
            cell.pin("Metal4", place_box(_pin_box(side, f"d{k}", "Metal4"), inst.orient, inst.x, inst.y), f"d{s}{k}")
    return cell


EXAMPLES = {"sample_switch": sample_switch, "input_clamp": input_clamp, "sar_core": sar_core}
# records that have no layout yet: the build writes their SPICE only
SCHEMATIC_ONLY = {}
