# cml_latch_x1

Function: `Q follows D while CK is high, holds while CK is low`.
Family cml, drive x1; pins at the CML level.
Size 86.88 x 12.6 um (1095 um2).

## Pins

Input capacitance, typ 27 C, with the other inputs where the pin controls the output: large-signal (the charge an input edge moves over the swing, what the Liberty carries and a timing tool sums on a net) and small-signal (1 GHz AC at rest).

| pin | direction | capacitance, large-signal (fF) | small-signal (fF) |
|---|---|---|---|
| D_P | input signal | 8.083 | 5.116 |
| D_N | input signal | 8.14 | 5.171 |
| CK_P | input signal | 2.328 | 2.342 |
| CK_N | input signal | 2.332 | 2.345 |
| Q_P | output signal | - | - |
| Q_N | output signal | - | - |
| VB | input analog | - | - |
| VCC | inout power | - | - |
| VEE | inout ground | - | - |

## Schematic

From `schematics/cml_latch_x1.cdl` (hand-written; the layout is checked against it):

```
* cml_latch_x1 -- series-gated CML D latch (thesis fig. 3.31): transparent while CK is high.
* Hand-written reference schematic for LVS; not derived from the layout.
* CK one VBE down (chains) steers the tail into the sample pair QD1/QD2 (D to Q) or the hold
* pair QH1/QH2 (bases cross-coupled on the outputs). Substrate = VEE.
.SUBCKT cml_latch_x1 D_P D_N CK_P CK_N Q_P Q_N VB VCC VEE
QFCKP VCC CK_P CKP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSCKP CKP2 CKP2 CKP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QICKP CKP3 VB CKPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RICKP CKPI VEE VEE rppd w=0.5u l=1.875u
QFCKN VCC CK_N CKN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSCKN CKN2 CKN2 CKN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QICKN CKN3 VB CKNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RICKN CKNI VEE VEE rppd w=0.5u l=1.875u
QD1 Q_N D_P ED VEE npn13G2 le=0.9u we=0.07u Nx=1
QD2 Q_P D_N ED VEE npn13G2 le=0.9u we=0.07u Nx=1
QH1 Q_N Q_P EH VEE npn13G2 le=0.9u we=0.07u Nx=1
QH2 Q_P Q_N EH VEE npn13G2 le=0.9u we=0.07u Nx=1
QC1 ED CKP2 EC VEE npn13G2 le=0.9u we=0.07u Nx=1
QC2 EH CKN2 EC VEE npn13G2 le=0.9u we=0.07u Nx=1
QT EC VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
RLN VCC Q_N VEE rppd w=2u l=1.66u
RLP VCC Q_P VEE rppd w=2u l=1.66u
.ENDS
```

## Layout

![layout](img/cml_latch_x1.png)

## Waveforms

The extracted cell driving a copy of itself (or, for the converter, the pad's input), typ 27 C:

![waveforms](img/cml_latch_x1_wave.png)

## Characterisation

Delay: largest of the arcs' cell_rise/fall at 15 ps input transition and the middle load; FO1: the bench's delay driving a copy of itself at the library slew.

| corner | T (C) | swing (mV) | VCC current, largest (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 206 | 1454 | 4.80 | 10.23 | CK>Q 9.1, D>Q 4.7 | setup 0.5 / hold -0.5 ps; Vce <= 1.27 V |
| fast | 27 | 248 | 1759 | 5.80 | 10.61 | CK>Q 9.5, D>Q 4.8 | setup 0.5 / hold -0.5 ps; Vce <= 1.31 V |
| fast | 125 | 309 | 2192 | 7.23 | 11.16 | CK>Q 10.0, D>Q 5.1 | setup -0.5 / hold 0.5 ps; Vce <= 1.38 V |
| slow | -40 | 208 | 1255 | 4.14 | 13.45 | CK>Q 12.5, D>Q 6.2 | setup 0.5 / hold -0.5 ps; Vce <= 1.23 V |
| slow | 27 | 247 | 1495 | 4.93 | 13.96 | CK>Q 12.9, D>Q 6.4 | setup 0.5 / hold -0.5 ps; Vce <= 1.27 V |
| slow | 125 | 301 | 1828 | 6.03 | 14.80 | CK>Q 13.8, D>Q 6.8 | setup -0.5 / hold 0.5 ps; Vce <= 1.35 V |
| typ | -40 | 208 | 1349 | 4.45 | 11.78 | CK>Q 10.7, D>Q 5.5 | setup 0.5 / hold -0.5 ps; Vce <= 1.25 V |
| typ | 27 | 248 | 1619 | 5.34 | 12.20 | CK>Q 11.1, D>Q 5.6 | setup 0.5 / hold -0.5 ps; Vce <= 1.29 V |
| typ | 125 | 306 | 1999 | 6.60 | 12.91 | CK>Q 11.8, D>Q 5.9 | setup -0.5 / hold 0.5 ps; Vce <= 1.37 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_dlhq_1 (typ 25 C, 1.2 V) |
|---|---|---|
| area (um2) | 1095 | 30.8 |
| delay (ps) | 12.20 | 176.5 (18.6 ps / 1 fF) |
| static power | 5.34 mW | 0.369 nW |
