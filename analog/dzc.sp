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
* Each side (up: Nub*, Nua*; down: Ndb*, Nda*; alike) delays the rising edge of its
* input in two parts, then ANDs the delayed copy with the input:
* - Gate part. Nub1/Nub2, an inverter loaded by the MOS capacitor Nub3 (nmos_rvt
*   l=40n nfin=36, about 3 fF), then the inverter Nub4/Nub5: a delay that moves with
*   the kit's gate delays (slower at ss, faster at ff), as the PFD's reset width
*   t_rst does.
* - Bias part. A current-starved inverter: Nua1 (PMOS) resets ua high at once when
*   the input falls; when it rises, Nua2 lets the starving device Nua3 (nmos_rvt
*   l=40n nfin=1, gate vdz: half the unit device, about 5 uA at typical) discharge
*   ua at a constant current, and ua crosses the threshold of the inverter Nua5/
*   Nua6. Nua4 (l=40n nfin=2) trims that time. This part follows the bias current:
*   it is shorter at ss (the reference current of ibias rises with temperature, to
*   about 11.6 uA at 125 C) and longer at ff.
*   The two parts, from up2 rising to ub2 and from ub2 to ud at vdd/2 (scratch deck
*   outside signoff, the bias an ideal 10, 11.6, 9.3 uA into the unit diode):
*   gate part 50, 59, 45 ps; bias part 46, 42, 53 ps (tt, ss, ff).
* - Gate. upd = AND(up2, ud): NAND Nua7-Nua10 and the inverter Nua11/Nua12
*   (nfin=2, for the pump's switch logic and the logic's input, about 3 fF). upd
*   rises when the delay has run out and falls with up2, so upd is the part of up2
*   beyond the delay.
* The dead zone of the aid loop is the delay less the PFD's own reset width. With
* the bias part alone it shrank from 73 ps at tt to 35 ps at ss, where the reset
* width grows and the bias part shrinks (docs/failures/dzc-dead-zone-corner.md);
* the gate part grows with the reset width, and with the two parts split about
* evenly (the scratch figures above) the dead zone stays between 76 and 95 ps at
* all three corners (bench figures below). The size of Nub3 sets the gate part,
* that of Nua4 the bias part.
* MOS capacitors (not ideal ones) keep the delay free of the capacitor corner
* (cscale). Their drains go to vss through 1-ohm straps (a MOS capacitor with drain
* and source on one node gives ngspice a singular matrix with this kit's models).
* The straps (Rub3, Rua4, Rdb3, Rda4) are a simulator aid, not part of the circuit
* that would be drawn, where drain and source join vss directly: they carry no DC
* current and add 1 ohm in series with capacitors of about 3 fF (a few fs).
* Devices: 34 transistors.
*
* Figures, from the schematic (transistors with estimated wire loads), bench aid
* (`signoff sim signoff/eclap.toml aid --corner tt`, `--corner ss`, `--corner ff`,
* one run each; the real divider, PFD and ibias; ring at 7 GHz, N = 28; offset =
* causing ring edge minus ref_buf edge):
* - dead zone, the offset at which upd (dnd) first reaches vdd/2: 75.6 ps up and
*   78.9 ps down at tt, 76.8 and 95.2 ps at ss, 85.5 and 77.8 ps at ff. The bench
*   offsets lie 40 to 50 ps apart, so each figure is the straight line through the
*   widths at the two smallest offsets that pass a pulse, taken to zero width; the
*   bench brackets it between the last offset without a pulse (+/-55 to 65 ps at
*   every corner) and the first with one (+/-95 to 105 ps). The widest, 95.2 ps
*   down at ss, sits next to its bracket's end (dnd only 3.2 ps wide at -97 ps).
* - inside it (offsets of 0, +/-30 and +/-60 ps at every corner) upd and dnd stay
*   below vdd/2 and the aid pump moves less than 0.01 fC a cycle.
* - just past it the pump moves less than the width suggests: at -96 ps at tt
*   dnd is 20.3 ps wide and moves no charge (below 0.01 fC), at +104 ps upd is
*   32.9 ps wide and moves 0.38 fC; beyond +/-145 ps the charge follows the width
*   (1.35 to 1.50 fC at +/-150 ps over the three corners).
* - from up2 rising to upd rising (up2 width less upd width): 107 ps at +150 and
*   +200 ps, 115 ps at +100 ps (tt).

.subckt dzc up2 dn2 vdz upd dnd vdd vss
* ---- up side
Nub1 ub1 up2 vss vss nmos_rvt l=20n nfin=1
Nub2 ub1 up2 vdd vdd pmos_rvt l=20n nfin=1
Nub3 ubc ub1 vss vss nmos_rvt l=40n nfin=36
Rub3 ubc vss {1*rscale}
Nub4 ub2 ub1 vss vss nmos_rvt l=20n nfin=1
Nub5 ub2 ub1 vdd vdd pmos_rvt l=20n nfin=1
Nua1 ua ub2 vdd vdd pmos_rvt l=20n nfin=1
Nua2 ua ub2 us vss nmos_rvt l=20n nfin=1
Nua3 us vdz vss vss nmos_rvt l=40n nfin=1
Nua4 uc ua vss vss nmos_rvt l=40n nfin=2
Rua4 uc vss {1*rscale}
Nua5 ud ua vss vss nmos_rvt l=20n nfin=1
Nua6 ud ua vdd vdd pmos_rvt l=20n nfin=1
Nua7 unb up2 un vss nmos_rvt l=20n nfin=1
Nua8 un ud vss vss nmos_rvt l=20n nfin=1
Nua9 unb up2 vdd vdd pmos_rvt l=20n nfin=1
Nua10 unb ud vdd vdd pmos_rvt l=20n nfin=1
Nua11 upd unb vss vss nmos_rvt l=20n nfin=2
Nua12 upd unb vdd vdd pmos_rvt l=20n nfin=2
* ---- down side
Ndb1 db1 dn2 vss vss nmos_rvt l=20n nfin=1
Ndb2 db1 dn2 vdd vdd pmos_rvt l=20n nfin=1
Ndb3 dbc db1 vss vss nmos_rvt l=40n nfin=36
Rdb3 dbc vss {1*rscale}
Ndb4 db2 db1 vss vss nmos_rvt l=20n nfin=1
Ndb5 db2 db1 vdd vdd pmos_rvt l=20n nfin=1
Nda1 da db2 vdd vdd pmos_rvt l=20n nfin=1
Nda2 da db2 ds vss nmos_rvt l=20n nfin=1
Nda3 ds vdz vss vss nmos_rvt l=40n nfin=1
Nda4 dc da vss vss nmos_rvt l=40n nfin=2
Rda4 dc vss {1*rscale}
Nda5 dd da vss vss nmos_rvt l=20n nfin=1
Nda6 dd da vdd vdd pmos_rvt l=20n nfin=1
Nda7 dnb dn2 dn vss nmos_rvt l=20n nfin=1
Nda8 dn dd vss vss nmos_rvt l=20n nfin=1
Nda9 dnb dn2 vdd vdd pmos_rvt l=20n nfin=1
Nda10 dnb dd vdd vdd pmos_rvt l=20n nfin=1
Nda11 dnd dnb vss vss nmos_rvt l=20n nfin=2
Nda12 dnd dnb vdd vdd pmos_rvt l=20n nfin=2
* ---- estimated wire loads
C1 ua vss {cwire}
C2 us vss {cwire}
C3 uc vss {cwire}
C4 ud vss {cwire}
C5 unb vss {cwire}
C6 un vss {cwire}
C7 upd vss {cwire}
C8 da vss {cwire}
C9 ds vss {cwire}
C10 dc vss {cwire}
C11 dd vss {cwire}
C12 dnb vss {cwire}
C13 dn vss {cwire}
C14 dnd vss {cwire}
C15 ub1 vss {cwire}
C16 ubc vss {cwire}
C17 ub2 vss {cwire}
C18 db1 vss {cwire}
C19 dbc vss {cwire}
C20 db2 vss {cwire}
.ends dzc
