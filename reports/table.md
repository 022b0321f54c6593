# The library table

Regenerate: `idring table` (extracted cells; NLDM grid point: 15 ps input transition, 10 fF per output rail (40 fF for the converter's CMOS output)). Power = VCC x I (+ VDD x I), static, I the largest over the DC input states (docs/spec.md section 6.1). Kit: sg13g2_stdcell typ 1.20 V 25 C, nearest cell, largest cell_rise/fall at its grid point nearest 15 ps / 10 fF; its leakage is static power too, its switching energy is not counted.

## typ 27 C

| cell | area (um2) | power (mW) | swing (mV) | delay (ps) | FO1 delay (ps) | max rate | kit cell | kit area (um2) | kit delay (ps) | kit leakage (nW) |
|---|---|---|---|---|---|---|---|---|---|---|
| cml_buf_x1 | 345 | 3.28 | 250 | 4.25 | 3.11 | - | sg13g2_buf_1 | 7.3 | 52.7 | 0.11 |
| cml_buf_x2 | 466 | 6.48 | 247 | 3.34 | 3.05 | - | sg13g2_buf_2 | 9.1 | 61.0 | 0.182 |
| cml_buf_x4 | 714 | 12.56 | 239 | 2.86 | 3.07 | - | sg13g2_buf_4 | 14.5 | 70.9 | 0.337 |
| cml_and2_x1 | 998 | 5.35 | 249 | 9.37 | 8.02 | - | sg13g2_and2_1 | 9.1 | 70.9 | 0.138 |
| cml_and2_x2 | 1179 | 10.46 | 245 | 8.62 | 7.96 | - | sg13g2_and2_2 | 10.9 | 86.4 | 0.21 |
| cml_and3_x1 | 1724 | 7.32 | 243 | 14.55 | 13.41 | - | sg13g2_and3_1 | 12.7 | 103.0 | 0.147 |
| cml_or3_x1 | 1724 | 7.32 | 243 | 15.38 | 13.76 | - | sg13g2_or3_1 | 12.7 | 133.0 | 0.122 |
| cml_aoi21_x1 | 1796 | 7.33 | 243 | 15.47 | 13.70 | - | sg13g2_a21oi_1 | 9.1 | 54.9 | 0.114 |
| cml_oai21_x1 | 1796 | 7.33 | 243 | 16.03 | 14.38 | - | sg13g2_o21ai_1 | 9.1 | 66.9 | 0.127 |
| cml_aoi22_x1 | 2794 | 12.44 | 237 | 27.01 | 25.84 | - | sg13g2_a22oi_1 | 10.8 | 61.4 | 0.139 |
| cml_nand4_x1 | 2722 | 12.41 | 240 | 20.66 | 19.34 | - | sg13g2_nand4_1 | 10.9 | 83.0 | 0.0916 |
| cml_nor6_x1 | 4445 | 19.08 | 246 | 29.76 | 28.69 | - | sg13g2_nor4_1 | 10.9 | 115.9 | 0.0998 |
| ecl_buf_x1 | 925 | 5.35 | 248 | 7.62 | 6.36 | - | sg13g2_buf_1 | 7.3 | 52.7 | 0.11 |
| ecl_and2_x1 | 1579 | 7.31 | 242 | 13.57 | 12.62 | - | sg13g2_and2_1 | 9.1 | 70.9 | 0.138 |
| ecl_aoi21_x1 | 3084 | 14.31 | 231 | 24.66 | 23.81 | - | sg13g2_a21oi_1 | 9.1 | 54.9 | 0.114 |
| cml_latch_x1 | 1095 | 5.34 | 248 | 12.20 | 11.10 | - | sg13g2_dlhq_1 | 30.8 | 176.5 | 0.369 |
| cml_div2_x1 | 1657 | 8.59 | 244 | 17.03 | 15.96 | 45 GHz toggle | sg13g2_dfrbp_1 | 52.6 | 242.1 | 0.567 |
| cml2cmos_x1 | 1978 | 6.88 | 1198 | 767.59 | 665.10 | 800 MHz | - | - | - | - |

## Ranges behind the NLDM grid

Grid: input transitions 5, 15, 45 ps, loads 3, 10, 40 fF per rail.

| corner | output transitions, FO1 10-90 %, CML/ECL cells (ps) | input pin capacitance per rail (fF) |
|---|---|---|
| fast | 3.9 to 30.0 | 2.11 to 29.73 |
| slow | 5.0 to 40.5 | 2.44 to 36.32 |
| typ | 4.8 to 35.0 | 2.27 to 33.07 |
