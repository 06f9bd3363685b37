"""CMOS switch: a transmission gate between a and b, the NMOS driven by clk
in a p+ guard ring (VSS), the PMOS by clkb in an n+ ring in NWell (VDD).

Both devices have `fingers` fingers with a on the outer strips; the two rows
sit side by side with their diffusion tops aligned, so a and b run straight
across both on one Metal2 track each.
"""

from ouray_tiles import tech
from ouray_tiles.mos_row import Unit, ringed_row
from ouray_tiles.record import Box, Cell, si_to_nm


def _strips(fingers):
    return ["a" if k % 2 == 0 else "b" for k in range(fingers + 1)]


def cmos_switch(name="cmos_switch", w_n="1u", w_p="2u", l="0.13u", fingers=2, access=None):
    if access is None:
        from ouray_tiles.draw import mos_access as access
    cell = Cell(name, ports=["a", "b", "clk", "clkb", "VDD", "VSS"])
    fn, fp = si_to_nm(w_n), si_to_nm(w_p)
    if fingers < 1 or fn % fingers or fp % fingers:
        raise ValueError(f"cell {name}: widths {w_n} and {w_p} do not split into {fingers} fingers")
    sd = ["a", "b"]
    rn, ring_n = ringed_row(cell, access, "nmos", fn // fingers, l,
                            [Unit("MN", fingers, _strips(fingers), "clk")], ["clk"], sd, "VSS")
    # the n+ ring's NWell keeps NW.f from the p+ ring
    inner_x1 = ring_n.outer().x2 + tech.NWELL_TO_PTAP + tech.NWELL_ENCLOSE_NTAP + ring_n.activ_width()
    rp, _ = ringed_row(cell, access, "pmos", fp // fingers, l,
                       [Unit("MP", fingers, _strips(fingers), "clkb")], ["clkb"], sd, "VDD", inner_x1=inner_x1)
    for net in sd:
        a, b = rn.sd_tracks[net], rp.sd_tracks[net]
        cell.shape("Metal2", Box(a.x1, a.y1, b.x2, a.y2), net, pin=True)
    cell.pin("Metal2", rn.gate_tracks["clk"], "clk")
    cell.pin("Metal2", rp.gate_tracks["clkb"], "clkb")
    return cell


def example():
    return cmos_switch()
