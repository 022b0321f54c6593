# ecl_and2_x1

Function: `A & B` (NAND2: exchange Z_P and Z_N).
Family ecl, drive x1; pins at the ECL level (one VBE below VCC).
Size 125.28 x 12.6 um (1579 um2).

## Pins

| pin | direction | capacitance typ 27 C (fF) |
|---|---|---|
| A_P | input signal | 4.071 |
| A_N | input signal | 4.525 |
| B_P | input signal | 2.325 |
| B_N | input signal | 2.299 |
| Z_P | output signal | - |
| Z_N | output signal | - |
| VB | input analog | - |
| VCC | inout power | - |
| VEE | inout ground | - |

## Schematic

From `schematics/ecl_and2_x1.cdl` (hand-written; the layout is checked against it):

```
* ecl_and2_x1 -- ECL AND2, Z = A & B; pins one VBE below VCC.
* Hand-written reference schematic for LVS; not derived from the layout.
* A on the cascoded top pair; B one more VBE down through an emitter follower per rail
* (no diode needed: the follower's current source already sits at 3.3 - 2 VBE - V_RE).
* QB2 hangs from the cascode node C2 through diode QD. Emitter-follower outputs.
.SUBCKT ecl_and2_x1 A_P A_N B_P B_N Z_P Z_N VB VCC VEE
* the input followers of the lower level hang from VCM, one diode below VCC, so that they see
* one VBE rather than two
QVD VCC VCC VCM VEE npn13G2 le=0.9u we=0.07u Nx=1
QFBP VCM B_P BP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBP BP3 VB BPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBP BPI VEE VEE rppd w=0.5u l=1.875u
QFBN VCM B_N BN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBN BN3 VB BNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBN BNI VEE VEE rppd w=0.5u l=1.875u
QC1 YN VCC C1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA1 C1 A_P EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QA2 C2 A_N EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QC2 YP VCC C2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1 EU BP3 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QB2 C2D BN3 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QD C2 C2 C2D VEE npn13G2 le=0.9u we=0.07u Nx=1
QT EL VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
RLN VCC YN VEE rppd w=2u l=1.66u
RLP VCC YP VEE rppd w=2u l=1.66u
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

![layout](img/ecl_and2_x1.png)

## Waveforms

The extracted cell driving a copy of itself (or, for the converter, the pad's input), typ 27 C:

![waveforms](img/ecl_and2_x1_wave.png)

## Characterisation

Delay: largest of the arcs' cell_rise/fall at 15 ps input transition and the middle load; FO1: the bench's delay driving a copy of itself at the library slew.

| corner | T (C) | swing (mV) | current (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 200 | 2003 | 6.61 | 10.91 | A>Z 6.1, B>Z 10.2 | Vce <= 1.30 V |
| fast | 27 | 242 | 2444 | 8.06 | 11.39 | A>Z 6.4, B>Z 10.7 | Vce <= 1.36 V |
| fast | 125 | 304 | 3071 | 10.13 | 12.14 | A>Z 6.7, B>Z 11.4 | Vce <= 1.42 V |
| slow | -40 | 203 | 1744 | 5.76 | 14.55 | A>Z 8.4, B>Z 14.0 | Vce <= 1.31 V |
| slow | 27 | 242 | 2090 | 6.90 | 15.25 | A>Z 8.7, B>Z 14.7 | Vce <= 1.39 V |
| slow | 125 | 297 | 2571 | 8.48 | 16.32 | A>Z 9.2, B>Z 15.8 | Vce <= 1.45 V |
| typ | -40 | 202 | 1868 | 6.16 | 12.66 | A>Z 7.2, B>Z 12.0 | Vce <= 1.30 V |
| typ | 27 | 243 | 2257 | 7.45 | 13.26 | A>Z 7.5, B>Z 12.6 | Vce <= 1.37 V |
| typ | 125 | 301 | 2806 | 9.26 | 14.16 | A>Z 7.9, B>Z 13.5 | Vce <= 1.44 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_and2_1 (typ 25 C, 1.2 V) |
|---|---|---|
| area (um2) | 1579 | 9.1 |
| delay (ps) | 13.26 | 70.9 (18.6 ps / 1 fF) |
| static power | 7.45 mW | 0.138 nW |
