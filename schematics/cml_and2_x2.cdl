* cml_and2_x2 -- two-level series-gated CML AND2, drive x2 (2 mA tail), Z = A & B.
* Hand-written reference schematic for LVS; not derived from the layout.
* As cml_and2_x1 with the stack, tail and bypass diode at Nx=2, loads and RE twice as wide,
* and the B chains at 0.6 mA (current-source rppd 1 um wide).
.SUBCKT cml_and2_x2 A_P A_N B_P B_N Z_P Z_N VB VCC VEE
QFBP VCC B_P BP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSBP BP2 BP2 BP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBP BP3 VB BPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBP BPI VEE VEE rppd w=1u l=1.75u
QFBN VCC B_N BN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSBN BN2 BN2 BN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBN BN3 VB BNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBN BNI VEE VEE rppd w=1u l=1.75u
QA1 Z_N A_P EU VEE npn13G2 le=0.9u we=0.07u Nx=2
QA2 Z_P A_N EU VEE npn13G2 le=0.9u we=0.07u Nx=2
QB1 EU BP2 EL VEE npn13G2 le=0.9u we=0.07u Nx=2
QB2 ZPD1 BN2 EL VEE npn13G2 le=0.9u we=0.07u Nx=2
QDP Z_P Z_P ZPD1 VEE npn13G2 le=0.9u we=0.07u Nx=2
QT EL VB NT VEE npn13G2 le=0.9u we=0.07u Nx=2
RE NT VEE VEE rppd w=4u l=2.04u
RLN VCC Z_N VEE rppd w=4u l=1.655u
RLP VCC Z_P VEE rppd w=4u l=1.655u
.ENDS
