# Figures not yet met

Every figure the project states, against what its checks last measured in build/. Regenerate: `idring unmet` (`.ci/run` does at its end and prints it). `make release` refuses while a row stands.

| figure | stated in | target | measured | why |
|---|---|---|---|---|
| ci-time-30 (missed) | issue 8 | `make test` on a clean clone, on 2 cores, in at most 30 min | 49.9 min on 2 cores (passed) | over the budget |
| rc-delay (missed) | issue 9 | with wiring R and C extracted, every arc at typ 27 C no slower than the C-only delay of reports/table.md, area +5 % at most per cell | 88 of 129 arc figures met; worst cml_nor6_x1 F>Z negative NLDM fall 1.124 x C-only | cml2cmos_x1 A>Z delay (fo1) 665.10 ps > 651.20; cml2cmos_x1 A>Z positive rise (nldm) 767.60 ps > 755.20; cml2cmos_x1 A>Z positive fall (nldm) 580.60 ps > 564.90; cml_and2_x1 A>Z delay (fo1) 3.48 ps > 3.39; cml_and2_x1 A>Z positive rise (nldm) 4.46 ps > 4.36; cml_and2_x1 A>Z positive fall (nldm) 4.51 ps > 4.40; and 35 more (reports/rc.md) |

2 of 8 stated figures not met. Met:

- ci-time-60: 49.9 min on 2 cores (passed)
- kit-signoff: 47 kit DRC/LVS verdicts, 0 failing
- swing-band: 8.20 to 10.82 VT over 102 records
- vce-max: worst 1.442 V (cml_aoi22_x1 typ 125 C)
- ring-margin: 33.206 GHz against 32.154 GHz, +3.3 %
- structures: 2 structures, 0 failing checks
