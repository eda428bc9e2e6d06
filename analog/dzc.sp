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
* Each side (up: Nua*, down: Nda*, alike):
* - Delay. A current-starved inverter: Nua1 (PMOS) resets ua high at once when up2
*   falls; when up2 rises, Nua2 lets the starving device Nua3 (nmos_rvt l=40n
*   nfin=1, gate vdz: half the unit device, about 5 uA at typical) discharge ua at a
*   constant current. ua carries the MOS capacitor Nua4 (nmos_rvt l=40n nfin=9,
*   about 0.8 fF in inversion over the swing that matters), so ua falls as a ramp of
*   about 5 mV/ps and crosses the threshold of the inverter Nua5/Nua6 about 80 ps
*   after up2 rises; ud is up2 delayed on its rising edge only. A MOS capacitor (not
*   an ideal one) keeps the delay free of the capacitor corner (cscale); the delay
*   then follows the bias current (1/rscale) and the device corner. Its drain goes
*   to vss through a 1-ohm strap (a MOS capacitor with drain and source on one node
*   gives ngspice a singular matrix with this kit's models).
* - Gate. upd = AND(up2, ud): NAND Nua7-Nua10 and the inverter Nua11/Nua12
*   (nfin=2, for the pump's switch logic and the logic's input, about 3 fF). upd
*   rises when the delay has run out and falls with up2, so upd is the part of
*   up2 beyond the delay.
* The dead zone of the aid loop is then the delay less the PFD's own reset width
* t_rst (up2 and dn2 are t_rst wide when the edges coincide): about 70 ps at
* typical, see benches/aid.sp (bench aid) for the figure at each corner, from the
* schematic (transistors with estimated wire loads).

.subckt dzc up2 dn2 vdz upd dnd vdd vss
* ---- up side
Nua1 ua up2 vdd vdd pmos_rvt l=20n nfin=1
Nua2 ua up2 us vss nmos_rvt l=20n nfin=1
Nua3 us vdz vss vss nmos_rvt l=40n nfin=1
Nua4 uc ua vss vss nmos_rvt l=40n nfin=9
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
Nda1 da dn2 vdd vdd pmos_rvt l=20n nfin=1
Nda2 da dn2 ds vss nmos_rvt l=20n nfin=1
Nda3 ds vdz vss vss nmos_rvt l=40n nfin=1
Nda4 dc da vss vss nmos_rvt l=40n nfin=9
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
.ends dzc
