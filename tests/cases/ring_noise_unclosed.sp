* A netlist for the ring noise study's tests: .subckt ring without its .ends (the study must fail).
.subckt ring vctl b0 b1 b2 b3 ren ring vdd vss
Np1 n1 ring vdd vdd pmos_slvt l=40n nfin=8 m=10
Nn1 n1 ring vss vss nmos_slvt l=40n nfin=8 m=10
