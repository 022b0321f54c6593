# Figures not yet met

Every figure docs/spec.md states, against what its checks last measured in build/. Regenerate: `idring unmet` (`.ci/run` does at its end and prints it). `make release` refuses while a row stands.

| figure | stated in | target | measured | why |
|---|---|---|---|---|
| ci-time-30 (missed) | docs/spec.md 10 | `make test` on a clean clone, on 2 cores, in at most 30 min | 38.5 min on 2 cores (passed) | over 30 min |
| layout-cuts (missed) | docs/spec.md 5 | every cell: at least 2 cuts on each via of a current path, 1 + 2*Nx cuts on each signal pin | 21 cells judged, 15 failing | cuts cml_and2_x1: 2 vias short: Via1 at (19.470, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (19.22, 0.99) to E of npn13G2 at (15.36, 2.88)); Via1 at (78.510, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (78.26, 0.99) to E of npn13G2 at (74.40, 2.88)); cuts cml_and3_x1: 4 vias short: Via1 at (19.470, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (19.22, 0.99) to E of npn13G2 at (15.36, 2.88)); Via1 at (39.630, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (39.38, 0.99) to E of npn13G2 at (35.52, 2.88)); Via1 at (115.950, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (115.70, 0.99) to E of npn13G2 at (111.84, 2.88)) (and 1 more); cuts cml_or3_x1: 4 vias short: Via1 at (19.470, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (19.22, 0.99) to E of npn13G2 at (15.36, 2.88)); Via1 at (39.630, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (39.38, 0.99) to E of npn13G2 at (35.52, 2.88)); Via1 at (115.950, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (115.70, 0.99) to E of npn13G2 at (111.84, 2.88)) (and 1 more); cuts cml_aoi21_x1: 8 vias short: Via1 at (19.470, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (19.22, 0.99) to E of npn13G2 at (15.36, 2.88)); Via1 at (39.630, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (39.38, 0.99) to E of npn13G2 at (35.52, 2.88)); Via1 at (121.710, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (121.46, 0.99) to E of npn13G2 at (117.60, 2.88)) (and 5 more); cuts cml_oai21_x1: 6 vias short: Via1 at (19.470, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (19.22, 0.99) to E of npn13G2 at (15.36, 2.88)); Via1 at (39.630, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (39.38, 0.99) to E of npn13G2 at (35.52, 2.88)); Via1 at (121.710, 3.150): 1 cuts, current path needs 2 (joins R of rppd at (121.46, 0.99) to E of npn13G2 at (117.60, 2.88)) (and 3 more); and 10 more |
| vdd-draw (missed) | docs/spec.md 4.2 | every converter draws at least 0 uA from VDD in each DC state (never pushes current into the core supply) | least -38.8 uA (cml2cmos_x1 typ 125 C) | cml2cmos_x1 typ -40 C: VDD current -32.9 uA in its least state, below 0 uA; cml2cmos_x1 typ 27 C: VDD current -36 uA in its least state, below 0 uA; cml2cmos_x1 typ 125 C: VDD current -38.8 uA in its least state, below 0 uA; cml2cmos_x1 slow -40 C: VDD current -29.8 uA in its least state, below 0 uA; cml2cmos_x1 slow 27 C: VDD current -32.2 uA in its least state, below 0 uA; and 1 more |
| bias-hand (missed) | docs/spec.md 4.4 | the bias cell's tail current within 1 +- 0.05 of its hand value ln(A2/A1)*VT/R at typ, slow, -40 to 125 C | 0.906 to 1.069 x the hand value over 24 records | typ 65 C: tail 1082 uA = 0.946 x hand 1144 uA, outside 1 +- 0.05; typ 80 C: tail 1117 uA = 0.935 x hand 1195 uA, outside 1 +- 0.05; typ 95 C: tail 1152 uA = 0.925 x hand 1246 uA, outside 1 +- 0.05; typ 110 C: tail 1186 uA = 0.915 x hand 1297 uA, outside 1 +- 0.05; typ 125 C: tail 1220 uA = 0.906 x hand 1348 uA, outside 1 +- 0.05; and 5 more |
| rc-delay (missed) | docs/spec.md 4.6 | with wiring R and C extracted, every arc at typ 27 C at most 1 x its C-only delay, area +5 % at most per cell | 88 of 129 arc figures met; worst cml_nor6_x1 F>Z negative NLDM fall 1.124 x C-only | cml2cmos_x1 A>Z delay (fo1) 665.10 ps > 651.20; cml2cmos_x1 A>Z positive rise (nldm) 767.60 ps > 755.20; cml2cmos_x1 A>Z positive fall (nldm) 580.60 ps > 564.90; cml_and2_x1 A>Z delay (fo1) 3.48 ps > 3.39; cml_and2_x1 A>Z positive rise (nldm) 4.46 ps > 4.36; cml_and2_x1 A>Z positive fall (nldm) 4.51 ps > 4.40; and 35 more (reports/rc.md) |

5 of 11 stated figures not met. Met:

- ci-time-60: 38.5 min on 2 cores (passed)
- kit-signoff: 47 kit DRC/LVS verdicts, 0 failing
- swing-band: 8.20 to 10.82 VT over 102 records
- vce-max: worst 1.442 V (cml_aoi22_x1 typ 125 C)
- ring-margin: 33.206 GHz against 32.154 GHz, +3.3 %
- structures: 2 structures, 0 failing checks
