# Where the CI time goes

Regenerate: `.ci/run` (at its end), `idring profile --report`. Heavy runs: every ngspice, kpex and kit DRC/LVS process, one per core at a time (idring/runs.py); their time is CPU time.

`make test`: 48.9 min wall on 2 cores (98 core-min), exit 0.

| runs of | runs | core-min | share |
|---|---|---|---|
| characterisation: FO1 benches | 116 | 32.2 | 33 % |
| characterisation: NLDM grids | 109 | 31.9 | 33 % |
| characterisation: pin capacitances | 152 | 6.9 | 7 % |
| extraction (kpex) | 25 | 7.8 | 8 % |
| kit DRC: abutment arrays | 4 | 9.0 | 9 % |
| kit DRC: library sheet | 1 | 0.4 | 0 % |
| kit LVS: cells and fault copies | 27 | 2.1 | 2 % |
| kit DRC/LVS: test structures (idring place) | 5 | 1.0 | 1 % |
| the tests' own simulations | 77 | 3.1 | 3 % |
| set-up, Python (layouts, measurements, tests), idle cores | - | 3.3 | 3 % |
