# ecl_aoi21_x1

Function: `~((A1 & A2) | B1)`.
Family ecl, drive x1; pins at the ECL level (one VBE below VCC).
Size 244.8 x 12.6 um (3084 um2).

## Pins

Input capacitance, typ 27 C, with the other inputs where the pin controls the output: large-signal (the charge an input edge moves over the swing, what the Liberty carries and a timing tool sums on a net) and small-signal (1 GHz AC at rest).

| pin | direction | capacitance, large-signal (fF) | small-signal (fF) |
|---|---|---|---|
| A1_P | input signal | 9.668 | 4.721 |
| A1_N | input signal | 7.674 | 4.988 |
| A2_P | input signal | 2.39 | 2.397 |
| A2_N | input signal | 2.349 | 2.382 |
| B1_P | input signal | 2.373 | 2.393 |
| B1_N | input signal | 2.364 | 2.389 |
| Z_P | output signal | - | - |
| Z_N | output signal | - | - |
| VB | input analog | - | - |
| VCC | inout power | - | - |
| VEE | inout ground | - | - |

## Schematic

From `schematics/ecl_aoi21_x1.cdl` (hand-written; the layout is checked against it):

```
* ecl_aoi21_x1 -- compound ECL AOI21, Z = ~((A1 & A2) | B1); pins one VBE below VCC.
* Hand-written reference schematic for LVS; not derived from the layout.
* Stage 1: X = A1 & A2 as in ecl_and2 (collectors XN/XP), followed down to the ECL level (XEP/XEN).
* Stage 2: Z = ~(X | B1): X on the cascoded top pair, B1 one more VBE down; B1 high steers the
* current through diode QD2 into the cascode that pulls YP (and so Z_P) low.
.SUBCKT ecl_aoi21_x1 A1_P A1_N A2_P A2_N B1_P B1_N Z_P Z_N VB VCC VEE
* the input followers of the lower level hang from VCM, one diode below VCC, so that they see
* one VBE rather than two
QVD VCC VCC VCM VEE npn13G2 le=0.9u we=0.07u Nx=1
QFA2P VCM A2_P A2P3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIA2P A2P3 VB A2PI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIA2P A2PI VEE VEE rppd w=0.5u l=1.875u
QFA2N VCM A2_N A2N3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIA2N A2N3 VB A2NI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIA2N A2NI VEE VEE rppd w=0.5u l=1.875u
QC11 XN VCC C11 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA11 C11 A1_P EU1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA12 C12 A1_N EU1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QC12 XP VCC C12 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA21 EU1 A2P3 EL1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA22 C12D A2N3 EL1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QD1 C12 C12 C12D VEE npn13G2 le=0.9u we=0.07u Nx=1
QT1 EL1 VB NT1 VEE npn13G2 le=0.9u we=0.07u Nx=1
RE1 NT1 VEE VEE rppd w=2u l=2.045u
RLXN VCC XN VEE rppd w=2u l=1.66u
RLXP VCC XP VEE rppd w=2u l=1.66u
QFXP VCC XP XEP VEE npn13G2 le=0.9u we=0.07u Nx=1
QSXP XEP XEP XEP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIXP XEP3 VB XEPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIXP XEPI VEE VEE rppd w=0.5u l=1.875u
QFXN VCC XN XEN VEE npn13G2 le=0.9u we=0.07u Nx=1
QSXN XEN XEN XEN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIXN XEN3 VB XENI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIXN XENI VEE VEE rppd w=0.5u l=1.875u
QFB1P VCM B1_P B1P3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIB1P B1P3 VB B1PI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIB1P B1PI VEE VEE rppd w=0.5u l=1.875u
QFB1N VCM B1_N B1N3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIB1N B1N3 VB B1NI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIB1N B1NI VEE VEE rppd w=0.5u l=1.875u
QC21 YP VCC C21 VEE npn13G2 le=0.9u we=0.07u Nx=1
QX1 C21 XEP EU2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QX2 C22 XEN EU2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QC22 YN VCC C22 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1F EU2 B1N3 EL2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1T C21D B1P3 EL2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QD2 C21 C21 C21D VEE npn13G2 le=0.9u we=0.07u Nx=1
QT2 EL2 VB NT2 VEE npn13G2 le=0.9u we=0.07u Nx=1
RE2 NT2 VEE VEE rppd w=2u l=2.045u
RLYN VCC YN VEE rppd w=2u l=1.66u
RLYP VCC YP VEE rppd w=2u l=1.66u
QFP VCC YP Z_P VEE npn13G2 le=0.9u we=0.07u Nx=1
QSP Z_P Z_P ZP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIP ZP3 VB ZPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIP ZPI VEE VEE rppd w=0.5u l=1.875u
QFN VCC YN Z_N VEE npn13G2 le=0.9u we=0.07u Nx=1
QSN Z_N Z_N ZN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIN ZN3 VB ZNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIN ZNI VEE VEE rppd w=0.5u l=1.875u
.ENDS
```

## Layout

![layout](img/ecl_aoi21_x1.png)

## Waveforms

The extracted cell driving a copy of itself (or, for the converter, the pad's input), typ 27 C:

![waveforms](img/ecl_aoi21_x1_wave.png)

## Characterisation

Delay: largest of the arcs' cell_rise/fall at 15 ps input transition and the middle load; FO1: the bench's delay driving a copy of itself at the library slew.

| corner | T (C) | swing (mV) | VCC current, largest (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 191 | 3868 | 12.76 | 20.53 | A1>Z 15.7, A2>Z 19.6, B1>Z 11.0 | Vce <= 1.29 V |
| fast | 27 | 230 | 4686 | 15.47 | 21.35 | A1>Z 16.3, A2>Z 20.5, B1>Z 11.5 | Vce <= 1.34 V |
| fast | 125 | 286 | 5850 | 19.31 | 22.58 | A1>Z 17.2, A2>Z 21.7, B1>Z 12.1 | Vce <= 1.38 V |
| slow | -40 | 195 | 3374 | 11.14 | 27.01 | A1>Z 21.0, A2>Z 26.2, B1>Z 14.8 | Vce <= 1.32 V |
| slow | 27 | 231 | 4020 | 13.27 | 28.23 | A1>Z 21.9, A2>Z 27.4, B1>Z 15.4 | Vce <= 1.36 V |
| slow | 125 | 281 | 4918 | 16.23 | 30.14 | A1>Z 23.2, A2>Z 29.3, B1>Z 16.4 | Vce <= 1.38 V |
| typ | -40 | 194 | 3610 | 11.91 | 23.65 | A1>Z 18.3, A2>Z 22.8, B1>Z 12.8 | Vce <= 1.31 V |
| typ | 27 | 231 | 4336 | 14.31 | 24.66 | A1>Z 19.0, A2>Z 23.8, B1>Z 13.3 | Vce <= 1.35 V |
| typ | 125 | 285 | 5360 | 17.69 | 26.19 | A1>Z 20.1, A2>Z 25.4, B1>Z 14.2 | Vce <= 1.37 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_a21oi_1 (typ 25 C, 1.2 V) |
|---|---|---|
| area (um2) | 3084 | 9.1 |
| delay (ps) | 24.66 | 54.9 (18.6 ps / 1 fF) |
| static power | 14.31 mW | 0.114 nW |
