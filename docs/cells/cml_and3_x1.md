# cml_and3_x1

Function: `A & B & C`.
Family cml, drive x1; pins at the CML level.
Size 136.8 x 12.6 um (1724 um2).

## Pins

Input capacitance, typ 27 C, with the other inputs where the pin controls the output: large-signal (the charge an input edge moves over the swing, what the Liberty carries and a timing tool sums on a net) and small-signal (1 GHz AC at rest).

| pin | direction | capacitance, large-signal (fF) | small-signal (fF) |
|---|---|---|---|
| A_P | input signal | 8.027 | 5.115 |
| A_N | input signal | 8.066 | 5.17 |
| B_P | input signal | 2.335 | 2.344 |
| B_N | input signal | 2.332 | 2.346 |
| C_P | input signal | 2.314 | 2.341 |
| C_N | input signal | 2.343 | 2.345 |
| Z_P | output signal | - | - |
| Z_N | output signal | - | - |
| VB | input analog | - | - |
| VCC | inout power | - | - |
| VEE | inout ground | - | - |

## Schematic

From `schematics/cml_and3_x1.cdl` (hand-written; the layout is checked against it):

```
* cml_and3_x1 -- three-level series-gated CML AND3, Z = A & B & C.
* Hand-written reference schematic for LVS; not derived from the layout.
* A on top, B one VBE down (EF of its chain), C two VBE down (diode of its chain). The tail
* current reaches Z_N only through QA1-QB1-QC1. QB2 and QC2 reach Z_P through one and two
* series diodes (QD1, QD2). Substrate = VEE.
.SUBCKT cml_and3_x1 A_P A_N B_P B_N C_P C_N Z_P Z_N VB VCC VEE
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
QA1 Z_N A_P E2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA2 Z_P A_N E2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1 E2 BP2 E1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB2 M1 BN2 E1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QC1 E1 CP3 E0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QC2 M2 CN3 E0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QT E0 VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
QD1 Z_P Z_P M1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QD2 M1 M1 M2 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLN VCC Z_N VEE rppd w=2u l=1.66u
RLP VCC Z_P VEE rppd w=2u l=1.66u
.ENDS
```

## Layout

![layout](img/cml_and3_x1.png)

## Waveforms

The extracted cell driving a copy of itself (or, for the converter, the pad's input), typ 27 C:

![waveforms](img/cml_and3_x1_wave.png)

## Characterisation

Delay: largest of the arcs' cell_rise/fall at 15 ps input transition and the middle load; FO1: the bench's delay driving a copy of itself at the library slew.

| corner | T (C) | swing (mV) | VCC current, largest (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 201 | 1982 | 6.54 | 12.02 | A>Z 3.0, B>Z 7.5, C>Z 10.9 | Vce <= 1.28 V |
| fast | 27 | 242 | 2402 | 7.93 | 12.52 | A>Z 3.1, B>Z 7.8, C>Z 11.4 | Vce <= 1.33 V |
| fast | 125 | 302 | 2998 | 9.89 | 13.40 | A>Z 3.3, B>Z 8.3, C>Z 12.2 | Vce <= 1.39 V |
| slow | -40 | 204 | 1723 | 5.68 | 15.98 | A>Z 4.0, B>Z 10.2, C>Z 14.9 | Vce <= 1.29 V |
| slow | 27 | 242 | 2053 | 6.78 | 16.75 | A>Z 4.1, B>Z 10.7, C>Z 15.6 | Vce <= 1.34 V |
| slow | 125 | 294 | 2514 | 8.29 | 18.11 | A>Z 4.4, B>Z 11.4, C>Z 16.9 | Vce <= 1.36 V |
| typ | -40 | 203 | 1846 | 6.09 | 13.92 | A>Z 3.5, B>Z 8.8, C>Z 12.8 | Vce <= 1.28 V |
| typ | 27 | 243 | 2218 | 7.32 | 14.55 | A>Z 3.6, B>Z 9.2, C>Z 13.4 | Vce <= 1.33 V |
| typ | 125 | 299 | 2742 | 9.05 | 15.65 | A>Z 3.8, B>Z 9.8, C>Z 14.4 | Vce <= 1.38 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_and3_1 (typ 25 C, 1.2 V) |
|---|---|---|
| area (um2) | 1724 | 12.7 |
| delay (ps) | 14.55 | 103.0 (18.6 ps / 1 fF) |
| static power | 7.32 mW | 0.147 nW |
