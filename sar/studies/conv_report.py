"""conv_report: the conv bench's conversions at every corner as a document,
and the waveforms of one conversion as a plot.

    python3 -m sar.studies.conv_report SPEC_DIR "RUN"

SPEC_DIR is the spec folder of a sign-off run (build/signoff/sar_core/spec
after `signoff run`, or the --out folder of `signoff sim ... conv` plus
/spec), holding conv/CORNER/command.log for each corner of CORNERS and
conv/CORNER/conv_K.txt (the waveforms of each of the bench's runs); RUN
names that run in the documents (for example "the clean-clone CI run at
1a2b3c4"). Writes doc/conversions.md (a
table a corner: each code's input, the code it converted to, its bit cycles
and energies) and doc/sar_control.png (the conversion of code 256 at tt:
Clk, clkc, Valid, done and the two top plates), and keeps the tt run's
figures as the tests' record (tests/cases/conv_tt.txt, its first line
naming the run). Fails (exit 1) where a
corner's log is missing, a figure is missing or is no number, or the
waveforms cannot be read.
"""

import os
import sys

from sar import figures, switchback
from sar.benches import conv

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
PLOT_CODE = 256
ERROR_CODES = (510, 513, 256, 767, 384, 639)
READ_BEFORE_S = 0.2e-9      # before clkc starts to rise: the DAC's value, before the comparator kicks it
GENERATED = ("doc/conversions.md", "doc/sar_control.png", "tests/cases/conv_tt.txt")


class ReportError(RuntimeError):
    """A run that cannot be reported."""


def corner_figures(spec_dir, corner):
    """The figures of the conv run at one corner, each one the table needs."""
    got = figures.read_figures(os.path.join(spec_dir, "conv", corner, "command.log"))
    want = ["bitcycles_ns", "energy_pj", "energy_ref_pj", "energy_logic_pj", "vref_v", "cx_p_ff", "cx_n_ff",
            "cx_conv_p_ff", "cx_conv_n_ff"]
    want += [f"w_{s}_{k}_ff" for s in "pn" for k in range(1, conv.N_BITS)]
    for c in conv.CODES:
        want += [f"vin_{c}_v", f"code_{c}", f"bitcycles_{c}_ns", f"energy_{c}_pj", f"energy_ref_{c}_pj"]
    missing = [w for w in want if w not in got]
    if missing:
        raise ReportError(f"{corner}: the conv run printed no {missing[0]} ({len(missing)} missing)")
    return got


def table(corner, f):
    lsb = 2 * f["vref_v"] / 1024
    lines = [f"### {corner}", "",
             "| code | input (mV) | converted to | bit cycles (ns) | energy (pJ) | of it the references (pJ) |",
             "|---|---|---|---|---|---|"]
    for c in conv.CODES:
        got = int(f[f"code_{c}"])
        mark = "" if got == c else f" (off by {got - c:+d})"
        lines.append(f"| {c} | {f[f'vin_{c}_v'] * 1e3:.3f} | {got}{mark} | {f[f'bitcycles_{c}_ns']:.2f} | "
                     f"{f[f'energy_{c}_pj']:.3f} | {f[f'energy_ref_{c}_pj']:.3f} |")
    lines += ["", f"bitcycles_ns {f['bitcycles_ns']:.2f} (limit 100); energy_pj {f['energy_pj']:.3f} "
              f"(of it the references {f['energy_ref_pj']:.3f}); the control's own supply "
              f"{f['energy_logic_pj']:.3f} pJ a period; LSB {lsb * 1e3:.4f} mV; C_X {f['cx_p_ff']:.1f} fF (p), "
              f"{f['cx_n_ff']:.1f} fF (n)", ""]
    return lines


def comparison_errors(f, waves, code, vdd=1.2):
    """[(V at comparison k, the model's V at k)] (V) of one conversion: the
    differential of the top plates just before each clkc rise of its
    conversion half, times cx_conv / cx, beside the switchback conversion of the run's own
    weights from the code's input (sar/switchback.py), decision by decision."""
    n = conv.N_BITS
    wp = [f[f"w_p_{k}_ff"] * 1e-15 for k in range(1, n)]
    wn = [f[f"w_n_{k}_ff"] * 1e-15 for k in range(1, n)]
    cxp, cxn = f["cx_p_ff"] * 1e-15, f["cx_n_ff"] * 1e-15
    i = conv.part_of(code)[1]
    t0 = (conv.first_fall_ns() + i * conv.CLK_PERIOD_NS) * 1e-9
    t1 = t0 + conv.CLK_PERIOD_NS / 2 * 1e-9
    t = waves["time"]
    rises = [r for r in conv.crossings(t, waves["clkc"], vdd / 2, rising=True) if t0 < r < t1]
    if len(rises) != n:
        raise ReportError(f"code {code}: clkc rises {len(rises)} times in its conversion half, not {n}")
    bits = switchback.decisions(code, n)
    v = f[f"vin_{code}_v"]
    # while converting the plates carry the comparator's inputs too: their
    # differential, referred to the sampled charge's capacitance
    scale = conv.residue_scale(f["cx_p_ff"], f["cx_n_ff"], f["cx_conv_p_ff"], f["cx_conv_n_ff"])
    out = []
    for k, r in enumerate(rises, 1):
        before = r - READ_BEFORE_S
        got = conv.value_at(t, waves["xdut.xp"], before) - conv.value_at(t, waves["xdut.xn"], before)
        out.append((got * scale, v))
        if k < n:
            v += switchback._shift_v(k, bits[k - 1], n, wp, wn, cxp, cxn, vdd)
    return out


def waves_of(spec_dir, corner, code):
    """The waveforms of the bench's run that converted code (conv_K.txt of its corner)."""
    k, _ = conv.part_of(code)
    part = conv.parts()[k]
    return conv.read_waves(os.path.join(spec_dir, "conv", corner, conv.waves_name(k)), conv.stop_ns(len(part)))


def error_table(spec_dir, corner):
    """The differential at each comparison against the model, at one corner, in LSB."""
    f = corner_figures(spec_dir, corner)
    lsb = 2 * f["vref_v"] / 1024
    head = "| code | " + " | ".join(f"{k}" for k in range(1, conv.N_BITS + 1)) + " |"
    lines = [f"### {corner}", "", head, "|---" * (conv.N_BITS + 1) + "|"]
    for code in ERROR_CODES:
        errs = [(a - b) / lsb for a, b in comparison_errors(f, waves_of(spec_dir, corner, code), code)]
        lines.append(f"| {code} | " + " | ".join(f"{e:+.2f}" for e in errs) + " |")
    return lines + [""]


def error_tables(spec_dir):
    lines = ["## The differential at each comparison against the model", "",
             "The top plates' differential 0.2 ns before each rise of clkc (through half the supply), less "
             "the switchback conversion of the run's own weights from the code's input, decision by "
             "decision, in LSB of 2 Vref / 1024. Comparison 1 reads what sampling left; each later one adds "
             "the step that the switching before it made. After a wrong decision the model follows the "
             "code's own decisions and the conversion does not, so the comparisons after it differ by the "
             "steps the two took.", ""]
    for corner in CORNERS:
        lines += error_table(spec_dir, corner)
    return lines


def document(spec_dir, run, commit):
    lines = ["# Conversions of the SAR core at transistor level", "",
             f"Generated by `python3 -m sar.studies.conv_report` at commit {commit} from the conv "
             f"bench's runs (sar/benches/conv.py) of {run}. Eight conversions a corner, in runs of "
             f"{conv.PART_CODES} codes each, each input at the centre of its code from the weights measured first on the "
             "same netlist; the energies are over one Clk period of 240 ns from the Clk fall that ends "
             "the code's sampling. Method: doc/sar_core.md.", ""]
    lines += ["## The conversions, corner by corner", ""]
    for corner in CORNERS:
        lines += table(corner, corner_figures(spec_dir, corner))
    lines += error_tables(spec_dir)
    return "\n".join(lines)


def plot(spec_dir, out, code=PLOT_CODE):
    """One conversion at tt: its Clk period from the fall that ends sampling."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = corner_figures(spec_dir, "tt")
    waves = waves_of(spec_dir, "tt", code)
    i = conv.part_of(code)[1]
    t0 = (conv.first_fall_ns() + i * conv.CLK_PERIOD_NS) * 1e-9
    t1 = t0 + (f[f"bitcycles_{code}_ns"] + 5) * 1e-9
    keep = [k for k, t in enumerate(waves["time"]) if t0 - 2e-9 <= t <= t1]
    if len(keep) < 10:
        raise ReportError(f"the waveforms hold {len(keep)} samples of the conversion of code {code}")
    t = [(waves["time"][k] - t0) * 1e9 for k in keep]
    fig, axes = plt.subplots(5, 1, figsize=(9, 7), sharex=True)
    for ax, name in zip(axes[:4], ("clk", "clkc", "valid", "done")):
        ax.plot(t, [waves[name][k] for k in keep], lw=0.8)
        ax.set_ylabel(name, rotation=0, ha="right")
        ax.set_yticks([0, 1.2])
    axes[4].plot(t, [waves["xdut.xp"][k] for k in keep], lw=0.8, label="xp")
    axes[4].plot(t, [waves["xdut.xn"][k] for k in keep], lw=0.8, label="xn")
    axes[4].set_ylabel("top plates (V)")
    axes[4].legend(loc="upper right", fontsize=8)
    axes[4].set_xlabel("ns from the Clk fall")
    axes[0].set_title(f"conv at tt: code {code} (converted to {int(f[f'code_{code}'])})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main(argv):
    if len(argv) != 2:
        raise ReportError("give the spec folder of a run and the words that name the run")
    spec_dir, run = argv
    commit = figures.commit_name(generated=GENERATED)
    doc = os.path.join(figures.ROOT, "doc")
    figures.write_doc(doc, "conversions.md", document(spec_dir, run, commit) + "\n")
    plot(spec_dir, os.path.join(doc, "sar_control.png"))
    with open(os.path.join(spec_dir, "conv", "tt", "command.log")) as f:
        log = f.read()
    with open(os.path.join(figures.ROOT, "tests", "cases", "conv_tt.txt"), "w") as f:
        f.write(f"# generated by python3 -m sar.studies.conv_report at commit {commit} from {run}: "
                "the conv bench's command.log at tt (sar/benches/conv.py)\n" + log)
    print("written: doc/conversions.md doc/sar_control.png tests/cases/conv_tt.txt")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ReportError, conv.ConvError, figures.FigureError, OSError, ValueError) as e:
        print(f"conv_report: {e}", file=sys.stderr)
        sys.exit(1)
