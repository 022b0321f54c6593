# cml_and2_x1

Function: `A & B` (NAND2: exchange Z_P and Z_N).
Family cml, drive x1; pins at the CML level.
Size 81.12 x 12.6 um (1022 um2).

## Pins

| pin | direction | capacitance typ 27 C (fF) |
|---|---|---|
| A_P | input signal | 4.309 |
| A_N | input signal | 4.415 |
| B_P | input signal | 2.289 |
| B_N | input signal | 2.292 |
| Z_P | output signal | - |
| Z_N | output signal | - |
| VB | input analog | - |
| VCC | inout power | - |
| VEE | inout ground | - |

## Schematic

From `schematics/cml_and2_x1.cdl` (hand-written; the layout is checked against it):

```
* cml_and2_x1 -- two-level series-gated CML AND2, Z = A & B (NAND2: swap Z_P and Z_N).
* Hand-written reference schematic for LVS; not derived from the layout.
* A drives the top pair; B drives the lower pair one VBE down through an emitter-follower
* chain per rail (EF, series diode, current source on VB, rppd). QB2 reaches Z_P through
* the diode QDP so that it sees one VBE, not two. Substrate = VEE.
.SUBCKT cml_and2_x1 A_P A_N B_P B_N Z_P Z_N VB VCC VEE
QFBP VCC B_P BP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSBP BP2 BP2 BP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBP BP3 VB BPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBP BPI VEE VEE rppd w=0.5u l=1.875u
QFBN VCC B_N BN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSBN BN2 BN2 BN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBN BN3 VB BNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBN BNI VEE VEE rppd w=0.5u l=1.875u
QA1 Z_N A_P EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QA2 Z_P A_N EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1 EU BP2 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QB2 ZPD1 BN2 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QDP Z_P Z_P ZPD1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QT EL VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
RLN VCC Z_N VEE rppd w=2u l=1.66u
RLP VCC Z_P VEE rppd w=2u l=1.66u
.ENDS
```

## Layout

![layout](img/cml_and2_x1.png)

## Waveforms

The extracted cell driving a copy of itself (or, for the converter, the pad's input), typ 27 C:

![waveforms](img/cml_and2_x1_wave.png)

## Characterisation

Delay: largest of the arcs' cell_rise/fall at 15 ps input transition and the middle load; FO1: the bench's delay driving a copy of itself at the library slew.

| corner | T (C) | swing (mV) | current (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 205 | 1463 | 4.83 | 8.10 | A>Z 2.8, B>Z 6.9 | Vce <= 1.28 V |
| fast | 27 | 249 | 1782 | 5.88 | 8.36 | A>Z 2.9, B>Z 7.2 | Vce <= 1.32 V |
| fast | 125 | 312 | 2234 | 7.37 | 8.81 | A>Z 3.0, B>Z 7.7 | Vce <= 1.39 V |
| slow | -40 | 208 | 1266 | 4.18 | 10.70 | A>Z 3.8, B>Z 9.5 | Vce <= 1.24 V |
| slow | 27 | 248 | 1514 | 5.00 | 11.10 | A>Z 3.9, B>Z 9.9 | Vce <= 1.28 V |
| slow | 125 | 304 | 1860 | 6.14 | 11.81 | A>Z 4.1, B>Z 10.7 | Vce <= 1.35 V |
| typ | -40 | 207 | 1359 | 4.49 | 9.36 | A>Z 3.3, B>Z 8.2 | Vce <= 1.26 V |
| typ | 27 | 249 | 1640 | 5.41 | 9.68 | A>Z 3.4, B>Z 8.5 | Vce <= 1.30 V |
| typ | 125 | 309 | 2035 | 6.72 | 10.26 | A>Z 3.6, B>Z 9.2 | Vce <= 1.38 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_and2_1 (typ 25 C, 1.2 V) |
|---|---|---|
| area (um2) | 1022 | 9.1 |
| delay (ps) | 9.68 | 70.9 (18.6 ps / 1 fF) |
| static power | 5.41 mW | 0.138 nW |
