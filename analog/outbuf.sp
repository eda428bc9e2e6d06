* outbuf: CMOS output buffer from the ring node to the digitizer's clock input.
*
* Ports: ring (input, the ring's third-stage output), clk_out (output, in phase with
* ring), vdd, vss.
*
* Load: the digitizer's clock input, taken as 20 fF (the value the oscillator bench
* puts on clk_out).
*
* Topology: four tapered inverters, so clk_out is in phase with the ring node. The
* first inverter is small, so that the buffer adds little load to the ring node (its
* gate is roughly 0.4 fF beside roughly 20 fF of the ring's own on that node, both
* estimates from fin counts); each later inverter is about 2.6 times the one before,
* which gives a fan-out near 3 per stage from 2 fins to the 20 fF load in four steps.
*
* Sizes (lvt, l = 20n: speed at the slow corner, 0.665 V and 125 C, at 7 GHz and more;
* NMOS and PMOS fins equal, as the kit's own inverters are):
*   inverter 1: nfin = 2   inverter 2: nfin = 5   inverter 3: nfin = 13
*   inverter 4: nfin = 34
* Every local net carries {cwire}; clk_out carries its own {cwire} as the port this
* block drives.
*
* Figures (signoff sim signoff/eclap.toml vco, each corner; from the schematic:
* transistors with estimated wire loads), 20-80 % rise / fall of clk_out into 20 fF
* with the ring near 7.0 GHz: tt 25 C 9.8 / 8.1 ps; ss 125 C 14.8 / 11.4 ps; ff -40 C
* 6.8 / 6.0 ps.

.subckt outbuf ring clk_out vdd vss
Np1 a1 ring vdd vdd pmos_lvt l=20n nfin=2
Nn1 a1 ring vss vss nmos_lvt l=20n nfin=2
Np2 a2 a1 vdd vdd pmos_lvt l=20n nfin=5
Nn2 a2 a1 vss vss nmos_lvt l=20n nfin=5
Np3 a3 a2 vdd vdd pmos_lvt l=20n nfin=13
Nn3 a3 a2 vss vss nmos_lvt l=20n nfin=13
Np4 clk_out a3 vdd vdd pmos_lvt l=20n nfin=34
Nn4 clk_out a3 vss vss nmos_lvt l=20n nfin=34
Cw1 a1 vss {cwire}
Cw2 a2 vss {cwire}
Cw3 a3 vss {cwire}
Cw4 clk_out vss {cwire}
.ends outbuf
