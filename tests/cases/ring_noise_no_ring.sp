* A netlist for the ring noise study's tests: it holds no .subckt ring (the study must fail).
.subckt outbuf ring clk_out vdd vss
Np1 clk_out ring vdd vdd pmos_lvt l=20n nfin=2
Nn1 clk_out ring vss vss nmos_lvt l=20n nfin=2
.ends outbuf
