* pump: amplitude-controlled charge pump of Eclap
*
* Technique: "A Dividerless PLL With Low Power and Low Reference Spur by
* Aperture-Phase Detector and Phase-to-Analog Converter", section III-C. VP sets the
* up current sourced into icp and VN the down current sunk from it, both only while
* pul is high (T_d = 0.26 T_ref); while pulb is high both are steered to dummy
* nodes instead of being switched off. The pulses are equal in width, so lock is
* equal amplitudes, I_up(VP) = I_dn(VN), i.e. VP = VN.
*
* Ports: vp, vn (held PAC outputs, input gates only), pul, pulb (pump window and
* its complement), icp (loop-filter node), vbn (unit NMOS bias), vdd, vss.
*
* Inputs. Nmp (gate vp) and Nmn (gate vn) are identical nmos_lvt l=400n nfin=2, in
* moderate inversion at the locked level of about 0.36 V (about 1 uA, gm about
* 13 uS); the long channel lowers gm/I so that the held voltage swing, not the
* current, carries the phase error (large K_PAC, small gm), which keeps the input
* offsets small in phase.
*
* Paths. An NMOS input can only sink, so the up path needs one PMOS mirror that the
* down path does not; everything else is the same circuit on both sides.
* Down: Nmn's drain xn goes through the steering pair Nsn1 (to icp) / Nsn2 (to the
* dummy dmd). Up: Nmp's drain xp goes through Ncp, a copy of an on steering switch,
* into the PMOS mirror Npr/Npo (pmos_slvt l=200n nfin=2), whose output yo goes
* through the steering pair Nsp1 (to icp) / Nsp2 (to the dummy dmu). Nmp and Nmn
* see the same drain voltage (xp = xn), so I_up = I_dn at VP = VN.
* The mirror is a low-voltage cascode: Npc, a copy of an on PMOS steering switch,
* sits under the diode side, so that Npr and Npo see the same drain voltage.
*
* Steering switches as cascodes. The on switch of each pair has its gate at a
* bias level, not at a rail: the NMOS switch gates swing between vss and vcn, the
* PMOS ones between vdd and vcp. An on switch is then the cascode of its path,
* which holds xn (and yo) about 0.1 V from the rail whether the current goes to icp
* or to the dummy, and whatever icp is: the output resistance of each path is that
* of a cascode, with only two devices in the stack. That is what lets one stack
* hold I_up = I_dn over the whole control window (0.20 V to 0.50 V) from 0.7 V.
* Ncp and Npc take their gates from the same levels, so the reference side of each
* path matches the output side. Switches, Ncp, Npc: slvt l=40n nfin=16, weakly
* inverted (low saturation voltage, high gm for cascode gain).
*
* Bias. Nb0 (unit, vbn) pulls 10 uA from the local PMOS diode Nb1; Nb2 feeds
* 10 uA into the nmos_slvt diode Nb3 (nfin=2): vcn = Vgs of Nb3, about 0.1 V above
* the Vgs of an NMOS switch (16 fins, 1 uA), so xn, xp are about 0.1 V. Nb4 (unit,
* vbn) pulls 10 uA from the pmos_slvt diode Nb5 (nfin=4): vcp, about 0.12 V from
* vdd at yo. Ncvn/Ncvp (l=1u) hold vcn and vcp against the gate charge of the
* drivers. The diode-to-switch current-density ratio sets the 0.1 V, so it tracks
* the bias current and temperature like the switches do.
*
* Drivers. Four inverters: Dn* with their PMOS from vcn (NMOS switch gates gna,
* gnb: vss or vcn), Dp* with their NMOS to vcp (PMOS switch gates gpa, gpb: vdd or
* vcp). pul drives DnB and DpA, pulb drives DnA and DpB: the same load on each.
* gna, gpa (icp side) are on while pul is high; gnb, gpb (dummy side) while pulb is.
*
* Dummies. dmd, the down dummy, is a PMOS diode (pmos_rvt l=40n nfin=1) and dmu,
* the up dummy, an NMOS diode (nmos_rvt l=40n nfin=1): both sit near 0.35 V at the
* locked current, the middle of the control window, so the switch node moves little
* when the current is steered. The charge that this moves at each edge is a few
* tenths of a fC against about 30 fC for 1 ps of phase at the design gain.

.subckt pump vp vn pul pulb icp vbn vdd vss
* ---- bias
Nb0  pb  vbn vss vss nmos_rvt l=40n nfin=2
Nb1  pb  pb  vdd vdd pmos_rvt l=40n nfin=2
Nb2  vcn pb  vdd vdd pmos_rvt l=40n nfin=2
Nb3  vcn vcn vss vss nmos_slvt l=40n nfin=2
Nb4  vcp vbn vss vss nmos_rvt l=40n nfin=2
Nb5  vcp vcp vdd vdd pmos_slvt l=40n nfin=4
Ncvn vss vcn vss vss nmos_slvt l=1u nfin=20
Ncvp vdd vcp vdd vdd pmos_slvt l=1u nfin=20
* ---- drivers: NMOS switch gates between vss and vcn
Nda1 gna pulb vss vss nmos_rvt l=20n nfin=2
Nda2 gna pulb vcn vdd pmos_slvt l=20n nfin=2
Ndb1 gnb pul  vss vss nmos_rvt l=20n nfin=2
Ndb2 gnb pul  vcn vdd pmos_slvt l=20n nfin=2
* ---- drivers: PMOS switch gates between vdd and vcp
Nea1 gpa pul  vcp vss nmos_slvt l=20n nfin=2
Nea2 gpa pul  vdd vdd pmos_rvt l=20n nfin=2
Neb1 gpb pulb vcp vss nmos_slvt l=20n nfin=2
Neb2 gpb pulb vdd vdd pmos_rvt l=20n nfin=2
* ---- inputs
Nmp  xp  vp  vss vss nmos_lvt l=400n nfin=2
Nmn  xn  vn  vss vss nmos_lvt l=400n nfin=2
* ---- down path: steering pair on xn
Nsn1 icp gna xn vss nmos_slvt l=40n nfin=16
Nsn2 dmd gnb xn vss nmos_slvt l=40n nfin=16
Ndd  dmd dmd vdd vdd pmos_rvt l=40n nfin=1
* ---- up path: cascode, low-voltage cascode PMOS mirror, steering pair on yo
Ncp  dref vcn xp vss nmos_slvt l=40n nfin=16
Npr  yr  dref vdd vdd pmos_slvt l=200n nfin=2
Npc  dref vcp yr  vdd pmos_slvt l=40n nfin=16
Npo  yo  dref vdd vdd pmos_slvt l=200n nfin=2
Nsp1 icp gpa yo  vdd pmos_slvt l=40n nfin=16
Nsp2 dmu gpb yo  vdd pmos_slvt l=40n nfin=16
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
.ends pump
