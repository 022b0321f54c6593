# cml_nor6_x1

Function: `~(A | B | C | D | E | F)`.
Family cml, drive x1; pins at the CML level.
Size 352.8 x 12.6 um (4445 um2).

## Pins

Input capacitance, typ 27 C, with the other inputs where the pin controls the output: large-signal (the charge an input edge moves over the swing, what the Liberty carries and a timing tool sums on a net) and small-signal (1 GHz AC at rest).

| pin | direction | capacitance, large-signal (fF) | small-signal (fF) |
|---|---|---|---|
| A_P | input signal | 8.029 | 5.172 |
| A_N | input signal | 7.88 | 5.118 |
| B_P | input signal | 2.347 | 2.358 |
| B_N | input signal | 2.35 | 2.36 |
| C_P | input signal | 2.349 | 2.36 |
| C_N | input signal | 2.345 | 2.357 |
| D_P | input signal | 7.948 | 5.165 |
| D_N | input signal | 7.793 | 5.111 |
| E_P | input signal | 2.358 | 2.354 |
| E_N | input signal | 2.333 | 2.351 |
| F_P | input signal | 2.364 | 2.357 |
| F_N | input signal | 2.331 | 2.357 |
| Z_P | output signal | - | - |
| Z_N | output signal | - | - |
| VB | input analog | - | - |
| VCC | inout power | - | - |
| VEE | inout ground | - | - |

## Schematic

From `schematics/cml_nor6_x1.cdl` (hand-written; the layout is checked against it):

```
* cml_nor6_x1 -- compound CML NOR6, Z = ~(A | B | C | D | E | F).
* Hand-written reference schematic for LVS; not derived from the layout.
* X = A | B | C and Y = D | E | F are three-level stacks (De Morgan: the current reaches
* XP/YP only when all three inputs are low); Z = ~(X | Y) is two levels, X on top, Y one
* VBE down (chains on YP/YN): Y high or X high pulls Z_P low.
.SUBCKT cml_nor6_x1 A_P A_N B_P B_N C_P C_N D_P D_N E_P E_N F_P F_N Z_P Z_N VB VCC VEE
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
QFEP VCC E_P EP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSEP EP2 EP2 EP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIEP EP3 VB EPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIEP EPI VEE VEE rppd w=0.5u l=1.875u
QFEN VCC E_N EN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSEN EN2 EN2 EN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIEN EN3 VB ENI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIEN ENI VEE VEE rppd w=0.5u l=1.875u
QFFP VCC F_P FP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSFP FP2 FP2 FP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIFP FP3 VB FPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIFP FPI VEE VEE rppd w=0.5u l=1.875u
QFFN VCC F_N FN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSFN FN2 FN2 FN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIFN FN3 VB FNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIFN FNI VEE VEE rppd w=0.5u l=1.875u
QFYP VCC YP YP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSYP YP2 YP2 YP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIYP YP3 VB YPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIYP YPI VEE VEE rppd w=0.5u l=1.875u
QFYN VCC YN YN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSYN YN2 YN2 YN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIYN YN3 VB YNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIYN YNI VEE VEE rppd w=0.5u l=1.875u
* X = A | B | C
QXA1 XP A_N XE2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QXA2 XN A_P XE2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QXB1 XE2 BN2 XE1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QXB2 XM1 BP2 XE1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QXC1 XE1 CN3 XE0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QXC2 XM2 CP3 XE0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QTX XE0 VB NTX VEE npn13G2 le=0.9u we=0.07u Nx=1
REX NTX VEE VEE rppd w=2u l=2.045u
QDX1 XN XN XM1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QDX2 XM1 XM1 XM2 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLXP VCC XP VEE rppd w=2u l=1.66u
RLXN VCC XN VEE rppd w=2u l=1.66u
* Y = D | E | F
QYD1 YP D_N YE2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QYD2 YN D_P YE2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QYE1 YE2 EN2 YE1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QYE2 YM1 EP2 YE1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QYF1 YE1 FN3 YE0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QYF2 YM2 FP3 YE0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QTY YE0 VB NTY VEE npn13G2 le=0.9u we=0.07u Nx=1
REY NTY VEE VEE rppd w=2u l=2.045u
QDY1 YN YN YM1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QDY2 YM1 YM1 YM2 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLYP VCC YP VEE rppd w=2u l=1.66u
RLYN VCC YN VEE rppd w=2u l=1.66u
* Z = ~(X | Y)
QZ1 Z_P XP EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QZ2 Z_N XN EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QZ3 EU YN2 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QZ4 ZP1 YP2 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QT EL VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
QDP1 Z_P Z_P ZP1 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLP VCC Z_P VEE rppd w=2u l=1.66u
RLN VCC Z_N VEE rppd w=2u l=1.66u
.ENDS
```

## Layout

![layout](img/cml_nor6_x1.png)

## Waveforms

The extracted cell driving a copy of itself (or, for the converter, the pad's input), typ 27 C:

![waveforms](img/cml_nor6_x1_wave.png)

## Characterisation

Delay: largest of the arcs' cell_rise/fall at 15 ps input transition and the middle load; FO1: the bench's delay driving a copy of itself at the library slew.

| corner | T (C) | swing (mV) | VCC current, largest (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 205 | 5157 | 17.02 | 25.20 | A>Z 7.3, B>Z 13.5, C>Z 16.6, D>Z 12.3, E>Z 18.7, F>Z 23.8 | Vce <= 1.28 V |
| fast | 27 | 246 | 6245 | 20.61 | 26.04 | A>Z 7.5, B>Z 14.0, C>Z 17.2, D>Z 12.8, E>Z 19.4, F>Z 24.8 | Vce <= 1.32 V |
| fast | 125 | 306 | 7790 | 25.71 | 27.30 | A>Z 8.0, B>Z 14.8, C>Z 18.4, D>Z 13.6, E>Z 20.6, F>Z 26.4 | Vce <= 1.39 V |
| slow | -40 | 207 | 4504 | 14.86 | 32.54 | A>Z 9.7, B>Z 18.1, C>Z 22.4, D>Z 16.5, E>Z 24.8, F>Z 31.6 | Vce <= 1.29 V |
| slow | 27 | 244 | 5361 | 17.69 | 33.79 | A>Z 10.1, B>Z 18.8, C>Z 23.4, D>Z 17.2, E>Z 25.8, F>Z 32.9 | Vce <= 1.31 V |
| slow | 125 | 297 | 6548 | 21.61 | 35.72 | A>Z 10.8, B>Z 20.1, C>Z 25.1, D>Z 18.4, E>Z 27.7, F>Z 35.3 | Vce <= 1.36 V |
| typ | -40 | 206 | 4817 | 15.90 | 28.72 | A>Z 8.4, B>Z 15.7, C>Z 19.3, D>Z 14.3, E>Z 21.6, F>Z 27.6 | Vce <= 1.29 V |
| typ | 27 | 246 | 5781 | 19.08 | 29.76 | A>Z 8.8, B>Z 16.3, C>Z 20.2, D>Z 14.9, E>Z 22.5, F>Z 28.7 | Vce <= 1.30 V |
| typ | 125 | 302 | 7139 | 23.56 | 31.31 | A>Z 9.3, B>Z 17.4, C>Z 21.6, D>Z 15.9, E>Z 24.0, F>Z 30.6 | Vce <= 1.38 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_nor4_1 (typ 25 C, 1.2 V) |
|---|---|---|
| area (um2) | 4445 | 10.9 |
| delay (ps) | 29.76 | 115.9 (18.6 ps / 1 fF) |
| static power | 19.08 mW | 0.0998 nW |
