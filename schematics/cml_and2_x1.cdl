* cml_and2_x1 -- two-level series-gated CML AND2, Z = A & B (NAND2: swap Z_P and Z_N).
* Hand-written reference schematic for LVS; not derived from the layout.
* A drives the top pair; B drives the lower pair one VBE down through an emitter-follower
* chain per rail (EF, series diode, current source on VB, rppd). QB2 reaches Z_P through
* the diode QDP so that it sees one VBE, not two. Substrate = VEE.
.SUBCKT cml_and2_x1 A_P A_N B_P B_N Z_P Z_N VB VCC VEE
QFBP VCC B_P BP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSBP BP2 BP2 BP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBP BP3 VB BPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBP BPI VEE VEE rppd w=0.5u l=1.875u
QFBN VCC B_N BN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSBN BN2 BN2 BN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBN BN3 VB BNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBN BNI VEE VEE rppd w=0.5u l=1.875u
QA1 Z_N A_P EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QA2 Z_P A_N EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1 EU BP2 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QB2 ZPD1 BN2 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QDP Z_P Z_P ZPD1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QT EL VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
RLN VCC Z_N VEE rppd w=2u l=1.66u
RLP VCC Z_P VEE rppd w=2u l=1.66u
.ENDS
