* refbuf (header to come)

.subckt refbuf ref_in ref_buf vdd vss
* stage 1: 4 + 4 fins, trip point at mid-supply
Nn1 a1 ref_in vss vss nmos_rvt l=20n nfin=4
Np1 a1 ref_in vdd vdd pmos_rvt l=20n nfin=4
* stage 2: three times stage 1
Nn2 a2 a1 vss vss nmos_rvt l=20n nfin=4 m=3
Np2 a2 a1 vdd vdd pmos_rvt l=20n nfin=4 m=3
* stage 3: three times stage 2
Nn3 a3 a2 vss vss nmos_rvt l=20n nfin=4 m=9
Np3 a3 a2 vdd vdd pmos_rvt l=20n nfin=4 m=9
* stage 4: drives the 30 fF of ref_buf
Nn4 ref_buf a3 vss vss nmos_rvt l=20n nfin=4 m=24
Np4 ref_buf a3 vdd vdd pmos_rvt l=20n nfin=4 m=24
* estimated wire load on every local net and on the driven port
Cw1 a1 vss {cwire}
Cw2 a2 vss {cwire}
Cw3 a3 vss {cwire}
Cw4 ref_buf vss {cwire}
.ends refbuf
