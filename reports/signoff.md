# Sign-off

Regenerate: `idring signoff --report` (kit run_drc.py full deck `--no_density`, kit run_lvs.py).
Wall time 666.6 s for 29 kit runs, one per core at a time.
DRC of every cell: one flat run of the library sheet (every cell, 100 um apart; 20.8 s); the abutment arrays: one deep run each.

| cell | size (um) | DRC items | LVS | template | kit XOR | cuts (docs/spec.md 5) | LVS time (s) |
|---|---|---|---|---|---|---|---|
| cml_buf_x1 | 27.36 x 12.6 | 0 | Match | ok | ok | ok | 5.3 |
| cml_buf_x2 | 36.96 x 12.6 | 0 | Match | ok | ok | ok | 5.8 |
| cml_buf_x4 | 56.64 x 12.6 | 0 | Match | ok | ok | ok | 5.7 |
| cml_and2_x1 | 79.2 x 12.6 | 0 | Match | ok | ok | FAIL: 2 vias short | 5.6 |
| cml_and2_x2 | 93.6 x 12.6 | 0 | Match | ok | ok | ok | 6.1 |
| cml_and3_x1 | 136.8 x 12.6 | 0 | Match | ok | ok | FAIL: 4 vias short | 5.8 |
| cml_or3_x1 | 136.8 x 12.6 | 0 | Match | ok | ok | FAIL: 4 vias short | 6.1 |
| cml_aoi21_x1 | 142.56 x 12.6 | 0 | Match | ok | ok | FAIL: 8 vias short | 5.9 |
| cml_oai21_x1 | 142.56 x 12.6 | 0 | Match | ok | ok | FAIL: 6 vias short | 6.1 |
| cml_aoi22_x1 | 221.76 x 12.6 | 0 | Match | ok | ok | FAIL: 16 vias short | 5.6 |
| cml_nand4_x1 | 216.0 x 12.6 | 0 | Match | ok | ok | FAIL: 14 vias short | 6.3 |
| cml_nor6_x1 | 352.8 x 12.6 | 0 | Match | ok | ok | FAIL: 22 vias short | 6.3 |
| ecl_buf_x1 | 73.44 x 12.6 | 0 | Match | ok | ok | FAIL: 2 vias short | 5.4 |
| ecl_and2_x1 | 125.28 x 12.6 | 0 | Match | ok | ok | FAIL: 4 vias short | 5.7 |
| ecl_aoi21_x1 | 244.8 x 12.6 | 0 | Match | ok | ok | FAIL: 21 vias short | 4.8 |
| cml_latch_x1 | 86.88 x 12.6 | 0 | Match | ok | ok | FAIL: 2 vias short | 5.1 |
| cml_div2_x1 | 131.52 x 12.6 | 0 | Match | ok | ok | FAIL: 10 vias short | 6.3 |
| cml2cmos_x1 | 156.96 x 12.6 | 0 | Match | ok | ok | FAIL: 61 vias short | 5.0 |
| cml_bias | 62.88 x 12.6 | 0 | Match | ok | ok | FAIL: 6 vias short | 6.4 |
| cml_tap | 1.92 x 12.6 | 0 | Match | ok | ok | ok | 4.6 |
| cml_fill | 0.48 x 12.6 | 0 | no devices (template check) | ok | ok | ok | - |

| arrangement / fault copy | check | result | expected | time (s) |
|---|---|---|---|---|
| abutment_array_0 | drc | clean | clean: yes | 174.8 |
| abutment_array_1 | drc | clean | clean: yes | 112.9 |
| abutment_array_2 | drc | clean | clean: yes | 105.5 |
| abutment_array_3 | drc | clean | clean: yes | 126.4 |
| cml_fill_between_taps | drc | clean | clean: yes | 20.8 |
| cml_buf_x1_m1_spacing | drc-fault | M1.b reported 1x; M1.b:1 | rejected: yes | 20.8 |
| library_sheet | drc | clean | clean: yes | 20.8 |
| cml_buf_x1_swapped_A_P_A_N | lvs-fault | PortMismatch(A_N~A_P), devices 7/7; port A_N paired with A_P; port A_P paired with A_N | rejected: yes | 4.8 |
| cml_buf_x1_vb_via_removed_QT | lvs-fault | PortMismatch($5~VB), devices 7/7; port $5 paired with VB | rejected: yes | 5.6 |
| cml_buf_x1_head_cuts_removed_RE | lvs-fault | NoMatch, devices 7/7; status NoMatch | rejected: yes | 5.9 |
| cml_and2_x1_vb_via_removed_QT | lvs-fault | NoMatch, devices 17/17; status NoMatch; port $10 paired with VB; port VB paired with None | rejected: yes | 5.8 |
