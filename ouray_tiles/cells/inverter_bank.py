"""Inverter bank: a row of CMOS inverters between a low rail and a high rail,
each at an x of the caller's choosing (the bottom-plate drivers of a
capacitor array, one under each of the array's tap lines).

Every inverter is one single-finger NMOS (source on the low rail) and one
single-finger PMOS (source on the high rail) with its own widths; all NMOS
share one p+ guard ring (nbulk) and all PMOS one n+ ring in NWell (pbulk)
above it. Each device row is drawn by the library's row builder, one unit a
call, so the units sit where their inverters must and the rails are Metal2
tracks joined across the bank.

An inverter's output leaves on a vertical Metal3 line at its x, from the
NMOS drain track to the bank's top edge (its pin), with a Via2 on each drain
track; its input is a vertical Metal3 line 755 nm to the left, with a Via2
on each gate track. Inverters sharing an input net are joined by a Metal4
bus track over the bank (the tracks from the p+ ring's hole upward) (one track an input net, a Via3 on each input line),
which carries the input's pin at its left end. Lengths in nm.
"""

from dataclasses import dataclass

from ouray_tiles import tech
from ouray_tiles.mos_row import Unit, draw_row, ring_inner, shifted_copy, widen_track
from ouray_tiles.record import Box, Cell, GuardRing, RecordError, bounding, si_to_nm

L_DEFAULT = "0.13u"
V2 = tech.CUTS["Via2"]["size"]
LINE_W = 200                                        # M3.a: the input and output lines
VIA_REACH = V2 // 2 + tech.ENCLOSURE[("Metal2", "Via2")][1]   # a track's end past a line's centre
OUT_FROM_DRAIN = 250                                # output line right of the drain strip's centre
IN_FROM_GATE = -250                                 # input line left of the gate's centre
BUS_W = 200                                         # M4.a
BUS_PITCH = BUS_W + 220                             # M4.b 210 nm, on the 5 nm grid with room
LINE_PITCH_MIN = 1300   # least distance of two output lines: Activ, Metal1 and Metal3 spaces of the drawn units (the CDAC uses 1,520; 1,300 was not run through DRC)


@dataclass
class Inverter:
    """One inverter: its name (devices MN<name>, MP<name>), its input and
    output nets, the x of its output line, and its NMOS and PMOS widths."""
    name: str
    inp: str
    out: str
    x: int
    wn: str
    wp: str


def _unit_row(kind, inv, l, lo_or_hi, bulk, access, x_drain):
    """The single-finger device of inv as a record of its own, its drain
    strip's centre at x_drain, its diffusion's top at y = 0: (record, Row)."""
    w = inv.wn if kind == "nmos" else inv.wp
    acc = access(kind, w, l, 1)
    drain = acc["strips"][1]
    x0 = x_drain - (drain.x1 + drain.x2) // 2
    rec = Cell("unit", ports=[])
    row = draw_row(rec, access, kind, si_to_nm(w), l,
                   [Unit(("MN" if kind == "nmos" else "MP") + inv.name, 1, [lo_or_hi, inv.out], inv.inp)],
                   [inv.inp], [lo_or_hi, inv.out], bulk, x0=x0)
    return rec, row


def _reach(rec, track, net, x):
    """Lengthen a Metal2 track of rec so a Via2 at x sits in it."""
    return widen_track(rec, track, net, x - VIA_REACH, x + VIA_REACH)


def inverter_bank(name, inverters, lo="lo", hi="hi", nbulk="VSS", pbulk="VDD", l=L_DEFAULT, access=None,
                  nbulk_up=()):
    """The bank's record. inverters: a list of Inverter, any order;
    nbulk_up: x of each Metal3 line that takes the p+ ring's net from its top
    side up to the bank's top edge (where the caller's VSS comes down to it)."""
    if access is None:
        from ouray_tiles.draw import mos_access as access
    if not inverters:
        raise RecordError(f"cell {name}: an inverter bank needs at least one inverter")
    invs = sorted(inverters, key=lambda v: v.x)
    names = [v.name for v in invs]
    if len(set(names)) != len(names) or len({v.out for v in invs}) != len(invs):
        raise RecordError(f"cell {name}: two inverters share a name or an output net")
    for a, b in zip(invs, invs[1:]):
        if b.x - a.x < LINE_PITCH_MIN:
            raise RecordError(f"cell {name}: inverters {a.name} and {b.name} are {b.x - a.x} nm apart, "
                              f"under the {LINE_PITCH_MIN} nm their devices need")
    inputs = []
    for v in invs:
        if v.inp not in inputs:
            inputs.append(v.inp)
    cell = Cell(name, ports=inputs + [v.out for v in invs] + [lo, hi, nbulk, pbulk])

    # NMOS row at y = 0 (diffusion tops), PMOS row drawn alike and lifted
    parts = {}
    for kind, rail, bulk in (("nmos", lo, nbulk), ("pmos", hi, pbulk)):
        rows = []
        for v in invs:
            x_drain = v.x - OUT_FROM_DRAIN
            rec, row = _unit_row(kind, v, l, rail, bulk, access, x_drain)
            x_gate = row.gate_tracks[v.inp].cx
            x_in = x_gate + IN_FROM_GATE
            row.gate_tracks[v.inp] = _reach(rec, row.gate_tracks[v.inp], v.inp, x_in)
            row.sd_tracks[v.out] = _reach(rec, row.sd_tracks[v.out], v.out, v.x)
            rows.append((v, rec, row, x_in))
        inner = bounding([ring_inner(r, kind) for _, _, r, _ in rows])
        parts[kind] = (rows, inner)

    n_rows, n_inner = parts["nmos"]
    p_rows, p_inner = parts["pmos"]
    x1, x2 = min(n_inner.x1, p_inner.x1), max(n_inner.x2, p_inner.x2)
    n_ring = GuardRing("p", Box(x1, n_inner.y1, x2, n_inner.y2), nbulk)
    # the n+ ring's NWell keeps NW.f from the p+ ring
    p_y1 = n_ring.outer().y2 + tech.NWELL_TO_PTAP + tech.NWELL_ENCLOSE_NTAP + n_ring.activ_width()
    dy = p_y1 - p_inner.y1
    p_ring = GuardRing("n", Box(x1, p_y1, x2, p_inner.y2 + dy), pbulk)
    cell.rings += [n_ring, p_ring]
    top = p_ring.outer().y2 + tech.NWELL_ENCLOSE_NTAP

    for kind, d in (("nmos", 0), ("pmos", dy)):
        rows, _ = parts[kind]
        for _, rec, _, _ in rows:
            shifted_copy(cell, rec, 0, d)
    # the rails: each row's source tracks joined across the bank and on over
    # the ring's side to the bank's right edge
    for kind, rail, d, ring in (("nmos", lo, 0, n_ring), ("pmos", hi, dy, p_ring)):
        rows, _ = parts[kind]
        t = [r.sd_tracks[rail] for _, _, r, _ in rows]
        box = Box(min(b.x1 for b in t), t[0].y1 + d, ring.outer().x2, t[0].y2 + d)
        cell.pin("Metal2", box, rail)

    # lines and the input bus
    n_bottom = n_ring.inner.y1
    bus_y = {}
    for k, net in enumerate(inputs):
        bus_y[net] = n_bottom + k * BUS_PITCH
    if inputs and bus_y[inputs[-1]] + BUS_W > p_ring.inner.y2:
        raise RecordError(f"cell {name}: {len(inputs)} input bus tracks do not fit over the bank")
    half = LINE_W // 2
    bus_x = {net: [] for net in inputs}
    for (v, _, nrow, x_in), (_, _, prow, _) in zip(n_rows, p_rows):
        n_out, p_out = nrow.sd_tracks[v.out], prow.sd_tracks[v.out].moved(0, dy)
        n_gate, p_gate = nrow.gate_tracks[v.inp], prow.gate_tracks[v.inp].moved(0, dy)
        for t in (n_out, p_out):
            cell.via("Metal2", "Metal3", Box(v.x - V2 // 2, t.cy - V2 // 2, v.x - V2 // 2 + V2, t.cy - V2 // 2 + V2),
                     v.out, Metal2="x", Metal3="y")
        out_line = Box(v.x - half, n_out.cy - VIA_REACH, v.x - half + LINE_W, top)
        cell.shape("Metal3", out_line, v.out)
        cell.pin("Metal3", Box(out_line.x1, top - 600, out_line.x2, top), v.out)
        for t in (n_gate, p_gate):
            cell.via("Metal2", "Metal3", Box(x_in - V2 // 2, t.cy - V2 // 2, x_in - V2 // 2 + V2, t.cy - V2 // 2 + V2),
                     v.inp, Metal2="x", Metal3="y")
        by = bus_y[v.inp] + BUS_W // 2
        cell.via("Metal3", "Metal4", Box(x_in - V2 // 2, by - V2 // 2, x_in - V2 // 2 + V2, by - V2 // 2 + V2),
                 v.inp, Metal3="y", Metal4="x")
        cell.shape("Metal3", Box(x_in - half, min(n_gate.cy, by) - VIA_REACH, x_in - half + LINE_W,
                                 max(p_gate.cy, by) + VIA_REACH), v.inp)
        bus_x[v.inp].append(x_in)
    for net in inputs:
        y = bus_y[net]
        track = Box(x1 - n_ring.activ_width(), y, max(bus_x[net]) + VIA_REACH, y + BUS_W)
        cell.shape("Metal4", track, net)
        cell.pin("Metal4", Box(track.x1, y, track.x1 + 600, y + BUS_W), net)
    for x in nbulk_up:
        if not x1 < x < x2 or any(abs(x - v.x) < LINE_PITCH_MIN for v in invs):
            raise RecordError(f"cell {name}: a line of {nbulk} at x = {x} must lie inside the rings and "
                              f"{LINE_PITCH_MIN} nm from every inverter")
        side = n_ring.sides()[1]
        cy = (side.y1 + side.y2) // 2
        cell.via("Metal1", "Metal3", Box(x - V2 // 2, cy - V2 // 2, x - V2 // 2 + V2, cy - V2 // 2 + V2), nbulk,
                 Metal1="x", Metal2="y", Metal3="y")
        # M2.d: the stack's Metal2 pad alone is under the least area
        cell.shape("Metal2", Box(x - 200, cy - 200, x + 200, cy + 200), nbulk)
        cell.shape("Metal3", Box(x - half, cy - VIA_REACH, x - half + LINE_W, top), nbulk)
        cell.pin("Metal3", Box(x - half, top - 600, x - half + LINE_W, top), nbulk)
    return cell


def example(name="inverter_bank"):
    """Three inverters: two sharing input a (outputs y0, y1, one of them
    larger), one on input b."""
    invs = [Inverter("0", "a", "y0", 0, "0.6u", "0.6u"), Inverter("1", "a", "y1", 3040, "1u", "2u"),
            Inverter("2", "b", "y2", 4560, "0.6u", "0.6u")]
    return inverter_bank(name, invs)
