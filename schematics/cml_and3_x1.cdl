* cml_and3_x1 -- three-level series-gated CML AND3, Z = A & B & C.
* Hand-written reference schematic for LVS; not derived from the layout.
* A on top, B one VBE down (EF of its chain), C two VBE down (diode of its chain). The tail
* current reaches Z_N only through QA1-QB1-QC1. QB2 and QC2 reach Z_P through one and two
* series diodes (QD1, QD2). Substrate = VEE.
.SUBCKT cml_and3_x1 A_P A_N B_P B_N C_P C_N Z_P Z_N VB VCC VEE
QFBP VCC B_P BP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSBP BP2 BP2 BP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBP BP3 VB BPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBP BPI VEE VEE rppd w=0.5u l=1.875u
QFBN VCC B_N BN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSBN BN2 BN2 BN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBN BN3 VB BNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBN BNI VEE VEE rppd w=0.5u l=1.875u
QFCP VCC C_P CP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSCP CP2 CP2 CP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QICP CP3 VB CPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RICP CPI VEE VEE rppd w=0.5u l=1.875u
QFCN VCC C_N CN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSCN CN2 CN2 CN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QICN CN3 VB CNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RICN CNI VEE VEE rppd w=0.5u l=1.875u
QA1 Z_N A_P E2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA2 Z_P A_N E2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1 E2 BP2 E1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB2 M1 BN2 E1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QC1 E1 CP3 E0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QC2 M2 CN3 E0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QT E0 VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
QD1 Z_P Z_P M1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QD2 M1 M1 M2 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLN VCC Z_N VEE rppd w=2u l=1.66u
RLP VCC Z_P VEE rppd w=2u l=1.66u
.ENDS
