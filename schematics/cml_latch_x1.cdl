* cml_latch_x1 -- series-gated CML D latch (thesis fig. 3.31): transparent while CK is high.
* Hand-written reference schematic for LVS; not derived from the layout.
* CK one VBE down (chains) steers the tail into the sample pair QD1/QD2 (D to Q) or the hold
* pair QH1/QH2 (bases cross-coupled on the outputs). Substrate = VEE.
.SUBCKT cml_latch_x1 D_P D_N CK_P CK_N Q_P Q_N VB VCC VEE
QFCKP VCC CK_P CKP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSCKP CKP2 CKP2 CKP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QICKP CKP3 VB CKPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RICKP CKPI VEE VEE rppd w=0.5u l=1.875u
QFCKN VCC CK_N CKN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSCKN CKN2 CKN2 CKN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QICKN CKN3 VB CKNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RICKN CKNI VEE VEE rppd w=0.5u l=1.875u
QD1 Q_N D_P ED VEE npn13G2 le=0.9u we=0.07u Nx=1
QD2 Q_P D_N ED VEE npn13G2 le=0.9u we=0.07u Nx=1
QH1 Q_N Q_P EH VEE npn13G2 le=0.9u we=0.07u Nx=1
QH2 Q_P Q_N EH VEE npn13G2 le=0.9u we=0.07u Nx=1
QC1 ED CKP2 EC VEE npn13G2 le=0.9u we=0.07u Nx=1
QC2 EH CKN2 EC VEE npn13G2 le=0.9u we=0.07u Nx=1
QT EC VB NT VEE npn13G2 le=0.9u we=0.07u Nx=1
RE NT VEE VEE rppd w=2u l=2.045u
RLN VCC Q_N VEE rppd w=2u l=1.66u
RLP VCC Q_P VEE rppd w=2u l=1.66u
.ENDS
