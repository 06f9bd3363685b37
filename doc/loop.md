# The behavioural loop and the row sndr

The `loop` command bench (sar/benches/loop.py; architecture section 5.1,
findings O4 and B3 of the design review table, doc/design_review.rst) runs
the switchback conversion of sar/switchback.py on the weights and C_X of the
extracted core (sar_core, since issue 13; cdac10 before), measured at each
corner as the linearity bench measures them, and takes the row sndr from a
coherently sampled FFT: 4096 conversions of a sine at 1021 cycles (a prime,
so every conversion falls on its own phase and no window is needed), about
zero, at -0.5 dBFS of the range those weights give. On the core the range
and kT/C are taken on the C_X that holds the sampled charge, measured with
the comparator's input switches open (cx_open). The range is [T(1) - LSB,
T(M) + LSB] of the conversion's transitions with the end-point LSB; full
scale is the smaller magnitude of its two ends. A sample beyond the range
stops the run with an error; no code is clipped.

Noise, drawn with a fixed seed (1021): the kT/C of both top plates at the
corner's temperature, sqrt(k T (1/C_Xp + 1/C_Xn)), added to each sample; the
comparator's input-referred noise, drawn anew at every comparison. On the
core that noise is measured at the corner on the comparator inside the same
netlist, by the noise bench's own deck (sar/benches/noise.sp) with the core
in its place (sar/benches/comparator_noise.py: the comparator's inputs held
at the core's gp and gn, its inner nets named as the netlist names them,
xcmp.on in the schematic and xcmp_on in the flat extracted netlist); the
larger of the two common modes is used. On cdac10, which holds no
comparator, it is the specification's largest (0.6 mV rms), and the bench
says so.

## Figures

Run: the sign-off of the clean-clone CI run at 789804a, on the extracted
core (the runs' logs are command.log under
build/signoff/sar_core/spec/loop/CORNER/, not committed).

| corner | sndr (dB) | enob | sfdr (dB) | full scale (V) | amplitude (V, peak differential) | kT/C (uV rms differential) | comparator noise (mV rms; preamplifier / latch / gain at 0.6 V) |
|---|---|---|---|---|---|---|---|
| tt | 60.54 | 9.764 | 82.81 | 1.1693 | 1.1039 | 60.1 | 0.314 (0.256 / 0.676 / 3.74) |
| ss_cold | 60.28 | 9.721 | 83.60 | 1.1716 | 1.1061 | 50.8 | 0.360 (0.251 / 0.796 / 3.09) |
| ss_hot | 60.76 | 9.800 | 83.52 | 1.1716 | 1.1061 | 63.0 | 0.262 (0.237 / 0.567 / 5.15) |
| ff_hot | 60.59 | 9.772 | 82.78 | 1.1664 | 1.1012 | 68.7 | 0.301 (0.258 / 0.673 / 4.35) |

Row sndr (at least 56 dB) is met at every corner, 2.5 to 2.0 dB above the
runs with the stand-in noise, since the comparator's own noise is half the
specification's largest. Full scale is below Vref = 1.2 V because C_X (open)
holds more than the weights: Cs, the top plate's wiring and the switches'
diffusion.

Before the core (cdac10 with the stand-in noise of 0.6 mV; `signoff sim
signoff/sar_core.toml loop` at commit 21b6c53): sndr 58.79 to 58.81 dB,
full scale 1.1776 to 1.1811 V.

Hand check at tt (the run above): LSB = 2 x full scale / 1024; quantisation
noise LSB / sqrt(12); with the comparator noise and kT/C printed by the
bench, the total noise and a sine at the printed amplitude give the SNR by
hand: LSB = 2 x 1.16926 V / 1024 = 2.2837 mV, quantisation noise 0.6593 mV; with 0.3137 mV of comparator noise and 60.1 uV of kT/C the total is 0.7326 mV rms, and a sine of 1.10385 V peak gives 60.55 dB against the bench's 60.54 dB. The bench's own tests (tests/test_loop.py) hold an
ideal 10-bit loop at full scale to 61.96 dB within 0.3 dB
(`test_ideal_10_bit_loop_reads_the_ideal_quantiser`), a known added noise of
1 mV rms, at the input and at the comparator, to the closed form within
0.3 dB (`test_known_noise_against_the_closed_form`), an input at 1.01 x full
scale to an error (`test_an_input_beyond_full_scale_fails`), a full-scale
sine pushed past the range by 1 mV rms of input noise, the path of kT/C
(`test_kt_noise_beyond_full_scale_fails`), and the range shrinking as the
top plate's parasitic grows (`test_the_range_shrinks_with_top_plate_parasitic`).
On the extracted core at tt they hold the loop's comparator noise to the
noise bench's own figure for the lone extracted comparator within 3 %
(`test_comparator_noise_in_the_core_matches_the_noise_bench`) and its full
scale to Vref (C_bits + C_1) / C_top summed from the capacitors of the
extracted netlist it ran on within 1 %
(`test_full_scale_against_the_netlists_capacitors`,
sar/benches/full_scale.py; the MOS capacitance on the plate, which that
sum cannot see, is why the bench takes the open C_X).

## Not covered

- The loop is static: each conversion sees the settled weights. Settling,
  kickback and the comparator's decision time are the conversion bench's
  (doc/sar_core.md); the settling of the CDAC alone is in doc/cdac.md.
- The rows sndr is judged without mismatch samples (the row has none); the
  linearity rows carry the capacitor mismatch (doc/cdac.md).
- The sampled charge's departure on the extracted core (finding X1) is not
  in the loop: it converts the sampled input with the weights' own gain.
