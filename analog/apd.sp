* apd: aperture phase detector of Eclap
*
* Technique: "A Dividerless PLL With Low Power and Low Reference Spur by
* Aperture-Phase Detector and Phase-to-Analog Converter", section III-A: the ring's
* rising edge is compared directly with the reference's inside a window narrower
* than one ring period, by a classical PFD that sees only the edges inside the window,
* so the main loop needs no divider. At lock the edges coincide and up and dn are both
* t_rst wide (the PFD's reset delay); otherwise the pulse of the earlier input is
* longer by the offset. The PFD is the NAND-based one (four NANDs a side): a PFD of
* D flip-flops set its output too late (failure note "apd: a D flip-flop PFD with
* D = win set its output 40 ps after the edge").
*
* Ports: ref_buf (the reference edge; at the top wingen's refd, the middle of the
* window), ring (the ring node), win (the window from wingen, high = open), up (the
* reference came first: the ring is late and the frequency must rise), dn (the ring
* came first), vdd, vss. Side r takes the reference and makes up; side v takes the
* ring and makes dn; the two sides are the same circuit.
*
* Topology, stage by stage:
*   Input gate: a = NOT(in AND (win OR wd2b)), an OAI21. win closes the input one
*     gate after it falls (failure note "apd: the window closed late, and early edges
*     raced the end of the hold"); wd2b opens it again only once the hold has begun, so
*     no edge slips in between the close and the hold.
*   PFD: b = NAND(a, q); q = NAND3(b, c, rx), the active-low output; c = NAND(b, e)
*     and e = NAND(c, rx), the arming latch. Armed (input low, rx high): b low, c
*     high, e low, q high. A rising input (a falls) raises b, which pulls q low, and q
*     then holds b high whatever the input does. While rx is low, q and e are high and
*     c = NOT b: a side whose input is high when the reset ends stays disarmed (c low)
*     until its input has fallen, so only a new rising edge sets it.
*   Reset: s = NAND(b, c) of each side falls once that side is set; rst = NOR(s_r,
*     s_v), its PMOS as two series stacks in parallel with the order swapped, so that
*     the gate is the same seen from either side (failure note "apd: the reset time
*     depended on which side came last"); four inverters rd0-rd3 delay rst; rx =
*     NOR(rd3, hold), active low, resets both sides.
*   Window timing: eight inverters w0-w7 give wd = w7, win delayed by D_f; three more
*     give wd2b, inverted. hold = NOR(win, wd) is high from D_f after the window
*     closes until it opens again: the PFD is held in reset while the window is shut,
*     and a side set with no partner edge in the window is cleared D_f after the close.
*   Outputs: up = NOT q_r, dn = NOT q_v.
*
* Sizes (all rvt, l = 20n; P + N fins, the same on both sides):
*   Input OAI21: 2 fins a device, so the ring node and refd each see 2 + 2 fins of
*     gate (the vco bench stands in for it on the ring with a kit INVxp67 of that
*     size).
*   b: NAND2 of 3 fins, it drives q, c and s. q: NAND3 with 4-fin NMOS (three in
*     series) and 3-fin PMOS, into b and the output inverter. b and q are the set
*     path, two gates behind the input.
*   c, e: NAND2 of 2 fins: the arming latch switches only at reset and re-arming, off
*     the set path.
*   s: NAND2 of 3 fins; rst: NOR2 of 3-fin devices (four PMOS in the swapped stacks):
*     the reset's detection, fast beside the delay chain that follows.
*   rd0-rd3: 2-fin inverters that set t_rst near 38 ps (the timing plan of the design
*     notes: about 30 ps), so that the pulses reach full swing into the PAC's input;
*     with no added delay (t_rst 14 ps) they did not, and up - dn read 15.3 ps for a
*     10 ps offset (trial runs with ideal edges, tt, own deck outside signoff;
*     failure note "apd: with a short reset the pulses were not full swing").
*   rx: NOR2 of 6-fin series PMOS and 4-fin NMOS, for its load: the rx gates of both
*     sides (each side's NAND3 and e, 11 fins a side).
*   w0-w7, wd2x, wd2y, wd2b: 1-fin inverters, the smallest: they only make delay.
*   hold: NOR2 of 2 fins, into one gate (rx's, 6 + 4 fins).
*   Outputs: 4 + 4 fins into the PAC's input inverters (kit INVx2) and wire.
*
* Loads. ref_buf (refd at the top): 2 + 2 fins, beside the aid PFD's input. ring:
* 2 + 2 fins, beside the output buffer and the divider. win: 14 fins (2 + 2 on each
* input gate, w0 1 + 1, hold 2 + 2). up, dn: a kit INVx2 each in the PAC (2 fF
* stand-ins in the benches). {cwire} on every local net and on up and dn.
*
* Known limitations, measured in the design review of the first loop (section 2:
* design review, short transistor runs of the APD's response at tt, 7 GHz; to be
* re-measured by bench apd):
*   The capture is narrower than the window: ring edges are taken only from about -40
*     to +32 ps of refd, while win spans about -45 to +48 ps. Edges at +33.8 and
*     +35.3 ps (13 to 15 ps before win falls) and at -43.9 and -40.3 ps were lost. The
*     capture is about 72 ps of the 142.9 ps period, its middle about 4 ps before refd.
*   Outside the capture the APD gives up = 108 ps, dn = 0, whichever side of refd the
*     ring edge is on (vp about 452 mV, vn at its reset level): the reference side is
*     set at refd and, with no partner, cleared by the hold about 60 ps after the
*     close. That is the right sign for a late ring and the wrong one for a ring 40 to
*     71 ps early; while the ring slips, the average output is "up".
*   Bench apd prints up and dn from -60 to +60 ps in 10 ps steps but fits its gain
*     and linearity over -30 to +30 ps only; it judges neither where the capture ends
*     nor the one-sided output beyond it. (The acceptance of about -43 to +45 ps in
*     the failure note on the window's close came from a trial run with ideal edges
*     and a 100 ps window centred on refd, not from this bench.)
*
* Figures. Bench apd (`signoff sim signoff/eclap.toml apd --corner tt`, also ss and ff;
* schematic: transistors with estimated wire loads) prints up and dn against the
* offset, t_rst_ps, lock_diff_ps, lin_err_ps, apd_gain and ring_cin_ff; no value of
* them is recorded in the project yet.

.subckt apd ref_buf ring win up dn vdd vss
* input gates: a = NOT(in AND (win OR wd2b)), an OAI21; the input is blocked from the window's close until the hold has begun
Nn_ar_0 a_r ref_buf ar_s vss nmos_rvt l=20n nfin=2
Nn_ar_1 ar_s win vss vss nmos_rvt l=20n nfin=2
Nn_ar_2 ar_s wd2b vss vss nmos_rvt l=20n nfin=2
Np_ar_0 a_r ref_buf vdd vdd pmos_rvt l=20n nfin=2
Np_ar_1 a_r win ar_t vdd pmos_rvt l=20n nfin=2
Np_ar_2 ar_t wd2b vdd vdd pmos_rvt l=20n nfin=2
Nn_av_0 a_v ring av_s vss nmos_rvt l=20n nfin=2
Nn_av_1 av_s win vss vss nmos_rvt l=20n nfin=2
Nn_av_2 av_s wd2b vss vss nmos_rvt l=20n nfin=2
Np_av_0 a_v ring vdd vdd pmos_rvt l=20n nfin=2
Np_av_1 a_v win av_t vdd pmos_rvt l=20n nfin=2
Np_av_2 av_t wd2b vdd vdd pmos_rvt l=20n nfin=2
* PFD side r: b = NAND(a, q), q = NAND(b, c, rx) is the active-low output, c/e the arming latch
Nn_br_0 b_r a_r br_s1 vss nmos_rvt l=20n nfin=3
Np_br_0 b_r a_r vdd vdd pmos_rvt l=20n nfin=3
Nn_br_1 br_s1 q_r vss vss nmos_rvt l=20n nfin=3
Np_br_1 b_r q_r vdd vdd pmos_rvt l=20n nfin=3
Nn_qr_0 q_r b_r qr_s1 vss nmos_rvt l=20n nfin=4
Np_qr_0 q_r b_r vdd vdd pmos_rvt l=20n nfin=3
Nn_qr_1 qr_s1 c_r qr_s2 vss nmos_rvt l=20n nfin=4
Np_qr_1 q_r c_r vdd vdd pmos_rvt l=20n nfin=3
Nn_qr_2 qr_s2 rx vss vss nmos_rvt l=20n nfin=4
Np_qr_2 q_r rx vdd vdd pmos_rvt l=20n nfin=3
Nn_cr_0 c_r b_r cr_s1 vss nmos_rvt l=20n nfin=2
Np_cr_0 c_r b_r vdd vdd pmos_rvt l=20n nfin=2
Nn_cr_1 cr_s1 e_r vss vss nmos_rvt l=20n nfin=2
Np_cr_1 c_r e_r vdd vdd pmos_rvt l=20n nfin=2
Nn_er_0 e_r c_r er_s1 vss nmos_rvt l=20n nfin=2
Np_er_0 e_r c_r vdd vdd pmos_rvt l=20n nfin=2
Nn_er_1 er_s1 rx vss vss nmos_rvt l=20n nfin=2
Np_er_1 e_r rx vdd vdd pmos_rvt l=20n nfin=2
* PFD side v: b = NAND(a, q), q = NAND(b, c, rx) is the active-low output, c/e the arming latch
Nn_bv_0 b_v a_v bv_s1 vss nmos_rvt l=20n nfin=3
Np_bv_0 b_v a_v vdd vdd pmos_rvt l=20n nfin=3
Nn_bv_1 bv_s1 q_v vss vss nmos_rvt l=20n nfin=3
Np_bv_1 b_v q_v vdd vdd pmos_rvt l=20n nfin=3
Nn_qv_0 q_v b_v qv_s1 vss nmos_rvt l=20n nfin=4
Np_qv_0 q_v b_v vdd vdd pmos_rvt l=20n nfin=3
Nn_qv_1 qv_s1 c_v qv_s2 vss nmos_rvt l=20n nfin=4
Np_qv_1 q_v c_v vdd vdd pmos_rvt l=20n nfin=3
Nn_qv_2 qv_s2 rx vss vss nmos_rvt l=20n nfin=4
Np_qv_2 q_v rx vdd vdd pmos_rvt l=20n nfin=3
Nn_cv_0 c_v b_v cv_s1 vss nmos_rvt l=20n nfin=2
Np_cv_0 c_v b_v vdd vdd pmos_rvt l=20n nfin=2
Nn_cv_1 cv_s1 e_v vss vss nmos_rvt l=20n nfin=2
Np_cv_1 c_v e_v vdd vdd pmos_rvt l=20n nfin=2
Nn_ev_0 e_v c_v ev_s1 vss nmos_rvt l=20n nfin=2
Np_ev_0 e_v c_v vdd vdd pmos_rvt l=20n nfin=2
Nn_ev_1 ev_s1 rx vss vss nmos_rvt l=20n nfin=2
Np_ev_1 e_v rx vdd vdd pmos_rvt l=20n nfin=2
* reset: s = NAND(b, c) per side falls when that side has taken its edge; rst = NOR(s_r, s_v)
Nn_sr_0 s_r b_r sr_s1 vss nmos_rvt l=20n nfin=3
Np_sr_0 s_r b_r vdd vdd pmos_rvt l=20n nfin=3
Nn_sr_1 sr_s1 c_r vss vss nmos_rvt l=20n nfin=3
Np_sr_1 s_r c_r vdd vdd pmos_rvt l=20n nfin=3
Nn_sv_0 s_v b_v sv_s1 vss nmos_rvt l=20n nfin=3
Np_sv_0 s_v b_v vdd vdd pmos_rvt l=20n nfin=3
Nn_sv_1 sv_s1 c_v vss vss nmos_rvt l=20n nfin=3
Np_sv_1 s_v c_v vdd vdd pmos_rvt l=20n nfin=3
* rst = NOR(s_r, s_v), two series PMOS stacks in parallel with the order swapped, so that it is symmetric
Np_rs_0 rst s_r rs_s1 vdd pmos_rvt l=20n nfin=3
Np_rs_1 rs_s1 s_v vdd vdd pmos_rvt l=20n nfin=3
Np_rs_2 rst s_v rs_s2 vdd pmos_rvt l=20n nfin=3
Np_rs_3 rs_s2 s_r vdd vdd pmos_rvt l=20n nfin=3
Nn_rs_0 rst s_r vss vss nmos_rvt l=20n nfin=3
Nn_rs_1 rst s_v vss vss nmos_rvt l=20n nfin=3
Nn_rd0 rd0 rst vss vss nmos_rvt l=20n nfin=2
Np_rd0 rd0 rst vdd vdd pmos_rvt l=20n nfin=2
Nn_rd1 rd1 rd0 vss vss nmos_rvt l=20n nfin=2
Np_rd1 rd1 rd0 vdd vdd pmos_rvt l=20n nfin=2
Nn_rd2 rd2 rd1 vss vss nmos_rvt l=20n nfin=2
Np_rd2 rd2 rd1 vdd vdd pmos_rvt l=20n nfin=2
Nn_rd3 rd3 rd2 vss vss nmos_rvt l=20n nfin=2
Np_rd3 rd3 rd2 vdd vdd pmos_rvt l=20n nfin=2
* rx (active-low reset of both sides) = NOR(rst delayed, hold)
Np_rx_0 rx rd3 rx_s1 vdd pmos_rvt l=20n nfin=6
Nn_rx_0 rx rd3 vss vss nmos_rvt l=20n nfin=4
Np_rx_1 rx_s1 hold vdd vdd pmos_rvt l=20n nfin=6
Nn_rx_1 rx hold vss vss nmos_rvt l=20n nfin=4
* window timing: wd = win delayed by D_f, wd2 a little later
Nn_wd0 w0 win vss vss nmos_rvt l=20n nfin=1
Np_wd0 w0 win vdd vdd pmos_rvt l=20n nfin=1
Nn_wd1 w1 w0 vss vss nmos_rvt l=20n nfin=1
Np_wd1 w1 w0 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd2 w2 w1 vss vss nmos_rvt l=20n nfin=1
Np_wd2 w2 w1 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd3 w3 w2 vss vss nmos_rvt l=20n nfin=1
Np_wd3 w3 w2 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd4 w4 w3 vss vss nmos_rvt l=20n nfin=1
Np_wd4 w4 w3 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd5 w5 w4 vss vss nmos_rvt l=20n nfin=1
Np_wd5 w5 w4 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd6 w6 w5 vss vss nmos_rvt l=20n nfin=1
Np_wd6 w6 w5 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd7 w7 w6 vss vss nmos_rvt l=20n nfin=1
Np_wd7 w7 w6 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd2a wd2x w7 vss vss nmos_rvt l=20n nfin=1
Np_wd2a wd2x w7 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd2c wd2y wd2x vss vss nmos_rvt l=20n nfin=1
Np_wd2c wd2y wd2x vdd vdd pmos_rvt l=20n nfin=1
Nn_wd2d wd2b wd2y vss vss nmos_rvt l=20n nfin=1
Np_wd2d wd2b wd2y vdd vdd pmos_rvt l=20n nfin=1
* hold = NOR(win, wd): forced reset from wd falling until win rises; holdb = NOT hold
Np_ho_0 hold win ho_s1 vdd pmos_rvt l=20n nfin=2
Nn_ho_0 hold win vss vss nmos_rvt l=20n nfin=2
Np_ho_1 ho_s1 w7 vdd vdd pmos_rvt l=20n nfin=2
Nn_ho_1 hold w7 vss vss nmos_rvt l=20n nfin=2
* outputs
Nn_ou up q_r vss vss nmos_rvt l=20n nfin=4
Np_ou up q_r vdd vdd pmos_rvt l=20n nfin=4
Nn_od dn q_v vss vss nmos_rvt l=20n nfin=4
Np_od dn q_v vdd vdd pmos_rvt l=20n nfin=4
* estimated wire load on every local net
Cw0 a_r vss {cwire}
Cw1 ar_s vss {cwire}
Cw2 wd2b vss {cwire}
Cw3 ar_t vss {cwire}
Cw4 a_v vss {cwire}
Cw5 av_s vss {cwire}
Cw6 av_t vss {cwire}
Cw7 b_r vss {cwire}
Cw8 br_s1 vss {cwire}
Cw9 q_r vss {cwire}
Cw10 qr_s1 vss {cwire}
Cw11 c_r vss {cwire}
Cw12 qr_s2 vss {cwire}
Cw13 rx vss {cwire}
Cw14 cr_s1 vss {cwire}
Cw15 e_r vss {cwire}
Cw16 er_s1 vss {cwire}
Cw17 b_v vss {cwire}
Cw18 bv_s1 vss {cwire}
Cw19 q_v vss {cwire}
Cw20 qv_s1 vss {cwire}
Cw21 c_v vss {cwire}
Cw22 qv_s2 vss {cwire}
Cw23 cv_s1 vss {cwire}
Cw24 e_v vss {cwire}
Cw25 ev_s1 vss {cwire}
Cw26 s_r vss {cwire}
Cw27 sr_s1 vss {cwire}
Cw28 s_v vss {cwire}
Cw29 sv_s1 vss {cwire}
Cw30 rst vss {cwire}
Cw31 rs_s1 vss {cwire}
Cw32 rs_s2 vss {cwire}
Cw33 rd0 vss {cwire}
Cw34 rd1 vss {cwire}
Cw35 rd2 vss {cwire}
Cw36 rd3 vss {cwire}
Cw37 rx_s1 vss {cwire}
Cw38 hold vss {cwire}
Cw39 w0 vss {cwire}
Cw40 w1 vss {cwire}
Cw41 w2 vss {cwire}
Cw42 w3 vss {cwire}
Cw43 w4 vss {cwire}
Cw44 w5 vss {cwire}
Cw45 w6 vss {cwire}
Cw46 w7 vss {cwire}
Cw47 wd2x vss {cwire}
Cw48 wd2y vss {cwire}
Cw49 ho_s1 vss {cwire}
Cwup up vss {cwire}
Cwdn dn vss {cwire}
.ends apd
