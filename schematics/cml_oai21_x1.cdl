* cml_oai21_x1 -- three-level series-gated CML OAI21, Z = ~((A1 | A2) & B1).
* Hand-written reference schematic for LVS; not derived from the layout.
* B1 at the bottom: B1 low pulls Z_N low (Z = 1); else A1 high pulls Z_P low, else A2 on top
* decides. QA1T hangs from Z_P through one diode, QB1F from Z_N through two. Substrate = VEE.
.SUBCKT cml_oai21_x1 A1_P A1_N A2_P A2_N B1_P B1_N Z_P Z_N VB VCC VEE
QFA1P VCC A1_P A1P2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSA1P A1P2 A1P2 A1P3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIA1P A1P3 VB A1PI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIA1P A1PI VEE VEE rppd w=0.5u l=1.875u
QFA1N VCC A1_N A1N2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSA1N A1N2 A1N2 A1N3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIA1N A1N3 VB A1NI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIA1N A1NI VEE VEE rppd w=0.5u l=1.875u
QFB1P VCC B1_P B1P2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSB1P B1P2 B1P2 B1P3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIB1P B1P3 VB B1PI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIB1P B1PI VEE VEE rppd w=0.5u l=1.875u
QFB1N VCC B1_N B1N2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSB1N B1N2 B1N2 B1N3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIB1N B1N3 VB B1NI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIB1N B1NI VEE VEE rppd w=0.5u l=1.875u
QA2T Z_P A2_P E2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA2F Z_N A2_N E2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA1F E2 A1N2 E1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA1T ZP1 A1P2 E1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1T E1 B1P3 E0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QB1F ZN2 B1N3 E0 VEE npn13G2 le=0.9u we=0.07u Nx=1
QT E0 VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
QDP1 Z_P Z_P ZP1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QDN1 Z_N Z_N ZN1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QDN2 ZN1 ZN1 ZN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
RLP VCC Z_P VEE rppd w=2u l=1.66u
RLN VCC Z_N VEE rppd w=2u l=1.66u
.ENDS
