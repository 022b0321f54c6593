# idring specification

Every limit the project judges, every condition it characterises at, and every value a view or
a constraint file carries, in one place. The code reads this document (idring/spec.py parses
every table whose first column is `key`); nothing in idring/ or tests/ writes one of these
numbers again. tests/test_spec.py compares the code's constants, the Liberty headers and every
SDC file with these tables, and the template's kit rule values (idring/tech.py) with the kit's
own DRC deck (`sg13g2_tech_default.json` of run_drc.py).

A figure that the cells miss stays here as stated and becomes a row of reports/unmet.md
(`idring unmet`); a limit is never widened to pass. Where a limit is a bound, "at most" means
the value equal to the limit passes, "below" means it fails.

References are cited by title and section: "SiGe based ROM-less 18.5 GHz Clock Direct Digital
Synthesizer Design and Characterization" (the ROM-less DDS thesis), chapter 3.

## 1. Supply

| key | value | unit | what | why |
|---|---|---|---|---|
| supply.vcc | 3.3 | V | CML/ECL supply VCC | shares the sg13g2_io pads' IO supply |
| supply.vee | 0 | V | VEE, the p-substrate | |
| supply.vdd | 1.2 | V | the converters' CMOS supply VDD | the kit's core supply (sg13g2_stdcell, IOPadIn/IOPadOut core side) |

## 2. Conditions

Device corners are the kit's `.lib` sections; every corner takes the one extraction that the kit
ships (section 3).

| corner | npn13G2 | rppd/rsil | MOS | extraction |
|---|---|---|---|---|
| typ | hbt_typ | res_typ | mos_tt | kpex 2.5D RC, sg13g2 (typical) |
| slow | hbt_wcs | res_wcs | mos_ss | kpex 2.5D RC, sg13g2 (typical) |
| fast | hbt_bcs | res_bcs | mos_ff | kpex 2.5D RC, sg13g2 (typical) |

| key | value | unit | what | why |
|---|---|---|---|---|
| conditions.ci_corners | typ, slow | | corners `make test` characterises and judges | the corners the Liberty of CI regenerates |
| conditions.ci_temps | -40, 27, 125 | C | temperatures `make test` characterises and judges | the mission's range, -40 to 125 C |
| conditions.library_corners | typ, slow, fast | | corners `make` writes views for | |
| conditions.library_temps | -40, 27, 125 | C | temperatures `make` writes views for | |
| conditions.hot_corners | typ, slow, fast | | corners of `make hot` | the fast corner's function and breakdown |
| conditions.hot_temps | -40, 27, 125, 150 | C | temperatures of `make hot` | "past 125 C": the npn13G2 model is stated valid to 125 C; 150 C is extrapolation |
| conditions.input_slew | 9.0 | ps | input transition (10-90 %) of every FO1 bench | mean of cml_buf_x1's own FO1 rise (12 ps) and fall (5 ps) at typ 27 C |
| conditions.fanout | 1 | | every FO1 bench drives one copy of the cell | |
| conditions.nldm_slews | 5, 15, 45 | ps | NLDM input transitions | the library's output transitions span about 5 to 45 ps |
| conditions.nldm_loads | 3, 10, 40 | fF | NLDM loads per CML output rail | an x1 input rail is about 5 fF: fan-out 0.6 to 8 |
| conditions.nldm_loads_cmos | 10, 40, 120 | fF | NLDM loads of a CMOS output | the pad's input (c2p, 39 fF) inside |

## 3. Corner-RC pairs and derates

The kit under PDK_ROOT describes one interconnect corner: `libs.tech/parasitics/itf/sg13g2_typ.itf`,
and klayout-pex's `sg13g2` technology is the same typical stack. There is no RC-best or RC-worst
description to pair with the fast and slow device corners, so every device corner is simulated on
the typical extraction (table of section 2). What that leaves out is stated, not hidden: metal
width and thickness spread moves wire R and C by some per cent, while the slow device corner
moves the library's delays by 20 to 30 % (reports/sim.md); an RC corner would not change which
figures are met.

| key | value | unit | what | why |
|---|---|---|---|---|
| rc.extraction | kpex-2.5d-rc-typical | | the one extraction every corner uses | the only interconnect corner under PDK_ROOT |
| derate.early | 1.0 | | OpenSTA early derate (set_timing_derate -early) | none: one RC corner, device corners characterised explicitly |
| derate.late | 1.0 | | OpenSTA late derate (set_timing_derate -late) | none, as above |
| derate.slew_from_library | 1 | | Liberty slew_derate_from_library | transitions are written 10-90 % as measured |

## 4. Cell limits (every bench record of every cell, at every corner and temperature judged)

### 4.1 Swing band

A pair switches fully when its swing exceeds 4 VT plus the emitter resistance's drop (the ROM-less
DDS thesis, section 3.6.1, eq. 3.5), so the band is in units of VT = kT/q at the simulated
temperature. Low edge: 4 VT for full switching + 0.5 to 0.8 VT of re drop + 1 VT for noise and
mismatch (the thesis's 150 mV minimum at 27 C is 5.8 VT). High edge: the swing forward-biases
the on-transistor's base-collector junction; 12 VT = 0.41 V at 125 C stays below the ~0.5 V onset
of saturation charge. The design centre 250 mV at 27 C is 9.7 VT. The swing of a record is the
least differential output over every DC input state; both edges are "at most" bounds (6.00 VT and
12.00 VT pass).

| key | value | unit | what | why |
|---|---|---|---|---|
| swing.band_vt | 6, 12 | VT | least DC differential swing, every CML/ECL output | above |
| swing.design | 0.250 | V | design swing at 27 C | 9.7 VT |

Derived, in mV (rounded to 0.1 mV as the records carry it): -40 C 120.5-241.1; 27 C 155.2-310.4;
125 C 205.9-411.7; 150 C 218.8-437.6 (design.band_mv, checked by tests/test_spec.py).

### 4.2 Breakdown and the CMOS side

| key | value | unit | what | why |
|---|---|---|---|---|
| vce.max | 1.6 | V | every npn13G2 Vce, DC states and transient, strictly below | vce_max of the kit's npn13G2 model file |
| cmos.swing_min | 0.9 | of VDD | converter output swing, at least | full-swing CMOS into the pad's input |
| cmos.lv_max | 1.32 | V | highest node voltage on a 1.2 V device, at most | the kit's 1.2 V device maximum (1.1 x VDD) |
| cmos.rate_min | 200 | MHz | converter's highest full-swing input rate, at least | the last divider stage's output reaches the pad below this |
| cmos.vdd_current_min | 0 | uA | a converter's static current drawn from VDD, in its least DC state, at least | current pushed into VDD back-drives the core supply (a regulator sources, it does not sink) |
| cmos.logic_levels | 0.1, 0.9 | of VDD | a converter output is low below the first and high above the second (function check, each rate step) | full-swing CMOS as the pad's input reads it |

### 4.3 Arcs, clocked cells

| key | value | unit | what | why |
|---|---|---|---|---|
| arc.delay_max | 100 | ps | CML/ECL FO1 delay, above zero and below | a bound that catches a measurement gone wrong (the slowest gate is about 35 ps) |
| arc.delay_max_cmos | 2000 | ps | converter FO1 delay, above zero and below | the converter drives a pad's input (about 700 ps) |
| arc.transition_factor | 2 | | FO1 rise and fall, above zero and below this times the delay bound | |
| latch.setup_max | 30 | ps | magnitude of the latch's setup time, below | a tenth of a 10 GHz clock period |
| latch.hold_max | 30 | ps | magnitude of the latch's hold time, below | as setup |
| div2.toggle_min | 20 | GHz | divider's highest clock that it divides by two with its output swinging at least the swing band's low edge (4.1, 6 VT), at least | a ring of the library's gates runs at 15 to 35 GHz; below the band edge the next gate no longer switches fully |
| pincap.hold_leak_max | 10 | nA | DC current of the source that holds a clocked cell's stored state while its pin capacitance is measured, at most | the state is the one the cell came to rest in, not one the source forces |
| seq.step_swing | 0.5 | of the design swing at T | the differential output a settled latch window of the setup sweep must reach to count | a clear logic level; the swing band (4.1) is the stricter figure and is judged on the DC states |

### 4.4 Bias

The hand value of a tail's current is ln(A2/A1)·VT/R with R = RE·R3/R2 (the ROM-less DDS
thesis, section 3.4, the bias circuit; idring's bias cell, README "Design"). A library designer
holds a bias cell to a few per cent of its hand value over temperature; the measured ratio today
is 0.906 (125 C) to 1.069 (slow -40 C), outside ±5 %: a row of reports/unmet.md, not a wider band.

| key | value | unit | what | why |
|---|---|---|---|---|
| bias.hand_band | 0.05 | | tail current over the hand value, within 1 ± this, -40 to 125 C, typ and slow | above |
| bias.ptat_ratio_min | 1.3 | | tail current at 125 C over -40 C, at least | ideal PTAT gives 398/233 = 1.71; a bias without the PTAT term gives about 1.0 |
| bias.max_spread | 0.02 | | a gate's tail current against a gate alone on its own bias cell, at most | 2 % of current is 2 % of swing: a fifth of a VT |
| bias.gates_per_cell | 16 | | x1 tails per cml_bias on one VB track, at most (x2 counts 2, a level shifter 0.3 per drive) | measured by charact/placement.py from bias.max_spread |
| bias.centre_imbalance | 1 | cell loads | x1 tails on the left of a cml_bias against its share of the structure's tails ((k + 1/2) of the total over the bias cells), at most ± half this many times the largest cell's tails (one bias cell: left minus right at most one largest cell's load) | each bias cell in the middle of the tails it feeds, so the VB drop is shared evenly on both sides; one cell's load is the finest step a placement can take |
| tap.resistance_tolerance | 0.01 | | substrate tap resistance against ptap1 plus its extracted wiring, within | |

### 4.5 Ring oscillator

| key | value | unit | what | why |
|---|---|---|---|---|
| ring.stages | 5 | | stages of the cml_buf_x1 ring | |
| ring.margin | 0.20 | | extracted ring frequency against 1/(2·N·td), within ± | the bench drives a symmetric 9 ps source, the ring each stage's own asymmetric edges; ten delays a period may not settle |

### 4.6 Wiring resistance

| key | value | unit | what | why |
|---|---|---|---|---|
| rc.delay_growth | 0 | | an arc's delay with wiring R and C at typ 27 C over its C-only delay (41e3f6b), at most 1 + this | the layout pays for its wiring |
| rc.area_growth | 0.05 | | a cell's area over its C-only layout's, at most 1 + this | |
| rc.shorted_tolerance | 0.001 | | the RC netlist with every wiring resistor shorted against the C-only netlist: delays, swing and current within | shows the RC extraction adds resistance and loses no capacitance |

### 4.7 Bench sources

| key | value | unit | what | why |
|---|---|---|---|---|
| levels.swing_tolerance | 0.5 | mV | a reference buffer's bench swing (driven by the bench's sources) against its least swing over its two input states driven by a copy of itself, below | the record's 0.1 mV rounding and an ideal source at the mean of the two states' levels against a real driver (measured: at most 0.39 mV, ecl_buf_x1 slow 125 C) |

### 4.8 Tie cells and the CMOS input

A tie cell is its family's buffer (cml_buf_x1, ecl_buf_x1) with the inputs held: the true
input's base on VCC (ecl_tie_x1: on an emitter follower of VCC at the library's follower current,
the ECL high level; on VCC itself the cascoded pair's transistor would saturate and its tail's Vce
rise by a VBE), the false input's on the cell's own low output. So its levels come from the
same tail on VB, the same low-rail load and followers as the buffer's, and track them over corner
and temperature by construction. What differs is the load: each input a tie holds high draws an
on-transistor's base current from the high rail, tie.fanout of them where the buffer's FO1 bench
feeds one, so the high side is sized for it. cml_tie_x1's high-rail load carries no tail current:
it is a quarter of the buffer's RL (the kit's shortest rppd, at the width that gives that value),
so n receivers hold the high rail Ib (n RL/4 - RL) from the buffer's, within one Ib RL for n from
1 to 8. ecl_tie_x1's high rail has two copies of the buffer's output follower in parallel, each
with its own current source and wiring, each carrying half the receivers' base currents. (With
the buffer's own high side the ties missed levels.match at 125 C: slow, cml -10.7 mV, ecl
-5.6 mV; one ECL follower of twice the fingers and the current still missed it, -5.0 mV, by
its doubled current's drop in the emitter wiring before the pin.) cmos2cml_x1 takes a 1.2 V CMOS input (the
core side of sg13g2_io IOPadIn) through two 1.2 V inverters on VDD (A to AN, AN to AB: the
receiver, whose VIL and VIH are the first inverter's) to two 3.3 V nmos (sg13_hv_nmos) gated by
AN and AB, each pulling down its own resistor from VCC; those two nodes drive cml_buf_x1's circuit
unchanged (one tail on VB, always on), so its output levels and vce are the buffer's by
construction. Gating the second nmos by A itself read A high only above that device's threshold
(VIH 0.912 V at slow 125 C, schematic). A first circuit, two buffer halves whose tails an inverter
on VB switched on and off, was dropped before its layout: the off half's tail collector floats
to VCC - 2 VBE at leakage (Vce 2.2 to 2.9 V, schematic simulation, typ and slow, -40 to 125 C;
vce.max 1.6 V). Limits stated here before the first run of either cell.

| key | value | unit | what | why |
|---|---|---|---|---|
| levels.match | 5 | mV | each DC output level (high and low rail) of a tie cell, and of cmos2cml_x1, against the same rail state of its family's buffer (cml_buf_x1, ecl_buf_x1) measured at the same corner and temperature, at most | 2 % of the 250 mV design swing, the same share bias.max_spread allows a tail's current: a fifth of a VT at the receiver |
| tie.fanout | 8 | | inputs of x1 gates each tie output rail holds in its DC test (every one of them a base of the receiving pair, so the high rail carries eight on-transistors' base currents) | a ring places one tie per stage; the widest gate, cml_nor6_x1, holds five of its six inputs, with room for an enable's AND |
| cmos_in.vil | 0.3 | of VDD | a cmos2cml input at or below this reads low: Z_P - Z_N at or below minus the swing band's low edge (4.1) | full-swing 1.2 V CMOS from the pad's core side; 0.36 V of noise margin to ground |
| cmos_in.vih | 0.7 | of VDD | a cmos2cml input at or above this reads high: Z_P - Z_N at or above the swing band's low edge | 0.36 V of margin to VDD |
| conditions.input_slew_cmos | 60 | ps | input transition (10-90 %) of cmos2cml_x1's FO1 bench | sg13g2_IOPadIn's p2c rise_transition at its smallest table load (24 fF), typ 1.2 V 25 C: 63 ps |
| conditions.nldm_slews_cmos | 20, 60, 200 | ps | NLDM input transitions of a CMOS input | around the pad's 63 ps, and a core gate's slower edge |
| arc.delay_max_cmos_in | 200 | ps | cmos2cml_x1 FO1 delay, above zero and below | a bound that catches a measurement gone wrong (two 1.2 V inverters and an nmos pulling a resistor node: 71-124 ps in the schematic, typ, slow and fast, -40 to 125 C) |

## 5. Layout rules the project adds to the kit's

| key | value | unit | what | why |
|---|---|---|---|---|
| layout.cuts_current_path | 2 | | cuts of each via joining two conductors of a current path (collector, emitter, tail, load, rail), at least | one cut's resistance (Via1: about 4 ohm) is a tenth of a VT at 1 mA, and a lone cut is a single point of failure |
| layout.pin_cuts_per_nx | 2 | | cuts on a signal pin: 1 + this x Nx of the HBT it drives, at least | the base current of an Nx-finger device and its redundancy |

## 6. Sign-off verdicts

| key | value | unit | what | why |
|---|---|---|---|---|
| drc.max_items | 0 | | kit run_drc.py (maximal deck, `--no_density` on cells, arrays and structures) items, at most | no rule is waived |
| drc.emitters_per_run | 3900 | | npn13G2 emitter fingers in one kit DRC run (an abutment array, the library sheet), at most | the maximal deck's npn13G2.bR recommends at most 4000 emitters per chip and each run is judged as one chip; 100 below it |
| lvs.tolerance | 1e-06 | | relative difference, at most, between a layout and a schematic device parameter the kit's LVS counts as equal: each of npn13G2's we, le, Nx, m and of rppd's and rsil's w, l, ps, b, m | the deck (libs.tech/klayout/tech/lvs) gives these device classes no compare delegate: CustomBJT4 (rule_decks/custom_bjt_extractor.lvs, npn13G2) and DeviceCustomRes (rule_decks/custom_devices.lvs, rppd and rsil) set no equal_parameters, and no deck file calls tolerance(); only the inductor class (w, s, d: 5 %) and the diode class (A, P: 1 %) in custom_devices.lvs set one. So KLayout's default compare applies to every primary parameter: equal within a relative 1e-6 (default_relative_tolerance, KLayout's dbDeviceClass.cc). One 0.005 um step on le, we, w or l, or Nx + 1, is far past it (NoMatch); the exact value matches |
| lef.pin_tolerance | 0 | um | each edge of a LEF pin rectangle off its GDS pin shape's edge, either way, at most | LEF is written from the shapes |
| views.compare_rel | 0.001 | | committed view against regenerated: numbers agree to this relative ... | one ulp of another libm flips a last digit |
| views.compare_abs | 0.001 | | ... or this absolute difference, whichever is larger | the finest rounding step of the records |

### 6.1 Liberty header

| key | value | unit | what | why |
|---|---|---|---|---|
| liberty.input_threshold_pct | 50 | % | input_threshold_pct_rise and _fall | delays are differential crossings |
| liberty.output_threshold_pct | 50 | % | output_threshold_pct_rise and _fall | as above |
| liberty.slew_lower_pct | 10 | % | slew_lower_threshold_pct_rise and _fall | transitions 10-90 % |
| liberty.slew_upper_pct | 90 | % | slew_upper_threshold_pct_rise and _fall | |
| liberty.default_max_transition | 200 | ps | default_max_transition | the converter's CMOS output at the largest NLDM load |
| liberty.leakage | max | | cell_leakage_power = VCC x the static supply current (plus VDD x its current), the largest over the DC input states | a power budget is signed off on the worst state; the states of a CML cell differ by under 0.1 % |

### 6.2 Independent Liberty bench

tests/indep writes its own decks and measures on its own (sharing with idring only the extracted
netlists, the model lines, the levels record and the ngspice runner): every logic cell and
cml_bias, at typ 27 C and slow 125 C, against views/lib, at grid point [0][2] (5 ps input
transition, 40 fF per rail; the converter 120 fF): a gate's LAST input, in the first context in
which it controls the output; the latch's D and CK (opening edges), the divider's CK. A Liberty
entry passes within the larger of its relative and absolute term. Measured against the files
regenerated by `idring table` from this tree (the run of `pytest tests/test_indep_liberty.py`
on 8 cores, 2026-12-18 00:45 UTC, on the tree of b3a5dd4 before its commit); an entry the file
lacks fails (CannotJudge).

| key | value | unit | what | why |
|---|---|---|---|---|
| indep.delay_rel | 0.05 | | cell_rise / cell_fall (gates, latch D->Q and CK->Q, divider CK->Q), relative, within | largest disagreement 4.57 % (cml_and3_x1 typ 27 C C->Z rising: Liberty 19.21 ps, bench 20.13 ps); next 3.9 % (cml_oai21_x1). A swap of cell_rise and cell_fall is caught wherever the measured two differ by more than this plus that arc's disagreement: cml_nand4_x1 D->Z (Liberty 5.4 % apart, measured 7.9 %) is caught (tests/test_faults_liberty.py); arcs whose rise and fall differ by less are not told apart |
| indep.delay_abs | 0.1 | ps | ... or this absolute difference | under the relative term at every delay compared (the smallest, cml_buf_x4, 3.3 ps) |
| indep.transition_rel | 0.07 | | rise_transition / fall_transition of each output rail's own edge (Z_P, Z_N, Q_P, Q_N), relative | largest relative disagreement 5.8 % (cml_aoi22_x1 slow 125 C Z_N rise: Liberty 35.63 ps, bench 37.84 ps). A rail's own rise and fall differ by 2-64 % at this point: an exchanged pair is caught where they differ by more than this plus the arc's disagreement (cml_nand4_x1 Z_N, 15 %: caught; cml_buf_x1, 5 %, and the latch's D->Q, 2-3 %: not) |
| indep.transition_abs | 1.5 | ps | ... or this absolute difference | largest absolute disagreement 1.14 ps, on the fastest edges (cml_buf_x4 Z_N fall, bench 6.1 ps at typ 27 C and 7.1 ps at slow 125 C, Liberty 7.3 and 8.3 ps); a doubled 5.6 ps edge is 5.6 ps off |
| indep.cmos_delay_rel | 0.02 | | the converter's CMOS output Z: cell_rise / cell_fall (input crossing to Z at VDD/2), relative | largest disagreement 0.34 % (cml2cmos_x1 slow 125 C cell_fall: Liberty 689.7 ps, bench 687.4 ps); rise and fall differ by 21-39 %, a factor of 2 or an exchange is far past it |
| indep.cmos_delay_abs | 1 | ps | ... or this absolute difference | under the relative term (delays 650-1130 ps) |
| indep.cmos_transition_rel | 0.02 | | the converter's CMOS output Z: rise_transition / fall_transition (10-90 % between settled levels), relative | largest disagreement 0.14 % (typ 27 C fall); before the generator spaced its edges 3 ns apart the slow 125 C fall was 8.8 % off (273.9 ps against 300.2 ps) |
| indep.cmos_transition_abs | 1 | ps | ... or this absolute difference | under the relative term (transitions 237-373 ps) |
| indep.capacitance_rel | 0.03 | | input pin capacitance of the timed pair's two rails: large-signal (charge over one full edge, the DC base current before and after taken out, over the library swing), the larger of the rising and falling edge, relative | largest disagreement 1.4 % (cml_aoi22_x1 slow 125 C B2_P); the converter 2.32 fF against 2.33 fF at typ 27 C since the generator takes the charge over the CML input's own 150 ps (over its 3 ns spacing, read at the 10 ps step, it wrote 2.45 fF, 5.9 % off). A halved pin is 50 % off. The rising and falling edges move the same charge (within 1.5 %; 5 % on ecl_buf_x1): a min written for the max is not told apart |
| indep.capacitance_abs | 0.05 | fF | ... or this absolute difference | under the relative term at every pin compared (the smallest 2.3 fF) |
| indep.cell_leakage_power_rel | 0.01 | | cell_leakage_power: VCC (+ VDD) x the largest settled supply current over the states the run visits (divider: the median over its clocked run); cml_bias: its own VCC current with one cml_buf_x1 tail on VB | largest disagreement 0.40 % (cml_buf_x1 slow 125 C); the states of a cell differ by under 0.1 %, so a min written for the max is not told apart |
| indep.cell_leakage_power_abs | 0 | mW | ... or this absolute difference | the relative term alone |
| indep.area_rel | 0.001 | | area against width x height of the GDS prBoundary (189/4), relative | the Liberty writes 4 significant digits (at most 0.05 % off); largest disagreement 0.03 % |
| indep.area_abs | 0 | um2 | ... or this absolute difference | the relative term alone |
| indep.constraint_rel | 0 | | latch setup_falling / hold_falling of D_P related CK_P, relative | the values lie within 1 ps of zero: the absolute term alone |
| indep.constraint_abs | 1.0 | ps | ... absolute, against the bench's own sweep (D offsets -3..+3 ps in 0.25 ps steps around the closing CK mid-point, the library's input transition, Q loaded by a copy of the latch on the same clock): setup = -d*, hold = d* | the Liberty's boundary is found at 1 ps steps (+-0.5 ps), the bench's at 0.25 ps (+-0.125 ps); largest disagreement 0.875 ps (slow 125 C, D rising). The boundary moves with Q's load (slow 125 C D rising: +1.0 ps at 3 fF per rail, -0.9 ps at 10 fF, below -3 ps at 40 fF), so a factor of 2 on these sub-ps values is not told apart |
| indep.published_delay_rel | 0.05 | | a published FO1 delay (reports/sim.md, the datasheets' FO1 arcs, reports/table.md) against the independent FO1 bench (tests/indep/fo1.py), relative, within, plus half the step the figure is printed to | measured 2026-12-18 00:45 UTC on 8 cores (tests/indep/fo1.py on the tree of b3a5dd4 before its commit, typ 27 C, slow 125 C, every logic cell): largest disagreement 2.1 % (cml2cmos_x1 typ 27 C), the divider 0.65 % (its published bench clocks it with a square clock at the library slew before the sine); a factor of 2 is far past it |
| indep.published_transition_rel | 0.05 | | a published Z_P rise or fall (reports/sim.md, 10-90 % between settled levels) against the bench, relative, within, plus half the print step | largest disagreement of a gate 4.6 % (cml_aoi21_x1 B1->Z typ 27 C fall: the published bench measures the first edge pair after its context is set, the independent one the second pair; the first fall is 5 % slower, internal nodes still settling), of the latch 0.2 %, of the divider 1.8 % (slow 125 C rise; 11.7 to 16.6 % while its published figures came from the 10 GHz sine, where Q never settled); catches rise and fall exchanged wherever they differ by more than 10 % (the closest gate pair, cml_nor6_x1 F->Z, 17 %) |
| indep.published_swing_rel | 0.02 | | a published swing (least settled \|Z_P - Z_N\| over the input states) against the bench, relative, within, plus half the print step | largest disagreement of a gate or the latch 1.3 % (cml_nand4_x1 slow 125 C), of the divider 0.6 % (5.6 % while it published a peak-to-peak over the 10 GHz sine, overshoot in it) |
| indep.published_current_rel | 0.01 | | a published VCC current (reports/sim.md tail: mean over the states; datasheet: largest) against the bench, relative, within, plus half the print step | largest disagreement 0.34 %; a CML gate's states differ by under 0.1 %, so mean and largest are told apart only where the states differ by more than 2 % |
| indep.published_power_rel | 0.01 | | a published power (VCC x largest current, + VDD x its current on the converter) against the bench, relative, within, plus half the print step | as the current |
| indep.published_area_rel | 0 | | a datasheet's width, height and area and reports/table.md's area against the GDS prBoundary, relative: only the print rounding (half its last digit) is allowed | the same boundary; the Liberty area is judged by indep.area_rel/abs |

## 7. Test structures (idring place)

| key | value | unit | what | why |
|---|---|---|---|---|
| place.pair_spacing | 0.22 | um | edge gap of a pair's two Metal5 trunks, exactly, over the whole trunk | adjacent tracks (pitch 0.42, width 0.20) |
| place.length_tolerance | 1.0 | um | \|L(P) - L(N)\| of a pair, at most | a few femtoseconds of wire |
| trace.max_open | 0 | | nets of the CDL in more than one piece in the GDS, at most | |
| trace.max_merged | 0 | | GDS pieces joining two CDL nets, at most | |

## 8. Power integrity (the block and the die)

| key | value | unit | what | why |
|---|---|---|---|---|
| ir.vcc_max | 25 | mV | static IR drop on VCC from its pads or stripes to any cell, at most | a tenth of the 250 mV swing: a level offset between driver and receiver stays under 1 VT |
| ir.vee_max | 25 | mV | static IR drop (rise) on VEE, at most | as VCC |

## 9. Block constraints (SDC, for the OpenROAD block)

| key | value | unit | what | why |
|---|---|---|---|---|
| sdc.clock_port | CK_P | | the block's clock port (true rail) | the latches' and dividers' CK |
| sdc.clock_period | 100 | ps | create_clock -period | 10 GHz: divider CK->Q (19 ps at slow 125 C) plus a gate and a latch's setup, with room |
| sdc.clock_uncertainty | 5 | ps | set_clock_uncertainty | |
| sdc.input_delay | 0 | ps | set_input_delay, every input against the clock | inputs launched by the clock edge |
| sdc.output_delay | 0 | ps | set_output_delay, every output against the clock | |
| sdc.input_transition | 9.0 | ps | set_input_transition | the library's input slew (conditions.input_slew) |
| sdc.load | 10 | fF | set_load on every output | the NLDM middle load |
| sdc.max_transition | 45 | ps | set_max_transition | the largest NLDM input transition: no extrapolation |
| sdc.max_capacitance | 40 | fF | set_max_capacitance | the largest NLDM CML load |

## 10. CI

| key | value | unit | what | why |
|---|---|---|---|---|
| ci.limit_min | 60 | min | `.ci/run` on a clean clone, at most | the project's budget |
| ci.goal_min | 30 | min | `make test` on a clean clone, at most | the goal the project set itself (a row of the list while missed) |
| ci.cores | 2 | | cores the CI times are measured on | the budget's machine |

## 11. The mission's items

Every cell, command, structure, view and check the mission names (README), each with the record
that shows it was built: a path under build/ that the command or test building it leaves
(`build/...`, read from the build folder), or a committed view (read from the tree). `{cell}`
stands for every cell of `idring cells list`, `{logic_cell}` for every cell with logic inputs,
`{case}` for every structure in tests/cases/, `{lib}` for every Liberty corner and temperature
of the library (section 2). "written by" names the code or test that writes the record, or
`none:` and why nothing in this tree does. reports/unmet.md (`idring unmet`) has a row for each
item whose record is absent ("not built" when nothing writes it, "not measured" when its writer
did not run in this build) or garbled ("cannot judge"); the list is empty only when every item
is built and every figure met. The figures each item must then meet are the sections above
(the structures: 7; the block and die: 8 and 9).

| key | value | unit | what | why | written by |
|---|---|---|---|---|---|
| mission.cells_build | build/cells/{cell}.gds | | `idring cells build --all`: every cell of the library (CML/ECL gates, latch, divider, converter, bias cell, tap, fill) as GDS | the rings, chains, arrays, block and die are built from these cells | idring/cells/build.py (`idring cells build`; tests/conftest.py at every session's start) |
| mission.cell_cmos2cml | build/table/cmos2cml_x1.json | | a CMOS-to-CML input converter cell (0/1.2 V in, a CML pair out), built, signed off and characterised | each ring's enable comes from a pad, whose core side (sg13g2_io) is 0/1.2 V CMOS; before cmos2cml_x1 the library converted only from CML to CMOS | idring/charact/table.py run (`idring table`, make test's characterisation) |
| mission.cell_tie | build/table/cml_tie_x1.json | | a CML tie cell: a constant differential high and low, built, signed off and its DC levels measured | a ring through a gate holds the gate's other inputs at their non-controlling level, and a chain's unused AOI inputs need a constant; no cell of the library put one out before cml_tie_x1 (and ecl_tie_x1 at the ECL level, docs/spec.md 4.8) | idring/charact/table.py run (`idring table`, make test's characterisation: the tie's DC test, idring/charact/tiebench.py) |
| mission.sim | build/sim/{logic_cell}.json | | `idring sim CELL --corner typ,slow --temp -40,125`: each logic cell's extracted FO1 bench records | the swing, Vce and delay figures (section 4) are judged on them | idring/charact/sim.py save (`idring sim`, `idring table`, make test's characterisation) |
| mission.bias_sweep | build/checks/bias_sweep.json | | `idring bias sweep`: the bias cell's tail current and swing over temperature | the tail current against its hand value and the swing band over -40 to 125 C (section 4.4) | tests/test_extracted.py::test_bias_current_tracks_temperature (idring/charact/bias.py sweep, the command's function) |
| mission.table | build/table/{logic_cell}.json | | `idring table`: each logic cell characterised (FO1, NLDM, pin capacitances) at the CI corners and temperatures | the Liberty views and the figures of section 4 are written from it | idring/charact/table.py run (`idring table`, make test) |
| mission.signoff | build/signoff/results.json | | `idring signoff`: kit DRC and LVS of every cell, the tap sandwich and the abutment arrays | no cell enters a structure, block or die without the kit's verdicts (section 6) | idring/signoff/run.py (`idring signoff`, make test) |
| mission.place | build/place/checks/{case}.json | | `idring place CASE --signoff`: every structure in tests/cases/ placed, routed, proved, traced, kit DRC and LVS | the structures of section 7 | idring/place/signoff.py (`idring place --signoff`, make test) |
| mission.place_ro_and3 | build/place/checks/ro_and3.json | | `idring place tests/cases/ro_and3.yaml`: the and3 ring with its enable, placed and signed off | the mission's own example of a ring structure | none: no tests/cases/ro_and3.yaml in this tree |
| mission.charact_settled | build/checks/mission/charact_settled.json | | every NLDM edge measured from a settled context: an edge's delay and transitions the same whether its context was set 150 ps before it or held from the operating point | a Liberty entry is the cell's delay, not one bench's history | none: the table measures each edge 150 ps after its context is set, and in a series gate a stacked pair's common emitter node carries no current while a lower input steers the tail away, and drifts for nanoseconds: cml_and3_x1's E2 (QA1/QA2's emitters, QB1's collector) sits 35 mV apart 150 ps and 1.5 ns after A and B rise with C low (typ 27 C), and the C edge that turns the stack on starts from it. So C->Z cell_rise (typ 27 C, 5 ps, 40 fF) is 19.21 ps in the table, 19.70 ps with the context held 600 ps, 20.13 ps held from the operating point (tests/indep), and A->Z rise_transition (5 ps, 3 fF) 15.6 ps against 13.8 ps held 600 ps. Not the npn13G2's self-heating (selft=0 gives 19.04 and 19.54 ps; the thermal nodes differ by 0.1 K) nor a shared VB (one cml_bias per copy: the same). Either the benches hold each context until such nodes settle, or the gates keep a current in them (a design change) |
| mission.view_lef | views/lef/{cell}.lef | | LEF of every cell | the OpenROAD block places and routes the cells from their LEF | idring/views (`idring views`, committed; make test compares it with a regeneration) |
| mission.view_liberty | views/lib/{lib}.lib | | Liberty of every corner and temperature of the library | OpenSTA times the block from it | idring/views (`idring views`, committed; make test compares it with a regeneration) |
| mission.view_verilog | views/verilog/{logic_cell}.v | | Verilog model of every logic cell | the block's netlist and its simulation against the extracted cells | idring/views (`idring views`, committed; make test compares it with a regeneration) |
| mission.ro_per_gate | build/checks/mission/ro_per_gate.json | | one ring oscillator per gate and drive, enabled through its own AND input, then divide-by-two stages (cml_div2_x1) and a CML-to-CMOS converter (cml2cmos_x1) to a pad | each gate's delay measured on the die at every temperature: the ring's frequency, divided below the converter's rate (cmos.rate_min), read at a pad | none: no ring-per-gate generator in idring/ |
| mission.shift_chains | build/checks/mission/shift_chains.json | | latch shift chains (cml_latch_x1) with AOI logic between the stages | the latches' setup and hold and the AOI gates' delays at speed on the die | none: no shift-chain generator in idring/ |
| mission.delay_spread | build/checks/mission/delay_spread.json | | the delay-spread array: one gate repeated across the die | the spread of one gate's delay over position (mismatch, bias drop along VB) | none: no delay-spread array in idring/ |
| mission.cml_vs_ecl_rings | build/checks/mission/cml_vs_ecl_rings.json | | rings of CML gates beside rings of the same functions in ECL | the question the die answers: CML against ECL speed and power on SG13G2 | none: no CML-versus-ECL ring structure in idring/ |
| mission.block | build/checks/mission/block.json | | an OpenROAD block of the library's cells (placed and routed by OpenROAD from the LEF and the Verilog) | a digital flow on the library, the phase accumulator's form | none: no OpenROAD flow in idring/ |
| mission.block_drc_lvs | build/checks/mission/block_drc_lvs.json | | the block's GDS merged with the cells' GDS, kit DRC and LVS | a routed block is signed off as it will be made | none: no OpenROAD block to merge |
| mission.block_sta | build/checks/mission/block_sta.json | | OpenSTA on the routed block with the library's Liberty and the SDC of section 9 | the block meets its clock at every corner | none: no OpenROAD block to time |
| mission.ir_drop | build/checks/mission/ir_drop.json | | static IR drop on VCC and VEE of the block and the die (section 8) | a level offset between driver and receiver under 1 VT | none: no IR-drop analysis in idring/ |
| mission.die_build | build/checks/mission/die_build.json | | `idring die build die.yaml`: every structure above in one die | the shuttle die the mission is for | none: no `idring die build` command in this tree |
| mission.die_pads | build/checks/mission/die_pads.json | | the die's sg13g2_io pad ring (IO supply 3.3 V, core 1.2 V, the converters' outputs and the enables) | the die is bonded and measured through the kit's own pads | none: no `idring die build` command in this tree |
| mission.die_seal_ring | build/checks/mission/die_seal_ring.json | | the die's seal ring | the kit's rules for a die that is made | none: no `idring die build` command in this tree |
| mission.die_drc_lvs | build/checks/mission/die_drc_lvs.json | | kit DRC (with density) and LVS of the whole die | the die is submitted only signed off | none: no `idring die build` command in this tree |
