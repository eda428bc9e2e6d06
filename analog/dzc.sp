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
* gate of the unit NMOS diode of ibias), upd, dnd (to the aid pump and to the
* logic's lock and loss-of-lock detection), vdd, vss.
*
* Choice (the aid loop's repair against the APD's capture): the dead zone must be
* narrower than the APD's capture half-width at every corner (met at tt and ff, not at
* ss: Figures), and the APD's own output outside its capture has the sign of the
* error (analog/apd.sp), so that at no offset within half a ring period of refd do
* the two loops push against each other.
* The first creator ANDed each PFD pulse with a delayed copy of itself, so its dead
* zone was the delay less the PFD's reset width, 76 to 95 ps over the corners: wider
* than the capture (docs/failures/dzc-dead-zone-wider-than-capture.md). This one
* takes the exclusive part of each pulse first, ue = up2 AND NOT dn2 (de alike): its
* width is the offset itself, from the leading edge to the lagging one, whatever the
* PFD's reset width. The delay-and-AND of the technique then acts on ue, and the dead
* zone is the delay alone.
*
* Each side (up: Nue*, Nua*; down: Nde*, Nda*; alike):
* - Exclusive part. up2b = NOT up2 (Nue1/Nue2, 2 fins); ue = NOR(up2b, dn2) (Nue3-
*   Nue6: 2-fin NMOS, 4-fin series PMOS, for a fast rising edge into three gates). The
*   inverter shortens ue by about 5 ps against the offset (scratch deck below).
* - Delay. A starved inverter: Nua1 (PMOS) resets ua high at once when ue falls; when
*   ue rises, Nua2 (2 fins) lets the starving devices Nua3 (nmos_rvt l=40n nfin=1 m=16,
*   gate vdz: sixteen half-unit devices, about 80 uA at typical) discharge ua, and ua
*   crosses the threshold of the inverter Nua5/Nua6 (2 fins), whose output ud rises.
*   Nua4 (a MOS capacitor, l=40n nfin=1) is the trim: its size sets the starved part.
*   vdz tunes the delay (the tunable creator of the technique): at the top it is vbn,
*   so the starved part follows the bias current (shorter at ss, where the current of
*   ibias rises with temperature; longer at ff, -40 C), against the gate delays of the
*   rest (longer at ss, shorter at ff).
* - Gate. upd = AND(ue, ud): NAND Nua7-Nua10 and the inverter Nua11/Nua12 (2 fins,
*   for the pump's switch logic and the logic's input, about 3 fF). upd rises when the
*   delay has run out and falls with ue: upd is the part of ue beyond the delay.
* Sizes. The delay is as short as the cell's own gates allow: with the first design's
* gate part (an inverter loaded by a MOS capacitor, then an inverter) and 1-fin gates
* the dead zone stopped near 50 ps (docs/failures/dzc-narrow-delay-floor.md); the
* rest minimum.
* MOS capacitors (not ideal ones) keep the delay free of the capacitor corner
* (cscale). Their drains go to vss through 1-ohm straps (a MOS capacitor with drain
* and source on one node gives ngspice a singular matrix with this kit's models).
* The straps (Rua4, Rda4) are a simulator aid, not part of the circuit that would be
* drawn, where drain and source join vss directly: they carry no DC current and add
* 1 ohm in series with a capacitor of a fraction of a fF.
* Devices: 36 transistors (two of them MOS capacitors).
*
* Scratch figures (deck outside signoff: the cell alone, biased by the real ibias, fed
* PFD-like pulse pairs from kit inverters, the leading edge 5 to 60 ps before the
* lagging one, both falling 45 ps after the lagging one; schematic): the offset at
* which upd (dnd) first reaches vdd/2, from the widths at the two offsets either side,
* 29 to 31 ps at tt, 34 to 37 ps at ss, 23 to 24 ps at ff, up and down alike; beyond
* it upd grows 0.84 to 1.2 ps a ps (those figures with m=8 starving devices; m=16
* was chosen after the bench figures below came out wider, and has no scratch figure).
*
* Figures, from the schematic (transistors with estimated wire loads), bench aidzone
* (`signoff sim signoff/eclap.toml aidzone --corner C -j 1`; the real divider and PFD,
* refd from refbuf and wingen as at the top, ibias; ring at 7 GHz, N = 28; offset =
* causing ring edge minus refd edge; figures by benches/aid_measure.py). tt: run
* build/signoff/aidzone2_tt (figures as commit 524d70b's header gave them; the aid
* path's cells and ibias, div, refbuf, wingen are the same circuits now); ss
* (0.665 V, 125 C) and ff (0.735 V, -40 C): runs build/signoff/aidzone_ss and
* aidzone_ff (commit 6a6cc96).
* - dead zone, the offset at which upd (dnd) first reaches vdd/2:
*   tt: up 42.4 ps (no pulse at +38.0, 9.4 ps at +48.0, 26.4 ps at +58.0 ps), down
*     42.0 ps (no pulse at -42.0, 22.2 ps at -52.0 ps: the straight line would end at
*     37.3 ps, below an offset that passed nothing, so the figure is that offset).
*     With m=8 starving devices (run build/signoff/aidzone_tt, offsets 20 ps apart
*     there) no pulse passed at +38 and -42 ps, and 23.6 and 35.5 ps passed at +58
*     and -62 ps.
*   ss: no figure. No upd or dnd passed at any offset from -62.0 to +57.9 ps; the
*     first pulses came at the sweep's outer points, upd 64.8 ps at +97.9 ps, dnd
*     65.8 ps at -102.1 ps, and the post script stopped on "upd: fewer than two
*     offsets pass a pulse". So the dead zone lies between 57.9 and 97.9 ps (up) and
*     between 62.0 and 102.1 ps (down): wider than the APD's capture at ss, a design
*     fault (docs/failures/dzc-dead-zone-wide-ss.md).
*   ff: up 34.1 ps (no pulse at +28.0, 6.7 ps at +38.0, 23.6 ps at +48.0 ps), down
*     23.9 ps (no pulse at -22.1, 12.5 ps at -32.0, 27.9 ps at -42.0 ps).
*   Against bench apd's capture at chan = 28 (analog/apd.sp, runs build/signoff/apd_tt28,
*   apd_ss28, apd_ff28, commit 39c1808; edges on a 10 ps grid, so +-5 ps): tt -55.0 to
*   +45.0 ps, the up side's 42.4 ps 2.6 ps inside the late edge (within the grid: the
*   margin is not resolved), the down side's 42.0 ps 13 ps inside the early edge; ss
*   -65.0 to +55.0 ps, the up side's dead zone at or beyond the late edge, the down
*   side's within 3 ps of the early edge or beyond it; ff -45.0 to +45.0 ps, 11 and 21
*   ps inside. The dead zone at tt lies above the 30 ps of the scratch deck, at ss 21 ps
*   or more above its 34 to 37 ps, at ff 10 ps above its 23 to 24 ps on the up side
*   and within them on the down side; the reason, the PFD's own output edges
*   shortening ue, is an inference (the creator's inner nodes were not probed).
* - in charge the aid loop's dead zone is wider (a narrow upd or dnd moves nothing
*   through the aid pump's switches, analog/pump2.sp):
*   tt: nothing for upd 9.4 ps and dnd 22.2 ps wide, 1.46 fC at +58 ps, -3.00 fC at
*     -62 ps, 5.07 and -6.85 fC at +98 and -102 ps; by straight lines about 2.6 fC at
*     +71 ps and -3.9 fC at -71 ps (half the 7 GHz ring period).
*   ss: nothing from -62.0 to +57.9 ps; 3.13 fC at +97.9 ps, -4.47 fC at -102.1 ps.
*   ff: nothing for upd 6.7 ps and dnd 12.5 ps wide; 1.89 / 2.95 / 5.98 fC at +48.0 /
*     +58.0 / +98.0 ps, -2.67 / -3.83 / -4.75 / -7.84 fC at -42.0 / -52.0 / -62.0 /
*     -102.0 ps; by straight lines about 4.0 fC at +71 ps and -5.5 fC at -71 ps.
*   Against the main path's saturated charge (bench model, gain code 16: +0.78 /
*   -1.20 fC at tt, run build/signoff/model_tt4; +1.69 / -0.96 fC at ff, model_ff4;
*   commit 61e36d9; not measured at ss): the aid charge at half the ring period is
*   2.2 to 3.3 times the larger saturated charge at tt and at ff; at ss none was
*   measured up to +57.9 and -62.0 ps.
* - enable (the aid PFD's reset): no upd or dnd in the two cycles after aen rises, at
*   errors of +12.8 and -17.0 ps (tt), +12.9 and -17.0 ps (ss), +12.7 and -17.0 ps
*   (ff).
* Not run: mismatch, doubled wire loads.

.subckt dzc up2 dn2 vdz upd dnd vdd vss
* ---- exclusive parts: ue = up2 AND NOT dn2, de = dn2 AND NOT up2 (NOR of the inverted
*      own input and the other input): each lasts from the leading edge to the lagging one
Nue1 up2b up2 vss vss nmos_rvt l=20n nfin=2
Nue2 up2b up2 vdd vdd pmos_rvt l=20n nfin=2
Nue3 ue up2b vss vss nmos_rvt l=20n nfin=2
Nue4 ue dn2 vss vss nmos_rvt l=20n nfin=2
Nue5 ue up2b ue_p vdd pmos_rvt l=20n nfin=4
Nue6 ue_p dn2 vdd vdd pmos_rvt l=20n nfin=4
Nde1 dn2b dn2 vss vss nmos_rvt l=20n nfin=2
Nde2 dn2b dn2 vdd vdd pmos_rvt l=20n nfin=2
Nde3 de dn2b vss vss nmos_rvt l=20n nfin=2
Nde4 de up2 vss vss nmos_rvt l=20n nfin=2
Nde5 de dn2b de_p vdd pmos_rvt l=20n nfin=4
Nde6 de_p up2 vdd vdd pmos_rvt l=20n nfin=4
* ---- up side: gate part, bias part, AND
Nua1 ua ue vdd vdd pmos_rvt l=20n nfin=1
Nua2 ua ue us vss nmos_rvt l=20n nfin=2
Nua3 us vdz vss vss nmos_rvt l=40n nfin=1 m=16
Nua4 uc ua vss vss nmos_rvt l=40n nfin=1
Rua4 uc vss {1*rscale}
Nua5 ud ua vss vss nmos_rvt l=20n nfin=2
Nua6 ud ua vdd vdd pmos_rvt l=20n nfin=2
Nua7 unb ue un vss nmos_rvt l=20n nfin=1
Nua8 un ud vss vss nmos_rvt l=20n nfin=1
Nua9 unb ue vdd vdd pmos_rvt l=20n nfin=1
Nua10 unb ud vdd vdd pmos_rvt l=20n nfin=1
Nua11 upd unb vss vss nmos_rvt l=20n nfin=2
Nua12 upd unb vdd vdd pmos_rvt l=20n nfin=2
* ---- down side, alike
Nda1 da de vdd vdd pmos_rvt l=20n nfin=1
Nda2 da de ds vss nmos_rvt l=20n nfin=2
Nda3 ds vdz vss vss nmos_rvt l=40n nfin=1 m=16
Nda4 dc da vss vss nmos_rvt l=40n nfin=1
Rda4 dc vss {1*rscale}
Nda5 dd da vss vss nmos_rvt l=20n nfin=2
Nda6 dd da vdd vdd pmos_rvt l=20n nfin=2
Nda7 dnb de dn vss nmos_rvt l=20n nfin=1
Nda8 dn dd vss vss nmos_rvt l=20n nfin=1
Nda9 dnb de vdd vdd pmos_rvt l=20n nfin=1
Nda10 dnb dd vdd vdd pmos_rvt l=20n nfin=1
Nda11 dnd dnb vss vss nmos_rvt l=20n nfin=2
Nda12 dnd dnb vdd vdd pmos_rvt l=20n nfin=2
* ---- estimated wire loads
C1 da vss {cwire}
C2 dc vss {cwire}
C3 dd vss {cwire}
C4 de vss {cwire}
C5 de_p vss {cwire}
C6 dn vss {cwire}
C7 dn2b vss {cwire}
C8 dnb vss {cwire}
C9 ds vss {cwire}
C10 ua vss {cwire}
C11 uc vss {cwire}
C12 ud vss {cwire}
C13 ue vss {cwire}
C14 ue_p vss {cwire}
C15 un vss {cwire}
C16 unb vss {cwire}
C17 up2b vss {cwire}
C18 us vss {cwire}
C19 upd vss {cwire}
C20 dnd vss {cwire}
.ends dzc
