# cml_div2_x1

Function: `Q toggles on every rising CK edge`.
Family cml, drive x1; pins at the CML level.
Size 131.52 x 12.6 um (1657 um2).

## Pins

Input capacitance, typ 27 C, with the other inputs where the pin controls the output: large-signal (the charge an input edge moves over the swing, what the Liberty carries and a timing tool sums on a net) and small-signal (1 GHz AC at rest).

| pin | direction | capacitance, large-signal (fF) | small-signal (fF) |
|---|---|---|---|
| CK_P | input signal | 2.357 | 2.306 |
| CK_N | input signal | 2.362 | 2.357 |
| Q_P | output signal | - | - |
| Q_N | output signal | - | - |
| VB | input analog | - | - |
| VCC | inout power | - | - |
| VEE | inout ground | - | - |

## Schematic

From `schematics/cml_div2_x1.cdl` (hand-written; the layout is checked against it):

```
* cml_div2_x1 -- CML divide-by-two: master latch (transparent on CK low) and slave latch
* (transparent on CK high), the slave's inverted output fed back to the master: Q toggles on
* every rising CK edge. Hand-written reference schematic for LVS; not derived from the layout.
* One pair of clock chains serves both latches. Substrate = VEE.
.SUBCKT cml_div2_x1 CK_P CK_N Q_P Q_N VB VCC VEE
QFCKP VCC CK_P CKP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSCKP CKP2 CKP2 CKP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QICKP CKP3 VB CKPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RICKP CKPI VEE VEE rppd w=0.5u l=1.875u
QFCKN VCC CK_N CKN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSCKN CKN2 CKN2 CKN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QICKN CKN3 VB CKNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RICKN CKNI VEE VEE rppd w=0.5u l=1.875u
* master: samples Q_N while CK is low
QMD1 MN Q_N MED VEE npn13G2 le=0.9u we=0.07u Nx=1
QMD2 MP Q_P MED VEE npn13G2 le=0.9u we=0.07u Nx=1
QMH1 MN MP MEH VEE npn13G2 le=0.9u we=0.07u Nx=1
QMH2 MP MN MEH VEE npn13G2 le=0.9u we=0.07u Nx=1
QMC1 MED CKN2 MEC VEE npn13G2 le=0.9u we=0.07u Nx=1
QMC2 MEH CKP2 MEC VEE npn13G2 le=0.9u we=0.07u Nx=1
QMT MEC VB MNT VEE npn13G2 le=0.9u we=0.07u Nx=1
RME MNT VEE VEE rppd w=2u l=2.045u
RMLN VCC MN VEE rppd w=2u l=1.66u
RMLP VCC MP VEE rppd w=2u l=1.66u
* slave: samples the master while CK is high
QSD1 Q_N MP SED VEE npn13G2 le=0.9u we=0.07u Nx=1
QSD2 Q_P MN SED VEE npn13G2 le=0.9u we=0.07u Nx=1
QSH1 Q_N Q_P SEH VEE npn13G2 le=0.9u we=0.07u Nx=1
QSH2 Q_P Q_N SEH VEE npn13G2 le=0.9u we=0.07u Nx=1
QSC1 SED CKP2 SEC VEE npn13G2 le=0.9u we=0.07u Nx=1
QSC2 SEH CKN2 SEC VEE npn13G2 le=0.9u we=0.07u Nx=1
QST SEC VB SNT VEE npn13G2 le=0.9u we=0.07u Nx=1
RSE SNT VEE VEE rppd w=2u l=2.045u
RSLN VCC Q_N VEE rppd w=2u l=1.66u
RSLP VCC Q_P VEE rppd w=2u l=1.66u
.ENDS
```

## Layout

![layout](img/cml_div2_x1.png)

## Waveforms

The extracted cell driving a copy of itself (or, for the converter, the pad's input), typ 27 C:

![waveforms](img/cml_div2_x1_wave.png)

## Characterisation

Delay: largest of the arcs' cell_rise/fall at 15 ps input transition and the middle load; FO1: the bench's delay driving a copy of itself at the library slew.

| corner | T (C) | swing (mV) | VCC current, largest (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 203 | 2341 | 7.73 | 14.25 | CK>Q 13.2 | toggles to 55 GHz; Vce <= 1.27 V |
| fast | 27 | 244 | 2830 | 9.34 | 14.74 | CK>Q 13.6 | toggles to 52.5 GHz; Vce <= 1.31 V |
| fast | 125 | 303 | 3524 | 11.63 | 15.52 | CK>Q 14.4 | toggles to 47.5 GHz; Vce <= 1.38 V |
| slow | -40 | 205 | 2016 | 6.65 | 18.82 | CK>Q 17.8 | toggles to 42.5 GHz; Vce <= 1.23 V |
| slow | 27 | 242 | 2400 | 7.92 | 19.52 | CK>Q 18.5 | toggles to 35 GHz; Vce <= 1.27 V |
| slow | 125 | 293 | 2932 | 9.68 | 20.70 | CK>Q 19.7 | toggles to 30 GHz; Vce <= 1.34 V |
| typ | -40 | 204 | 2170 | 7.16 | 16.45 | CK>Q 15.4 | toggles to 47.5 GHz; Vce <= 1.25 V |
| typ | 27 | 244 | 2602 | 8.59 | 17.03 | CK>Q 16.0 | toggles to 45 GHz; Vce <= 1.29 V |
| typ | 125 | 300 | 3210 | 10.59 | 18.00 | CK>Q 17.0 | toggles to 40 GHz; Vce <= 1.36 V |

## Beside the kit

| | this cell (typ 27 C, 3.3 V) | sg13g2_dfrbp_1 (typ 25 C, 1.2 V) |
|---|---|---|
| area (um2) | 1657 | 52.6 |
| delay (ps) | 17.03 | 242.1 (18.6 ps / 1 fF) |
| static power | 8.59 mW | 0.567 nW |
