# Review table

One row per finding of the plan's design review (the design-review document
of the plan, its table of findings), and one per case of the second review of
the plan (cases S1 and S2, filed as an issue). Each row names the test or run
that covers it, or says 'not built yet' with the step of the architecture's
order of work (section 7) where it lands. A row is marked covered only where
that test or run exists in this repository and passes.

Steps of section 7: 1 library core and first cells; 2 remaining primitives,
array compiler, layout check; 3 comparator with offset and noise rows; 4
comparator characterisation; 5 switchback CDAC and linearity; 6 behavioural
loop and studies; 7 SAR control, the core laid out whole, conv bench; 8
hand-over views and datasheet.

| id | finding, in short | covered by | state |
|---|---|---|---|
| O1 | noise must be preamplifier plus latch referred through the preamplifier gain, each printed; dynamic preamplifier at its integration-phase bias; hand calculation of noise_pre_mv | noise bench and its hand-calculation test; trnoise cross-check | not built yet: step 3 (noise bench), step 4 (trnoise cross-check) |
| O2 | bitcycles must time fine decisions at both common-mode ends (codes 256, 767, 384, 639; rows low_cm_256, low_cm_767) | conv bench; decision bench at 0.3 V and 0.6 V | not built yet: step 4 (decision bench), step 7 (conv bench) |
| O3 | the Verilog-A model must hold its state in internal nodes, not events, and be run against the transistor-level codes | views bench against conv | not built yet: step 8 |
| O4, B3 | the loop's sine at -0.5 dBFS of the range the measured weights give; an input beyond full scale is an error | loop command and its test at 1.01 x full scale | not built yet: step 5 (loop code and tests), step 7 (sndr on the core) |
| O5 | energy in two windows (conversion; sampling-phase reset) | energy study and its tests | not built yet: step 6 |
| L1 | weights are the charge of ideal sources holding both top plates, so the comparator's C(V) cannot pose as DAC error; hand sum to 1e-4 of the MSB weight | linearity command and its cross-check | not built yet: step 5 |
| L2 | latch_finger lowers ng of one instance so mismatch draws stay paired; expected shift shown against the margin before layout | comparator record (latch inputs as single multi-finger instances); latch_finger fault | not built yet: step 3 |
| L3 | comparator and 10 ns cycle sized at ss_cold; offset Monte Carlo at tt, ss_cold, ff_hot | locked corners (the sign-off's spec check prints `corners: tt, ss_cold, ss_hot, ff_hot` as passed); comparator and core benches | corners in force from step 1 (sign-off run at the commit named in docs/cells.md); benches not built yet: steps 3 and 7 |
| L4 | MOS end dummies must be declared in the record and found in the GDS | step 1: `record.DeviceRow` declares a row's end dummies and `Cell.validate` refuses a row whose declared dummies are not its first and last devices; `diffpair_interdigitated` declares row `pair` with end dummies MDL and MDR (both in its SPICE with their real terminals). The check on the drawn GDS and the mos_dummy_removed fault are not built yet | record part done in step 1; layout check and fault not built yet: step 2 |
| L5 | the pending list names each row, no wildcards but `sar_core:faults:*`; only rows under which something fails are kept; a met row goes in the same landing | signoff/pending is the locked list with the rows of what step 1 built dropped (`unbuilt:library:placement_record`, the three `unbuilt:cell:` rows), every `/schematic` row and `sar_core:faults:*` dropped while nothing fails under them; the sign-off's lock check passes (`0 pending rows are not on the locked list`) in the run named in docs/cells.md | in force from step 1, kept in every step |
| B1 | carry error budget per corner: offset <= 0.3 mV, last-step settling <= 0.05 LSB, kickback <= 0.1 LSB, total <= 0.35 LSB; code centres from measured weights | comparator benches; kickback bench; conv bench | not built yet: steps 3, 4 and 7 |
| B2 | unit side 1.6 um; every bit group holds its share of edge and corner positions; each group's extracted fringe against the hand value | cap_array and its compiler test; CDAC | not built yet: step 2 (cap_array), step 5 (CDAC and the fringe cross-check) |
| S1 | offset that changes with input common mode can remove a code that no row sees: the threshold of 767/768 is decided at 0.3 V, that of 766/767 at about 0.6 V; 8 mV at 0.6 V and 5 mV at 0.3 V leave code 767 1 - 1.28 LSB wide while every row passes | the offset bench, when built, searches each mismatch sample at both 0.3 V and 0.6 V input common mode, prints the larger magnitude as offset_mv and prints the difference of the two; the difference is to stay below 0.5 LSB | not built yet: step 3; the locked row `sar_core:spec:offset` stays on signoff/pending until then |
| S2 | a dynamic preamplifier's .noise at a frozen bias uses the static gain (gm ro) and a settled pole, where the real stage reaches only gm t_int / C when the latch decides: with gains 20 and 5 the printed 0.20 mV is really 0.67 mV | the noise bench, when built with a dynamic preamplifier, takes the gain from a transient at the latch's decision instant, integrates the input noise over the t_int window (bandwidth 1/(2 t_int)) and divides the latch noise by that gain, at both common-mode ends; the loop uses the same method | not built yet: step 3; the locked row `sar_core:spec:noise` stays on signoff/pending until then |

Cases S1 and S2 came from reading the plan and the specification; nothing was
simulated for them here, since the comparator does not exist yet. Both hold
for the plan as written: the offset bench of section 5.1 names no input
common mode and prints one figure, and the noise bench takes a dynamic
preamplifier at its integration-phase bias with the gain .noise gives.
