* cml_nor6_x1 -- compound CML NOR6, Z = ~(A | B | C | D | E | F).
* Hand-written reference schematic for LVS; not derived from the layout.
* X = A | B | C and Y = D | E | F are three-level stacks (De Morgan: the current reaches
* XP/YP only when all three inputs are low); Z = ~(X | Y) is two levels, X on top, Y one
* VBE down (chains on YP/YN): Y high or X high pulls Z_P low.
.SUBCKT cml_nor6_x1 A_P A_N B_P B_N C_P C_N D_P D_N E_P E_N F_P F_N Z_P Z_N VB VCC VEE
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
QFEP VCC E_P EP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSEP EP2 EP2 EP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIEP EP3 VB EPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIEP EPI VEE VEE rppd w=0.5u l=1.875u
QFEN VCC E_N EN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSEN EN2 EN2 EN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIEN EN3 VB ENI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIEN ENI VEE VEE rppd w=0.5u l=1.875u
QFFP VCC F_P FP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSFP FP2 FP2 FP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIFP FP3 VB FPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIFP FPI VEE VEE rppd w=0.5u l=1.875u
QFFN VCC F_N FN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSFN FN2 FN2 FN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIFN FN3 VB FNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIFN FNI VEE VEE rppd w=0.5u l=1.875u
QFYP VCC YP YP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSYP YP2 YP2 YP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIYP YP3 VB YPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIYP YPI VEE VEE rppd w=0.5u l=1.875u
QFYN VCC YN YN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSYN YN2 YN2 YN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIYN YN3 VB YNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIYN YNI VEE VEE rppd w=0.5u l=1.875u
* X = A | B | C
QXA1 XP A_N XE2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QXA2 XN A_P XE2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QXB1 XE2 BN2 XE1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QXB2 XM1 BP2 XE1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QXC1 XE1 CN3 XE0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QXC2 XM2 CP3 XE0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QTX XE0 VB NTX VEE npn13G2 le=0.9u we=0.07u Nx=1
REX NTX VEE VEE rppd w=2u l=2.045u
QDX1 XN XN XM1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QDX2 XM1 XM1 XM2 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLXP VCC XP VEE rppd w=2u l=1.66u
RLXN VCC XN VEE rppd w=2u l=1.66u
* Y = D | E | F
QYD1 YP D_N YE2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QYD2 YN D_P YE2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QYE1 YE2 EN2 YE1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QYE2 YM1 EP2 YE1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QYF1 YE1 FN3 YE0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QYF2 YM2 FP3 YE0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QTY YE0 VB NTY VEE npn13G2 le=0.9u we=0.07u Nx=1
REY NTY VEE VEE rppd w=2u l=2.045u
QDY1 YN YN YM1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QDY2 YM1 YM1 YM2 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLYP VCC YP VEE rppd w=2u l=1.66u
RLYN VCC YN VEE rppd w=2u l=1.66u
* Z = ~(X | Y)
QZ1 Z_P XP EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QZ2 Z_N XN EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QZ3 EU YN2 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QZ4 ZP1 YP2 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QT EL VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
QDP1 Z_P Z_P ZP1 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLP VCC Z_P VEE rppd w=2u l=1.66u
RLN VCC Z_N VEE rppd w=2u l=1.66u
.ENDS
