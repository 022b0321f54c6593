# Figures not yet met

Every figure docs/spec.md states, every item of the mission (docs/spec.md 11: built, or why not) and every fault of docs/faults.md (rejected by its check), against what the checks last left in build/ (make hot's figures: its last recorded run, reports/hot.json). Regenerate: `idring unmet` (`.ci/run` does at its end and prints it). `make release` refuses while a row stands.

| figure | stated in | target | measured | why |
|---|---|---|---|---|
| ci-time-30 (missed) | docs/spec.md 10 | `make test` on a clean clone, on 2 cores, in at most 30 min | 42.5 min on 2 cores (passed) | over 30 min |
| layout-cuts (missed) | docs/spec.md 5 | every cell: at least 2 cuts on each via of a current path, 1 + 2*Nx cuts on each signal pin | 24 cells judged, 16 failing | cuts cml_and2_x1: 2 vias short: Via1 at (19.470, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (19.22, 0.99) to E of npn13G2 at (15.36, 2.88)); Via1 at (78.510, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (78.26, 0.99) to E of npn13G2 at (74.40, 2.88)); cuts cml_and3_x1: 4 vias short: Via1 at (19.470, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (19.22, 0.99) to E of npn13G2 at (15.36, 2.88)); Via1 at (39.630, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (39.38, 0.99) to E of npn13G2 at (35.52, 2.88)); Via1 at (115.950, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (115.70, 0.99) to E of npn13G2 at (111.84, 2.88)) (and 1 more); cuts cml_or3_x1: 4 vias short: Via1 at (19.470, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (19.22, 0.99) to E of npn13G2 at (15.36, 2.88)); Via1 at (39.630, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (39.38, 0.99) to E of npn13G2 at (35.52, 2.88)); Via1 at (115.950, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (115.70, 0.99) to E of npn13G2 at (111.84, 2.88)) (and 1 more); cuts cml_aoi21_x1: 8 vias short: Via1 at (19.470, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (19.22, 0.99) to E of npn13G2 at (15.36, 2.88)); Via1 at (39.630, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (39.38, 0.99) to E of npn13G2 at (35.52, 2.88)); Via1 at (121.710, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (121.46, 0.99) to E of npn13G2 at (117.60, 2.88)) (and 5 more); cuts cml_oai21_x1: 6 vias short: Via1 at (19.470, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (19.22, 0.99) to E of npn13G2 at (15.36, 2.88)); Via1 at (39.630, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (39.38, 0.99) to E of npn13G2 at (35.52, 2.88)); Via1 at (121.710, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (121.46, 0.99) to E of npn13G2 at (117.60, 2.88)) (and 3 more); and 11 more |
| vdd-draw (missed) | docs/spec.md 4.2 | every converter with a CMOS output (cml2cmos_x1) draws at least 0 uA from VDD in each DC state (never pushes current into the core supply) | least -38.8 uA (cml2cmos_x1 typ 125 C) | cml2cmos_x1 typ -40 C: VDD current -32.9 uA in its least state, below 0 uA; cml2cmos_x1 typ 27 C: VDD current -36 uA in its least state, below 0 uA; cml2cmos_x1 typ 125 C: VDD current -38.8 uA in its least state, below 0 uA; cml2cmos_x1 slow -40 C: VDD current -29.8 uA in its least state, below 0 uA; cml2cmos_x1 slow 27 C: VDD current -32.2 uA in its least state, below 0 uA; and 1 more |
| bias-hand (missed) | docs/spec.md 4.4 | the bias cell's tail current within 1 +- 0.05 of its hand value ln(A2/A1)*VT/R at typ, slow, -40 to 125 C | 0.906 to 1.069 x the hand value over 24 records | typ 65 C: tail 1082 uA = 0.946 x hand 1144 uA, outside 1 +- 0.05; typ 80 C: tail 1117 uA = 0.935 x hand 1195 uA, outside 1 +- 0.05; typ 95 C: tail 1152 uA = 0.925 x hand 1246 uA, outside 1 +- 0.05; typ 110 C: tail 1186 uA = 0.915 x hand 1297 uA, outside 1 +- 0.05; typ 125 C: tail 1220 uA = 0.906 x hand 1348 uA, outside 1 +- 0.05; and 5 more |
| rc-delay (missed) | docs/spec.md 4.6 | with wiring R and C extracted, every arc at typ 27 C at most 1 x its C-only delay, area +5 % at most per cell | 88 of 129 arc figures met; worst cml_nor6_x1 F>Z negative NLDM fall 1.124 x C-only | cml2cmos_x1 A>Z delay (fo1) 665.10 ps > 651.20; cml2cmos_x1 A>Z positive rise (nldm) 767.60 ps > 755.20; cml2cmos_x1 A>Z positive fall (nldm) 595.30 ps > 564.90; cml_and2_x1 A>Z delay (fo1) 3.48 ps > 3.39; cml_and2_x1 A>Z positive rise (nldm) 4.46 ps > 4.36; cml_and2_x1 A>Z positive fall (nldm) 4.51 ps > 4.40; and 35 more (reports/rc.md) |
| mission.place_ro_and3 (not built) | docs/spec.md 11 | `idring place tests/cases/ro_and3.yaml`: the and3 ring with its enable, placed and signed off | not built: no tests/cases/ro_and3.yaml in this tree | no build/place/checks/ro_and3.json |
| mission.charact_settled (not built) | docs/spec.md 11 | every NLDM edge measured from a settled context: an edge's delay and transitions the same whether its context was set 150 ps before it or held from the operating point | not built: the table measures each edge 150 ps after its context is set, and in a series gate a stacked pair's common emitter node carries no current while a lower input steers the tail away, and drifts for nanoseconds: cml_and3_x1's E2 (QA1/QA2's emitters, QB1's collector) sits 35 mV apart 150 ps and 1.5 ns after A and B rise with C low (typ 27 C), and the C edge that turns the stack on starts from it. So C->Z cell_rise (typ 27 C, 5 ps, 40 fF) is 19.21 ps in the table, 19.70 ps with the context held 600 ps, 20.13 ps held from the operating point (tests/indep), and A->Z rise_transition (5 ps, 3 fF) 15.6 ps against 13.8 ps held 600 ps. Not the npn13G2's self-heating (selft=0 gives 19.04 and 19.54 ps; the thermal nodes differ by 0.1 K) nor a shared VB (one cml_bias per copy: the same). Either the benches hold each context until such nodes settle, or the gates keep a current in them (a design change) | no build/checks/mission/charact_settled.json |
| mission.ro_per_gate (not built) | docs/spec.md 11 | one ring oscillator per gate and drive, enabled through its own AND input, then divide-by-two stages (cml_div2_x1) and a CML-to-CMOS converter (cml2cmos_x1) to a pad | not built: no ring-per-gate generator in idring/ | no build/checks/mission/ro_per_gate.json |
| mission.shift_chains (not built) | docs/spec.md 11 | latch shift chains (cml_latch_x1) with AOI logic between the stages | not built: no shift-chain generator in idring/ | no build/checks/mission/shift_chains.json |
| mission.delay_spread (not built) | docs/spec.md 11 | the delay-spread array: one gate repeated across the die | not built: no delay-spread array in idring/ | no build/checks/mission/delay_spread.json |
| mission.cml_vs_ecl_rings (not built) | docs/spec.md 11 | rings of CML gates beside rings of the same functions in ECL | not built: no CML-versus-ECL ring structure in idring/ | no build/checks/mission/cml_vs_ecl_rings.json |
| mission.block (not built) | docs/spec.md 11 | an OpenROAD block of the library's cells (placed and routed by OpenROAD from the LEF and the Verilog) | not built: no OpenROAD flow in idring/ | no build/checks/mission/block.json |
| mission.block_drc_lvs (not built) | docs/spec.md 11 | the block's GDS merged with the cells' GDS, kit DRC and LVS | not built: no OpenROAD block to merge | no build/checks/mission/block_drc_lvs.json |
| mission.block_sta (not built) | docs/spec.md 11 | OpenSTA on the routed block with the library's Liberty and the SDC of section 9 | not built: no OpenROAD block to time | no build/checks/mission/block_sta.json |
| mission.ir_drop (not built) | docs/spec.md 11 | static IR drop on VCC and VEE of the block and the die (section 8) | not built: no IR-drop analysis in idring/ | no build/checks/mission/ir_drop.json |
| mission.die_build (not built) | docs/spec.md 11 | `idring die build die.yaml`: every structure above in one die | not built: no `idring die build` command in this tree | no build/checks/mission/die_build.json |
| mission.die_pads (not built) | docs/spec.md 11 | the die's sg13g2_io pad ring (IO supply 3.3 V, core 1.2 V, the converters' outputs and the enables) | not built: no `idring die build` command in this tree | no build/checks/mission/die_pads.json |
| mission.die_seal_ring (not built) | docs/spec.md 11 | the die's seal ring | not built: no `idring die build` command in this tree | no build/checks/mission/die_seal_ring.json |
| mission.die_drc_lvs (not built) | docs/spec.md 11 | kit DRC (with density) and LVS of the whole die | not built: no `idring die build` command in this tree | no build/checks/mission/die_drc_lvs.json |

19 of 77 figures, items and faults not met. Met:

- ci-time-60: 42.5 min on 2 cores (passed)
- kit-signoff: 54 kit DRC/LVS verdicts, 0 failing
- swing-band: 8.20 to 10.48 VT over 108 records
- vce-max: worst 1.442 V (cml_aoi22_x1 typ 125 C)
- tie-levels: high rail at most 3.10 mV from the buffer's (ecl_tie_x1 slow 125 C); low rail at most 2.37 mV from the buffer's (ecl_tie_x1 slow 125 C); 12 records
- cmos-input: VIL 0.595 to 0.613 V, VIH 0.613 to 0.624 V; 6 records
- ring-margin: 33.206 GHz against 32.154 GHz, +3.3 %
- structures: 2 structures, 0 failing checks
- hot-function: 114 records; `make hot` on 893e70c with uncommitted changes, cores 2,3,4,5,6,7, 2026-12-18 06:14 UTC
- hot-swing: 8.05 to 10.38 VT over 108 records; `make hot` on 893e70c with uncommitted changes, cores 2,3,4,5,6,7, 2026-12-18 06:14 UTC
- hot-vce: worst 1.461 V (cml_aoi22_x1 fast 150 C); `make hot` on 893e70c with uncommitted changes, cores 2,3,4,5,6,7, 2026-12-18 06:14 UTC
- mission.cells_build: built: build/cells/{cell}.gds (24 records)
- mission.cell_cmos2cml: built: build/table/cmos2cml_x1.json
- mission.cell_tie: built: build/table/cml_tie_x1.json
- mission.sim: built: build/sim/{logic_cell}.json (19 records)
- mission.bias_sweep: built: build/checks/bias_sweep.json
- mission.table: built: build/table/{logic_cell}.json (19 records)
- mission.signoff: built: build/signoff/results.json
- mission.place: built: build/place/checks/{case}.json (2 records)
- mission.view_lef: built: views/lef/{cell}.lef (24 records)
- mission.view_liberty: built: views/lib/{lib}.lib (9 records)
- mission.view_verilog: built: views/verilog/{logic_cell}.v (19 records)
- fault router_pair_dropped: rejected by z3 proof (idring/place/proof.py)
- fault m1_spacing: rejected by kit DRC of a sheet, attributed (idring.signoff: drc.run_drc, sheet.attribute, run.sheet_checks)
- fault swapped_inputs: rejected by kit LVS and its verdict (idring.signoff.lvs.run_lvs)
- fault vb_via_removed_buf: rejected by kit LVS and its verdict (idring.signoff.lvs.run_lvs)
- fault vb_via_removed_and2: rejected by kit LVS and its verdict (idring.signoff.lvs.run_lvs)
- fault head_cuts_removed: rejected by kit LVS and its verdict (idring.signoff.lvs.run_lvs)
- fault aoi21_a1_b1_labels_swapped: rejected by kit LVS and its verdict (idring.signoff.lvs.run_lvs)
- fault aoi21_inner_node_cut: rejected by kit LVS and its verdict (idring.signoff.lvs.run_lvs)
- fault npn_le_one_step: rejected by kit LVS and its verdict (idring.signoff.lvs.run_lvs)
- fault npn_nx_plus_one: rejected by kit LVS and its verdict (idring.signoff.lvs.run_lvs)
- fault npn_we_one_step: rejected by kit LVS and its verdict (idring.signoff.lvs.run_lvs)
- fault rppd_l_one_step: rejected by kit LVS and its verdict (idring.signoff.lvs.run_lvs)
- fault rppd_w_one_step: rejected by kit LVS and its verdict (idring.signoff.lvs.run_lvs)
- fault subckt_pins_swapped: rejected by kit LVS and its verdict (idring.signoff.lvs.run_lvs)
- fault ptat_removed: rejected by idring.charact.limits.swing
- fault wrong_model: rejected by idring.charact.limits.function
- fault crossed_pair_cml_buf_x1_A: rejected by idring.charact.limits.function
- fault crossed_pair_cml_aoi21_x1_A1: rejected by idring.charact.limits.function
- fault tie_outputs_swapped: rejected by idring.charact.levelmatch.check, idring.charact.limits.function
- fault crossed_pair_cml_and3_x1_C: rejected by idring.charact.limits.function
- fault aoi21_a1_b1_swapped: rejected by idring.charact.limits.function
- fault cmos2cml_input_inverted: rejected by idring.charact.limits.function
- fault ptat_bench_source: rejected by idring.charact.limits.bench_sources
- fault lost_capacitance: rejected by idring.charact.limits.shorted
- fault liberty_delays_swapped: rejected by tests/indep/compare.py compare (independent Liberty bench)
- fault liberty_sense_flipped: rejected by tests/indep/compare.py compare (independent Liberty bench)
- fault liberty_transition_doubled: rejected by tests/indep/compare.py compare (independent Liberty bench)
- fault liberty_zn_transitions_swapped: rejected by tests/indep/compare.py compare (independent Liberty bench)
- fault liberty_table_transposed: rejected by tests/indep/compare.py compare (independent Liberty bench)
- fault liberty_capacitance_halved: rejected by tests/indep/compare.py compare (independent Liberty bench)
- fault published_fo1_delay_doubled: rejected by tests/indep/published.py sim_checks
- fault published_rise_fall_swapped: rejected by tests/indep/published.py sim_checks
- fault published_power_halved: rejected by tests/indep/published.py datasheet_checks
- fault published_current_of_one_tail: rejected by tests/indep/published.py datasheet_checks
- fault published_swing_of_another_cell: rejected by tests/indep/published.py table_checks
- fault published_width_one_site_off: rejected by tests/indep/published.py area_checks
