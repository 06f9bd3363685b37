"""The conv report's reading of the top plates at each comparison
(sar/studies/conv_report.py) on written waveforms: a conversion that follows
the model reads zero at every comparison, one 1 LSB off reads 1 LSB, and a
corner whose log lacks a figure fails."""

import pytest

from sar import switchback
from sar.benches import conv
from sar.studies import conv_report
from test_conv import VDD, ideal, waves_of

LSB = 2 * VDD / 1024
CODE = 510


def figures_for(code=CODE):
    wp, wn, cxp, cxn = ideal()
    f = {f"w_{s}_{k}_ff": w * 1e15 for s, ws in (("p", wp), ("n", wn)) for k, w in enumerate(ws, 1)}
    f.update({"cx_p_ff": cxp * 1e15, "cx_n_ff": cxn * 1e15, "vref_v": VDD,
              "cx_conv_p_ff": cxp * 1e15, "cx_conv_n_ff": cxn * 1e15})
    f[f"vin_{code}_v"] = switchback.code_centres(wp, wn, cxp, cxn, VDD, [code])[code]
    return f


def model_steps(f, code=CODE):
    """The model's differential at comparisons 1 .. 10 with ideal weights."""
    return [b for _, b in conv_report.comparison_errors(f, plates_of(waves_of([(code, 60e-9, 10, True)]),
                                                                     [0.0] * 10), code)]


def plates_of(w, diffs, shift_v=0.0):
    """Set the top plates so that the differential before the k-th clkc rise
    of the first conversion is diffs[k-1] + shift_v."""
    fall = conv.first_fall_ns() * 1e-9
    starts = [60e-9 * (j - 1) / 10 + 0.1e-9 for j in range(1, 11)]
    for k, t in enumerate(w["time"]):
        since = t - fall
        j = sum(1 for s in starts if since >= s)      # comparisons started so far
        d = diffs[min(max(j, 1), 10) - 1] if since >= 0 else diffs[0]
        if 0 <= since and j < 10 and since >= starts[j] - 0.2e-9 - 1e-12:
            d = diffs[j]
        w["xdut.xp"][k] = 0.6 + (d + shift_v) / 2
        w["xdut.xn"][k] = 0.6 - (d + shift_v) / 2
    return w


def test_a_conversion_that_follows_the_model_reads_zero_and_a_shift_reads_it():
    f = figures_for()
    model = model_steps(f)
    w = plates_of(waves_of([(CODE, 60e-9, 10, True)]), model)
    errs = [(a - b) / LSB for a, b in conv_report.comparison_errors(f, w, CODE)]
    assert errs == pytest.approx([0.0] * 10, abs=1e-6)
    w = plates_of(waves_of([(CODE, 60e-9, 10, True)]), model, shift_v=LSB)
    errs = [(a - b) / LSB for a, b in conv_report.comparison_errors(f, w, CODE)]
    assert errs == pytest.approx([1.0] * 10, abs=1e-6)


def test_nine_clkc_rises_fail():
    f = figures_for()
    w = waves_of([(CODE, 60e-9, 9, True)])
    with pytest.raises(conv_report.ReportError, match="clkc rises 9 times"):
        conv_report.comparison_errors(f, w, CODE)


def test_a_log_without_a_figure_fails(tmp_path):
    d = tmp_path / "conv" / "tt"
    d.mkdir(parents=True)
    (d / "command.log").write_text("bitcycles_ns = 31.3\n")
    with pytest.raises(conv_report.ReportError, match="printed no"):
        conv_report.corner_figures(str(tmp_path), "tt")


def test_plates_are_referred_to_the_sampled_charges_capacitance():
    """With the comparator's inputs on the plates, C_X is 5 % larger while
    converting: plates that read the model's differential over 1.05 read
    zero against it; read without the scale they would read 5 % short."""
    f = figures_for()
    model = model_steps(f)
    f.update({"cx_conv_p_ff": f["cx_p_ff"] * 1.05, "cx_conv_n_ff": f["cx_n_ff"] * 1.05})
    w = plates_of(waves_of([(CODE, 60e-9, 10, True)]), [d / 1.05 for d in model])
    errs = [(a - b) / LSB for a, b in conv_report.comparison_errors(f, w, CODE)]
    assert errs == pytest.approx([0.0] * 10, abs=1e-6)
    f.update({"cx_conv_p_ff": f["cx_p_ff"], "cx_conv_n_ff": f["cx_n_ff"]})
    errs = [(a - b) / LSB for a, b in conv_report.comparison_errors(f, w, CODE)]
    assert abs(errs[0]) > 0.04 * abs(model[0]) / LSB


def test_a_zero_connected_capacitance_fails():
    f = figures_for()
    f["cx_conv_n_ff"] = 0.0
    w = waves_of([(CODE, 60e-9, 10, True)])
    with pytest.raises(conv.ConvError, match="not a capacitance"):
        conv_report.comparison_errors(f, w, CODE)
