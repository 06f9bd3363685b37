"""The bootstrapped sampling switch as a drawn cell (sar/switches.py): its
SPICE against BOOT_DEVICES, its ports, its drawn area, a record the
validation refuses, the thick-oxide row's guard ring (the library's nmosHV
support), and its on-resistance at tt with the boost at work. The drawing
tests need the kit's PCells under $PDK_ROOT."""

import os
import re
import subprocess

import pytest

from conftest import ROOT  # noqa: F401  (the project's root on sys.path)
from ouray_tiles import spice, tech
from ouray_tiles.record import RecordError, si_to_nm
from sar import switches

KIND_OF_MODEL = {model: kind for kind, model in tech.MOS_MODELS.items()}


@pytest.fixture(scope="module")
def rec():
    return switches.boot_switch()


def flat_devices(text, top):
    """{name: (kind, {terminal: net}, {param: value})} of the devices below
    subckt top, flattened, named by their own name (the row cells' names are
    unique in the switch); devices whose drain, gate and source are one net
    (the rows' tied-off end dummies) are left out."""
    subckts, cur = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            cur = subckts[words[1]] = {"ports": words[2:], "lines": []}
        elif words[0] == ".ends":
            cur = None
        elif cur is not None:
            cur["lines"].append(words)
    out = {}

    def walk(name, nets):
        sub = subckts[name]
        local = dict(zip(sub["ports"], nets))
        for words in sub["lines"]:
            params = dict(w.split("=", 1) for w in words if "=" in w)
            pos = [w for w in words[1:] if "=" not in w]
            if pos[-1] in subckts:
                walk(pos[-1], [local.get(n, n) for n in pos[:-1]])
                continue
            model, terms = pos[-1], [local.get(n, n) for n in pos[:-1]]
            dev = words[0][1:]
            if model == tech.MIM_MODEL:
                out[dev] = ("cmim", dict(zip(("top", "bottom"), terms)), params)
            elif len(set(terms[:3])) > 1:
                assert dev not in out, f"device {dev} is named twice"
                out[dev] = (KIND_OF_MODEL[model], dict(zip("dgsb", terms)), params)
    walk(top, subckts[top]["ports"])
    return out


def test_the_spice_has_the_devices_and_connections_of_boot_devices(rec):
    devices = flat_devices(spice.netlist(rec), "boot_switch")
    assert sorted(devices) == sorted([d[0] for d in switches.BOOT_DEVICES] + ["CB"])
    for name, kind, d, g, s, b, w, length in switches.BOOT_DEVICES:
        got_kind, nets, params = devices[name]
        assert (got_kind, nets) == (kind, {"d": d, "g": g, "s": s, "b": b}), name
        # w is the device's total over its fingers
        assert (si_to_nm(params["w"]), si_to_nm(params["l"])) == (si_to_nm(w), si_to_nm(length)), name
    kind, nets, params = devices["CB"]
    assert nets == {"top": "ct", "bottom": "cb"}
    assert si_to_nm(params["w"]) == si_to_nm(params["l"]) == si_to_nm(switches.BOOT_CAP_SIDE)
    assert devices["M7"][0] == "nmosHV" and si_to_nm(devices["M7"][2]["l"]) == 450


def test_a_swapped_terminal_is_seen(rec):
    """The comparison above is strict: the switch with its gate and drain
    exchanged no longer matches the table."""
    text = spice.netlist(rec)
    bad = re.sub(r"^XMSW (\S+) (\S+) ", r"XMSW \2 \1 ", text, flags=re.M)
    assert bad != text
    got = flat_devices(bad, "boot_switch")["MSW"][1]
    assert got != {"d": "b", "g": "g", "s": "a", "b": "VSS"}


def test_the_ports_and_inner_nets(rec):
    assert rec.ports == ["a", "b", "clk", "clkb", "VDD", "VSS"]
    assert set(switches.INTERNAL) <= set(rec.nets)
    # every port is labelled on metal (a pinned trunk)
    pinned = {s.net for s in rec.shapes if s.pin and s.layer in tech.METALS}
    assert set(rec.ports) <= pinned


def test_the_drawn_cell_is_compact(rec):
    """The rows sit under the boost capacitor: the bounding box is at most
    1.7 times the MIM's own Metal5 (12.7 um a side)."""
    from ouray_tiles.draw import cell_bbox_nm
    bb = cell_bbox_nm(rec)
    area = bb.width * bb.height / 1e6
    plate = (si_to_nm(switches.BOOT_CAP_SIDE) + 1200) ** 2 / 1e6
    msg = f"boot_switch: {bb.width / 1e3:.3f} x {bb.height / 1e3:.3f} um = {area:.1f} um2 (MIM plate {plate:.1f} um2)"
    assert plate < area <= 1.7 * plate, msg


def test_a_thin_gate_length_on_the_thick_oxide_device_is_refused(rec):
    m7 = next(d for i in rec.instances for d in i.cell.devices if d.name == "M7")
    saved = dict(m7.params)
    try:
        m7.params["l"] = "0.13u"
        with pytest.raises(RecordError, match="least gate length for nmosHV"):
            rec.validate()
    finally:
        m7.params.clear()
        m7.params.update(saved)
    rec.validate()


def test_the_thick_oxide_row_gets_a_p_ring_clear_of_its_oxide():
    """ringed_row on nmosHV: a p+ ring (its bulk is the substrate), whose
    Activ keeps TGO.b from the row's ThickGateOx and whose pSD keeps pSD.j1
    from its gates; the kit's DRC passes on it in boot_switch."""
    from ouray_tiles.draw import mos_access
    from ouray_tiles.mos_row import Unit, ringed_row
    from ouray_tiles.record import Cell
    cell = Cell("hv", ports=["d", "s", "VDD", "VSS"])
    units = [Unit("MDL", 1, ["s", "s"], "s", dummy=True), Unit("M", 2, ["s", "d", "s"], "VDD"),
             Unit("MDR", 1, ["s", "s"], "s", dummy=True)]
    row, ring = ringed_row(cell, mos_access, "nmosHV", 1000, "0.45u", units, ["VDD"], ["s", "d"], "VSS")
    assert ring.kind == "p"
    t = row.thick_ox
    assert t is not None and t.x1 < row.activ.x1 and t.y1 < row.activ.y1
    i = ring.inner
    assert min(t.x1 - i.x1, t.y1 - i.y1, i.x2 - t.x2, i.y2 - t.y2) >= tech.TGO_TO_ACTIV
    # the ring's pSD reaches PSD_ENCLOSE_PTAP into the hole; the gates span the diffusion's height
    assert min(row.activ.y1 - i.y1, i.y2 - row.activ.y2) - tech.PSD_ENCLOSE_PTAP >= tech.PSD_TO_NGATE_HV
    # a thin-oxide row has no oxide to keep clear of
    thin, _ = ringed_row(Cell("lv", ports=["d", "s", "VDD", "VSS"]), mos_access, "nmos", 1000, "0.13u", units,
                         ["VDD"], ["s", "d"], "VSS")
    assert thin.thick_ox is None


def test_on_resistance_at_tt_with_the_boost(rec, tmp_path):
    """One transient of the switch's SPICE at tt, 27 C: sample low for 20 ns
    (the boost capacitor charges), then high with a at 0.6 V and b 10 mV
    below; R_on at 50 ns against BOOT_RON_OHM_UM / w (ss, -40 C, gate a full
    supply above the input): within 30 %, the gate boosted above VDD."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the kit's models cannot be read"
    lib = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice")
    models = os.path.join(lib, "models")
    (tmp_path / "boot_switch.spice").write_text(spice.netlist(rec))
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {os.path.join(lib, 'osdi', f)}\n"
                                                 for f in ("psp103.osdi", "psp103_nqs.osdi")))
    (tmp_path / "d.sp").write_text(f"""* boot_switch: on-resistance at tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.include boot_switch.spice
.temp 27
vdd VDD 0 1.2
va a 0 0.6
vb b 0 0.59
vclk clk 0 PULSE(0 1.2 20n 100p 100p 100n 200n)
vclkb clkb 0 PULSE(1.2 0 20n 100p 100p 100n 200n)
x1 a b clk clkb VDD 0 boot_switch
.control
set num_threads=1
tran 20p 60n
meas tran ib FIND i(vb) AT=50n
meas tran vg FIND v(x1.g) AT=50n
let r = 0.01 / abs(ib)
echo "ron_ohm = $&r"
echo "gate_v = $&vg"
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    out = done.stdout + done.stderr[-2000:]
    ron = re.findall(r"^ron_ohm = (\S+)", out, re.M)
    vg = re.findall(r"^gate_v = (\S+)", out, re.M)
    assert len(ron) == 1 and len(vg) == 1, out[-4000:]
    hand = switches.BOOT_RON_OHM_UM / (si_to_nm(switches.BOOT_SWITCH_W) / 1000)
    msg = f"R_on {float(ron[0]):.0f} ohm at tt against {hand:.0f} ohm; gate at {float(vg[0]):.3f} V"
    assert 1.6 < float(vg[0]) < 1.8, msg
    assert 0.9 * hand < float(ron[0]) < 1.3 * hand, msg
