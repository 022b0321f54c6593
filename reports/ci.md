# Where the CI time goes

Regenerate: `.ci/run` (at its end), `idring profile --report`. Heavy runs: every ngspice, kpex and kit DRC/LVS process, one per core at a time (idring/runs.py); their time is CPU time.

`make test`: 49.9 min wall on 2 cores (100 core-min), exit 0.

| runs of | runs | core-min | share |
|---|---|---|---|
| characterisation: FO1 benches | 116 | 31.2 | 31 % |
| characterisation: NLDM grids | 109 | 35.5 | 36 % |
| characterisation: pin capacitances | 152 | 6.7 | 7 % |
| extraction (kpex) | 25 | 7.1 | 7 % |
| kit DRC: abutment arrays | 4 | 8.7 | 9 % |
| kit DRC: library sheet | 1 | 0.3 | 0 % |
| kit LVS: cells and fault copies | 27 | 2.4 | 2 % |
| kit DRC/LVS: test structures (idring place) | 5 | 0.9 | 1 % |
| the tests' own simulations | 77 | 3.2 | 3 % |
| set-up, Python (layouts, measurements, tests), idle cores | - | 3.8 | 4 % |
