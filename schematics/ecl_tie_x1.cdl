* ecl_tie_x1 -- ECL tie: Z_P at the ECL high level, Z_N at the ECL low level (ecl_buf_x1 held)
* Hand-written reference schematic for LVS; not derived from the layout.
* ecl_buf_x1's circuit with its inputs held. QFH (base and collector on VCC) with QSH, QIH, RIH
* is a follower of VCC at the library's follower current: HI sits at the ECL high level and
* holds QA1's base, so QA1 takes the tail through cascode QC1 into RLN (YN low, Z_N low). QA2's
* base is on Z_N, below HI, so QA2 is off (YP high, Z_P high). Followers QF/QS/QI drive Z_P/Z_N
* as in the buffer; Z_P (the high rail, whose receivers draw base current) has two of them in
* parallel (QFP/QSP/QIP/RIP and QFP2/QSP2/QIP2/RIP2, each its own source), so each carries the
* buffer follower's current and half the receivers' base currents.
.SUBCKT ecl_tie_x1 Z_P Z_N VB VCC VEE
QFH VCC VCC HI VEE npn13G2 le=0.9u we=0.07u Nx=1
QSH HI HI HI3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIH HI3 VB HII VEE npn13G2 le=0.9u we=0.07u Nx=1
RIH HII VEE VEE rppd w=0.5u l=1.875u
QC1 YN VCC C1 VEE npn13G2 le=0.9u we=0.07u Nx=1
QA1 C1 HI ET VEE npn13G2 le=0.9u we=0.07u Nx=1
QA2 C2 Z_N ET VEE npn13G2 le=0.9u we=0.07u Nx=1
QC2 YP VCC C2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QT ET VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
RLN VCC YN VEE rppd w=2u l=1.66u
RLP VCC YP VEE rppd w=2u l=1.66u
QFP VCC YP Z_P VEE npn13G2 le=0.9u we=0.07u Nx=1
QSP Z_P Z_P ZP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIP ZP3 VB ZPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIP ZPI VEE VEE rppd w=0.5u l=1.875u
QFP2 VCC YP Z_P VEE npn13G2 le=0.9u we=0.07u Nx=1
QSP2 Z_P Z_P ZP3B VEE npn13G2 le=0.9u we=0.07u Nx=1
QIP2 ZP3B VB ZPIB VEE npn13G2 le=0.9u we=0.07u Nx=1
RIP2 ZPIB VEE VEE rppd w=0.5u l=1.875u
QFN VCC YN Z_N VEE npn13G2 le=0.9u we=0.07u Nx=1
QSN Z_N Z_N ZN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QIN ZN3 VB ZNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RIN ZNI VEE VEE rppd w=0.5u l=1.875u
.ENDS
