# Sign-off

Regenerate: `idring signoff --report` (kit run_drc.py full deck `--no_density`, kit run_lvs.py).
The library only: the damaged copies each check must reject are made and run by the tests (docs/faults.md lists each, the file that plants it and the check that rejects it).
Wall time 173.8 s for 29 kit runs, one per core at a time.
DRC of every cell: one flat run of the library sheet (every cell, 100 um apart; 17.8 s); the abutment arrays: one deep run each.

| cell | size (um) | DRC items | LVS | template | kit XOR | cuts (docs/spec.md 5) | LVS time (s) |
|---|---|---|---|---|---|---|---|
| cml_buf_x1 | 27.36 x 12.6 | 0 | Match | ok | ok | ok | 3.6 |
| cml_buf_x2 | 36.96 x 12.6 | 0 | Match | ok | ok | ok | 3.8 |
| cml_buf_x4 | 56.64 x 12.6 | 0 | Match | ok | ok | ok | 4.0 |
| cml_and2_x1 | 79.2 x 12.6 | 0 | Match | ok | ok | FAIL: 2 vias short | 4.9 |
| cml_and2_x2 | 93.6 x 12.6 | 0 | Match | ok | ok | ok | 3.7 |
| cml_and3_x1 | 136.8 x 12.6 | 0 | Match | ok | ok | FAIL: 4 vias short | 4.1 |
| cml_or3_x1 | 136.8 x 12.6 | 0 | Match | ok | ok | FAIL: 4 vias short | 3.8 |
| cml_aoi21_x1 | 142.56 x 12.6 | 0 | Match | ok | ok | FAIL: 8 vias short | 3.9 |
| cml_oai21_x1 | 142.56 x 12.6 | 0 | Match | ok | ok | FAIL: 6 vias short | 4.2 |
| cml_aoi22_x1 | 221.76 x 12.6 | 0 | Match | ok | ok | FAIL: 16 vias short | 4.1 |
| cml_nand4_x1 | 216.0 x 12.6 | 0 | Match | ok | ok | FAIL: 14 vias short | 4.0 |
| cml_nor6_x1 | 352.8 x 12.6 | 0 | Match | ok | ok | FAIL: 22 vias short | 4.1 |
| ecl_buf_x1 | 73.44 x 12.6 | 0 | Match | ok | ok | FAIL: 2 vias short | 3.9 |
| ecl_and2_x1 | 125.28 x 12.6 | 0 | Match | ok | ok | FAIL: 4 vias short | 5.4 |
| ecl_aoi21_x1 | 244.8 x 12.6 | 0 | Match | ok | ok | FAIL: 21 vias short | 3.8 |
| cml_latch_x1 | 86.88 x 12.6 | 0 | Match | ok | ok | FAIL: 2 vias short | 3.6 |
| cml_div2_x1 | 131.52 x 12.6 | 0 | Match | ok | ok | FAIL: 10 vias short | 3.8 |
| cml2cmos_x1 | 156.96 x 12.6 | 0 | Match | ok | ok | FAIL: 114 vias short | 3.6 |
| cmos2cml_x1 | 51.36 x 12.6 | 0 | Match | ok | ok | ok | 3.8 |
| cml_tie_x1 | 27.36 x 12.6 | 0 | Match | ok | ok | ok | 3.8 |
| ecl_tie_x1 | 113.76 x 12.6 | 0 | Match | ok | ok | FAIL: 4 vias short | 3.6 |
| cml_bias | 62.88 x 12.6 | 0 | Match | ok | ok | FAIL: 6 vias short | 3.7 |
| cml_tap | 1.92 x 12.6 | 0 | Match | ok | ok | ok | 3.4 |
| cml_fill | 0.48 x 12.6 | 0 | no devices (template check) | ok | ok | ok | - |

| arrangement | check | result | clean | time (s) |
|---|---|---|---|---|
| abutment_array_0 | drc | clean | yes | 163.0 |
| abutment_array_1 | drc | clean | yes | 168.5 |
| abutment_array_2 | drc | clean | yes | 89.2 |
| abutment_array_3 | drc | clean | yes | 68.9 |
| abutment_array_4 | drc | clean | yes | 76.4 |
| cml_fill_between_taps | drc | clean | yes | 17.8 |
| library_sheet | drc | clean | yes | 17.8 |
