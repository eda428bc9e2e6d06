* A ring for the ring noise study's tests: a subcircuit instance inside .subckt ring,
* which the study does not read (it must fail, not leave the instance's devices out).
.subckt ring vctl b0 b1 b2 b3 ren ring vdd vss
Np1 n1 ring vdd vdd pmos_slvt l=40n nfin=8 m=10
Nn1 n1 ring vss vss nmos_slvt l=40n nfin=8 m=10
Xi2 vss vdd n1 n2 INVx1_ASAP7_75t_R
Np3 ring n2 vdd vdd pmos_slvt l=40n nfin=8 m=10
Nn3 ring n2 vss vss nmos_slvt l=40n nfin=8 m=10
.ends ring
