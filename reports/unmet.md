# Figures not yet met

Every figure the project states, against what its checks last measured in build/. Regenerate: `idring unmet` (`.ci/run` does at its end and prints it). `make release` refuses while a row stands.

| figure | stated in | target | measured | why |
|---|---|---|---|---|
| rc-delay (not measured) | issue 9 | with wiring R and C extracted, every arc at typ 27 C no slower than the C-only delay of reports/table.md, area +5 % at most per cell | not measured: nothing measures it yet | no extraction with wiring resistance exists yet (issue 9 is open) |

1 of 7 stated figures not met. Met:

- ci-time-30: 26.2 min on 2 cores (passed)
- ci-time-60: 26.2 min on 2 cores (passed)
- kit-signoff: 47 kit DRC/LVS verdicts, 0 failing
- swing-band: 8.61 to 10.82 VT over 102 records
- vce-max: worst 1.526 V (cml_oai21_x1 slow 125 C)
- ring-margin: 34.389 GHz against 33.113 GHz, +3.9 %
