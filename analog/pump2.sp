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
* Current. Two units each way: Nu1 (pmos_rvt l=40n nfin=2 m=2, gate gp = vbp) and
* Nd1 (nmos_rvt l=40n nfin=2 m=2, gate gn = vbn) copy twice I0, about 20 uA;
* plain two-device stacks (source and switch) keep the most headroom from 0.7 V.
* Over the control window the current falls where its source runs out of drain
* voltage (up near icp = 0.5 V, down near 0.2 V); bench aid prints it at both ends.
*
* Switches. Nu3 and Nd3 (l=40n nfin=6) next to icp: wide for a small drop
* (about 30 mV at 20 uA), l=40n for less channel leakage than l=20n when off.
* upsb = NAND(upd, aen) and dns = AND(dnd, aen) (NAND plus inverter), so both
* switches are off whenever aen is low, whatever upd and dnd do.
*
* Power-down. aen low also turns the sources off: the transmission gates Nt1/Nt2
* and Nt4/Nt5 open, Nt3 pulls gp to vdd and Nt6 pulls gn to vss. Each path is then
* two off devices in series, no current flows, and icp sees only their leakage:
* largest at the slow corner (125 C), where an off rvt PMOS leaks nanoamperes; the
* stacked pair keeps the net leakage into icp under 1 nA from icp = 0.1 to 0.6 V
* (bench aid prints it). With aen high the gates see vbp and vbn through the
* transmission gates, which carry no DC current.
*
* Control devices minimum size (nfin=1): they switch at most once per reference
* cycle and drive only the switch gates.
*
* Devices: 22 transistors.
*
* Figures, from the schematic (transistors with estimated wire loads), bench aid
* (`signoff sim signoff/eclap.toml aid --corner tt`, `--corner ss`, `--corner ff`,
* one run each; bias from the real ibias):
* - current, up / down, at icp = 0.20, 0.35, 0.50 V:
*   tt 18.4, 18.1, 15.8 / 18.0, 19.4, 19.6 uA;
*   ss 18.2, 17.0, 12.3 / 18.2, 20.9, 21.2 uA;
*   ff 18.1, 18.0, 17.0 / 17.3, 18.4, 18.6 uA.
*   The up source runs short of drain voltage near 0.5 V (ss: 0.665 V supply).
* - aen low, upd and dnd high: current into icp at 0.10, 0.35, 0.60 V, averaged
*   over the last 4 ns of 8 ns at each level: tt 0.21, 0.04, -0.03 nA; ss 0.57,
*   0.45, 0.26 nA; ff 0.09, 0.05, -0.01 nA. At power-down the gate edges kick the
*   inner nodes of the off stacks (us above vdd, ds below vss) and leakage brings
*   them back slowly (tens of ns at tt), so these averages are not yet the DC
*   leakage: a DC operating point of the cell alone gave +0.005, +0.001, -0.02 nA
*   at tt and +0.69, +0.63, +0.47 nA at ss (scratch deck outside signoff, ideal
*   bias). The largest, 0.69 nA at ss and icp = 0.1 V, is under 1 nA, the design
*   target for a pump that must leave icp untouched when off.

.subckt pump2 upd dnd aen icp vbn vbp vdd vss
* ---- control: upsb = NAND(upd, aen), dns = AND(dnd, aen), aenb = not aen
Ng1 upsb upd g1m vss nmos_rvt l=20n nfin=1
Ng2 g1m aen vss vss nmos_rvt l=20n nfin=1
Ng3 upsb upd vdd vdd pmos_rvt l=20n nfin=1
Ng4 upsb aen vdd vdd pmos_rvt l=20n nfin=1
Ng5 dnsb dnd g2m vss nmos_rvt l=20n nfin=1
Ng6 g2m aen vss vss nmos_rvt l=20n nfin=1
Ng7 dnsb dnd vdd vdd pmos_rvt l=20n nfin=1
Ng8 dnsb aen vdd vdd pmos_rvt l=20n nfin=1
Ng9 dns dnsb vss vss nmos_rvt l=20n nfin=1
Ng10 dns dnsb vdd vdd pmos_rvt l=20n nfin=1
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
Nu1 us gp vdd vdd pmos_rvt l=40n nfin=2 m=2
Nu3 icp upsb us vdd pmos_rvt l=40n nfin=6
* ---- down path: switch, source
Nd3 icp dns ds vss nmos_rvt l=40n nfin=6
Nd1 ds gn vss vss nmos_rvt l=40n nfin=2 m=2
* ---- estimated wire loads (icp carries its own in the main pump)
C1 upsb vss {cwire}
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
