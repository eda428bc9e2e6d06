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
* Current. Eight units each way: Nu1 (pmos_rvt l=40n nfin=2 m=8, gate gp = vbp) and Nd1
* (nmos_rvt l=40n nfin=2 m=8, gate gn = vbn), one unit mirror device each, copy eight
* times I0, about 70 uA at typical (the first design had two, 12 to 20 uA); plain
* two-device stacks (source and switch) keep the most headroom from 0.7 V.
* Hand-over. The APD pulls the ring to its nearest edge; an aid error between half a ring
* period and a period (the ring on the wrong edge after a slip, or acquisition from a
* wide error) has the main path pushing the other way, at up to its saturated charge
* (+0.78 / -1.20 fC a cycle at tt and +1.69 / -0.96 fC at ff, bench model, gain code 16,
* runs build/signoff/model_tt4 and model_ff4, commit 61e36d9). The eight units were sized
* for the aid pump to beat that charge at half the 7 GHz ring period (1.9 to 3.4 fC
* against 1.20 and 1.69 fC at tt and ff with the first exclusive-pulse creator's dead
* zones), and still the two loops could hold each other near the wrong edge (bench loop,
* tt, N = 28, started 60 ps late: held at -64 to -67 ps of the divided edge while aen was
* high). Since the hand-over gate (analog/aidgate.sp), that comparison is moot while aen
* is high: after every reference cycle in which upd or dnd passes a pulse wider than the
* gate's width filter (w_g: 26.9 ps at tt, 35.2 at ss, 20.8 at ff in bench pstretch),
* the gate holds the main pump's next pulse off, so that wherever the loops can fight
* (past half a ring period of aid error, where the creator's pulses are about 50 ps and
* wider) the main pump is silent from the next cycle on, and the aid loop wins whatever
* charge the main path would give. Only the aid pulse's own cycle, whose pump pulse
* starts after it, sees both. Narrower pulses, just past the dead zone's edges, leave the
* main pump running beside this one: both push the same way there. w_g lies 11.5 to 18.7
* ps above this pump's w_q (the narrowest pulse that moves 0.1 fC) at every corner, and
* the narrowest pulse that holds the main pump moves 1.65 to 2.35 fC here (bench
* pstretch, analog/aidgate.sp's Figures).
* Inside the dead zone (analog/dzc.sp: 20 to 23 ps either side of the main loop's lock
* point at every corner, inside the APD's capture) the aid pump is silent and the main
* loop alone acts. While aen is low the aid pump is powered down (below): upd and dnd, which keep
* running for the logic's loss-of-lock watch, move nothing, and only its leakage reaches
* icp. Beyond the dead zone the aid loop's gain (I2 a second of pulse width: 67 to 76 aC
* a ps at tt, 56 to 76 at ss, 70 to 73 at ff, up and down at icp = 0.35 V) is 2.4 to 3.2
* times the main loop's at tt, 1.3 to 2.5 times at ss and 3.7 to 4.1 times at ff (G_t x
* T_ref at the codes that the trim picks: 24 to 28, 31 to 43 and 18 to 19 aC a ps a
* cycle, from G_t 5.95 to 6.98, 7.68 to 10.66 and 4.43 to 4.71 nA/ps in analog/lpf.sp's
* tables, the model's figures on the schematic's inputs); with the main pump held, the
* aid loop acts alone there, faster, until the error is inside the dead zone.
* Charge at the zone's edges. The creator's pulses start a few ps wide past its edge and
* grow about 1.5 to 3 ps a ps of offset; up to about 12 ps wide this pump moves nothing
* (its 12-fin switches do not turn on), so its charge starts 3 to 6 ps past the edge and
* reaches the main path's saturated charge (about 1.2 fC a cycle) some 8 to 10 ps past it
* (analog/dzc.sp, Figures). So the hand-over is no step: just past an edge the aid loop
* gives less than the main path would at saturation, and its charge a cycle grows from
* there. The eight units stay: in a cycle model of the loop (the sampled linear main
* loop of model/loop_gain.py, saturated outside the capture, with this zone's measured
* charge table and the hand-over gate; studies/aid_handover.py on the tt rows of
* build/aid_zone/tt_modeltop_vF moved by the ring deck's balance, G_t 6.5 nA/ps, K_VCO
* 5.0 GHz/V, N = 28; model) the loop's peak past the lock point from starts 30 to 62.5 ps
* early or late lay within 0.6 ps of the linear model's own from the same start (4.6 to
* 10.4 ps against 4.7 and 9.8), and it came within 2 ps of the lock point no more than 3
* cycles after the linear model did; with half the aid charge the peak came 0.3 to 0.7 ps
* lower and the 2 ps settling up to 7 cycles later.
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
* largest at the slow corner (125 C), where an off rvt PMOS leaks nanoamperes. The
* stacked pair was meant to keep the net leakage into icp under 1 nA from icp = 0.1
* to 0.6 V; bench aidzone (i2_leak_na_*) gives under 0.16 nA at tt and ff but 1.2 to
* 1.7 nA at ss (Figures; docs/failures/pump2-leakage-ss.md). With aen high the gates
* see vbp and vbn through the transmission gates, which carry no DC current.
*
* The other control devices minimum size (nfin=1): they switch at most once per reference
* cycle and drive only the switch gates.
*
* Devices: 26 transistors.
*
* Figures, from the schematic (transistors with estimated wire loads), bench aidzone
* (`signoff sim signoff/eclap.toml aidzone --corner C -j 1`; bias from the real ibias;
* a second pump2 driven by the bench's own sources, icp held by ideal sources). tt:
* run build/signoff/aidzone2_tt (figures as commit 524d70b's header gave them, this
* circuit); ss (0.665 V, 125 C) and ff (0.735 V, -40 C): runs build/signoff/aidzone_ss
* and aidzone_ff (commit 6a6cc96).
* - current (i2_up_ua_VV / i2_dn_ua_VV), up / down, at icp = 0.20, 0.35, 0.50 V:
*   tt  69.3, 67.2, 56.6 / 68.5, 75.7, 76.5 uA
*   ss  61.2, 55.7, 39.0 / 62.8, 75.9, 78.1 uA (i2_ua 65.8)
*   ff  70.8, 70.2, 66.1 / 68.1, 72.6, 73.3 uA (i2_ua 71.4)
*   The up source runs short of drain voltage near 0.5 V, most at ss (39.0 uA there).
* - aen low, upd and dnd high: current into icp at 0.10, 0.35, 0.60 V, averaged over
*   the last 4 ns of 8 ns at each level (i2_leak_na_VV):
*   tt  0.137, -0.006, -0.084 nA
*   ss  1.718, 1.650, 1.206 nA
*   ff  0.156, 0.005, -0.090 nA
*   (not yet shown to be the DC leakage: the gate edges at power-down kick the inner
*   nodes of the off stacks). At ss, 1.7 nA against the main loop's G_t of 7.68 to
*   10.66 nA/ps at the trimmed codes (analog/lpf.sp) is about 0.2 ps of static phase
*   error. With aen high and no pulse the cell put 0.0039 fC into icp in each 1.2 ns
*   window of the bench's cycles at ss (about 3 nA), under 1e-4 fC at tt and ff.
* - charge against pulse width, scratch deck (the cell alone, the real ibias, kit-
*   inverter pulses on upd, dnd, icp at 0.35 V, tt): 35, 50, 75 ps moved 1.82, 3.10,
*   4.86 fC up and 2.25, 3.92, 6.03 fC down; 15 and 25 ps moved nothing
*   (docs/failures/pump2-switch-drive-slow.md). In bench aidzone upd 9.4 ps and dnd
*   22.2 ps wide moved nothing at tt, 26.4 ps moved 1.46 fC; at ff upd 6.7 ps and dnd
*   12.5 ps moved nothing, upd 23.6 ps 1.89 fC and dnd 27.9 ps -2.67 fC.
* The first design (two units, bench aid of commit fe44574): 12.3 to 21.2 uA over the
* corners and icp, leakage at most 0.57 nA (ss).
* Not run: mismatch, doubled wire loads.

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
