* cml_bias -- tail-bias cell: VB = VBE(Q3) + (R2/R3)*ln(A2/A1)*VT, A2/A1 = Nx ratio 8/1.
* Hand-written reference schematic for LVS; not derived from the layout.
* Q1 (diode) and Q2 run from VB through R1, R2; R3 carries the delta-VBE current of Q2;
* Q3 closes the loop and sinks the feed current RF1+RF2 at VB. Substrate = VEE (own tap).
.SUBCKT cml_bias VB VCC VEE
RF1 VCC F1 VEE rppd w=0.5u l=2.5u
RF2 F1 VB VEE rppd w=0.5u l=2.5u
R1 VB B1 VEE rppd w=0.5u l=3.9u
Q1 B1 B1 VEE VEE npn13G2 le=0.9u we=0.07u Nx=1
R2 VB C2 VEE rppd w=0.5u l=3.5u
Q2 C2 B1 E2 VEE npn13G2 le=0.9u we=0.07u Nx=8
R3 E2 VEE VEE rppd w=1u l=1u
Q3 VB C2 VEE VEE npn13G2 le=0.9u we=0.07u Nx=1
.ENDS
