# Every gate at its edges

Each line: a gate (the check and its limit in docs/spec.md), the cases that test it, what they
must give, and the test. "Inside/past": just inside each side of the limit passes, just past
fails. "One among many": a single item fails while the rest pass. "Removed/garbled": the gate's
input missing, empty or unparsable must fail or raise `CannotJudge` (idring/verdict.py), never
pass. "Reduction": a worst/least/greatest value on unequal inputs, in both orders, so that a
min/max exchange fails. Test files: C = tests/test_edges_charact.py, S = test_edges_signoff.py,
V = test_edges_views.py, P = test_edges_place.py, U = test_edges_unmet.py, T = test_edges_steps.py,
Sp = test_spec.py, I = test_edges_indep.py, Ip = test_edges_indep_published.py; tests are named
without their `test_` prefix.

## Specification (docs/spec.md, idring/spec.py)

| gate | cases | expected | test |
|---|---|---|---|
| the reader | numbers, lists, words, escaped bars | parsed | Sp reader_takes_numbers_lists_words_and_escaped_bars |
| the reader | a key stated twice, no value, not a key, a cell short, numbers mixed with words | refused | Sp a_garbled_specification_is_refused |
| the reader | document removed; prose only | refused | Sp a_missing_specification_or_one_without_tables_is_refused |
| the reader | a key or corner not stated (`nokit`) | error | Sp a_key_the_document_does_not_state_is_an_error |
| code = specification | every constant that carries a stated value; the corner table's `.lib` sections | equal | Sp every_constant_that_carries_a_stated_value_equals_the_specification |
| code = specification | a value changed, a list shortened | told apart | Sp the_comparison_tells_a_changed_value |
| derived band in mV | the printed band per temperature | equals design.band_mv | Sp the_derived_band_in_mv_is_what_the_document_prints |
| tech.py = kit deck | every tech.Rules value against sg13g2_tech_default.json (Via1 and Vn) | equal | Sp every_rule_value_the_template_draws_to_is_the_kit_decks |
| tech.py = kit deck | one value a grid step off; a kit rule missing | told | Sp a_rule_value_off_by_one_grid_step_or_a_rule_missing_is_told |
| Liberty header = specification | every committed Liberty file and the writer's header | equal | V every_committed_liberty_header_states_the_specification, the_writers_header_states_the_specification |
| Liberty header | each of 14 attributes changed up and down, removed, doubled | fails naming it | V a_liberty_copy_with_one_header_value_changed_fails_naming_it |
| Liberty header | a threshold inside a cell | does not count | V a_threshold_inside_a_cell_does_not_count_for_the_library |
| Liberty header | empty, no library group, a non-number | CannotJudge | V an_empty_or_garbled_liberty_header_cannot_be_judged |
| SDC = specification | every *.sdc under views/ and tests/; committed = regenerated | equal | V every_sdc_states_the_specification, committed_sdc_equals_regenerated |
| SDC | each of 10 values +0.001 and -0.001 | fails naming the key | V an_sdc_with_one_value_off_fails_naming_it |
| SDC | a command missing or stated twice; a command not stated | fails | V an_sdc_missing_a_command_or_stating_it_twice_fails, an_sdc_command_the_specification_does_not_state_fails |
| SDC | empty, comment only, unclosed bracket, a non-number, a trailing continuation | CannotJudge | V an_empty_or_garbled_sdc_cannot_be_judged |
| SDC | OpenSTA reads it on a two-cell block; a misspelt command | read; error | V opensta_reads_the_committed_sdc_on_a_two_cell_block |

## Cell limits on bench records (docs/spec.md 4; idring/charact/limits.py)

| gate | cases | expected | test |
|---|---|---|---|
| swing band | 5.99 and 12.01 VT; 6.00, 6.01, 11.99, 12.00 VT at each CI temperature | fail; pass | C swing_edges_in_vt_at_every_temperature |
| swing band | one condition low, one high, among every corner x temperature | that one fails | C swing_one_condition_out_of_band_among_all |
| vce | limit - 1e-4; equal; + 1e-4 (strictly below), for the cell's and the bias cell's device | pass; fail; fail | C vce_edges_for_the_cell_and_its_bias_cell |
| vce | one device at the limit among all conditions, each term | that one fails | C vce_one_device_over_among_all_conditions |
| converter | swing, 1.2 V node and rate each at the limit and just past; one condition per term | pass; fail | C converter_edges_for_each_term, converter_one_condition_failing_among_all_for_each_term |
| converter levels | a level just above/below cmos.logic_levels; at the level; between | 1/0; undecided | T a_converter_output_level_at_its_edges |
| converter rate step | one rise too few/many; a level not reached; least and greatest exchanged | fail | T a_converter_rate_step_at_its_edges |
| CMOS input VIL/VIH (limits.cmos_in, docs/spec.md 4.8) | VIL at cmos_in.vil x VDD and 1 mV above, VIH at cmos_in.vih x VDD and 1 mV below; each 1 mV past; VIL = VIH at VDD/2; a threshold never reached (None); one condition per term | pass; pass; fail; pass; fail; that one fails | C cmos_input_threshold_edges, cmos_input_the_other_side_of_each_threshold_is_no_limit, cmos_input_never_reading_one_way_fails, cmos_input_one_condition_failing_among_all |
| CMOS input levels (cmosin.levels_check, levelmatch) | each rail, each DC state, both signs: at levels.match, 1 uV inside, 1 uV past; one condition among all; states missing, one state, a text level, the reference missing, of another condition or garbled | pass; pass; fail naming state and rail; that one fails; CannotJudge | C cmos_input_levels_edges_each_rail_state_and_sign, cmos_input_levels_one_condition_failing_among_all, cmos_input_levels_missing_or_garbled |
| arc bounds | delay, rise, fall at 0.01 and bound - 0.01; -0.01, 0, bound, bound + 0.01 (CML, converter, CMOS input bounds) | pass; fail | C arc_delay_and_transition_edges |
| arc bounds | one arc at zero or at the bound among all conditions, per term | fail | C arc_one_condition_failing_among_all |
| latch setup/hold | +-(max - 0.1) ps; +-max, for setup and hold | pass; fail | C latch_setup_hold_edges_on_both_signs |
| latch | setup +, setup -, hold +, hold -, no single boundary, arcs from CK only, each among all | fail | C latch_one_condition_failing_among_all |
| latch settled | one window of four at step_swing, either sign; no window | not settled | T a_latch_is_settled_only_when_every_window_is |
| divider toggle | rate at the minimum; below; first step failing; a rate not the highest contiguous pass; one condition among all | pass; fail | C divider_toggle_rate_edges, divider_one_condition_failing_among_all |
| divider step | swing at the band's low edge (6 VT) and a hair below; one rise too few/many | pass; fail; fail | T a_divider_step_at_its_edges, a_divider_step_swings_at_least_the_band_edge |
| latch setup window | settled output at step_swing | follows T | T the_step_swing_follows_temperature |
| function, conditions | one failing condition; a condition missing, extra, duplicated, not extracted | fail | C function_one_condition_failing_among_all, conditions_missing_extra_duplicate_or_not_extracted |
| bias hand value | 1 +- band; +-(band + 0.1 uA); one record off, each side | pass; fail | C bias_hand_band_edges_both_sides, bias_hand_one_record_off_among_the_sweep |
| bias hand value | today's verdict, written where the list reads it | recorded (missed: a row) | C bias_hand_verdict_record_today, bias_hand_verdict_is_written_where_unmet_reads_it |
| bias PTAT ratio | equal to the minimum; just below; a flat step; one corner per term | pass; fail | C bias_ptat_ratio_edge_and_monotonic_rise, bias_ptat_one_corner_failing |
| bias placement rule | deviation equal to the spread; + 1e-4; one condition lowers or raises the rule | pass; fail | C placement_rule_edges, placement_rule_one_condition_among_all_both_signs, placement_rule_order_of_rows_does_not_matter |
| tap resistance | +-1 %; just past each side; None, a string, NaN | pass; fail; CannotJudge | C tap_edges_both_sides |
| ring margin | +-margin; +-(margin + 1e-4); not oscillating; missing or garbled fields | pass; fail; fail; CannotJudge | C ring_margin_edges_both_signs, ring_without_or_with_garbled_fields_cannot_be_judged |
| RC target | exactly 1.0 x C-only; + 0.01 ps; area +5 % exactly; + 0.001 um2; a cell or arc not measured, a cell not built | pass; fail; pass; fail; miss | C rc_delay_exactly_at_the_c_only_figure_passes_a_hair_above_fails, rc_an_unmeasured_cell_or_arc_is_a_miss, rc_area_growth_edges_and_an_unbuilt_cell |
| RC target | garbled or empty input | CannotJudge | C rc_garbled_or_empty_input |
| RC shorted | each of 6 terms at +-tolerance; +-1.01 x tolerance; a lost arc or edge | pass; fail; fail | C shorted_each_term_at_and_past_both_sides, shorted_missing_or_garbled_arcs |
| bench source swing | +-(tolerance - 0.01); +-tolerance; garbled | pass; fail; CannotJudge | C source_swing_edges_both_signs |
| bench sources = the levels (limits.bench_sources) | at the levels to the last digit; the swing off the least state by +-tolerance, both signs; the record's sources or the levels missing or garbled | pass; fail; CannotJudge | C bench_sources_at_the_levels_to_the_last_digit, bench_sources_swing_against_the_least_state_both_signs, bench_sources_missing_or_garbled |
| large-signal pin capacitance (nldm.charge_capacitance) | a ramp into 8 fF with a DC current stepping up or down at the edge, rising and falling | 8 fF to 0.1 % | C charge_capacitance_takes_out_the_dc_current_either_way |
| large-signal pin capacitance | a rail that never moved | error | C charge_capacitance_of_a_rail_that_never_moved_is_an_error |
| small-signal pin capacitance's state (pincap.context) | AND, OR, AOI inputs, the latch's D and CK, the divider's CK | the other inputs where the pin controls the output | C a_pin_capacitance_is_measured_where_the_pin_controls_the_output |
| levels match (levelmatch.judge, levels.match) | each rail (high, low), each side (above, below): limit - 0.001 mV, at the limit, + 0.001 mV | pass; pass; fail | tests/test_tie.py levels_match_edges_each_rail_and_side |
| levels match | one rail just past while the other is just inside, each rail | that rail alone fails | tests/test_tie.py one_rail_failing_while_the_other_passes |
| levels match | a level removed, None, text, NaN, a boolean, on either side and either rail; a reference of another corner or temperature; no reference | CannotJudge | tests/test_tie.py a_missing_or_garbled_level_cannot_be_judged, a_reference_of_another_condition_cannot_be_judged |
| levels match over records (levelmatch.check) | one record past each side of each rail among every CI condition; no records, a non-record, no levels, no reference, a reference elsewhere, a garbled level | that one fails; CannotJudge | tests/test_tie.py check_one_record_failing_among_many, check_refuses_a_missing_or_garbled_record |
| a tie from the opposite start (tiebench.settled) | each rail of the end at levels.match from the operating point and 0.001 mV past, both signs; the end in the opposite state; the field removed; no records | pass; fail; fail; CannotJudge/fail | tests/test_tie.py settled_edges, settled_rejects_the_opposite_state_and_a_garbled_record |
| a tie from the opposite start, on a circuit with two states | cml_buf_x1 holding its outputs on its own inputs (a latch), extracted, in the tie's deck | rests in the opposite state; rejected | tests/test_tie.py the_opposite_start_finds_a_second_state_where_one_exists |
| every record gate (14) | no records, None, {}, [None], ["x"]; each field removed; each garbled ("garbled", "1.0", None, NaN) | CannotJudge; CannotJudge; fail | C every_gate_passes_its_good_records_and_refuses_no_records, every_gate_fails_on_a_removed_field, every_gate_fails_on_a_garbled_field |

Reductions (C): bench.max_vce over devices and runs (and its empty cases), the least swing over DC
states, the static current (mean and largest) and the latch's, the setup/hold boundary (latest
capture, earliest retention), the highest passing step, the 1.2 V node maximum, the breakdown
report's worst per cell and worst bias device, the pin capacitance's largest over states and stored
values, the placement rule's worst deviation, the hand-ratio range, the static power: each on
unequal inputs in both orders (max_vce_is_the_worst_over_devices_and_runs,
the_swing_is_the_least_over_the_dc_states, static_current_is_mean_and_largest,
setup_hold_boundary_from_the_latest_capture_and_the_earliest_retention, highest_passing_step,
highest_node_voltage_over_runs_and_nodes, breakdown_reports_the_worst_record_per_cell_and_the_worst_bias,
pin_capacitance_is_the_largest_over_states_and_stored_values, placement_worst_deviation_is_the_largest_either_side,
hand_ratio_range_is_least_and_greatest, the_static_power_is_the_largest_over_the_dc_states); a CMOS
input's VIL (the highest low-reading point of its DC sweep) and VIH (the lowest high-reading point),
a sweep with two low stretches given in either order, and a sweep that never reads one way
(vil_is_the_highest_low_reading_input_and_vih_the_lowest_high_reading,
vil_vih_of_a_sweep_that_never_reads_one_way).

## Kit sign-off (docs/spec.md 5, 6; idring/signoff/)

| gate | cases | expected | test |
|---|---|---|---|
| kit DRC | a clean run; exit 1 with items | pass; counted | S drc_clean_run_passes, drc_run_with_items_counts_them |
| kit DRC | exit 1 with no item; exit 2; -9; no verdict line; report removed, empty, cut in half, not XML, not a report database; no items/categories/cells section; the maximal deck's rules missing; only a partial report; a partial beside the merged one | CannotJudge | S drc_run_that_cannot_be_judged |
| kit DRC | exit 0 with items | CannotJudge | S drc_exit_0_with_items_cannot_be_judged |
| kit DRC M1.b | a Metal1 square 0.175 um and 0.18 um from the rail, on one sheet (one kit run) | M1.b on that member only; clean | S kit_drc_edges_on_one_sheet |
| kit DRC V1.b | two Via1 cuts 0.215 um and 0.22 um apart, same run; that real report cut short or emptied | V1.b only; clean; CannotJudge | S kit_drc_edges_on_one_sheet |
| library sheet | one item on member k of four (k = 0..3) | only k fails | S sheet_one_member_of_four_with_an_item_fails_alone |
| library sheet | attribution at MARGIN -+ 0.01; emitters at the limit and + 1 | member/between; built/refused | S sheet_attribution_margin_edge, sheet_emitter_budget_edge |
| library sheet | a member's verdict with its item's rule named | the rule in the verdict | S sheet_member_verdict_names_the_rule_of_its_item |
| library sheet | a report that cannot be judged | one failing record | S sheet_run_that_cannot_be_judged_is_recorded_as_failed |
| abutment arrays | an item in array k of four | only k fails | S one_abutment_array_of_four_with_an_item_fails_alone |
| kit LVS terms | all hold; status NoMatch, Mismatch, MatchWithWarning, Skipped; devices +1 layout, +1 schematic; 1/1; 0/0; ports crosswise; a layout or schematic port unpaired; no ports | each fails on that term alone | S lvs_verdict_each_term_alone |
| kit LVS, real copy | the Z_P label moved onto Z_N (one kit run); the same database cut short or removed | the port term alone fails; CannotJudge | S lvs_label_moved_fails_on_the_port_term_alone |
| kit LVS | exit not 0; no, empty, garbled, header-only or two databases | CannotJudge | S lvs_run_that_exits_non_zero_cannot_be_judged, lvs_database_that_cannot_be_judged |
| LVS pin order (the cell definition's, CellSpec.pins) | the header equal; one pair exchanged; a pin missing; a pin extra | pass; fail naming both orders | S lvs_pin_order_term_at_its_edges |
| LVS pin order | one library cell of a structure's netlist out of order among many | that cell alone fails | S lvs_pin_order_term_holds_every_library_cell_of_a_structure |
| LVS pin order | every committed schematic; the structure netlist's instance lines | the definition's order | S every_committed_schematic_lists_its_definition_pins, structure_netlist_lists_instance_nets_in_the_definition_order |
| LVS pin order | seven unreadable headers; the schematic removed | CannotJudge | S lvs_pin_order_of_an_unreadable_header_cannot_be_judged, lvs_of_a_missing_schematic_cannot_be_judged |
| LVS device parameters (docs/spec.md 6, lvs.tolerance: the deck's relative 1e-6) | the exact value (every cell's sign-off); rppd w, rppd l, npn13G2 le, we one 0.005 um step off; Nx + 1 | Match; NoMatch, the kit LVS alone (the same layout DRC clean) | tests/test_signoff.py::lvs_match; tests/test_faults_signoff.py::lvs_rejects_a_device_parameter_one_step_off; the tolerance read from the deck: lvs_tolerance_is_the_kit_decks |

The faults of docs/faults.md (damaged copies made by the tests, tests/faults/) are each a case
past a check's edge as well; tests/test_faults_list.py holds the list to its files (every
patch and damage function listed, marked as a deliberate test bug, applying to this tree) and
greps idring/ for the switches that used to plant them (each pattern shown to find its old line).
| template | the cell as built; VB, VEE, VCC moved +-0.005 um; a pin column +-0.005 um; width +-0.005 um; a pin missing; no prBoundary; the cell absent | pass; fail; fail; fail; fail; fail; CannotJudge | S template_* |
| kit XOR | kit GDS missing, empty, garbled, without the layers; our cell absent or empty | CannotJudge | S kit_xor_without_a_kit_gds_cannot_be_judged, kit_xor_of_an_absent_or_empty_cell_cannot_be_judged |
| kit XOR | a kit cell copied and moved | found | S kit_xor_finds_a_kit_cell_copied_elsewhere |
| cuts on current paths | cml_aoi21_x1's emitter strap to its bridge with both Via1 cuts; either one removed | pass; fail naming that via | S cut_rule_bridge_with_both_cuts_passes, cut_rule_bridge_with_one_cut_removed_fails |
| cuts on current paths | one via of many loses a cut, on Via1 and on Via2; single Via3/Via4 cuts | that via alone fails | S cut_rule_one_via_of_many_with_one_cut_removed_fails_alone, cut_rule_flags_single_cuts_on_via3_and_via4 |
| pin cuts | 1 + 2 Nx and 2 Nx cuts (Nx = 1, 2); every cut removed | pass; fail; fail | S cut_rule_pin_at_one_plus_2nx_passes_and_one_fewer_fails, cut_rule_pin_with_every_cut_removed_fails |
| pin cuts | the greatest Nx sets the need, Nx 1 and 4 in both orders | 9 cuts | S cut_rule_pin_need_is_set_by_the_greatest_nx |
| cut rule scope | a base-only VB tap with one cut; an absent cell; an HBT PCell with its pin stripped | not judged; CannotJudge | S cut_rule_leaves_a_base_only_via_alone, cut_rule_on_an_absent_cell_or_a_stripped_device_cannot_be_judged |
| cuts on MOS strips (cmos2cml_x1) | each MOSFET's Metal1 strips (ng + 1; the 1.2 V pmos PCell draws no pin shapes); the pmos drain strips' Via1 with 2 cuts; the first or the last of those cuts removed; the CMOS input A (gates only) | every strip seen; pass; that via alone fails; no pin rule on A, the cell meets section 5 | S cut_rule_sees_every_strip_of_each_mosfet, cut_rule_pmos_strip_via_with_one_cut_removed_fails_alone, cut_rule_cmos_input_is_no_pin_via_and_the_cell_meets_it |

## Views (docs/spec.md 6; idring/views/)

| gate | cases | expected | test |
|---|---|---|---|
| LEF pin on shape | exactly on the shape | pass | V lef_pin_exactly_on_its_shape_passes |
| LEF pin on shape | moved 0.005 um left, right, up, down; grown all round or on one edge; shrunk | fails naming that pin | V lef_pin_one_grid_step_off_its_shape_fails |
| LEF pin on shape | with a 0.005 um tolerance: one step off, two steps off | pass; fail | V pin_tolerance_edge_inside_and_just_past |
| LEF pin on shape | one of cml_nor6_x1's 17 pins off | only that pin named | V one_pin_off_among_the_many_pins_of_a_cell_names_only_that_pin |
| LEF pin on shape | a pin missing from the LEF, on another layer, an extra rectangle, in neither view | fail | V lef_missing_a_pin_fails_naming_it, lef_pin_on_another_layer_or_with_a_rectangle_more_fails, a_pin_the_cell_states_but_neither_view_has_fails |
| LEF pin on shape | LEF removed; empty or garbled (6 kinds) | CannotJudge | V a_missing_lef_file_cannot_be_judged, an_empty_or_garbled_lef_cannot_be_judged |
| committed = regenerated | a large number moved by exactly REL; a hair more, both directions and signs | pass; fail | V a_large_number_moved_by_exactly_rel_passes_and_by_a_hair_more_fails |
| committed = regenerated | near zero: +-ABS; a hair more; across zero | pass; fail | V a_number_near_zero_moved_by_exactly_abs_passes_and_by_a_hair_more_fails, the_number_comparison_itself_at_both_terms |
| committed = regenerated | a line added or removed; a blank line at the end; text or a number added | fail | V a_line_or_character_added_or_removed_is_a_difference |
| committed = regenerated | empty, blank or missing text on either side | CannotJudge | V an_empty_text_cannot_be_compared |
| Liberty cell block (views/libcheck.py cell_block, read by liborder) | braces never closed | CannotJudge | V a_liberty_cell_whose_braces_never_close_cannot_be_read |
| independent Liberty bench (tests/indep/compare.py; docs/spec.md 6.2) | each tolerance (delay, transition, capacitance, leakage, area, setup/hold): at +limit and -limit; a hair past; the relative and the absolute term each in charge | pass; fail | I a_value_at_the_tolerance_passes_and_a_hair_past_fails_on_each_side |
| independent Liberty bench | a factor of two either way on a delay, a transition, a capacitance; a word (timing_sense, VB direction) changed | fail | I each_tolerance_catches_a_factor_of_two_both_ways, words_must_be_equal |
| independent Liberty bench | a waveform without the edge; an integral outside the run; a setup sweep that never brackets or interleaves; an entry missing from the Liberty | CannotJudge | I a_waveform_without_the_edge_cannot_be_judged, the_capture_boundary_is_midway_in_either_order_and_interleaving_fails, an_entry_the_liberty_lacks_or_garbles_cannot_be_judged |
| published figures = independent FO1 bench (tests/indep/published.py; docs/spec.md 6.2) | each figure at its tolerance plus the print rounding, and a hair past, both sides; the rounding alone and no more | pass; fail | Ip tolerance_edges, print_rounding_is_allowed_and_no_more, figure_reads_its_print_step |
| published figures | a largest-of-arcs bound at and past its edge; a factor of two; rise and fall exchanged; the mean for the largest where they differ | pass; fail | Ip largest_of_arcs_bound_edges, factor_of_two_fails, rise_and_fall_exchanged_fail, mean_for_largest_fails_where_they_differ |
| published figures | reports/sim.md, a datasheet, reports/table.md or a Liberty area missing, garbled, a row doubled or absent | CannotJudge | Ip sim_md_damaged_cannot_judge, datasheet_damaged_cannot_judge, table_md_damaged_cannot_judge, liberty_area_damaged_cannot_judge |
| Liberty writer | a None or NaN point, a missing table, a short row; no arc from an input; pin capacitance, setup, hold, arcs or the CK arc missing | refused naming cell, arc and table; no file written | V an_incomplete_table_is_refused_naming_cell_arc_and_table, a_record_with_no_arc_from_one_input_is_refused_naming_it, a_record_missing_a_field_is_refused, an_incomplete_record_writes_no_file |
| Liberty leakage | VCC x the largest current (+ VDD x its), not the mean; the largest current missing | written; refused | V leakage_is_vcc_times_the_largest_current_not_the_mean, a_record_without_the_largest_current_is_refused |
| Liberty complementary rail | every table distinct: Z_N's transitions from its own edges, its delays Z_P's exchanged | written so | V the_complementary_rail_carries_its_own_transitions_not_the_true_rails_exchanged |
| Liberty bias cell | its power from its largest current; VB an output; the current missing | written; refused | V the_bias_cell_is_written_with_its_power_and_vb_as_an_output |
| Liberty CMOS input (cmos2cml_x1) | pin A single-ended on VDD with its capacitance, one arc from A per output rail, Z_N negative unate, its own template only where such a cell is; A's capacitance missing | written so; refused | V a_cmos_input_is_one_pin_on_vdd_with_its_own_template |
| Verilog CMOS input | one pin A, a path to each rail (Z_N's rise and fall exchanged), Icarus truth table Z_P = A | written so | V verilog_of_a_cmos_input_is_one_pin_with_its_paths_and_its_truth_table |
| rail edge order (views/liborder.py) | a CML rail's rise a hair faster than its fall at one grid point of nine; equal | fail; pass | V a_cml_rail_rising_faster_than_it_falls_at_one_point_is_caught |
| rail edge order | an ECL rail in the follower's order with the fastest input into the largest load; exchanged; equal there; a hair past; a slow input's point either way | pass; fail; pass; fail; not judged | V an_ecl_rail_is_judged_with_the_fastest_input_into_the_largest_load |
| rail edge order | a cell or a table missing; a garbled number | CannotJudge | V the_edge_order_check_cannot_judge_a_missing_cell_or_table |
| rail edge order = regenerated and committed Liberty | every output timing group of every cell (not the converter's CMOS output, nor cmos2cml_x1's rails, each switched on by a CMOS inverter: views/liborder.py says why) | no problem | V committed_liberty_equals_regenerated, committed_liberty_transitions_keep_the_order_the_circuit_sets |

Reductions (V): the clock arcs' pointwise largest merge
(and a partial table refused), the Verilog specify delays' largest rise and fall (an unmeasured
edge refused), the datasheet's worst delay, FO1 and ranges, the kit cell's largest table value,
each in both orders (clock_arcs_merge_to_the_pointwise_largest_in_either_order,
verilog_specify_takes_the_largest_rise_and_fall_in_either_order, datasheet_worst_delay_is_the_largest_in_either_order,
datasheet_fo1_and_ranges_in_either_order, kit_cell_delay_is_the_largest_table_value_in_either_order).
Reductions (I): the independent bench's largest charge and static current, its capture boundary, in both
orders (capacitance_and_leakage_are_the_largest_in_either_order,
the_capture_boundary_is_midway_in_either_order_and_interleaving_fails).

## Test structures (docs/spec.md 7; idring/place/)

| gate | cases | expected | test |
|---|---|---|---|
| z3 spacing, metal | gap equal to the rule; 5 nm closer (left, right, below; route to obstacle and route to route) | pass; fail | P spacing_at_the_rule_passes_one_step_closer_fails, spacing_between_two_route_nets_at_the_rule_and_one_step_closer |
| z3 spacing, Metal1 | 180 nm; 175 nm | pass; fail | P metal1_spacing_is_its_own_rule |
| z3 spacing, via | Via3 left and below, Via4 above: at the rule; 5 nm closer | pass; fail | P spacing_at_the_rule_passes_one_step_closer_fails |
| z3 spacing, both terms | diagonal: one gap at the rule; both 5 nm under | pass; fail | P spacing_needs_both_gaps_below_the_rule |
| z3 spacing, one layer among several | the planted layer only | fails alone | P (the spacing tests above assert the failing set) |
| z3 pair | N trunk at the spacing; 5 nm closer; 5 nm farther; N above and below P | pass; fail; fail | P pair_trunks_exactly_at_the_spacing |
| z3 pair, whole trunk | P 5 nm past N; N 5 nm past P | fail | P pair_over_the_whole_trunk |
| z3 length | difference equal to the tolerance; + 5 nm; P longer and N longer | pass; fail | P length_difference_at_the_tolerance_passes_one_step_more_fails |
| z3 limits | a routes file stating spacing 0 and a huge tolerance | judged by the specification's values | P the_pair_limits_are_the_specs_not_the_routes |
| z3, one pair among four | P longer, N longer, N closer, N farther on one pair | only that pair fails | P one_pair_failing_among_several |
| z3 connectivity | one net of nine disconnected; a shared edge, a corner, a 5 nm gap, an abutting cut, an overlapping cut | fails alone; joins, not, not, not, joins | P one_net_of_many_disconnected, connected_at_its_edges |
| z3 undecided | one query unknown; every query at rlimit 1 | fail | P one_undecided_query_fails_the_proof, test_place_proof.py rlimit_reports_unknown |
| z3 input | empty routes, no shapes, a pair naming an unknown net; routes.json missing, cut off, empty, `[]`, a key missing, an empty rectangle, binary | CannotJudge | P empty_routes_cannot_be_judged, routes_file_missing_or_garbled_cannot_be_judged |
| trace, labels | a GDS without labels; one port label missing; one pin label missing | fail, named | P gds_without_labels_fails, one_pin_label_of_many_missing_is_named_alone |
| trace limits | open and merged at their limit; limit + 1; anything missing | pass; fail; fail | P trace_limits_at_their_edges |
| trace, one among many | one merged pair among 40 cells; one open via | named alone | P one_merged_pair_among_many_is_named_alone, test_place_trace.py forty_cells_trace_and_one_missing_hop_via_is_found |
| trace input | an empty top; no cells, missing, 0 bytes, cut off, junk GDS; CDL missing, binary, no top, cut off, empty, a stray or nested .SUBCKT, a junk line, an instance without a cell | fail; CannotJudge | P gds_empty_missing_or_garbled, cdl_missing_or_binary_or_without_the_top, cdl_garbled_cannot_be_judged |
| structure checks | routes missing, garbled, empty; GDS missing or cut off; CDL cut off; proof undecided | recorded failed, the other checks still run | P a_check_that_cannot_run_is_recorded_failed, an_undecided_proof_is_recorded_failed |
| structure kit terms | 0 and 1 DRC item; DRC raises; LVS without database, top absent, 77 against 78 devices, a port mismatch | failure recorded | P kit_checks_record_what_the_runs_found |
| structure record | each of the four checks failing alone; the record missing, garbled, empty, a check left out or unknown, ok as text, no detail, a list | named alone; CannotJudge | P record_round_trip_and_one_failing_check_named_alone, a_record_missing_or_garbled_cannot_be_judged |
| bias rule | 16 x1 tails on one bias cell; 17 on one; 17 on two; 16 on two; none; the netlist's second bias cell at 17 | pass; fail; pass; fail; fail | P bias_rule_at_its_edge |
| bias rule | a placement file with the bias cell moved; missing or garbled; chain8's placement with bias0 removed or moved to the row's end | fail; CannotJudge; fail | P damaged_placement_file_breaks_the_bias_rule, test_place.py the_written_placement_holds_the_bias_rule_and_damaged_copies_break_it |

Reductions (P): the bias window (the largest cell load, x1 first and x4 first), the proof's search
box (shapes in either order), the report's P/N mismatch (P longer and N longer), the pair wire as
max - min (bias_cell_in_the_middle_within_one_cells_load_in_both_orders,
spacing_box_found_in_both_orders_of_the_shapes, report_mismatch_is_the_same_either_way,
test_place.py reported_pair_wire_is_the_half_perimeter_of_the_pins).

## The list of figures not yet met, CI and release (docs/spec.md 10; idring/unmet.py, .ci/)

| gate | cases | expected | test |
|---|---|---|---|
| CI time, limit and goal | exactly ci.limit_min / ci.goal_min minutes; one second more | met; missed | U ci_time_at_its_limit_passes_and_one_step_past_is_a_row[seconds] |
| CI time | on ci.cores; on ci.cores + 1; status 2 at the limit | met; not measured; missed | U ci_time_at_its_limit_passes_and_one_step_past_is_a_row[cores], ci_time_of_a_failed_run_fails |
| CI time | run.json removed; not JSON, a list, each field missing, text, null | not measured; cannot judge | U ci_time_without_its_record_is_a_row, a_garbled_ci_record_cannot_be_judged |
| swing (list) | 6 +- 0.001 and 12 +- 0.001 VT on one record of 108, each CI temperature; a CMOS output | met/missed naming it; not judged | U swing_band_edges_on_one_record_among_many, a_cmos_output_is_not_judged_against_the_cml_band |
| vce (list) | 1.599, 1.6, 1.601 V on one record, each term; the converter at the limit | met; missed; missed | U vce_edges_on_one_record_among_many_for_each_term, vce_of_a_cmos_cell_is_judged |
| swing, vce (list) | one cell's table removed; one condition removed; a failure beside an absent table; no table | not measured naming it; missed naming both; not measured | U a_missing_cells_table_is_a_row_naming_it, a_missing_condition_is_a_row_naming_it, a_failing_record_is_missed_even_when_a_table_is_absent, no_table_at_all_is_not_measured |
| swing, vce (list) | not JSON, wrong shape, a null or text field, a field removed | cannot judge | U a_garbled_table_cannot_be_judged, a_record_without_its_field_cannot_be_judged |
| VDD draw | the least state current at the limit, 0.1 uA above and below, on one record of six | met; met; missed naming it | U vdd_draw_at_its_limit_on_one_record_among_many |
| VDD draw | the field missing, garbled or None; no records | not passed; CannotJudge | U vdd_draw_without_or_with_a_garbled_field_cannot_pass |
| cmos-input (list) | VIL at cmos_in.vil x VDD and 1 mV below, VIH at cmos_in.vih x VDD and 1 mV above, a low rail at levels.match and 1 uV past, on one record of six | met; missed naming it | U cmos_input_edges_on_one_record_among_many |
| cmos-input (list) | no table; one condition removed; a text VIL, no reference, garbled levels | not measured naming it; cannot judge | U cmos_input_without_its_table_or_a_condition_is_a_row, a_garbled_cmos_input_record_cannot_be_judged |
| tie levels (list, tie-levels) | every tie record passing; one past levels.match; no table; one tie's table removed; not JSON | met; missed naming it; not measured; not measured naming it; cannot judge | tests/test_tie.py tie_figure_met_missed_not_measured_and_cannot_judge |
| bias hand value (list) | 1 +- (band -+ 0.001), each corner, -40 and 125 C, one record; today's 0.906..1.069 | met; missed (docs/spec.md 4.4) | U bias_hand_edges_on_one_record_among_many, todays_bias_figures_are_a_missed_row |
| bias hand value (list) | a corner or end temperature absent; the sweep removed; not JSON, empty, a dict, non-records, no tail, a zero hand value, text | not measured; cannot judge | U a_sweep_without_a_corner_or_an_end_temperature_is_a_row, a_missing_sweep_is_not_measured, a_garbled_sweep_cannot_be_judged |
| ring (list) | error +-margin; +-(margin + 0.001); no oscillation; record removed; garbled; not JSON | met; missed; missed; not measured; cannot judge | U ring_margin_edges, a_ring_that_does_not_oscillate_is_missed, a_missing_ring_record_is_not_measured, a_garbled_ring_record_cannot_be_judged, a_ring_record_that_is_not_json_cannot_be_judged |
| kit sign-off (list) | a full sign-off; `{"checks": []}`; a cell's DRC or LVS absent; a cell absent; without fault copies (they are docs/faults.md's); the template, kit-XOR, between-taps or abutment-array verdicts absent | met; cannot judge; not measured; met; not measured | U a_full_passing_signoff_is_met, a_signoff_without_verdicts_is_not_met, a_signoff_missing_a_cells_verdict_is_a_row_naming_it, a_signoff_of_part_of_the_library_is_a_row, a_signoff_without_fault_copies_is_met, a_signoff_without_a_template_xor_sandwich_or_array_verdict_is_a_row |
| kit sign-off (list) | one failing drc or lvs among many; a run that could not judge, alone and beside a failure; removed; garbled | missed; cannot judge/missed; not measured; cannot judge | U one_failing_verdict_among_many_is_missed, a_kit_run_that_could_not_judge_is_a_row, a_missing_signoff_is_not_measured, a_garbled_signoff_cannot_be_judged |
| cut rule (list) | one cell short among the library; one cell's verdict removed; all hold | missed naming it (kit verdicts still met); not measured naming it; met | U the_cut_rule_is_a_figure_of_its_own |
| structures (list) | one failing check of four, each; record removed; garbled | missed; not measured; cannot judge | U one_failing_structure_check_among_many_is_missed, a_missing_structure_record_is_not_measured, a_garbled_structure_record_cannot_be_judged |
| RC target (list) | a table that is not JSON | cannot judge | U a_garbled_table_cannot_be_judged_for_the_rc_target |
| the list itself | one reading crashes | a row, every other figure listed | U a_crashing_reading_is_a_row_and_hides_no_other_figure |
| mission items (docs/spec.md 11) | every item nothing writes; every writer named exists; every item of the mission stated | "not built" with its reason | tests/test_unmet.py every_item_without_a_writer_is_a_not_built_row_with_its_reason, every_writer_the_mission_names_is_in_the_tree, the_specification_names_every_item_of_the_mission |
| mission items | a built item's record removed (each kind); garbled; a record of an item nothing writes; a placeholder not named | its row back; cannot judge; cannot judge; cannot judge | tests/test_unmet.py removing_a_built_items_record_brings_its_row_back, a_garbled_record_of_a_built_item_cannot_be_judged, a_record_of_an_item_nothing_writes_cannot_be_judged, a_placeholder_the_specification_does_not_name_cannot_be_judged |
| faults (docs/faults.md) | rejected; not rejected; record missing; one fault without its record among many; garbled record; the list missing, empty or garbled | met; row; row; that one alone; cannot judge; row | tests/test_unmet.py each_fault_is_a_row_unless_its_record_says_rejected, one_fault_without_its_record_among_many_is_the_only_row, a_garbled_fault_record_cannot_be_judged, a_fixed_list_missing_empty_or_garbled_is_a_row, the_fixed_list_is_read_from_docs_faults_md |
| make hot figures (reports/hot.json) | the last run named; vce or swing past its limit on one record; a cell absent; no report; garbled | met naming the run; missed; row; not run; cannot judge | tests/test_unmet.py hot_figures_of_the_last_recorded_run_name_it, a_hot_vce_or_swing_past_its_limit_is_a_missed_row, a_cell_absent_from_the_hot_run_is_a_row, hot_figures_without_a_report_are_not_run, a_garbled_hot_report_cannot_be_judged |
| set-up (scripts/check_tools.sh, setup.sh) | every tool the code runs listed; iverilog missing without apt; apt's install failing once; sta missing; the kit missing or PDK_ROOT unset; no Python 3.12; a $HOME or ~ in either script | checked; fails naming it, no venv; update then install; where the project expects it; fails naming it; fails plainly; refused | tests/test_setup.py every_tool_the_code_runs_is_checked, setup_without_iverilog_and_without_apt_fails_naming_it_and_makes_no_venv, a_missing_debian_tool_is_installed_with_apt_get_and_the_index_refreshed_only_on_failure, setup_without_opensta_says_where_the_project_expects_it, setup_without_the_kit_fails_naming_it, setup_without_python312_fails_plainly_and_makes_no_venv, setup_never_reads_home |
| the kit (idring/kit.py) | `PDK=nokit`; PDK_ROOT without the kit; library use with `nokit`; PDK unset; record-only commands | stops naming ihp-sg13g2 and nokit, nothing simulated; the same; the same; ihp-sg13g2; run | tests/test_setup.py another_kit_name_stops_idring_before_any_simulation, a_kit_root_without_the_kit_stops_idring_before_any_simulation, library_use_with_another_kit_name_stops_too, unset_pdk_is_ihp_sg13g2_and_set_for_the_kit_runs, commands_that_read_only_records_do_not_need_the_kit |
| release | a row; a garbled record; the list cannot be computed; a dirty tree; a clean tree; no repository | refused; refused; refused; refused; allowed; refused | U release_refuses_on_a_row, release_refuses_on_a_garbled_record, release_refuses_when_the_list_cannot_be_computed, release_refuses_on_a_dirty_tree_and_passes_a_clean_one, release_refuses_when_git_cannot_tell, tests/test_cli.py release_refuses_a_garbled_record_and_tags_nothing |
| .ci/list | `idring unmet` crashing (a stub); working; no venv | non-zero, the profile still printed; 0; non-zero | U ci_list_fails_when_idring_unmet_crashes_and_still_prints_the_profile, ci_list_passes_when_the_list_is_written, ci_list_fails_without_a_venv |
| .ci/run | `make test` 0 or 2 with the list written or crashing (stubs) | 0; 2; 1; 2 | U ci_run_fails_on_a_failed_test_or_an_unwritten_list |
| profile | a garbled log or run.json | an error | tests/test_cli.py profile_of_a_garbled_record_is_an_error |

Reductions (U): the tie's worst level difference per rail (the greatest magnitude, tests/test_tie.py worst_difference_is_the_greatest_magnitude_in_both_orders), the least and greatest VT, the worst Vce of each term, the worst RC ratio, the
bias row's least and greatest ratio, the least VDD current, each in both orders
(vt_range_is_least_then_greatest_in_both_orders, worst_vce_is_the_greatest_in_both_orders,
worst_rc_ratio_is_the_greatest_in_both_orders, the_swing_row_reports_least_and_greatest_in_both_orders,
the_bias_row_reports_least_and_greatest_in_both_orders, the_least_vdd_current_is_the_least_in_both_orders).

## What the cells miss today (rows of reports/unmet.md, not failures of `make test`)

- bias-hand (docs/spec.md 4.4): the tail current is 0.906 to 1.069 x its hand value.
- layout-cuts (docs/spec.md 5): 16 cells (with ecl_tie_x1) hold vias of a current path with one cut (level-shifter
  and follower current sources' emitter straps into a one-cut resistor head, narrow channel
  tracks with one Via2, the bias cell's tabs and VB loop, the converter's MOS half).
- vdd-draw (docs/spec.md 4.2): cml2cmos_x1 pushes current into VDD in its DC states.
- rc-delay (docs/spec.md 4.6) and ci-time-30 (docs/spec.md 10), as before.
