.subckt inductor_q10 a b
.param lind=2.5n qind=8 f0=2.45e9
L1 a b {lind}
R1 a b {qind*2*3.14159265*f0*lind}
.ends inductor_q10
