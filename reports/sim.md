# Extracted simulation

Regenerate: `idring report sim` (CI asserts typ and slow at -40 and 125 C; `make hot` fast and 150 C).
klayout-pex 2.5D CC netlists of every cell and of the bias cell; ngspice, kit corners typ = hbt_typ/res_typ, slow = hbt_wcs/res_wcs, fast = hbt_bcs/res_bcs. Each cell drives a copy of itself (FO1) from a CML source of the library swing (PTAT) and 9 ps slew; VB from the extracted cml_bias. Band = 6..12 VT (design.py).

| cell | corner | T (C) | swing (mV) | band (mV) | swing/VT | tail (uA) | arc | delay (ps) | rise (ps) | fall (ps) | max Vce (V) | function |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cml_buf_x1 | fast | -40 | 204.0 | 120-241 | 10.15 | 894 | A->Z | 2.44 | 11.28 | 5.52 | 1.236 | ok |
| cml_buf_x1 | fast | 27 | 250.8 | 155-310 | 9.70 | 1102 | A->Z | 2.51 | 11.48 | 5.49 | 1.260 | ok |
| cml_buf_x1 | fast | 125 | 314.6 | 206-412 | 9.17 | 1380 | A->Z | 2.67 | 11.83 | 5.60 | 1.311 | ok |
| cml_buf_x1 | fast | 150 | 329.7 | 219-438 | 9.04 | 1444 | A->Z | 2.73 | 11.96 | 5.68 | 1.328 | ok |
| cml_buf_x1 | slow | -40 | 209.9 | 120-241 | 10.45 | 777 | A->Z | 3.36 | 13.82 | 6.03 | 1.189 | ok |
| cml_buf_x1 | slow | 27 | 254.1 | 155-310 | 9.82 | 943 | A->Z | 3.46 | 14.19 | 5.89 | 1.211 | ok |
| cml_buf_x1 | slow | 125 | 312.0 | 206-412 | 9.09 | 1157 | A->Z | 3.67 | 14.95 | 6.09 | 1.264 | ok |
| cml_buf_x1 | slow | 150 | 325.2 | 219-438 | 8.92 | 1204 | A->Z | 3.76 | 15.24 | 6.35 | 1.282 | ok |
| cml_buf_x1 | typ | -40 | 207.3 | 120-241 | 10.32 | 832 | A->Z | 2.89 | 12.46 | 5.79 | 1.212 | ok |
| cml_buf_x1 | typ | 27 | 252.9 | 155-310 | 9.78 | 1017 | A->Z | 2.97 | 12.75 | 5.70 | 1.236 | ok |
| cml_buf_x1 | typ | 125 | 314.2 | 206-412 | 9.16 | 1262 | A->Z | 3.15 | 13.28 | 5.79 | 1.288 | ok |
| cml_buf_x1 | typ | 150 | 328.5 | 219-438 | 9.01 | 1317 | A->Z | 3.23 | 13.48 | 5.93 | 1.305 | ok |
| cml_buf_x2 | fast | -40 | 204.4 | 120-241 | 10.17 | 1792 | A->Z | 2.37 | 11.05 | 5.91 | 1.236 | ok |
| cml_buf_x2 | fast | 27 | 251.2 | 155-310 | 9.71 | 2208 | A->Z | 2.45 | 11.23 | 5.87 | 1.260 | ok |
| cml_buf_x2 | fast | 125 | 314.8 | 206-412 | 9.17 | 2762 | A->Z | 2.60 | 11.52 | 5.94 | 1.312 | ok |
| cml_buf_x2 | fast | 150 | 329.7 | 219-438 | 9.04 | 2889 | A->Z | 2.66 | 11.61 | 6.04 | 1.329 | ok |
| cml_buf_x2 | slow | -40 | 210.0 | 120-241 | 10.45 | 1556 | A->Z | 3.28 | 13.47 | 6.53 | 1.190 | ok |
| cml_buf_x2 | slow | 27 | 253.9 | 155-310 | 9.82 | 1886 | A->Z | 3.37 | 13.84 | 6.32 | 1.215 | ok |
| cml_buf_x2 | slow | 125 | 310.6 | 206-412 | 9.05 | 2304 | A->Z | 3.59 | 14.55 | 6.58 | 1.271 | ok |
| cml_buf_x2 | slow | 150 | 323.2 | 219-438 | 8.86 | 2394 | A->Z | 3.68 | 14.82 | 7.06 | 1.290 | ok |
| cml_buf_x2 | typ | -40 | 207.6 | 120-241 | 10.33 | 1666 | A->Z | 2.81 | 12.18 | 6.17 | 1.213 | ok |
| cml_buf_x2 | typ | 27 | 253.1 | 155-310 | 9.78 | 2036 | A->Z | 2.89 | 12.44 | 6.06 | 1.237 | ok |
| cml_buf_x2 | typ | 125 | 313.7 | 206-412 | 9.14 | 2519 | A->Z | 3.08 | 12.93 | 6.18 | 1.292 | ok |
| cml_buf_x2 | typ | 150 | 327.7 | 219-438 | 8.99 | 2628 | A->Z | 3.16 | 13.10 | 6.39 | 1.310 | ok |
| cml_buf_x4 | fast | -40 | 204.9 | 120-241 | 10.20 | 3587 | A->Z | 2.33 | 10.90 | 6.24 | 1.236 | ok |
| cml_buf_x4 | fast | 27 | 251.6 | 155-310 | 9.73 | 4417 | A->Z | 2.41 | 11.05 | 6.19 | 1.261 | ok |
| cml_buf_x4 | fast | 125 | 314.6 | 206-412 | 9.17 | 5514 | A->Z | 2.57 | 11.29 | 6.30 | 1.315 | ok |
| cml_buf_x4 | fast | 150 | 329.3 | 219-438 | 9.03 | 5763 | A->Z | 2.63 | 11.37 | 6.43 | 1.333 | ok |
| cml_buf_x4 | slow | -40 | 210.1 | 120-241 | 10.46 | 3109 | A->Z | 3.23 | 13.26 | 10.31 | 1.194 | ok |
| cml_buf_x4 | slow | 27 | 253.3 | 155-310 | 9.79 | 3758 | A->Z | 3.32 | 13.61 | 10.45 | 1.221 | ok |
| cml_buf_x4 | slow | 125 | 307.4 | 206-412 | 8.96 | 4553 | A->Z | 3.54 | 14.30 | 10.67 | 1.283 | ok |
| cml_buf_x4 | slow | 150 | 318.8 | 219-438 | 8.74 | 4716 | A->Z | 3.63 | 14.56 | 10.79 | 1.304 | ok |
| cml_buf_x4 | typ | -40 | 207.9 | 120-241 | 10.35 | 3334 | A->Z | 2.77 | 11.99 | 6.79 | 1.213 | ok |
| cml_buf_x4 | typ | 27 | 253.1 | 155-310 | 9.79 | 4068 | A->Z | 2.85 | 12.24 | 6.62 | 1.241 | ok |
| cml_buf_x4 | typ | 125 | 312.4 | 206-412 | 9.11 | 5011 | A->Z | 3.04 | 12.69 | 6.92 | 1.300 | ok |
| cml_buf_x4 | typ | 150 | 325.8 | 219-438 | 8.93 | 5217 | A->Z | 3.11 | 12.85 | 7.55 | 1.319 | ok |

## Ring oscillator

5 x cml_buf_x1, extracted, typ 27 C: oscillates at 35.24 GHz (amplitude 260 mV single-ended). 1/(2*5*td) with the bench delay td = 2.97 ps gives 33.67 GHz: error +4.7 % (margin stated before the run: +-20 %).
