* pump2: charge pump of Eclap's frequency-locked aid loop
*
* Technique: the second pump (CP2) of the aid loop of "A Dividerless PLL With Low
* Power and Low Reference Spur by Aperture-Phase Detector and Phase-to-Analog
* Converter", section II-A: it shares the loop filter with the main pump, pulls the
* frequency in while the dead-zone creator passes pulses, and is powered down once
* the loop is locked.
*
* Ports: upd, dnd (from the dead-zone creator: source, sink), aen (high = on), icp
* (the loop filter node, shared with the main pump), vbn, vbp (unit bias of ibias),
* vdd, vss.
*
* Current, sized against the main pump. Eight units each way: Nu1 (pmos_rvt l=40n
* nfin=2 m=8, gate gp = vbp) and Nd1 (nmos_rvt l=40n nfin=2 m=8, gate gn = vbn), one
* unit mirror device each, copy eight times I0, about 70 uA at typical (the first
* design had two, 12 to 20 uA); plain two-device stacks (source and switch) keep the
* most headroom from 0.7 V. The size is set by the hand-over: once the aid PFD's pairing is right, the
* aid pump must beat the main pump wherever the two disagree. The APD pulls the ring
* to its nearest edge; an aid error e_aid between half a ring period and a period
* (the ring on the wrong edge, or acquisition from a wide error) has the main pump
* pushing the other way at up to its saturated charge, about 1.5 fC a cycle (design
* review of the first loop, section 2), and the aid pump, with the dead-zone creator
* passing e_aid - dz, moves I2 x (e_aid - dz). The worst point is e_aid = T/2 at
* 7 GHz: with the dead zone of 42 ps at tt (bench aidzone, analog/dzc.sp), I2 x
* (71.4 ps - 42 ps) > 1.5 fC needs I2 > 51 uA; eight units give 57 to 77 uA at tt
* over icp = 0.2 to 0.5 V, and bench aidzone measured some 2.6 fC (up) and 3.9 fC
* (down) at an aid error of T/2 (analog/dzc.sp). ss and ff were not measured with
* this sizing. With the first design's two units (12 to 20 uA) the two pumps could
* stand off at an error of some 100 ps. Inside the dead zone the aid pump is silent and the main loop alone acts;
* beyond it the aid loop's gain (I2 a second of pulse, 70 aC a ps at typical) is about
* four times the main loop's (about 18 aC a ps a cycle at code 0): the loop is then
* faster but its margin smaller, until the error is inside the dead zone.
* Over the control window the current falls where its source runs out of drain
* voltage (up near icp = 0.5 V, down near 0.2 V); bench aidzone prints it at both ends.
*
* Switches. Nu3 and Nd3 (l=40n nfin=12) next to icp: wide for a small drop at the
* larger current, l=40n for less channel leakage than l=20n when off. upsb = NAND(upd,
* aen) through two inverters (Ng1-Ng4 2 fins, Ng13/Ng14 2 fins, Ng15/Ng16 4 fins) and
* dns = AND(dnd, aen) (NAND Ng5-Ng8 2 fins, inverter Ng9/Ng10 4 fins) drive the 12-fin
* switch gates fast (docs/failures/pump2-switch-drive-slow.md), so both switches are off
* whenever aen is low, whatever upd and dnd do.
*
* Power-down. aen low also turns the sources off: the transmission gates Nt1/Nt2
* and Nt4/Nt5 open, Nt3 pulls gp to vdd and Nt6 pulls gn to vss. Each path is then
* two off devices in series, no current flows, and icp sees only their leakage:
* largest at the slow corner (125 C), where an off rvt PMOS leaks nanoamperes; the
* stacked pair keeps the net leakage into icp under 1 nA from icp = 0.1 to 0.6 V
* (bench aid prints it). With aen high the gates see vbp and vbn through the
* transmission gates, which carry no DC current.
*
* The other control devices minimum size (nfin=1): they switch at most once per reference
* cycle and drive only the switch gates.
*
* Devices: 26 transistors.
*
* Figures, from the schematic (transistors with estimated wire loads), bench aidzone
* (`signoff sim signoff/eclap.toml aidzone --corner tt -j 1`, run
* build/signoff/aidzone2_tt; bias from the real ibias), tt only:
* - current, up / down, at icp = 0.20, 0.35, 0.50 V: 69.3, 67.2, 56.6 / 68.5, 75.7,
*   76.5 uA (the up source short of drain voltage near 0.5 V).
* - aen low, upd and dnd high: current into icp at 0.10, 0.35, 0.60 V, averaged over
*   the last 4 ns of 8 ns at each level: 0.137, -0.006, -0.084 nA (not yet the DC
*   leakage: the gate edges at power-down kick the inner nodes of the off stacks).
* - charge against pulse width, scratch deck (the cell alone, the real ibias, kit-
*   inverter pulses on upd, dnd, icp at 0.35 V, tt): 35, 50, 75 ps moved 1.82, 3.10,
*   4.86 fC up and 2.25, 3.92, 6.03 fC down; 15 and 25 ps moved nothing
*   (docs/failures/pump2-switch-drive-slow.md). In bench aidzone upd 9.4 ps and dnd
*   22.2 ps wide moved nothing either, 26.4 ps moved 1.46 fC.
* ss and ff: not run with this sizing. The first design (two units, bench aid of
* commit fe44574): 12.3 to 21.2 uA over the corners and icp, leakage at most 0.57 nA
* (ss); with four times the devices the leakage at ss is expected near 2 nA, not
* measured, about 0.5 ps of static phase error at the main loop's 4.4 nA/ps.

.subckt pump2 upd dnd aen icp vbn vbp vdd vss
* ---- control: upsb = NAND(upd, aen) through two inverters, dns = AND(dnd, aen), aenb = not aen
Ng1 upn upd g1m vss nmos_rvt l=20n nfin=2
Ng2 g1m aen vss vss nmos_rvt l=20n nfin=2
Ng3 upn upd vdd vdd pmos_rvt l=20n nfin=2
Ng4 upn aen vdd vdd pmos_rvt l=20n nfin=2
Ng13 ups upn vss vss nmos_rvt l=20n nfin=2
Ng14 ups upn vdd vdd pmos_rvt l=20n nfin=2
Ng15 upsb ups vss vss nmos_rvt l=20n nfin=4
Ng16 upsb ups vdd vdd pmos_rvt l=20n nfin=4
Ng5 dnsb dnd g2m vss nmos_rvt l=20n nfin=2
Ng6 g2m aen vss vss nmos_rvt l=20n nfin=2
Ng7 dnsb dnd vdd vdd pmos_rvt l=20n nfin=2
Ng8 dnsb aen vdd vdd pmos_rvt l=20n nfin=2
Ng9 dns dnsb vss vss nmos_rvt l=20n nfin=4
Ng10 dns dnsb vdd vdd pmos_rvt l=20n nfin=4
Ng11 aenb aen vss vss nmos_rvt l=20n nfin=1
Ng12 aenb aen vdd vdd pmos_rvt l=20n nfin=1
* ---- gated mirror gates: gp = vbp, gn = vbn while aen is high; else the rails
Nt1 gp aen vbp vss nmos_rvt l=20n nfin=1
Nt2 gp aenb vbp vdd pmos_rvt l=20n nfin=1
Nt3 gp aen vdd vdd pmos_rvt l=20n nfin=1
Nt4 gn aen vbn vss nmos_rvt l=20n nfin=1
Nt5 gn aenb vbn vdd pmos_rvt l=20n nfin=1
Nt6 gn aenb vss vss nmos_rvt l=20n nfin=1
* ---- up path: source, switch
Nu1 us gp vdd vdd pmos_rvt l=40n nfin=2 m=8
Nu3 icp upsb us vdd pmos_rvt l=40n nfin=12
* ---- down path: switch, source
Nd3 icp dns ds vss nmos_rvt l=40n nfin=12
Nd1 ds gn vss vss nmos_rvt l=40n nfin=2 m=8
* ---- estimated wire loads (icp carries its own in the main pump)
C1 upsb vss {cwire}
C11 upn vss {cwire}
C12 ups vss {cwire}
C2 g1m vss {cwire}
C3 dnsb vss {cwire}
C4 g2m vss {cwire}
C5 dns vss {cwire}
C6 aenb vss {cwire}
C7 gp vss {cwire}
C8 gn vss {cwire}
C9 us vss {cwire}
C10 ds vss {cwire}
.ends pump2
