"""The decision and kickback benches' own logic, on stand-in circuits written
here (behavioural ngspice sources and plain capacitors, no kit models): each
deck runs unchanged after its title line, `.param vdd=1.2` and the stand-ins,
in place of the models and cells the sign-off tool supplies. Figures are the
"name = number" lines of ngspice's output.

decision.sp: the flip at both common modes, the longer sign and the slower
common mode kept in both orders, the regeneration time constant, the window
just inside and just past its edges, and comparators that decide the wrong
way, never decide or leave the latch unprobed, which must give no figure.
kickback.sp: on a stand-in core (ideal switches, plain capacitors, a
behavioural driver for bit 4 and a behavioural comparator instance Xcmp):
the LSB and C_X from known capacitors, the kick and what is left of it
against Q / C_X, the largest in both orders, and an array with no
capacitance to the bottom plates or a comparator without on and op, which
must give no figure.
"""

import math
import os
import re
import subprocess

import pytest

from conftest import ROOT

LSB_V = 1.2 / 512
CMS = (("cm0p3", "03"), ("cm0p6", "06"))


def run_deck(tmp_path, bench, stand_in):
    deck = open(os.path.join(ROOT, "sar", "benches", bench + ".sp")).read()
    title, body = deck.split("\n", 1)
    path = tmp_path / f"{bench}_stand_in.sp"
    path.write_text(title + "\n.param vdd=1.2\n" + stand_in + body)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    found = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return found, done


# the decision bench, on a stand-in comparator

DECISION_STAND_IN = """
* a stand-in comparator written for the test, behavioural: it decides for inp
* when the overdrive od = inp - inn - offset is positive (offset os03 at 0.3 V
* common mode, os06 at 0.6 V, interpolated), the wrong way where |od| exceeds
* {wrong} V; valid, outp and outn resolve a delay after the deck's clock edge
* (clk crosses 0.6 V at 0.525 ns): p (od > 0) or n (od < 0) ns at that common
* mode, plus k ln(0.1 V / |od|) ns; a positive od below {undecided} V never
* resolves; la - lb grows as 1 mV exp(t / tau) from the edge toward the side
* decided while clk is high, capped at {cap} V
.subckt comparator inp inn clk outp outn valid ibias VDD VSS
bcm cm 0 v = (v(inp) + v(inn)) / 2
bod od 0 v = v(inp) - v(inn) - {os03} - ({os06} - {os03}) * (v(cm) - 0.3) / 0.3
bdec dec 0 v = abs(v(od)) > {wrong} ? (v(od) < 0) : (v(od) > 0)
bdly dly 0 v = (v(cm) < 0.45 ? (v(od) > 0 ? {p03} : {n03}) + {k03} * ln(0.1 / max(abs(v(od)), 1e-9))
+ : (v(od) > 0 ? {p06} : {n06}) + {k06} * ln(0.1 / max(abs(v(od)), 1e-9))) + 100 * (v(od) > 0) * (v(od) < {undecided})
bres res 0 v = (v(clk) > 0.6) * min(max((time - 0.525n - v(dly) * 1n) / 20p + 0.5, 0), 1)
bva valid 0 v = 1.2 * v(res)
bop outp 0 v = 1.2 - 1.2 * v(res) * (1 - v(dec))
bon outn 0 v = 1.2 - 1.2 * v(res) * v(dec)
bla {la} 0 v = (v(clk) > 0.6) * (2 * v(dec) - 1) * min(1e-3 * exp((time - 0.525n) / (v(cm) < 0.45 ? {tau03}p : {tau06}p)), {cap})
rlb {lb} 0 1k
rb ibias 0 1k
.ends
"""

DECISION = dict(os03=1e-3, os06=-2e-3, p03=0.8, n03=0.5, p06=0.3, n06=0.6, k03=0.1, k06=0.1, tau03=50, tau06=80,
                wrong=1, undecided=0, cap=1.2, la="la", lb="lb")
ODS = {"0p1lsb": 0.1 * LSB_V, "0p25lsb": 0.25 * LSB_V, "0p5lsb": 0.5 * LSB_V, "1lsb": LSB_V, "3lsb": 3 * LSB_V,
       "10lsb": 10 * LSB_V, "100mv": 0.1}


def run_decision(tmp_path, **kwargs):
    return run_deck(tmp_path, "decision", DECISION_STAND_IN.format(**dict(DECISION, **kwargs)))


def searches(out):
    """The transients of each common mode's window and search, counted from
    ngspice's notes: 2 + 14 in the first window, 4 + 18 when widened."""
    runs = [part.count("Doing analysis") for part in re.split(r"^trip_cm0p\d_mv = ", out, flags=re.M)]
    return runs[0], runs[1] - 2 * len(ODS)


@pytest.mark.parametrize("os03, os06", [(1e-3, -2e-3), (-0.7e-3, 2.3e-3)])
def test_decision_finds_the_flip_to_its_stated_resolution(tmp_path, os03, os06):
    """The header's 0.5 uV."""
    found, done = run_decision(tmp_path, os03=os03, os06=os06)
    assert found["trip_cm0p3_mv"] == pytest.approx(os03 * 1e3, abs=0.5e-3), found
    assert found["trip_cm0p6_mv"] == pytest.approx(os06 * 1e3, abs=0.5e-3)


@pytest.mark.parametrize("kwargs", [
    dict(p03=0.8, n03=0.5, p06=0.3, n06=0.6, tau03=50, tau06=80),            # 0.3 V slower; p, then n, the longer
    dict(p03=0.4, n03=0.7, p06=0.9, n06=0.5, tau03=90, tau06=40),            # 0.6 V slower; n, then p
    dict(p03=0.5, n03=0.3, k03=0.2, p06=0.9, n06=1.115, k06=0.05),           # 0.5 LSB: 0.3 V slower; 1 LSB: 0.6 V
])
def test_decision_keeps_the_longer_sign_and_the_slower_common_mode(tmp_path, kwargs):
    p = dict(DECISION, **kwargs)
    found, done = run_decision(tmp_path, **kwargs)
    want = {}
    for cm, k in CMS:
        for od, v in ODS.items():
            want[f"tdec_{cm}_od{od}_ns"] = max(p["p" + k], p["n" + k]) + p["k" + k] * math.log(0.1 / v)
        assert found[f"regen_tau_{cm}_ps"] == pytest.approx(p["tau" + k], rel=0.02), found
    for name, v in want.items():
        assert found[name] == pytest.approx(v, abs=3e-3), name
    for od in ("0p5lsb", "1lsb"):
        assert found[f"tdec_{od}_ns"] == pytest.approx(max(want[f"tdec_cm0p3_od{od}_ns"], want[f"tdec_cm0p6_od{od}_ns"]),
                                                       abs=3e-3), od


@pytest.mark.parametrize("os03, os06, runs", [
    (3.9e-3, -3.9e-3, (16, 16)),                          # just inside +-4 mV at both
    (4.1e-3, 3.9e-3, (22, 16)), (-3.9e-3, -4.1e-3, (16, 22)),   # just past it, at one common mode
    (63.9e-3, 0.0, (22, 16)),                             # just inside the widened +-64 mV
])
def test_decision_window_widens_just_past_its_edge(tmp_path, os03, os06, runs):
    found, done = run_decision(tmp_path, os03=os03, os06=os06)
    assert searches(done.stdout) == runs
    # within 2 uV: the flip to the stated 0.5 uV is the test above
    assert found["trip_cm0p3_mv"] == pytest.approx(os03 * 1e3, abs=2e-3)
    assert found["trip_cm0p6_mv"] == pytest.approx(os06 * 1e3, abs=2e-3)
    assert "tdec_1lsb_ns" in found


@pytest.mark.parametrize("kwargs", [
    dict(wrong=0),                                        # the wrong way everywhere
    dict(wrong=0.05),                                     # the wrong way at 100 mV only
    dict(p03=100, n03=100, p06=100, n06=100),             # never raises valid
    dict(os03=64.1e-3),                                   # the flip just past the widened window
    dict(undecided=0.3e-3),                               # +0.1 LSB (0.23 mV) never decides, -0.1 LSB does
])
def test_decision_that_does_not_decide_gives_no_figure(tmp_path, kwargs):
    found, done = run_decision(tmp_path, **kwargs)
    assert not [n for n in found if n.startswith("tdec_")], (kwargs, found)
    assert "no figure" in done.stdout and done.returncode != 0


@pytest.mark.parametrize("kwargs", [dict(cap=0.05), dict(la="lx", lb="ly")])
def test_decision_without_a_regeneration_to_read_gives_no_tau(tmp_path, kwargs):
    """la - lb stopping at 50 mV, short of the 100 mV mark; nets not named la and lb."""
    found, done = run_decision(tmp_path, **kwargs)
    assert not [n for n in found if n.startswith("regen_tau_")], (kwargs, found)


# the kickback bench, on a stand-in core

KICK_STAND_IN = """
* stand-ins written for the test: a core whose top plate xp has {cb} fF of
* array ({cb} x 8 / 512 of it on bit 4's bottom plate b4, which dp4 low lifts
* to vrefp, the rest on VSS) and {cs} fF to VSS, xn the same with nothing
* stepped; ideal sampling switches (sample high), input switches (hold_b
* high) and clamps of gp and gn (sample high); the comparator Xcmp on gp and
* gn adds {cc} fF at each input, on inp from a node kp that, in a clocked run
* only, steps by a volts (per sign held from the clock's first rise and per
* common mode) from 0.1 ns after the clock's rise at 40 ns, putting
* q = cc a on inp, and falls by the fraction f of that step (fp, fn) from
* 1.5 ns after it to the end, leaving cc a (1 - f); on and op follow the clock
.subckt sar_core vip vin sample sample_b hold hold_b clkc dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9
+ dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 outp outn valid ibias vrefp vrefn VDD VSS
ssp vip xp sample 0 ideal
ssn vin xn sample 0 ideal
sip xp gp hold_b 0 ideal
sin xn gn hold_b 0 ideal
scp gp VSS sample 0 ideal
scn gn VSS sample 0 ideal
.model ideal sw vt=0.6 vh=0.05 ron=10 roff=1e16
cap xp VSS {cb_rest}f
ca4 xp b4 {cb_4}f
bb4 b4 0 v = v(dp4) > 0.6 ? v(vrefn) : v(vrefp)
csp xp VSS {cs}f
can xn VSS {cb}f
csn xn VSS {cs}f
Xcmp gp gn clkc outp outn valid ibias VDD VSS comparator
.ends
.subckt comparator inp inn clk outp outn valid ibias VDD VSS
cki inp kp {cc}f
cin inn 0 {cc}f
bsg sg 0 v = v(inp) > v(inn) ? 1 : 0
srun run VDD clk 0 hold
crun run 0 0.1p
rrun run 0 1e12
brunb runb 0 v = 1.2 - v(run)
shold sg hs runb 0 hold
chs hs 0 0.1p
.model hold sw vt=0.6 vh=0.05 ron=10 roff=1e16
bcm cm 0 v = (v(inp) + v(inn)) / 2
bak ak 0 v = v(hs) > 0.5 ? (v(cm) < 0.45 ? {ap03} : {ap06}) : (v(cm) < 0.45 ? {an03} : {an06})
bfk fk 0 v = v(hs) > 0.5 ? {fp} : {fn}
bkp kp 0 v = (v(run) > 0.6) * v(ak) * (min(max((time - 40.1n) / 50p, 0), 1) - v(fk) * min(max((time - 41.5n) / 50p, 0), 1))
bop {op} 0 v = 0.6 + 0.2 * v(clk) / 1.2
bon {on} 0 v = 0.6 - 0.1 * v(clk) / 1.2
bpo outp 0 v = 1.2 - v(clk) * (1 - v(hs))
bno outn 0 v = 1.2 - v(clk) * v(hs)
bva valid 0 v = v(clk)
rb ibias 0 1k
.ends
"""

KICKS = [
    # the largest kick at 0.3 V, +; the largest left at 0.6 V, -
    dict(cb=2000, cs=100, cc=10, ap03=0.8, an03=-0.3, ap06=0.2, an06=-0.5, fp=0.9, fn=0.2),
    # the largest kick at 0.6 V, -; the largest left at 0.6 V, +; a kick against the sign sampled at 0.3 V
    dict(cb=1500, cs=300, cc=20, ap03=-0.2, an03=0.4, ap06=0.3, an06=-0.9, fp=0.2, fn=0.9),
]


def run_kickback(tmp_path, **kwargs):
    p = dict(KICKS[0], op="op", on="on") | kwargs
    p.update(cb_rest=p["cb"] * 504 / 512, cb_4=p["cb"] * 8 / 512)
    return run_deck(tmp_path, "kickback", KICK_STAND_IN.format(**p))


@pytest.mark.parametrize("kwargs", KICKS)
def test_kickback_calibration_reads_the_known_capacitors(tmp_path, kwargs):
    found, done = run_kickback(tmp_path, **kwargs)
    cx_ff = kwargs["cb"] + kwargs["cs"] + kwargs["cc"]
    for cm, _ in CMS:
        assert found[f"lsb_{cm}_mv"] == pytest.approx(1.2 * kwargs["cb"] / cx_ff / 512 * 1e3, rel=1e-3), found
        assert found[f"cx_{cm}_ff"] == pytest.approx(cx_ff, rel=1e-3), cm


@pytest.mark.parametrize("kwargs", KICKS)
def test_kickback_kick_and_left_are_q_over_cx(tmp_path, kwargs):
    found, done = run_kickback(tmp_path, **kwargs)
    cx_f = (kwargs["cb"] + kwargs["cs"] + kwargs["cc"]) * 1e-15
    lsb_v = 1.2 * kwargs["cb"] * 1e-15 / cx_f / 512
    kicks, lefts = [], []
    for cm, k in CMS:
        for s in ("p", "n"):
            q_c = kwargs["cc"] * 1e-15 * kwargs[f"a{s}{k}"]
            kicks.append(q_c / cx_f / lsb_v)
            lefts.append(kicks[-1] * (1 - kwargs["f" + s]))
            assert found[f"kick_{cm}_s{s}_lsb"] == pytest.approx(kicks[-1], rel=2e-3), found
            assert found[f"left_{cm}_s{s}_lsb"] == pytest.approx(lefts[-1], rel=2e-3)
            assert 0.15 <= found[f"kick_{cm}_s{s}_ns"] <= 1.5         # the step's top, 0.15 ns to 1.5 ns
            assert found[f"op_{cm}_s{s}_mv"] == pytest.approx(200, abs=0.1)
            assert found[f"on_{cm}_s{s}_mv"] == pytest.approx(-100, abs=0.1)
    assert found["kick_lsb"] == pytest.approx(max(map(abs, kicks)), rel=2e-3)
    assert found["kick_left_lsb"] == pytest.approx(max(map(abs, lefts)), rel=2e-3)


@pytest.mark.parametrize("kwargs, figures", [
    (dict(cb=0), ("kick_", "left_")),                     # no step reaches the top plate: no LSB
    (dict(op="opx", on="onx"), ("on_", "op_")),           # the preamplifier's outputs not named on and op
])
def test_kickback_without_its_inputs_gives_no_figure(tmp_path, kwargs, figures):
    found, done = run_kickback(tmp_path, **kwargs)
    assert not [n for n in found if n.startswith(figures)], (kwargs, found)
