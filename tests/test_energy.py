"""The switching energy study (sar/studies/switching_energy.py) and the
conversions bench's readers (sar/studies/conversions.py): the paper's sums
against their closed forms, exactly; the charge model's means against the
sums (switchback within 1 %) and its one-step hand values; the ngspice
conversion-window charge of the recorded run (tests/cases/conversions_tt.txt,
written by make energy) against the model for the same codes within 5 %;
readers on missing and garbled input."""

import os
from fractions import Fraction

import pytest

from conftest import ROOT
from sar.benches import linearity
from sar.studies import conversions as conv
from sar.studies import switching_energy as se

RECORD = os.path.join(ROOT, "tests", "cases", "conversions_tt.txt")


@pytest.mark.parametrize("n", range(3, 17))
@pytest.mark.parametrize("scheme", se.SCHEMES)
def test_sums_equal_their_closed_forms_exactly(scheme, n):
    assert se.paper_sum(scheme, n) == se.closed_form(scheme, n)


def test_ten_bit_sums_are_the_papers():
    assert se.paper_sum("switchback", 10) == Fraction(255, 2)
    assert se.paper_sum("monotonic", 10) == Fraction(511, 2)
    assert round(float(se.paper_sum("vcm", 10)), 1) == 170.2
    assert se.reset_closed_form(10) == Fraction(511, 2)


def test_a_scheme_or_width_not_known_fails():
    with pytest.raises(se.EnergyError, match="no scheme"):
        se.paper_sum("nokit_switching", 10)
    with pytest.raises(se.EnergyError, match="no scheme"):
        se.closed_form("nokit_switching", 10)
    with pytest.raises(se.EnergyError, match="bits"):
        se.paper_sum("switchback", 2)
    with pytest.raises(se.EnergyError, match="bits"):
        se.paper_sum("switchback", 10.0)


@pytest.mark.parametrize("n", range(6, 11))
def test_the_model_means_against_the_sums(n):
    sb = se.mean_energy("switchback", n)
    assert abs(sb["conv"] - se.paper_sum("switchback", n)) <= Fraction(1, 100) * se.paper_sum("switchback", n)
    assert sb["reset"] == se.reset_closed_form(n)
    assert se.mean_energy("monotonic", n)["conv"] == se.paper_sum("monotonic", n)
    assert se.mean_energy("vcm", n)["conv"] == se.paper_sum("vcm", n)


def test_one_step_by_hand():
    # a 1 C plate rises by Vref onto a top plate of 2 C in all: the top moves
    # Vref/2, the source gives C (Vref - Vref/2); a 0.25 C bottom parasitic
    # takes 0.25 C Vref more; a 0.5 C coupling to a plate that stays takes 0.5 C Vref
    volts = {"vrefp": 1.0, "vrefn": 0.0, "vcm": 0.5}
    sides = {"p": ([1.0, 1.0], 0.0, [0.25, 0.0]), "n": ([1.0], 1.0, [0.0])}
    before = {"p": ["vrefn", "vrefn"], "n": ["vrefn"]}
    after = {"p": ["vrefp", "vrefn"], "n": ["vrefn"]}
    q, dx = se.step(sides, before, after, volts)
    assert dx == {"p": 0.5, "n": 0.0}
    # the plate that stays on vrefn gives back C dx through vrefn
    assert q == {"vrefp": pytest.approx(0.75), "vrefn": pytest.approx(-0.5)}
    q, _ = se.step(sides, before, after, volts, coupling={(("p", 0), ("n", 0)): 0.5})
    assert q["vrefp"] == pytest.approx(1.25)
    # the same rise with the top plate held (dx given as 0): C Vref + Cb Vref
    q, _ = se.step(sides, before, after, volts, dx={"p": 0.0, "n": 0.0})
    assert q["vrefp"] == pytest.approx(1.25)


def test_switchback_code_by_hand_4_bits():
    # n = 4: plates 4C, 2C, 1C and Cs = 1C a side, C_X = 8 C. Code 0b1000:
    # after comparison 1 (D1 = 1) the p MSB falls back to vrefn (no charge
    # from vrefp; the p top falls 4/8 Vref); after comparison 2 (D2 = 0, p
    # lower) the p 2C rises: 2 (1 - 2/8) = 3/2; after comparison 3 the p 1C
    # rises, 1 (1 - 1/8), while the 2C already on vrefp gives back 2 (1/8):
    # 5/8. The common mode moves by half of each top plate's move.
    sides, samp = se.unit_arrays("switchback", 4)
    assert sides["p"][0] == [4, 2, 1] and sides["p"][1] == 1
    r = se.conversion("switchback", 0b1000, 4, sides, samp, Fraction(1))
    assert r["conv"]["vrefp"] == Fraction(3, 2) + Fraction(5, 8)
    assert r["cm"] == [0, Fraction(-4, 16), Fraction(-4, 16) + Fraction(2, 16), Fraction(-4, 16) + Fraction(3, 16)]


def test_the_model_fails_on_a_garbled_array():
    with pytest.raises(se.EnergyError, match="not a capacitor array"):
        se.measured_arrays([1e-15, 2e-15], [1e-15, 2e-15], 2e-15, 4e-15)
    with pytest.raises(se.EnergyError, match="bottom-plate parasitics"):
        se.measured_arrays([1e-15, 2e-15], [1e-15, 2e-15], 4e-15, 4e-15, bp=[0.0])
    with pytest.raises(se.EnergyError, match="less than its weight"):
        se.bottom_parasitics({("p", 1): 0.5e-15, ("n", 1): 2e-15}, [1e-15], [1e-15], 1.0, {})
    with pytest.raises(se.EnergyError, match="no such plate"):
        se.bit_coupling({(("p", 1), ("q", 2)): 1e-15}, 10)
    with pytest.raises(se.EnergyError, match="outside"):
        se.conversion("switchback", 1024, 10, *se.unit_arrays("switchback", 10))


def test_record_spice_against_the_model_within_5_percent():
    run = se.read_run(RECORD)
    rows = se.spice_against_model(run, se.run_model(run))
    assert [r[0] for r in rows] == list(conv.CODES)
    assert se.apart(rows) == []
    # the model without the bottom-plate parasitics is far below: a factor
    # the comparison would see
    assert all(r[1] > 1.5 * r[3] for r in rows)


@pytest.mark.parametrize("a, b", [(1.00, 1.06), (1.06, 1.00)])
def test_apart_finds_a_code_just_past_5_percent_either_way(a, b):
    rows = [(1, a, b, 0.5, 0.0, 0.0), (2, 1.0, 1.0, 0.5, 0.0, 0.0)]
    assert se.apart(rows) == [1]
    assert se.apart([(1, 1.049, 1.0, 0.5, 0.0, 0.0)]) == []


def _record_without(tmp_path, name, prefix=None, first_of=None):
    """A copy of the record with every line that starts with prefix left
    out, or only the first line that starts with first_of."""
    lines = open(RECORD).read().splitlines()
    if first_of is not None:
        k = next(i for i, line in enumerate(lines) if line.startswith(first_of))
        lines = lines[:k] + lines[k + 1:]
    else:
        lines = [line for line in lines if not line.startswith(prefix)]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.parametrize("prefix, error, says", [
    ("q_conv_512_", conv.ConversionsError, "code 512"),
    ("couplings =", conv.ConversionsError, "no count"),
    ("qup_n_9", conv.ConversionsError, "qup_n_9_fc"),
    ("w_p_3_ff", linearity.LinearityError, "w_p_3_ff"),
    ("vin_767_v", se.EnergyError, "no vin for codes"),
    ("vref_v", se.EnergyError, "vref_v printed 0 times"),
])
def test_read_run_fails_on_a_record_that_lacks_a_figure(tmp_path, prefix, error, says):
    with pytest.raises(error, match=says):
        se.read_run(_record_without(tmp_path, "cut.log", prefix))


def test_read_run_fails_on_missing_or_garbled_records(tmp_path):
    with pytest.raises(se.EnergyError, match="no such run log"):
        se.read_run(str(tmp_path / "none.log"))
    text = open(RECORD).read()
    bad = tmp_path / "bad.log"
    bad.write_text(text.replace("vin_100_v = ", "vin_100_v = x", 1))
    with pytest.raises(se.EnergyError, match="not a number"):
        se.read_run(str(bad))
    with pytest.raises(conv.ConversionsError, match="the count says"):
        se.read_run(_record_without(tmp_path, "lost.log", first_of="coupling_"))
    twice = tmp_path / "twice.log"
    twice.write_text(text + "couplings = 54\n")
    with pytest.raises(conv.ConversionsError, match="not one whole number"):
        se.read_run(str(twice))


def test_figures_of_fails_on_twice_or_garbled():
    line = "q_conv_5_fc = 1.0\nq_reset_5_fc = 2.0\n" + "".join(
        f"x{s}_5_{k}_v = 0.6\n" for s in "pn" for k in range(1, 11))
    got = conv.figures_of(line, [5])
    assert got[5]["q_conv_c"] == pytest.approx(1e-15) and got[5]["xp_v"] == [0.6] * 10
    with pytest.raises(conv.ConversionsError, match="twice"):
        conv.figures_of(line + "q_conv_5_fc = 1.0\n", [5])
    with pytest.raises(conv.ConversionsError, match="not a number"):
        conv.figures_of(line.replace("q_reset_5_fc = 2.0", "q_reset_5_fc = nan-ish"), [5])
    with pytest.raises(conv.ConversionsError, match="code 6"):
        conv.figures_of(line, [5, 6])


def test_driver_sequence_of_a_code_by_hand():
    lv = conv.driver_levels(0b1000000000)          # code 512: D1 = 1, then all 0
    # the sampling state: dp9, dn9 low (MSB plates at vrefp), the rest high
    assert lv["dp9"][0] == 0 and lv["dn9"][0] == 0 and lv["dp1"][0] == 1
    # after comparison 1 the p MSB switches back (dp9 high) and stays so
    assert lv["dp9"][1:10] == [1] * 9 and lv["dn9"][1:10] == [0] * 9
    # after comparison k = 2 .. 9 (D = 0: p is the lower side) dp(10-k) falls
    for k in range(2, 10):
        bit = 10 - k
        assert lv[f"dp{bit}"][k - 1] == 1 and lv[f"dp{bit}"][k] == 0
        assert set(lv[f"dn{bit}"]) == {1}
    # the reset returns every input to the sampling state
    assert all(v[-1] == v[0] for v in lv.values())
    assert len({len(conv.pwl(v, 1.2).split()) for v in lv.values()}) == 1
    with pytest.raises(conv.ConversionsError):
        conv.bits_of_code(1024)


def test_code_centres_on_ideal_weights():
    unit = 4.8e-15
    w = [unit * 2 ** (k - 1) for k in range(1, 10)]
    lsb = 2.4 / 1024
    got = conv.code_centres(w, w, 512 * unit, 512 * unit, 1.2, codes=(0, 511, 512, 1023))
    assert got[512] == pytest.approx(lsb / 2, abs=1e-12)
    assert got[511] == pytest.approx(-lsb / 2, abs=1e-12)
    assert got[0] == pytest.approx(-1.2 + lsb / 2, abs=1e-12)
    assert got[1023] == pytest.approx(1.2 - lsb / 2, abs=1e-12)
