# The library table

Regenerate: `idring table` (extracted cells; NLDM grid point: 15 ps input transition, 10 fF per output rail (40 fF for the converter's CMOS output)). Power = VCC x I (static). Kit: sg13g2_stdcell typ 1.20 V 25 C, nearest cell, largest cell_rise/fall at its grid point nearest 15 ps / 10 fF; its leakage is static power too, its switching energy is not counted.

## typ 27 C

| cell | area (um2) | power (mW) | swing (mV) | delay (ps) | FO1 delay (ps) | max rate | kit cell | kit area (um2) | kit delay (ps) | kit leakage (nW) |
|---|---|---|---|---|---|---|---|---|---|---|
| cml_buf_x1 | 345 | 3.31 | 249 | 4.14 | 3.02 | - | sg13g2_buf_1 | 7.3 | 52.7 | 0.11 |
| cml_buf_x2 | 466 | 6.63 | 250 | 3.23 | 2.93 | - | sg13g2_buf_2 | 9.1 | 61.0 | 0.182 |
| cml_buf_x4 | 714 | 13.26 | 250 | 2.72 | 2.88 | - | sg13g2_buf_4 | 14.5 | 70.9 | 0.337 |
| cml_and2_x1 | 1022 | 5.41 | 249 | 9.68 | 8.52 | - | sg13g2_and2_1 | 9.1 | 70.9 | 0.138 |
| cml_and2_x2 | 1204 | 10.71 | 249 | 8.18 | 7.64 | - | sg13g2_and2_2 | 10.9 | 86.4 | 0.21 |
| cml_and3_x1 | 1748 | 7.44 | 243 | 15.13 | 14.09 | - | sg13g2_and3_1 | 12.7 | 103.0 | 0.147 |
| cml_or3_x1 | 1748 | 7.44 | 243 | 14.73 | 13.90 | - | sg13g2_or3_1 | 12.7 | 133.0 | 0.122 |
| cml_aoi21_x1 | 1820 | 7.45 | 244 | 17.60 | 15.86 | - | sg13g2_a21oi_1 | 9.1 | 54.9 | 0.114 |
| cml_oai21_x1 | 1820 | 7.45 | 244 | 16.72 | 15.44 | - | sg13g2_o21ai_1 | 9.1 | 66.9 | 0.127 |
| cml_aoi22_x1 | 2818 | 12.85 | 243 | 30.19 | 29.23 | - | sg13g2_a22oi_1 | 10.8 | 61.4 | 0.139 |
| cml_nand4_x1 | 2746 | 12.85 | 249 | 22.67 | 21.73 | - | sg13g2_nand4_1 | 10.9 | 83.0 | 0.0916 |
| cml_nor6_x1 | 4469 | 20.27 | 248 | 31.39 | 29.47 | - | sg13g2_nor4_1 | 10.9 | 115.9 | 0.0998 |
| ecl_buf_x1 | 925 | 5.42 | 248 | 7.62 | 6.41 | - | sg13g2_buf_1 | 7.3 | 52.7 | 0.11 |
| ecl_and2_x1 | 1579 | 7.45 | 243 | 13.26 | 12.63 | - | sg13g2_and2_1 | 9.1 | 70.9 | 0.138 |
| ecl_aoi21_x1 | 3084 | 14.88 | 243 | 24.50 | 24.04 | - | sg13g2_a21oi_1 | 9.1 | 54.9 | 0.114 |
| cml_latch_x1 | 1095 | 5.41 | 249 | 12.74 | 11.78 | - | sg13g2_dlhq_1 | 30.8 | 176.5 | 0.369 |
| cml_div2_x1 | 1657 | 8.73 | 262 | 19.04 | 16.78 | 47.5 GHz toggle | sg13g2_dfrbp_1 | 52.6 | 242.1 | 0.567 |
| cml2cmos_x1 | 1978 | 6.03 | 1200 | 755.18 | 651.20 | 800 MHz | - | - | - | - |

## Ranges behind the NLDM grid

Grid: input transitions 5, 15, 45 ps, loads 3, 10, 40 fF per rail.

| corner | output transitions, FO1 10-90 %, CML/ECL cells (ps) | input pin capacitance per rail (fF) |
|---|---|---|
| fast | 4.9 to 33.8 | 2.05 to 16.73 |
| slow | 5.2 to 47.8 | 2.40 to 21.44 |
| typ | 5.1 to 39.5 | 2.22 to 19.07 |
