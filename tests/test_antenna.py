"""The kit's antenna rules (ouray_tiles.antenna) on small GDS files drawn here
with klayout.db into a tmp folder: one kit NMOS (w 0.15u, l 0.13u, one
finger) whose gate poly is contacted to a Metal1 line and to nothing else. A
long line fails Ant.b; the same net with a tie diode passes; lines one 5 nm
grid step short of and past Ant.b's ratio of Metal1 area to gate area; the
long line whose only diode joins it through Metal2, which the kit's deck
passes (a miss of the deck, kept as a case); a
Metal1 box added to the stored shapes of the kit's nmos cell, which the kit
would not redraw, takes a net past Ant.b. Then a missing or garbled GDS, a
report short of a rule, for another cell or garbled, a runner that exits 1
with no report or with a report holding no marker, a kit with no runner, a
run past its time-out, a crash of the check, bad command lines; and the
listed cells as scripts/build.py builds them."""

import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

import klayout.db as db
import klayout.rdb as rdb
import pytest

from conftest import ROOT
from ouray_tiles import antenna, draw, kit_rules, layout_check, tech

GATE = {"w": "0.15u", "l": "0.13u", "ng": "1"}
CONT = tech.CUTS["Cont"]["size"]                    # Cnt.a, 160 nm
POLY_ENC = tech.ENCLOSURE[("GatPoly", "Cont")][0]   # Cnt.d, 70 nm
M1_END = tech.ENCLOSURE[("Metal1", "Cont")][1]      # M1.c1, 50 nm
CONT_ABOVE_ACTIV_NM = 200                           # over Cnt.e (140 nm), and M1.b from the strips
LINE_W_NM = 200                                     # the Metal1 line's width
LONG_LINE_NM = 100_000                              # 100 um of line: 20 um2 on a 0.0195 um2 gate
DIODE_SIDE_NM = 1000                                # the tie diode: 1 um2 of N+ Activ
GRID = tech.GRID_NM
GATE_UM2 = 0.15 * 0.13                              # the channel, w x l


def ant_b_ratio():
    """Ant.b, the largest ratio of metal area to gate area on a net with no diode."""
    return float(kit_rules.rule_values()["Ant_b"])


def areas_um2(region):
    return region.area() / 1e6


def draw_gate_net(gds_dir, line_nm, diode=False, cell="t"):
    """Write gds_dir/CELL.gds: the kit NMOS, a GatPoly pad on its poly above
    the Activ with one Cont, a Metal1 line line_nm long from that Cont; with
    diode, an N+ Activ square (no pSD, no NWell) under the line's far end,
    joined to it by a Cont. The areas of the gate, of the Metal1 on the
    gate's net and of the diode (um2), measured on the drawn shapes; the
    gate's bbox (um) and the line (nm)."""
    layout = draw.new_layout()
    top = layout.create_cell(cell)
    mos = draw.pcell_variant(layout, "nmos", GATE)
    top.insert(db.CellInstArray(mos.cell_index(), db.Trans()))

    def layer(name):
        return layout.layer(*tech.LAYERS[name])

    poly = db.Region(mos.begin_shapes_rec(layer("GatPoly"))).merged().bbox()
    activ = db.Region(mos.begin_shapes_rec(layer("Activ"))).merged().bbox()
    x = poly.center().x
    cont = db.Box(x - CONT // 2, activ.top + CONT_ABOVE_ACTIV_NM,
                  x + CONT // 2, activ.top + CONT_ABOVE_ACTIV_NM + CONT)
    # the pad reaches down over the poly's end, Gat.d (70 nm) clear of the Activ
    pad = db.Box(cont.left - POLY_ENC, activ.top + POLY_ENC, cont.right + POLY_ENC, cont.top + POLY_ENC)
    assert pad.bottom < poly.top
    y = cont.center().y
    line = db.Box(cont.left - M1_END, y - LINE_W_NM // 2, cont.left - M1_END + line_nm, y + LINE_W_NM // 2)
    top.shapes(layer("GatPoly")).insert(pad)
    top.shapes(layer("Cont")).insert(cont)
    top.shapes(layer("Metal1")).insert(line)
    if diode:
        end = line.right - DIODE_SIDE_NM // 2
        top.shapes(layer("Activ")).insert(db.Box(end - DIODE_SIDE_NM // 2, y - DIODE_SIDE_NM // 2,
                                                 end + DIODE_SIDE_NM // 2, y + DIODE_SIDE_NM // 2))
        top.shapes(layer("Cont")).insert(db.Box(end - CONT // 2, y - CONT // 2, end + CONT // 2, y + CONT // 2))
    os.makedirs(gds_dir, exist_ok=True)
    layout.write(os.path.join(gds_dir, cell + ".gds"))

    def flat(name):
        return db.Region(top.begin_shapes_rec(layer(name))).merged()

    gate = flat("GatPoly") & flat("Activ")
    gate_cont = db.Region(cont)
    metal1 = flat("Metal1").interacting(gate_cont)
    conts = flat("Cont").interacting(metal1) - gate_cont
    diode_activ = (flat("Activ") - flat("GatPoly")).interacting(conts) - flat("pSD") - flat("NWell")
    box = gate.bbox()
    return {"gate": areas_um2(gate), "metal1": areas_um2(metal1), "diode": areas_um2(diode_activ), "line": line,
            "gate_box": f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f})-"
                        f"({box.right / 1000:.3f}, {box.top / 1000:.3f}) um"}


def line_for_ratio(ratio, gate_um2):
    """The line length (nm, on the 5 nm grid) whose Metal1 area over the gate is nearest ratio."""
    return round(ratio * gate_um2 * 1e6 / LINE_W_NM / GRID) * GRID


def run_main(tmp_path, capsys, *args):
    code = antenna.main(["--gds-dir", str(tmp_path / "gds"),
                         "--run-dir", str(tmp_path / "antenna"), *args])
    return code, capsys.readouterr().out


def deck_ratio(report, rule, tag):
    """The ratio (tag) that the deck wrote on its markers of rule."""
    out = rdb.ReportDatabase("")
    out.load(report)
    cat = [c for c in out.each_category() if c.name() == rule][0]
    return [v.float() for item in out.each_item_per_category(cat.rdb_id()) for v in item.each_value()
            if v.is_float() and out.tag_name(v.tag_id) == tag]


@pytest.fixture(scope="module")
def diode_run(tmp_path_factory):
    """The long line with its tie diode, run once: (areas, Result)."""
    tmp = tmp_path_factory.mktemp("diode")
    areas = draw_gate_net(str(tmp / "gds"), LONG_LINE_NM, diode=True)
    return areas, antenna.check_cell(str(tmp / "gds"), "t", str(tmp / "antenna"))


# 1. and 2. a long line on one small gate, without and with a tie diode

def test_long_line_on_a_bare_gate_fails_ant_b(tmp_path, capsys):
    areas = draw_gate_net(str(tmp_path / "gds"), LONG_LINE_NM)
    ratio = areas["metal1"] / areas["gate"]
    assert areas["gate"] == pytest.approx(GATE_UM2) and areas["diode"] == 0
    assert ratio == pytest.approx(1025.64, abs=0.01) and ratio > ant_b_ratio() == 200
    code, out = run_main(tmp_path, capsys, "t")
    assert code == 1
    assert "antenna t: FAIL: 7 markers in 31 rules" in out, out
    assert f"  cell t: Ant.b_Metal1 at {areas['gate_box']}\n" in out, out
    assert "| t | **FAIL** | 31 | 7 (Ant.b_Metal1 x 1," in out
    assert "antenna: 1 cells checked, 1 failing" in out
    report = antenna.report_path(str(tmp_path / "antenna" / "t"), "t")
    assert deck_ratio(report, "Ant.b_Metal1", "m1_ratio") == [pytest.approx(ratio, abs=0.01)]


def test_the_same_net_with_a_tie_diode_passes(diode_run):
    areas, result = diode_run
    assert areas["diode"] == pytest.approx(1.0) and areas["diode"] > 0.16   # Ant.g, the deck's diode area
    assert areas["metal1"] / areas["gate"] == pytest.approx(1025.64, abs=0.01)
    assert result.passed, antenna.cell_lines(result)
    assert sorted(result.rules) == sorted(antenna.RULES) and len(result.rules) == 31
    assert antenna.cell_lines(result) == [f"antenna t: pass: 31 rules, no marker; 1 MOS gate (run {result.run_dir})"]


def test_diode_joined_only_through_metal2_passes_the_kits_deck(tmp_path, capsys):
    """A miss of the kit's deck, kept as a case (doc/cells.md, 'Antenna rules
    (finding R2)'): the long line's only diode joins it through Via1 and
    Metal2. While Metal1 is etched the gate has no diode, but the deck judges
    has_diode on the whole stack's connectivity and reads the net under Ant.e
    (20000) at every level, so the check passes it."""
    areas = draw_gate_net(str(tmp_path / "gds"), LONG_LINE_NM)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "t.gds"))
    top = layout.cell("t")
    line, y = areas["line"], areas["line"].center().y

    def put(name, x1, y1, x2, y2):
        top.shapes(layout.layer(*tech.LAYERS[name])).insert(db.Box(x1, y1, x2, y2))

    via = tech.CUTS["Via1"]["size"]
    put("Via1", line.right - 300, y - via // 2, line.right - 300 + via, y + via // 2)
    put("Metal2", line.right - 400, y - 150, line.right + 2500, y + 150)
    # a Metal1 island of its own, 0.8 um clear of the line, over the diode
    put("Metal1", line.right + 800, y - 500, line.right + 2400, y + 500)
    put("Via1", line.right + 2100, y - via // 2, line.right + 2100 + via, y + via // 2)
    put("Activ", line.right + 900, y - 500, line.right + 1900, y + 500)
    put("Cont", line.right + 1320, y - CONT // 2, line.right + 1320 + CONT, y + CONT // 2)
    layout.write(str(tmp_path / "gds" / "t.gds"))
    ratio = areas["metal1"] / areas["gate"]
    assert ratio == pytest.approx(1025.64, abs=0.01) and ratio > ant_b_ratio()
    code, out = run_main(tmp_path, capsys, "t")
    assert code == 0 and "antenna t: pass: 31 rules, no marker" in out, out


# 3. one grid step either side of Ant.b

@pytest.mark.parametrize("side, ratio, passes", [("inside", 199.95, True), ("past", 200.05, False)])
def test_ant_b_one_grid_step_either_side(tmp_path, side, ratio, passes):
    areas = draw_gate_net(str(tmp_path / "gds"), line_for_ratio(ratio, GATE_UM2))
    drawn = areas["metal1"] / areas["gate"]
    # 5 nm of 200 nm wide line is 0.001 um2, a ratio of 0.051 on this gate
    assert drawn == pytest.approx(ratio, abs=0.01) and (drawn < ant_b_ratio()) == passes
    result = antenna.check_cell(str(tmp_path / "gds"), "t", str(tmp_path / "antenna"))
    assert not result.error, antenna.cell_lines(result)
    assert result.passed == passes, antenna.cell_lines(result)
    if not passes:
        assert {m.rule for m in result.markers} == {f"Ant.b_{m}" for m in antenna.ANTENNA_METALS}
        assert deck_ratio(antenna.report_path(result.run_dir, "t"), "Ant.b_Metal1", "m1_ratio") == \
            [pytest.approx(drawn, abs=0.001)]


# the kit PCells as the GDS stores them

# run in a process of its own, where the kit's PCell library is not
# registered: add a Metal1 box to the stored shapes of the nmos cell, onto
# the gate's line, and print the Metal1 area of the gate's net (um2)
ADD_TO_STORED_NMOS = """
import sys
import klayout.db as db
path, x, y, w, h = sys.argv[1], *map(int, sys.argv[2:])
layout = db.Layout()
layout.read(path)
nmos = [c for c in layout.each_cell() if c.name == "nmos"][0]
assert nmos.is_proxy()
m1 = layout.layer(8, 0)
nmos.shapes(m1).insert(db.Box(x, y, x + w, y + h))
layout.write(path)
top = layout.cell("t")
metal = db.Region(top.begin_shapes_rec(m1)).merged()
line = metal.interacting(db.Region(db.Box(x, y, x + w, y + h)))
print(line.area() / 1e6)
"""


def test_kit_pcells_are_read_as_stored(tmp_path, monkeypatch):
    """A Metal1 box added to the stored nmos cell, onto the gate's line,
    takes the net from a ratio of 190 past Ant.b; the kit's PCell, redrawn
    from its parameters, has no such box. The run is made with KLAYOUT_PATH
    naming the kit's KLayout folder in the caller's environment. klayout -b
    runs no implicit macro (-rx) either, so this pins that the stored shapes
    are read, not which of the two keeps the kit's PCells out."""
    areas = draw_gate_net(str(tmp_path / "gds"), line_for_ratio(190, GATE_UM2))
    gds = str(tmp_path / "gds" / "t.gds")
    line = areas["line"]
    added = subprocess.run([sys.executable, "-c", ADD_TO_STORED_NMOS, gds, str(line.left), str(line.top - 100),
                            "2000", "500"], capture_output=True, text=True, check=True)
    stored_um2 = float(added.stdout)
    ratio = stored_um2 / areas["gate"]
    assert areas["metal1"] / areas["gate"] == pytest.approx(190, abs=0.01)
    assert ratio == pytest.approx(190 + 2000 * 400 / 1e6 / GATE_UM2, abs=0.01) and ratio > ant_b_ratio()
    monkeypatch.setenv("KLAYOUT_PATH", os.path.join(os.environ["PDK_ROOT"], tech.KIT, "libs.tech", "klayout"))
    result = antenna.check_cell(str(tmp_path / "gds"), "t", str(tmp_path / "antenna"))
    assert "Ant.b_Metal1" in {m.rule for m in result.markers}, antenna.cell_lines(result)
    assert deck_ratio(antenna.report_path(result.run_dir, "t"), "Ant.b_Metal1", "m1_ratio") == \
        [pytest.approx(ratio, abs=0.01)]


# 4. inputs that cannot be checked

def test_missing_gds_fails(tmp_path, capsys):
    os.makedirs(tmp_path / "gds")
    code, out = run_main(tmp_path, capsys, "t")
    assert code == 1
    assert "antenna t: FAIL: cannot run: cell t: " in out and "t.gds does not exist" in out, out
    assert "| t | **cannot run** | not run | not read |" in out


def test_garbled_gds_fails(tmp_path, capsys):
    os.makedirs(tmp_path / "gds")
    (tmp_path / "gds" / "t.gds").write_bytes(b"\x00\x06\x00\x02junk" * 200)
    code, out = run_main(tmp_path, capsys, "t")
    assert code == 1
    assert "antenna t: FAIL: cannot run: cell t: the runner wrote no report t_t_antenna.lyrdb" in out, out
    assert "  | ERROR:" in out      # KLayout's own reason, quoted from the runner's output


def test_real_report_reads(diode_run):
    _, result = diode_run
    rules, markers = antenna.read_report(antenna.report_path(result.run_dir, "t"), "t")
    assert len(rules) == 31 and markers == []


@pytest.mark.parametrize("rule", ["Ant.a", "Ant.b_Metal3", "Ant.i"])
def test_report_short_of_a_rule_fails(tmp_path, diode_run, rule):
    _, result = diode_run
    tree = ET.parse(antenna.report_path(result.run_dir, "t"))
    categories = tree.getroot().find("categories")
    gone = [c for c in categories.findall("category") if c.findtext("name") == rule]
    assert len(gone) == 1
    categories.remove(gone[0])
    path = str(tmp_path / "short.lyrdb")
    tree.write(path, encoding="utf-8", xml_declaration=True)
    with pytest.raises(antenna.AntennaError, match=f"has no category {rule}: the deck did not run that rule"):
        antenna.read_report(path, "t")


def test_report_for_another_cell_fails(diode_run):
    _, result = diode_run
    with pytest.raises(antenna.AntennaError, match="is for top cell 't'"):
        antenna.read_report(antenna.report_path(result.run_dir, "t"), "other")


@pytest.mark.parametrize("garble", ["junk", "cut"])
def test_garbled_report_fails(tmp_path, diode_run, garble):
    _, result = diode_run
    text = open(antenna.report_path(result.run_dir, "t"), "rb").read()
    path = tmp_path / "g.lyrdb"
    path.write_bytes(os.urandom(4000) if garble == "junk" else text[:len(text) // 2])
    with pytest.raises(antenna.AntennaError, match="cannot be read"):
        antenna.read_report(str(path), "t")


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="the runner wrote no report"):
        antenna.read_report(str(tmp_path / "none.lyrdb"), "t")


def fake_kit(tmp_path, body):
    """A folder for PDK_ROOT whose kit runner is a script of body (its
    arguments in args, as name: value)."""
    runner = tmp_path / "fakepdk" / antenna.RUNNER
    os.makedirs(runner.parent)
    runner.write_text("import shutil, sys, time\n"
                      "args = dict(a[2:].split('=', 1) for a in sys.argv[1:] if '=' in a)\n"
                      "print('fake runner: stdout line')\n" + body + "\n")
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "t.gds").write_bytes(b"not read by the fake runner")
    return str(tmp_path / "fakepdk")


def test_runner_exit_1_with_no_report_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", fake_kit(tmp_path, "sys.exit(1)"))
    code, out = run_main(tmp_path, capsys, "t")
    assert code == 1
    assert "cannot run: cell t: the runner wrote no report t_t_antenna.lyrdb (runner exit status 1)" in out, out
    assert "  | fake runner: stdout line" in out


def test_runner_exit_1_with_a_report_holding_no_marker_fails(tmp_path, capsys, monkeypatch, diode_run):
    _, result = diode_run
    src = antenna.report_path(result.run_dir, "t")
    copy = f"shutil.copy({src!r}, args['run_dir'] + '/t_t_antenna.lyrdb')\nsys.exit(1)"
    monkeypatch.setenv("PDK_ROOT", fake_kit(tmp_path, copy))
    code, out = run_main(tmp_path, capsys, "t")
    assert code == 1
    assert "cannot run: cell t: the runner exited with status 1 and no marker in its report" in out, out


def test_kit_with_no_runner_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "empty").mkdir()
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "t.gds").write_bytes(b"x")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    code, out = run_main(tmp_path, capsys, "t")
    assert code == 1 and "the kit's DRC runner $PDK_ROOT/ihp-sg13g2/" in out and "does not exist" in out, out


def test_run_past_its_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", fake_kit(tmp_path, "time.sleep(60)"))
    start = time.monotonic()
    result = antenna.check_cell(str(tmp_path / "gds"), "t", str(tmp_path / "antenna"), timeout_s=1)
    assert time.monotonic() - start < 30
    assert not result.passed and "did not end in 1 s" in result.error


def test_crash_of_the_check_fails(tmp_path, monkeypatch):
    def crash(*args):
        raise ValueError("drawn to crash")
    monkeypatch.setattr(antenna, "check_cell", crash)
    result = antenna.check_cells(str(tmp_path), ["t"], str(tmp_path / "antenna"))["t"]
    assert not result.passed and result.error == "cell t: the check crashed: ValueError: drawn to crash"


@pytest.mark.parametrize("argv", [["-j"], ["-j", "0"], ["-j", "two"], ["--run-dir"], ["--gds-dir"],
                                  ["--bogus"], ["-j", "2", "--bogus", "t"]])
def test_bad_command_line(argv):
    assert antenna.main(argv) == 2


# 5. the listed cells as built

def test_listed_cells_as_built_pass(tmp_path, capsys):
    env = dict(os.environ, OURAY_BUILD=str(tmp_path))
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "build.py")], env=env, check=True,
                   capture_output=True)
    cells = layout_check.listed_cells()
    assert {"comparator", "cdac10", "sample_switch"} <= set(cells)
    code, out = run_main(tmp_path, capsys, "-j", "4")
    assert code == 0, out
    for cell in cells:
        assert f"antenna {cell}: pass: 31 rules, no marker; " in out and f"| {cell} | pass" in out, out
    # a cell with no MOS gate passes with nothing for the rules to judge, and says so
    assert "antenna cap_array: pass: 31 rules, no marker; no MOS gate (no net for the rules to judge)" in out
    assert "| cap_array | pass (no MOS gate) | 31 | none |" in out
    assert "| comparator | pass | 31 | none |" in out
    assert f"antenna: {len(cells)} cells checked, 0 failing" in out
