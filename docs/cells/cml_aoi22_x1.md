# cml_aoi22_x1

Function: `~((A1 & A2) | (B1 & B2))`.
Family cml, drive x1; pins at the CML level.
Size 221.76 x 12.6 um (2794 um2).

## Pins

Input capacitance, typ 27 C, with the other inputs where the pin controls the output: large-signal (the charge an input edge moves over the swing, what the Liberty carries and a timing tool sums on a net) and small-signal (1 GHz AC at rest).

| pin | direction | capacitance, large-signal (fF) | small-signal (fF) |
|---|---|---|---|
| A1_P | input signal | 8.044 | 5.117 |
| A1_N | input signal | 8.093 | 5.172 |
| A2_P | input signal | 2.339 | 2.347 |
| A2_N | input signal | 2.336 | 2.35 |
| B1_P | input signal | 2.325 | 2.346 |
| B1_N | input signal | 2.35 | 2.349 |
| B2_P | input signal | 7.944 | 5.113 |
| B2_N | input signal | 8.003 | 5.168 |
| Z_P | output signal | - | - |
| Z_N | output signal | - | - |
| VB | input analog | - | - |
| VCC | inout power | - | - |
| VEE | inout ground | - | - |

## Schematic

From `schematics/cml_aoi22_x1.cdl` (hand-written; the layout is checked against it):

```
* cml_aoi22_x1 -- compound CML AOI22, Z = ~((A1 & A2) | (B1 & B2)).
* Hand-written reference schematic for LVS; not derived from the layout.
* Stage 1: X = A1 & A2, two levels (A2 one VBE down), own loads and tail.
* Stage 2: Z = ~(X | (B1 & B2)), three levels: X at the bottom (two VBE down, chains on
* X_P/X_N), B1 in the middle, B2 on top. Bypass diodes keep every transistor at one VBE.
.SUBCKT cml_aoi22_x1 A1_P A1_N A2_P A2_N B1_P B1_N B2_P B2_N Z_P Z_N VB VCC VEE
QFA2P VCC A2_P A2P2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSA2P A2P2 A2P2 A2P3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIA2P A2P3 VB A2PI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIA2P A2PI VEE VEE rppd w=0.5u l=1.875u
QFA2N VCC A2_N A2N2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSA2N A2N2 A2N2 A2N3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIA2N A2N3 VB A2NI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIA2N A2NI VEE VEE rppd w=0.5u l=1.875u
QFB1P VCC B1_P B1P2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSB1P B1P2 B1P2 B1P3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIB1P B1P3 VB B1PI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIB1P B1PI VEE VEE rppd w=0.5u l=1.875u
QFB1N VCC B1_N B1N2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSB1N B1N2 B1N2 B1N3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIB1N B1N3 VB B1NI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIB1N B1NI VEE VEE rppd w=0.5u l=1.875u
* stage 1
QX1 XN A1_P XU VEE npn13G2 le=0.9u we=0.07u Nx=1
QX2 XP A1_N XU VEE npn13G2 le=0.9u we=0.07u Nx=1
QX3 XU A2P2 XL VEE npn13G2 le=0.9u we=0.07u Nx=1
QX4 XP1 A2N2 XL VEE npn13G2 le=0.9u we=0.07u Nx=1
QDX XP XP XP1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QTX XL VB NTX VEE npn13G2 le=0.9u we=0.07u Nx=1
REX NTX VEE VEE rppd w=2u l=2.045u
RLXN VCC XN VEE rppd w=2u l=1.66u
RLXP VCC XP VEE rppd w=2u l=1.66u
* X shifted down one and two VBE
QFXP VCC XP XP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSXP XP2 XP2 XP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIXP XP3 VB XPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIXP XPI VEE VEE rppd w=0.5u l=1.875u
QFXN VCC XN XN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSXN XN2 XN2 XN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIXN XN3 VB XNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIXN XNI VEE VEE rppd w=0.5u l=1.875u
* stage 2
QB2T Z_P B2_P E2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB2F Z_N B2_N E2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1T E2 B1P2 E1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1F ZN1 B1N2 E1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QXF E1 XN3 E0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QXT ZP2 XP3 E0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QT E0 VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
QDN1 Z_N Z_N ZN1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QDP1 Z_P Z_P ZP1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QDP2 ZP1 ZP1 ZP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLP VCC Z_P VEE rppd w=2u l=1.66u
RLN VCC Z_N VEE rppd w=2u l=1.66u
.ENDS
```

## Layout

![layout](img/cml_aoi22_x1.png)

## Waveforms

The extracted cell driving a copy of itself (or, for the converter, the pad's input), typ 27 C:

![waveforms](img/cml_aoi22_x1_wave.png)

## Characterisation

Delay: largest of the arcs' cell_rise/fall at 15 ps input transition and the middle load; FO1: the bench's delay driving a copy of itself at the library slew.

| corner | T (C) | swing (mV) | VCC current, largest (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 196 | 3370 | 11.12 | 22.66 | A1>Z 17.3, A2>Z 21.4, B1>Z 9.9, B2>Z 3.9 | Vce <= 1.37 V |
| fast | 27 | 236 | 4081 | 13.47 | 23.47 | A1>Z 17.9, A2>Z 22.3, B1>Z 10.2, B2>Z 4.0 | Vce <= 1.41 V |
| fast | 125 | 294 | 5090 | 16.80 | 24.88 | A1>Z 19.0, A2>Z 23.8, B1>Z 10.7, B2>Z 4.2 | Vce <= 1.45 V |
| slow | -40 | 200 | 2929 | 9.67 | 29.62 | A1>Z 23.0, A2>Z 28.5, B1>Z 13.1, B2>Z 5.1 | Vce <= 1.37 V |
| slow | 27 | 236 | 3489 | 11.51 | 30.83 | A1>Z 23.8, A2>Z 29.7, B1>Z 13.5, B2>Z 5.2 | Vce <= 1.40 V |
| slow | 125 | 287 | 4265 | 14.07 | 32.98 | A1>Z 25.4, A2>Z 31.9, B1>Z 14.3, B2>Z 5.5 | Vce <= 1.43 V |
| typ | -40 | 198 | 3139 | 10.36 | 26.01 | A1>Z 20.0, A2>Z 24.8, B1>Z 11.4, B2>Z 4.5 | Vce <= 1.37 V |
| typ | 27 | 237 | 3768 | 12.44 | 27.01 | A1>Z 20.8, A2>Z 25.8, B1>Z 11.8, B2>Z 4.6 | Vce <= 1.41 V |
| typ | 125 | 292 | 4655 | 15.36 | 28.75 | A1>Z 22.1, A2>Z 27.7, B1>Z 12.4, B2>Z 4.8 | Vce <= 1.44 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_a22oi_1 (typ 25 C, 1.2 V) |
|---|---|---|
| area (um2) | 2794 | 10.8 |
| delay (ps) | 27.01 | 61.4 (18.6 ps / 1 fF) |
| static power | 12.44 mW | 0.139 nW |
