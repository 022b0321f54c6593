# Where the CI time goes

Regenerate: `.ci/run` (at its end), `idring profile --report`. Heavy runs: every ngspice, kpex and kit DRC/LVS process, one per core at a time (idring/runs.py); their time is CPU time.

`make test`: 35.6 min wall on 2 cores (71 core-min), exit 0.

| runs of | runs | core-min | share |
|---|---|---|---|
| characterisation: FO1 benches | 116 | 22.9 | 32 % |
| characterisation: NLDM grids | 109 | 24.1 | 34 % |
| characterisation: pin capacitances | 151 | 3.6 | 5 % |
| extraction (kpex) | 24 | 4.9 | 7 % |
| kit DRC: abutment arrays | 4 | 6.7 | 9 % |
| kit DRC: library sheet | 3 | 0.7 | 1 % |
| kit LVS: cells and damaged copies | 35 | 2.3 | 3 % |
| kit DRC/LVS: test structures (idring place) | 5 | 0.6 | 1 % |
| the tests' own simulations | 66 | 1.8 | 3 % |
| faults: damaged copies of the tree run as idring (tests/faults/) | 9 | 1.0 | 1 % |
| set-up, Python (layouts, measurements, tests), idle cores | - | 2.8 | 4 % |
