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
