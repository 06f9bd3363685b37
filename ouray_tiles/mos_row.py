"""A row of MOS PCells in one diffusion, routed on two metals: the shared
builder of the pair, mirror and switch cells.

Units abut: each unit's last source/drain strip is the next unit's first, so
they must carry one net. Above the diffusion every unit's gate fingers are
joined by a poly bar with one contact a finger and a Metal1 bar; each gate net
has a Metal2 track above the row. Below the top of the diffusion each
source/drain net has a Metal2 track, and every strip drops a Via1 on its own
net's track (strips run past other tracks on Metal1). A dummy unit's gate bar
runs over its outer strip and ties to it: the finger is off (gate on its own
source and drain) and LVS drops it as shorted.

Lengths in nm; y = 0 is the top of the diffusion (yt).
"""

from dataclasses import dataclass, field

from ouray_tiles import tech
from ouray_tiles.record import (Box, Cell, Device, DeviceRow, GuardRing, MatchedSet, bounding, nm_to_si, place_box,
                                union_area)

# Gate contact stack above the diffusion (Cnt.e: contact on poly 140 nm from
# Activ; the Metal1 bar keeps M1.b, 180 nm, from the strips' ends at yt).
GATE_CONT_Y1 = 180
GATE_CONT_Y2 = GATE_CONT_Y1 + tech.CUTS["Cont"]["size"]
POLY_ENC = tech.ENCLOSURE[("GatPoly", "Cont")][0]
M1_GATE_ENDCAP = tech.ENCLOSURE[("Metal1", "Cont")][1]
VIA1 = tech.CUTS["Via1"]["size"]
M2_PITCH = tech.WIDTH["Metal2"] + tech.SPACE["Metal2"]
M2_ENC = tech.ENCLOSURE[("Metal2", "Via1")][0]
M1_VIA_SIDE, M1_VIA_END = tech.ENCLOSURE[("Metal1", "Via1")]
# first gate track: its via sits on the gate bar, Metal1 at GATE_CONT_Y1 with
# the V1.c side enclosure below the cut
GATE_TRACK0_Y1 = GATE_CONT_Y1 + M1_VIA_SIDE - M2_ENC
# first source/drain track: its via's Metal1 endcap (V1.c1) ends at yt
SD_TRACK0_Y2 = -M1_VIA_END + M2_ENC


@dataclass
class Unit:
    """One PCell in the row: ng fingers, a net for each of its ng + 1 strips."""
    name: str
    ng: int
    strips: list
    gate: str
    dummy: bool = False
    diode: bool = False     # drain tied to gate (a mirror's reference): inner strips rise to the gate bar


@dataclass
class Row:
    activ: Box
    metal1: Box
    poly: Box
    gate_tracks: dict = field(default_factory=dict)
    sd_tracks: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    thick_ox: Box = None    # the ThickGateOx of a thick-oxide row (nmosHV), else None


def gate_track_box(k, x1, x2):
    y1 = GATE_TRACK0_Y1 + k * M2_PITCH
    return Box(x1, y1, x2, y1 + tech.WIDTH["Metal2"])


def sd_track_box(j, x1, x2):
    y2 = SD_TRACK0_Y2 - j * M2_PITCH
    return Box(x1, y2 - tech.WIDTH["Metal2"], x2, y2)


def _area_kept(track):
    """A Metal2 track lengthened about its centre to M2.d's least area."""
    need = -(-tech.AREA_NM2["Metal2"] // track.height)
    if track.width >= need:
        return track
    grow = -(-(need - track.width) // (2 * tech.GRID_NM)) * tech.GRID_NM
    return track.grown(grow, 0)


def draw_row(cell, access, kind, finger_nm, l, units, gate_nets, sd_nets, bulk, x0=0, row_name=None,
             matched=None):
    """Place and route units in cell (a record). access(kind, w, l, ng) gives a
    PCell variant's strips, gates and activ (draw.mos_access). gate_nets and
    sd_nets order the tracks (first nearest the diffusion). A row named by
    row_name whose ends are dummies is declared with its matched sets:
    matched (a list of record.MatchedSet), or by default row_matched_sets.
    Returns a Row."""
    w_of = lambda ng: nm_to_si(finger_nm * ng)
    placed = []
    x = x0
    prev = None
    for u in units:
        if len(u.strips) != u.ng + 1:
            raise ValueError(f"unit {u.name}: {u.ng} fingers need {u.ng + 1} strip nets")
        acc = access(kind, w_of(u.ng), l, u.ng)
        if prev is not None:
            p_unit, p_acc, p_x = prev
            if p_unit.strips[-1] != u.strips[0]:
                raise ValueError(f"units {p_unit.name} and {u.name} share a strip but name "
                                 f"{p_unit.strips[-1]} and {u.strips[0]}")
            x = p_x + p_acc["strips"][-1].x1 - acc["strips"][0].x1
        y = -acc["activ"].y2
        placed.append((u, acc, x))
        prev = (u, acc, x)
        s_nets, d_nets = u.strips[0::2], u.strips[1::2]
        if len(set(s_nets)) != 1 or len(set(d_nets)) != 1:
            raise ValueError(f"unit {u.name}: a PCell has one source and one drain net, got {u.strips}")
        cell.devices.append(Device(u.name, kind, {"w": w_of(u.ng), "l": l, "ng": str(u.ng)},
                                   {"d": d_nets[0], "g": u.gate, "s": s_nets[0], "b": bulk},
                                   x=x, y=y, dummy=u.dummy))
    strips, m1, poly = [], [], []
    gate_vias = {n: [] for n in gate_nets}
    sd_vias = {n: [] for n in sd_nets}
    for k, (u, acc, x) in enumerate(placed):
        y = -acc["activ"].y2
        ustrips = [place_box(s, "R0", x, y) for s in acc["strips"]]
        gates = [place_box(g, "R0", x, y) for g in acc["gates"]]
        poly += gates
        m1 += ustrips
        for s, net in zip(ustrips, u.strips):
            strips.append((s, net))
        # gate contacts, poly bar and Metal1 bar
        for g in gates:
            cut = Box(g.cx - 80, GATE_CONT_Y1, g.cx + 80, GATE_CONT_Y2)
            cell.via("GatPoly", "Metal1", cut, u.gate)
        # the bar reaches down to the fingers' ends (short where the PCell's
        # fingers end below the contact's enclosure) and keeps Gat.d from Activ
        bar_y1 = max(min(GATE_CONT_Y1 - POLY_ENC, min(g.y2 for g in gates)), tech.GATPOLY_TO_ACTIV)
        bar_poly = Box(gates[0].cx - 80 - POLY_ENC, bar_y1,
                       gates[-1].cx + 80 + POLY_ENC, GATE_CONT_Y2 + POLY_ENC)
        bar_m1 = Box(gates[0].cx - 80 - M1_GATE_ENDCAP, GATE_CONT_Y1,
                     gates[-1].cx + 80 + M1_GATE_ENDCAP, GATE_CONT_Y2)
        cell.shape("GatPoly", bar_poly, u.gate)
        poly.append(bar_poly)
        if u.dummy:
            # tie the dummy's gate to its outer strip, over the diffusion's end
            outer = ustrips[0] if u is placed[0][0] else ustrips[-1]
            if u.strips[0 if u is placed[0][0] else -1] != u.gate:
                raise ValueError(f"dummy {u.name}: its gate {u.gate} must be its outer strip's net")
            bar_m1 = bar_m1.union(Box(outer.x1, GATE_CONT_Y1, outer.x2, GATE_CONT_Y2))
            riser = Box(outer.x1, outer.y2, outer.x2, GATE_CONT_Y1)
            cell.shape("Metal1", riser, u.gate)
            m1.append(riser)
        else:
            if u.diode:
                # the inner strips (under the unit's own gate bar) on the gate's
                # net rise on Metal1 to the bar: a diode-connected device
                inner = [st for st, net in zip(ustrips[1:-1], u.strips[1:-1]) if net == u.gate]
                if not inner:
                    raise ValueError(f"unit {u.name}: a diode needs an inner strip on its gate net {u.gate}")
                for st in inner:
                    riser = Box(st.x1, st.y2, st.x2, GATE_CONT_Y1)
                    cell.shape("Metal1", riser, u.gate)
                    m1.append(riser)
            gate_vias[u.gate].append((bar_m1.cx // 5) * 5)
            pad0 = Box(bar_m1.cx - VIA1 // 2 - M1_VIA_END, GATE_CONT_Y1, bar_m1.cx + VIA1 // 2 + M1_VIA_END,
                       GATE_CONT_Y1 + VIA1 + 2 * M1_VIA_SIDE)
            # M1.d: a one-finger gate bar is lengthened on both sides, no
            # nearer a neighbour's shared strip centre than half of M1.b
            half_space = tech.SPACE["Metal1"] // 2
            left = ustrips[0].cx + half_space if k > 0 else None
            right = ustrips[-1].cx - half_space if k + 1 < len(placed) else None
            while union_area([bar_m1, pad0]) < tech.AREA_NM2["Metal1"]:
                bar_m1 = bar_m1.grown(tech.GRID_NM, 0)
                if (left is not None and bar_m1.x1 < left) or (right is not None and bar_m1.x2 > right):
                    raise ValueError(f"unit {u.name}: its one-finger gate bar needs M1.d's area and would come "
                                     f"within M1.b of a neighbour's: give it two fingers")
        cell.shape("Metal1", bar_m1, u.gate)
        m1.append(bar_m1)
    # source/drain vias, one per strip on its net's track
    for s, net in strips:
        if net not in sd_vias:
            raise ValueError(f"strip net {net} has no source/drain track")
        if s.x1 in [v[0] for v in sd_vias[net]]:
            continue
        sd_vias[net].append((s.x1, s))
    row = Row(activ=bounding([place_box(a["activ"], "R0", x, -a["activ"].y2) for _, a, x in placed]),
              metal1=Box(0, 0, 0, 0), poly=bounding(poly))
    tgo = [place_box(a["thick_ox"], "R0", x, -a["activ"].y2) for _, a, x in placed if a.get("thick_ox")]
    if tgo:
        row.thick_ox = bounding(tgo)
    half = VIA1 // 2
    for j, net in enumerate(sd_nets):
        track = sd_track_box(j, 0, 0)
        xs = []
        for _, s in sd_vias[net]:
            cut = Box(s.cx - half, track.y1 + M2_ENC, s.cx - half + VIA1, track.y2 - M2_ENC)
            cell.via("Metal1", "Metal2", cut, net, Metal1="y", Metal2="x")
            pad = cut.grown(M1_VIA_SIDE, M1_VIA_END)
            if union_area([s, pad]) < tech.AREA_NM2["Metal1"]:
                # M1.d: lengthen the strip's Metal1 downward until it has its area
                while union_area([s, pad]) < tech.AREA_NM2["Metal1"]:
                    pad = Box(pad.x1, pad.y1 - tech.GRID_NM, pad.x2, pad.y2)
                cell.shape("Metal1", pad, net)
            m1.append(pad)
            if pad.y1 < s.y1:
                ext = Box(s.x1, pad.y1, s.x2, s.y1)
                cell.shape("Metal1", ext, net)
            xs.append(s.cx)
        if xs:
            box = _area_kept(sd_track_box(j, min(xs) - half - M1_VIA_END, max(xs) - half + VIA1 + M1_VIA_END))
            cell.shape("Metal2", box, net)
            row.sd_tracks[net] = box
    for k, net in enumerate(gate_nets):
        track = gate_track_box(k, 0, 0)
        xs = gate_vias.get(net, [])
        for xc in xs:
            cut = Box(xc - half, track.y1 + M2_ENC, xc - half + VIA1, track.y2 - M2_ENC)
            cell.via("Metal1", "Metal2", cut, net, Metal1="x", Metal2="x")
            pad = cut.grown(M1_VIA_END, M1_VIA_SIDE)
            m1.append(pad)
            if k:
                riser = Box(xc - half - M1_VIA_SIDE, GATE_CONT_Y1, xc - half + VIA1 + M1_VIA_SIDE, pad.y1)
                cell.shape("Metal1", riser, net)
        if xs:
            box = _area_kept(gate_track_box(k, min(xs) - half - M1_VIA_END, max(xs) - half + VIA1 + M1_VIA_END))
            cell.shape("Metal2", box, net)
            row.gate_tracks[net] = box
    row.metal1 = bounding(m1)
    row.devices = [u.name for u, _, _ in placed]
    if row_name and placed[0][0].dummy and placed[-1][0].dummy:
        sets = row_matched_sets([u for u, _, _ in placed]) if matched is None else list(matched)
        cell.rows.append(DeviceRow(row_name, row.devices, (placed[0][0].name, placed[-1][0].name), matched=sets))
    return row


def row_matched_sets(units):
    """The matched sets of a row of units between two end dummies: every unit
    that is not a dummy (the row's units are drawn alike), and the two end
    dummies, the right one the mirror image of the left."""
    inner = [u.name for u in units[1:-1] if not u.dummy]
    sets = [MatchedSet("units", tuple(inner))] if len(inner) > 1 else []
    return sets + [MatchedSet("ends", (units[0].name, units[-1].name), mirrored=(units[-1].name,))]


def ring_inner(row, kind):
    """The least box inside a guard ring around a row: Act.b and pSD.d (or
    pSD.d1 for the n+ ring beside a PMOS's pSD) at the sides, pSD.j (PFET:
    pSD.i) above and below the gates, Gat.d from the poly, M1.b from Metal1;
    for a thick-oxide row (nmosHV) pSD.j1, and TGO.b from its ThickGateOx."""
    side = max(tech.SPACE["Activ"], tech.PSD_TO_NACTIV + tech.PSD_ENCLOSE_PTAP)
    if kind == "pmos":
        side = max(side, 180 + 30)   # the PCell's pSD reaches 180 nm past Activ; pSD.d1 30 nm
    ends = tech.PSD_TO_NGATE + tech.PSD_ENCLOSE_PTAP   # pSD.j (NMOS) / pSD.i + pSD.d1 (PMOS)
    if kind == "nmosHV":
        ends = tech.PSD_TO_NGATE_HV + tech.PSD_ENCLOSE_PTAP   # pSD.j1
    a, m, p = row.activ, row.metal1, row.poly
    x1 = min(a.x1 - side, m.x1 - tech.SPACE["Metal1"], p.x1 - tech.GATPOLY_TO_ACTIV)
    x2 = max(a.x2 + side, m.x2 + tech.SPACE["Metal1"], p.x2 + tech.GATPOLY_TO_ACTIV)
    y1 = min(a.y1 - ends, m.y1 - tech.SPACE["Metal1"], p.y1 - tech.GATPOLY_TO_ACTIV)
    y2 = max(a.y2 + ends, m.y2 + tech.SPACE["Metal1"], p.y2 + tech.GATPOLY_TO_ACTIV)
    t = row.thick_ox
    if t is not None:
        # TGO.b: the ring's Activ, outside the thick oxide, starts at this box's edge
        x1, y1 = min(x1, t.x1 - tech.TGO_TO_ACTIV), min(y1, t.y1 - tech.TGO_TO_ACTIV)
        x2, y2 = max(x2, t.x2 + tech.TGO_TO_ACTIV), max(y2, t.y2 + tech.TGO_TO_ACTIV)
    g = tech.GRID_NM
    return Box((x1 // g) * g, (y1 // g) * g, -((-x2) // g) * g, -((-y2) // g) * g)


def ringed_row(cell, access, kind, finger_nm, l, units, gate_nets, sd_nets, bulk, inner_x1=0, row_name=None,
               matched=None):
    """draw_row inside its guard ring (p+ for NMOS and nmosHV, n+ in NWell for PMOS, on
    the bulk net), placed so that the ring's hole starts at x = inner_x1.
    Returns (row, ring)."""
    trial = Cell("trial", ports=[])
    probe = draw_row(trial, access, kind, finger_nm, l, units, gate_nets, sd_nets, bulk)
    x0 = inner_x1 + probe.activ.x1 - ring_inner(probe, kind).x1
    row = draw_row(cell, access, kind, finger_nm, l, units, gate_nets, sd_nets, bulk, x0=x0, row_name=row_name,
                   matched=matched)
    ring = GuardRing("n" if kind == "pmos" else "p", ring_inner(row, kind), bulk)
    cell.rings.append(ring)
    return row, ring


def shifted_copy(dst, src, dx, dy):
    """Copy the devices, shapes, vias, rings and rows of record src into dst,
    moved by (dx, dy): a row drawn at y = 0 placed elsewhere."""
    for d in src.devices:
        dst.devices.append(Device(d.name, d.kind, dict(d.params), dict(d.nets), d.x + dx, d.y + dy, d.orient, d.dummy))
    for sh in src.shapes:
        dst.shape(sh.layer, sh.box.moved(dx, dy), sh.net, sh.pin)
    for v in src.vias:
        dst.via(v.bottom, v.top, v.box.moved(dx, dy), v.net, **v.ends)
    for r in src.rings:
        dst.rings.append(GuardRing(r.kind, r.inner.moved(dx, dy), r.net))
    dst.rows.extend(src.rows)


def moved_row(row, dx, dy):
    """A Row's boxes moved by (dx, dy)."""
    return Row(activ=row.activ.moved(dx, dy), metal1=row.metal1.moved(dx, dy), poly=row.poly.moved(dx, dy),
               gate_tracks={n: b.moved(dx, dy) for n, b in row.gate_tracks.items()},
               sd_tracks={n: b.moved(dx, dy) for n, b in row.sd_tracks.items()},
               devices=list(row.devices),
               thick_ox=None if row.thick_ox is None else row.thick_ox.moved(dx, dy))


def widen_track(cell, track, net, x1, x2):
    """Lengthen a Metal2 track of the record to cover x1..x2; returns the new box."""
    for sh in cell.shapes:
        if sh.layer == "Metal2" and sh.net == net and sh.box == track:
            sh.box = Box(min(track.x1, x1), track.y1, max(track.x2, x2), track.y2)
            return sh.box
    raise ValueError(f"cell {cell.name}: no Metal2 track of {net} at {track.as_tuple()}")
