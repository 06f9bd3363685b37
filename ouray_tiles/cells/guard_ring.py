"""Guard ring: a closed ring of Activ with a row of contacts under Metal1.

kind 'p': p+ (pSD over the ring) in the substrate, around NMOS, tied to VSS.
kind 'n': n+ in an NWell that covers the ring and all it encloses, around
PMOS, tied to VDD. The ring is a declared structure of the record
(record.GuardRing): the drawer draws it, the netlister writes nothing for it
(it is the bulk's wire). Rings are placed around device rows by
mos_row.ringed_row, which keeps each rule between the ring and the row.
"""

from ouray_tiles import tech
from ouray_tiles.mos_row import Unit, ringed_row
from ouray_tiles.record import Cell, GuardRing


def guard_ring(kind, inner, net):
    """The ring around inner (a Box in nm): kind 'p' or 'n'."""
    return GuardRing(kind, inner, net)


def example(name="guard_ring", w="0.3u", l="0.13u"):
    """Both kinds, each around a one-finger device whose bulk it ties: a p+
    ring (VSS) around an NMOS and, NW.f beside it, an n+ ring in NWell (VDD)
    around a PMOS; drain, gate and source of each on a Metal2 port.
    (A ring alone holds no device, and the sign-off's LVS needs one.)"""
    from ouray_tiles.draw import mos_access as access
    from ouray_tiles.record import si_to_nm
    cell = Cell(name, ports=["dn", "gn", "sn", "dp", "gp", "sp", "VSS", "VDD"])
    finger = si_to_nm(w)
    rn, ring_p = ringed_row(cell, access, "nmos", finger, l, [Unit("MN", 1, ["sn", "dn"], "gn")],
                            ["gn"], ["sn", "dn"], "VSS")
    inner_x1 = ring_p.outer().x2 + tech.NWELL_TO_PTAP + tech.NWELL_ENCLOSE_NTAP + ring_p.activ_width()
    rp, _ = ringed_row(cell, access, "pmos", finger, l, [Unit("MP", 1, ["sp", "dp"], "gp")],
                       ["gp"], ["sp", "dp"], "VDD", inner_x1=inner_x1)
    for row in (rn, rp):
        for net, box in list(row.gate_tracks.items()) + list(row.sd_tracks.items()):
            cell.pin("Metal2", box, net)
    return cell
