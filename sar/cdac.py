"""The switchback CDAC (architecture sections 3.1 and 3.3) for 6 to 10 bits:
cells cdac6 .. cdac10, each both sides with their bottom-plate drivers.

One side (cdac_side): an (N-1)-bit reference DAC of groups b1 .. b(N-1) of
1, 2, .. 2^(N-2) units and the sampling capacitor cs of one unit, 2^(N-1)
units in all, in the library's common-top array (cap_array_common_top: the
top plate x one TopMetal1 sheet, each group a bottom-plate net) on a
common-centroid map (assignment_common_centroid: each group of two or more
units in two halves, GROUP_l and GROUP_r, that a half turn about the array's
centre maps onto each other; b1 and cs at each other's image). cs's bottom
plate is VSS; every bit net is tapped at the array's bottom edge and driven
by its own inverter of the bank below (inverter_bank), between vrefn and
vrefp. The cell (cdac) puts the N side, mirrored, beside the P side.

Active array: 2 x 16 units at 6 bits, 4 x 16 at 7, 8 x 16 at 8, 16 x 16 at 9
and 16 x 32 at 10, in a one-unit dummy ring. cdac_array(10) alone, without
taps, is the listed cell cdac10_array.
"""

import math
import re

from ouray_tiles import tech
from ouray_tiles.cells.cap_array_common_top import TAP_WIDTH, cap_array_common_top
from ouray_tiles.cells.inverter_bank import Inverter, inverter_bank
from ouray_tiles.record import Box, Cell, Instance, RecordError, place_box
from ouray_tiles.unit_maps import assignment_common_centroid

V2 = tech.CUTS["Via2"]["size"]

SHAPES = {6: (4, 8), 7: (8, 8), 8: (8, 16), 9: (16, 16), 10: (16, 32)}


def group_sizes(n_bits):
    """{group: units}: b1 .. b(N-1) of 2^(k-1) units and cs of one."""
    if n_bits not in SHAPES:
        raise ValueError(f"the CDAC is built for 6 to 10 bits, not {n_bits}")
    sizes = {f"b{k}": 2 ** (k - 1) for k in range(1, n_bits)}
    sizes["cs"] = 1
    return sizes


def cdac_array(n_bits, name=None, taps=False):
    """The record of one side's array; its nets: x, every half-group (and b1,
    cs), VSS (the dummies). With taps (the CDAC's own array), every group
    that is no bit (cs) has its bottom plate on VSS, and each bit net is
    brought out on a Metal2 line at the bottom edge."""
    rows, cols = SHAPES.get(n_bits, (None, None))
    name = name or f"cdac{n_bits}_array"
    grid, _ = assignment_common_centroid(group_sizes(n_bits), rows, cols, name)
    if not taps:
        return cap_array_common_top(name, assignment=grid, top="x", dummy="VSS")
    tied = sorted({g for row in grid for g in row if not _BIT_NET.match(g)})
    return cap_array_common_top(name, assignment=grid, top="x", dummy="VSS", tied=tied, taps=True)


# Bottom-plate drivers: one inverter (ng = 1) a half-group. After comparison 1
# the MSB switches from Vrefp to Vrefn (its NMOS sets that step's settling)
# and every later bit from Vrefn to Vrefp (its PMOS). Every step moves the top
# plate, which kicks every other plate of the side by as much; each driver
# then holds its plates against the kick, so both devices of every driver
# must be fast: R_on x C_half <= HOLD_TAU_S. From ngspice at ss_hot (the
# slower corner at Vgs = 1.2 V), Vds = 50 mV, one finger of 1 um: NMOS 869
# ohm, PMOS 2448 ohm (R_N_OHM_UM, R_P_OHM_UM); C_half from 4.8 fF a unit
# (cap wcs and the plate's wiring, with room). The switching device is at
# least as wide as SWITCH_W gives: ngspice on one half-group's inverter into
# its capacitors in series with the rest of C_X settled each step to under
# 0.004 LSB in 3 ns at ss_cold and ss_hot with these widths (doc/cdac.md).
HOLD_TAU_S = 0.3e-9
UNIT_F = 4.8e-15
R_N_OHM_UM, R_P_OHM_UM = 870.0, 2450.0
W_MIN_UM = 0.6
SWITCH_W_MSB = {128: 2.0, 64: 1.0}                # NMOS of the MSB, by units a half
SWITCH_W_BIT = {64: 3.0, 32: 1.5, 16: 1.0}        # PMOS of every other bit
GAP_NM = 400                 # bank top to array bottom
SIDE_GAP_NM = 2400           # between the two sides: their MIMs 3.6 um apart, more than a unit side and TM1.b, so that each array is read as one
_BIT_NET = re.compile(r"^b([1-9][0-9]*)(?:_[lr])?$")


def _hold_um(r_ohm_um, units):
    """The least width (um, to 0.1 um, at least W_MIN_UM) whose on-resistance
    times the half-group's capacitance is HOLD_TAU_S."""
    w = r_ohm_um * units * UNIT_F / HOLD_TAU_S
    return max(W_MIN_UM, math.ceil(round(w * 10, 6)) / 10)


def _table_um(table, units):
    for least in sorted(table, reverse=True):
        if units >= least:
            return table[least]
    return W_MIN_UM


def _si(um):
    return f"{um:g}u"


def driver_widths(units, msb):
    """(wn, wp) of the inverter that drives a half-group of units."""
    wn, wp = _hold_um(R_N_OHM_UM, units), _hold_um(R_P_OHM_UM, units)
    if msb:
        wn = max(wn, _table_um(SWITCH_W_MSB, units))
    else:
        wp = max(wp, _table_um(SWITCH_W_BIT, units))
    return _si(wn), _si(wp)


def _pin_box(rec, net, layer):
    for s in rec.shapes:
        if s.pin and s.net == net and s.layer == layer:
            return s.box
    raise RecordError(f"cell {rec.name}: no {layer} pin of {net}")


def cdac_side(n_bits, name=None):
    """One side: the array (cdacN_caps) and its drivers (cdacN_drivers)
    below it, each bit net's Metal2 line met by its inverter's output line.
    Ports: x, d1 .. d(N-1) (the drivers' inputs, low = the bit's plates at
    Vrefp), vrefp, vrefn, VDD, VSS."""
    name = name or f"cdac{n_bits}_side"
    sizes = group_sizes(n_bits)
    arr = cdac_array(n_bits, f"cdac{n_bits}_caps", taps=True)
    invs = []
    for net in arr.ports:
        m = _BIT_NET.match(net)
        if not m:
            continue
        k = int(m.group(1))
        units = sizes[f"b{k}"] // (2 if net != f"b{k}" else 1)
        wn, wp = driver_widths(units, k == n_bits - 1)
        invs.append(Inverter(net, f"d{k}", net, _pin_box(arr, net, "Metal2").cx, wn, wp))
    vss_x = _pin_box(arr, "VSS", "Metal3").cx
    bank = inverter_bank(f"cdac{n_bits}_drivers", invs, lo="vrefn", hi="vrefp", nbulk="VSS", pbulk="VDD",
                         nbulk_up=(vss_x,))
    arr_bottom = min(s.box.y1 for s in arr.shapes if s.pin and s.layer in ("Metal2", "Metal3"))
    bank_top = max(s.box.y2 for s in bank.shapes)
    dy = arr_bottom - GAP_NM - bank_top
    inputs = [f"d{k}" for k in range(1, n_bits)]
    cell = Cell(name, ports=["x"] + inputs + ["vrefp", "vrefn", "VDD", "VSS"])
    cell.add_net(*[v.out for v in invs])
    cell.instances.append(Instance("caps", arr, {p: p for p in arr.ports}))
    cell.instances.append(Instance("drivers", bank, {p: p for p in bank.ports}, 0, dy))
    half = V2 // 2
    for v in invs:
        y = bank_top + dy - 300
        cell.via("Metal2", "Metal3", Box(v.x - half, y - half, v.x - half + V2, y - half + V2), v.out,
                 Metal2="y", Metal3="y")
        cell.shape("Metal2", Box(v.x - TAP_WIDTH // 2, y - half - 50, v.x - TAP_WIDTH // 2 + TAP_WIDTH,
                                 arr_bottom + 600), v.out)
    cell.shape("Metal3", Box(vss_x - TAP_WIDTH // 2, bank_top + dy - 600, vss_x - TAP_WIDTH // 2 + TAP_WIDTH,
                             arr_bottom + 600), "VSS")
    # each port labelled where a child brings it (the record asks a shape of it here)
    cell.pin("TopMetal1", _pin_box(arr, "x", "TopMetal1"), "x")
    for net in inputs:
        cell.pin("Metal4", _pin_box(bank, net, "Metal4").moved(0, dy), net)
    for net in ("vrefp", "vrefn"):
        cell.pin("Metal2", _pin_box(bank, net, "Metal2").moved(0, dy), net)
    for ring in bank.rings:
        cell.pin("Metal1", ring.sides()[3].moved(0, dy), ring.net)
    return cell


def cdac(n_bits, name=None):
    """Both sides: p at the left, n its mirror image at the right, their
    rails and rings joined across the gap. Ports: xp, xn, dp1 .. dp(N-1),
    dn1 .. dn(N-1), vrefp, vrefn, VDD, VSS."""
    name = name or f"cdac{n_bits}"
    side = cdac_side(n_bits)
    arr = side.instances[0].cell
    bank_inst = side.instances[1]
    bank = bank_inst.cell
    x2 = max(_extent_x2(arr), _extent_x2(bank))
    x_off = 2 * x2 + SIDE_GAP_NM
    inputs = range(1, n_bits)
    cell = Cell(name, ports=["xp", "xn"] + [f"dp{k}" for k in inputs] + [f"dn{k}" for k in inputs]
                + ["vrefp", "vrefn", "VDD", "VSS"])
    for s, orient, x in (("p", "R0", 0), ("n", "MY", x_off)):
        nets = {"x": f"x{s}", "vrefp": "vrefp", "vrefn": "vrefn", "VDD": "VDD", "VSS": "VSS"}
        nets.update({f"d{k}": f"d{s}{k}" for k in inputs})
        cell.instances.append(Instance(f"side_{s}", side, nets, x, 0, orient))
        cell.pin("TopMetal1", place_box(_pin_box(arr, "x", "TopMetal1"), orient, x, 0), f"x{s}")
        for k in inputs:
            bus = _pin_box(bank, f"d{k}", "Metal4").moved(0, bank_inst.y)
            cell.pin("Metal4", place_box(bus, orient, x, 0), f"d{s}{k}")
    # rails (Metal2, from each bank's right edge) and rings (Metal1) joined
    for net in ("vrefn", "vrefp"):
        rail = _pin_box(bank, net, "Metal2").moved(0, bank_inst.y)
        cell.pin("Metal2", Box(rail.x2 - 300, rail.y1, x_off - rail.x2 + 300, rail.y2), net)
    for ring in bank.rings:
        right = ring.sides()[3].moved(0, bank_inst.y)
        cy = (right.y1 + right.y2) // 2
        cell.pin("Metal1", Box(right.x1, cy - 150, x_off - right.x1, cy + 150), ring.net)
    return cell


def _extent_x2(rec):
    """The rightmost x of a record's shapes and rings (with their implant or well)."""
    xs = [s.box.x2 for s in rec.shapes] + [r.extent().x2 for r in rec.rings]
    return max(xs)


EXAMPLES = {"cdac10_array": lambda: cdac_array(10)}
EXAMPLES.update({f"cdac{n}": (lambda n=n: cdac(n)) for n in sorted(SHAPES)})
