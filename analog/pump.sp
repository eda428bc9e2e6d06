* pump: amplitude-controlled charge pump of Eclap
*
* Technique: "A Dividerless PLL With Low Power and Low Reference Spur by
* Aperture-Phase Detector and Phase-to-Analog Converter", section III-C. VP sets the
* up current sourced into icp and VN the down current sunk from it, both only while
* pul is high (T_d = 0.26 T_ref); while pulb is high both are steered to dummy
* nodes instead of being switched off. The pulses are equal in width, so lock is
* equal amplitudes, I_up(VP) = I_dn(VN), i.e. VP = VN.
*
* Ports: vp, vn (held PAC outputs), pul, pulb (pump window and its complement), icp
* (loop-filter node), vbn (unit NMOS bias), vdd, vss.
*
* Track and hold. The input gates vpi, vni follow vp, vn through transmission gates
* (slvt l=20n nfin=2) while pul is high and hold their value while it is low, so the
* pump does not see the PAC reset: at lock its input current does not step from
* cycle to cycle and the up path's mirror has nothing to settle when pul rises.
* (Without it, vp stepped by about 0.1 V each cycle between reset and lock level,
* and the mirror was still settling inside the window: about -1.5 ps of offset.)
* vpi holds on the input gate (about 2.5 fF) against Cp (about 27 fF): 9 % of the
* previous cycle's level is mixed into the next window, the same on both sides.
* The gates load pul with NMOS and pulb with PMOS gates of the same size. Rkp/Rkn
* (100 MOhm) from vpi, vni to vp, vn are a simulator aid (see "Simulator aid" below).
*
* Inputs. Nmp (gate vpi) and Nmn (gate vni) are identical nmos_lvt l=700n nfin=2. At
* the locked level (about 0.37 V at tt) they carry about 0.8 uA with gm about 10 uS
* (moderate inversion). The long, narrow device keeps gm low for its current, so
* that the loop gain G_t = gm x K_PAC x T_d/T_ref = 8 nA/ps is reached with a large
* K_PAC (3 mV/ps), and 1 mV of input offset is only 0.34 ps of phase. The PAC
* resets vp/vn to a diode replica of this device (see pac.sp): the two files must
* keep the same input device.
*
* Paths. An NMOS input can only sink, so the up path needs one PMOS mirror that the
* down path does not (with one input type no arrangement gives both paths the same
* number of mirrors); everything else is the same circuit on both sides.
* Down: Nmn's drain xn goes through the steering pair Nsn1 (to icp) / Nsn2 (to the
* dummy dmd). Up: Nmp's drain xp goes through Ncp, a copy of an on NMOS steering
* switch, into the PMOS mirror Npr/Npo (pmos_lvt l=200n nfin=2), whose output yo
* goes through the steering pair Nsp1 (to icp) / Nsp2 (to the dummy dmu). Nmp and
* Nmn see the same drain voltage (xp = xn), so I_up = I_dn at VP = VN. The mirror
* is a low-voltage cascode: Npc, a copy of an on PMOS steering switch, sits under
* its diode side, so Npr and Npo see the same drain voltage. Its gate node dref
* sits near 0.37 V at the locked current, mid-window: at icp = dref the two
* paths are the same circuit at the same voltages, and the error grows with
* |icp - dref| through the finite output resistance of each path.
* Phase offset per mV of threshold offset on one device (DC operating point of the
* pump alone at the locked level, delvtrand = 1 mV, tt, schematic): Nmp, Nmn
* 0.33 ps; Npr, Npo 0.37 ps; Ncp, Nsn1, Npc, Nsp1 0.02 to 0.03 ps; bias diodes 0.
*
* Steering switches as cascodes. The on switch of each pair has its gate at a bias
* level, not at a rail: the NMOS switch gates swing between vss and vcn, the PMOS
* ones between vdd and vcp. An on switch is then the cascode of its path and holds
* xn (and yo) about 0.16 V (0.15 V) from its rail whether the current goes to icp
* or to the dummy: two devices in each stack, the least that leaves the switch room
* at icp = 0.20 V (NMOS side) and 0.50 V (PMOS side) from 0.7 V. Switches and their
* copies Ncp, Npc: slvt l=40n nfin=8, in weak inversion (low saturation voltage);
* eight fins keep the input's drain high enough for its gm at the upper codes.
*
* Bias. Nb0 (unit, vbn) pulls 10 uA from the local PMOS diode Nb1; Nb2 feeds 10 uA
* into the nmos_slvt diode Nb3 (nfin=2): vcn sits that much above the Vgs of an on
* NMOS switch, which sets xn = xp. Nb4 (unit) pulls 10 uA from the pmos_slvt diode
* Nb5 (nfin=4): vcp, which puts yo about 0.15 V below vdd. The diode-to-switch
* current-density ratio sets these levels, so they follow the bias and the
* temperature as the switches do. Cdn, Cdp (0.5 pF, ideal) hold vcn and vcp
* against the gate charge that the drivers draw at each edge (a kick of vcn moves
* both input drains at once, and only the down path follows it at once).
*
* Drivers. Four inverters: Dn* have their PMOS from vcn (NMOS switch gates gna, gnb:
* vss or vcn), Dp* their NMOS to vcp (PMOS switch gates gpa, gpb: vdd or vcp). pul
* drives DnB and DpA, pulb drives DnA and DpB: the same load on each. gna, gpa (icp
* side) are on while pul is high, gnb, gpb (dummy side) while pulb is. The devices
* to the bias levels (slvt nfin=8) are stronger than those to the rails (rvt nfin=1),
* so that a switch turns on about as fast as its partner turns off.
*
* Dummies. dmd (down dummy) is a PMOS diode (pmos_rvt l=40n nfin=1) and dmu (up
* dummy) an NMOS diode (nmos_rvt l=40n nfin=1): both sit near 0.3 V at the locked
* current, inside the control window, so the switch nodes move little when the
* current is steered. For scale: one ps of phase is G_t x T_ref = 32 aC a cycle at
* the design gain, so a charge error of 10 aC at the edges is 0.3 ps.
*
* Simulator aid: in the netlist for ngspice, not part of the circuit that would be
* drawn. Rkp, Rkn (100 MOhm x rscale) from vpi, vni to vp, vn. While pul is low both
* transmission gates are off and the held gates vpi, vni have no DC path: the
* operating point then failed outright at ff, -40 C (singular matrix, gmin and source
* stepping failed; failure note "pac: singular operating point (MOS capacitors and
* held nodes)"). In a drawn block only the gates' leakage defines these nodes.
* Effect: (vpi - vp) / 100 MOhm while the gates are off, about 1 nA while vp sits at
* the PAC's reset level, about 0.1 V below the held level. That lasts from rst_pac's
* rise to the next up/dn pulse, about 2.5 ns at typical by the timing plan of the
* design notes, and moves vpi (about 2.5 fF; a time constant of 250 ns) by about 1 mV
* toward the reset level: the same on both sides at lock, and only 9 % of the held
* level reaches the next window (above).
*
* Other figures in this header: bench pacpump (signoff sim signoff/eclap.toml
* pacpump --corner tt), schematic with estimated wire loads; the bench prints them
* per corner.
*
.subckt pump vp vn pul pulb icp vbn vdd vss
* ---- bias
Nb0  pb  vbn vss vss nmos_rvt l=40n nfin=2
Nb1  pb  pb  vdd vdd pmos_rvt l=40n nfin=2
Nb2  vcn pb  vdd vdd pmos_rvt l=40n nfin=2
Nb3  vcn vcn vss vss nmos_slvt l=40n nfin=2
Nb4  vcp vbn vss vss nmos_rvt l=40n nfin=2
Nb5  vcp vcp vdd vdd pmos_slvt l=40n nfin=4
Cdn  vcn vss {500f*cscale}
Cdp  vcp vdd {500f*cscale}
* ---- drivers: NMOS switch gates between vss and vcn
Nda1 gna pulb vss vss nmos_rvt l=20n nfin=1
Nda2 gna pulb vcn vdd pmos_slvt l=20n nfin=8
Ndb1 gnb pul  vss vss nmos_rvt l=20n nfin=1
Ndb2 gnb pul  vcn vdd pmos_slvt l=20n nfin=8
* ---- drivers: PMOS switch gates between vdd and vcp
Nea1 gpa pul  vcp vss nmos_slvt l=20n nfin=8
Nea2 gpa pul  vdd vdd pmos_rvt l=20n nfin=1
Neb1 gpb pulb vcp vss nmos_slvt l=20n nfin=8
Neb2 gpb pulb vdd vdd pmos_rvt l=20n nfin=1
* ---- track and hold: vpi, vni follow vp, vn while pul is high, hold otherwise
Ntp1 vpi pul  vp vss nmos_slvt l=20n nfin=2
Ntp2 vpi pulb vp vdd pmos_slvt l=20n nfin=2
Ntn1 vni pul  vn vss nmos_slvt l=20n nfin=2
Ntn2 vni pulb vn vdd pmos_slvt l=20n nfin=2
* keepers: a DC path from vpi, vni to vp, vn while the gates are off
Rkp  vpi vp {100meg*rscale}
Rkn  vni vn {100meg*rscale}
* ---- inputs: each two parallel one-fin instances (one 12 mV offset each)
Nmpa xp  vpi vss vss nmos_lvt l=700n nfin=1
Nmpb xp  vpi vss vss nmos_lvt l=700n nfin=1
Nmna xn  vni vss vss nmos_lvt l=700n nfin=1
Nmnb xn  vni vss vss nmos_lvt l=700n nfin=1
* ---- down path: steering pair on xn
Nsn1 icp gna xn vss nmos_slvt l=40n nfin=8
Nsn2 dmd gnb xn vss nmos_slvt l=40n nfin=8
Ndd  dmd dmd vdd vdd pmos_rvt l=40n nfin=1
* ---- up path: cascode, low-voltage cascode PMOS mirror, steering pair on yo
* mirror sides Npr, Npo: each two parallel chains of four series one-fin instances
Ncp  dref vcn xp vss nmos_slvt l=40n nfin=8
Npra1 yr dref npra1 vdd pmos_lvt l=50n nfin=1
Npra2 npra1 dref npra2 vdd pmos_lvt l=50n nfin=1
Npra3 npra2 dref npra3 vdd pmos_lvt l=50n nfin=1
Npra4 npra3 dref vdd vdd pmos_lvt l=50n nfin=1
Nprb1 yr dref nprb1 vdd pmos_lvt l=50n nfin=1
Nprb2 nprb1 dref nprb2 vdd pmos_lvt l=50n nfin=1
Nprb3 nprb2 dref nprb3 vdd pmos_lvt l=50n nfin=1
Nprb4 nprb3 dref vdd vdd pmos_lvt l=50n nfin=1
Npc  dref vcp yr  vdd pmos_slvt l=40n nfin=8
Npoa1 yo dref npoa1 vdd pmos_lvt l=50n nfin=1
Npoa2 npoa1 dref npoa2 vdd pmos_lvt l=50n nfin=1
Npoa3 npoa2 dref npoa3 vdd pmos_lvt l=50n nfin=1
Npoa4 npoa3 dref vdd vdd pmos_lvt l=50n nfin=1
Npob1 yo dref npob1 vdd pmos_lvt l=50n nfin=1
Npob2 npob1 dref npob2 vdd pmos_lvt l=50n nfin=1
Npob3 npob2 dref npob3 vdd pmos_lvt l=50n nfin=1
Npob4 npob3 dref vdd vdd pmos_lvt l=50n nfin=1
Nsp1 icp gpa yo  vdd pmos_slvt l=40n nfin=8
Nsp2 dmu gpb yo  vdd pmos_slvt l=40n nfin=8
Ndu  dmu dmu vss vss nmos_rvt l=40n nfin=1
* ---- estimated wire loads
Cw1  pb vss {cwire}
Cw2  vcn vss {cwire}
Cw3  vcp vss {cwire}
Cw4  gna vss {cwire}
Cw5  gnb vss {cwire}
Cw6  gpa vss {cwire}
Cw7  gpb vss {cwire}
Cw8  xp vss {cwire}
Cw9  xn vss {cwire}
Cw10 dmd vss {cwire}
Cw11 dref vss {cwire}
Cw12 yr vss {cwire}
Cw13 yo vss {cwire}
Cw14 dmu vss {cwire}
Cw15 icp vss {cwire}
Cw16 vpi vss {cwire}
Cw17 vni vss {cwire}
Cw18 npra1 vss {cwire}
Cw19 npra2 vss {cwire}
Cw20 npra3 vss {cwire}
Cw21 nprb1 vss {cwire}
Cw22 nprb2 vss {cwire}
Cw23 nprb3 vss {cwire}
Cw24 npoa1 vss {cwire}
Cw25 npoa2 vss {cwire}
Cw26 npoa3 vss {cwire}
Cw27 npob1 vss {cwire}
Cw28 npob2 vss {cwire}
Cw29 npob3 vss {cwire}
.ends pump
