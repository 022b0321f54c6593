* cml_nand4_x1 -- compound CML NAND4, Z = ~(A & B & C & D).
* Hand-written reference schematic for LVS; not derived from the layout.
* Stage 1: X = A & B & C, a three-level stack (B one VBE down, C two), own loads and tail.
* Stage 2: Z = ~(X & D), two levels: X on top, D one VBE down; the true path pulls Z_P low.
.SUBCKT cml_nand4_x1 A_P A_N B_P B_N C_P C_N D_P D_N Z_P Z_N VB VCC VEE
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
* stage 1: X = A & B & C
QA1 XN A_P E2X VEE npn13G2 le=0.9u we=0.07u Nx=1
QA2 XP A_N E2X VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1 E2X BP2 E1X VEE npn13G2 le=0.9u we=0.07u Nx=1
QB2 XM1 BN2 E1X VEE npn13G2 le=0.9u we=0.07u Nx=1
QC1 E1X CP3 E0X VEE npn13G2 le=0.9u we=0.07u Nx=1
QC2 XM2 CN3 E0X VEE npn13G2 le=0.9u we=0.07u Nx=1
QTX E0X VB NTX VEE npn13G2 le=0.9u we=0.07u Nx=1
REX NTX VEE VEE rppd w=2u l=2.045u
QDX1 XP XP XM1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QDX2 XM1 XM1 XM2 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLXN VCC XN VEE rppd w=2u l=1.66u
RLXP VCC XP VEE rppd w=2u l=1.66u
* D shifted down one VBE
QFDP VCC D_P DP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSDP DP2 DP2 DP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIDP DP3 VB DPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIDP DPI VEE VEE rppd w=0.5u l=1.875u
QFDN VCC D_N DN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSDN DN2 DN2 DN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIDN DN3 VB DNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIDN DNI VEE VEE rppd w=0.5u l=1.875u
* stage 2: Z = ~(X & D)
QY1 Z_P XP EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QY2 Z_N XN EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QY3 EU DP2 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QY4 ZN1 DN2 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QT EL VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
QDN1 Z_N Z_N ZN1 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLP VCC Z_P VEE rppd w=2u l=1.66u
RLN VCC Z_N VEE rppd w=2u l=1.66u
.ENDS
