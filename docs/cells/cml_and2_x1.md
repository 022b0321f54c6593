# cml_and2_x1

Function: `A & B` (NAND2: exchange Z_P and Z_N).
Family cml, drive x1; pins at the CML level.
Size 79.2 x 12.6 um (998 um2).

## Pins

Input capacitance, typ 27 C, with the other inputs where the pin controls the output: large-signal (the charge an input edge moves over the swing, what the Liberty carries and a timing tool sums on a net) and small-signal (1 GHz AC at rest).

| pin | direction | capacitance, large-signal (fF) | small-signal (fF) |
|---|---|---|---|
| A_P | input signal | 8.1 | 5.116 |
| A_N | input signal | 8.144 | 5.171 |
| B_P | input signal | 2.328 | 2.34 |
| B_N | input signal | 2.329 | 2.338 |
| Z_P | output signal | - | - |
| Z_N | output signal | - | - |
| VB | input analog | - | - |
| VCC | inout power | - | - |
| VEE | inout ground | - | - |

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

| corner | T (C) | swing (mV) | VCC current, largest (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 207 | 1456 | 4.81 | 7.86 | A>Z 2.9, B>Z 6.5 | Vce <= 1.27 V |
| fast | 27 | 249 | 1762 | 5.81 | 8.14 | A>Z 3.0, B>Z 6.8 | Vce <= 1.31 V |
| fast | 125 | 310 | 2195 | 7.24 | 8.63 | A>Z 3.2, B>Z 7.3 | Vce <= 1.38 V |
| slow | -40 | 209 | 1257 | 4.15 | 10.26 | A>Z 3.9, B>Z 8.9 | Vce <= 1.23 V |
| slow | 27 | 248 | 1497 | 4.94 | 10.69 | A>Z 4.0, B>Z 9.3 | Vce <= 1.27 V |
| slow | 125 | 302 | 1830 | 6.04 | 11.44 | A>Z 4.3, B>Z 10.1 | Vce <= 1.35 V |
| typ | -40 | 209 | 1351 | 4.46 | 9.02 | A>Z 3.4, B>Z 7.7 | Vce <= 1.25 V |
| typ | 27 | 249 | 1621 | 5.35 | 9.37 | A>Z 3.5, B>Z 8.0 | Vce <= 1.29 V |
| typ | 125 | 307 | 2001 | 6.60 | 9.98 | A>Z 3.7, B>Z 8.6 | Vce <= 1.37 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_and2_1 (typ 25 C, 1.2 V) |
|---|---|---|
| area (um2) | 998 | 9.1 |
| delay (ps) | 9.37 | 70.9 (18.6 ps / 1 fF) |
| static power | 5.35 mW | 0.138 nW |
