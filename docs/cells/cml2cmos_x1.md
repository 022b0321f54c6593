# cml2cmos_x1

Function: `A`.
Family support, drive x1; pins at the CML level.
Size 156.96 x 12.6 um (1978 um2).

## Pins

Input capacitance, typ 27 C, with the other inputs where the pin controls the output: large-signal (the charge an input edge moves over the swing, what the Liberty carries and a timing tool sums on a net) and small-signal (1 GHz AC at rest).

| pin | direction | capacitance, large-signal (fF) | small-signal (fF) |
|---|---|---|---|
| A_P | input signal | 2.321 | 2.341 |
| A_N | input signal | 2.324 | 2.343 |
| Z | output signal | - | - |
| VB | input analog | - | - |
| VCC | inout power | - | - |
| VEE | inout ground | - | - |
| VDD | inout power | - | - |

## Schematic

From `schematics/cml2cmos_x1.cdl` (hand-written; the layout is checked against it):

```
* cml2cmos_x1 -- CML (level 1) to 1.2 V CMOS, output Z for a pad cell's input.
* Hand-written reference schematic for LVS; not derived from the layout.
* The npn pair (inputs one VBE down through EF chains, 0.5 mA tail) steers current into
* pmosHV diodes M1/M3; M2 mirrors into h, M4 into the nmos diode M5 whose mirror M6 pulls OUT
* down; h pulls OUT up through the clamp M7 (gate VG = VDD + VGS of MR3, fed by QR3-MR1-MR2).
* Keeper MK and inverters MN8/MP8, MN9/MP9 restore and drive Z. Substrate = VEE.
.SUBCKT cml2cmos_x1 A_P A_N Z VB VCC VEE VDD
QFAP VCC A_P AP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSAP AP2 AP2 AP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIAP AP3 VB API VEE npn13G2 le=0.9u we=0.07u Nx=1
RIAP API VEE VEE rppd w=0.5u l=1.875u
QFAN VCC A_N AN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSAN AN2 AN2 AN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIAN AN3 VB ANI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIAN ANI VEE VEE rppd w=0.5u l=1.875u
Q1 N1 AP2 ET VEE npn13G2 le=0.9u we=0.07u Nx=1
Q2 N2 AN2 ET VEE npn13G2 le=0.9u we=0.07u Nx=1
QT ET VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RT NT VEE VEE rppd w=1u l=2u
QR3 PR VB NR VEE npn13G2 le=0.9u we=0.07u Nx=1
RR NR VEE VEE rppd w=0.5u l=1.875u
MR1 PR PR VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1 m=1
MR2 VG PR VCC VCC sg13_hv_pmos w=0.4u l=0.45u ng=1 m=1
MR3 VG VG VDD VEE sg13_hv_nmos w=12u l=0.45u ng=6 m=1
M1 N1 N1 VCC VCC sg13_hv_pmos w=80u l=0.45u ng=16 m=1
M2 H N1 VCC VCC sg13_hv_pmos w=80u l=0.45u ng=16 m=1
M3 N2 N2 VCC VCC sg13_hv_pmos w=80u l=0.45u ng=16 m=1
M4 G N2 VCC VCC sg13_hv_pmos w=80u l=0.45u ng=16 m=1
M5 G G VEE VEE sg13_lv_nmos w=2u l=0.13u ng=1 m=1
M6 OUT G VEE VEE sg13_lv_nmos w=2u l=0.13u ng=1 m=1
M7 H VG OUT VEE sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MK OUT OUTB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
MN8 OUTB OUT VEE VEE sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP8 OUTB OUT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MN9 Z OUTB VEE VEE sg13_lv_nmos w=2u l=0.13u ng=1 m=1
MP9 Z OUTB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
.ENDS
```

## Layout

![layout](img/cml2cmos_x1.png)

## Waveforms

The extracted cell driving a copy of itself (or, for the converter, the pad's input), typ 27 C:

![waveforms](img/cml2cmos_x1_wave.png)

## Characterisation

Delay: largest of the arcs' cell_rise/fall at 15 ps input transition and the middle load; FO1: the bench's delay driving a copy of itself at the library slew.

| corner | T (C) | swing (mV) | VCC current, largest (uA) | power (mW) | delay (ps) | FO1 arcs (ps) | extra |
|---|---|---|---|---|---|---|---|
| fast | -40 | 1198 | 1878 | 6.16 | 658.12 | A>Z 622.1 | rate 800 MHz, 1.2 V nodes <= 1.251 V; Vce <= 1.38 V |
| fast | 27 | 1198 | 2268 | 7.44 | 676.48 | A>Z 581.5 | rate 800 MHz, 1.2 V nodes <= 1.261 V; Vce <= 1.39 V |
| fast | 125 | 1197 | 2821 | 9.26 | 797.71 | A>Z 619.5 | rate 400 MHz, 1.2 V nodes <= 1.269 V; Vce <= 1.38 V |
| slow | -40 | 1198 | 1633 | 5.36 | 840.61 | A>Z 815.0 | rate 800 MHz, 1.2 V nodes <= 1.246 V; Vce <= 1.26 V |
| slow | 27 | 1198 | 1941 | 6.37 | 884.67 | A>Z 768.5 | rate 400 MHz, 1.2 V nodes <= 1.254 V; Vce <= 1.27 V |
| slow | 125 | 1197 | 2369 | 7.78 | 1025.77 | A>Z 800.9 | rate 400 MHz, 1.2 V nodes <= 1.261 V; Vce <= 1.34 V |
| typ | -40 | 1198 | 1750 | 5.74 | 738.46 | A>Z 712.5 | rate 800 MHz, 1.2 V nodes <= 1.249 V; Vce <= 1.32 V |
| typ | 27 | 1198 | 2096 | 6.88 | 767.59 | A>Z 665.1 | rate 800 MHz, 1.2 V nodes <= 1.257 V; Vce <= 1.32 V |
| typ | 125 | 1197 | 2582 | 8.48 | 891.76 | A>Z 697.1 | rate 400 MHz, 1.2 V nodes <= 1.265 V; Vce <= 1.36 V |

## Beside the kit

No kit cell does this (the kit has no CML-to-CMOS converter).
