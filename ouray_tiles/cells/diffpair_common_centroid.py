"""Common-centroid differential pair: devices A (d1, g1) and B (d2, g2) with a
common source s, in units of two fingers that share their drain.

form "1d": one diffusion ordered A B B A (repeated), so both sides have their
centroid at the row's centre and neighbouring units share a source strip.
form "2d": two diffusions, the upper A B B A .. and the lower its mirror
B A A B .. (A B / B A for one unit a row), so the centroids of A and B meet in
both x and y and a gradient in either direction cancels. Each net has a Metal2
track on each row; the two tracks of a net are joined by a Metal3 strap near
the middle, one strap a net.

A dummy finger at each end of every diffusion (gate on s, both strips on s)
gives the outer units the same neighbourhood as the inner ones; each row is
declared with its end dummies. NMOS sits in a p+ ring (bulk VSS), PMOS in an
n+ ring in NWell (bulk VDD).
"""

from ouray_tiles import tech
from ouray_tiles.mos_row import Row, Unit, draw_row, moved_row, ring_inner, ringed_row, shifted_copy, widen_track
from ouray_tiles.record import Box, Cell, GuardRing, MatchedSet, si_to_nm

GATE_NETS = ["g1", "g2"]
# the Metal2 tracks below the row, outward: the common source first, between
# the drains and the gates above, then d2 and d1, so that each gate's track
# lies as far from its own drain's track as the other gate's from its own
# (g1 on track 0 above, d1 on track 2 below; g2 on track 1, d2 on track 1):
# a comparator's inputs then carry equal coupling to their own outputs
# (finding K1; doc/comparator.md)
SD_NETS = ["s", "d2", "d1"]
M3_PITCH = tech.WIDTH["Metal3"] + tech.SPACE["Metal3"]     # M3.a + M3.b
VIA2 = tech.CUTS["Via2"]["size"]
M2_VIA2_END = tech.ENCLOSURE[("Metal2", "Via2")][1]       # V2.c1 on the track's axis


def row_pattern(units_per_side):
    """Sides of one row, left to right: A B B A repeated for an even count,
    A B repeated for an odd one (the 2-D form's mirror row balances it)."""
    if units_per_side % 2 == 0:
        return list("ABBA" * (units_per_side // 2))
    return list("AB" * units_per_side)


def _units(pattern, first_index, suffix, dummies):
    """Units of one row; first_index numbers each side's units across rows."""
    count = dict(first_index)
    units = [Unit(f"MDL{suffix}", 1, ["s", "s"], "s", dummy=True)] if dummies else []
    for side in pattern:
        count[side] += 1
        drain, gate = ("d1", "g1") if side == "A" else ("d2", "g2")
        units.append(Unit(f"M{side}{count[side]}", 2, ["s", drain, "s"], gate))
    if dummies:
        units.append(Unit(f"MDR{suffix}", 1, ["s", "s"], "s", dummy=True))
    return units, count


def _row_gap(upper, lower):
    """How far below the upper row's frame the lower row's frame must sit so
    that Activ (Act.b), GatPoly (Gat.b), Metal1 (M1.b) and the Metal2 tracks
    (M2.b) keep their spaces."""
    m2_low = min(b.y1 for b in list(upper.gate_tracks.values()) + list(upper.sd_tracks.values()))
    m2_high = max(b.y2 for b in list(lower.gate_tracks.values()) + list(lower.sd_tracks.values()))
    need = max(lower.activ.y2 - upper.activ.y1 + tech.SPACE["Activ"],
               lower.poly.y2 - upper.poly.y1 + tech.SPACE["GatPoly"],
               lower.metal1.y2 - upper.metal1.y1 + tech.SPACE["Metal1"],
               m2_high - m2_low + tech.SPACE["Metal2"])
    return -(-need // tech.GRID_NM) * tech.GRID_NM


def _strap(cell, net, x, upper_track, lower_track):
    """A Metal3 strap at x joining a net's track on the upper row to its
    track on the lower row, a Via2 on each; returns the widened upper track."""
    half = VIA2 // 2
    reach = half + M2_VIA2_END
    tops, widened = [], []
    for track in (upper_track, lower_track):
        track = widen_track(cell, track, net, x - reach, x + reach)
        widened.append(track)
        cut = Box(x - half, track.cy - half, x - half + VIA2, track.cy - half + VIA2)
        cell.via("Metal2", "Metal3", cut, net, Metal2="x", Metal3="y")
        tops.append(cut)
    m3_end = tech.ENCLOSURE[("Metal3", "Via2")][1]
    m3_side = tech.ENCLOSURE[("Metal3", "Via2")][0]
    cell.shape("Metal3", Box(x - half - m3_side, tops[1].y1 - m3_end, x - half + VIA2 + m3_side, tops[0].y2 + m3_end), net)
    return widened[0]


def diffpair_common_centroid(name="diffpair_common_centroid", type="nmos", w="2u", l="0.13u",
                             units=2, form="1d", dummies=True, access=None):
    """w is the width of each side, in `units` units of two fingers a side."""
    if access is None:
        from ouray_tiles.draw import mos_access as access
    if type not in ("nmos", "pmos"):
        raise ValueError(f"cell {name}: type {type!r} is neither nmos nor pmos")
    if form not in ("1d", "2d"):
        raise ValueError(f"cell {name}: form {form!r} is neither '1d' nor '2d'")
    if form == "1d" and (units < 2 or units % 2):
        raise ValueError(f"cell {name}: the 1-D form needs an even number of units a side (A B B A), got {units}")
    if form == "2d" and (units < 2 or units % 2):
        raise ValueError(f"cell {name}: the 2-D form needs an even number of units a side (half on each row), got {units}")
    width = si_to_nm(w)
    if width % (2 * units):
        raise ValueError(f"cell {name}: w={w} does not split into {units} units of 2 fingers")
    finger = width // (2 * units)
    bulk = "VSS" if type == "nmos" else "VDD"
    cell = Cell(name, ports=["d1", "d2", "g1", "g2", "s", bulk])
    first = {"A": 0, "B": 0}
    if form == "1d":
        row_units, _ = _units(row_pattern(units), first, "", dummies)
        row, _ = ringed_row(cell, access, type, finger, l, row_units, GATE_NETS, SD_NETS, bulk,
                            row_name="pair" if dummies else None)
        rows = [row]
    else:
        pattern = row_pattern(units // 2)
        upper_units, count = _units(pattern, first, "1", dummies)
        lower_units, _ = _units(["B" if p == "A" else "A" for p in pattern], count, "2", dummies)
        upper = draw_row(cell, access, type, finger, l, upper_units, GATE_NETS, SD_NETS, bulk,
                         row_name="upper" if dummies else None)
        scratch = Cell("scratch", ports=[])
        lower0 = draw_row(scratch, access, type, finger, l, lower_units, GATE_NETS, SD_NETS, bulk,
                          row_name="lower" if dummies else None)
        dy = -_row_gap(upper, lower0)
        shifted_copy(cell, scratch, 0, dy)
        lower = moved_row(lower0, 0, dy)
        nets = GATE_NETS + SD_NETS
        x_mid = (upper.activ.cx // tech.GRID_NM) * tech.GRID_NM
        for k, net in enumerate(nets):
            x = x_mid + (k - (len(nets) - 1) // 2) * M3_PITCH
            tracks = "gate_tracks" if net in GATE_NETS else "sd_tracks"
            # the widened upper track is the one to label
            getattr(upper, tracks)[net] = _strap(cell, net, x, getattr(upper, tracks)[net],
                                                 getattr(lower, tracks)[net])
        if dummies:
            # the units of both rows are drawn alike: one set of A and B units
            # and one of the four end dummies, declared on the upper row
            up, low = cell.rows[-2], cell.rows[-1]
            up.matched = [MatchedSet(k, a.units + b.units, a.mirrored + b.mirrored)
                          for k, a, b in zip(("units", "ends"), up.matched, low.matched)]
            low.matched = []
        both = Row(activ=upper.activ.union(lower.activ), metal1=upper.metal1.union(lower.metal1),
                   poly=upper.poly.union(lower.poly))
        cell.rings.append(GuardRing("p" if type == "nmos" else "n", ring_inner(both, type), bulk))
        rows = [upper]
    for net, box in list(rows[0].gate_tracks.items()) + list(rows[0].sd_tracks.items()):
        cell.pin("Metal2", box, net)
    return cell


def example():
    return diffpair_common_centroid()


def example_2d():
    return diffpair_common_centroid(name="diffpair_common_centroid_2d", form="2d")


EXAMPLES = {"diffpair_common_centroid": example, "diffpair_common_centroid_2d": example_2d}
