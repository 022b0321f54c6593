# ecl_buf_x1

Function: `A`.
Family ecl, drive x1; pins at the ECL level (one VBE below VCC).
Size 73.44 x 12.6 um (925 um2).

## Pins

Input capacitance, typ 27 C, with the other inputs where the pin controls the output: large-signal (the charge an input edge moves over the swing, what the Liberty carries and a timing tool sums on a net) and small-signal (1 GHz AC at rest).

| pin | direction | capacitance, large-signal (fF) | small-signal (fF) |
|---|---|---|---|
| A_P | input signal | 8.228 | 4.731 |
| A_N | input signal | 7.802 | 4.806 |
| Z_P | output signal | - | - |
| Z_N | output signal | - | - |
| VB | input analog | - | - |
| VCC | inout power | - | - |
| VEE | inout ground | - | - |

## Schematic

From `schematics/ecl_buf_x1.cdl` (hand-written; the layout is checked against it):

```
* ecl_buf_x1 -- ECL buffer, Z = A; pins one VBE below VCC.
* Hand-written reference schematic for LVS; not derived from the layout.
* The pair QA1/QA2 works into cascodes QC1/QC2 (bases on VCC) so that no transistor sees more
* than one VBE; emitter followers QF (with diode QS and current source QI) drive Z_P/Z_N.
.SUBCKT ecl_buf_x1 A_P A_N Z_P Z_N VB VCC VEE
QC1 YN VCC C1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA1 C1 A_P ET VEE npn13G2 le=0.9u we=0.07u Nx=1
QA2 C2 A_N ET VEE npn13G2 le=0.9u we=0.07u Nx=1
QC2 YP VCC C2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QT ET VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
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

![layout](img/ecl_buf_x1.png)

## Waveforms

The extracted cell driving a copy of itself (or, for the converter, the pad's input), typ 27 C:

![waveforms](img/ecl_buf_x1_wave.png)

## Characterisation

Delay: largest of the arcs' cell_rise/fall at 15 ps input transition and the middle load; FO1: the bench's delay driving a copy of itself at the library slew.

| corner | T (C) | swing (mV) | VCC current, largest (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 206 | 1455 | 4.80 | 6.42 | A>Z 5.2 | Vce <= 1.27 V |
| fast | 27 | 248 | 1760 | 5.81 | 6.61 | A>Z 5.4 | Vce <= 1.31 V |
| fast | 125 | 309 | 2194 | 7.24 | 6.90 | A>Z 5.8 | Vce <= 1.38 V |
| slow | -40 | 209 | 1256 | 4.15 | 8.41 | A>Z 7.1 | Vce <= 1.23 V |
| slow | 27 | 247 | 1497 | 4.94 | 8.69 | A>Z 7.4 | Vce <= 1.27 V |
| slow | 125 | 301 | 1831 | 6.04 | 9.17 | A>Z 8.0 | Vce <= 1.35 V |
| typ | -40 | 208 | 1350 | 4.46 | 7.39 | A>Z 6.1 | Vce <= 1.25 V |
| typ | 27 | 248 | 1620 | 5.35 | 7.62 | A>Z 6.4 | Vce <= 1.29 V |
| typ | 125 | 306 | 2001 | 6.60 | 8.00 | A>Z 6.8 | Vce <= 1.37 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_buf_1 (typ 25 C, 1.2 V) |
|---|---|---|
| area (um2) | 925 | 7.3 |
| delay (ps) | 7.62 | 52.7 (18.6 ps / 1 fF) |
| static power | 5.35 mW | 0.11 nW |
