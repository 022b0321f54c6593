# Breakdown

Worst collector-emitter voltage of any npn13G2 per cell, over every DC input state and the transient of the bench, corners typ, slow, fast, temperatures -40, 27, 125, 150 C. Limit: 1.6 V (kit model vce_max). Regenerate: `idring report sim` or `idring check breakdown --hot --report`.

| cell | device | max Vce (V) | corner | T (C) | where |
|---|---|---|---|---|---|
| cml_buf_x1 | QT | 1.328 | fast | 150 | transient |
| cml_buf_x2 | QT | 1.329 | fast | 150 | transient |
| cml_buf_x4 | QT | 1.333 | fast | 150 | transient |
| cml_bias | Q3 | 1.212 | slow | 125 | transient of the cml_buf_x1 bench |
