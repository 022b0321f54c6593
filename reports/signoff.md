# Sign-off

Regenerate: `idring signoff --report` (kit run_drc.py full deck `--no_density`, kit run_lvs.py).
Wall time 37.3 s with 2 parallel kit runs.

| cell | size (um) | DRC items | LVS | template | kit XOR | DRC+LVS time (s) |
|---|---|---|---|---|---|---|
| cml_buf_x1 | 27.36 x 12.6 | 0 | Match | ok | ok | 10.1 |
| cml_buf_x2 | 36.96 x 12.6 | 0 | Match | ok | ok | 10.1 |
| cml_buf_x4 | 56.64 x 12.6 | 0 | Match | ok | ok | 9.8 |
| cml_tap | 1.92 x 12.6 | 0 | Match | ok | ok | 9.3 |
| cml_fill | 0.48 x 12.6 | 0 | no devices (template check) | ok | ok | 6.8 |

| arrangement / fault copy | check | result | expected | time (s) |
|---|---|---|---|---|
| cml_fill_between_taps | drc | clean | clean: yes | 7.1 |
| abutment_array | drc | clean | clean: yes | 10.7 |
| cml_buf_x1_m1_spacing | drc-fault | M1.b reported 1x | rejected: yes | 7.3 |
| cml_buf_x1_swapped_A_P_A_N | lvs-fault | PortMismatch(A_N~A_P), devices 7/7 | rejected: yes | 2.3 |
