# The library table

Regenerate: `idring table` (extracted cells; NLDM grid point: 15 ps input transition, 10 fF per output rail (40 fF for the converter's CMOS output; 60 ps at a CMOS input)). Power = VCC x I (+ VDD x I), static, I the largest over the DC input states (docs/spec.md section 6.1). Kit: sg13g2_stdcell typ 1.20 V 25 C, nearest cell, largest cell_rise/fall at its grid point nearest 15 ps / 10 fF; its leakage is static power too, its switching energy is not counted.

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
| cmos2cml_x1 | 647 | 4.12 | 251 | 139.89 | 133.01 | - | sg13g2_buf_1 | 7.3 | 52.7 | 0.11 |

## Ranges behind the NLDM grid

Grid: input transitions 5, 15, 45 ps, loads 3, 10, 40 fF per rail.

| corner | output transitions, FO1 10-90 %, CML/ECL cells (ps) | input pin capacitance per rail (fF) |
|---|---|---|
| fast | 3.9 to 43.9 | 2.11 to 29.73 |
| slow | 5.0 to 117.1 | 2.44 to 36.32 |
| typ | 4.8 to 76.6 | 2.27 to 33.07 |

## Tie cells

A constant pair: Z_P at the library's high level, Z_N at its low level (docs/spec.md 4.8). The kit holds a constant in two cells, one level each.

| cell | area (um2) | power (mW) | swing (mV) | sg13g2_tiehi area (um2) | sg13g2_tiehi leakage (nW) | sg13g2_tielo area (um2) | sg13g2_tielo leakage (nW) |
|---|---|---|---|---|---|---|---|
| cml_tie_x1 | 345 | 3.32 | 250 | 7.3 | 0.0581 | 7.3 | 0.0578 |
| ecl_tie_x1 | 1433 | 7.45 | 250 | 7.3 | 0.0581 | 7.3 | 0.0578 |

### Tie levels against the family buffer

The extracted tie holding 8 x1 inputs of its family's buffer on each rail (their true inputs on Z_P), DC, against the buffer's own levels at the same corner and temperature (driven and loaded by copies of itself: the levels every bench's sources use). Limit: each rail within 5 mV (levels.match). From the opposite start: the levels the operating point comes to with Z_P and Z_N first held at the opposite state.

| corner | T (C) | cell | buffer | Z_P (V) | buffer high (V) | high diff (mV) | Z_N (V) | buffer low (V) | low diff (mV) | from the opposite start (V) | within |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fast | -40 | cml_tie_x1 | cml_buf_x1 | 3.2993 | 3.2994 | -0.10 | 3.0912 | 3.0915 | -0.36 | 3.2993 / 3.0912 | yes |
| fast | -40 | ecl_tie_x1 | ecl_buf_x1 | 2.4249 | 2.4251 | -0.20 | 2.2164 | 2.2177 | -1.29 | 2.4249 / 2.2164 | yes |
| fast | 27 | cml_tie_x1 | cml_buf_x1 | 3.2989 | 3.2991 | -0.22 | 3.0484 | 3.0488 | -0.48 | 3.2989 / 3.0484 | yes |
| fast | 27 | ecl_tie_x1 | ecl_buf_x1 | 2.4759 | 2.4764 | -0.44 | 2.2252 | 2.2268 | -1.61 | 2.4759 / 2.2252 | yes |
| fast | 125 | cml_tie_x1 | cml_buf_x1 | 3.2982 | 3.2986 | -0.47 | 2.9865 | 2.9872 | -0.67 | 3.2982 / 2.9865 | yes |
| fast | 125 | ecl_tie_x1 | ecl_buf_x1 | 2.5555 | 2.5565 | -1.00 | 2.2443 | 2.2464 | -2.10 | 2.5555 / 2.2443 | yes |
| slow | -40 | cml_tie_x1 | cml_buf_x1 | 3.2990 | 3.2993 | -0.30 | 3.0890 | 3.0894 | -0.39 | 3.2990 / 3.0890 | yes |
| slow | -40 | ecl_tie_x1 | ecl_buf_x1 | 2.4130 | 2.4135 | -0.57 | 2.2029 | 2.2042 | -1.25 | 2.4130 / 2.2029 | yes |
| slow | 27 | cml_tie_x1 | cml_buf_x1 | 3.2981 | 3.2987 | -0.68 | 3.0492 | 3.0498 | -0.59 | 3.2981 / 3.0492 | yes |
| slow | 27 | ecl_tie_x1 | ecl_buf_x1 | 2.4613 | 2.4626 | -1.35 | 2.2130 | 2.2146 | -1.65 | 2.4613 / 2.2130 | yes |
| slow | 125 | cml_tie_x1 | cml_buf_x1 | 3.2962 | 3.2977 | -1.43 | 2.9926 | 2.9936 | -0.99 | 3.2962 / 2.9926 | yes |
| slow | 125 | ecl_tie_x1 | ecl_buf_x1 | 2.5365 | 2.5396 | -3.10 | 2.2351 | 2.2375 | -2.37 | 2.5365 / 2.2351 | yes |
| typ | -40 | cml_tie_x1 | cml_buf_x1 | 3.2992 | 3.2994 | -0.18 | 3.0897 | 3.0900 | -0.37 | 3.2992 / 3.0897 | yes |
| typ | -40 | ecl_tie_x1 | ecl_buf_x1 | 2.4196 | 2.4200 | -0.34 | 2.2099 | 2.2111 | -1.25 | 2.4196 / 2.2099 | yes |
| typ | 27 | cml_tie_x1 | cml_buf_x1 | 3.2986 | 3.2990 | -0.40 | 3.0483 | 3.0488 | -0.51 | 3.2986 / 3.0483 | yes |
| typ | 27 | ecl_tie_x1 | ecl_buf_x1 | 2.4696 | 2.4704 | -0.78 | 2.2194 | 2.2210 | -1.59 | 2.4696 / 2.2194 | yes |
| typ | 125 | cml_tie_x1 | cml_buf_x1 | 3.2974 | 3.2983 | -0.85 | 2.9889 | 2.9897 | -0.78 | 3.2974 / 2.9889 | yes |
| typ | 125 | ecl_tie_x1 | ecl_buf_x1 | 2.5475 | 2.5493 | -1.80 | 2.2401 | 2.2423 | -2.16 | 2.5475 / 2.2401 | yes |
