"""The common-mode trajectory (sar/studies/cm_trajectory.py) on the recorded
conversions run (tests/cases/conversions_tt.txt, written by make energy): it
falls once and then rises at every later step for every code, and each
comparison decides the code's own bit; written trajectories that rise at the
first step, fall or stand still later, or are too short, must fail."""

import os

import pytest

from conftest import ROOT
from sar.studies import cm_trajectory as ct
from sar.studies import conversions as conv
from sar.studies import switching_energy as se

RECORD = os.path.join(ROOT, "tests", "cases", "conversions_tt.txt")


@pytest.fixture(scope="module")
def runs():
    return se.read_run(RECORD)["runs"]


def test_every_recorded_code_falls_once_then_rises(runs):
    assert set(runs) == set(conv.CODES)
    for code, run in runs.items():
        assert ct.falls_then_rises(ct.common_mode(run)) == [], code


def test_every_recorded_comparison_decides_the_codes_bit(runs):
    for code, run in runs.items():
        assert ct.wrong_decisions(code, run) == [], code


def test_the_lowest_common_mode_is_about_vref_over_4_below(runs):
    # architecture section 3.1: from about 0.6 V down by about Vref/4
    lowest = min(min(ct.common_mode(r)) for r in runs.values())
    assert 0.29 < lowest < 0.32


CM = [0.600, 0.305, 0.452, 0.526, 0.563, 0.582, 0.591, 0.595, 0.598, 0.599]


def test_a_trajectory_rising_at_the_first_step_fails():
    rises_first = [0.600 + 0.01 * k for k in range(10)]       # rises at every step, the first too
    assert ct.falls_then_rises(rises_first) == [(1, pytest.approx(0.010))]


def test_a_later_step_that_falls_or_stands_still_fails():
    falls_late = CM[:5] + [0.560] + CM[6:]
    assert [k for k, _ in ct.falls_then_rises(falls_late)] == [5]
    flat = CM[:8] + [CM[7], CM[9]]
    assert [k for k, _ in ct.falls_then_rises(flat)] == [8]
    assert ct.falls_then_rises(CM) == []


def test_too_few_readings_fail():
    with pytest.raises(ct.TrajectoryError):
        ct.falls_then_rises([0.6, 0.3])
    with pytest.raises(ct.TrajectoryError):
        ct.common_mode({"xp_v": [0.6, 0.3, 0.4], "xn_v": [0.6, 0.3]})


def test_a_wrong_decision_is_found():
    run = {"xp_v": [0.601] + [0.6] * 9, "xn_v": [0.6] * 10}
    # code 512 wants D1 = 1 then zeros: the equal readings decide 0
    assert ct.wrong_decisions(512, run) == []
    assert ct.wrong_decisions(0, run) == [1]
