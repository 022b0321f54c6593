* ecl_and2_x1 -- ECL AND2, Z = A & B; pins one VBE below VCC.
* Hand-written reference schematic for LVS; not derived from the layout.
* A on the cascoded top pair; B one more VBE down through an emitter follower per rail
* (no diode needed: the follower's current source already sits at 3.3 - 2 VBE - V_RE).
* QB2 hangs from the cascode node C2 through diode QD. Emitter-follower outputs.
.SUBCKT ecl_and2_x1 A_P A_N B_P B_N Z_P Z_N VB VCC VEE
* the input followers of the lower level hang from VCM, one diode below VCC, so that they see
* one VBE rather than two
QVD VCC VCC VCM VEE npn13G2 le=0.9u we=0.07u Nx=1
QFBP VCM B_P BP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBP BP3 VB BPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBP BPI VEE VEE rppd w=0.5u l=1.875u
QFBN VCM B_N BN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIBN BN3 VB BNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIBN BNI VEE VEE rppd w=0.5u l=1.875u
QC1 YN VCC C1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA1 C1 A_P EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QA2 C2 A_N EU VEE npn13G2 le=0.9u we=0.07u Nx=1
QC2 YP VCC C2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1 EU BP3 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QB2 C2D BN3 EL VEE npn13G2 le=0.9u we=0.07u Nx=1
QD C2 C2 C2D VEE npn13G2 le=0.9u we=0.07u Nx=1
QT EL VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
RLN VCC YN VEE rppd w=2u l=1.66u
RLP VCC YP VEE rppd w=2u l=1.66u
QFP VCC YP Z_P VEE npn13G2 le=0.9u we=0.07u Nx=1
QSP Z_P Z_P ZP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIP ZP3 VB ZPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIP ZPI VEE VEE rppd w=0.5u l=1.875u
QFN VCC YN Z_N VEE npn13G2 le=0.9u we=0.07u Nx=1
QSN Z_N Z_N ZN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIN ZN3 VB ZNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIN ZNI VEE VEE rppd w=0.5u l=1.875u
.ENDS
