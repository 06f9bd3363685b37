Design review table
===================

One row for each finding of the plan's design review, those found after the
review included (B4, S1, S2, D1, R1, D2, and Q1, R2 and D3 of the third
review), and for each finding of the
project's own steps (T1, K1, N2, N3 and P1 in step 4; H1 and I1 in step 5;
E1 in step 6; U1 in the repair of the kit-rule margins; C1 to C4 in step 7,
the SAR control and the conv bench on the core's schematic; Q2 and C5 in
issue 30, the sampled charge; G1, K2, X1, X2 and E2 in issue 13, the core
laid out whole). The full account of a finding, with its figures and the runs
that made them, is in the document and section that its row cites.

Severity: *high*, a row, a fault or a block would fail unseen; *medium*, a
margin or a figure is wrong; *low*, a report or a document is wrong.
State: *covered* only where the named test or run exists in this repository
and passes; otherwise the row says what is open, unmet or not built yet, and
the step of architecture section 7 where it lands (1 library core and first
cells; 2 remaining primitives, array compiler, layout check; 3 comparator;
4 its characterisation; 5 switchback CDAC and linearity; 6 behavioural loop
and studies; 7 SAR control, the core laid out whole, conv bench; 8 hand-over
views and datasheet).

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 27 26 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - O1
     - The noise row measured the preamplifier alone: with a gain of 4 and a
       1.5 mV latch it printed 0.50 mV where the comparator has 0.63 mV (the
       plan's design review).
     - high
     - The noise bench prints the preamplifier and the latch, referred
       through the .ac gain, each part beside the total; the loop's
       transient source is sized from .noise and checked. Comparator
       document (doc/comparator.md), sections 'Noise (finding O1)' and 'The
       noise source of the loop (finding O1)'.
     - ``test_noise_pre_matches_the_hand_calculation``
       (tests/test_comparator.py); row noise, CI run at 495d52e;
       ``make noise_crosscheck`` at aed1dc9 and
       ``test_source_amplitude_from_its_density``
       (tests/test_noise_crosscheck.py).
     - covered for the comparator and for the source; the loop draws a
       stand-in of 0.6 mV rms until the core measures its own comparator
       (step 7).
   * - O2
     - Bit cycles never timed a fine decision at the low common mode: at
       0.3 V only codes 256 and 767 decide finely.
     - high
     - The decision bench times 0.1 LSB to 100 mV at 0.3 V and 0.6 V; the
       conv bench adds codes 256, 767, 384 and 639 (rows low_cm_256,
       low_cm_767). Comparator document (doc/comparator.md), section
       'Decision time against overdrive (finding O2)'.
     - Decision bench (sar/benches/decision.sp), row decision_time at every
       corner, CI run at d21fd1c.
     - decision bench covered (step 4); the conversions of the four codes
       run by the conv bench on the core's schematic (step 7, issue 12; CI
       run at 81e21ce, doc/conversions.md): codes 384 and 639 convert to
       themselves at tt and ss_cold and miss at ss_hot (381, 642) and ff_hot
       (383, 640), which no row judges; 256 and 767 miss at every corner
       (finding C1); on the extracted core: not built yet.
   * - O3
     - The Verilog-A model compiles, but its events are ignored: its
       decision does not hold in ngspice.
     - high
     - State in internal nodes, no events; a views bench runs the model
       against the transistor-level codes. Not built.
     - The views bench against conv (not built).
     - not built yet: step 8.
   * - O4, B3
     - A full-scale sine overloads the range that the top plate's parasitic
       shrinks; an input beyond full scale went unreported.
     - medium
     - The loop bench takes full scale from the measured weights' range,
       runs a sine at -0.5 dBFS of it and stops on a sample beyond the
       range. Behavioural loop document (doc/loop.md), its opening and
       section 'Figures'.
     - ``test_an_input_beyond_full_scale_fails``,
       ``test_kt_noise_beyond_full_scale_fails``,
       ``test_the_range_shrinks_with_top_plate_parasitic`` and two more
       (tests/test_loop.py); row sndr 58.79 to 58.81 dB, ``signoff sim ...
       loop`` at 21b6c53.
     - covered: since issue 13 the loop runs on the extracted core with the
       comparator's noise measured at each corner on the comparator inside
       the same netlist (sar/benches/comparator_noise.py), on the C_X that
       holds the sampled charge; row sndr 60.28 (ss_cold) to 60.76 dB in the CI run at
       789804a; ``test_full_scale_against_the_netlists_capacitors`` and
       ``test_comparator_noise_in_the_core_matches_the_noise_bench``
       (tests/test_loop.py) on the extracted core.
   * - O5
     - The energy comparison had no time window: a whole-period integral
       reads about three times the paper's sum (the plan's design review).
     - medium
     - Two windows: conversion, against the sums, and sampling-phase reset,
       against its own closed form. CDAC document (doc/cdac.md), section
       'Switching energy (findings O5 and E1)'.
     - ``test_sums_equal_their_closed_forms_exactly``,
       ``test_the_model_means_against_the_sums``,
       ``test_record_spice_against_the_model_within_5_percent``
       (tests/test_energy.py); ``make energy`` at 890f6f6.
     - covered for the CDAC in both windows; energy_pj over one Clk period
       printed by the conv bench on the core's schematic, its references'
       share held to the charge model and its supply to the static current
       (``test_reference_energy_of_code_510_against_the_charge_model``,
       ``test_core_supply_energy_against_its_static_current``,
       tests/test_conv.py); the two windows apart on the core: issue 14.
   * - L1
     - Weights stepped at the top plate picked up the comparator's C(V): the
       clean core would fail dnl_max and the msb_unit fault would be missed.
     - high
     - Both top plates held by ideal sources; each weight is the charge into
       the held plate, checked against a hand sum to 1e-4 of the MSB weight.
       CDAC document (doc/cdac.md), section 'Linearity (finding L1)'.
     - The sign-off's ``linearity`` bench on cdac10, the DNL and INL rows
       and their _mismatch rows met, CI run at 952be42;
       ``test_weights_match_the_hand_sum_to_1e4_of_the_msb`` and
       ``test_msb_unit_fault_gives_the_hand_dnl_at_the_carry``
       (tests/test_linearity.py); fault msb_unit.
     - covered on cdac10 with its drivers; moves to sar_core in step 7.
   * - L2
     - The catch of the fault latch_finger depended on the order of the
       mismatch draws.
     - high
     - The fault lowers ng of one two-finger instance, so the instance list
       and the draws stay paired; the shift is shown against the margin.
       Comparator document (doc/comparator.md), section 'The fault
       latch_finger'.
     - ``test_latch_finger_shift_matches_the_square_law``
       (tests/test_comparator.py); the fault caught by spec:offset, CI run
       at 495d52e.
     - covered
   * - L3
     - The comparator's worst corner, ss at -40 C, was never run.
     - high
     - Locked corners tt, ss_cold, ss_hot, ff_hot; offset Monte Carlo at tt,
       ss_cold and ff_hot; the comparator sized at ss_cold. Comparator
       document (doc/comparator.md), sections 'Common-mode range and
       headroom', 'Sign-off' and 'Corners (finding L3)'.
     - Rows offset, offset_cm_delta (40 samples) and noise, CI run at
       495d52e, ss_cold the worst corner of all three.
     - comparator covered (step 3); the 10 ns cycle at ss_cold: step 7.
   * - L4
     - A removed MOS end dummy failed no check.
     - high
     - End dummies declared in the record (``record.DeviceRow``,
       ``Cell.validate``); the layout check fails a declared row without a
       tied-off finger at both ends (ouray_tiles/layout_check.py, its
       docstring, item 2).
     - ``test_row_with_both_end_dummies_passes``,
       ``test_row_with_an_end_dummy_on_one_end_only_fails`` and five more
       (tests/test_layout_check.py); fault mos_dummy_removed, CI run at
       5afe2fc (cells document, doc/cells.md, section 'Cells and their
       footprints').
     - covered (record, GDS check, fault).
   * - L5
     - A wildcard pending row could hide a met row under a failing one.
     - high
     - signoff/pending names each row, no wildcard but
       ``sar_core:faults:*``; the rows of what is built are dropped in the
       same landing.
     - The sign-off's lock check (``0 pending rows are not on the locked
       list``), CI run at 5afe2fc (cells document, doc/cells.md).
     - in force from step 1, kept in every step.
   * - B1
     - The carry rows failed inside the budget, and kickback had none.
     - medium
     - Carry budget per corner: offset 0.3 mV, last-step settling 0.05 LSB,
       kickback left 0.1 LSB. Comparator document (doc/comparator.md),
       sections 'The offset bench's time step' and 'Kickback at the DAC top
       plate (finding B1)'; CDAC document (doc/cdac.md), section 'The
       drivers'.
     - Decision bench flips and kickback bench, CI run at d21fd1c;
       ``test_kickback_matches_the_charge_estimate``
       (tests/test_characterisation.py); study ``settling`` in the clone of
       the CI run at 952be42.
     - offset not met at ss_hot (-0.41 mV, CI run at d21fd1c); kickback and
       CDAC settling within budget (stand-in load, ideal edges). Since issue
       13 the kickback bench runs on the core's own top plates: row
       kickback 0.167 to 0.212 LSB (at most 0.5), what is left at the next
       decision under 0.0006 LSB, in the CI run at 789804a; the total on the extracted
       core: issue 14.
   * - B2
     - The DNL budget sat at its limit and left out the array's edge effect
       (edge units 1.1 %, corners 2.3 % less fringe: the plan's design
       review).
     - medium
     - Unit side 1.6 um; every group holds its share of edge and corner
       positions; each group's extracted fringe against a second
       calculation. CDAC document (doc/cdac.md), sections 'The unit array's
       positions (finding B2)' and 'What building cap_array found (step 2)'.
     - ``test_each_groups_extracted_fringe_is_within_10_percent_of_the_model``
       (tests/test_cap_array.py, at 5afe2fc), the map tests
       (tests/test_unit_maps.py), the layout check's array tests; row
       dnl_max_mismatch, CI run at 952be42.
     - covered for cap_array and for the CDAC cells cdac6 .. cdac10.
   * - B4
     - Bit groups as top-plate nets cannot serve the CDAC: their TopMetal1
       bridges grow a unit's fringe with its same-group neighbours (up to
       2.9 %, pytest run at 5afe2fc).
     - medium
     - ``cap_array_common_top``: one TopMetal1 sheet, groups as bottom-plate
       nets under a Metal4 shield, 3.04 um pitch. CDAC document
       (doc/cdac.md), sections 'The common top plate (finding B4)' and
       'Position effects (the array alone)'.
     - ``test_common_top_groups_follow_their_positions_and_the_model``
       (tests/test_cap_array_common_top.py);
       ``test_msb_and_the_rest_carry_the_same_coupling_per_unit``
       (tests/test_cdac.py), array run at ce54de1.
     - covered for the CDAC's arrays and maps.
   * - S1
     - An offset that moves with the input common mode can remove a code
       that no row sees (code 767).
     - high
     - The offset bench searches at 0.3 V and 0.6 V; locked row
       offset_cm_delta. Comparator document (doc/comparator.md), section
       'Offset that moves with the common mode (case S1)'.
     - Row offset_cm_delta, CI run at 495d52e; the search's tests on a
       stand-in comparator (tests/test_comparator.py).
     - covered
   * - S2
     - A dynamic preamplifier's .noise at a frozen bias uses its static
       gain, so the printed noise is too low.
     - high
     - The preamplifier is static, so its .ac gain is its gain; the latch is
       integrated over its own window. Comparator document
       (doc/comparator.md), section 'The noise bench's gain (case S2)'.
     - The noise bench (sar/benches/noise.sp), row noise, CI run at 495d52e.
     - covered for the design as built; a dynamic preamplifier would need
       the transient gain.
   * - D1
     - A matched pair drawn unequally passed DRC, LVS and the layout check
       (draw 9109: a gate contact of one unit removed).
     - high
     - The record declares matched sets, the drawer tags each unit, and the
       layout check compares each unit's contacts and fingers with its set
       (ouray_tiles/layout_check.py, its docstring, item 4).
     - ``test_unit_with_a_gate_contact_fewer_fails`` and eight more
       (tests/test_layout_check.py), ``test_bad_matched_sets_fail``
       (tests/test_record.py); fault gate_contact_removed caught in
       ``.ci/run`` at 826622f; on a copy patched with it, ``signoff run
       --only drc,lvs`` passed, as in the draw.
     - covered; Metal1 beyond the contacts is not compared (matched units
       are routed differently on purpose), so a Metal1 strip narrowed on
       one unit is seen by no check.
   * - R1
     - The plan left out two requirements: the library's own measurement of
       LU.b and wide-line spacing, and the crossings runs. The same
       read-through found a file holding two cells and the table in
       Markdown.
     - high
     - ouray_tiles/cells/cap_array.py split into cells/cap_array.py,
       cells/cap_array_common_top.py and the maps module
       ouray_tiles/unit_maps.py (the first repair), and this table. The
       kit-rule margins (the second repair): ouray_tiles/kit_rules.py, run
       by ``make check-layout`` on every listed cell, prints LU.b and the
       wide-line spaces with their margins and fails naming cell, rule and
       place (cells document, doc/cells.md, section 'Kit-rule margins').
       The crossings in a later step.
     - Every built GDS XOR-empty and every netlist byte-equal between
       f779903 and the split (cells document, doc/cells.md); this file;
       tests/test_kit_rules.py (each limit just inside and past, short
       runs, both orders, missing and garbled GDS, no tie, hand-worked
       cases, a fine grid and Minkowski sums); the margins of all 17 cells
       in ``.ci/run`` at 14e3dbb. The crossings by nothing yet:
       ``unbuilt:study:crossings`` on signoff/pending.
     - one file per cell, this table and the kit-rule margins: covered;
       crossings: not built yet (listed on signoff/pending).
   * - D2
     - The layout check passed a GDS that had lost its tags: the flattened
       comparator with a gate contact removed read 0 device rows and 0 sets
       and passed.
     - high
     - A MOS gate in no tagged kit PCell instance, or a cell with MOS gates
       and no tag, fails the check as one that cannot run, naming the cell
       and the gate (ouray_tiles/layout_check.py, its docstring, item 5);
       the draw's row draw:9214:untagged_gds leaves signoff/pending.
     - ``test_flattened_comparator_fails``,
       ``test_hierarchical_comparator_passes_and_catches_the_removed_contact``,
       ``test_one_untagged_mos_among_tagged_fails_naming_it``
       (tests/test_layout_check.py).
     - covered
   * - Q1
     - The comparator's input charge follows the sampled input: its static
       PMOS input pair steers its channel charge with the differential, so
       the sampled charge departs from a line by 4.9 fC (1.96 LSB) at 0.6 V
       at tt, and codes 256 and 767 convert to 258 and 765 on the core's
       schematic (the third review; finding C1).
     - high
     - The comparator sees the plates through an input switch a side that is
       open while sampling, its inputs clamped to VSS then; the switches
       close after the sampling switches have opened, and the first
       comparison waits for the preamplifier (the control's hold, hold_b
       and clk_wait). The sampling switches, whose injection followed the
       input by 0.65 to 0.90 LSB, are bootstrapped NMOS of 0.5 um. Core
       document (doc/sar_core.md), sections 'The sampling switches', 'The
       comparator's input switches (finding Q1)' and 'The sampled charge
       (finding Q1)'; the attempts with their figures in the comparator
       document (doc/comparator.md), section 'The sampled charge (finding
       Q1)'. Open: the bootstrapped switch's gate stands up to 1.92 V above
       the top plate for a few ns at the start of sampling, a thin-oxide
       stress for the core's layout and reliability review.
     - The sampled-charge bench (sar/benches/sampled_charge.py) at every
       corner, ``make sampled_charge`` (doc/sampled_charge.md), and
       ``test_the_core_holds_its_sampled_charge_to_a_line`` with the kept
       case of the static pair,
       ``test_the_static_input_pair_on_the_plates_reads_above_one_lsb`` and
       ``test_the_charge_a_fully_steered_pair_moves_against_the_hand_value``
       (tests/test_sampled_charge.py).
     - covered on the core's schematic; on the extracted core the bench
       reads over both limits at every corner (``make sampled_charge`` at
       789804a, doc/sampled_charge.md): open as finding X1. The
       thin-oxide stress stays open; the layout (issue 13) draws the switch
       as designed.
   * - Q2
     - The weights deck read a steady leak as capacitance: with the
       comparator's inputs floating behind their open switches, 0.23 nA ran
       from each held plate through two devices that are off at ff_hot, and
       over the 19.5 ns window the 10 mV step read 0.45 fF more C_X, which
       the sampled-charge bench showed as 0.16 LSB that followed the input
       (issue 30).
     - medium
     - The weights deck runs each side once with nothing stepped and takes
       that charge from every step of the side (leak_p_fc, leak_n_fc in its
       log): sar/benches/linearity.py, used by the linearity, conv and
       sampled-charge benches.
     - ``test_a_steady_leak_from_the_held_plate_is_not_read_as_capacitance``
       (tests/test_linearity.py): 2 pF with 1 Gohm to ground reads 2 pF.
     - covered
   * - R2
     - The kit's antenna rules were run by nothing: the sign-off's drc
       checks the kit's rules "antennas aside", and the core will join a
       TopMetal1 sheet of some 5,000 um2 a side to the comparator's input
       gates (the third review).
     - high
     - ``make check-layout`` runs the kit's own antenna deck on every listed
       cell that has a layout, one run folder a cell, the core as soon as it
       is listed with one; any marker fails, naming the cell, the rule and
       the place, and a run or report it cannot read fails
       (ouray_tiles/antenna.py). Cells document (doc/cells.md), section
       'Antenna rules (finding R2)'.
     - ``test_long_line_on_a_bare_gate_fails_ant_b``,
       ``test_the_same_net_with_a_tie_diode_passes``,
       ``test_ant_b_one_grid_step_either_side``, ``test_missing_gds_fails``
       and the other cases that cannot be checked (tests/test_antenna.py);
       ``make check-layout`` in the CI run at 4025985: 18 cells, 31 rules
       each, no marker. The kit deck passes a gate whose only diode joins it
       above Metal1 (``test_diode_joined_only_through_metal2_passes_the_kits_deck``,
       kept as a case; doc/cells.md).
     - covered for the listed layouts, the core's included since issue 13
       (``make check-layout`` in the CI run at b671e79: 21 cells, no
       marker).
   * - D3
     - An edit inside a kit device was seen by no check: the third review's
       draws 9303 and 9312 removed one source/drain contact inside the PMOS
       PCell of cmos_switch and inside the NMOS PCell of sample_switch, and
       DRC, LVS and the layout check passed.
     - high
     - The drawer tags every kit PCell instance with the parameters the kit
       was given and the record's placement; the layout check draws each
       device afresh in a process of its own and compares it with the GDS's
       layer by layer in the device's frame, and a device it cannot draw
       again stops the check (ouray_tiles/layout_check.py, its docstring,
       item 6). Cells document (doc/cells.md), section 'Kit devices as the
       kit draws them (finding D3)'.
     - ``test_review_draw_of_a_contact_inside_a_kit_pcell_fails`` (9303 and
       9312), ``test_device_moved_one_grid_step_in_its_cell_fails``,
       ``test_tag_the_kit_cannot_draw_fails_as_a_check_that_cannot_run``
       and eight more (tests/test_kit_devices.py); fault
       pcell_contact_removed caught in the CI run at 4025985 (faults 7 of
       7), where every listed cell's kit devices pass.
     - covered
   * - T1
     - The offset bench's 50 ps steps leave a numerical offset of up to
       0.2 mV in the systematic offsets read with it.
     - medium
     - The decision bench takes 10 ps steps, and its flip stands for the
       systematic offset. Comparator document (doc/comparator.md), section
       'The offset bench's time step'.
     - Study ``offset_step`` at 64d325d; decision bench, CI run at d21fd1c.
     - covered for the systematic offset; the offset rows keep 50 ps, their
       margins far above 0.2 mV.
   * - K1
     - The extracted inputs couple unequally to the preamplifier's outputs
       (inp to on 2.585 fF, inn to op 0.69 fF), so the latch's reset kicked
       the top plates differentially; in the core, with the input switches
       closed, the preamplifier's gain multiplies that coupling and the two
       plates' C_X differed by 3.9 fF, which moved the switchback's first
       step on one side only (dnl_min -0.296 LSB at ff_hot and
       dnl_min_mismatch -0.491 LSB, CI run at b671e79).
     - medium
     - The common-centroid pair's source track now lies between its drain
       tracks and its gate tracks (s, d2, d1 outward), so each gate's track
       is as far from its own drain's as the other's: inp to on 0.714 fF,
       inn to op 0.690 fF; the plates' C_X differ by 0.25 fF. CDAC
       document (doc/cdac.md), section 'On the core (issue 13)'.
     - ``signoff sim ... linearity --corner tt`` on a clone of 789804a
       (dnl_min -0.050 LSB); the linearity rows in the CI run at 789804a.
     - covered for the couplings to on and op; the source track's own
       coupling is not equal (finding X2).
   * - N2
     - The ngspice here does not seed trnoise from .option seed, so a
       trnoise deck cannot keep its seeds fixed.
     - medium
     - The noise cross-check's source is trrandom type 2, sized as trnoise.
       Comparator document (doc/comparator.md), section 'The noise source
       of the loop (finding O1)'.
     - ``test_the_studys_source_gives_the_same_draws_on_every_run`` and
       ``test_trnoise_is_not_seeded_by_the_seed_option``
       (tests/test_noise_crosscheck.py).
     - covered for the cross-check; the loop draws its noise in Python with
       a fixed seed and uses no transient source (row O1).
   * - N3
     - signoff seeds every run without mismatch samples alike, so the
       S-curve's nine inputs see the same 200 draws.
     - low
     - None needed: the fit's scatter is given as that of 200 draws.
       Comparator document (doc/comparator.md), section 'The noise source of
       the loop (finding O1)'.
     - The noise cross-check document (doc/noise_crosscheck.md, generated),
       section 'The S-curve', ``make noise_crosscheck`` at aed1dc9.
     - stated; the S-curve checks the source's sizing only.
   * - P1
     - In periodic clocking the threshold lies about 0.06 mV below that of a
       first decision from rest, which the benches time.
     - medium
     - None yet: the systematic offset should be read in periodic clocking
       at every corner. Comparator document (doc/comparator.md), section
       'Periodic clocking shifts the threshold'.
     - ``make noise_crosscheck`` at aed1dc9 and an exploratory run at tt in
       its clone.
     - open: not done; the conv bench (step 7) clocks the comparator as the
       SAR does.
   * - H1
     - A CDAC driver sized only for its own step leaves the top plate late,
       as the other drivers must hold their plates against its move.
     - medium
     - Both devices of every driver hold R_on x C_half <= 0.3 ns at ss,
       85 C. CDAC document (doc/cdac.md), section 'The drivers'.
     - ``test_driver_widths_by_the_hold_rule_just_under_and_past_each_step``
       and ``test_driver_on_resistance_constants_match_ngspice``
       (tests/test_cdac.py); study ``settling`` in the clone of the CI run at
       952be42.
     - covered for the CDAC with ideal input edges and references; in the
       core: step 7.
   * - I1
     - ngspice's ``meas integ`` over the saved points misreads a charge
       whose current edge is a few ps (0.24 % on bit 1, runs not kept).
     - medium
     - The linearity bench integrates each top-plate current in the
       simulator. CDAC document (doc/cdac.md), section 'Linearity (finding
       L1)'.
     - ``test_weights_match_the_hand_sum_to_1e4_of_the_msb``
       (tests/test_linearity.py).
     - covered
   * - E1
     - The paper's sums and the charge model on the weights alone leave out
       each bit's bottom-plate parasitic: ngspice draws 1.67 to 3.28 times
       the model's charge.
     - medium
     - The model takes each bit's parasitic and couplings from the same run.
       CDAC document (doc/cdac.md), section 'Switching energy (findings O5
       and E1)'.
     - ``make energy`` at 890f6f6;
       ``test_record_spice_against_the_model_within_5_percent``
       (tests/test_energy.py).
     - measured and written; no row limits energy (energy_pj: step 7); a
       bottom plate of lower parasitic is not studied.
   * - U1
     - The kit's DRC deck reads LU.b more weakly than its own text: it
       flags a piece of N+ Activ only where no part of it lies within 20 um
       of a tie, so N+ Activ whose far end is 25 um from a tie passes it.
     - medium
     - The library's own measurement takes the text ("any portion of
       N+Activ"): the largest distance from any point of N+ Activ, and a
       tie must hold a contact. No listed cell comes near the limit (the
       comparator's 2.3 um is the largest). Cells document (doc/cells.md),
       section 'Kit-rule margins'.
     - A one-off run of the kit's deck (tables latchup, metal1, metaln,
       topmetal2) on 13 drawn cases, this repair, recorded in that section;
       ``test_lu_b_just_inside_and_just_past`` and
       ``test_lu_b_by_hand`` (tests/test_kit_rules.py).
     - covered by ``make check-layout`` for the listed cells; the sign-off's
       drc keeps the deck's reading.
   * - C1
     - The core converts codes 256 and 767 wrongly on its schematic, inputs
       at the centres of the weights measured at 0.6 V: 258 and 765 at tt
       and ss_cold, 253 and 770 at ss_hot, 257 and 766 at ff_hot.
     - high
     - The causes, measured in issue 30: the comparator's steered input
       pair on the sampled charge (finding Q1, about 2 LSB at those codes)
       and the sampling switches' injection (0.4 to 0.6 LSB). Mended there
       at the cause: the comparator's input switches and clamps and the
       bootstrapped sampling switches (row Q1). Core document
       (doc/sar_core.md), section 'The conversions'; generated tables in
       doc/conversions.md.
     - The conv bench at every corner on the schematic (runs of
       doc/conversions.md at the tree of 8e15066: all eight codes convert
       to themselves); rows low_cm_256/schematic and low_cm_767/schematic
       in the sign-off of the CI run.
     - covered on the schematic; the rows on the extracted core wait for
       its layout (issue 13).
   * - C2
     - The conv transient at ngspice's default truncation tolerance was not
       converged: a 0.1 ns and a 0.05 ns largest step differed by 0.35 LSB
       in the sampled differential and 1.2 ns in bit cycles, and a 0.5 ns
       step lost codes.
     - medium
     - trtol = 1 with steps up to 0.5 ns: two-code runs at 0.1 ns and 0.5 ns
       largest steps agree within 0.01 LSB at every comparison and 2 ps in
       bit cycles. Core document (doc/sar_core.md), section 'The conv
       bench'.
     - Two-code runs of the conv deck at tt on the uncommitted tree of issue
       12 (not kept); ``test_the_deck_drives_every_port_and_fails_on_an_unknown_or_missing_one``
       holds the deck's settings (tests/test_conv.py).
     - covered at tt for codes 256 and 767; not repeated at the other
       corners.
   * - C3
     - With the kit's zero-delay stdcell models the control's settle chain
       has no delay, and clkc gives an eleventh, zero-width pulse at the
       tenth Valid's fall.
     - medium
     - The control's Icarus bench runs on typical delays from the kit's
       typ liberty (sar/logic/typical_sdf.py); at transistor level the conv
       bench fails a conversion with any clkc rise past ten. SAR control
       document (doc/sar_control.md).
     - ``test_every_code_converts_in_order`` (tests/test_sar_control.py);
       ``test_an_eleventh_clkc_rise_fails`` (tests/test_conv.py); the conv
       bench at every corner in CI.
     - covered where the conv bench runs (the schematic, four corners).
   * - C5
     - The conv transient stopped at ss_cold on a time step too small (at
       node ibias, 36 ns into conversion 8) on a netlist of issue 30 with
       the comparator's input switches but the transmission-gate sampling
       switches (not kept); the same deck ran through with ngspice's gear
       integration and with rshunt = 1e12.
     - medium
     - None in the bench: the committed core ran through at every corner
       with the bench's settings (trtol = 1, trapezoidal). A run that stops
       fails the conv bench, and so the rows; a recurrence would show in
       the sign-off.
     - The conv bench at every corner in CI.
     - watched, not designed out.
   * - C4
     - The control's thinnest timing margin: Valid must still be high when
       the settle wait starts (one clock-to-Q and one XOR after Valid
       rises), 0.225 ns at tt with the functional bench's comparator model.
       The comparator's benches loaded its outputs with 5 fF and 10 fF,
       against the 15.5 fF and 33.5 fF that the control presents.
     - medium
     - The margin: none yet; a comparator that resets faster would let clkc
       rise before the DAC has switched. SAR control document
       (doc/sar_control.md), section on the margins. The loads: the
       comparator's benches carry 15.5 fF on outp and outn and 33.5 fF on
       valid since issue 30 (sar/benches/offset.sp and the others).
     - The margin: the conv bench's count of clkc rises at every corner (a
       glitch past VDD/2 fails the run). The loads: the comparator's rows
       in the sign-off of the clean-clone CI run at 8e15066, all met.
     - the margin watched, not designed out, margins at the other corners
       not measured; the loads covered.
   * - G1
     - The layout check grouped the bootstrapped switch's boost capacitor
       (one 11.5 um MIM, 2 um from an array) with the array's 1.6 um units,
       so the core's arrays read as grids with missing units and dummies
       joined to inner plates (issue 13, its first run of the check on
       the core).
     - medium
     - MIM units are grouped into arrays by size, and a lone MIM is no
       array (ouray_tiles/layout_check.py, ``mim_arrays``).
     - ``test_a_larger_capacitor_beside_an_array_is_not_one_of_its_units``
       (tests/test_layout_check.py, failed before the change);
       ``test_the_layout_check_reads_both_arrays_and_fails_on_one_dummy_removed``
       (tests/test_core.py).
     - covered
   * - K2
     - On the core's top plates, through the input switches, the kickback
       bench's kick is larger (0.17 to 0.21 LSB against 0.13 to 0.16 on the
       stand-in load), and the hand estimate from the input devices'
       gate-drain charge and the wiring gives only 0.43 to 0.68 of it on
       the schematic at tt (a run of the bench at the uncommitted tree of
       issue 13, not kept) and 0.55 at CM 0.3 V on the extracted core (a
       test run at the tree of b671e79); the test still misses in the CI
       run at 789804a.
     - low
     - None: the kick is within row kickback (CI run at 789804a) and what
       is left at the next decision within the budget of B1; the charge
       the estimate misses is not found.
     - ``test_kickback_matches_the_charge_estimate``
       (tests/test_characterisation.py), kept as a listed miss (xfail).
     - open (issue 14, the carry budget)
   * - X1
     - On the extracted core the sampled charge departs from the weights'
       line by 0.45 to 0.56 LSB (the comparator's part) and 0.30 to 0.36
       LSB (the switches') at the range's ends, nearly a line through the
       middle (a gain of about 0.1 %); on the schematic 0.02 to 0.04 and
       0.07 to 0.09 LSB. Codes 256 and 767 miss by one at tt (256), ss_hot
       and ff_hot, and code 512 at ff_hot, where the schematic converted
       all eight (issue 13).
     - high
     - None yet; the cause is not found. The top plate's coupling to the
       sampling switch's gate was cut from 1.66 to 0.47 fF (the switch's
       trunks reordered) and the sides' C_X made equal (K1); the couplings
       that are left to nodes that swing with the input account for about
       0.14 LSB at code 256 by hand. Core document (doc/sar_core.md),
       sections 'The sampled charge (finding Q1)' and 'The conversions'.
     - ``make sampled_charge`` and ``make conv`` at 789804a
       (doc/sampled_charge.md, doc/conversions.md); rows carry_512,
       low_cm_256 and low_cm_767 on signoff/pending with their figures.
     - open (issue 14 mends it at the cause)
   * - X2
     - The core's layout leaves the comparator's two inputs unequal: gp
       carries 24.6 fF of wiring, gn 22.7 fF; sample (the clamps' gates)
       couples 0.85 fF to gp and 0.16 fF to gn, and the input pair's
       source track 3.81 fF to inp and 0.49 fF to inn (``signoff extract``
       of sar_core at 789804a). When the clamps open, sample's fall puts
       about 0.8 fC more on gp than on gn, some 0.15 LSB of offset by hand.
     - medium
     - None yet: the comparator's systematic offset in the core is issue
       14's carry budget (0.3 mV).
     - The extraction named; no test.
     - open (issue 14)
   * - E2
     - On the extracted core the references also charge the bottom plates'
       wiring, which the switching-energy charge model leaves out: code
       510's reference energy reads 3.95 pJ against the model's 2.69 pJ
       (make conv at 789804a; 2.55 pJ on the schematic).
     - low
     - None yet: the energy windows on the extracted core are issue 14's.
     - ``test_reference_energy_of_code_510_against_the_charge_model``
       (tests/test_conv.py), kept as a listed miss (xfail) on the record
       of the extracted core.
     - open (issue 14)
