# Breakdown

Worst collector-emitter voltage of any npn13G2 per cell, over every DC input state and the transient of the bench, corners typ, slow, fast, temperatures -40, 27, 125, 150 C. Limit: 1.6 V (kit model vce_max). Regenerate: `idring report sim` or `idring check breakdown --hot --report`.

| cell | device | max Vce (V) | corner | T (C) | where |
|---|---|---|---|---|---|
| cml_buf_x1 | QT | 1.310 | fast | 150 | transient |
| cml_buf_x2 | QT | 1.294 | fast | 150 | transient |
| cml_buf_x4 | QT | 1.261 | fast | 150 | transient |
| cml_and2_x1 | QIBP | 1.403 | fast | 150 | transient |
| cml_and2_x2 | QIBP | 1.366 | fast | 150 | transient |
| cml_and3_x1 | QICP | 1.413 | fast | 150 | transient |
| cml_or3_x1 | QICN | 1.411 | fast | 150 | transient |
| cml_aoi21_x1 | QIA1N | 1.419 | fast | 150 | transient |
| cml_oai21_x1 | QA1T | 1.439 | fast | 125 | transient |
| cml_aoi22_x1 | QXT | 1.461 | fast | 150 | transient |
| cml_nand4_x1 | QIBP | 1.411 | fast | 150 | transient |
| cml_nor6_x1 | QIBN | 1.415 | fast | 150 | transient |
| ecl_buf_x1 | QIP | 1.402 | fast | 150 | transient |
| ecl_and2_x1 | QIBP | 1.407 | fast | 150 | transient |
| ecl_aoi21_x1 | QIA2P | 1.401 | fast | 150 | transient |
| cml_latch_x1 | QICKP | 1.403 | fast | 150 | transient |
| cml_div2_x1 | QICKP | 1.401 | fast | 150 | transient |
| cml2cmos_x1 | QIAP | 1.399 | fast | 150 | transient |
| cmos2cml_x1 | QT | 1.385 | fast | 150 | transient |
| cml_bias | QB | 1.323 | fast | 150 | transient of the cml_div2_x1 bench |
