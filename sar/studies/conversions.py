"""conversions: the extracted CDAC (both sides, their drivers) taken through
whole switchback conversions of a fixed set of codes, for the switching
energy study and the common-mode trajectory (sar/studies/switching_energy.py,
sar/studies/cm_trajectory.py). A command bench with no row:

    signoff sim signoff/sar_core.toml conversions --corner tt --out build/conversions

First the weights and C_X are measured as the linearity bench measures them
(sar/benches/linearity.py, deck conversions_weights.sp); each code's input is
the centre of that code in the switchback conversion of those weights. Then
one deck (conversions.sp), one transient a code, with the alter lines that set
its input and its drivers' sequence:

- sampling until SAMPLE_END_NS: ideal switches (bench elements, 10 ohm on)
  hold the top plates at 0.6 V +- Vin/2; the drivers' inputs in the sampling
  state (dp9, dn9 low: the MSB plates at vrefp; every other input high);
- the switches open; comparison k is read at FIRST_NS + (k-1) BIT_NS - 0.1 ns
  (k = 1 .. 10); after comparison 1 the MSB of the higher side switches back,
  after comparison k = 2 .. 9 bit 10-k of the lower side switches up. The
  code's own bits take the place of the comparator's decisions (the deck
  holds no comparator), so every code's sequence is known before the run;
- at RESET_NS the switches close and every driver input returns to the
  sampling state; the run ends at END_NS.

Inputs switch with 50 ps ramps. vrefp feeds the drivers alone (the PMOS
bulks are on a separate VDD source); the charge it delivers is integrated by
the simulator into a 1 F capacitor (as in the linearity bench) and read in two
windows: the conversion, SAMPLE_END_NS to the tenth comparison, and the reset,
the tenth comparison to END_NS.

Before the conversions, a third deck (conversions_bottom.sp, bottom_deck)
holds the top plates and steps each bit up alone: the charge vrefp delivers,
qup_S_K_fc, is the bit's weight times Vref plus what its bottom plates, their
wiring and drivers take from vrefp (sar/studies/switching_energy.py's model
charges it at every rise).

The couplings between the nets of two bits are read from the extracted
netlist (the nets each bit's drivers drive) and printed as
coupling_SK_TJ_ff, with their count.

Prints the weights (w_p_K_ff ..., cx_p_ff, cx_n_ff), Vref (vref_v), qup_S_K_fc, the
couplings, and for each code C:
vin_C_v, q_conv_C_fc and q_reset_C_fc (charge delivered by vrefp) and
xp_C_K_v, xn_C_K_v (the top plates at comparison K). A missing environment,
a failed simulation or a figure not printed exits non-zero.
"""

import os
import re
import subprocess
import sys

from sar import extracted, switchback
from sar.benches import linearity

# what make energy writes: a document that one step of it wrote is not an
# input of the next (figures.commit_name)
GENERATED = ("doc/energy.md", "doc/cm_trajectory.md", "doc/cm_trajectory.png", "tests/cases/conversions_tt.txt")
CODES = (0, 1, 100, 255, 256, 300, 383, 384, 500, 510, 511, 512, 513, 523, 639, 640, 723, 767, 768, 922, 1022, 1023)
N_BITS = 10
VCM_V = 0.6
SAMPLE_END_NS = 2.0
FIRST_NS = 3.0
BIT_NS = 4.0
RESET_NS = FIRST_NS + (N_BITS - 1) * BIT_NS       # 39 ns: after the tenth comparison
END_NS = RESET_NS + 8.0
EDGE_NS = 0.05
READ_BEFORE_NS = 0.1
STEP_PS = 10


class ConversionsError(RuntimeError):
    """A run that cannot give the conversions' figures."""


def bits_of_code(code, n=N_BITS):
    """The decisions D1 .. DN of a code, D1 the most significant
    (switchback.decisions)."""
    try:
        return switchback.decisions(code, n)
    except switchback.SwitchbackError as e:
        raise ConversionsError(str(e)) from e


def switch_times_ns(n=N_BITS):
    """The instants of the n-1 switchings (after comparisons 1 .. n-1)."""
    return [FIRST_NS + (k - 1) * BIT_NS for k in range(1, n)]


def compare_times_ns(n=N_BITS):
    """The instants at which comparisons 1 .. n read the top plates."""
    return [t - READ_BEFORE_NS for t in switch_times_ns(n)] + [RESET_NS - READ_BEFORE_NS]


def driver_levels(code, n=N_BITS):
    """{input: [level after each event]} (1 high, 0 low) for the driver inputs
    dp1 .. dp(n-1), dn1 .. dn(n-1): the sampling state first, then one entry
    after each of the n-1 switchings and one after the reset. An input high
    puts its plates at vrefn."""
    d = bits_of_code(code, n)
    msb = n - 1
    state = {f"d{s}{k}": (0 if k == msb else 1) for s in "pn" for k in range(1, n)}
    sampling = dict(state)
    out = {name: [v] for name, v in state.items()}
    for k in range(1, n):
        if k == 1:
            state[f"d{'p' if d[0] else 'n'}{msb}"] = 1            # the higher side's MSB back to vrefn
        else:
            state[f"d{'n' if d[k - 1] else 'p'}{n - k}"] = 0       # the lower side's bit n-k up to vrefp
        for name, v in state.items():
            out[name].append(v)
    for name, v in sampling.items():
        out[name].append(v)
    return out


def pwl(levels, vdd, n=N_BITS):
    """The pwl list of a driver input from its levels (same length for every input)."""
    times = switch_times_ns(n) + [RESET_NS]
    if len(levels) != len(times) + 1:
        raise ConversionsError(f"{len(levels)} levels for {len(times)} events")
    pts = [f"0 {levels[0] * vdd!r}"]
    for t, before, after in zip(times, levels, levels[1:]):
        pts.append(f"{t!r}n {before * vdd!r}")
        pts.append(f"{t + EDGE_NS!r}n {after * vdd!r}")
    return " ".join(pts)


def code_centres(wp, wn, cxp, cxn, vref, codes=CODES):
    """{code: input (V) at its centre}: switchback.code_centres, each code checked first."""
    for c in codes:
        bits_of_code(c, len(wp) + 1)
    return switchback.code_centres(wp, wn, cxp, cxn, vref, codes)


def deck(header, netlist, cell, ports, vdd, centres):
    """The deck: the cell once, then one transient a code."""
    n = N_BITS
    supply = {"xp": "xp", "xn": "xn", "vrefp": "vrefp", "vrefn": "0", "VDD": "vdd", "VSS": "0"}
    first = next(iter(centres))
    levels = driver_levels(first)
    out = [f"* conversions: switchback sequences on {cell} (written by sar/studies/conversions.py)",
           f".include {header}", f".include {netlist}",
           f"vrefp vrefp 0 {vdd!r}", f"vvdd vdd 0 {vdd!r}",
           "fq 0 q vrefp 1e15", "cq q 0 1", ".ic v(q)=0",
           f"vctl ctl 0 pwl(0 {vdd!r} {SAMPLE_END_NS!r}n {vdd!r} {SAMPLE_END_NS + EDGE_NS!r}n 0 "
           f"{RESET_NS!r}n 0 {RESET_NS + EDGE_NS!r}n {vdd!r})",
           f".model swsample sw vt={vdd / 2!r} vh=0.1 ron=10 roff=1e14",
           "ssp xp inp ctl 0 swsample", "ssn xn inn ctl 0 swsample",
           f"vinp inp 0 pwl(0 {VCM_V} 1n {VCM_V})", f"vinn inn 0 pwl(0 {VCM_V} 1n {VCM_V})"]
    for name, lv in levels.items():
        out.append(f"v{name} {name} 0 pwl({pwl(lv, vdd)})")
    out.append(f"xdut {' '.join(supply.get(p, p) for p in ports)} {cell}")
    out += [".control", "set num_threads=1", "let qc = 0", "let qr = 0"]
    for c, vin in centres.items():
        out.append(f"* code {c}")
        out.append(f"alter @vinp[pwl] = [ 0 {VCM_V + vin / 2!r} 1n {VCM_V + vin / 2!r} ]")
        out.append(f"alter @vinn[pwl] = [ 0 {VCM_V - vin / 2!r} 1n {VCM_V - vin / 2!r} ]")
        for name, lv in driver_levels(c).items():
            out.append(f"alter @v{name}[pwl] = [ {pwl(lv, vdd)} ]")
        out.append(f"tran {STEP_PS}p {END_NS!r}n")
        out.append(f"meas tran q0 find v(q) at={SAMPLE_END_NS!r}n")
        out.append(f"meas tran q1 find v(q) at={RESET_NS - READ_BEFORE_NS!r}n")
        out.append(f"meas tran q2 find v(q) at={END_NS!r}n")
        out += ["let qc = q0 - q1", "let qr = q1 - q2",
                f'echo "q_conv_{c}_fc = $&qc"', f'echo "q_reset_{c}_fc = $&qr"']
        for k, t in enumerate(compare_times_ns(n), 1):
            for s in "pn":
                out.append(f"meas tran x{s}{k} find v(x{s}) at={t!r}n")
                out.append(f'echo "x{s}_{c}_{k}_v = $&x{s}{k}"')
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def bottom_deck(header, netlist, cell, ports, bits, vref):
    """The bottom-plate deck: both top plates held at 0.6 V by ideal sources,
    VDD on its own source; one bit of one side at a time has its input fall
    (its plates rise to vrefp) and the charge vrefp delivers from 0.5 ns to
    20 ns is integrated into a 1 F capacitor, as the linearity deck does for
    the top-plate sources. It is W_K Vref plus the charge of everything else
    that bit's nets carry: the array's bottom plates over their shield, the
    wiring, the drivers' junctions and their crowbar current."""
    supply = {"xp": "xp", "xn": "xn", "vrefp": "vrefp", "vrefn": "0", "VDD": "vdd", "VSS": "0"}
    out = [f"* conversions: charge from vrefp as each bit of {cell} rises, top plates held "
           "(written by sar/studies/conversions.py)",
           f".include {header}", f".include {netlist}", f"vrefp vrefp 0 {vref!r}", f"vvdd vdd 0 {vref!r}",
           f"vxp xp 0 {VCM_V}", f"vxn xn 0 {VCM_V}", "fq 0 q vrefp 1e15", "cq q 0 1", ".ic v(q)=0"]
    for s in "pn":
        for k in bits:
            out.append(f"vd{s}{k} d{s}{k} 0 pwl(0 {vref!r} 1n {vref!r} 1.05n {vref!r})")
    out.append(f"xdut {' '.join(supply.get(p, p) for p in ports)} {cell}")
    out += [".control", "set num_threads=1", "let qu = 0"]
    for s in "pn":
        for k in bits:
            out += [f"alter @vd{s}{k}[pwl] = [ 0 {vref!r} 1n {vref!r} 1.05n 0 ]",
                    "tran 50p 20n", "meas tran qa find v(q) at=0.5n", "meas tran qb find v(q) at=20n",
                    "let qu = qa - qb", f'echo "qup_{s}_{k}_fc = $&qu"',
                    f"alter @vd{s}{k}[pwl] = [ 0 {vref!r} 1n {vref!r} 1.05n {vref!r} ]"]
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def _printed(log, pattern):
    """{groups but the last: the last group as a number} of the lines that
    match pattern; a line printed twice or a number that does not read fails."""
    got = {}
    for line in log.splitlines():
        m = re.match(pattern, line)
        if not m:
            continue
        key = m.groups()[:-1]
        if key in got:
            raise ConversionsError(f"{line.strip()!r} printed twice")
        try:
            got[key] = float(m.groups()[-1])
        except ValueError:
            raise ConversionsError(f"{line.strip()!r}: not a number") from None
    return got


def bottom_of(log, bits):
    """{(side, bit): charge (C)} that the bottom-plate deck printed, every one."""
    got = {(s, int(k)): q * 1e-15 for (s, k), q in _printed(log, r"^qup_([pn])_([0-9]+)_fc = (\S+)\s*$").items()}
    missing = [f"qup_{s}_{k}_fc" for s in "pn" for k in bits if (s, k) not in got]
    if missing:
        raise ConversionsError(f"no {', '.join(missing)} printed")
    return got


RAILS = ("vrefp", "vrefn", "VDD", "VSS")


def couplings(netlist, cell, bits):
    """{((side, bit), (side, bit)): F}: the extracted capacitance between the
    nets that two bits' drivers drive (each pair once, the lesser key
    first; pairs with none left out)."""
    caps = extracted.read_capacitors(netlist, cell)
    mos = extracted.read_mos(netlist, cell)
    owner = {}
    for s in "pn":
        for k in bits:
            for net in extracted.driven_nets(mos, f"d{s}{k}", RAILS):
                if net in owner:
                    raise ConversionsError(f"net {net} is driven by bit {owner[net]} and bit {(s, k)}")
                owner[net] = (s, k)
    out = {}
    for a, b, c in caps:
        ka, kb = owner.get(a), owner.get(b)
        if ka and kb and ka != kb:
            key = tuple(sorted((ka, kb)))
            out[key] = out.get(key, 0.0) + c
    return out


def coupling_of(log):
    """The couplings that the bench printed: lines coupling_SK_TJ_ff and the
    count, couplings = N, which must match."""
    got = {((s, int(k)), (t, int(j))): c * 1e-15 for (s, k, t, j), c in
           _printed(log, r"^coupling_([pn])([0-9]+)_([pn])([0-9]+)_ff = (\S+)\s*$").items()}
    counts = re.findall(r"^couplings = (.*)$", log, re.M)
    if not counts:
        raise ConversionsError("no count of couplings printed")
    if len(counts) > 1 or not counts[0].strip().isdigit():
        raise ConversionsError(f"count of couplings printed as {counts}: not one whole number")
    if int(counts[0]) != len(got):
        raise ConversionsError(f"{len(got)} couplings printed, the count says {counts[0].strip()}")
    return got


_FIGURE = re.compile(r"^(q_conv|q_reset)_([0-9]+)_fc = (\S+)\s*$|^(x[pn])_([0-9]+)_([0-9]+)_v = (\S+)\s*$")


def figures_of(log, codes, n=N_BITS):
    """{code: {"q_conv_c", "q_reset_c", "xp_v": [..n], "xn_v": [..n]}} from
    the deck's printed lines, every one of them (charges in C)."""
    q = {(w, int(c)): x for (w, c), x in _printed(log, r"^(q_conv|q_reset)_([0-9]+)_fc = (\S+)\s*$").items()}
    x = {(s, int(c), int(k)): v for (s, c, k), v in
         _printed(log, r"^(x[pn])_([0-9]+)_([0-9]+)_v = (\S+)\s*$").items()}
    got = {**q, **x}
    out = {}
    for c in codes:
        want = [("q_conv", c), ("q_reset", c)] + [(s, c, k) for s in ("xp", "xn") for k in range(1, n + 1)]
        missing = [w for w in want if w not in got]
        if missing:
            raise ConversionsError(f"code {c}: the deck printed no {missing[0]} ({len(missing)} missing)")
        out[c] = {"q_conv_c": got[("q_conv", c)] * 1e-15, "q_reset_c": got[("q_reset", c)] * 1e-15,
                  "xp_v": [got[("xp", c, k)] for k in range(1, n + 1)],
                  "xn_v": [got[("xn", c, k)] for k in range(1, n + 1)]}
    return out


def main(argv):
    if len(argv) != 1:
        raise ConversionsError("give the cell, the bench's cell in signoff/sar_core.toml, as the one argument")
    cell = argv[0]
    wp, wn, cxp, cxn, vref = linearity.measure(cell, "conversions_weights")
    if len(wp) != N_BITS - 1:
        raise ConversionsError(f"{cell} has {len(wp) + 1} bits; the study is written for {N_BITS}")
    linearity.print_weights(wp, wn, cxp, cxn)
    centres = code_centres(wp, wn, cxp, cxn, vref)
    env = {k: os.environ[k] for k in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")}
    ports = linearity.subckt_ports(env["SIGNOFF_NETLIST"], cell)
    bits = linearity.bits_of(ports)
    path = os.path.join(env["SIGNOFF_DIR"], "conversions_bottom.sp")
    with open(path, "w") as f:
        f.write(bottom_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cell, ports, bits, vref))
    bottom = bottom_of(linearity.run_ngspice(path), bits)
    path = os.path.join(env["SIGNOFF_DIR"], "conversions.sp")
    with open(path, "w") as f:
        f.write(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cell, ports, vref, centres))
    out = linearity.run_ngspice(path)
    figures_of(out, centres)                          # every figure there, or fail
    print(f"vref_v = {vref!r}")
    for (s, k), q in sorted(bottom.items()):
        print(f"qup_{s}_{k}_fc = {q * 1e15:.9g}")
    pairs = couplings(env["SIGNOFF_NETLIST"], cell, bits)
    for ((s, k), (t, j)), c in sorted(pairs.items()):
        print(f"coupling_{s}{k}_{t}{j}_ff = {c * 1e15:.9g}")
    print(f"couplings = {len(pairs)}")
    for c, vin in centres.items():
        print(f"vin_{c}_v = {vin!r}")
    for line in out.splitlines():
        if _FIGURE.match(line):
            print(line.strip())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ConversionsError, linearity.LinearityError, switchback.SwitchbackError, OSError, ValueError,
            KeyError) as e:
        print(f"conversions: {e}", file=sys.stderr)
        sys.exit(1)
