"""Kit devices as the kit draws them (item 6 of the layout check, finding
D3): cmos_switch and sample_switch as scripts/build.py builds them pass; the
review's draw cases 9303 (one source/drain contact removed inside the PMOS
PCell of cmos_switch) and 9312 (one inside the NMOS PCell of sample_switch)
fail, naming the cell, the device and the layer; so do a contact moved by one
grid step inside a PCell, a device moved by one grid step in its cell, a tag
that names a parameter the kit's PCell does not take or a size it cannot
draw, a missing or garbled tag, a MIM outside every tagged device, and a run
in a process where the kit's library is registered. The GDS edits and the
check run in child processes: this process has the kit's library registered
(the other tests draw), and KLayout then redraws every PCell that it reads."""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from ouray_tiles import draw, layout_check, tech
from ouray_tiles.kit_devices import KitDeviceError, parse_device_tag, reference_devices

CONT_AREA_UM2 = (tech.CUTS["Cont"]["size"] / 1000) ** 2      # Cnt.a squared: 0.0256 um2


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """cmos_switch, sample_switch and cap_array as scripts/build.py builds them."""
    out = tmp_path_factory.mktemp("built")
    env = dict(os.environ, OURAY_BUILD=str(out))
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "build.py"),
                    "cmos_switch", "sample_switch", "cap_array"], env=env, check=True, capture_output=True)
    return out / "gds"


def copy_of(built, tmp_path, *cells):
    gds = tmp_path / "gds"
    gds.mkdir()
    for c in cells:
        shutil.copy(built / f"{c}.gds", gds)
    return gds


# Read CELL.gds with no kit library, run the edit, write it back. The edit
# sees: l (the layout), cell (its name), db, tech, variant(kind) (the kit
# PCell's cell), unit(name) (the tagged instance of that device).
PRELUDE = """
import sys
import klayout.db as db
sys.path.insert(0, {root!r})
from ouray_tiles import tech
path, cell = {path!r}, {cell!r}
l = db.Layout()
l.read(path)
def variant(kind):
    return [c for c in l.each_cell() if c.name.startswith(kind) and c.name != cell][0]
def unit(name):
    for c in l.each_cell():
        for i in c.each_inst():
            if i.property(tech.PROP_UNIT) == name:
                return i
    raise SystemExit('no unit ' + name)
def sd_contacts(v):
    activ = db.Region(v.shapes(l.layer(*tech.LAYERS['Activ'])))
    return [s for s in v.shapes(l.layer(*tech.LAYERS['Cont'])).each()
            if not activ.interacting(db.Region(s.polygon)).is_empty()]
"""


def edit(gds, cell, code):
    path = str(gds / f"{cell}.gds")
    script = PRELUDE.format(root=ROOT, path=path, cell=cell) + code + "\nl.write(path)\n"
    subprocess.run([sys.executable, "-c", script], check=True, capture_output=True, text=True)


def check(gds, *cells):
    """The layout check's command on cells of gds: (exit code, output)."""
    env = dict(os.environ, OURAY_BUILD=str(gds.parent))
    done = subprocess.run([sys.executable, "-m", "ouray_tiles.layout_check", "--gds-dir", str(gds), *cells],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


REMOVE_SD_CONTACT = "v = variant({kind!r})\nv.shapes(l.layer(*tech.LAYERS['Cont'])).erase(sd_contacts(v)[0])"


def test_cells_as_built_pass(built, tmp_path):
    rc, out = check(copy_of(built, tmp_path, "cmos_switch", "sample_switch", "cap_array"),
                    "cmos_switch", "sample_switch", "cap_array")
    assert rc == 0, out
    assert "layout_check cmos_switch: pass" in out and "2 kit devices in 2 variant(s)" in out
    assert "36 kit devices in 1 variant(s)" in out


@pytest.mark.parametrize("seed, cell, kind, device", [(9303, "cmos_switch", "pmos", "MP"),
                                                      (9312, "sample_switch", "nmos", "MN")])
def test_review_draw_of_a_contact_inside_a_kit_pcell_fails(built, tmp_path, seed, cell, kind, device):
    gds = copy_of(built, tmp_path, cell)
    edit(gds, cell, REMOVE_SD_CONTACT.format(kind=kind))
    rc, out = check(gds, cell)
    assert rc == 1, out
    line = next(x for x in out.splitlines() if f"kit device {device} ({kind} " in x)
    assert f"cell {cell}:" in line and "differs from the kit's PCell drawn afresh" in line
    # the difference is the one contact: Cnt.a squared, worked out above
    assert f"Cont: 1 piece(s), {CONT_AREA_UM2:.4f} um2" in line
    assert "Metal1" not in line and "Activ" not in line


def test_contact_moved_one_grid_step_inside_a_pcell_fails(built, tmp_path):
    gds = copy_of(built, tmp_path, "cmos_switch")
    edit(gds, "cmos_switch", f"c = sd_contacts(variant('nmos'))[0]\n"
                             f"c.transform(db.Trans(0, {tech.GRID_NM}))")
    rc, out = check(gds, "cmos_switch")
    assert rc == 1 and "kit device MN (nmos " in out and "Cont: 2 piece(s)" in out, out


def test_device_moved_one_grid_step_in_its_cell_fails(built, tmp_path):
    gds = copy_of(built, tmp_path, "cmos_switch")
    edit(gds, "cmos_switch", f"i = unit('MP')\ni.trans = db.Trans({tech.GRID_NM}, 0) * i.trans")
    rc, out = check(gds, "cmos_switch")
    assert rc == 1, out
    line = next(x for x in out.splitlines() if "kit device MP" in x)
    assert "where the record places it at" in line
    for layer in ("Activ", "GatPoly", "Cont", "Metal1"):
        assert f"{layer}: " in line


@pytest.mark.parametrize("tag, words", [
    ("pmos bogus=1 l=0.13u ng=2 w=2u", "takes no parameter bogus"),
    ("pmos l=0.13u ng=2 w=0.01u", "cannot be drawn afresh"),
    ("nokit l=0.13u ng=2 w=2u", "has no PCell nokit"),
])
def test_tag_the_kit_cannot_draw_fails_as_a_check_that_cannot_run(built, tmp_path, tag, words):
    gds = copy_of(built, tmp_path, "cmos_switch")
    edit(gds, "cmos_switch", f"unit('MP').set_property(tech.PROP_DEVICE, {tag!r})")
    rc, out = check(gds, "cmos_switch")
    assert rc == 1 and "layout_check cmos_switch: FAIL: cell cmos_switch: kit device MP" in out, out
    assert "cannot be drawn afresh" in out and words in out, out


@pytest.mark.parametrize("prop, value, words", [
    ("PROP_DEVICE", None, "carries no device tag"),
    ("PROP_PLACE", None, "carries no placement tag"),
    ("PROP_DEVICE", "pmos w 2u", "garbled kit-device tag"),
    ("PROP_DEVICE", "pmos l=0.13u ng=2 w=2u w=3u", "names a parameter twice"),
    ("PROP_PLACE", "R45 0 0", "garbled placement tag"),
])
def test_missing_or_garbled_device_tag_fails(built, tmp_path, prop, value, words):
    gds = copy_of(built, tmp_path, "cmos_switch")
    if value is None:
        code = f"unit('MP').delete_property(tech.{prop})"
    else:
        code = f"unit('MP').set_property(tech.{prop}, {value!r})"
    edit(gds, "cmos_switch", code)
    rc, out = check(gds, "cmos_switch")
    assert rc == 1 and words in out, out


def test_mim_outside_every_tagged_device_fails(built, tmp_path):
    gds = copy_of(built, tmp_path, "cap_array")
    edit(gds, "cap_array", "top = l.cell(cell)\n"
                           "top.shapes(l.layer(*tech.LAYERS['MIM'])).insert(db.Box(-9000, -9000, -7000, -7000))")
    rc, out = check(gds, "cap_array")
    assert rc == 1 and "MIM region(s) lie in no tagged kit device" in out, out


def test_check_refuses_a_process_with_the_kit_library(built, tmp_path):
    # this process draws, so the kit's library is registered here: the GDS
    # read now is the kit's redrawing of its PCells, and item 6 must refuse
    draw.ensure_pcell_library()
    gds = copy_of(built, tmp_path, "cmos_switch")
    got = layout_check.check_cells(str(gds), ["cmos_switch"], str(tmp_path / "run"))["cmos_switch"]
    assert isinstance(got, layout_check.LayoutCheckError)
    assert "registered in this process" in str(got)


@pytest.mark.parametrize("text", ["", "nmos w", "nmos w=", "nmos  w=1u", "w=1u", "nmos w=1u w=2u"])
def test_garbled_device_tags_are_refused(text):
    with pytest.raises(KitDeviceError):
        parse_device_tag(text)


def test_device_tag_reads_back_what_the_drawer_wrote():
    tag = draw.device_tag("nmos", {"w": "2u", "l": "0.13u", "ng": "2", "m": "4"})
    assert tag == "nmos l=0.13u ng=2 w=2u"
    assert parse_device_tag(tag) == ("nmos", {"l": "0.13u", "ng": "2", "w": "2u"})


def test_reference_drawing_that_cannot_start_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitDeviceError, match="failed"):
        reference_devices(["nmos l=0.13u ng=1 w=1u"], str(tmp_path / "run"))
