"""The drawer: a placement record as a klayout.db cell on the kit's SG13_dev PCells.

Runs in `klayout -zz -r` and in any Python with the klayout module; where the
SG13_dev library is not registered yet (plain Python), the kit's own PCell
library is imported from $PDK_ROOT. Terminal access points of a MOS PCell are
read from the variant's own Metal1 and GatPoly shapes (mos_access).
"""

import os
import shutil
import sys
import tempfile

import klayout.db as db

from ouray_tiles import tech
from ouray_tiles.record import Box, RecordError, via_layers, si_to_nm, nm_to_si


class DrawError(RuntimeError):
    """The kit or the drawer could not draw a record."""


def _kit_klayout_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrawError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    path = os.path.join(root, tech.KIT, "libs.tech", "klayout")
    if not os.path.isdir(path):
        raise DrawError(f"the kit's KLayout folder {path} does not exist")
    return path


def ensure_pcell_library():
    """Register SG13_dev (the kit's PCells) unless KLayout already has it."""
    if db.Library.library_by_name(tech.PCELL_LIBRARY) is not None:
        return
    base = _kit_klayout_dir()
    for sub in ("python", os.path.join("python", "pycell4klayout-api", "source", "python")):
        p = os.path.join(base, sub)
        if p not in sys.path:
            sys.path.append(p)
    # The kit's library writes preprocessed modules under fixed names in the
    # temporary folder and deletes them after loading, so two builds at once
    # (the sign-off runs its faults side by side) remove each other's files:
    # each import gets a private temporary folder of its own.
    saved = tempfile.tempdir
    private = tempfile.mkdtemp(prefix="ouray-pycells-")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)
    if db.Library.library_by_name(tech.PCELL_LIBRARY) is None:
        raise DrawError(f"the kit's PCell library {tech.PCELL_LIBRARY} did not register")


def new_layout(kit=tech.KIT):
    tech.check_kit(kit)
    ensure_pcell_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = tech.TECHNOLOGY
    return layout


def _layer(layout, spec):
    return layout.layer(*spec)


def _dbox(b):
    return db.Box(b.x1, b.y1, b.x2, b.y2)


_ORIENT = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
           "MX": (0, True), "MY": (2, True)}


def placement(orient, x, y):
    """The klayout transformation of a record's orientation and position (nm)."""
    rot, mirror = _ORIENT[orient]
    return db.Trans(rot, mirror, x, y)


# PCells

def pcell_parameters(params):
    """The parameters given to the kit's PCell: all but m, which only the
    SPICE multiplies (the drawer places each device once)."""
    return {k: str(v) for k, v in params.items() if k != "m"}


def device_tag(kind, params):
    """tech.PROP_DEVICE of a kit device: "KIND NAME=VALUE ..." in name order."""
    return " ".join([kind] + [f"{k}={v}" for k, v in sorted(pcell_parameters(params).items())])


def pcell_variant(layout, kind, params, owner="?"):
    """The kit PCell variant for a device; fails where the kit refuses it or
    does not take a parameter (the kit's PCells drop an unknown name unsaid)."""
    pcell_params = pcell_parameters(params)
    lib = db.Library.library_by_name(tech.PCELL_LIBRARY)
    decl = lib.layout().pcell_declaration(kind) if lib is not None else None
    if decl is None:
        raise DrawError(f"cell {owner}: the kit has no PCell {kind} in {tech.PCELL_LIBRARY}")
    known = {p.name for p in decl.get_parameters()}
    unknown = sorted(k for k in pcell_params if k not in known)
    if unknown:
        raise DrawError(f"cell {owner}: the kit's {kind} PCell takes no parameter "
                        f"{', '.join(unknown)} (it takes {', '.join(sorted(known))})")
    cell = layout.create_cell(kind, tech.PCELL_LIBRARY, pcell_params)
    if cell is None:
        raise DrawError(f"cell {owner}: the kit has no PCell {kind} in {tech.PCELL_LIBRARY}")
    got = cell.pcell_parameters_by_name()
    for k, v in pcell_params.items():
        if k in ("w", "l") and si_to_nm(got.get(k, "0")) != si_to_nm(v):
            raise DrawError(f"cell {owner}: the kit's {kind} PCell drew {k}={got.get(k)!r} for {v!r}")
        if k == "ng" and str(got.get(k)) != str(v):
            raise DrawError(f"cell {owner}: the kit's {kind} PCell drew ng={got.get(k)!r} for {v!r}")
    if kind in tech.MOS_MODELS:
        gates = db.Region(cell.begin_shapes_rec(_layer(layout, tech.LAYERS["GatPoly"]))) & \
            db.Region(cell.begin_shapes_rec(_layer(layout, tech.LAYERS["Activ"])))
        ng = int(pcell_params.get("ng", "1"))
        if gates.merged().count() != ng:
            raise DrawError(f"cell {owner}: the kit's {kind} PCell drew {gates.merged().count()} gates "
                            f"for ng={ng}")
        # each channel (GatPoly over Activ) must be l long and w/ng wide, as the SPICE says
        want = (si_to_nm(pcell_params["l"]), si_to_nm(pcell_params["w"]) // ng)
        for g in gates.merged().each():
            got_lw = (g.bbox().width(), g.bbox().height())
            if got_lw != want:
                raise DrawError(f"cell {owner}: the kit's {kind} PCell drew a channel of l x w = "
                                f"{got_lw[0]} x {got_lw[1]} nm for {want[0]} x {want[1]} nm")
        conts = db.Region(cell.begin_shapes_rec(_layer(layout, tech.LAYERS["Cont"])))
        if conts.is_empty():
            raise DrawError(f"cell {owner}: the kit's {kind} PCell drew a device with no contacts")
    return cell


_ACCESS = {}
_SCRATCH = []


def _boxes(cell, layout, layer):
    region = db.Region(cell.begin_shapes_rec(_layer(layout, tech.LAYERS[layer]))).merged()
    out = [Box(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in region.each()]
    return sorted(out, key=lambda b: (b.x1, b.y1))


def mos_access(kind, w, l, ng):
    """Where a MOS PCell variant can be reached, read from its own shapes (nm,
    in the variant's frame): strips (Metal1 over source and drain, left to
    right: source, drain, source ...), gates (GatPoly fingers), activ, bbox,
    thick_ox (its ThickGateOx, a thick-oxide device's, else None)."""
    key = (kind, w, l, str(ng))
    if key not in _ACCESS:
        if not _SCRATCH:
            _SCRATCH.append(new_layout())
        layout = _SCRATCH[0]
        cell = pcell_variant(layout, kind, {"w": w, "l": l, "ng": str(ng)}, owner=f"{kind} {w}/{l}/{ng}")
        strips = _boxes(cell, layout, "Metal1")
        gates = _boxes(cell, layout, "GatPoly")
        activ = _boxes(cell, layout, "Activ")
        if len(strips) != int(ng) + 1 or len(gates) != int(ng) or len(activ) != 1:
            raise DrawError(f"the kit's {kind} PCell {w}/{l}/ng={ng} has {len(strips)} Metal1 strips, "
                            f"{len(gates)} gates and {len(activ)} Activ regions: the library expects "
                            f"{int(ng) + 1}, {ng} and 1")
        bb = cell.bbox()
        # the thick-oxide device's ThickGateOx (nmosHV), which a guard ring keeps TGO.b from
        tgo = _boxes(cell, layout, "ThickGateOx")
        _ACCESS[key] = {"strips": strips, "gates": gates, "activ": activ[0],
                        "bbox": Box(bb.left, bb.bottom, bb.right, bb.top),
                        "thick_ox": tgo[0] if len(tgo) == 1 else None}
    return _ACCESS[key]


# cells

def _draw_ring(layout, kcell, ring):
    for side in ring.sides():
        for layer in ("Activ", "Metal1"):
            kcell.shapes(_layer(layout, tech.LAYERS[layer])).insert(_dbox(side))
    for c in ring.contacts():
        kcell.shapes(_layer(layout, tech.LAYERS["Cont"])).insert(_dbox(c))
    outer = ring.outer()
    if ring.kind == "p":
        g = tech.PSD_ENCLOSE_PTAP
        hole = ring.inner.grown(-g)
        psd = db.Region(_dbox(outer.grown(g))) - db.Region(_dbox(hole))
        kcell.shapes(_layer(layout, tech.LAYERS["pSD"])).insert(psd)
    else:
        kcell.shapes(_layer(layout, tech.LAYERS["NWell"])).insert(_dbox(outer.grown(tech.NWELL_ENCLOSE_NTAP)))


def _label_shape(rec, port):
    metal = [s for s in rec.shapes if s.net == port and s.layer in tech.METALS]
    pinned = [s for s in metal if s.pin]
    if pinned:
        return pinned[0].layer, pinned[0].box
    if metal:
        return metal[0].layer, metal[0].box
    for ring in rec.rings:
        if ring.net == port:
            return "Metal1", ring.sides()[0]
    raise RecordError(f"cell {rec.name}: port {port} is on no metal shape")


def matched_tags(rec):
    """The tech.PROP_MATCHED value of each unit of a declared matched set:
    "ROW/SET: UNIT UNIT~ ...", '~' after a unit drawn mirrored."""
    tags = {}
    for row in rec.rows:
        for ms in row.matched:
            members = " ".join(u + ("~" if u in ms.mirrored else "") for u in ms.units)
            for u in ms.units:
                tags[u] = f"{row.name}/{ms.name}: {members}"
    return tags


def draw_cell(layout, rec, top=True, drawn=None):
    """Draw a record (and the records it instances, once each); label its
    ports on metal when it is the top cell. Returns the klayout cell."""
    drawn = {} if drawn is None else drawn
    if rec.name in drawn:
        return drawn[rec.name]
    kcell = layout.create_cell(rec.name)
    matched = matched_tags(rec)
    for d in rec.devices:
        variant = pcell_variant(layout, d.kind, d.params, owner=rec.name)
        inst = kcell.insert(db.CellInstArray(variant.cell_index(), placement(d.orient, d.x, d.y)))
        inst.set_property(tech.PROP_UNIT, d.name)
        inst.set_property(tech.PROP_DEVICE, device_tag(d.kind, d.params))
        inst.set_property(tech.PROP_PLACE, f"{d.orient} {d.x} {d.y}")
        if d.name in matched:
            inst.set_property(tech.PROP_MATCHED, matched[d.name])
    for inst in rec.instances:
        child = draw_cell(layout, inst.cell, top=False, drawn=drawn)
        kcell.insert(db.CellInstArray(child.cell_index(), placement(inst.orient, inst.x, inst.y)))
    for s in rec.shapes:
        kcell.shapes(_layer(layout, tech.LAYERS[s.layer])).insert(_dbox(s.box))
    for v in rec.vias:
        for layer, boxes in via_layers(v):
            for b in boxes:
                kcell.shapes(_layer(layout, tech.LAYERS[layer])).insert(_dbox(b))
    for ring in rec.rings:
        _draw_ring(layout, kcell, ring)
    if top:
        for port in rec.ports:
            layer, box = _label_shape(rec, port)
            kcell.shapes(_layer(layout, tech.PIN_LAYERS[layer])).insert(_dbox(box))
            for spec in (tech.PIN_LAYERS[layer], tech.TEXT_LAYERS[layer]):
                kcell.shapes(_layer(layout, spec)).insert(db.Text(port, db.Trans(box.cx, box.cy)))
    drawn[rec.name] = kcell
    return kcell


def write_gds(rec, path, kit=tech.KIT):
    """Draw a validated record into a new layout and write it as GDS."""
    rec.validate()
    layout = new_layout(kit)
    kcell = draw_cell(layout, rec)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path, db.SaveLayoutOptions())
    return kcell


def cell_bbox_nm(rec, kit=tech.KIT):
    """The bounding box (nm, the record's own frame) of a record drawn as the
    top cell of a fresh layout: KLayout's cell.bbox(), every layer included
    (the guard rings' pSD and NWell too), the box the sign-off measures."""
    layout = new_layout(kit)
    bb = draw_cell(layout, rec).bbox()
    if bb.empty():
        raise DrawError(f"cell {rec.name}: the drawn cell is empty and has no bounding box")
    return Box(bb.left, bb.bottom, bb.right, bb.top)


__all__ = ["DrawError", "ensure_pcell_library", "new_layout", "pcell_variant", "pcell_parameters",
           "device_tag", "placement", "mos_access",
           "draw_cell", "write_gds", "nm_to_si"]
