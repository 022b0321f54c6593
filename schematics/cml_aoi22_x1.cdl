* cml_aoi22_x1 -- compound CML AOI22, Z = ~((A1 & A2) | (B1 & B2)).
* Hand-written reference schematic for LVS; not derived from the layout.
* Stage 1: X = A1 & A2, two levels (A2 one VBE down), own loads and tail.
* Stage 2: Z = ~(X | (B1 & B2)), three levels: X at the bottom (two VBE down, chains on
* X_P/X_N), B1 in the middle, B2 on top. Bypass diodes keep every transistor at one VBE.
.SUBCKT cml_aoi22_x1 A1_P A1_N A2_P A2_N B1_P B1_N B2_P B2_N Z_P Z_N VB VCC VEE
QFA2P VCC A2_P A2P2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSA2P A2P2 A2P2 A2P3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIA2P A2P3 VB A2PI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIA2P A2PI VEE VEE rppd w=0.5u l=1.875u
QFA2N VCC A2_N A2N2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSA2N A2N2 A2N2 A2N3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIA2N A2N3 VB A2NI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIA2N A2NI VEE VEE rppd w=0.5u l=1.875u
QFB1P VCC B1_P B1P2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSB1P B1P2 B1P2 B1P3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIB1P B1P3 VB B1PI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIB1P B1PI VEE VEE rppd w=0.5u l=1.875u
QFB1N VCC B1_N B1N2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSB1N B1N2 B1N2 B1N3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIB1N B1N3 VB B1NI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIB1N B1NI VEE VEE rppd w=0.5u l=1.875u
* stage 1
QX1 XN A1_P XU VEE npn13G2 le=0.9u we=0.07u Nx=1
QX2 XP A1_N XU VEE npn13G2 le=0.9u we=0.07u Nx=1
QX3 XU A2P2 XL VEE npn13G2 le=0.9u we=0.07u Nx=1
QX4 XP1 A2N2 XL VEE npn13G2 le=0.9u we=0.07u Nx=1
QDX XP XP XP1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QTX XL VB NTX VEE npn13G2 le=0.9u we=0.07u Nx=1
REX NTX VEE VEE rppd w=2u l=2.045u
RLXN VCC XN VEE rppd w=2u l=1.66u
RLXP VCC XP VEE rppd w=2u l=1.66u
* X shifted down one and two VBE
QFXP VCC XP XP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSXP XP2 XP2 XP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIXP XP3 VB XPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIXP XPI VEE VEE rppd w=0.5u l=1.875u
QFXN VCC XN XN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSXN XN2 XN2 XN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIXN XN3 VB XNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIXN XNI VEE VEE rppd w=0.5u l=1.875u
* stage 2
QB2T Z_P B2_P E2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB2F Z_N B2_N E2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1T E2 B1P2 E1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1F ZN1 B1N2 E1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QXF E1 XN3 E0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QXT ZP2 XP3 E0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QT E0 VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
QDN1 Z_N Z_N ZN1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QDP1 Z_P Z_P ZP1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QDP2 ZP1 ZP1 ZP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLP VCC Z_P VEE rppd w=2u l=1.66u
RLN VCC Z_N VEE rppd w=2u l=1.66u
.ENDS
