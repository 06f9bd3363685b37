"""The two views of one record: the netlister's SPICE and the drawn GDS.
These tests draw with the kit's SG13_dev PCells (klayout module, $PDK_ROOT)."""

import importlib.util
import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from ouray_tiles import draw, spice, tech
from ouray_tiles.cells.cmos_switch import cmos_switch
from ouray_tiles.record import Box, RecordError, place_box


def load_build():
    spec = importlib.util.spec_from_file_location("ouray_build", os.path.join(ROOT, "scripts", "build.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_cmos_switch_netlist_matches_the_case():
    with open(os.path.join(ROOT, "tests", "cases", "cmos_switch.expected.spice")) as f:
        expected = f.read()
    assert spice.netlist(cmos_switch()) == expected


def test_mim_is_written_top_plate_first():
    from ouray_tiles.record import Cell, Device
    c = Cell("tcap", ports=["bot", "top"])
    c.devices.append(Device("C1", "cmim", {"w": "1.6u", "l": "1.6u"}, {"top": "top", "bottom": "bot"}))
    c.shape("Metal1", Box(0, 0, 500, 300), "bot")
    c.shape("TopMetal1", Box(0, 0, 2000, 2000), "top")
    assert "XC1 top bot cap_cmim w=1.6u l=1.6u m=1" in spice.netlist(c).splitlines()


def _region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))).merged()


def test_two_finger_nmos_access_points_match_the_drawn_gds(tmp_path):
    """The strips mos_access reads from the PCell variant's own Metal1 lie,
    after the record's placement, exactly on the PCell's Metal1 in the GDS,
    and each carries the record's Via1 to its track."""
    acc = draw.mos_access("nmos", "1u", "0.13u", 2)
    strips, gates = acc["strips"], acc["gates"]
    # a 2-finger device: 3 strips (source, drain, source), each gate between two strips,
    # every strip as tall as the 500 nm finger
    assert len(strips) == 3 and len(gates) == 2
    for g, (left, right) in zip(gates, zip(strips, strips[1:])):
        assert left.x2 <= g.x1 and g.x2 <= right.x1
    assert all(s.height == 500 for s in strips)
    assert strips[1].x1 - strips[0].x1 == gates[1].x1 - gates[0].x1

    rec = cmos_switch()
    mn = next(d for d in rec.devices if d.name == "MN")
    path = tmp_path / "cmos_switch.gds"
    draw.write_gds(rec, str(path))
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == "cmos_switch"
    nmos_insts = [i for i in top.each_inst() if i.cell.name.lower().startswith("nmos")]
    assert len(nmos_insts) == 1
    inst = nmos_insts[0]
    assert (inst.trans.disp.x, inst.trans.disp.y) == (mn.x, mn.y)
    drawn_m1 = db.Region(inst.cell.begin_shapes_rec(layout.layer(*tech.LAYERS["Metal1"]))).merged()
    drawn_m1.transform(inst.trans)
    drawn = sorted(((p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in drawn_m1.each()))
    placed = sorted(place_box(s, "R0", mn.x, mn.y).as_tuple() for s in strips)
    assert drawn == placed
    via1 = _region(layout, top, "Via1")
    for s in placed:
        assert not (via1 & db.Region(db.Box(*s))).is_empty(), f"no Via1 on the strip at {s}"


def test_pcell_channel_is_read_back():
    layout = draw.new_layout()
    cell = draw.pcell_variant(layout, "nmos", {"w": "1u", "l": "0.13u", "ng": "2"}, owner="t")
    gates = (_region(layout, cell, "GatPoly") & _region(layout, cell, "Activ")).merged()
    assert sorted((p.bbox().width(), p.bbox().height()) for p in gates.each()) == [(130, 500), (130, 500)]


def test_kit_pcell_draws_a_finger_under_its_minimum():
    # the kit's PCell draws a 100 nm finger without complaint: the record's
    # own limit (150 nm) is what refuses it before the drawer is reached
    layout = draw.new_layout()
    cell = draw.pcell_variant(layout, "nmos", {"w": "0.1u", "l": "0.13u", "ng": "1"}, owner="t")
    gates = (_region(layout, cell, "GatPoly") & _region(layout, cell, "Activ")).merged()
    assert [p.bbox().height() for p in gates.each()] == [100]


def test_unknown_kit_draws_nothing():
    with pytest.raises(tech.KitError):
        draw.new_layout("nokit")


def _bad_switch():
    rec = cmos_switch()
    rec.devices[0].nets["g"] = "nowhere"
    return rec


def test_a_bad_record_writes_no_gds_and_no_spice(tmp_path, monkeypatch):
    build = load_build()
    monkeypatch.setitem(build.EXAMPLES, "cmos_switch", cmos_switch)
    monkeypatch.setitem(build.EXAMPLES, "broken_switch", lambda: _rename(_bad_switch(), "broken_switch"))
    with pytest.raises(RecordError) as e:
        build.build(["cmos_switch", "broken_switch"], str(tmp_path), tech.KIT)
    assert "cell broken_switch" in str(e.value) and "unknown net nowhere" in str(e.value)
    assert [p for p in tmp_path.rglob("*") if p.is_file()] == []


def _rename(rec, name):
    rec.name = name
    return rec


def test_build_for_nokit_fails_and_writes_nothing(tmp_path):
    env = dict(os.environ, OURAY_KIT="nokit", OURAY_BUILD=str(tmp_path))
    run = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "build.py")],
                         capture_output=True, text=True, env=env, cwd=ROOT)
    assert run.returncode != 0
    assert "nokit" in run.stderr and "ihp-sg13g2" in run.stderr
    assert [p for p in tmp_path.rglob("*") if p.is_file()] == []


def test_kit_pcells_load_when_the_shared_temporary_folder_is_taken(tmp_path):
    """The kit's PCell library writes NAME_pre.py files under fixed names in
    the temporary folder and deletes them, so builds side by side (the
    sign-off's fault runs) collide there. With a folder at each of those names
    in the shared temporary folder, the library must still load and draw."""
    ihp = os.path.join(draw._kit_klayout_dir(), "python", "sg13g2_pycell_lib", "ihp")
    names = [f[:-3] for f in os.listdir(ihp) if f.endswith("_code.py")]
    assert "cmim_code" in names
    for name in names:
        os.mkdir(tmp_path / f"{name}_pre.py")
    code = ("from ouray_tiles import draw\n"
            "layout = draw.new_layout()\n"
            "draw.pcell_variant(layout, 'cmim', {'w': '1.6u', 'l': '1.6u'}, owner='t')\n"
            "print('drawn')\n")
    env = dict(os.environ, TMPDIR=str(tmp_path))
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 0 and "drawn" in run.stdout, run.stdout + run.stderr
    assert sorted(os.listdir(tmp_path)) == sorted(f"{n}_pre.py" for n in names)
