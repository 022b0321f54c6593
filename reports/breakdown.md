# Breakdown

Worst collector-emitter voltage of any npn13G2 per cell, over every DC input state and the transient of the bench, corners typ, slow, fast, temperatures -40, 27, 125, 150 C. Limit: 1.6 V (kit model vce_max). Regenerate: `idring report sim` or `idring check breakdown --hot --report`.

| cell | device | max Vce (V) | corner | T (C) | where |
|---|---|---|---|---|---|
| cml_buf_x1 | QT | 1.331 | fast | 150 | transient |
| cml_buf_x2 | QT | 1.331 | fast | 150 | transient |
| cml_buf_x4 | QT | 1.332 | fast | 150 | transient |
| cml_and2_x1 | QIBP | 1.414 | fast | 150 | transient |
| cml_and2_x2 | QIBP | 1.383 | fast | 150 | transient |
| cml_and3_x1 | QICP | 1.433 | fast | 150 | transient |
| cml_or3_x1 | QIBN | 1.425 | fast | 150 | transient |
| cml_aoi21_x1 | QB1T | 1.451 | fast | 150 | transient |
| cml_oai21_x1 | QA1T | 1.526 | fast | 125 | transient |
| cml_aoi22_x1 | QIXN | 1.424 | fast | 150 | transient |
| cml_nand4_x1 | QICP | 1.433 | fast | 150 | transient |
| cml_nor6_x1 | QIBN | 1.425 | fast | 150 | transient |
| ecl_buf_x1 | QT | 1.417 | fast | 150 | transient |
| ecl_and2_x1 | QA1 | 1.452 | slow | 125 | transient |
| ecl_aoi21_x1 | QA11 | 1.456 | slow | 125 | transient |
| cml_latch_x1 | QICKP | 1.414 | fast | 150 | transient |
| cml_div2_x1 | QICKN | 1.404 | fast | 150 | transient |
| cml2cmos_x1 | Q1 | 1.459 | fast | 150 | transient |
| cml_bias | QB | 1.347 | fast | 150 | transient of the cml_buf_x4 bench |
