# Where the CI time goes

Regenerate: `.ci/run` (at its end), `idring profile --report`. Heavy runs: every ngspice, kpex and kit DRC/LVS process, one per core at a time (idring/runs.py); their time is CPU time.

`make test`: 37.0 min wall on 2 cores (74 core-min), exit 0.

| runs of | runs | core-min | share |
|---|---|---|---|
| characterisation: FO1 benches | 116 | 25.2 | 34 % |
| characterisation: NLDM grids | 109 | 23.2 | 31 % |
| characterisation: pin capacitances | 152 | 4.6 | 6 % |
| extraction (kpex) | 24 | 5.2 | 7 % |
| kit DRC: abutment arrays | 4 | 6.7 | 9 % |
| kit DRC: library sheet | 3 | 0.6 | 1 % |
| kit LVS: cells and damaged copies | 35 | 2.4 | 3 % |
| kit DRC/LVS: test structures (idring place) | 5 | 0.6 | 1 % |
| the tests' own simulations | 66 | 1.8 | 2 % |
| faults: damaged copies of the tree run as idring (tests/faults/) | 9 | 1.4 | 2 % |
| set-up, Python (layouts, measurements, tests), idle cores | - | 2.4 | 3 % |
