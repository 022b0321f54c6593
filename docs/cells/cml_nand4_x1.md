# cml_nand4_x1

Function: `~(A & B & C & D)`.
Family cml, drive x1; pins at the CML level.
Size 216.0 x 12.6 um (2722 um2).

## Pins

Input capacitance, typ 27 C, with the other inputs where the pin controls the output: large-signal (the charge an input edge moves over the swing, what the Liberty carries and a timing tool sums on a net) and small-signal (1 GHz AC at rest).

| pin | direction | capacitance, large-signal (fF) | small-signal (fF) |
|---|---|---|---|
| A_P | input signal | 8.003 | 5.115 |
| A_N | input signal | 8.037 | 5.17 |
| B_P | input signal | 2.346 | 2.351 |
| B_N | input signal | 2.342 | 2.354 |
| C_P | input signal | 2.345 | 2.353 |
| C_N | input signal | 2.334 | 2.351 |
| D_P | input signal | 2.32 | 2.345 |
| D_N | input signal | 2.344 | 2.346 |
| Z_P | output signal | - | - |
| Z_N | output signal | - | - |
| VB | input analog | - | - |
| VCC | inout power | - | - |
| VEE | inout ground | - | - |

## Schematic

From `schematics/cml_nand4_x1.cdl` (hand-written; the layout is checked against it):

```
* cml_nand4_x1 -- compound CML NAND4, Z = ~(A & B & C & D).
* Hand-written reference schematic for LVS; not derived from the layout.
* Stage 1: X = A & B & C, a three-level stack (B one VBE down, C two), own loads and tail.
* Stage 2: Z = ~(X & D), two levels: X on top, D one VBE down; the true path pulls Z_P low.
.SUBCKT cml_nand4_x1 A_P A_N B_P B_N C_P C_N D_P D_N Z_P Z_N VB VCC VEE
QFBP VCC B_P BP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSBP BP2 BP2 BP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBP BP3 VB BPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBP BPI VEE VEE rppd w=0.5u l=1.875u
QFBN VCC B_N BN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSBN BN2 BN2 BN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBN BN3 VB BNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBN BNI VEE VEE rppd w=0.5u l=1.875u
QFCP VCC C_P CP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSCP CP2 CP2 CP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QICP CP3 VB CPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RICP CPI VEE VEE rppd w=0.5u l=1.875u
QFCN VCC C_N CN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSCN CN2 CN2 CN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QICN CN3 VB CNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RICN CNI VEE VEE rppd w=0.5u l=1.875u
* stage 1: X = A & B & C
QA1 XN A_P E2X VEE npn13G2 le=0.9u we=0.07u Nx=1
QA2 XP A_N E2X VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1 E2X BP2 E1X VEE npn13G2 le=0.9u we=0.07u Nx=1
QB2 XM1 BN2 E1X VEE npn13G2 le=0.9u we=0.07u Nx=1
QC1 E1X CP3 E0X VEE npn13G2 le=0.9u we=0.07u Nx=1
QC2 XM2 CN3 E0X VEE npn13G2 le=0.9u we=0.07u Nx=1
QTX E0X VB NTX VEE npn13G2 le=0.9u we=0.07u Nx=1
REX NTX VEE VEE rppd w=2u l=2.045u
QDX1 XP XP XM1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QDX2 XM1 XM1 XM2 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLXN VCC XN VEE rppd w=2u l=1.66u
RLXP VCC XP VEE rppd w=2u l=1.66u
* D shifted down one VBE
QFDP VCC D_P DP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSDP DP2 DP2 DP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIDP DP3 VB DPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIDP DPI VEE VEE rppd w=0.5u l=1.875u
QFDN VCC D_N DN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSDN DN2 DN2 DN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIDN DN3 VB DNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIDN DNI VEE VEE rppd w=0.5u l=1.875u
* stage 2: Z = ~(X & D)
QY1 Z_P XP EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QY2 Z_N XN EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QY3 EU DP2 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QY4 ZN1 DN2 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QT EL VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
QDN1 Z_N Z_N ZN1 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLP VCC Z_P VEE rppd w=2u l=1.66u
RLN VCC Z_N VEE rppd w=2u l=1.66u
.ENDS
```

## Layout

![layout](img/cml_nand4_x1.png)

## Waveforms

The extracted cell driving a copy of itself (or, for the converter, the pad's input), typ 27 C:

![waveforms](img/cml_nand4_x1_wave.png)

## Characterisation

Delay: largest of the arcs' cell_rise/fall at 15 ps input transition and the middle load; FO1: the bench's delay driving a copy of itself at the library slew.

| corner | T (C) | swing (mV) | VCC current, largest (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 199 | 3364 | 11.10 | 17.09 | A>Z 7.2, B>Z 13.2, C>Z 15.8, D>Z 7.8 | Vce <= 1.28 V |
| fast | 27 | 239 | 4074 | 13.44 | 17.80 | A>Z 7.5, B>Z 13.7, C>Z 16.5, D>Z 8.2 | Vce <= 1.33 V |
| fast | 125 | 298 | 5081 | 16.77 | 19.05 | A>Z 8.0, B>Z 14.5, C>Z 17.6, D>Z 8.8 | Vce <= 1.39 V |
| slow | -40 | 202 | 2924 | 9.65 | 22.74 | A>Z 9.7, B>Z 17.7, C>Z 21.4, D>Z 10.5 | Vce <= 1.29 V |
| slow | 27 | 239 | 3482 | 11.49 | 23.78 | A>Z 10.1, B>Z 18.4, C>Z 22.5, D>Z 11.0 | Vce <= 1.34 V |
| slow | 125 | 291 | 4256 | 14.05 | 25.70 | A>Z 10.8, B>Z 19.7, C>Z 24.2, D>Z 11.9 | Vce <= 1.36 V |
| typ | -40 | 201 | 3134 | 10.34 | 19.80 | A>Z 8.4, B>Z 15.3, C>Z 18.5, D>Z 9.1 | Vce <= 1.28 V |
| typ | 27 | 240 | 3762 | 12.41 | 20.66 | A>Z 8.7, B>Z 15.9, C>Z 19.3, D>Z 9.5 | Vce <= 1.33 V |
| typ | 125 | 295 | 4646 | 15.33 | 22.21 | A>Z 9.3, B>Z 17.0, C>Z 20.8, D>Z 10.2 | Vce <= 1.37 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_nand4_1 (typ 25 C, 1.2 V) |
|---|---|---|
| area (um2) | 2722 | 10.9 |
| delay (ps) | 20.66 | 83.0 (18.6 ps / 1 fF) |
| static power | 12.41 mW | 0.0916 nW |
