# Where the CI time goes

Regenerate: `.ci/run` (at its end), `idring profile --report`. Heavy runs: every ngspice, kpex and kit DRC/LVS process, one per core at a time (idring/runs.py); their time is CPU time.

`make test`: 26.2 min wall on 2 cores (52 core-min), exit 0.

| runs of | runs | core-min | share |
|---|---|---|---|
| characterisation: FO1 benches | 115 | 21.0 | 40 % |
| characterisation: NLDM grids | 108 | 13.4 | 26 % |
| characterisation: pin capacitances | 145 | 2.1 | 4 % |
| extraction (kpex) | 21 | 3.1 | 6 % |
| kit DRC: abutment arrays | 4 | 7.5 | 14 % |
| kit DRC: library sheet | 1 | 0.3 | 1 % |
| kit LVS: cells and fault copies | 27 | 1.4 | 3 % |
| the tests' own simulations | 56 | 1.7 | 3 % |
| set-up, Python (layouts, measurements, tests), idle cores | - | 1.9 | 4 % |
