# Where the CI time goes

Regenerate: `.ci/run` (at its end), `idring profile --report`. Heavy runs: every ngspice, kpex and kit DRC/LVS process, one per core at a time (idring/runs.py); their time is CPU time.

`make test`: 38.5 min wall on 2 cores (77 core-min), exit 0.

| runs of | runs | core-min | share |
|---|---|---|---|
| characterisation: FO1 benches | 116 | 24.1 | 31 % |
| characterisation: NLDM grids | 109 | 27.9 | 36 % |
| characterisation: pin capacitances | 151 | 3.6 | 5 % |
| extraction (kpex) | 25 | 6.1 | 8 % |
| kit DRC: abutment arrays | 4 | 7.4 | 10 % |
| kit DRC: library sheet | 2 | 0.5 | 1 % |
| kit LVS: cells and fault copies | 28 | 2.0 | 3 % |
| kit DRC/LVS: test structures (idring place) | 5 | 0.6 | 1 % |
| the tests' own simulations | 77 | 2.4 | 3 % |
| set-up, Python (layouts, measurements, tests), idle cores | - | 2.5 | 3 % |
