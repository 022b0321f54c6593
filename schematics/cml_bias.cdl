* cml_bias -- tail-bias cell: VB = VBE + (R2/R3)*ln(A2/A1)*VT, A2/A1 = Nx ratio 8/1, buffered.
* Hand-written reference schematic for LVS; not derived from the layout.
* Core: Q1 (diode) and Q2 run from VQ through R1, R2; R3 carries the delta-VBE current of Q2;
* Q3 closes the loop: VQ = VBE(Q3) + I2*R2. The feed RF enters one diode (QX) above VQ; the
* emitter follower QB (collector one diode, QV, below VCC) drives VB, loaded by QL+RL, a
* diode-connected replica of a x1 tail. Substrate = VEE (own tap).
.SUBCKT cml_bias VB VCC VEE
RF VCC VRT VEE rppd w=0.5u l=2.5u
QX VRT VRT VQ VEE npn13G2 le=0.9u we=0.07u Nx=1
R1 VQ B1 VEE rppd w=0.5u l=3.9u
Q1 B1 B1 VEE VEE npn13G2 le=0.9u we=0.07u Nx=1
R2 VQ C2 VEE rppd w=0.5u l=3.35u
Q2 C2 B1 E2 VEE npn13G2 le=0.9u we=0.07u Nx=8
R3 E2 VEE VEE rppd w=1u l=1u
Q3 VQ C2 VEE VEE npn13G2 le=0.9u we=0.07u Nx=1
QV VCC VCC VCM VEE npn13G2 le=0.9u we=0.07u Nx=1
QB VCM VRT VB VEE npn13G2 le=0.9u we=0.07u Nx=1
QL VB VB NL VEE npn13G2 le=0.9u we=0.07u Nx=1
RL NL VEE VEE rppd w=2u l=2.045u
.ENDS
