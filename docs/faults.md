# Faults: the deliberate test bugs and the checks that reject them

Every fault is made by a test on a copy: a patch in tests/faults/ applied to a copy of the tree
(tests/faults/tree.py), or a function of tests/faults/damage_*.py that damages a copy of a file
the product wrote or reads. None of them is a parameter, flag, environment variable or module of
idring/ (tests/test_faults_list.py greps the package for the names the old switches had). The
list below is fixed: every `make test` runs all of it, on every landing; each test records its
verdict in build/checks/faults/<fault>.json, and reports/unmet.md has a row for each fault of
this list that was not rejected or not run.

| fault | planted by | must be rejected by | test |
|---|---|---|---|
| router_pair_dropped | tests/faults/router_pair_dropped.patch | the z3 proof of the routes (idring/place/proof.py), via `idring place` | tests/test_place.py::test_fault_pair_constraint_dropped_is_caught_by_the_proof |
| m1_spacing | tests/faults/damage_layout.py | the kit DRC of a sheet (M1.b), attributed to the damaged member alone (idring.signoff: drc.run_drc, sheet.attribute, run.sheet_checks) | tests/test_faults_signoff.py::test_drc_rejects_m1_spacing_on_the_damaged_member_alone |
| swapped_inputs | tests/faults/damage_layout.py | the kit LVS and its verdict (idring.signoff.lvs.run_lvs): ports paired crosswise | tests/test_faults_signoff.py::test_lvs_rejects_swapped_inputs |
| vb_via_removed_buf | tests/faults/damage_layout.py | the kit LVS and its verdict (idring.signoff.lvs.run_lvs) | tests/test_faults_signoff.py::test_lvs_rejects_a_vb_via_removed[vb_via_removed_buf] |
| vb_via_removed_and2 | tests/faults/damage_layout.py | the kit LVS and its verdict (idring.signoff.lvs.run_lvs) | tests/test_faults_signoff.py::test_lvs_rejects_a_vb_via_removed[vb_via_removed_and2] |
| head_cuts_removed | tests/faults/damage_layout.py | the kit LVS and its verdict (idring.signoff.lvs.run_lvs) (the head holds no single cut: idring.signoff.cuts.single_cuts) | tests/test_faults_signoff.py::test_lvs_rejects_head_cuts_removed |
| aoi21_a1_b1_labels_swapped | tests/faults/damage_layout.py | the kit LVS and its verdict (idring.signoff.lvs.run_lvs) | tests/test_faults_signoff.py::test_lvs_rejects_aoi21_a1_b1_labels_swapped_in_layout |
| aoi21_inner_node_cut | tests/faults/damage_layout.py | the kit LVS and its verdict (idring.signoff.lvs.run_lvs) | tests/test_faults_signoff.py::test_lvs_rejects_aoi21_inner_node_cut |
| npn_le_one_step | tests/faults/damage_layout.py | the kit LVS alone (status NoMatch; docs/spec.md section 6, lvs.tolerance), via idring.signoff.lvs.run_lvs | tests/test_faults_signoff.py::test_lvs_rejects_a_device_parameter_one_step_off[npn_le_one_step] |
| npn_nx_plus_one | tests/faults/damage_layout.py | the kit LVS alone (status NoMatch; docs/spec.md section 6, lvs.tolerance), via idring.signoff.lvs.run_lvs | tests/test_faults_signoff.py::test_lvs_rejects_a_device_parameter_one_step_off[npn_nx_plus_one] |
| npn_we_one_step | tests/faults/damage_layout.py | the kit LVS alone (status NoMatch; docs/spec.md section 6, lvs.tolerance), via idring.signoff.lvs.run_lvs | tests/test_faults_signoff.py::test_lvs_rejects_a_device_parameter_one_step_off[npn_we_one_step] |
| rppd_l_one_step | tests/faults/damage_layout.py | the kit LVS alone (status NoMatch; docs/spec.md section 6, lvs.tolerance), via idring.signoff.lvs.run_lvs | tests/test_faults_signoff.py::test_lvs_rejects_a_device_parameter_one_step_off[rppd_l_one_step] |
| rppd_w_one_step | tests/faults/damage_layout.py | the kit LVS alone (status NoMatch; docs/spec.md section 6, lvs.tolerance), via idring.signoff.lvs.run_lvs | tests/test_faults_signoff.py::test_lvs_rejects_a_device_parameter_one_step_off[rppd_w_one_step] |
| subckt_pins_swapped | tests/faults/damage_layout.py | the LVS verdict's pin-order term (idring.signoff.lvs.pin_order_terms, in run_lvs; the kit LVS itself says Match) | tests/test_faults_signoff.py::test_lvs_rejects_two_pins_swapped_in_the_subckt_line |
| ptat_removed | tests/faults/ptat_removed.patch | `idring.charact.limits.swing` on the copy's `idring sim cml_buf_x1 --corner typ,slow --temp 125`: both records out of the band | tests/test_extracted.py::test_ptat_removed_swing_leaves_band_at_125C |
| wrong_model | tests/faults/damage_sim.py | `idring.charact.limits.function` on the copy's `idring sim cml_buf_x1` at typ 27 C, its Verilog model's output inverted (inverted_model) | tests/test_extracted.py::test_function_check_uses_the_model |
| crossed_pair_cml_buf_x1_A | tests/faults/damage_sim.py | `idring.charact.limits.function` on the copy's `idring sim cml_buf_x1` at typ 27 C, its seeded RC netlist with pair A crossed on the devices (crossed_pair) | tests/test_cell_faults.py::test_crossed_input_polarity_fails_function[cml_buf_x1-A] |
| crossed_pair_cml_aoi21_x1_A1 | tests/faults/damage_sim.py | `idring.charact.limits.function` on the copy's `idring sim cml_aoi21_x1` at typ 27 C, its seeded RC netlist with pair A1 crossed on the devices (crossed_pair) | tests/test_cell_faults.py::test_crossed_input_polarity_fails_function[cml_aoi21_x1-A1] |
| tie_outputs_swapped | tests/faults/tie_outputs_swapped.patch | `idring.charact.levelmatch.check` (each rail a swing from the family buffer's level, docs/spec.md 4.8 levels.match) and `idring.charact.limits.function` (Z_P below Z_N against the Verilog constant) on the copy's `idring sim cml_tie_x1` at typ 27 C; the copy's kit LVS matches (generator and schematic exchanged alike) | tests/test_tie.py::test_tie_outputs_swapped_in_schematic_and_layout_fails_its_levels_and_function |
| crossed_pair_cml_and3_x1_C | tests/faults/damage_sim.py | `idring.charact.limits.function` on the copy's `idring sim cml_and3_x1` at typ 27 C, its seeded RC netlist with pair C crossed on the devices (crossed_pair) | tests/test_cell_faults.py::test_crossed_input_polarity_fails_function[cml_and3_x1-C] |
| aoi21_a1_b1_swapped | tests/faults/aoi21_a1_b1_swapped.patch | `idring.charact.limits.function` on the copy's `idring sim cml_aoi21_x1` at typ 27 C (the kit LVS matches the copy's layout to its schematic, both wired alike: asserted in the test) | tests/test_cell_faults.py::test_aoi21_a1_b1_swapped_in_schematic_and_layout_fails_against_the_model |
| cmos2cml_input_inverted | tests/faults/cmos2cml_input_inverted.patch | `idring.charact.limits.function` on the copy's `idring sim cmos2cml_x1` at typ 27 C: the pull-downs of the pair's bases exchanged (MH1 gated by AB, A buffered, and MH2 by AN, A inverted), in generator and schematic alike (the kit LVS matches the copy's layout to its schematic: asserted in the test) | tests/test_cell_faults.py::test_cmos2cml_input_inverted_in_schematic_and_layout_fails_against_the_model |
| ptat_bench_source | tests/faults/ptat_bench_source.patch | `idring.charact.limits.bench_sources` on the copy's `idring sim cml_buf_x1` at typ 125 C against the levels the tested tree measures on the same netlists; the copy runs in its own process, so its sources reach no other run (no in-process stand-in is left to test for that) | tests/test_rc.py::test_a_ptat_source_is_not_at_the_library_levels |
| lost_capacitance | tests/faults/damage_sim.py | `idring.charact.limits.shorted` on the copy's `idring rc check cml_buf_x1`, its seeded RC netlist without its largest output capacitor (lost_output_capacitance) | tests/test_rc.py::test_the_shorted_check_catches_a_lost_capacitance |
| liberty_delays_swapped | tests/faults/damage_liberty.py | the independent Liberty bench's comparison (tests/indep/compare.py `compare`, docs/spec.md section 6.2) of the damaged typ 27 C Liberty copy against the clean check's measurement: cell_rise and cell_fall exchanged on cml_nand4_x1 Z_P related D_P, where they differ by under 10 % (swapped_delays) | tests/test_faults_liberty.py::test_swapped_cell_rise_and_fall_is_caught |
| liberty_sense_flipped | tests/faults/damage_liberty.py | the independent Liberty bench's comparison (tests/indep/compare.py `compare`, docs/spec.md section 6.2) of the damaged typ 27 C Liberty copy against the clean check's measurement: cml_buf_x1 Z_P related A_P timing_sense flipped (flipped_sense) | tests/test_faults_liberty.py::test_damaged_liberty_copy_is_caught[liberty_sense_flipped] |
| liberty_transition_doubled | tests/faults/damage_liberty.py | the independent Liberty bench's comparison (tests/indep/compare.py `compare`, docs/spec.md section 6.2) of the damaged typ 27 C Liberty copy against the clean check's measurement: cml_buf_x1 Z_P rise_transition related A_P doubled (doubled_table) | tests/test_faults_liberty.py::test_damaged_liberty_copy_is_caught[liberty_transition_doubled] |
| liberty_zn_transitions_swapped | tests/faults/damage_liberty.py | the independent Liberty bench's comparison (tests/indep/compare.py `compare`, docs/spec.md section 6.2) of the damaged typ 27 C Liberty copy against the clean check's measurement: cml_nand4_x1 Z_N rise_transition and fall_transition related D_P exchanged (swapped_transitions) | tests/test_faults_liberty.py::test_damaged_liberty_copy_is_caught[liberty_zn_transitions_swapped] |
| liberty_table_transposed | tests/faults/damage_liberty.py | the independent Liberty bench's comparison (tests/indep/compare.py `compare`, docs/spec.md section 6.2) of the damaged typ 27 C Liberty copy against the clean check's measurement: cml_buf_x1 Z_P cell_rise related A_P transposed (transposed_table) | tests/test_faults_liberty.py::test_damaged_liberty_copy_is_caught[liberty_table_transposed] |
| liberty_capacitance_halved | tests/faults/damage_liberty.py | the independent Liberty bench's comparison (tests/indep/compare.py `compare`, docs/spec.md section 6.2) of the damaged typ 27 C Liberty copy against the clean check's measurement: cml_buf_x1 A_P capacitance halved (halved_capacitance) | tests/test_faults_liberty.py::test_damaged_liberty_copy_is_caught[liberty_capacitance_halved] |
| published_fo1_delay_doubled | tests/faults/damage_published.py | the independent comparison of the published figures with the FO1 bench (tests/indep/published.py `sim_checks`, docs/spec.md section 6.2) of the damaged copy (reports/sim.md, cml_and2_x1 typ 27 C B->Z delay x 2) | tests/test_indep_published.py::test_damaged_published_copy_is_rejected[published_fo1_delay_doubled] |
| published_rise_fall_swapped | tests/faults/damage_published.py | the independent comparison of the published figures with the FO1 bench (tests/indep/published.py `sim_checks`, docs/spec.md section 6.2) of the damaged copy (reports/sim.md, cml_nor6_x1 typ 27 C F->Z rise and fall exchanged) | tests/test_indep_published.py::test_damaged_published_copy_is_rejected[published_rise_fall_swapped] |
| published_power_halved | tests/faults/damage_published.py | the independent comparison of the published figures with the FO1 bench (tests/indep/published.py `datasheet_checks`, docs/spec.md section 6.2) of the damaged copy (docs/cells/cml_and2_x1.md, slow 125 C power / 2) | tests/test_indep_published.py::test_damaged_published_copy_is_rejected[published_power_halved] |
| published_current_of_one_tail | tests/faults/damage_published.py | the independent comparison of the published figures with the FO1 bench (tests/indep/published.py `datasheet_checks`, docs/spec.md section 6.2) of the damaged copy (docs/cells/cml_aoi21_x1.md, typ 27 C VCC current 500 uA) | tests/test_indep_published.py::test_damaged_published_copy_is_rejected[published_current_of_one_tail] |
| published_swing_of_another_cell | tests/faults/damage_published.py | the independent comparison of the published figures with the FO1 bench (tests/indep/published.py `table_checks`, docs/spec.md section 6.2) of the damaged copy (reports/table.md, ecl_aoi21_x1 given cml_buf_x1's swing) | tests/test_indep_published.py::test_damaged_published_copy_is_rejected[published_swing_of_another_cell] |
| published_width_one_site_off | tests/faults/damage_published.py | the comparison of the published size and area with the cell's GDS boundary (tests/indep/published.py `area_checks`, docs/spec.md section 6.2) of the damaged copy (docs/cells/cml_buf_x1.md, width + 0.48 um) | tests/test_indep_published.py::test_datasheet_width_one_site_off_is_rejected |
