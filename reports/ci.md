# Where the CI time goes

Regenerate: `.ci/run` (at its end), `idring profile --report`. Heavy runs: every ngspice, kpex and kit DRC/LVS process, one per core at a time (idring/runs.py); their time is CPU time.

`make test`: 45.8 min wall on 2 cores (92 core-min), exit 0.

| runs of | runs | core-min | share |
|---|---|---|---|
| characterisation: FO1 benches | 116 | 29.9 | 33 % |
| characterisation: NLDM grids | 109 | 32.6 | 36 % |
| characterisation: pin capacitances | 152 | 5.1 | 6 % |
| extraction (kpex) | 25 | 7.3 | 8 % |
| kit DRC: abutment arrays | 4 | 7.2 | 8 % |
| kit DRC: library sheet | 2 | 0.5 | 1 % |
| kit LVS: cells and fault copies | 28 | 2.3 | 3 % |
| kit DRC/LVS: test structures (idring place) | 5 | 0.8 | 1 % |
| the tests' own simulations | 77 | 2.6 | 3 % |
| set-up, Python (layouts, measurements, tests), idle cores | - | 3.2 | 3 % |
