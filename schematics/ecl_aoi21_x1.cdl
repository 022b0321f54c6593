* ecl_aoi21_x1 -- compound ECL AOI21, Z = ~((A1 & A2) | B1); pins one VBE below VCC.
* Hand-written reference schematic for LVS; not derived from the layout.
* Stage 1: X = A1 & A2 as in ecl_and2 (collectors XN/XP), followed down to the ECL level (XEP/XEN).
* Stage 2: Z = ~(X | B1): X on the cascoded top pair, B1 one more VBE down; B1 high steers the
* current through diode QD2 into the cascode that pulls YP (and so Z_P) low.
.SUBCKT ecl_aoi21_x1 A1_P A1_N A2_P A2_N B1_P B1_N Z_P Z_N VB VCC VEE
* the input followers of the lower level hang from VCM, one diode below VCC, so that they see
* one VBE rather than two
QVD VCC VCC VCM VEE npn13G2 le=0.9u we=0.07u Nx=1
QFA2P VCM A2_P A2P3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIA2P A2P3 VB A2PI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIA2P A2PI VEE VEE rppd w=0.5u l=1.875u
QFA2N VCM A2_N A2N3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIA2N A2N3 VB A2NI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIA2N A2NI VEE VEE rppd w=0.5u l=1.875u
QC11 XN VCC C11 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA11 C11 A1_P EU1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA12 C12 A1_N EU1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QC12 XP VCC C12 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA21 EU1 A2P3 EL1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA22 C12D A2N3 EL1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QD1 C12 C12 C12D VEE npn13G2 le=0.9u we=0.07u Nx=1
QT1 EL1 VB NT1 VEE npn13G2 le=0.9u we=0.07u Nx=1
RE1 NT1 VEE VEE rppd w=2u l=2.045u
RLXN VCC XN VEE rppd w=2u l=1.66u
RLXP VCC XP VEE rppd w=2u l=1.66u
QFXP VCC XP XEP VEE npn13G2 le=0.9u we=0.07u Nx=1
QSXP XEP XEP XEP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIXP XEP3 VB XEPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIXP XEPI VEE VEE rppd w=0.5u l=1.875u
QFXN VCC XN XEN VEE npn13G2 le=0.9u we=0.07u Nx=1
QSXN XEN XEN XEN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIXN XEN3 VB XENI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIXN XENI VEE VEE rppd w=0.5u l=1.875u
QFB1P VCM B1_P B1P3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIB1P B1P3 VB B1PI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIB1P B1PI VEE VEE rppd w=0.5u l=1.875u
QFB1N VCM B1_N B1N3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIB1N B1N3 VB B1NI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIB1N B1NI VEE VEE rppd w=0.5u l=1.875u
QC21 YP VCC C21 VEE npn13G2 le=0.9u we=0.07u Nx=1
QX1 C21 XEP EU2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QX2 C22 XEN EU2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QC22 YN VCC C22 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1F EU2 B1N3 EL2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1T C21D B1P3 EL2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QD2 C21 C21 C21D VEE npn13G2 le=0.9u we=0.07u Nx=1
QT2 EL2 VB NT2 VEE npn13G2 le=0.9u we=0.07u Nx=1
RE2 NT2 VEE VEE rppd w=2u l=2.045u
RLYN VCC YN VEE rppd w=2u l=1.66u
RLYP VCC YP VEE rppd w=2u l=1.66u
QFP VCC YP Z_P VEE npn13G2 le=0.9u we=0.07u Nx=1
QSP Z_P Z_P ZP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIP ZP3 VB ZPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIP ZPI VEE VEE rppd w=0.5u l=1.875u
QFN VCC YN Z_N VEE npn13G2 le=0.9u we=0.07u Nx=1
QSN Z_N Z_N ZN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIN ZN3 VB ZNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIN ZNI VEE VEE rppd w=0.5u l=1.875u
.ENDS
