# Where the CI time goes

Regenerate: `.ci/run` (at its end), `idring profile --report`. Heavy runs: every ngspice, kpex and kit DRC/LVS process, one per core at a time (idring/runs.py); their time is CPU time.

`make test`: 43.6 min wall on 2 cores (87 core-min), exit 0.

| runs of | runs | core-min | share |
|---|---|---|---|
| characterisation: FO1 benches | 116 | 24.2 | 28 % |
| characterisation: NLDM grids | 109 | 30.7 | 35 % |
| characterisation: pin capacitances | 151 | 4.5 | 5 % |
| extraction (kpex) | 24 | 5.1 | 6 % |
| kit DRC: abutment arrays | 4 | 6.6 | 8 % |
| kit DRC: library sheet | 3 | 0.7 | 1 % |
| kit LVS: cells and damaged copies | 35 | 2.5 | 3 % |
| kit DRC/LVS: test structures (idring place) | 5 | 0.7 | 1 % |
| the independent bench: Liberty entries and published figures (tests/indep/) | 80 | 7.5 | 9 % |
| the tests' own simulations | 53 | 1.5 | 2 % |
| faults: damaged copies of the tree run as idring (tests/faults/) | 9 | 1.1 | 1 % |
| set-up, Python (layouts, measurements, tests), idle cores | - | 2.1 | 2 % |
