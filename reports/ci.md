# Where the CI time goes

Regenerate: `.ci/run` (at its end), `idring profile --report`. Heavy runs: every ngspice, kpex and kit DRC/LVS process, one per core at a time (idring/runs.py); their time is CPU time.

`make test`: 57.9 min wall on 2 cores (116 core-min), exit 0.

| runs of | runs | core-min | share |
|---|---|---|---|
| characterisation: FO1 benches | 116 | 39.1 | 34 % |
| characterisation: NLDM grids | 109 | 42.1 | 36 % |
| characterisation: pin capacitances | 151 | 5.7 | 5 % |
| extraction (kpex) | 25 | 8.7 | 8 % |
| kit DRC: abutment arrays | 4 | 9.6 | 8 % |
| kit DRC: library sheet | 1 | 0.4 | 0 % |
| kit LVS: cells and fault copies | 27 | 2.7 | 2 % |
| the tests' own simulations | 77 | 3.7 | 3 % |
| set-up, Python (layouts, measurements, tests), idle cores | - | 3.8 | 3 % |
