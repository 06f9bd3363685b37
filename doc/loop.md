# The behavioural loop and the row sndr

The `loop` command bench (sar/benches/loop.py; architecture section 5.1,
findings O4 and B3 of the design review table, doc/design_review.rst) runs
the switchback conversion of sar/switchback.py on the weights and C_X of the
extracted cdac10, measured at each corner as the linearity bench measures
them, and takes the row sndr from a coherently sampled FFT: 4096 conversions
of a sine at 1021 cycles (a prime, so every conversion falls on its own
phase and no window is needed), about zero, at -0.5 dBFS of the range those
weights give. The range is [T(1) - LSB, T(M) + LSB] of the conversion's
transitions with the end-point LSB; full scale is the smaller magnitude of
its two ends. A sample beyond the range stops the run with an error; no code
is clipped.

Noise, drawn with a fixed seed (1021): the kT/C of both top plates at the
corner's temperature, sqrt(k T (1/C_Xp + 1/C_Xn)), added to each sample; the
comparator's input-referred noise, drawn anew at every comparison. The cell
holds no comparator yet, so that noise is a stand-in: the specification's
largest, the max of the row noise (0.6 mV rms), read from the locked limits.
The bench prints a line that says so. With the core (step 7) the bench is to
measure the comparator inside the same netlist by the noise bench's method.

## Figures

Run: `signoff sim signoff/sar_core.toml loop --corner tt,ss_cold,ss_hot,ff_hot`
at commit 21b6c53 (the runs' logs are command.log under
build/signoff/sar_core.sim.loop/spec/loop/CORNER/, not committed).

| corner | sndr (dB) | enob | sfdr (dB) | full scale (V) | amplitude (V, peak differential) | kT/C (uV rms differential) | comparator noise (mV rms) |
|---|---|---|---|---|---|---|---|
| tt | 58.80 | 9.476 | 82.99 | 1.1795 | 1.1135 | 60.4 | 0.6 (stand-in) |
| ss_cold | 58.81 | 9.476 | 82.90 | 1.1811 | 1.1151 | 51.1 | 0.6 (stand-in) |
| ss_hot | 58.79 | 9.474 | 83.31 | 1.1811 | 1.1151 | 63.3 | 0.6 (stand-in) |
| ff_hot | 58.81 | 9.477 | 82.71 | 1.1776 | 1.1117 | 69.0 | 0.6 (stand-in) |

Row sndr (at least 56 dB) is met at every corner. Full scale is below
Vref = 1.2 V because C_X holds more than the weights (Cs and the top plate's
wiring): at tt C_X is 2274.2 fF against the weights' 2231.0 fF. ff_hot's
kT/C is the largest: it is hot and its capacitors are the bcs ones.

Hand check at tt: LSB = 2 x 1.1795 V / 1024 = 2.304 mV, quantisation noise
LSB / sqrt(12) = 0.665 mV; with 0.6 mV of comparator noise and 60 uV of kT/C
the total is 0.898 mV rms, and a sine of 1.1135 V peak gives 58.86 dB against
the bench's 58.80 dB. The bench's own tests (tests/test_loop.py) hold an
ideal 10-bit loop at full scale to 61.96 dB within 0.3 dB (it reads 61.95;
`test_ideal_10_bit_loop_reads_the_ideal_quantiser`), a known added noise of
1 mV rms, at the input and at the comparator, to the closed form within
0.3 dB (`test_known_noise_against_the_closed_form`), an input at 1.01 x full
scale to an error (`test_an_input_beyond_full_scale_fails`), as well as a
full-scale sine pushed past the range by 1 mV rms of input noise, the path
of kT/C (`test_kt_noise_beyond_full_scale_fails`), and show the range
shrink as the top plate's parasitic grows
(`test_the_range_shrinks_with_top_plate_parasitic`).

## Not covered

- The loop is static: each conversion sees the settled weights. Settling,
  kickback and the comparator's decision time are the conversion bench's
  (step 7); the settling of the CDAC alone is in doc/cdac.md.
- The rows sndr is judged without mismatch samples (the row has none); the
  linearity rows carry the capacitor mismatch (doc/cdac.md).
- The comparator noise is the stand-in above until the core exists.
