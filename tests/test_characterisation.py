"""The comparator's characterisation (issue: decision time, kickback, the
500-sample Monte Carlo).

Cross-checks on the kit's models, at tt on the extracted comparator: the
latch's regeneration time constant that the decision bench measures against
the hand value C_la / (gm_n + gm_p) from the metastable operating point and
the extracted wiring of la; the decision time at 0.1 LSB against the one at
1 LSB plus tau_hand ln 10; the kickback bench's kick, sign and size, against
the charge that the preamplifier's outputs move through the input devices'
gate-drain capacitance and the extracted wiring, over C_X (the kickback
bench on the core, sar_core: the wiring between gp, gn and on, op of its
netlist, none on the schematic).
The extracted-netlist reader, the hand calculations, the Monte Carlo report
and the decision plot's reader on missing, garbled and edge input.
"""

import math
import os

import pytest

from conftest import ROOT
from sar import extracted, figures
from sar.benches import comparator_noise
from sar.studies import comparator_hand as hand
from sar.studies import decision_plot, mc500

CORNER = "tt"


@pytest.fixture(scope="module")
def op():
    return figures.sim("opoint", CORNER, schematic=True)[0]


@pytest.fixture(scope="module")
def decision():
    return figures.sim("decision", CORNER)[0]


@pytest.fixture(scope="module")
def kickback():
    return figures.sim("kickback", CORNER)[0]


def _caps(bench):
    path = os.path.join(ROOT, "build", "signoff", f"sar_core.sim.{bench}", "netlists", "comparator.spice")
    return extracted.read_capacitors(path, "comparator")


# cross-checks on the kit's models

def test_regeneration_tau_matches_the_hand_estimate(op, decision):
    """Within 35 %: the hand value takes p and q as fixed, which leaves it low
    (doc/comparator.md); a factor of 2 either way fails."""
    wiring = extracted.node_ff(_caps("decision"), "la", doubled=("lb",))
    tau, terms = hand.regeneration_tau_ps(op, wiring)
    for cm in ("cm0p3", "cm0p6"):
        measured = decision[f"regen_tau_{cm}_ps"]
        assert 0.65 < tau / measured < 1.35, (tau, measured, terms)


def test_decision_time_at_0p1_lsb_against_the_hand_estimate(op, decision):
    """tdec(0.1 LSB) = tdec(1 LSB) + tau_hand ln 10 in the exponential
    regeneration: the increment within 35 %."""
    wiring = extracted.node_ff(_caps("decision"), "la", doubled=("lb",))
    tau, _ = hand.regeneration_tau_ps(op, wiring)
    for cm in ("cm0p3", "cm0p6"):
        step = decision[f"tdec_{cm}_od0p1lsb_ns"] - decision[f"tdec_{cm}_od1lsb_ns"]
        expect = tau * 1e-3 * math.log(10)
        assert 0.65 < expect / step < 1.35, (cm, step, expect)


def _kick_wiring():
    """{(input, output): fF} of the wiring between the comparator's inputs
    (gp, gn in the core) and the preamplifier's outputs in the netlist that
    the kickback bench ran on (the core's): none where it is the schematic,
    which holds the comparator as an instance and no wiring; else the flat
    nets' capacitors, named as the loop's noise deck finds them."""
    path = os.path.join(ROOT, "build", "signoff", "sar_core.sim.kickback", "spec", "kickback", CORNER, "cells.spice")
    names = comparator_noise.probe_names(path, "sar_core")
    pairs = [(a, b) for a in ("inp", "inn") for b in ("on", "op")]
    if names["on"].count(".") > 1:
        return {k: 0.0 for k in pairs}
    caps = extracted.read_capacitors(path, "sar_core")
    net = {"inp": "gp", "inn": "gn", "on": names["on"].split(".", 1)[1], "op": names["op"].split(".", 1)[1]}
    return {(a, b): extracted.coupling_ff(caps, net[a], net[b]) for a, b in pairs}


@pytest.mark.xfail(reason="a listed miss (review table, finding K2): on the core's top plates, through the "
                          "input switches, the gate-drain estimate gives 0.43 to 0.68 of the bench's kick "
                          "(schematic, tt) and 0.55 at CM 0.3 V (extracted core, tt); the charge it misses is "
                          "not found yet", strict=False)
def test_kickback_matches_the_charge_estimate(op, kickback):
    """Each common mode and sign: the same sign and the size within 30 %."""
    wiring = _kick_wiring()
    for cm in ("cm0p3", "cm0p6"):
        for s in ("sp", "sn"):
            kick_mv = kickback[f"kick_{cm}_{s}_lsb"] * kickback[f"lsb_{cm}_mv"]
            est, terms = hand.kickback_mv(op, wiring, kickback[f"on_{cm}_{s}_mv"], kickback[f"op_{cm}_{s}_mv"],
                                          kickback[f"cx_{cm}_ff"], cm)
            assert est * kick_mv > 0, (cm, s, est, kick_mv, terms)
            assert 0.7 < est / kick_mv < 1.3, (cm, s, est, kick_mv, terms)


# the extracted-netlist reader

NETLIST = """* a netlist written for the test
.subckt other a b
C0 a b 9f
.ends other
.subckt dut la lb VSS
X0 la lb VSS VSS sg13_lv_nmos w=1u l=0.13u
C1 la VSS 2e-15
C2 lb la 1.5f
C3 la p 0.5fF
.ends dut
"""


def _netlist(tmp_path, text=NETLIST):
    path = tmp_path / "dut.spice"
    path.write_text(text)
    return str(path)


def test_reader_sums_the_nets_capacitors(tmp_path):
    caps = extracted.read_capacitors(_netlist(tmp_path), "dut")
    assert len(caps) == 3
    assert extracted.node_ff(caps, "la") == pytest.approx(4.0)
    assert extracted.node_ff(caps, "la", doubled=("lb",)) == pytest.approx(5.5)
    assert extracted.coupling_ff(caps, "la", "lb") == pytest.approx(1.5)
    assert extracted.coupling_ff(caps, "lb", "la") == pytest.approx(1.5)
    assert extracted.coupling_ff(caps, "lb", "p") == 0


@pytest.mark.parametrize("line, says", [("C9 la VSS 2x-15", "no number"), ("C9 la VSS", "fields"),
                                        ("C9 la VSS 1f extra", "fields")])
def test_reader_refuses_a_garbled_capacitor(tmp_path, line, says):
    path = _netlist(tmp_path, NETLIST.replace(".ends dut", line + "\n.ends dut"))
    with pytest.raises(extracted.ExtractedError, match=says):
        extracted.read_capacitors(path, "dut")


def test_reader_refuses_a_missing_file_cell_or_net(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no such netlist"):
        extracted.read_capacitors(str(tmp_path / "none.spice"), "dut")
    with pytest.raises(extracted.ExtractedError, match="no subcircuit"):
        extracted.read_capacitors(_netlist(tmp_path), "comparator")
    caps = extracted.read_capacitors(_netlist(tmp_path), "dut")
    with pytest.raises(extracted.ExtractedError, match="touches net q"):
        extracted.node_ff(caps, "q")
    with pytest.raises(extracted.ExtractedError, match="touches net q"):
        extracted.coupling_ff(caps, "la", "q")


# the hand calculations

META = {"meta_gm_n_us": 200.0, "meta_gm_p_us": 200.0,
        **{f"meta_{d}_{c}_ff": 1.0 for d in ("mxa", "pa", "mra") for c in ("cjd", "cgdol")},
        **{f"meta_{g}_{c}_ff": 1.0 for g in ("mxb", "pb", "mib", "mpib") for c in ("cgg", "cgsol", "cgdol")}}


def test_regeneration_tau_on_round_numbers():
    """Devices: mra 2, mxa and pa 3 each, four gates 4 each: 24 fF; with 16 fF
    of wiring 40 fF over 400 uS is 100 ps."""
    assert hand.latch_node_ff(META) == pytest.approx(24.0)
    assert hand.regeneration_tau_ps(META, 16.0)[0] == pytest.approx(100.0)


def test_regeneration_tau_refuses_a_bad_operating_point():
    with pytest.raises(hand.HandError, match="no figure meta_gm_p_us"):
        hand.regeneration_tau_ps({k: v for k, v in META.items() if k != "meta_gm_p_us"}, 1.0)
    with pytest.raises(hand.HandError, match="positive"):
        hand.regeneration_tau_ps({**META, "meta_gm_n_us": 0.0}, 1.0)
    with pytest.raises(hand.HandError, match="negative"):
        hand.latch_node_ff({**META, "meta_mxa_cjd_ff": -0.1})


KICK_OP = {"pre_cgdol_ff_cm0p6": 2.0, "pre_cgd_ff_cm0p6": 0.5}
WIRING = {("inp", "on"): 2.0, ("inp", "op"): 0.0, ("inn", "on"): 0.0, ("inn", "op"): 1.0}


def test_kickback_estimate_on_round_numbers_and_its_sense():
    """Four devices of 2.5 fF: 10 fF a side. on falls 100 mV, op 50 mV:
    inp moves (12 x -100) / 1000 = -1.2 mV, inn (11 x -50) / 1000 = -0.55 mV."""
    kick, _ = hand.kickback_mv(KICK_OP, WIRING, -100.0, -50.0, 1000.0)
    assert kick == pytest.approx(-0.65)
    swapped, _ = hand.kickback_mv(KICK_OP, WIRING, -50.0, -100.0, 1000.0)
    assert swapped == pytest.approx(12 * -50 / 1000 - 11 * -100 / 1000)


def test_kickback_estimate_refuses_bad_input():
    with pytest.raises(hand.HandError, match="C_X"):
        hand.kickback_mv(KICK_OP, WIRING, 1.0, 1.0, 0.0)
    with pytest.raises(hand.HandError, match="no wiring"):
        hand.kickback_mv(KICK_OP, {k: v for k, v in WIRING.items() if k != ("inn", "on")}, 1.0, 1.0, 1.0)
    with pytest.raises(hand.HandError, match="no figure"):
        hand.kickback_mv({}, WIRING, 1.0, 1.0, 1.0)


# the Monte Carlo report

def _mc_logs(tmp_path, values, corner="tt"):
    for k, v in enumerate(values, 1):
        d = tmp_path / "spec" / "offset" / f"{corner}_sample_{k}"
        d.mkdir(parents=True)
        d.joinpath("run.log").write_text(
            f"offset_0p3_mv = {v}\noffset_0p6_mv = {v / 2}\noffset_mv = {v}\noffset_cm_delta_mv = {v / 2}\n")
    return str(tmp_path)


def test_mc500_summary_on_known_samples(tmp_path):
    values = mc500.read_samples(_mc_logs(tmp_path, [1.0, 3.0, -1.0, 5.0]), 4)
    s = mc500.summary(values["offset_mv"])
    assert s["mean"] == pytest.approx(2.0)
    assert s["sigma"] == pytest.approx(math.sqrt(20 / 3))
    assert (s["least"], s["greatest"]) == (-1.0, 5.0)
    assert mc500.summary([5.0, -1.0, 3.0, 1.0])["least"] == -1.0


def test_mc500_counts_just_past_the_limit():
    assert mc500.beyond([11.99, -11.99, 12.0]) == 0
    assert mc500.beyond([12.01, -12.01, 0.0]) == 2


def test_mc500_refuses_a_missing_sample_or_figure(tmp_path):
    out = _mc_logs(tmp_path, [1.0, 2.0, 3.0])
    with pytest.raises(figures.FigureError, match="no such run log"):
        mc500.read_samples(out, 4)
    with open(os.path.join(out, "spec", "offset", "tt_sample_2", "run.log"), "w") as f:
        f.write("offset_mv = 1.0\n")
    with pytest.raises(mc500.StudyError, match="no figure offset_0p3_mv"):
        mc500.read_samples(out, 3)
    with pytest.raises(mc500.StudyError, match="two samples"):
        mc500.summary([1.0])


# the decision plot's reader

def _decision_logs(tmp_path, drop=None, garble=None):
    for corner in decision_plot.CORNERS:
        d = tmp_path / "decision" / corner
        d.mkdir(parents=True)
        lines = []
        for cm in decision_plot.COMMON_MODES:
            for k, (tag, _) in enumerate(decision_plot.POINTS):
                name = f"tdec_{cm}_od{tag}_ns"
                if name == drop and corner == "ss_hot":
                    continue
                value = "x1" if (name == garble and corner == "tt") else f"{1.5 - 0.1 * k}"
                lines.append(f"{name} = {value}")
            lines.append(f"regen_tau_{cm}_ps = 90")
        d.joinpath("run.log").write_text("\n".join(lines) + "\n")
    return str(tmp_path)


def test_decision_plot_reads_every_point(tmp_path):
    curves, runs = decision_plot.read_curves(_decision_logs(tmp_path))
    assert len(curves) == 8 and curves[("tt", "cm0p3")][0] == pytest.approx((0.1 * 1.2 / 512 * 1e3, 1.5))
    assert "| ss_cold | 0.6 V |" in decision_plot.table(curves, runs, "abc")


def test_decision_plot_refuses_a_missing_or_garbled_point(tmp_path):
    with pytest.raises(decision_plot.PlotError, match="no figure tdec_cm0p6_od3lsb_ns"):
        decision_plot.read_curves(_decision_logs(tmp_path / "a", drop="tdec_cm0p6_od3lsb_ns"))
    with pytest.raises(figures.FigureError, match="not a number"):
        decision_plot.read_curves(_decision_logs(tmp_path / "b", garble="tdec_cm0p3_od1lsb_ns"))
    with pytest.raises(figures.FigureError, match="no such run log"):
        decision_plot.read_curves(str(tmp_path / "c"))


def test_commit_name_marks_uncommitted_changes(tmp_path):
    import subprocess
    run = lambda *a: subprocess.run(["git", *a], cwd=tmp_path, check=True, capture_output=True)
    run("init", "-q")
    (tmp_path / "f.txt").write_text("one\n")
    run("add", "f.txt")
    run("-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "one")
    clean = figures.commit_name(str(tmp_path))
    assert len(clean) >= 7 and "uncommitted" not in clean
    (tmp_path / "f.txt").write_text("two\n")
    assert figures.commit_name(str(tmp_path)) == clean + " (with uncommitted changes)"
    # a file the same target wrote is not an input: only the others count
    assert figures.commit_name(str(tmp_path), generated=("f.txt",)) == clean
    assert figures.commit_name(str(tmp_path), generated=("g.txt",)) == clean + " (with uncommitted changes)"


def test_commit_name_outside_a_repository_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="cannot be named"):
        figures.commit_name(str(tmp_path))


def test_sim_takes_a_missed_row_only_where_asked(tmp_path, monkeypatch):
    """figures.sim on a stand-in signoff: exit 1 with a missed row passes only
    with rows_may_miss; an exit 1 with an error line, or exit 2, never does."""
    import subprocess as sp

    class Done:
        def __init__(self, rc, out):
            self.returncode, self.stdout, self.stderr = rc, out, ""

    log = tmp_path / "build" / "signoff" / "sar_core.sim.b" / "spec" / "b" / "tt"
    log.mkdir(parents=True)
    (log / "run.log").write_text("x_mv = 1.5\n")
    for rc, out, ok in [(1, "row r, missed: 1 (at most 0)\n", True), (1, "row r, met: 1\n", False),
                        (1, "row r, missed: 1\nrow s, void: crash\n", False), (2, "row r, missed: 1\n", False)]:
        monkeypatch.setattr(sp, "run", lambda *a, **k: Done(rc, out))
        if ok:
            assert figures.sim("b", "tt", root=str(tmp_path), rows_may_miss=True) == [{"x_mv": 1.5}]
        else:
            with pytest.raises(figures.FigureError):
                figures.sim("b", "tt", root=str(tmp_path), rows_may_miss=True)
        if rc == 1 and ok:
            with pytest.raises(figures.FigureError):
                figures.sim("b", "tt", root=str(tmp_path))
