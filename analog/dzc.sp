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
* and the logic's lock and loss-of-lock detection), vdd, vss.
*
* Offsets are the aid PFD's: o = the ring edge that causes div minus refd (positive: the
* ring late, upd). The dead zone of a side is the offset at which upd (dnd) first reaches
* vdd/2, as bench model's aid stage and bench aidzone measure it (its magnitude for dnd).
*
* Choice. Two bounds on each side, at tt, ss and ff:
* - Inside the APD's capture by at least 5 ps (bench model's capture, runs
*   build/signoff/model_C_base, `signoff sim signoff/eclap.toml model --corner C -j 1` on
*   the working tree of commit ea75d11, schematic: tt -41.3 to +45.2 ps, ss -59.4 to
*   +22.5 ps, ff -30.6 to +37.0 ps), so that the aid loop falls silent where the main
*   path's output still follows the error: up at most 40.2 (tt), 17.5 (ss), 32.0 ps
*   (ff); down at most 36.3, 54.4, 25.6 ps.
* - Wide enough that no upd or dnd passes at lock: the loop's lock point L (the ring's
*   offset from refd in bench loop's six runs of the README's CI run: -6.20 and -7.06 ps
*   at tt, -2.86 and -7.78 at ss, -7.74 and -8.00 at ff, N = 28 and 20) moved by the
*   specification's static phase error of 15 ps either way must stay inside: up above
*   L + 15 ps (8.8 tt, 12.1 ss, 7.3 ff), down above 15 ps - L (22.1, 22.8, 23.0). The
*   offsets o already hold the aid PFD's balance and the divider replica's error, since
*   both benches measure o from the causing ring edge with the divider's own delay.
* The lock point lies early, so the down side needs the wider zone; and at ss the late
* edge of the capture (the APD's late side compresses there) leaves the up side 5.4 ps
* of room. So the zone is unequal, about 14 to 20 ps late and 24 to 32 ps early, and
* each side's trend over the corners is set apart.
* The first creator of this kind (the exclusive part ANDed with itself delayed by a
* lightly starved inverter) gave 39.7 / 44.5 ps (up / down) at tt and 55.9 / 57.9 ps at
* ss in bench model (runs model_tt_base, model_ss_base above): its 2-fin output inverter
* into the logic's 3 fF ate some 20 ps of every pulse near the edge, and its starved part
* was a few ps, so the zone followed the gates (docs/failures/dzc-output-drive.md).
*
* Each side (up: Nul*, Nuc*, Nue*, Nua*; down: Ndl*, Nde*, Nda*):
* - Lag path: the lagging input (dn2 for the up side) through three inverters, an odd
*   count, into the exclusive part's NAND: the exclusive part ueb = NAND(up2, NOT dn2
*   delayed) lasts from up2's rise to dn2's rise plus the lag path's delay L, so L
*   narrows the dead zone. It is a gate delay: about 1.4 times longer at ss and 0.75
*   times at ff than at tt. After the PFD's reset up2 falls with dn2 and ends ueb at once
*   (the NAND's PMOS on up2), so the lag path's delay makes no pulse after the reset.
* - ue = NOT ueb; a starved delay S of ue's rise: ua, precharged by Nua1 while ue is low,
*   discharged through the starving devices (gate vdz, l = 40n, on top so that their
*   source node, not ua, is the one discharged at rest) and the switch Nua3 once ue rises;
*   ud = NOT ua. Nua1 resets ua at once when ue falls. S follows the bias current
*   (ibias: 10.0 uA tt, 11.3 ss, 9.3 ff), shorter at ss and longer at ff, against the
*   gates.
* - AND: unb = NAND(ud, ue), upd = NOT unb: upd rises once the delay has run out and falls
*   with ue. Its NAND 3 fins and its output inverter 8 (PMOS) and 6 (NMOS) fins drive the
*   aid pump's input, the hand-over gate and the logic's 3 to 5 fF with edges of a few ps,
*   so that the output stage takes little of a narrow pulse.
* The dead zone of a side is about B + S - L, with B the floor of the exclusive part,
* the AND and the output stage (20 to 26 ps over the corners with S = 0 and one lag
* inverter: scratch runs below).
* Sizes. Up side: twelve starving devices (S about 11 ps at tt, 10 at ss, 12 at ff) and
*   a lag path of three 1-fin inverters loaded by two 2-fin MOS capacitors (Nuc0, Nuc1),
*   so that L, the gate-like part, grows at ss by about as much as S shrinks: the up side
*   is lowest at ss, where its room is least. Down side: four starving devices (S about
*   14 to 16 ps) and three 2-fin inverters (L about 9 ps at tt): the zone is widest at
*   ss, where the capture is widest, and narrowest at ff, where it is narrowest. The
*   exclusive parts' gates 2 fins, the rest as above.
* MOS capacitors (not ideal ones) keep the delay free of the capacitor corner (cscale).
* Their drains go to vss through 1-ohm straps (Ruc0, Ruc1): a MOS capacitor with drain
* and source on one node gives ngspice a singular matrix with this kit's models. The
* straps are a simulator aid, not part of the circuit that would be drawn, where drain
* and source join vss directly: they carry no DC current and add 1 ohm in series with a
* capacitor of a fraction of a fF.
* Devices: 48 transistors (two of them MOS capacitors; the starving devices as one
* instance of m = 12 and one of m = 4: without mismatch, equal to so many in parallel).
*
* Figures, from the schematic (transistors with estimated wire loads).
* Bench model's aid stage (`signoff sim signoff/eclap.toml model --corner C -j 1 --out
* build/signoff/model_C`, commit 1668275; benches/model.py, stage_aid: the aid PFD, this
* creator, the aid pump and the hand-over gate's inputs, the PFD's inputs driven through
* inverters, upd and dnd into 3 fF, icp held at 0.35 V, a 1 ps step, coarse offsets then
* 1 ps offsets in each side's bracket), against the same runs' capture:
*              dead zone (ps)   capture (ps)      margin (ps)      aid PFD (ps)
*              up     down      early    late     early   late     balance  t_rst
*   tt        17.07   26.93    -41.28   +45.23   14.35   28.16    +0.21    45.6
*   ss        15.26   31.74    -59.37   +22.46   27.64    7.20    -2.63    66.3
*   ff        19.83   23.57    -30.57   +37.02    7.00   17.19    +3.40    33.1
*   (dead_zone_up_ps, dead_zone_dn_ps, capture_early_s, capture_late_s,
*   dead_zone_margin_early_ps, dead_zone_margin_late_ps, pfd_offset_s, pfd_rst_s). The
*   lock bound above holds with 8.3 (tt), 3.1 (ss) and 12.6 ps (ff) on the up side and
*   4.9, 9.0 and 0.6 ps on the down side: the early side at ff is the tightest, both
*   against the capture (7.0 ps) and against the lock point moved 15 ps early (0.6 ps).
*   Before (runs model_C_base on the working tree of commit ea75d11, the first
*   exclusive-pulse creator): 39.7 / 44.5 ps (tt), 55.9 / 57.9 (ss), 30.3 / 26.5 (ff);
*   margins -3.2 / +5.5, +1.5 / -33.4, +4.1 / +6.7 ps (early / late).
*   On the symmetric-edge ring with the capture on the loop's own ring (the same bench
*   on commit 913baef, runs build/signoff/model_C in a clone of it): the dead zones as
*   above to the digit; capture -42.29 / +41.67 (tt), -55.40 / +53.31 (ss), -34.45 /
*   +34.39 ps (ff); margins +15.36 / +24.60, +23.66 / +38.05, +10.88 / +14.57 ps
*   (early / late): inside on both sides at every corner, the tightest the early side
*   at ff (10.9 ps).
* Bench aidzone (`signoff sim signoff/eclap.toml aidzone --corner C -j 1 --out
* build/signoff/aidzone_C`, commit 1668275; the real divider and aid PFD, refd from
* refbuf and wingen, ibias, the hand-over gate on pg, ring at 7 GHz, N = 28; offsets 5 ps
* apart near the dead zone, so each edge is bracketed to 5 ps; benches/aid_measure.py):
*              dz_ps (bracket)          dz_dn_ps (bracket)       aid_offset_ps  trst_ps
*   tt        17.88 (17.88 to 22.90)   24.50 (22.13 to 27.11)   +1.41          46.07
*   ss        15.43 (12.91 to 17.92)   30.60 (27.09 to 32.09)   -1.72          68.14
*   ff        not run to its end (stopped)
*   No upd or dnd in the enable cycles (+5 and -10 ps) at any corner; en_pair_err_ps 2.03
*   (tt), 2.04 (ss).
* Charge (the aid pump's, in the cycle of the pulse; bench aidzone): the first pulses
* past the edge move nothing: tt upd 14.1 ps and dnd 5.9 ps (2e-5 fC), ss upd 6.4 and
* 19.3 ps and dnd 4.3 and 18.8 ps (0.0039 fC, the pump's leakage with aen high, as in
* every cycle without a pulse); the first charges: tt 1.36 fC (upd 22.1 ps)
* and -0.29 fC (dnd 17.2 ps); ss 1.15 fC (27.7 ps) and -1.33 fC (27.5 ps).
* Design runs (the aid stage's deck run outside signoff by a scratch script on the
* corners' headers, without the gate's load, the working tree after commit ea75d11):
* up 15.8 / 14.2 / 19.3 ps, down 27.3 / 31.8 / 23.6 ps (tt / ss / ff); the floor B (one
* 2-fin lag inverter, no starving device, 5 ps offsets): up 20.7 / 25.9 / 19.0 ps, down
* 19.7 / - / 11.0 ps.
* Not run: mismatch, doubled wire loads, temperatures other than the corners' own.

.subckt dzc up2 dn2 vdz upd dnd vdd vss
* ==== up side (upd: the ring late, div lags refd)
* ---- lag path: dn2 through three 1-fin inverters, loaded by two MOS capacitors
Nul0n ul0 dn2 vss vss nmos_rvt l=20n nfin=1
Nul0p ul0 dn2 vdd vdd pmos_rvt l=20n nfin=1
Nul1n ul1 ul0 vss vss nmos_rvt l=20n nfin=1
Nul1p ul1 ul0 vdd vdd pmos_rvt l=20n nfin=1
Nul2n ul2 ul1 vss vss nmos_rvt l=20n nfin=1
Nul2p ul2 ul1 vdd vdd pmos_rvt l=20n nfin=1
Nuc0 uc0 ul0 vss vss nmos_rvt l=20n nfin=2
Ruc0 uc0 vss {1*rscale}
Nuc1 uc1 ul1 vss vss nmos_rvt l=20n nfin=2
Ruc1 uc1 vss {1*rscale}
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
Nua2 ua vdz us vss nmos_rvt l=40n nfin=1 m=12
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
* ---- delay: four starving devices
Nda1 da de vdd vdd pmos_rvt l=20n nfin=1
Nda2 da vdz ds vss nmos_rvt l=40n nfin=1 m=4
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
C4 uc0 vss {cwire}
C5 uc1 vss {cwire}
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
