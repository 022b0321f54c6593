# cml_oai21_x1

Function: `~((A1 | A2) & B1)`.
Family cml, drive x1; pins at the CML level.
Size 142.56 x 12.6 um (1796 um2).

## Pins

Input capacitance, typ 27 C, with the other inputs where the pin controls the output: large-signal (the charge an input edge moves over the swing, what the Liberty carries and a timing tool sums on a net) and small-signal (1 GHz AC at rest).

| pin | direction | capacitance, large-signal (fF) | small-signal (fF) |
|---|---|---|---|
| A1_P | input signal | 2.343 | 2.345 |
| A1_N | input signal | 2.328 | 2.346 |
| A2_P | input signal | 8.033 | 5.115 |
| A2_N | input signal | 8.071 | 5.17 |
| B1_P | input signal | 2.323 | 2.342 |
| B1_N | input signal | 2.347 | 2.346 |
| Z_P | output signal | - | - |
| Z_N | output signal | - | - |
| VB | input analog | - | - |
| VCC | inout power | - | - |
| VEE | inout ground | - | - |

## Schematic

From `schematics/cml_oai21_x1.cdl` (hand-written; the layout is checked against it):

```
* cml_oai21_x1 -- three-level series-gated CML OAI21, Z = ~((A1 | A2) & B1).
* Hand-written reference schematic for LVS; not derived from the layout.
* B1 at the bottom: B1 low pulls Z_N low (Z = 1); else A1 high pulls Z_P low, else A2 on top
* decides. QA1T hangs from Z_P through one diode, QB1F from Z_N through two. Substrate = VEE.
.SUBCKT cml_oai21_x1 A1_P A1_N A2_P A2_N B1_P B1_N Z_P Z_N VB VCC VEE
QFA1P VCC A1_P A1P2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSA1P A1P2 A1P2 A1P3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIA1P A1P3 VB A1PI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIA1P A1PI VEE VEE rppd w=0.5u l=1.875u
QFA1N VCC A1_N A1N2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSA1N A1N2 A1N2 A1N3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIA1N A1N3 VB A1NI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIA1N A1NI VEE VEE rppd w=0.5u l=1.875u
QFB1P VCC B1_P B1P2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSB1P B1P2 B1P2 B1P3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIB1P B1P3 VB B1PI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIB1P B1PI VEE VEE rppd w=0.5u l=1.875u
QFB1N VCC B1_N B1N2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSB1N B1N2 B1N2 B1N3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIB1N B1N3 VB B1NI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIB1N B1NI VEE VEE rppd w=0.5u l=1.875u
QA2T Z_P A2_P E2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA2F Z_N A2_N E2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA1F E2 A1N2 E1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA1T ZP1 A1P2 E1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1T E1 B1P3 E0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1F ZN2 B1N3 E0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QT E0 VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
QDP1 Z_P Z_P ZP1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QDN1 Z_N Z_N ZN1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QDN2 ZN1 ZN1 ZN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLP VCC Z_P VEE rppd w=2u l=1.66u
RLN VCC Z_N VEE rppd w=2u l=1.66u
.ENDS
```

## Layout

![layout](img/cml_oai21_x1.png)

## Waveforms

The extracted cell driving a copy of itself (or, for the converter, the pad's input), typ 27 C:

![waveforms](img/cml_oai21_x1_wave.png)

## Characterisation

Delay: largest of the arcs' cell_rise/fall at 15 ps input transition and the middle load; FO1: the bench's delay driving a copy of itself at the library slew.

| corner | T (C) | swing (mV) | VCC current, largest (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 202 | 1984 | 6.55 | 13.41 | A1>Z 8.6, A2>Z 3.6, B1>Z 11.8 | Vce <= 1.34 V |
| fast | 27 | 243 | 2404 | 7.93 | 13.93 | A1>Z 8.9, A2>Z 3.7, B1>Z 12.3 | Vce <= 1.40 V |
| fast | 125 | 303 | 3002 | 9.91 | 14.81 | A1>Z 9.5, A2>Z 3.9, B1>Z 13.2 | Vce <= 1.44 V |
| slow | -40 | 204 | 1724 | 5.69 | 17.59 | A1>Z 11.5, A2>Z 4.7, B1>Z 15.9 | Vce <= 1.35 V |
| slow | 27 | 242 | 2056 | 6.78 | 18.35 | A1>Z 12.0, A2>Z 4.9, B1>Z 16.6 | Vce <= 1.41 V |
| slow | 125 | 296 | 2518 | 8.31 | 19.71 | A1>Z 12.8, A2>Z 5.1, B1>Z 17.9 | Vce <= 1.43 V |
| typ | -40 | 204 | 1848 | 6.10 | 15.41 | A1>Z 10.0, A2>Z 4.1, B1>Z 13.8 | Vce <= 1.35 V |
| typ | 27 | 243 | 2220 | 7.33 | 16.03 | A1>Z 10.4, A2>Z 4.3, B1>Z 14.4 | Vce <= 1.40 V |
| typ | 125 | 300 | 2746 | 9.06 | 17.14 | A1>Z 11.1, A2>Z 4.5, B1>Z 15.4 | Vce <= 1.44 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_o21ai_1 (typ 25 C, 1.2 V) |
|---|---|---|
| area (um2) | 1796 | 9.1 |
| delay (ps) | 16.03 | 66.9 (18.6 ps / 1 fF) |
| static power | 7.33 mW | 0.127 nW |
