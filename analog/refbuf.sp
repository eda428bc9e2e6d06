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
*     reference; four fins keep the load on ref_in small beside the pad. The NMOS is
*     drawn as four 1-fin instances in parallel (Nn1a-Nn1d), each with its own
*     offset: on the slow input edge the rising crossing is set by where the NMOS
*     turns on, and as one 4-fin device it was the block's largest mismatch term
*     (0.069 ps of refd a mV at tt, 25 C; four instances 0.017 each, 0.034 together;
*     budget below). The PMOS (0.002 ps a mV) stays one device.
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
* Known limitation (the benches load ref_buf differently). The last stage is
* sized for about 30 fF on ref_buf, but the loop bench (benches/loop.py) loads ref_buf
* with wingen and 5 fF for the logic's input, and eclap.sp adds nothing: in the loop
* ref_buf's edges are faster and its delay shorter than in the window and APD benches,
* so figures of those benches do not carry over to the loop unchanged. The loop bench
* measures the ref_in-to-refd delay itself, in its preset stage, with the same 5 fF.
* The load is to be settled once the logic's clock tree exists.
*
* Figures. Bench window (`signoff sim signoff/eclap.toml window --corner C -j 1 --out
* build/signoff/window_C`, each corner at -40, 25 and 125 C; schematic: transistors
* with estimated wire loads; this design, this branch, the circuit of commit c6b0e38,
* uncommitted at the run; the
* 30 fF load; edges 20-80 %):
*                      tt                      ss                      ff
*   temp (C)     -40     25     125     -40     25     125     -40     25     125
*   refbuf_delay_ps
*               33.55  34.83  35.85   41.30  42.99  44.06  27.94  28.98  30.02
*   refbuf_rise_ps
*                5.93   6.62   7.51    7.96   8.94  10.09   4.47   5.02   5.67
*   refbuf_fall_ps
*                5.23   5.68   6.32    6.85   7.47   8.23   4.09   4.45   4.98
*   refbuf_duty_pct 50.02 to 50.04 at every point
*   refbuf_iavg_ua
*                9.06   9.09   9.38    8.18   8.20   8.40  10.18  10.22  10.61
*
* Mismatch budget (12 mV one sigma a transistor instance; `python3
* benches/refpath_sens.py --corner C --temp T --out build/sens/after_CT --no-td --stop
* 0.8n ...`, this branch, the method in that script and analog/wingen.sp's budget:
* one device offset at a time, the shift of refd from ref_in; schematic). ps per mV
* of refd at tt, 25 C / ff, -40 C / ss, 125 C: each of Nn1a-Nn1d 0.017 / 0.016 /
* 0.018 (four together 0.034 / 0.032 / 0.036), Np1 -0.002 / -0.002 / -0.004, Np2
* 0.027 / 0.018 / 0.038, Nn3 0.023 / 0.015 / 0.034, Np4 0.026 / 0.016 / 0.039, Nn2,
* Np3, Nn4 -0.003 to -0.006 each. The block's one sigma: 0.68 / 0.53 / 0.89 ps of
* refd's 1.32 / 0.96 / 1.81 ps (26 / 30 / 24 % of the variance); it hardly moves the
* window's width (below 0.004 ps a mV a device). With Nn1 as one 4-fin device
* (commit 6a6cc96, run build/sens/before_tt25) it was 0.069 ps a mV at tt, and the
* block 1.00 ps one sigma.
*
* Devices: 11 transistors (8 with Nn1 as one device).

.subckt refbuf ref_in ref_buf vdd vss
* stage 1: 4 + 4 fins, trip point at mid-supply; NMOS as four 1-fin instances (mismatch)
Nn1a a1 ref_in vss vss nmos_rvt l=20n nfin=1
Nn1b a1 ref_in vss vss nmos_rvt l=20n nfin=1
Nn1c a1 ref_in vss vss nmos_rvt l=20n nfin=1
Nn1d a1 ref_in vss vss nmos_rvt l=20n nfin=1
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
