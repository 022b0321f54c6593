# Sign-off

Regenerate: `idring signoff --report` (kit run_drc.py full deck `--no_density`, kit run_lvs.py).
Wall time 362.3 s with 4 parallel kit runs.

| cell | size (um) | DRC items | LVS | template | kit XOR | DRC+LVS time (s) |
|---|---|---|---|---|---|---|
| cml_buf_x1 | 27.36 x 12.6 | 0 | Match | ok | ok | 20.4 |
| cml_buf_x2 | 36.96 x 12.6 | 0 | Match | ok | ok | 19.6 |
| cml_buf_x4 | 56.64 x 12.6 | 0 | Match | ok | ok | 19.8 |
| cml_and2_x1 | 81.12 x 12.6 | 0 | Match | ok | ok | 20.5 |
| cml_and2_x2 | 95.52 x 12.6 | 0 | Match | ok | ok | 21.5 |
| cml_and3_x1 | 138.72 x 12.6 | 0 | Match | ok | ok | 22.0 |
| cml_or3_x1 | 138.72 x 12.6 | 0 | Match | ok | ok | 23.0 |
| cml_aoi21_x1 | 144.48 x 12.6 | 0 | Match | ok | ok | 22.8 |
| cml_oai21_x1 | 144.48 x 12.6 | 0 | Match | ok | ok | 24.4 |
| cml_aoi22_x1 | 223.68 x 12.6 | 0 | Match | ok | ok | 25.1 |
| cml_nand4_x1 | 217.92 x 12.6 | 0 | Match | ok | ok | 26.3 |
| cml_nor6_x1 | 354.72 x 12.6 | 0 | Match | ok | ok | 25.4 |
| ecl_buf_x1 | 73.44 x 12.6 | 0 | Match | ok | ok | 24.2 |
| ecl_and2_x1 | 125.28 x 12.6 | 0 | Match | ok | ok | 25.5 |
| ecl_aoi21_x1 | 244.8 x 12.6 | 0 | Match | ok | ok | 28.9 |
| cml_latch_x1 | 86.88 x 12.6 | 0 | Match | ok | ok | 29.1 |
| cml_div2_x1 | 131.52 x 12.6 | 0 | Match | ok | ok | 30.7 |
| cml2cmos_x1 | 156.96 x 12.6 | 0 | Match | ok | ok | 37.7 |
| cml_bias | 62.88 x 12.6 | 0 | Match | ok | ok | 30.5 |
| cml_tap | 1.92 x 12.6 | 0 | Match | ok | ok | 26.8 |
| cml_fill | 0.48 x 12.6 | 0 | no devices (template check) | ok | ok | 20.8 |

| arrangement / fault copy | check | result | expected | time (s) |
|---|---|---|---|---|
| cml_fill_between_taps | drc | clean | clean: yes | 22.0 |
| abutment_array_0 | drc | clean | clean: yes | 168.8 |
| abutment_array_1 | drc | clean | clean: yes | 178.9 |
| abutment_array_2 | drc | clean | clean: yes | 112.4 |
| abutment_array_3 | drc | clean | clean: yes | 102.8 |
| abutment_array_4 | drc | clean | clean: yes | 107.4 |
| abutment_array_5 | drc | clean | clean: yes | 102.6 |
| abutment_array_6 | drc | clean | clean: yes | 57.5 |
| cml_buf_x1_m1_spacing | drc-fault | M1.b reported 1x | rejected: yes | 21.7 |
| cml_buf_x1_swapped_A_P_A_N | lvs-fault | PortMismatch(A_N~A_P), devices 7/7 | rejected: yes | 4.7 |
