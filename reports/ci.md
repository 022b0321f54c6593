# Where the CI time goes

Regenerate: `.ci/run` (at its end), `idring profile --report`. Heavy runs: every ngspice, kpex and kit DRC/LVS process, one per core at a time (idring/runs.py); their time is CPU time.

`make test`: 42.5 min wall on 2 cores (85 core-min), exit 0.

| runs of | runs | core-min | share |
|---|---|---|---|
| characterisation: FO1 benches | 122 | 24.7 | 29 % |
| characterisation: NLDM grids | 115 | 26.8 | 32 % |
| characterisation: pin capacitances | 151 | 4.2 | 5 % |
| extraction (kpex) | 27 | 5.6 | 7 % |
| kit DRC: abutment arrays | 5 | 8.0 | 9 % |
| kit DRC: library sheet | 3 | 0.6 | 1 % |
| kit LVS: cells and damaged copies | 40 | 2.6 | 3 % |
| kit DRC/LVS: test structures (idring place) | 5 | 0.7 | 1 % |
| the independent bench: Liberty entries and published figures (tests/indep/) | 82 | 6.3 | 7 % |
| the tests' own simulations | 79 | 1.8 | 2 % |
| faults: damaged copies of the tree run as idring (tests/faults/) | 11 | 1.3 | 2 % |
| set-up, Python (layouts, measurements, tests), idle cores | - | 2.4 | 3 % |
