# cml_and2_x2

Function: `A & B` (NAND2: exchange Z_P and Z_N).
Family cml, drive x2; pins at the CML level.
Size 93.6 x 12.6 um (1179 um2).

## Pins

Input capacitance, typ 27 C, with the other inputs where the pin controls the output: large-signal (the charge an input edge moves over the swing, what the Liberty carries and a timing tool sums on a net) and small-signal (1 GHz AC at rest).

| pin | direction | capacitance, large-signal (fF) | small-signal (fF) |
|---|---|---|---|
| A_P | input signal | 15.756 | 9.892 |
| A_N | input signal | 15.754 | 9.948 |
| B_P | input signal | 2.367 | 2.356 |
| B_N | input signal | 2.365 | 2.354 |
| Z_P | output signal | - | - |
| Z_N | output signal | - | - |
| VB | input analog | - | - |
| VCC | inout power | - | - |
| VEE | inout ground | - | - |

## Schematic

From `schematics/cml_and2_x2.cdl` (hand-written; the layout is checked against it):

```
* cml_and2_x2 -- two-level series-gated CML AND2, drive x2 (2 mA tail), Z = A & B.
* Hand-written reference schematic for LVS; not derived from the layout.
* As cml_and2_x1 with the stack, tail and bypass diode at Nx=2, loads and RE twice as wide,
* and the B chains at 0.6 mA (current-source rppd 1 um wide).
.SUBCKT cml_and2_x2 A_P A_N B_P B_N Z_P Z_N VB VCC VEE
QFBP VCC B_P BP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSBP BP2 BP2 BP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBP BP3 VB BPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBP BPI VEE VEE rppd w=1u l=1.75u
QFBN VCC B_N BN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSBN BN2 BN2 BN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBN BN3 VB BNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBN BNI VEE VEE rppd w=1u l=1.75u
QA1 Z_N A_P EU VEE npn13G2 le=0.9u we=0.07u Nx=2
QA2 Z_P A_N EU VEE npn13G2 le=0.9u we=0.07u Nx=2
QB1 EU BP2 EL VEE npn13G2 le=0.9u we=0.07u Nx=2
QB2 ZPD1 BN2 EL VEE npn13G2 le=0.9u we=0.07u Nx=2
QDP Z_P Z_P ZPD1 VEE npn13G2 le=0.9u we=0.07u Nx=2
QT EL VB NT VEE npn13G2 le=0.9u we=0.07u Nx=2
RE NT VEE VEE rppd w=4u l=2.04u
RLN VCC Z_N VEE rppd w=4u l=1.655u
RLP VCC Z_P VEE rppd w=4u l=1.655u
.ENDS
```

## Layout

![layout](img/cml_and2_x2.png)

## Waveforms

The extracted cell driving a copy of itself (or, for the converter, the pad's input), typ 27 C:

![waveforms](img/cml_and2_x2_wave.png)

## Characterisation

Delay: largest of the arcs' cell_rise/fall at 15 ps input transition and the middle load; FO1: the bench's delay driving a copy of itself at the library slew.

| corner | T (C) | swing (mV) | VCC current, largest (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 204 | 2853 | 9.41 | 7.15 | A>Z 2.7, B>Z 6.5 | Vce <= 1.25 V |
| fast | 27 | 245 | 3447 | 11.38 | 7.42 | A>Z 2.8, B>Z 6.8 | Vce <= 1.28 V |
| fast | 125 | 305 | 4289 | 14.15 | 7.89 | A>Z 3.0, B>Z 7.3 | Vce <= 1.35 V |
| slow | -40 | 206 | 2458 | 8.11 | 9.51 | A>Z 3.7, B>Z 8.9 | Vce <= 1.21 V |
| slow | 27 | 244 | 2923 | 9.65 | 9.90 | A>Z 3.8, B>Z 9.3 | Vce <= 1.25 V |
| slow | 125 | 297 | 3566 | 11.77 | 10.62 | A>Z 4.1, B>Z 10.0 | Vce <= 1.31 V |
| typ | -40 | 205 | 2645 | 8.73 | 8.30 | A>Z 3.2, B>Z 7.6 | Vce <= 1.23 V |
| typ | 27 | 245 | 3170 | 10.46 | 8.62 | A>Z 3.3, B>Z 8.0 | Vce <= 1.27 V |
| typ | 125 | 302 | 3906 | 12.89 | 9.21 | A>Z 3.6, B>Z 8.6 | Vce <= 1.33 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_and2_2 (typ 25 C, 1.2 V) |
|---|---|---|
| area (um2) | 1179 | 10.9 |
| delay (ps) | 8.62 | 86.4 (18.6 ps / 1 fF) |
| static power | 10.46 mW | 0.21 nW |
