* refbuf: reference buffer of Eclap
*
* Squares the 250 MHz reference into ref_buf, the edge from which wingen times the
* APD window, refd, the pump pulses and the PAC reset, and the logic's clock. The
* noise of the reference and of this buffer reaches the output multiplied by N in
* band, as in a divider PLL ("A Dividerless PLL With Low Power and Low Reference Spur
* by Aperture-Phase Detector and Phase-to-Analog Converter", section II-B): a reason
* to give ref_buf fast edges, which the tapered chain below does.
*
* Ports: ref_in (reference input from the pad), ref_buf (buffered reference, in phase
* with ref_in), vdd, vss.
*
* Topology. Four inverters in a chain, so ref_buf is in phase with ref_in; every
* device is rvt at l = 20n, with equal NMOS and PMOS fins in each inverter.
*   Stage 1 (a1): nfin = 4 each side. Equal fins put its trip point near mid-supply,
*     so the slow input edge (50 ps edges through 200 ohm and a 10 fF pad in the
*     benches) is cut near its middle and ref_buf's duty cycle stays that of the
*     reference; four fins keep the load on ref_in small beside the pad.
*   Stage 2 (a2): m = 3 (12 fins a side); stage 3 (a3): m = 9 (36 fins); stage 4
*     (ref_buf): m = 24 (96 fins). A fan-out of about three a stage (3, 3, 2.7), the
*     last stage sized to drive about 30 fF on ref_buf: wingen's inputs and a 28 fF
*     stand-in for the logic's clock tree, the load of the window and APD benches.
*
* Loads. ref_in: the gates of stage 1 (4 + 4 fins). ref_buf: at the top (eclap.sp)
* wingen's three inputs (its t0 rebuffer, its first pulse cell and the inverter of its
* reset chain, 2 + 2 fins each) and the port to the logic, which is not built yet;
* the APD and the aid PFD take refd from wingen, not ref_buf. {cwire} on a1, a2, a3
* and on ref_buf, the port this block drives.
*
* Known limitation (design review of the first loop, section 4). The last stage is
* sized for about 30 fF on ref_buf, but the loop bench (benches/loop.py) loads ref_buf
* with wingen and 5 fF for the logic's input, and eclap.sp adds nothing: in the loop
* ref_buf's edges are faster and its delay shorter than in the window and APD benches,
* so figures of those benches do not carry over to the loop unchanged. The loop bench
* measures the ref_in-to-refd delay itself, in its preset stage, with the same 5 fF.
* The load is to be settled once the logic's clock tree exists.
*
* Figures. Bench window (`signoff sim signoff/eclap.toml window --corner tt`, also ss
* and ff; schematic: transistors with estimated wire loads) prints refbuf_delay_ps,
* refbuf_rise_ps and refbuf_fall_ps (20-80 %), refbuf_duty_pct and refbuf_iavg_ua at
* the 30 fF load; no value of them is recorded in the project yet.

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
