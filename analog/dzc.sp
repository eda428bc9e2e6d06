* dzc: dead-zone creator of Eclap's frequency-locked aid loop
*
* Technique: the tunable narrow-dead-zone creator of "-119.1 dBc/Hz Phase Noise
* Ring-VCO-Based PLL CMOS Circuit Using A Tunable Narrow-Deadzone Creator in
* Frequency Locked Loop", section 2: each PFD output is ANDed with a delayed copy of
* itself, so only the part of a pulse that outlasts the delay reaches the pump. Its
* place in the loop is that of "A Dividerless PLL With Low Power and Low Reference
* Spur by Aperture-Phase Detector and Phase-to-Analog Converter", section II-A:
* between the aid PFD and the aid pump, so that the aid loop falls silent once the
* phase error is small and the main loop alone holds lock.
*
* Ports: up2, dn2 (from the aid PFD), vdz (delay bias: at the top tied to vbn, the
* gate of the unit NMOS diode of ibias), upd, dnd (to the aid pump, the hand-over gate
* and the two pulse stretchers that feed the logic's lock and loss-of-lock watch), vdd,
* vss.
*
* Offsets are the aid PFD's: o = the ring edge that causes div minus refd (positive: the
* ring late, upd). A side's edge is the offset at which upd (dnd) first reaches vdd/2;
* its width is the edge's distance from the aid PFD's balance point.
*
* The zone about the lock point. The aid loop acts while the ring is far from lock and
* falls silent where the main loop holds it, and hands over where the main path's
* charge still follows the error (inside the APD's capture). So each edge lies at least
* 15 ps from the lock point L (the specification lets the static phase error, the lock
* point's offset on one die, reach 15 ps) and at least 5 ps inside the capture, and both
* are aimed at 20 to 24 ps from L: the narrowest capture (ff) leaves 32 to 36 ps a side
* from L there. L is the ring's
* offset at which the main path's settled charge is zero on the loop's own ring (a
* chain of the main path with the ring cell running, bench loop's preset and gain code,
* the working tree after commit d06b474; schematic), the capture that of bench model's
* capture stage on the loop's ring:
*          L, N = 28 / 20 (ps)   capture, N = 28 (ps)
*   tt     -5.10 / -5.28         -41.50 to +41.42
*   ss     -6.82 / -7.60         -55.41 to +53.30
*   ff     -2.25 / -2.56         -34.67 to +34.13
* The two sides are alike, so the zone is symmetric about the PFD's balance, and the
* PFD's reference replica puts the balance on L at every corner (analog/pfd.sp,
* "Balance point"): the zone follows L over the corners, and one width, set by the
* starved delay, serves both sides. The former creator had unequal sides (chosen so
* that a lock point 3 to 8 ps early, moved by 15 ps either way, stayed inside) and lay
* lopsided about L (docs/failures/dzc-dead-zone-lopsided.md).
*
* Each side (up: Nul*, Nue*, Nua*; down: Ndl*, Nde*, Nda*; alike):
* - Lag path: the lagging input (dn2 for the up side) through three 2-fin inverters, an
*   odd count, into the exclusive part's NAND: the exclusive part ueb = NAND(up2, NOT dn2
*   delayed) lasts from up2's rise to dn2's rise plus the lag path's delay L_g, so L_g
*   narrows the zone. After the PFD's reset up2 falls with dn2 and ends ueb at once (the
*   NAND's PMOS on up2), so the lag path's delay makes no pulse after the reset.
* - ue = NOT ueb; a starved delay S of ue's rise: ua, precharged by Nua1 while ue is low,
*   discharged through the starving devices (gate vdz, l = 40n, on top so that their
*   source node, not ua, is the one discharged at rest) and the switch Nua3 once ue rises;
*   ud = NOT ua. Nua1 resets ua at once when ue falls. S follows the bias current
*   (ibias: 10.0 uA tt, 11.3 ss, 9.3 ff), shorter at ss and longer at ff, against the
*   gates of L_g and the output.
* - AND: unb = NAND(ud, ue), upd = NOT unb: upd rises once the delay has run out and falls
*   with ue. Its NAND 3 fins and its output inverter 8 (PMOS) and 6 (NMOS) fins drive the
*   aid pump's input, the hand-over gate and a stretcher with edges of a few ps, so that
*   the output stage takes little of a narrow pulse (docs/failures/dzc-output-drive.md).
* A side's width is about B + S - L_g, B the floor of the exclusive part, the AND and the
* output stage.
* Sizes. Eight starving devices a side (one instance of m = 8): 20 to 24 ps a side over
* the corners (Figures); four gave about 24.5 ps at tt and ss (bench model's aid deck with
* the top's loads on upd and dnd, studies/aid_zone.py, step model --top-loads, the
* working tree after commit d06b474; schematic). Three 2-fin lag inverters a side, as the
* former down side had: its width stayed within 22.9 to 24.1 ps over the corners (four
* starving devices, the same deck), where the former up side's 1-fin inverters, slow at
* ss, gave 22.4 (tt), 19.6 (ss) and 25.9 ps (ff) with three starving devices, and one
* inverter with six starving devices 33.5 ps at ss. The exclusive parts' gates 2 fins.
* Devices: 46 transistors (the starving devices as one instance of m = 8 a side: without
* mismatch, equal to so many in parallel).
*
* Figures, from the schematic (transistors with estimated wire loads), the working tree
* after commit d06b474 with this circuit and analog/pfd.sp's replica.
* The top's context (`python3 studies/aid_zone.py C ring --n N --offsets ...`, runs
* build/aid_zone/C_ring_FN: the ring cell at N x 250 MHz in the loop's band, from its
* settled state, the real divider with den raised with ren, outbuf into 20 fF, the APD
* with the PAC's input cells, refbuf with the reference through 200 ohm and 10 fF,
* wingen, the aid PFD on refd with en = den, this creator into the aid pump (aen high,
* icp held at the ring's control voltage), the hand-over gate on wingen's pg and both
* pulse stretchers into 5 fF, as at the top; after the PFD's first pairing each reference
* edge placed so that the causing ring edge lies at the asked offset, 1 ps apart near
* each edge; every offset measured in the run):
*        N   up edge (ps)         down edge (ps)         balance  from L       inside capture
*   tt  28   +16.0 (15.3, 16.3)   -26.3 (-26.3, -27.3)   -4.70    21.1, 21.2   25.4, 15.3
*   ss  28   +16.0 (16.0, 17.0)   -30.1 (-30.1, -31.2)   -6.43    22.8, 23.3   37.3, 25.3
*   ff  28   +17.7 (17.7, 18.6)   -24.2 (-24.2, -25.3)   -2.89    19.9, 22.0   16.5, 10.4
*   tt  20   +15.7 (15.4, 16.3)   -26.2 (-25.8, -26.9)   -4.86    21.0, 20.9   25.5, 16.6
*   ss  20   +16.8 (16.8, 17.9)   -29.3 (-29.3, -30.3)   -5.73    24.4, 21.7   36.6, 26.1
*   ff  20   +17.1 (17.1, 18.1)   -24.1 (-24.1, -25.0)   -3.20    19.7, 21.5   17.0, 10.6
*   (at N = 20 the capture of tt from bench model's N = 20 capture, -42.78 to +41.15 ps;
*   at ss and ff the N = 28 capture, N = 20's not measured.)
*   (edge: model_measure.dead_zone on the cycles' widths; in brackets the largest offset
*   magnitude that passed nothing and the smallest that passed a pulse; "from L" and
*   "inside capture" from the edge.) Widths from the balance 20.0 to 23.7 ps. The APD's up - dn zero on the same
*   runs' ring: -4.81 (tt), -6.56 (ss), -3.41 ps (ff) at N = 28, within 0.7 ps of L.
* Aid charge a cycle past each edge (the same runs; the main path's saturated charge is
*   about 1.2 fC a cycle): the first pulses past an edge, up to about 12 ps wide, move
*   nothing through the aid pump (its switch does not turn on); the charge starts 3 to 5
*   ps past the edge at ff (up: 0.42 fC at 4.6 ps past, 0.84 at 6.4, 1.11 fC at 8.3;
*   down: 0.45 fC at 4.2 ps past, 1.02 at 6.2, 1.38 fC at 8.3), 4.6 ps or more past it at
*   tt (0.024 fC at 4.6 ps past the up edge) and beyond 3 ps at ss (nothing within the
*   3 ps swept). At N = 20: tt up 0 to 3.2 ps past, +0.07 fC at 5.0, +0.68 at 6.9, +0.95 at
*   8.7; down 0 to 3.8 ps past, -0.13 at 4.8, -0.51 at 5.9, -0.98 at 7.9, -1.31 fC at 10.1;
*   ss up 0 to 4.5 ps past, +0.12 at 6.6, +0.64 at 8.7, +0.91 fC at 10.8; down 0 to 5.0
*   ps past, -0.36 at 7.0, -0.85 fC at 8.9; ff up 0 to 3.0 ps past, +0.02 at 4.0, +0.50
*   at 5.0, +0.91 fC at 7.1; down 0 to 2.6 ps past, -0.34 at 4.4, -0.92 at 6.2, -1.25 fC
*   at 8.0 ps past (ff, N = 20: run build/aid_zone/ff_ring_F20, its sweep's data read
*   again by the study's own functions after the run's end).
*   The stretchers gave a full output (112.8 ps tt, 155.2 ss, 84.6 ps ff) for every pulse
*   of 5.6 ps and wider in these runs, and every pulse that moved charge was stretched.
* Bench model's aid stage (model_bench.stage_div and stage_aid, the bench's own code,
*   at ss on this circuit: `signoff sim signoff/eclap.toml model --corner ss -j 1 --out
*   build/signoff/w24_model_ss`, the working tree of commit 30c5099; schematic): up
*   +25.85 ps, down -32.16 ps, balance -2.71 ps; margins from the lock point (the bench's
*   own, -6.62 ps at N = 28) 32.47 / 25.54 ps, inside the capture 27.46 / 23.26 ps (late /
*   early). Bench aidzone at ss (run build/signoff/w24_aidzone_ss, same tree; its ring a
*   kit inverter at 7 GHz): 24.75 / 32.09 ps, balance -2.48 ps.
*   Its deck carries 3 fF on upd and dnd and drives the PFD from inverters, and
*   stage_div's divider delay is 4.9 (tt) to 8.0 ps (ss) shorter than on the loop's
*   ring, so these are not the top's edges (docs/failures/model-aid-deck-context.md).
* Not run: mismatch, doubled wire loads, temperatures other than the corners' own.

.subckt dzc up2 dn2 vdz upd dnd vdd vss
* ==== up side (upd: the ring late, div lags refd)
* ---- lag path: dn2 through three 2-fin inverters
Nul0n ul0 dn2 vss vss nmos_rvt l=20n nfin=2
Nul0p ul0 dn2 vdd vdd pmos_rvt l=20n nfin=2
Nul1n ul1 ul0 vss vss nmos_rvt l=20n nfin=2
Nul1p ul1 ul0 vdd vdd pmos_rvt l=20n nfin=2
Nul2n ul2 ul1 vss vss nmos_rvt l=20n nfin=2
Nul2p ul2 ul1 vdd vdd pmos_rvt l=20n nfin=2
* ---- exclusive part: ueb = NAND(up2, ul2), ue = NOT ueb
Nue1 ueb up2 ue_s vss nmos_rvt l=20n nfin=2
Nue2 ue_s ul2 vss vss nmos_rvt l=20n nfin=2
Nue3 ueb up2 vdd vdd pmos_rvt l=20n nfin=2
Nue4 ueb ul2 vdd vdd pmos_rvt l=20n nfin=2
Nue5 ue ueb vss vss nmos_rvt l=20n nfin=2
Nue6 ue ueb vdd vdd pmos_rvt l=20n nfin=2
* ---- delay: ua precharged by Nua1, discharged through the starving devices Nua2 (gate
*      vdz) and the switch Nua3 once ue is high; ud = NOT ua
Nua1 ua ue vdd vdd pmos_rvt l=20n nfin=1
Nua2 ua vdz us vss nmos_rvt l=40n nfin=1 m=8
Nua3 us ue vss vss nmos_rvt l=20n nfin=2
Nua4 ud ua vss vss nmos_rvt l=20n nfin=2
Nua5 ud ua vdd vdd pmos_rvt l=20n nfin=2
* ---- AND: unb = NAND(ud, ue), upd = NOT unb
Nua6 unb ud un vss nmos_rvt l=20n nfin=3
Nua7 un ue vss vss nmos_rvt l=20n nfin=3
Nua8 unb ud vdd vdd pmos_rvt l=20n nfin=3
Nua9 unb ue vdd vdd pmos_rvt l=20n nfin=3
Nua10 upd unb vss vss nmos_rvt l=20n nfin=6
Nua11 upd unb vdd vdd pmos_rvt l=20n nfin=8
* ==== down side (dnd: the ring early, div leads refd)
* ---- lag path: up2 through three 2-fin inverters
Ndl0n dl0 up2 vss vss nmos_rvt l=20n nfin=2
Ndl0p dl0 up2 vdd vdd pmos_rvt l=20n nfin=2
Ndl1n dl1 dl0 vss vss nmos_rvt l=20n nfin=2
Ndl1p dl1 dl0 vdd vdd pmos_rvt l=20n nfin=2
Ndl2n dl2 dl1 vss vss nmos_rvt l=20n nfin=2
Ndl2p dl2 dl1 vdd vdd pmos_rvt l=20n nfin=2
* ---- exclusive part: deb = NAND(dn2, dl2), de = NOT deb
Nde1 deb dn2 de_s vss nmos_rvt l=20n nfin=2
Nde2 de_s dl2 vss vss nmos_rvt l=20n nfin=2
Nde3 deb dn2 vdd vdd pmos_rvt l=20n nfin=2
Nde4 deb dl2 vdd vdd pmos_rvt l=20n nfin=2
Nde5 de deb vss vss nmos_rvt l=20n nfin=2
Nde6 de deb vdd vdd pmos_rvt l=20n nfin=2
* ---- delay: da precharged by Nda1, discharged through the starving devices Nda2 (gate
*      vdz) and the switch Nda3 once de is high; dd = NOT da
Nda1 da de vdd vdd pmos_rvt l=20n nfin=1
Nda2 da vdz ds vss nmos_rvt l=40n nfin=1 m=8
Nda3 ds de vss vss nmos_rvt l=20n nfin=2
Nda4 dd da vss vss nmos_rvt l=20n nfin=2
Nda5 dd da vdd vdd pmos_rvt l=20n nfin=2
* ---- AND: dnb = NAND(dd, de), dnd = NOT dnb
Nda6 dnb dd dn vss nmos_rvt l=20n nfin=3
Nda7 dn de vss vss nmos_rvt l=20n nfin=3
Nda8 dnb dd vdd vdd pmos_rvt l=20n nfin=3
Nda9 dnb de vdd vdd pmos_rvt l=20n nfin=3
Nda10 dnd dnb vss vss nmos_rvt l=20n nfin=6
Nda11 dnd dnb vdd vdd pmos_rvt l=20n nfin=8
* ---- estimated wire loads
C1 ul0 vss {cwire}
C2 ul1 vss {cwire}
C3 ul2 vss {cwire}
C6 ueb vss {cwire}
C7 ue_s vss {cwire}
C8 ue vss {cwire}
C9 ua vss {cwire}
C10 us vss {cwire}
C11 ud vss {cwire}
C12 unb vss {cwire}
C13 un vss {cwire}
C14 upd vss {cwire}
C15 dl0 vss {cwire}
C16 dl1 vss {cwire}
C17 dl2 vss {cwire}
C18 deb vss {cwire}
C19 de_s vss {cwire}
C20 de vss {cwire}
C21 da vss {cwire}
C22 ds vss {cwire}
C23 dd vss {cwire}
C24 dnb vss {cwire}
C25 dn vss {cwire}
C26 dnd vss {cwire}
.ends dzc
