"""The switchback conversion and its end-point DNL and INL (sar/switchback.py):
ideal weights, the msb_unit fault's hand value, cases at and just past each
limit, extremes in both orders, crossed thresholds, a hand calculation of
three transitions, and missing or garbled input. No simulation."""

import math

import pytest

from conftest import ROOT  # noqa: F401  (the project on sys.path)
from sar.switchback import SwitchbackError, convert, decisions, dnl_inl, transitions

# a unit of 2^-48 F (3.55 fF): sums of unit multiples are exact in floating point
C = 2.0 ** -48
VREF = 1.2


def ideal(n):
    """Ideal weights and C_X of one side: W[k] = 2^(k-1) C, C_X = 2^(N-1) C (Cs = 1 C)."""
    return [2 ** k * C for k in range(n - 1)], 2 ** (n - 1) * C


# unequal weights on both sides, N = 6, and C_X = weights + Cs + a parasitic
WP6 = [1.03 * C, 1.96 * C, 4.05 * C, 7.9 * C, 16.2 * C]
WN6 = [0.97 * C, 2.04 * C, 3.93 * C, 8.1 * C, 15.85 * C]
CXP6 = sum(WP6) + 1.0 * C + 0.4 * C
CXN6 = sum(WN6) + 1.0 * C + 0.25 * C


@pytest.mark.parametrize("n", [6, 8, 10])
def test_ideal_weights_give_the_ideal_transfer(n):
    w, cx = ideal(n)
    t = transitions(w, w, cx, cx)
    lsb = 2 * VREF / 2 ** n
    assert len(t) == 2 ** n - 1
    for m, tm in enumerate(t, 1):
        assert abs(tm - (m - 2 ** (n - 1)) * lsb) < 1e-12
    r = dnl_inl(t)
    assert abs(r["lsb_v"] - lsb) < 1e-15
    assert all(abs(x) < 1e-9 for x in r["dnl_lsb"].values())
    assert all(abs(x) < 1e-9 for x in r["inl_lsb"].values())


def test_zero_differential_decides_zero():
    w, cx = ideal(10)
    assert convert(0.0, w, w, cx, cx) == 511
    assert convert(1e-9, w, w, cx, cx) == 512


def test_convert_at_each_transition_of_unequal_sides():
    t = transitions(WP6, WN6, CXP6, CXN6)
    assert min(b - a for a, b in zip(t, t[1:])) > 1e-3     # every code is wider than the probe
    eps = 1e-9
    for m, tm in enumerate(t, 1):
        assert convert(tm - eps, WP6, WN6, CXP6, CXN6) == m - 1
        assert convert(tm + eps, WP6, WN6, CXP6, CXN6) == m
    # the sides swapped: a different transfer, checked the same way
    t = transitions(WN6, WP6, CXN6, CXP6)
    for m, tm in enumerate(t, 1):
        assert convert(tm - eps, WN6, WP6, CXN6, CXP6) == m - 1
        assert convert(tm + eps, WN6, WP6, CXN6, CXP6) == m


def test_msb_unit_fault_hand_value():
    # msb_unit, N = 10: W[9] = 255 C instead of 256 C on both sides, C_X = 511 C.
    # Shifts in u = Vref / 511: the MSB 255 u, W[9-j] after comparison j+1 2^(8-j) u.
    # T(m) = sum over the shared prefix of (2 D_j - 1) a_j (both sides alike):
    #   m <= 511: T(m) = (m - 511) u   (the MSB's -255 u in place of -256 u)
    #   m  = 512: T(m) = 0             (comparison 1)
    #   m >= 513: T(m) = (m - 513) u
    # so T(511) = T(512) = T(513) = 0: codes 511 and 512 have zero width, DNL -1
    # exactly (zero width over any LSB). End points T(1) = -510 u, T(1023) = 510 u:
    # LSB = 1020 u / 1022 = (510 / 511) u, so every other code, 1 u wide, has
    # DNL = 511 / 510 - 1 = 1 / 510 LSB. INL at T(m) = (m - 1) / 510 for m <= 511
    # (+1 at 511), 0 at 512, (m - 1023) / 510 for m >= 513 (-1 at 513).
    w, cx = ideal(10)
    w[-1] = 255 * C
    cx = 511 * C
    r = dnl_inl(transitions(w, w, cx, cx))
    assert abs(r["lsb_v"] - 510 / 511 * VREF / 511) < 1e-15
    assert abs(r["dnl_min_lsb"] - (-1.0)) < 1e-6
    assert r["dnl_min_code"] in (511, 512)
    assert abs(r["dnl_lsb"][511] + 1) < 1e-6 and abs(r["dnl_lsb"][512] + 1) < 1e-6
    others = [x for m, x in r["dnl_lsb"].items() if m not in (511, 512)]
    assert all(abs(x - 1 / 510) < 1e-6 for x in others)
    assert abs(r["dnl_max_lsb"] - 1 / 510) < 1e-6
    assert abs(r["inl_max_lsb"] - 1.0) < 1e-6 and r["inl_max_code"] == 511
    assert abs(r["inl_min_lsb"] + 1.0) < 1e-6 and r["inl_min_code"] == 513


def lsb_weight_case(w1):
    """N = 6, both sides ideal but W[1] = w1 units, C_X = 32 C. Sorted, the
    transitions repeat in steps of 4 units with widths 2 - w1, w1, w1, 2 - w1;
    T(1) = -(30 + w1), T(63) = 30 + w1 (units Vref / 32), so LSB = (60 + 2 w1) / 62
    units and the narrow codes have DNL 62 w1 / (60 + 2 w1) - 1."""
    w, cx = ideal(6)
    w[0] = w1 * C
    return dnl_inl(transitions(w, w, cx, cx)), 62 * w1 / (60 + 2 * w1) - 1, 62 * (2 - w1) / (60 + 2 * w1) - 1


@pytest.mark.parametrize("w1", [30 / 61, 30 / 61 * (1 - 1e-4), 30 / 61 * (1 + 1e-4)])
def test_dnl_at_and_just_past_half_an_lsb(w1):
    r, narrow, wide = lsb_weight_case(w1)
    assert abs(r["dnl_min_lsb"] - narrow) < 1e-9
    assert abs(r["dnl_max_lsb"] - wide) < 1e-9
    if w1 == 30 / 61:
        assert abs(r["dnl_min_lsb"] + 0.5) < 1e-12
    elif w1 < 30 / 61:
        assert r["dnl_min_lsb"] < -0.5 - 1e-6
    else:
        assert r["dnl_min_lsb"] > -0.5 + 1e-6


@pytest.mark.parametrize("n", [5, 11])
def test_bits_outside_6_to_10_fail(n):
    w, cx = ideal(n)
    with pytest.raises(SwitchbackError, match="N = "):
        transitions(w, w, cx, cx)
    with pytest.raises(SwitchbackError, match="N = "):
        convert(0.1, w, w, cx, cx)


@pytest.mark.parametrize("n", [6, 10])
def test_bits_at_6_and_10_pass(n):
    w, cx = ideal(n)
    assert len(transitions(w, w, cx, cx)) == 2 ** n - 1


def test_cx_just_below_the_weights_fails_and_at_them_passes():
    w, _ = ideal(6)
    at = sum(w)                                     # 31 C, exact
    below = at * (1 - 1e-12)
    assert len(transitions(w, w, at, at)) == 63
    with pytest.raises(SwitchbackError, match="below the sum"):
        transitions(w, w, below, at)
    with pytest.raises(SwitchbackError, match="below the sum"):
        transitions(w, w, at, below)


def test_transition_list_of_three_passes_and_of_two_fails():
    assert dnl_inl([0.0, 1.0, 2.0])["dnl_max_lsb"] == 0.0
    with pytest.raises(SwitchbackError, match="at least 3"):
        dnl_inl([0.0, 1.0])


@pytest.mark.parametrize("last", [0.0, -1e-15])
def test_end_point_lsb_of_zero_or_less_fails(last):
    with pytest.raises(SwitchbackError, match="end-point LSB"):
        dnl_inl([0.0, 0.5, last])


def test_end_point_lsb_just_above_zero_passes():
    assert dnl_inl([0.0, 0.5e-15, 1e-15])["lsb_v"] > 0


def widths_to_transitions(widths):
    t = [0.0]
    for x in widths:
        t.append(t[-1] + x)
    return t


@pytest.mark.parametrize("widths, hi, lo", [
    ([1, 1, 1.4, 1, 1, 0.5, 1, 1.1], 3, 6),
    ([1, 1, 0.5, 1, 1, 1.4, 1, 1.1], 6, 3),
])
def test_dnl_extremes_in_both_orders(widths, hi, lo):
    r = dnl_inl(widths_to_transitions(widths))        # 8 codes over 8 units: LSB = 1
    assert abs(r["lsb_v"] - 1) < 1e-12
    assert abs(r["dnl_max_lsb"] - 0.4) < 1e-12 and r["dnl_max_code"] == hi
    assert abs(r["dnl_min_lsb"] + 0.5) < 1e-12 and r["dnl_min_code"] == lo


@pytest.mark.parametrize("moves, hi, lo", [
    ({3: 0.25, 6: -0.4}, 3, 6),
    ({3: -0.4, 6: 0.25}, 6, 3),
])
def test_inl_extremes_in_both_orders(moves, hi, lo):
    t = [float(m - 1) + moves.get(m, 0.0) for m in range(1, 10)]   # end points in place: LSB = 1
    r = dnl_inl(t)
    assert abs(r["inl_max_lsb"] - 0.25) < 1e-12 and r["inl_max_code"] == hi
    assert abs(r["inl_min_lsb"] + 0.4) < 1e-12 and r["inl_min_code"] == lo


def test_crossed_thresholds_are_reported_below_minus_one():
    # W[4] = 10 C instead of 8 C on both sides: the thresholds beside comparison 1
    # cross (T(31) > T(32) = 0 > T(33)); codes 30 to 33 never come out
    w, _ = ideal(6)
    w[3] = 10 * C
    cx = 34 * C
    t = transitions(w, w, cx, cx)
    assert t[30] > t[31] > t[32]
    r = dnl_inl(t)
    assert r["dnl_min_lsb"] < -1 and r["dnl_lsb"][31] < -1 and r["dnl_lsb"][32] < -1
    codes = {convert(-1.3 + 2.6 * i / 5000, w, w, cx, cx) for i in range(5001)}
    assert codes.isdisjoint({30, 31, 32, 33})
    assert {29, 34} <= codes


def test_three_transitions_against_the_hand_formula():
    # N = 6, W[3] of side p 4.3 C instead of 4 C, that 0.3 C on the top plate too:
    # C_X,p = 32.3 C; side n ideal, C_X,n = 32 C. T(m) = minus the shifts of the prefix:
    #   T(36) (100100 / 100011, comparison 4, prefix 1 0 0): p MSB down, then p's
    #     W[4] and W[3] up: Vref (16 - 8 - 4.3) / 32.3
    #   T(4) (000100 / 000011, prefix 0 0 0): n MSB down, then p's W[4], W[3] up:
    #     -Vref (16 / 32 + (8 + 4.3) / 32.3)
    #   T(28) (011100 / 011011, prefix 0 1 1): n MSB down, then n's W[4], W[3] up:
    #     -Vref (16 - 8 - 4) / 32 (side p's error takes no part)
    wp, cxn = ideal(6)
    wn = list(wp)
    wp[2] = 4.3 * C
    cxp = 32.3 * C
    t = transitions(wp, wn, cxp, cxn)
    assert abs(t[36 - 1] - VREF * 3.7 / 32.3) < 1e-12
    assert abs(t[4 - 1] + VREF * (16 / 32 + 12.3 / 32.3)) < 1e-12
    assert abs(t[28 - 1] + VREF * 4 / 32) < 1e-12


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "4e-15", None, True, 0.0, -1e-15])
def test_bad_weight_fails(bad):
    w, cx = ideal(6)
    w[2] = bad
    with pytest.raises(SwitchbackError, match="weight 3 of side p"):
        transitions(w, ideal(6)[0], cx, cx)


def test_empty_and_mismatched_sides_fail():
    w, cx = ideal(6)
    with pytest.raises(SwitchbackError, match="N = 1"):
        transitions([], [], cx, cx)
    with pytest.raises(SwitchbackError, match="side p has 5 weights, side n 4"):
        transitions(w, w[:4], cx, cx)
    with pytest.raises(SwitchbackError, match="not a list"):
        transitions(None, w, cx, cx)


@pytest.mark.parametrize("bad", [0.0, -1e-15, float("nan"), "64e-15"])
def test_bad_cx_fails(bad):
    w, cx = ideal(6)
    with pytest.raises(SwitchbackError, match="C_X of side n"):
        transitions(w, w, cx, bad)


@pytest.mark.parametrize("vin, vref", [(float("nan"), VREF), ("0.1", VREF), (0.1, 0.0), (0.1, float("inf"))])
def test_bad_input_or_reference_fails(vin, vref):
    w, cx = ideal(6)
    with pytest.raises(SwitchbackError):
        convert(vin, w, w, cx, cx, vref=vref)


@pytest.mark.parametrize("t", [[0.0, float("nan"), 2.0], [0.0, "1.0", 2.0], [0.0, None, 2.0], None, []])
def test_garbled_transition_list_fails(t):
    with pytest.raises(SwitchbackError):
        dnl_inl(t)


def test_decisions_of_a_code_msb_first_and_garbled_codes_fail():
    assert decisions(512, 10) == [1] + [0] * 9
    assert decisions(1, 10) == [0] * 9 + [1]
    assert decisions(767, 10) == [1, 0] + [1] * 8
    for bad in (-1, 1024, 2.0, True, "5", None):
        with pytest.raises(SwitchbackError, match="not a whole number"):
            decisions(bad, 10)
