* ecl_buf_x1 -- ECL buffer, Z = A; pins one VBE below VCC.
* Hand-written reference schematic for LVS; not derived from the layout.
* The pair QA1/QA2 works into cascodes QC1/QC2 (bases on VCC) so that no transistor sees more
* than one VBE; emitter followers QF (with diode QS and current source QI) drive Z_P/Z_N.
.SUBCKT ecl_buf_x1 A_P A_N Z_P Z_N VB VCC VEE
QC1 YN VCC C1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA1 C1 A_P ET VEE npn13G2 le=0.9u we=0.07u Nx=1
QA2 C2 A_N ET VEE npn13G2 le=0.9u we=0.07u Nx=1
QC2 YP VCC C2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QT ET VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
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
