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
* vpi holds on the input gate against Cp: by hand about 2.5 fF against 27 fF, 9 %,
* but the carry measured in the loop's own chain is larger: a cycle's carry (1 - the
* first cycle's step of the pump's charge over the settled step) of 0.260 at tt and
* 0.190 at ff (bench model's pump_carry, runs build/signoff/model_tt4 and model_ff4,
* commit 61e36d9, schematic with estimated wire loads); the model uses the measured
* figure, not the hand ratio. The same on both sides. The split of the input device
* (below) keeps the ratio: the pump's capacitance at vp with pul high (the charge of
* a 10 mV step at vp over 1.1 ns, tt, hand decks build/mm/r_base/cin_tt.sp and
* r_fin/cin_tt.sp of this branch, schematic) is 1.966 fF before and 1.970 fF after.
* The gates load pul with NMOS and pulb with PMOS gates of the same size. Rkp/Rkn
* (100 MOhm) from vpi, vni to vp, vn are a simulator aid (see "Simulator aid" below).
*
* Inputs. Nmp (gate vpi) and Nmn (gate vni) are each the nmos_lvt l=700n device of two
* fins, drawn as two parallel one-fin instances (Nmp_a/Nmp_b, Nmn_a/Nmn_b): the same
* device (BSIM-CMG scales by fins), so the input's I-V, the locked current and the
* replica's device in pac.sp do not change. The reason is mismatch: the
* specification's model gives every transistor instance its own 12 mV threshold
* offset, so a side of two instances has 12 / sqrt(2) = 8.5 mV, as a drawn two-fin
* device would average over its fins. At the locked level (about 0.37 V at tt, code 8,
* t_rst 42 ps) a side carries about 0.8 uA with gm about 10 uS (moderate inversion).
* The long, narrow device keeps gm low for its current, so that the loop gain G_t = gm
* x K_PAC x T_d/T_ref is reached with a large K_PAC. An input offset moves the lock
* point by offset / K_PAC whatever the device (tt, code 8: 0.45 ps a mV of a side's
* whole offset, 0.23 ps a mV for each one-fin instance).
* Series stacks of shorter devices (two, three, four of l=350n, 233n, 175n) would
* average more but are not the same device: at fixed input voltage they gave 3.1 to
* 3.5 %, 5.5 to 7.0 % and 7.7 to 9.9 % less gm, and with a matching replica G_t by
* code moved by -5.4 % (code 31, two in series) or -10 % (code 31, three in series)
* (docs/failures/pump-stacked-input-gain.md), outside the 2 % that the gain trim's
* table allows. The PAC resets vp/vn to a diode replica of this device (see pac.sp):
* the two files must keep the same input device.
*
* Paths. An NMOS input can only sink, so the up path needs one PMOS mirror that the
* down path does not (with one input type no arrangement gives both paths the same
* number of mirrors); everything else is the same circuit on both sides.
* Down: Nmn's drain xn goes through the steering pair Nsn1 (to icp) / Nsn2 (to the
* dummy dmd). Up: Nmp's drain xp goes through Ncp, a copy of an on NMOS steering
* switch, into the PMOS mirror Npr/Npo, whose output yo goes through the steering pair
* Nsp1 (to icp) / Nsp2 (to the dummy dmu). Nmp and Nmn see the same drain voltage (xp
* = xn), so I_up = I_dn at VP = VN. The mirror is a low-voltage cascode: Npc, a copy
* of an on PMOS steering switch, sits under its diode side, so Npr and Npo see the
* same drain voltage. Its gate node dref sits near 0.37 V at the locked current (0.368
* V at tt with both inputs at 0.374 V, icp 0.35 V, pul high; 0.371 V before the mirror
* was split; DC decks of this branch), mid-window: at icp = dref the two paths are the
* same circuit at the same voltages, and the error grows with |icp - dref| through the
* finite output resistance of each path.
* Mirror devices. Each side of the mirror (Npr: Npr_a1-2, Npr_b1-2; Npo: Npo_a1-2,
* Npo_b1-2) is the former pmos_lvt l=200n nfin=2 device drawn as two parallel chains of
* two one-fin l=100n instances in series: the same fins, the same total length and
* gate area, eight instances for the mirror in place of two. Reason: the mirror is in
* weak to moderate inversion at 0.8 uA, where a threshold offset moves its current by
* tens of per cent for 12 mV; each instance gets its own offset, and a chain's current
* follows a weighted mean of its devices' thresholds (weights from the sensitivity
* runs below: 0.156 and 0.096 ps a mV, drain end first, tt), so a side's figure falls
* about 2 times (0.507 to 0.259 ps a mV at tt). Chains of four l=50n instances
* (sixteen for the mirror) cut it 2.8 times but made bench pacpump's operating point
* fail at ff (docs/failures/pump-mirror-stack-operating-point-ff.md). The mirror
* cannot be degenerated or moved to strong inversion: at icp = 0.50 V it shares 0.20 V
* (tt, 0.165 V at ss) with its steering switch. Chains of two left g_m within 0.13 %
* at fixed input (DC decks of this branch, tt, the locked levels of codes 0 to 31).
*
* Mismatch budget (12 mV one sigma a transistor instance, benches/mismatch.py; the
* lock point's shift in ps for +1 mV of |Vth| on one instance, gain code 8).
* Method, pump: a DC operating point of the pump alone (bias from ibias) with pul
* high, both inputs at the PAC's locked level of that corner and icp at 0.35 V; each
* instance in turn gets delvtrand = -2 mV (+2 mV of |Vth|); the shift is -dI/(gm x
* K_PAC), dI the change of the net current into icp, gm = dI/dVP of the same deck,
* K_PAC from the PAC deck of pac.sp's header at the same corner. It leaves out the
* track-and-hold and the edges (steering charge). Decks of benches/mmsens.py
* (schematic with estimated wire loads); t_rst and the levels per corner as in
* pac.sp.
* Figures, ps of lock-point shift per mV (a pair or group: the RSS of its instances)
* and the share of the pump and PAC's variance, gain code 8:
*                         before (commit 6a6cc96)      after (commit af6fa23)
*   corner, t_rst         tt 42   ss 59   ff 31 ps     tt 42   ss 59   ff 31 ps
*   K_PAC                 2.206   2.748   1.544        2.198   2.703   1.538 mV/ps
*   V_lock (PAC deck)     0.373   0.430   0.334        0.374   0.429   0.335 V
*   g_m at V_lock         10.20    8.39   10.32        10.23    8.38   10.40 uS
*   input, a side         0.450   0.371   0.635        0.319   0.267   0.451
*   mirror, a side        0.507   0.422   0.744        0.259   0.219   0.376
*   input pair Nmp/Nmn    0.636   0.520   0.898        0.451   0.373   0.637
*     share               32.6    29.4    36.5 %       53.5    47.2    56.2 %
*   mirror Npr/Npo        0.713   0.594   1.036        0.366   0.308   0.529
*     share               40.9    38.4    48.7 %       35.1    32.1    38.7 %
*   Ncp, Npc, Nsn1, Nsp1  0.073   0.128   0.052        0.067   0.123   0.043
*     share                0.4     1.8     0.1 %        1.2     5.1     0.3 %
*   bias, drivers, track and hold, dummies: under 0.002 each (in DC only through
*     the bias levels)
*   pump RSS              0.959   0.800   1.372        0.584   0.499   0.829
*   pump sigma (12 mV)    11.50    9.60   16.47         7.01    5.99    9.95 ps
*   pump and PAC sigma    13.38   11.50   17.83         7.40    6.52   10.20 ps
* (The PAC's part: pac.sp's header. Runs: before, build/mm/r_base, logs
* pump_CORNER_tTRST_c8.log, written by the same deck code as a hand script; after,
* `python3 benches/mmsens.py CELLS . CORNER TRST build/mm/r_fin_CORNER 8` with CELLS
* the kit and ibias of build/signoff/pacpump_tt's cells.spice. The mirror in chains
* of four, commit 45c1c14, gave 0.178 / 0.149 / 0.261 a side and a pump sigma of
* 6.25 / 5.37 / 8.85 ps.)
* The input pair is the floor: sqrt(2) x 12 mV / sqrt(2 instances) / K_PAC = 5.4 ps
* at tt, 7.7 ps at ff, code 8. The budget's 3.5 ps for pump and PAC together is not
* met at any corner (docs/failures/pump-pac-mismatch-budget.md).
* More gate area at the same W/L was tried and not kept (the mirror as four chains of two
* l=200n, the input as three chains of two l=525n, each and both): it slows the pump's
* response to a step of its held inputs, bench detpump's carry at ff rose from 0.244 to
* 0.31 to 0.40 and the seeds' sigma did not fall (the former, order-keyed draw of
* benches/mismatch.py, code 8: 6.5 to 8.7 ps against 5.75 ps; the
* mirror alone at tt 5.75 against 5.00, at ss 5.99 against 5.30 ps; runs and figures in
* docs/failures/pump-area-carry.md).
* Eight one-fin instances a side at today's current and g_m (nmos_rvt l=700n, each
* source-degenerated by an ideal resistor and a triode device, the replica likewise)
* with the mirror as four degenerated chains of two a side were tried and not kept: the
* pump's own part at ff fell from 6.38 to 3.44 ps by bench detpump's own method, but
* the up path slowed (carry 0.243 to 0.323), one seed's input drain left saturation
* (19.56 ps), and G_t at the top codes at tt and ss left the table's 2 %. With Nb3 at
* one fin and the degeneration fitted again, bench detpump at ff (the former draw) gave one sigma 3.46
* ps, worst 6.69 ps, but G_t by code moved by up to 13 % at tt and ss (not kept; runs
* and figures in docs/failures/pump-degenerated-input.md).
* The budget by bench detpump's own method (benches/detpump_share.py: the bench with
* only one group's offsets kept, the same 20 seeds and draw, the former, order-keyed
* draw of benches/mismatch.py, whose seeds are other dies than the keyed draw's; ff,
* gain code 8, the cells
* of CI's run of commit 8da85fd, schematic): one sigma of the static phase error
* 6.38 ps from the pump's devices against 5.75 ps with every block's, of which the
* input pair Nmp/Nmn 5.43 ps, the mirror Npr/Npo 4.42 ps, bias, drivers, switches and
* dummies 1.40 ps, the track and hold 0.03 ps; the PAC 1.83, the APD 1.06, wingen and
* refbuf 1.15, ibias 0.25 ps. The pump's input pair and mirror are the whole of the
* sigma's excess over 5 ps; the table and the parts' sums are in
* docs/failures/pump-pac-mismatch-budget.md.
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
* toward the reset level: the same on both sides at lock, and only the carry (0.19
* to 0.26, above) of the held level reaches the next window.
*
* Other figures in this header, where no run is named: bench pacpump (signoff sim
* signoff/eclap.toml pacpump --corner tt), schematic with estimated wire loads; the
* bench prints them per corner.
* Bench pacpump at tt on commit 45c1c14 (the mirror in chains of four; `signoff sim
* signoff/eclap.toml pacpump --corner tt -j 1 --out build/signoff/pacpump_tt`):
* ilock_ua_g0 / g16 / g31 0.416 / 0.788 / 1.581 uA, gm_us 7.54 / 10.40 / 10.83 uS,
* offset_ps_v20 / v35 / v50 +0.60 / -0.03 / -0.53 ps, gt_na_ps_g16_v20 / v50 7.917 /
* 7.914 nA/ps (7.972 at 0.35 V), pump_uw 21.9. Not run on af6fa23, nor at ss or ff.
* Device count: 38 transistor instances (30 before the mirror and input were split).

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
Nmp_a xp  vpi vss vss nmos_lvt l=700n nfin=1
Nmp_b xp  vpi vss vss nmos_lvt l=700n nfin=1
Nmn_a xn  vni vss vss nmos_lvt l=700n nfin=1
Nmn_b xn  vni vss vss nmos_lvt l=700n nfin=1
* ---- down path: steering pair on xn
Nsn1 icp gna xn vss nmos_slvt l=40n nfin=8
Nsn2 dmd gnb xn vss nmos_slvt l=40n nfin=8
Ndd  dmd dmd vdd vdd pmos_rvt l=40n nfin=1
* ---- up path: cascode, low-voltage cascode PMOS mirror, steering pair on yo
* mirror sides Npr, Npo: each two parallel chains of two series one-fin instances
Ncp  dref vcn xp vss nmos_slvt l=40n nfin=8
Npr_a1 yr dref npra1 vdd pmos_lvt l=100n nfin=1
Npr_a2 npra1 dref vdd vdd pmos_lvt l=100n nfin=1
Npr_b1 yr dref nprb1 vdd pmos_lvt l=100n nfin=1
Npr_b2 nprb1 dref vdd vdd pmos_lvt l=100n nfin=1
Npc  dref vcp yr  vdd pmos_slvt l=40n nfin=8
Npo_a1 yo dref npoa1 vdd pmos_lvt l=100n nfin=1
Npo_a2 npoa1 dref vdd vdd pmos_lvt l=100n nfin=1
Npo_b1 yo dref npob1 vdd pmos_lvt l=100n nfin=1
Npo_b2 npob1 dref vdd vdd pmos_lvt l=100n nfin=1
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
Cw19 nprb1 vss {cwire}
Cw20 npoa1 vss {cwire}
Cw21 npob1 vss {cwire}
.ends pump
