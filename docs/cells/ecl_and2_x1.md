# ecl_and2_x1

Function: `A & B` (NAND2: exchange Z_P and Z_N).
Family ecl, drive x1; pins at the ECL level (one VBE below VCC).
Size 125.28 x 12.6 um (1579 um2).

## Pins

Input capacitance, typ 27 C, with the other inputs where the pin controls the output: large-signal (the charge an input edge moves over the swing, what the Liberty carries and a timing tool sums on a net) and small-signal (1 GHz AC at rest).

| pin | direction | capacitance, large-signal (fF) | small-signal (fF) |
|---|---|---|---|
| A_P | input signal | 9.638 | 4.722 |
| A_N | input signal | 7.658 | 4.965 |
| B_P | input signal | 2.366 | 2.377 |
| B_N | input signal | 2.343 | 2.358 |
| Z_P | output signal | - | - |
| Z_N | output signal | - | - |
| VB | input analog | - | - |
| VCC | inout power | - | - |
| VEE | inout ground | - | - |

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

| corner | T (C) | swing (mV) | VCC current, largest (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 200 | 1978 | 6.53 | 11.32 | A>Z 5.9, B>Z 10.3 | Vce <= 1.31 V |
| fast | 27 | 241 | 2397 | 7.91 | 11.77 | A>Z 6.2, B>Z 10.8 | Vce <= 1.37 V |
| fast | 125 | 300 | 2993 | 9.88 | 12.44 | A>Z 6.6, B>Z 11.5 | Vce <= 1.39 V |
| slow | -40 | 203 | 1720 | 5.68 | 14.86 | A>Z 8.1, B>Z 13.9 | Vce <= 1.33 V |
| slow | 27 | 241 | 2051 | 6.77 | 15.52 | A>Z 8.5, B>Z 14.6 | Vce <= 1.38 V |
| slow | 125 | 293 | 2512 | 8.29 | 16.53 | A>Z 9.0, B>Z 15.7 | Vce <= 1.40 V |
| typ | -40 | 202 | 1843 | 6.08 | 13.03 | A>Z 7.0, B>Z 12.0 | Vce <= 1.32 V |
| typ | 27 | 242 | 2214 | 7.31 | 13.57 | A>Z 7.3, B>Z 12.6 | Vce <= 1.37 V |
| typ | 125 | 298 | 2739 | 9.04 | 14.40 | A>Z 7.8, B>Z 13.5 | Vce <= 1.40 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_and2_1 (typ 25 C, 1.2 V) |
|---|---|---|
| area (um2) | 1579 | 9.1 |
| delay (ps) | 13.57 | 70.9 (18.6 ps / 1 fF) |
| static power | 7.31 mW | 0.138 nW |
