* Off-core shunt inductor of the output network, Q 10 at 2.45 GHz
.subckt inductor_q10 a b
.param lind=3.75n qind=10 f0=2.45e9
L1 a b {lind}
* parallel loss, Rp = Q w0 L
R1 a b {qind*2*3.14159265*f0*lind}
.ends inductor_q10
