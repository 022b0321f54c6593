# cml_or3_x1

Function: `A | B | C`.
Family cml, drive x1; pins at the CML level.
Size 138.72 x 12.6 um (1748 um2).

## Pins

| pin | direction | capacitance typ 27 C (fF) |
|---|---|---|
| A_P | input signal | 5.056 |
| A_N | input signal | 5.018 |
| B_P | input signal | 2.298 |
| B_N | input signal | 2.305 |
| C_P | input signal | 2.301 |
| C_N | input signal | 2.295 |
| Z_P | output signal | - |
| Z_N | output signal | - |
| VB | input analog | - |
| VCC | inout power | - |
| VEE | inout ground | - |

## Schematic

From `schematics/cml_or3_x1.cdl` (hand-written; the layout is checked against it):

```
* cml_or3_x1 -- three-level series-gated CML OR3, Z = A | B | C.
* Hand-written reference schematic for LVS; not derived from the layout.
* De Morgan: the current reaches Z_P only when A, B and C are all low (A_N, B_N, C_N high),
* pulling Z low; any high input steers it to Z_N. B one VBE down, C two. QB2 and QC2 reach
* Z_N through one and two series diodes. Substrate = VEE.
.SUBCKT cml_or3_x1 A_P A_N B_P B_N C_P C_N Z_P Z_N VB VCC VEE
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
QA1 Z_P A_N E2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA2 Z_N A_P E2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1 E2 BN2 E1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB2 M1 BP2 E1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QC1 E1 CN3 E0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QC2 M2 CP3 E0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QT E0 VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
QD1 Z_N Z_N M1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QD2 M1 M1 M2 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLP VCC Z_P VEE rppd w=2u l=1.66u
RLN VCC Z_N VEE rppd w=2u l=1.66u
.ENDS
```

## Layout

![layout](img/cml_or3_x1.png)

## Waveforms

The extracted cell driving a copy of itself (or, for the converter, the pad's input), typ 27 C:

![waveforms](img/cml_or3_x1_wave.png)

## Characterisation

Delay: largest of the arcs' cell_rise/fall at 15 ps input transition and the middle load; FO1: the bench's delay driving a copy of itself at the library slew.

| corner | T (C) | swing (mV) | current (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 200 | 2003 | 6.61 | 12.38 | A>Z 3.0, B>Z 9.3, C>Z 11.2 | Vce <= 1.28 V |
| fast | 27 | 243 | 2443 | 8.06 | 12.79 | A>Z 3.0, B>Z 9.8, C>Z 11.8 | Vce <= 1.33 V |
| fast | 125 | 305 | 3069 | 10.13 | 13.39 | A>Z 3.2, B>Z 10.5, C>Z 12.6 | Vce <= 1.40 V |
| slow | -40 | 204 | 1744 | 5.75 | 16.24 | A>Z 4.0, B>Z 12.6, C>Z 15.5 | Vce <= 1.26 V |
| slow | 27 | 242 | 2088 | 6.89 | 16.83 | A>Z 4.1, B>Z 13.3, C>Z 16.2 | Vce <= 1.31 V |
| slow | 125 | 297 | 2568 | 8.47 | 18.23 | A>Z 4.2, B>Z 14.3, C>Z 17.5 | Vce <= 1.39 V |
| typ | -40 | 202 | 1867 | 6.16 | 14.24 | A>Z 3.5, B>Z 10.9, C>Z 13.3 | Vce <= 1.27 V |
| typ | 27 | 243 | 2256 | 7.44 | 14.73 | A>Z 3.5, B>Z 11.4, C>Z 13.9 | Vce <= 1.31 V |
| typ | 125 | 302 | 2803 | 9.25 | 15.67 | A>Z 3.7, B>Z 12.3, C>Z 14.9 | Vce <= 1.39 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_or3_1 (typ 25 C, 1.2 V) |
|---|---|---|
| area (um2) | 1748 | 12.7 |
| delay (ps) | 14.73 | 133.0 (18.6 ps / 1 fF) |
| static power | 7.44 mW | 0.122 nW |
