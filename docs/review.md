# Review table

One row per finding of the plan's design review (the design-review document
of the plan, its table of findings and its findings after the review: B4 and
D1), one per case of the second review of the plan (cases S1 and S2,
filed as an issue), and one per finding of the project's own steps (T1, K1,
N2, N3 and P1 in step 4; H1 and I1 in step 5; E1 in step 6). Each row names the test or run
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
| O1 | noise must be preamplifier plus latch referred through the preamplifier gain, each printed; dynamic preamplifier at its integration-phase bias; hand calculation of noise_pre_mv | step 3: the comparator has a static preamplifier, so the noise bench (`sar/benches/noise.sp`) takes the gain from .ac and integrates the preamplifier's output noise (1 kHz to 10 GHz), holds the latch at its evaluation bias and integrates its input-referred noise over 1 / (2 t_int), t_int from a transient, and prints noise_mv (the larger common mode), noise_pre_mv, noise_latch_mv, the gain and the bandwidth; `test_noise_pre_matches_the_hand_calculation` (tests/test_comparator.py) holds the bench's preamplifier noise above 10 MHz within 25 % of the hand value of docs/comparator.md at tt; row noise met at every corner in the sign-off of the CI run at 495d52e (docs/comparator.md). Step 4: `make noise_crosscheck` (sar/studies/noise_crosscheck.py and its two decks; docs/noise_crosscheck.md, run at aed1dc9) sizes the loop's transient source from the preamplifier's .noise (2 NA^2 NT), checks it against .ac on a static case (within 10 %) and fits the comparator's S-curve with it against the source's rms in the latch's window (within 20 %); `test_source_amplitude_from_its_density` is the hand calculation of the sizing, the fit is tested on synthetic curves of known sigma (tests/test_noise_crosscheck.py). The source is trrandom, not trnoise: see row N2 | covered for the comparator (noise bench, step 3) and for the source (step 4: both checks pass at tt at both common modes, docs/noise_crosscheck.md, the run at aed1dc9); the loop (step 6, sar/benches/loop.py) does not use the transient source: it draws the comparator's input-referred noise as a Gaussian at each comparison with a fixed seed, at the specification's largest, 0.6 mV rms, as a stand-in until the core (step 7) lets it measure its own comparator |
| O2 | bitcycles must time fine decisions at both common-mode ends (codes 256, 767, 384, 639; rows low_cm_256, low_cm_767) | conv bench; decision bench at 0.3 V and 0.6 V | decision bench built (step 4): `sar/benches/decision.sp` times 0.1 LSB to 100 mV at 0.3 V and 0.6 V at every corner in the sign-off (row decision_time; docs/decision_time.md from the CI run at d21fd1c); the conversions of codes 256, 767, 384 and 639: conv bench, step 7 |
| O3 | the Verilog-A model must hold its state in internal nodes, not events, and be run against the transistor-level codes | views bench against conv | not built yet: step 8 |
| O4, B3 | the loop's sine at -0.5 dBFS of the range the measured weights give; an input beyond full scale is an error | the `loop` command bench (sar/benches/loop.py; row sndr): the weights and C_X measured as the linearity bench measures them, the range [T(1) - LSB, T(M) + LSB] of their switchback conversion, full scale the smaller of its ends, a sine about zero at -0.5 dBFS of it with kT/C of the corner added and the comparator noise drawn at every comparison; a sample beyond the range stops the run. Tests (tests/test_loop.py): `test_an_input_beyond_full_scale_fails` (1.01 x full scale), `test_kt_noise_beyond_full_scale_fails`, `test_ideal_10_bit_loop_reads_the_ideal_quantiser` (61.95 dB against 61.96), `test_known_noise_against_the_closed_form` (input and comparator noise of 1 mV rms), `test_the_range_shrinks_with_top_plate_parasitic`. On cdac10 the range is +-1.1795 V at tt (C_X 2274.2 fF against the weights' sum of 2231.0 fF: Cs and the top plate's wiring make up the rest) and row sndr reads 58.79 to 58.81 dB at the four corners with 0.6 mV of stand-in comparator noise (docs/loop.md, signoff sim at 21b6c53) | covered for the CDAC with the stand-in comparator noise; with the core's comparator measured in the same netlist: step 7 |
| O5 | energy in two windows (conversion; sampling-phase reset) | `make energy` (sar/studies/switching_energy.py on the conversions bench, sar/studies/conversions.py; docs/energy.md, the run at 890f6f6): the paper's sums equal their closed forms exactly at 3 to 16 bits (`test_sums_equal_their_closed_forms_exactly`); the charge model over every code of unit arrays gives switchback 127.5 CVref^2 in the conversion window and 255.5 in the reset window at 10 bits, exactly the sum and the reset's closed form 2^(n-2) (1 - C/C_X) (`test_the_model_means_against_the_sums`, 6 to 10 bits; the review's 127.4 is not reproduced: this model holds Cs = 1 C beside the 511 units); ngspice's charge from vrefp on the extracted cdac10 at tt over 22 codes in both windows, held to the model on the same run's weights within 5 % (`test_record_spice_against_the_model_within_5_percent`, on the run's record; within 0.5 %, see row E1 for what the model had to include) | covered for the CDAC in both windows; energy_pj over one Clk period of the core (conv bench): step 7 |
| L1 | weights are the charge of ideal sources holding both top plates, so the comparator's C(V) cannot pose as DAC error; hand sum to 1e-4 of the MSB weight | step 5: the sign-off's command bench `linearity` (sar/benches/linearity.py) runs on the extracted cdac10, both sides with their drivers: both top plates held at 0.6 V by ideal sources, each bit's weight the charge into the held plate when its drivers' input falls and they lift its plates from vrefn to vrefp (integrated by the simulator into a 1 F capacitor, docs/cdac.md), C_X from a 10 mV step of the held plate, DNL and INL through the switchback transfer (sar/switchback.py, end-point method); `test_weights_match_the_hand_sum_to_1e4_of_the_msb` (tests/test_linearity.py) holds every weight of both sides within 1e-4 of the MSB weight of a hand sum over the same extracted netlist (the kit's cap_cmim model plus every extracted capacitor between the top plate and the nets the bit's drivers drive, found from the extracted MOS devices whose gate is the bit's input, less the capacitor to the input); reader, deck and failure tests in the same file. Rows dnl_max, dnl_min, inl_max, inl_min and their _mismatch rows met: DNL -0.041 to +0.004 LSB and INL +-0.054 LSB at worst over the corners (ff_hot), and with 40 samples at tt mean and 3 sigma DNL -0.34 to +0.34 LSB, INL -0.34 to +0.34 LSB (the sign-off of the clean-clone CI run at 952be42, docs/cdac.md); fault `msb_unit` (tests/faults/msb_unit.patch: the MSB's corner unit made a group of its own, tied to VSS) reads DNL about -1 LSB at code 511 (`test_msb_unit_fault_gives_the_hand_dnl_at_the_carry`, within 0.05 LSB of the hand value -1) and fails dnl_min in the sign-off's faults check. Before the drivers the bench held one side's array (cdac10_array) twice with ideal sources on the bit nets (CI run at ce54de1) | covered on cdac10 with its drivers; the bench moves to sar_core when the core exists (step 7) |
| L2 | latch_finger lowers ng of one instance so mismatch draws stay paired; expected shift shown against the margin before layout | step 3: the latch input devices MA1 and MB1 of cmp_latch_pair are single instances of two fingers; fault `latch_finger` (tests/faults/latch_finger.patch) draws and netlists MA1 with one finger, the instance list unchanged; docs/comparator.md gives the square-law shift Vov (sqrt(2) - 1) / A1 per corner beside the fault's offset with no mismatch (tt 51.7 against 50.6 mV) and `test_latch_finger_shift_matches_the_square_law` holds it within 25 % at tt; the fault is caught by spec:offset in the sign-off of the CI run at 495d52e | covered |
| L3 | comparator and 10 ns cycle sized at ss_cold; offset Monte Carlo at tt, ss_cold, ff_hot | locked corners (the sign-off's spec check prints `corners: tt, ss_cold, ss_hot, ff_hot` as passed); step 3: the comparator's headroom at ss_cold is in docs/comparator.md (tail 96 mV at 0.6 V input, its current 14 % down); offset and offset_cm_delta rows at tt, ss_cold and ff_hot with 40 samples, noise at all four corners, met in the sign-off of the CI run at 495d52e (ss_cold is the worst corner of all three rows) | comparator covered (step 3); the 10 ns cycle: step 7 |
| L4 | MOS end dummies must be declared in the record and found in the GDS | step 1: `record.DeviceRow` declares a row's end dummies and `Cell.validate` refuses a row whose declared dummies are not its first and last devices. Step 2: `ouray_tiles/layout_check.py` (`make check-layout`, run by `make` before the sign-off) reads the drawn GDS and fails a declared row without a tied-off finger at both ends; tests in tests/test_layout_check.py: `test_row_with_both_end_dummies_passes`, `test_row_with_an_end_dummy_on_one_end_only_fails` (each end), `test_row_whose_end_dummy_is_not_tied_fails`, `test_turned_row_is_read_along_its_axis`, `test_listed_cells_as_built_pass`, `test_missing_gds_fails`, `test_garbled_gds_fails`; fault `mos_dummy_removed` (tests/faults/mos_dummy_removed.patch drops MDR of diffpair_interdigitated) caught in `signoff run`, the run named in docs/cells.md (`make check-layout` exits 2 and prints 'dummy') | covered (record, GDS check, fault) |
| L5 | the pending list names each row, no wildcards but `sar_core:faults:*`; only rows under which something fails are kept; a met row goes in the same landing | signoff/pending is the locked list with the rows of what steps 1 and 2 built dropped (step 1: `unbuilt:library:placement_record`, the three `unbuilt:cell:` rows; step 2: `unbuilt:cell:diffpair_common_centroid`, `unbuilt:cell:current_mirror`, `unbuilt:library:array_compiler`, `unbuilt:cell:cap_array`, `unbuilt:library:layout_check`, `unbuilt:fault:guard_ring_removed`, `unbuilt:fault:dummy_removed`, `unbuilt:fault:mos_dummy_removed`; the repair of finding D1: `draw:9109:matched_unit`), every `/schematic` row and `sar_core:faults:*` dropped while nothing fails under them; the sign-off's lock check passes (`0 pending rows are not on the locked list`) in the run named in docs/cells.md | in force from step 1, kept in every step |
| B1 | carry error budget per corner: offset <= 0.3 mV, last-step settling <= 0.05 LSB, kickback <= 0.1 LSB, total <= 0.35 LSB; code centres from measured weights | step 3: systematic offset with no mismatch per corner in docs/comparator.md. Step 4: the offset bench's 50 ps steps leave a numerical offset of up to 0.2 mV (study offset_step, row T1), so the systematic offset is now read from the decision bench's flip at 10 ps: -0.19 / -0.15 mV at tt, -0.22 / -0.13 at ss_cold, -0.41 / -0.40 at ss_hot, +0.07 / +0.11 at ff_hot (0.3 V / 0.6 V) (CI run at d21fd1c); the kickback bench (`sar/benches/kickback.sp`, on a cap_array top-plate load at C_X about 2.4 pF) prints kick_lsb (row kickback, at most 0.5 LSB: 0.131 to 0.159 LSB over the four corners, met) and the part left at the next decision, kick_left_lsb, at most 0.001 LSB against 0.1 LSB; `test_kickback_matches_the_charge_estimate` holds the kick's sign and size within 30 % of the hand charge estimate Step 5: the CDAC's drivers are sized so that both devices of every driver hold R_on x C_half <= 0.3 ns (docs/cdac.md); the study bench `settling` (sar/studies/settling.sp) on the extracted cdac10 reads each bit's step 3 ns after its input switches: at most 0.0126 LSB at ss_hot (the MSB's step) and 0.0033 LSB at ss_cold, against 0.05 LSB (run `signoff sim signoff/sar_core.toml settling --corner ss_cold,ss_hot` in the clean clone of the CI run at 952be42) | offset: not met at ss_hot (systematic offset over 0.3 mV); kickback left at the next decision: within budget on the stand-in load; settling of the CDAC alone within 0.05 LSB (ideal input edges and references); settling in the core and the total: conv bench, step 7 |
| B2 | unit side 1.6 um; every bit group holds its share of edge and corner positions; each group's extracted fringe against the hand value | step 2: `ouray_tiles/cells/cap_array.py` (unit side a parameter, 1.6 um by default; `edge_corner_shares` splits corners and edges by largest remainder, `assignment_from_sizes` makes a map that gives each group exactly its share as one connected region). Tests in tests/test_cap_array.py: `test_shares_of_unequal_groups_do_not_depend_on_their_order`, `test_example_shares_and_map`, `test_fringe_model_of_a_lone_unit_matches_the_hand_sum` (the second calculation against a hand sum for one unit, 161.6 aF), `test_each_groups_extracted_fringe_is_within_10_percent_of_the_model` (`signoff extract` of the example array against the second calculation from the coefficients of the kit's Magic extract rules, section topmetal1->metal5: c0 176.4 / 176.4 aF, c1 191.2 / 191.2, c2 439.5 / 439.5, c3 1095.7 / 1095.7, c4 2364.7 / 2380.7 (-0.7 %); run `python3 -m pytest -s tests/test_cap_array.py` at commit 5afe2fc). Layout check on the drawn GDS (full rectangle, dummy ring free of top-plate nets): `test_array_missing_one_dummy_fails` (corner and edge), `test_array_with_a_dummy_joined_to_an_inner_top_plate_fails`, `test_array_whose_ring_is_tied_to_its_bottom_plates_passes`, `test_array_whose_outer_units_share_a_top_plate_untied_fails` (an array without its ring, at commit bea5b06); fault `dummy_removed` caught in `signoff run` (the run named in docs/cells.md) Step 5: the CDAC's array (sar/cdac.py, cdac10_array) on the common-centroid map, each half-group holding its half's share of corners and edges (`test_common_centroid_map_of_each_cdac_size` at 6 to 10 bits, `test_common_centroid_shares_follow_the_half_sizes`, tests/test_cap_array.py); its extracted per-unit coupling by group and the MSB against the rest (`test_msb_and_the_rest_carry_the_same_coupling_per_unit`, tests/test_cdac.py); DNL with the kit's mismatch 0.34 LSB mean + 3 sigma over 40 samples at tt against 0.5 on cdac10 with its drivers (row dnl_max_mismatch, the sign-off of the CI run at 952be42; docs/cdac.md); the cells cdac6 .. cdac10 on the same maps, drc, lvs and pex pass in that run (docs/cells.md) | covered for cap_array and for the CDAC cells cdac6 .. cdac10. Found in step 2, see below |
| S1 | offset that changes with input common mode can remove a code that no row sees: the threshold of 767/768 is decided at 0.3 V, that of 766/767 at about 0.6 V; 8 mV at 0.6 V and 5 mV at 0.3 V leave code 767 1 - 1.28 LSB wide while every row passes | the offset bench (`sar/benches/offset.sp`) searches each sample at 0.3 V and 0.6 V, prints the larger magnitude as offset_mv and the difference as offset_cm_delta_mv; the locked row `offset_cm_delta` (1.17 mV, mean and 3 sigma, at the offset row's corners) is met in the sign-off of the CI run at 495d52e, with the least margin at ss_cold (docs/comparator.md gives why: the tail's current falls at 0.6 V there); the search's windows and its choice of the larger magnitude in both orders are tested on a stand-in comparator (tests/test_comparator.py) | covered |
| B4 | an array whose bit groups are top-plate nets cannot serve the CDAC: TopMetal1 bridges give a per-unit fringe of 176.4 to 295.6 aF that grows with same-group neighbours (up to 2.9 % of a unit), and TM1.b sets a 3.28 um pitch | the library's `cap_array_common_top` (ouray_tiles/cells/cap_array.py, the step-5 start): one TopMetal1 sheet over every active unit, bit groups as bottom-plate nets (Via4 to a Metal4 square, Via3 to Metal3, Metal3 bridges between plates of one group), a Metal4 shield on the dummy net under every gap between plates, a 3.04 um pitch set by Metal5 (example 6 x 6: 324 um2 against 368.64 um2 at 3.28 um). Its extracted coupling of each group to the top plate follows the kit's Magic coefficients on the drawn TopMetal1 and Metal5 within 0.01 % and the groups' corner, edge and interior positions within 0.02 aF (c3 938.91 against 938.91 aF, c4 1877.82 against 1877.82 aF predicted from c0, c1 and c2; corner 189.4, edge 235.8, interior 277.9 aF a unit): `test_common_top_groups_follow_their_positions_and_the_model`, with record tests `test_common_top_*` (tests/test_cap_array.py), DRC, LVS and pex in `signoff run` (the cell is listed). Found on the way: with Metal4 bridges under the gaps instead of the shield, an exploratory extraction gave c3 and c4 12 and 33 aF more than their positions predict, about 3 aF per join of two units On the CDAC's map: `assignment_common_centroid` (each group in two halves that a half turn maps onto each other, each half one region holding its half's share of corners and edges by largest remainder) and sar/cdac.py's `cdac10_array` (one side of the 10-bit CDAC, 16 x 32 units, 5,618 um2, listed in the sign-off: drc, lvs, pex pass in the CI run at ce54de1): extracted, the MSB group's coupling to the top plate is 270.00 aF a unit against 270.00 aF for the rest (`test_msb_and_the_rest_carry_the_same_coupling_per_unit`, tests/test_cdac.py, bound 0.04 % of a unit); the small groups differ more (b4 267.4, b5 272.7, b1 to b3 and cs 277.9 aF a unit), and those weights through the switchback transfer give DNL -0.039 to +0.002 LSB and INL +-0.049 LSB from position alone (`test_position_effects_alone_leave_dnl_and_inl_far_inside_the_rows`, bound 0.05 LSB set before the run) | covered for the CDAC's arrays and maps; the cells cdac6 .. cdac10 carry the same array with bottom-edge taps on Metal2 under the shield (docs/cdac.md), and the linearity rows on cdac10 are met (row L1). The position effect in this orientation: an edge unit carries 42 aF less wiring coupling than an interior one and a corner unit 89 aF less, about 1.0 % and 2.2 % of a 4.1 fF unit, near finding B2's 1.1 % and 2.3 %; the groups' edge and corner shares must carry it |
| D1 | a matched pair drawn unequally is seen by no check: the review's layout draw (seed 9109) removed one of the two gate contacts on the poly head of a two-finger unit of diffpair_interdigitated, and DRC, LVS and the layout check passed | the record declares each row's matched sets (`record.MatchedSet` on `DeviceRow.matched`: a row's units, and its two end dummies with the right one mirrored; the 2-D pair's sets span both rows); the drawer tags every PCell instance with its name and set (GDS properties `tech.PROP_UNIT`, `tech.PROP_MATCHED`); `ouray_tiles/layout_check.py` item 4 compares each unit's gate, source and drain contacts (count and place in the unit's own frame) and its gate fingers with the set's other units, and fails a declared unit that is not drawn, a row that declares no set and a garbled tag. Tests in tests/test_layout_check.py: `test_unit_with_a_gate_contact_fewer_fails` (on MA, then on MB), `test_unit_of_a_larger_set_is_named_against_the_norm` (first and last declared unit), `test_source_contact_missing_fails`, `test_pair_equal_up_to_mirroring` (passes mirrored, fails undeclared), `test_declared_unit_not_drawn_fails`, `test_row_declaring_no_matched_set_fails`, `test_garbled_matched_tag_fails`, `test_units_disagreeing_on_their_set_fail`, `test_listed_cells_as_built_pass`; record tests `test_bad_matched_sets_fail` and others in tests/test_record.py. Fault `gate_contact_removed` (tests/faults/gate_contact_removed.patch, the draw's case: MA1's second gate contact left out) caught in `signoff run` of `.ci/run` on a clean clone of 826622f (faults 4 of 4 caught; `make check-layout` exits 2 and prints "matched units MA1 and MB1 differ: gate contacts 1 against 2"); on a copy patched with it, `signoff run --only drc,lvs` passed both (7 of 7 cells each), as in the draw | covered (record, GDS check, fault). Not compared: Metal1 beyond the contacts (each net's strips rise to its own Metal2 track and a mirror's reference has its diode risers, so routing differs between matched units on purpose): a Metal1 strip narrowed on one unit only is seen by no check |
| S2 | a dynamic preamplifier's .noise at a frozen bias uses the static gain (gm ro) and a settled pole, where the real stage reaches only gm t_int / C when the latch decides: with gains 20 and 5 the printed 0.20 mV is really 0.67 mV | the comparator's preamplifier is static (docs/comparator.md, with why), so its gain is the .ac gain at its bias; the latch, which is dynamic, is integrated over its own window 1 / (2 t_int) with t_int from a transient, at both common-mode ends | covered for the design as built; a dynamic preamplifier would need the transient gain |
| T1 | found in step 4: the offset bench's 50 ps steps leave a numerical offset: its search's flip at 0.3 V, no mismatch, moves from -0.009 mV at 50 ps to -0.189 at 10 ps and -0.211 at 2 ps at tt (ss_hot: -0.383, -0.407, -0.415 mV), so the systematic offsets read with it were off by up to 0.2 mV | study `offset_step` (sar/studies/offset_step.sp; table in docs/comparator.md, run at 64d325d); the decision bench takes 10 ps steps in every transient and its flip stands for the systematic offset in row B1 and centres the S-curve of the noise cross-check | covered for the systematic offset; the offset rows keep 50 ps for run time over 120 samples, their margins (12 mV and 1.17 mV against 6.8 and 0.99 mV) far above 0.2 mV |
| K1 | found in step 4: the comparator's inputs are coupled unequally to the preamplifier's outputs in the extracted layout (inp to on 2.59 fF, inn to op 0.69 fF, 0.05 and 0.08 fF across), so the common-mode fall of on and op (about 0.2 V) when the latch resets kicks the top plates differentially: -0.152 LSB at tt, most of it from that difference | kickback bench and `test_kickback_matches_the_charge_estimate` (the estimate with the extracted couplings matches the bench within 30 %, sign included); docs/comparator.md | open: the kick is within row kickback (0.5 LSB) and what is left at the next decision is within the 0.1 LSB of B1 on the stand-in load, but the core's layout (step 7) should give inp and inn equal coupling to on and op |
| N2 | found in step 4: the ngspice here (ngspice-45) does not seed trnoise from .option seed: the same trnoise deck run twice gave different draws (the static deck, then still on trnoise, printed a ratio of 1.059 and then 1.064 at 0.3 V), while trrandom follows the seed | the noise cross-check's source is trrandom type 2 (Gaussian samples held for NT), sized as trnoise (2 NA^2 NT; its sinc^2 shaping in the static check); decks' headers and docs/noise_crosscheck.md say so; `test_the_studys_source_gives_the_same_draws_on_every_run` and `test_trnoise_is_not_seeded_by_the_seed_option` (tests/test_noise_crosscheck.py, one-source decks in tests/cases/) run each kind twice; `signoff help spec` says the same ("trrandom repeats; trnoise does not") | covered for the cross-check; the loop (step 6) must take the same source to keep its seeds fixed |
| N3 | found in step 4: signoff gives every run without mismatch samples the same seed (`.option seed=1` in its run.sp, also with `--seed`) and refuses a seed in a deck, so the S-curve's nine inputs see the same noise draws: its counts are the distribution of 200 draws read at nine inputs, not 1,800 independent trials | docs/noise_crosscheck.md gives the fit's scatter as that of 200 draws (sigma / sqrt(2 N)) beside it | stated; the S-curve checks the source's sizing only |
| P1 | found in step 4: the comparator's threshold in periodic clocking (5 ns period, 2.4 ns high) lies about 0.06 mV below that of a first decision from the DC state, which is what the offset and decision benches time: at tt and 0.3 V, the S-curve's fitted centre is -0.256 mV against the decision bench's flip of -0.189 mV, and an exploratory run of the S-curve deck without noise decided 200 of 200 above at -0.19 mV, 199 at -0.23 mV and none at -0.27 mV | docs/noise_crosscheck.md (run at aed1dc9) and the exploratory run's command in docs/comparator.md ("Periodic clocking shifts the threshold") | open: the systematic offset of B1 should be read in periodic clocking at every corner; not done (the conv bench of step 7 clocks the comparator as the SAR does) |
| H1 | found in step 5: a CDAC driver sized only for the step it makes leaves the top plate late, as every other driver of that side must hold its plates against the top plate's move | drivers of the first drawing (MSB: 2 um NMOS that switches and a 2 um PMOS that only resets): bit 8's step of side n read 1.30 LSB from its settled value 3 ns after its input switched at ss_hot (0.65 at ss_cold), the top plate overshooting and coming down as the MSB's PMOS pulled its plates back (settling bench on an uncommitted tree, not kept) | both devices of every driver hold R_on x C_half <= 0.3 ns at ss, 85 C (sar/cdac.py `driver_widths`; `test_driver_widths_by_the_hold_rule_just_under_and_past_each_step`, `test_driver_on_resistance_constants_match_ngspice`); the settling bench on the extracted cdac10 reads at most 0.0126 LSB at ss_hot and 0.0033 at ss_cold 3 ns after the input switches (row B1) | covered for the CDAC with ideal input edges and references; in the core: step 7 |
| I1 | found in step 5: ngspice's `meas integ` over the saved points misreads a charge whose current edge is a few ps | bit 1 of cdac10 stepped through its driver: 4.3645 fF from `meas integ` at a 10 ps step against 4.3748 fF with an ideal source on the same netlist, 0.24 % (runs on the extracted netlist of an uncommitted tree, not kept); at a 1 ps step the two agree | the linearity bench integrates each top-plate source's current in the simulator itself (a current-controlled source into a 1 F capacitor, read at 0.5 ns and 20 ns): 4.37467 fF at a 50 ps step against 4.37483 fF at 1 ps; `test_weights_match_the_hand_sum_to_1e4_of_the_msb` | covered |
| E1 | found in step 6: the paper's sums, and the charge model of finding O5, leave out what each bit's nets take from the reference beyond the weight: on the extracted cdac10 ngspice's conversion-window charge from vrefp is 1.67 to 3.28 times the model's on the measured weights alone | each bit stepped up alone with both top plates held (the conversions bench): its nets take 0.31 (bit 9) to 1.75 (bit 1) times its weight from vrefp beyond the weight and the couplings to the other bits' nets (54 pairs, 198 fF in all, from the extracted netlist): the bottom plates' Metal5, Metal4 and Metal3 beside and under the dummy plates and the Metal4 shield (on VSS), the Metal2 tap lines, the drivers' junctions and crowbar. The model with both, over 22 codes, meets ngspice within 0.5 % in the conversion window and 0.5 % in the reset window; over every code it gives 246.8 CVref^2 (1.55 pJ) in the conversion window and 352.8 CVref^2 (2.22 pJ) in the reset window at tt, against the paper's 127.5 CVref^2 (0.80 pJ with this unit C) (docs/energy.md, make energy at 890f6f6; the ratios 1.67 to 3.28 are its table's ngspice column over its column of the model without parasitics) | measured and written; no row limits energy (energy_pj is printed only, step 7); a lower-parasitic bottom plate (a shield further down, narrower tap lines) is not studied |

Cases S1 and S2 came from reading the plan and the specification; nothing was
simulated for them here, since the comparator does not exist yet. Both hold
for the plan as written: the offset bench of section 5.1 names no input
common mode and prints one figure, and the noise bench takes a dynamic
preamplifier at its integration-phase bias with the gain .noise gives.

Found while building cap_array (step 2), for the CDAC of step 5:
- Pitch. The 1.6 um unit needs a 3.28 um pitch, not 3.04 um: TopMetal1 (TM1.a
  and TM1.b, 1.64 um each) sets it, not the Metal5 plate and M5.e. The array
  is 16 % larger in area than finding B2's pitch would make it (docs/cells.md).
- Bridges outweigh position. A group's TopMetal1 bridges between its own units
  lie over the bottom plate outside the MIM, so a unit's fringe to the bottom
  net grows with its same-group neighbours. In the example array (the run
  above) it is, per unit: c0 176.4 aF (one edge unit), c1 191.2 aF (one
  interior unit), c2 219.8, c3 273.9, c4 295.6 aF. Beside a unit of about
  4.10 fF (cap_cmim at cap_typ: 1.5 fF/um2 x 2.56 um2 + 40 aF/um x 6.4 um, from
  the kit's capacitor model), c4's units are 2.9 % larger than c0's, more than
  the edge and corner differences of finding B2 (1.1 % and 2.3 %).
  The edge and corner shares alone do not make the groups' weights
  proportional; the CDAC must give every unit the same TopMetal1 around it or
  take its weights from extraction (finding L1 takes them from extraction).
  Nothing was simulated for this beyond the extraction above.
