# Sign-off

Regenerate: `idring signoff --report` (kit run_drc.py full deck `--no_density`, kit run_lvs.py).
Wall time 87.6 s for 29 kit runs, one per core at a time.
DRC of every cell: one flat run of the library sheet (every cell, 100 um apart; 12.3 s); the abutment arrays: one deep run each.

| cell | size (um) | DRC items | LVS | template | kit XOR | LVS time (s) |
|---|---|---|---|---|---|---|
| cml_buf_x1 | 27.36 x 12.6 | 0 | Match | ok | ok | 3.6 |
| cml_buf_x2 | 36.96 x 12.6 | 0 | Match | ok | ok | 3.5 |
| cml_buf_x4 | 56.64 x 12.6 | 0 | Match | ok | ok | 3.9 |
| cml_and2_x1 | 79.2 x 12.6 | 0 | Match | ok | ok | 3.0 |
| cml_and2_x2 | 93.6 x 12.6 | 0 | Match | ok | ok | 3.2 |
| cml_and3_x1 | 136.8 x 12.6 | 0 | Match | ok | ok | 3.1 |
| cml_or3_x1 | 136.8 x 12.6 | 0 | Match | ok | ok | 3.2 |
| cml_aoi21_x1 | 142.56 x 12.6 | 0 | Match | ok | ok | 3.2 |
| cml_oai21_x1 | 142.56 x 12.6 | 0 | Match | ok | ok | 2.9 |
| cml_aoi22_x1 | 221.76 x 12.6 | 0 | Match | ok | ok | 3.2 |
| cml_nand4_x1 | 216.0 x 12.6 | 0 | Match | ok | ok | 2.9 |
| cml_nor6_x1 | 352.8 x 12.6 | 0 | Match | ok | ok | 3.0 |
| ecl_buf_x1 | 73.44 x 12.6 | 0 | Match | ok | ok | 3.4 |
| ecl_and2_x1 | 125.28 x 12.6 | 0 | Match | ok | ok | 3.1 |
| ecl_aoi21_x1 | 244.8 x 12.6 | 0 | Match | ok | ok | 5.8 |
| cml_latch_x1 | 86.88 x 12.6 | 0 | Match | ok | ok | 3.0 |
| cml_div2_x1 | 131.52 x 12.6 | 0 | Match | ok | ok | 4.8 |
| cml2cmos_x1 | 156.96 x 12.6 | 0 | Match | ok | ok | 5.4 |
| cml_bias | 62.88 x 12.6 | 0 | Match | ok | ok | 3.1 |
| cml_tap | 1.92 x 12.6 | 0 | Match | ok | ok | 3.0 |
| cml_fill | 0.48 x 12.6 | 0 | no devices (template check) | ok | ok | - |

| arrangement / fault copy | check | result | expected | time (s) |
|---|---|---|---|---|
| abutment_array_0 | drc | clean | clean: yes | 85.1 |
| abutment_array_1 | drc | clean | clean: yes | 64.3 |
| abutment_array_2 | drc | clean | clean: yes | 59.0 |
| abutment_array_3 | drc | clean | clean: yes | 60.4 |
| cml_fill_between_taps | drc | clean | clean: yes | 12.3 |
| cml_buf_x1_m1_spacing | drc-fault | M1.b reported 1x | rejected: yes | 12.3 |
| library_sheet | drc | clean | clean: yes | 12.3 |
| cml_buf_x1_swapped_A_P_A_N | lvs-fault | PortMismatch(A_N~A_P), devices 7/7 | rejected: yes | 5.5 |
| cml_buf_x1_vb_via_removed_QT | lvs-fault | PortMismatch($5~VB), devices 7/7 | rejected: yes | 3.2 |
| cml_buf_x1_head_cuts_removed_RE | lvs-fault | NoMatch, devices 7/7 | rejected: yes | 2.8 |
| cml_and2_x1_vb_via_removed_QT | lvs-fault | NoMatch, devices 17/17 | rejected: yes | 3.1 |
