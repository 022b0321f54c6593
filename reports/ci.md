# Where the CI time goes

Regenerate: `.ci/run` (at its end), `idring profile --report`. Heavy runs: every ngspice, kpex and kit DRC/LVS process, one per core at a time (idring/runs.py); their time is CPU time.

`make test`: 33.1 min wall on 2 cores (66 core-min), exit 0.

| runs of | runs | core-min | share |
|---|---|---|---|
| characterisation: FO1 benches | 116 | 21.2 | 32 % |
| characterisation: NLDM grids | 109 | 19.0 | 29 % |
| characterisation: pin capacitances | 151 | 3.6 | 5 % |
| extraction (kpex) | 24 | 4.6 | 7 % |
| kit DRC: abutment arrays | 4 | 5.0 | 8 % |
| kit DRC: library sheet | 3 | 0.5 | 1 % |
| kit LVS: cells and damaged copies | 35 | 2.0 | 3 % |
| kit DRC/LVS: test structures (idring place) | 5 | 0.5 | 1 % |
| the independent bench: Liberty entries and published figures (tests/indep/) | 80 | 5.8 | 9 % |
| the tests' own simulations | 53 | 1.2 | 2 % |
| faults: damaged copies of the tree run as idring (tests/faults/) | 9 | 0.9 | 1 % |
| set-up, Python (layouts, measurements, tests), idle cores | - | 1.8 | 3 % |
