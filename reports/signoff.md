# Sign-off

Regenerate: `idring signoff --report` (kit run_drc.py full deck `--no_density`, kit run_lvs.py).
Wall time 211.5 s with 4 parallel kit runs.

| cell | size (um) | DRC items | LVS | template | kit XOR | DRC+LVS time (s) |
|---|---|---|---|---|---|---|
| cml_buf_x1 | 27.36 x 12.6 | 0 | Match | ok | ok | 10.7 |
| cml_buf_x2 | 36.96 x 12.6 | 0 | Match | ok | ok | 10.9 |
| cml_buf_x4 | 56.64 x 12.6 | 0 | Match | ok | ok | 10.4 |
| cml_and2_x1 | 81.12 x 12.6 | 0 | Match | ok | ok | 10.6 |
| cml_and2_x2 | 95.52 x 12.6 | 0 | Match | ok | ok | 10.7 |
| cml_and3_x1 | 138.72 x 12.6 | 0 | Match | ok | ok | 10.7 |
| cml_or3_x1 | 138.72 x 12.6 | 0 | Match | ok | ok | 10.8 |
| cml_aoi21_x1 | 144.48 x 12.6 | 0 | Match | ok | ok | 10.7 |
| cml_oai21_x1 | 144.48 x 12.6 | 0 | Match | ok | ok | 10.9 |
| cml_aoi22_x1 | 223.68 x 12.6 | 0 | Match | ok | ok | 11.4 |
| cml_nand4_x1 | 217.92 x 12.6 | 0 | Match | ok | ok | 11.9 |
| cml_nor6_x1 | 354.72 x 12.6 | 0 | Match | ok | ok | 12.9 |
| ecl_buf_x1 | 73.44 x 12.6 | 0 | Match | ok | ok | 13.1 |
| ecl_and2_x1 | 125.28 x 12.6 | 0 | Match | ok | ok | 13.3 |
| ecl_aoi21_x1 | 244.8 x 12.6 | 0 | Match | ok | ok | 14.0 |
| cml_latch_x1 | 86.88 x 12.6 | 0 | Match | ok | ok | 14.4 |
| cml_div2_x1 | 131.52 x 12.6 | 0 | Match | ok | ok | 15.0 |
| cml2cmos_x1 | 156.96 x 12.6 | 0 | Match | ok | ok | 17.2 |
| cml_bias | 62.88 x 12.6 | 0 | Match | ok | ok | 14.4 |
| cml_tap | 1.92 x 12.6 | 0 | Match | ok | ok | 12.9 |
| cml_fill | 0.48 x 12.6 | 0 | no devices (template check) | ok | ok | 10.2 |

| arrangement / fault copy | check | result | expected | time (s) |
|---|---|---|---|---|
| cml_fill_between_taps | drc | clean | clean: yes | 11.7 |
| abutment_array_0 | drc | clean | clean: yes | 100.6 |
| abutment_array_1 | drc | clean | clean: yes | 104.2 |
| abutment_array_2 | drc | clean | clean: yes | 76.9 |
| abutment_array_3 | drc | clean | clean: yes | 71.2 |
| abutment_array_4 | drc | clean | clean: yes | 63.4 |
| abutment_array_5 | drc | clean | clean: yes | 61.0 |
| abutment_array_6 | drc | clean | clean: yes | 34.6 |
| cml_buf_x1_m1_spacing | drc-fault | M1.b reported 1x | rejected: yes | 11.1 |
| cml_buf_x1_swapped_A_P_A_N | lvs-fault | PortMismatch(A_N~A_P), devices 7/7 | rejected: yes | 3.2 |
