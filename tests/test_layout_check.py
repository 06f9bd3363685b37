"""The library's layout check (ouray_tiles.layout_check) on small GDS files
drawn here with klayout.db into a tmp folder: guard rings (contact pitch at
its limit, a gap in the Activ, the wrong ring type in both orders), device
rows with a dummy at one end only (each end), capacitor arrays missing a
corner or an edge dummy or with a dummy joined to an inner unit, matched
units with a gate or source contact fewer (on either unit), a pair equal up
to its declared mirroring, a declared unit not drawn; the comparator
flattened (its tags gone), with and without a removed gate contact, against
the same drawn with its hierarchy, and one untagged MOS among tagged ones; a
missing or garbled GDS or matched-set tag; and the listed cells as
scripts/build.py builds them (the command, all six items). Item 6, the kit
devices, is tested in tests/test_kit_devices.py."""

import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from ouray_tiles import draw, layout_check, mos_row, tech
from ouray_tiles.mos_row import Unit, ringed_row
from ouray_tiles.record import Cell, MatchedSet

CONT = tech.CUTS["Cont"]["size"]                       # Cnt.a, 160 nm
ENC = tech.ENCLOSURE[("Activ", "Cont")][0]              # Cnt.c, 70 nm
RING_W = CONT + 2 * ENC                                 # the library's ring width, 300 nm
PITCH = CONT + tech.CUTS["Cont"]["space"]               # the contact pitch, 340 nm


def new_cell(name="t"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def put(layout, cell, layer, *boxes):
    shapes = cell.shapes(layout.layer(*tech.LAYERS[layer]))
    for b in boxes:
        shapes.insert(b if isinstance(b, (db.Box, db.Region)) else db.Box(*b))


def write(layout, tmp_path, name="t"):
    path = str(tmp_path / f"{name}.gds")
    layout.write(path)
    return path


def problems(path, name="t"):
    return layout_check.check_gds(path, name).problems


# rings

def spread(a, b):
    """Cut starts from a to b, both included, no two more than PITCH apart."""
    n = max(1, -(-(b - a) // PITCH))
    return [a + (k * (b - a) // n) // 5 * 5 for k in range(n)] + [b]


def draw_ring(layout, cell, kind, inner, bottom_gap=None, activ_slot=False, well_hole=False, metal_slot=False):
    """A ring of RING_W around inner (x1, y1, x2, y2): Activ and Metal1 sides,
    contacts on the centre line (the bottom side's first two bottom_gap apart,
    centre to centre), pSD (kind p) or NWell (kind n; with well_hole only over
    the ring, leaving what it encloses outside the well). activ_slot cuts a
    300 nm gap in the top side; metal_slot cuts one of 1000 nm in the top
    side's Metal1 only."""
    x1, y1, x2, y2 = inner
    ox1, oy1, ox2, oy2 = x1 - RING_W, y1 - RING_W, x2 + RING_W, y2 + RING_W
    ring = db.Region(db.Box(ox1, oy1, ox2, oy2)) - db.Region(db.Box(*inner))
    slot = db.Box((x1 + x2) // 2 - 150, y2, (x1 + x2) // 2 + 150, oy2)
    if activ_slot:
        ring -= db.Region(slot)
    put(layout, cell, "Activ", ring)
    wide_slot = db.Box((x1 + x2) // 2 - 500, y2, (x1 + x2) // 2 + 500, oy2)
    put(layout, cell, "Metal1", ring - db.Region(wide_slot) if metal_slot else ring)
    xl, xr, yb, yt = ox1 + ENC, ox2 - ENC - CONT, oy1 + ENC, oy2 - ENC - CONT
    bottom = spread(xl, xr) if bottom_gap is None else [xl] + spread(xl + bottom_gap, xr)
    starts = {(x, yb) for x in bottom} | {(x, yt) for x in spread(xl, xr)}
    starts |= {(x, y) for x in (xl, xr) for y in spread(yb, yt)}
    for x, y in starts:
        c = db.Box(x, y, x + CONT, y + CONT)
        if not (activ_slot and c.overlaps(slot)):
            put(layout, cell, "Cont", c)
    if kind == "p":
        put(layout, cell, "pSD", db.Region(db.Box(ox1, oy1, ox2, oy2).enlarged(30, 30))
            - db.Region(db.Box(*inner).enlarged(-30, -30)))
    else:
        well = db.Region(db.Box(ox1, oy1, ox2, oy2).enlarged(240, 240))
        put(layout, cell, "NWell", well - db.Region(db.Box(*inner)) if well_hole else well)


def draw_mos(layout, cell, kind, x, y, nwell_island=False, tagged=True):
    """A one-finger MOS of plain boxes: 1000 x 500 nm Activ at (x, y), a
    130 nm gate across it; a PMOS has pSD over its Activ (and, with
    nwell_island, its own NWell 310 nm round it). Drawn in a cell of its own
    placed with the drawer's unit tag, as the drawer places a kit PCell;
    with tagged False, drawn into cell itself with no tag."""
    home = layout.create_cell(f"mos_{kind}_{x}_{y}") if tagged else cell
    put(layout, home, "Activ", (x, y, x + 1000, y + 500))
    put(layout, home, "GatPoly", (x + 435, y - 200, x + 565, y + 700))
    if kind == "pmos":
        put(layout, home, "pSD", (x - 180, y - 180, x + 1180, y + 680))
        if nwell_island:
            put(layout, home, "NWell", (x - 310, y - 310, x + 1310, y + 810))
    if tagged:
        inst = cell.insert(db.CellInstArray(home.cell_index(), db.Trans()))
        inst.set_property(tech.PROP_UNIT, f"M{x}_{y}")


def ring_case(tmp_path, bottom_gap=None, activ_slot=False, metal_slot=False):
    """An NMOS in a p+ ring whose bottom side spans 4 pitches plus bottom_gap."""
    layout, cell = new_cell()
    gap = PITCH if bottom_gap is None else bottom_gap
    # centre-line span of a side = inner width + RING_W; 4 pitches on the sides
    inner = (0, 0, 4 * PITCH + gap - RING_W, 4 * PITCH - RING_W)
    draw_ring(layout, cell, "p", inner, bottom_gap, activ_slot, metal_slot=metal_slot)
    draw_mos(layout, cell, "nmos", 300, 300)
    return write(layout, tmp_path)


@pytest.mark.parametrize("gap_nm", [tech.RING_CONT_PITCH_MAX_NM - 5, tech.RING_CONT_PITCH_MAX_NM])
def test_ring_contacts_at_or_under_the_pitch_limit_pass(tmp_path, gap_nm):
    report = layout_check.check_gds(ring_case(tmp_path, bottom_gap=gap_nm), "t")
    assert report.problems == []
    assert report.rings == {"p": 1, "n": 0} and report.gates == 1


def test_ring_contacts_just_over_the_pitch_limit_fail(tmp_path):
    found = problems(ring_case(tmp_path, bottom_gap=tech.RING_CONT_PITCH_MAX_NM + 5))
    assert len(found) == 1 and "guard ring" in found[0] and "contact" in found[0]


def test_ring_contacts_not_under_metal1_do_not_count(tmp_path):
    found = problems(ring_case(tmp_path, metal_slot=True))
    assert len(found) == 1 and "guard ring" in found[0] and "contacts" in found[0], found


def test_ring_with_a_gap_in_its_activ_fails(tmp_path):
    found = problems(ring_case(tmp_path, activ_slot=True))
    assert any("guard ring" in p and "NMOS gate" in p for p in found), found


def test_nmos_in_an_n_ring_fails_as_the_wrong_type(tmp_path):
    layout, cell = new_cell()
    draw_ring(layout, cell, "n", (0, 0, 2400, 1700), well_hole=True)
    draw_mos(layout, cell, "nmos", 700, 600)
    found = problems(write(layout, tmp_path))
    assert len(found) == 1 and "NMOS gate" in found[0] and "guard ring" in found[0] and "wrong type" in found[0]


def test_pmos_in_a_p_ring_fails_as_the_wrong_type(tmp_path):
    layout, cell = new_cell()
    draw_ring(layout, cell, "p", (0, 0, 2400, 1700))
    draw_mos(layout, cell, "pmos", 700, 600, nwell_island=True)
    found = problems(write(layout, tmp_path))
    assert len(found) == 1 and "PMOS gate" in found[0] and "guard ring" in found[0] and "wrong type" in found[0]


def test_pmos_in_an_n_ring_passes(tmp_path):
    layout, cell = new_cell()
    draw_ring(layout, cell, "n", (0, 0, 2400, 1700))
    draw_mos(layout, cell, "pmos", 700, 600)
    report = layout_check.check_gds(write(layout, tmp_path), "t")
    assert report.problems == [] and report.rings == {"p": 0, "n": 1}


# device rows

def row_case(tmp_path, left=True, right=True, untie_left=False, turned=False):
    """An NMOS row MDL MA MB MDR of kit PCells in a p+ ring (mos_row), declared
    as a row (with its matched sets) where both end dummies are there; with
    either end dummy left out, or the left one drawn with its Metal1 tie cut;
    turned places the row's cell in the top cell turned by 90 degrees."""
    rec = Cell("t", ports=[])
    units = [Unit("MDL", 1, ["s", "s"], "s", dummy=True)] if left else []
    units += [Unit("MA", 2, ["s", "d1", "s"], "g1"), Unit("MB", 2, ["s", "d2", "s"], "g2")]
    units += [Unit("MDR", 1, ["s", "s"], "s", dummy=True)] if right else []
    ringed_row(rec, draw.mos_access, "nmos", 500, "0.13u", units, ["g1", "g2"], ["d1", "d2", "s"], "VSS",
               row_name="row")
    if untie_left:
        # the dummy's riser: Metal1 of s from its strip's top up to the gate contacts
        risers = [s for s in rec.shapes if s.layer == "Metal1" and s.net == "s"
                  and s.box.y2 == mos_row.GATE_CONT_Y1]
        rec.shapes.remove(min(risers, key=lambda s: s.box.x1))
    layout = draw.new_layout()
    if turned:
        rec.name = "row"
        row = draw.draw_cell(layout, rec, top=False)
        layout.create_cell("t").insert(db.CellInstArray(row.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    else:
        draw.draw_cell(layout, rec)
    return write(layout, tmp_path)


def test_row_with_both_end_dummies_passes(tmp_path):
    report = layout_check.check_gds(row_case(tmp_path), "t")
    assert report.problems == [] and report.rows == 1 and report.rings["p"] == 1


def undeclared(found):
    """The problems other than that of a row with no matched set: a row
    without both end dummies is not declared by mos_row, so it has none."""
    rest = [f for f in found if "declares no matched units" not in f]
    assert len(rest) == len(found) - 1, found
    return rest


@pytest.mark.parametrize("left, right, bare", [(True, False, "right"), (False, True, "left")])
def test_row_with_an_end_dummy_on_one_end_only_fails(tmp_path, left, right, bare):
    found = undeclared(problems(row_case(tmp_path, left=left, right=right)))
    assert len(found) == 1 and "dummy" in found[0] and f"its {bare} end" in found[0], found


def test_turned_row_is_read_along_its_axis(tmp_path):
    assert problems(row_case(tmp_path, turned=True)) == []
    found = undeclared(problems(row_case(tmp_path, right=False, turned=True)))
    assert len(found) == 1 and "dummy" in found[0] and "its top end" in found[0], found


def test_row_whose_end_dummy_is_not_tied_fails(tmp_path):
    found = problems(row_case(tmp_path, untie_left=True))
    assert len(found) == 1 and "dummy" in found[0] and "its left end" in found[0], found


# capacitor arrays

UNIT_PITCH = 3040    # the array's unit pitch (Metal5 spacing sets it)


def array_case(tmp_path, n=4, leave_out=(), join=None, ring=None):
    """An n x n grid of cmim PCell units; the inner units' top plates joined
    on TopMetal1 by one strap, the outer ring's each on its own. leave_out
    lists (col, row) positions not drawn; join = ((col, row), (col, row))
    straps a dummy's top plate to an inner unit's. ring "joined" straps the
    outer ring's top plates into one net; "tied" does that and ties each
    outer unit's top plate to its own Metal5 plate by a TopVia1 beside its
    MIM, under a TopMetal1 tab."""
    layout = draw.new_layout()
    cell = layout.create_cell("t")
    unit = draw.pcell_variant(layout, "cmim", {"w": "1.6u", "l": "1.6u"})
    tm1 = unit.bbox_per_layer(layout.layer(*tech.LAYERS["TopMetal1"]))
    for c in range(n):
        for r in range(n):
            if (c, r) not in leave_out:
                cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(c * UNIT_PITCH, r * UNIT_PITCH)))
    strap = lambda a, b: db.Box(a[0] * UNIT_PITCH + tm1.left, a[1] * UNIT_PITCH + tm1.bottom,
                                b[0] * UNIT_PITCH + tm1.right, b[1] * UNIT_PITCH + tm1.top)
    put(layout, cell, "TopMetal1", strap((1, 1), (n - 2, n - 2)))
    if join:
        a, b = sorted(join)
        put(layout, cell, "TopMetal1", strap(a, b))
    if ring:
        for a, b in (((0, 0), (n - 1, 0)), ((0, n - 1), (n - 1, n - 1)), ((0, 0), (0, n - 1)),
                     ((n - 1, 0), (n - 1, n - 1))):
            put(layout, cell, "TopMetal1", strap(a, b))
    if ring == "tied":
        for c in range(n):
            for r in range(n):
                if c in (0, n - 1) or r in (0, n - 1):
                    x, y = c * UNIT_PITCH, r * UNIT_PITCH
                    put(layout, cell, "TopMetal1", (x + tm1.right - 100, y + 500, x + 2200, y + 1100))
                    put(layout, cell, "TopVia1", (x + 1700, y + 590, x + 2120, y + 1010))
    return write(layout, tmp_path)


def test_full_array_with_free_dummies_passes(tmp_path):
    report = layout_check.check_gds(array_case(tmp_path), "t")
    assert report.problems == [] and report.arrays == [(4, 4, 12)]


@pytest.mark.parametrize("where, what", [((0, 0), "corner"), ((3, 3), "corner"),
                                         ((1, 0), "edge"), ((3, 2), "edge")])
def test_array_missing_one_dummy_fails(tmp_path, where, what):
    found = problems(array_case(tmp_path, leave_out=[where]))
    x, y = (layout_check.um(v * UNIT_PITCH + 800) for v in where)
    assert len(found) == 1 and f"{what} dummy" in found[0] and f"({x}, {y}) um" in found[0], found


@pytest.mark.parametrize("dummy", [(0, 1), (2, 3)])
def test_array_with_a_dummy_joined_to_an_inner_top_plate_fails(tmp_path, dummy):
    inner = (1, 1) if dummy == (0, 1) else (2, 2)
    found = problems(array_case(tmp_path, join=(dummy, inner)))
    assert len(found) == 1 and "dummy" in found[0] and "joined" in found[0], found


def test_array_whose_ring_is_tied_to_its_bottom_plates_passes(tmp_path):
    report = layout_check.check_gds(array_case(tmp_path, ring="tied"), "t")
    assert report.problems == [] and report.arrays == [(4, 4, 12)]


def test_array_whose_outer_units_share_a_top_plate_untied_fails(tmp_path):
    """Active units on the edge (no dummy ring): the outer ring is one
    top-plate net, not tied to the bottom plates."""
    found = problems(array_case(tmp_path, ring="joined"))
    assert len(found) == 12 and all("is no dummy" in f for f in found), found



@pytest.mark.parametrize("gap_nm", [2000, 4000])
def test_a_larger_capacitor_beside_an_array_is_not_one_of_its_units(tmp_path, gap_nm):
    """A switch's boost capacitor (one cmim of 11.5 um) gap_nm from the
    array's last MIM: the array keeps its 4 x 4 grid and the lone capacitor
    is no array; with it counted as a unit, the grid would lack units."""
    path = array_case(tmp_path)
    layout = db.Layout()
    layout.read(path)
    draw.ensure_pcell_library()
    big = draw.pcell_variant(layout, "cmim", {"w": "11.5u", "l": "11.5u"})
    cell = layout.cell("t")
    mim = layout.layer(*tech.LAYERS["MIM"])
    right = cell.bbox_per_layer(mim).right
    cell.insert(db.CellInstArray(big.cell_index(), db.Trans(right + gap_nm, 0)))
    report = layout_check.check_gds(write(layout, tmp_path, "t"), "t")
    assert report.problems == [] and report.arrays == [(4, 4, 12)], report.problems[:3]

# matched units

def pair_rec(units=2):
    """The record of an NMOS row MDL MA MB MDR (two fingers of 500 nm a unit)
    in a p+ ring, declared with its matched sets (MA MB; MDL MDR~)."""
    rec = Cell("t", ports=[])
    units = [Unit("MDL", 1, ["s", "s"], "s", dummy=True), Unit("MA", 2, ["s", "d1", "s"], "g1"),
             Unit("MB", 2, ["s", "d2", "s"], "g2"), Unit("MDR", 1, ["s", "s"], "s", dummy=True)]
    ringed_row(rec, draw.mos_access, "nmos", 500, "0.13u", units, ["g1", "g2"], ["d1", "d2", "s"], "VSS",
               row_name="pair")
    return rec


def drop_gate_contact(rec, net, k):
    """Leave out the k-th gate contact (left to right) on the poly of net."""
    cuts = sorted((v for v in rec.vias if v.bottom == "GatPoly" and v.net == net), key=lambda v: v.box.x1)
    rec.vias.remove(cuts[k])


def drawn(rec, tmp_path):
    layout = draw.new_layout()
    draw.draw_cell(layout, rec)
    return layout, write(layout, tmp_path)


def unit_instance(layout, name):
    top = layout.top_cell()
    for inst in top.each_inst():
        if inst.property(tech.PROP_UNIT) == name:
            return inst
    raise AssertionError(f"no instance tagged {name}")


def test_pair_as_drawn_passes(tmp_path):
    report = layout_check.check_gds(drawn(pair_rec(), tmp_path)[1], "t")
    assert report.problems == [] and report.matched_sets == 2


@pytest.mark.parametrize("net, have", [("g1", "2 against 1"), ("g2", "1 against 2")])
def test_unit_with_a_gate_contact_fewer_fails(tmp_path, net, have):
    """The second gate contact of MA (g1) or of MB (g2) left out: in a set of
    two the first declared unit is the norm, so MB is named first both times."""
    rec = pair_rec()
    drop_gate_contact(rec, net, 1)
    found = problems(drawn(rec, tmp_path)[1])
    assert found == [f"cell t: matched set pair/units: matched units MB and MA differ: gate contacts {have}"], found


@pytest.mark.parametrize("net, k, odd, norm", [("g1", 0, "MA1", "MB1"), ("g2", 3, "MB2", "MA1")])
def test_unit_of_a_larger_set_is_named_against_the_norm(tmp_path, net, k, odd, norm):
    """In the interdigitated pair (MA1 MB1 MA2 MB2) a gate contact left out of
    the first or the last declared unit: that unit is named, against the
    first unit of the three that agree."""
    from ouray_tiles.cells.diffpair_interdigitated import diffpair_interdigitated
    rec = diffpair_interdigitated(name="t")
    drop_gate_contact(rec, net, k)
    found = problems(drawn(rec, tmp_path)[1])
    assert found == [f"cell t: matched set pair/units: matched units {odd} and {norm} differ: "
                     f"gate contacts 1 against 2"], found


def test_source_contact_missing_fails(tmp_path):
    """The contact of the source strip that MA and MB share removed from both
    units' PCell copies: MA has its source contact on the left only, MB on the
    right only."""
    layout, _ = drawn(pair_rec(), tmp_path)
    cont = layout.layer(*tech.LAYERS["Cont"])
    shared = None
    for name, side in (("MA", "right"), ("MB", "left")):
        inst = unit_instance(layout, name)
        copy = inst.cell.dup()
        inst.cell_index = copy.cell_index()
        activ = copy.bbox_per_layer(layout.layer(*tech.LAYERS["Activ"]))
        edge = activ.right if side == "right" else activ.left
        gone = [sh for sh in copy.shapes(cont).each() if abs(sh.bbox().center().x - edge) < 300]
        assert len(gone) == 1
        x = inst.trans.disp.x + gone[0].bbox().center().x
        assert shared in (None, x)
        shared = x
        copy.shapes(cont).erase(gone[0])
    found = problems(write(layout, tmp_path))
    assert len(found) == 1 and "matched units MB and MA differ: source contacts placed differently" in found[0], found


@pytest.mark.parametrize("mirrored, ok", [(("MB",), True), ((), False)])
def test_pair_equal_up_to_mirroring(tmp_path, mirrored, ok):
    """MA without its right gate contact, MB without its left: mirror images
    of each other, which pass only where MB is declared mirrored."""
    rec = pair_rec()
    drop_gate_contact(rec, "g1", 1)
    drop_gate_contact(rec, "g2", 0)
    units = rec.rows[0].matched[0]
    rec.rows[0].matched[0] = MatchedSet(units.name, units.units, mirrored)
    found = problems(drawn(rec, tmp_path)[1])
    if ok:
        assert found == []
    else:
        assert len(found) == 1 and "MB and MA differ: gate contacts placed differently" in found[0], found


def test_declared_unit_not_drawn_fails(tmp_path):
    layout, _ = drawn(pair_rec(), tmp_path)
    unit_instance(layout, "MB").delete()
    found = problems(write(layout, tmp_path))
    assert any("matched set pair/units: unit MB is declared in the set but not drawn" in f for f in found), found


def test_row_declaring_no_matched_set_fails(tmp_path):
    rec = pair_rec()
    rec.rows[0].matched = []
    found = problems(drawn(rec, tmp_path)[1])
    assert len(found) == 1 and "declares no matched units" in found[0], found


@pytest.mark.parametrize("tag, words", [
    ("pair units: MA MB", "garbled"),
    ("pair/units: MA", "garbled"),
    ("pair/units: MA MB MA", "twice"),
    ("pair/units: MB MDR", "not MA itself"),
])
def test_garbled_matched_tag_fails(tmp_path, capsys, tag, words):
    layout, _ = drawn(pair_rec(), tmp_path)
    unit_instance(layout, "MA").set_property(tech.PROP_MATCHED, tag)
    path = write(layout, tmp_path)
    with pytest.raises(layout_check.LayoutCheckError, match=words):
        layout_check.check_gds(path, "t")
    assert layout_check.main(["--gds-dir", str(tmp_path), "t"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_units_disagreeing_on_their_set_fail(tmp_path):
    layout, _ = drawn(pair_rec(), tmp_path)
    unit_instance(layout, "MA").set_property(tech.PROP_MATCHED, "pair/units: MA MB MDR")
    with pytest.raises(layout_check.LayoutCheckError, match="disagree"):
        layout_check.check_gds(write(layout, tmp_path), "t")


# tags (the plan's design review, finding D2)

def comparator_gds(tmp_path, flat=False, drop_contact=False):
    """The comparator drawn from its record, flattened where asked (the
    instances' tags go with the hierarchy); drop_contact leaves out one of
    the two gate contacts of the input-pair unit MA3 (g1's fifth from the
    left), the review's draw 9214."""
    from sar.comparator import comparator
    rec = comparator()
    if drop_contact:
        pair = next(i.cell for i in rec.instances if i.cell.name == "cmp_pre_pair")
        drop_gate_contact(pair, "g1", 4)
    layout = draw.new_layout()
    top = draw.draw_cell(layout, rec)
    if flat:
        top.flatten(True)
    return write(layout, tmp_path, "comparator")


@pytest.mark.parametrize("drop_contact", [False, True])
def test_flattened_comparator_fails(tmp_path, capsys, drop_contact):
    path = comparator_gds(tmp_path, flat=True, drop_contact=drop_contact)
    with pytest.raises(layout_check.LayoutCheckError,
                       match=r"cell comparator: 108 MOS gates and no tagged MOS device at all.*"
                             r"the MOS gate at \(-?[0-9.]+, -?[0-9.]+\)-.* \(in no cell instance\)"):
        layout_check.check_gds(path, "comparator")
    assert layout_check.main(["--gds-dir", str(tmp_path), "comparator"]) == 1
    assert "layout_check comparator: FAIL: cell comparator: 108 MOS gates" in capsys.readouterr().out


def test_hierarchical_comparator_passes_and_catches_the_removed_contact(tmp_path):
    report = layout_check.check_gds(comparator_gds(tmp_path), "comparator")
    assert report.problems == [] and report.gates == 108 and report.devices > 0 and report.matched_sets > 0
    found = problems(comparator_gds(tmp_path, drop_contact=True), "comparator")
    assert found == ["cell comparator: matched set pair/units: matched units MA3 and MA1 differ: "
                     "gate contacts 1 against 2"], found


@pytest.mark.parametrize("how, where", [("instance", "in an untagged instance of nmos"),
                                        ("shapes", "in no cell instance")])
def test_one_untagged_mos_among_tagged_fails_naming_it(tmp_path, how, where):
    """The pair's MA drawn without its tags (its two fingers), or a one-finger
    MOS of plain shapes added beside the tagged row: the check names the
    untagged gates and where they lie."""
    layout, _ = drawn(pair_rec(), tmp_path)
    if how == "instance":
        unit_instance(layout, "MA").clear_properties()
        count, box = 2, None
    else:
        draw_mos(layout, layout.top_cell(), "nmos", 20000, 0, tagged=False)
        count, box = 1, "(20.435, 0.000)-(20.565, 0.500) um"
    with pytest.raises(layout_check.LayoutCheckError) as caught:
        layout_check.check_gds(write(layout, tmp_path), "t")
    text = str(caught.value)
    assert text.startswith(f"cell t: {count} MOS gate(s) lie in no tagged device"), text
    assert text.count(where) == count, text
    if box:
        assert f"the MOS gate at {box} (in no cell instance)" in text, text


# inputs that cannot be checked

def test_missing_gds_fails(tmp_path, capsys):
    assert layout_check.main(["--gds-dir", str(tmp_path), "nosuch"]) == 1
    assert "FAIL" in capsys.readouterr().out
    with pytest.raises(layout_check.LayoutCheckError, match="does not exist"):
        layout_check.check_gds(str(tmp_path / "nosuch.gds"), "nosuch")


def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / "garbled.gds").write_text("this is a text file, not a layout\n")
    assert layout_check.main(["--gds-dir", str(tmp_path), "garbled"]) == 1
    assert "FAIL" in capsys.readouterr().out
    with pytest.raises(layout_check.LayoutCheckError, match="not a readable layout"):
        layout_check.check_gds(str(tmp_path / "garbled.gds"), "garbled")


def test_gds_without_the_named_top_cell_or_shapes_fails(tmp_path):
    layout, cell = new_cell("other")
    put(layout, cell, "Metal1", (0, 0, 500, 500))
    with pytest.raises(layout_check.LayoutCheckError, match="no top cell t"):
        layout_check.check_gds(write(layout, tmp_path, "t"), "t")
    layout, cell = new_cell("t")
    with pytest.raises(layout_check.LayoutCheckError, match="holds no shapes"):
        layout_check.check_gds(write(layout, tmp_path, "t"), "t")


# the listed cells

def test_listed_cells_as_built_pass(tmp_path):
    env = dict(os.environ, OURAY_BUILD=str(tmp_path))
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "build.py")], env=env, check=True,
                   capture_output=True)
    gds = str(tmp_path / "gds")
    cells = layout_check.listed_cells()
    assert {"guard_ring", "cmos_switch", "diffpair_interdigitated"} <= set(cells)
    # the command in a process of its own, as make check-layout runs it: this
    # one has the kit's library registered, and item 6 refuses to run here
    done = subprocess.run([sys.executable, "-m", "ouray_tiles.layout_check", "--gds-dir", gds], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=600)
    out = done.stdout + done.stderr
    assert done.returncode == 0, out
    assert all(f"layout_check {c}: pass" in out for c in cells), out
    ring = layout_check.check_gds(os.path.join(gds, "guard_ring.gds"), "guard_ring")
    assert ring.rings == {"p": 1, "n": 1} and ring.gates == 2
    pair = layout_check.check_gds(os.path.join(gds, "diffpair_interdigitated.gds"), "diffpair_interdigitated")
    assert pair.rows == 1 and pair.rings["p"] == 1 and pair.gates == 10 and pair.matched_sets == 2
    for name in ("diffpair_common_centroid", "diffpair_common_centroid_2d", "current_mirror"):
        assert layout_check.check_gds(os.path.join(gds, name + ".gds"), name).matched_sets == 2
