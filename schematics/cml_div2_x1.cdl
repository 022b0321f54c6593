* cml_div2_x1 -- CML divide-by-two: master latch (transparent on CK low) and slave latch
* (transparent on CK high), the slave's inverted output fed back to the master: Q toggles on
* every rising CK edge. Hand-written reference schematic for LVS; not derived from the layout.
* One pair of clock chains serves both latches. Substrate = VEE.
.SUBCKT cml_div2_x1 CK_P CK_N Q_P Q_N VB VCC VEE
QFCKP VCC CK_P CKP2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSCKP CKP2 CKP2 CKP3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QICKP CKP3 VB CKPI VEE npn13G2 le=0.9u we=0.07u Nx=1
RICKP CKPI VEE VEE rppd w=0.5u l=1.875u
QFCKN VCC CK_N CKN2 VEE npn13G2 le=0.9u we=0.07u Nx=1
QSCKN CKN2 CKN2 CKN3 VEE npn13G2 le=0.9u we=0.07u Nx=1
QICKN CKN3 VB CKNI VEE npn13G2 le=0.9u we=0.07u Nx=1
RICKN CKNI VEE VEE rppd w=0.5u l=1.875u
* master: samples Q_N while CK is low
QMD1 MN Q_N MED VEE npn13G2 le=0.9u we=0.07u Nx=1
QMD2 MP Q_P MED VEE npn13G2 le=0.9u we=0.07u Nx=1
QMH1 MN MP MEH VEE npn13G2 le=0.9u we=0.07u Nx=1
QMH2 MP MN MEH VEE npn13G2 le=0.9u we=0.07u Nx=1
QMC1 MED CKN2 MEC VEE npn13G2 le=0.9u we=0.07u Nx=1
QMC2 MEH CKP2 MEC VEE npn13G2 le=0.9u we=0.07u Nx=1
QMT MEC VB MNT VEE npn13G2 le=0.9u we=0.07u Nx=1
RME MNT VEE VEE rppd w=2u l=2.045u
RMLN VCC MN VEE rppd w=2u l=1.66u
RMLP VCC MP VEE rppd w=2u l=1.66u
* slave: samples the master while CK is high
QSD1 Q_N MP SED VEE npn13G2 le=0.9u we=0.07u Nx=1
QSD2 Q_P MN SED VEE npn13G2 le=0.9u we=0.07u Nx=1
QSH1 Q_N Q_P SEH VEE npn13G2 le=0.9u we=0.07u Nx=1
QSH2 Q_P Q_N SEH VEE npn13G2 le=0.9u we=0.07u Nx=1
QSC1 SED CKP2 SEC VEE npn13G2 le=0.9u we=0.07u Nx=1
QSC2 SEH CKN2 SEC VEE npn13G2 le=0.9u we=0.07u Nx=1
QST SEC VB SNT VEE npn13G2 le=0.9u we=0.07u Nx=1
RSE SNT VEE VEE rppd w=2u l=2.045u
RSLN VCC Q_N VEE rppd w=2u l=1.66u
RSLP VCC Q_P VEE rppd w=2u l=1.66u
.ENDS
