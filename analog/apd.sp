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
* ring and makes dn; the two sides are the same circuit. A third side, x, makes dn
* for a ring edge that came before the window (below).
*
* Choice (the repair of the gap between the capture and the aid loop's dead zone):
* an APD whose output outside its capture has the sign of the error, with the aid
* loop's dead zone narrower than the capture half-width (analog/dzc.sp). The first
* design gave up = 103 ps, dn = 0 for any ring edge outside its capture, early or
* late, so for a ring early by 45 to 71 ps at 7 GHz the main loop pushed the wrong way
* (docs/failures/apd-early-edge-wrong-sign.md). Now, when at refd the ring side is
* disarmed (its input was high when the hold ended: the ring rose before the window
* opened) and the ring is still high, the reference side is blocked and side x, set
* by refd, gives dn until the hold clears it. Whether the ring is still high at refd
* is a comparison of the ring's falling edge with refd: a ring late by up to half a
* period fell just before refd, one early by up to half a period falls just after.
*
* Topology, stage by stage:
*   Input gates: a = NOT(in AND g AND (wc OR wd2b)). wc, win through four inverters,
*     closes the input four gates after win falls: the late edge of the capture moves
*     that much later, to centre the capture on refd (the first design closed it with
*     win itself, and its capture ran from -45 to +35 ps, centre -5 ps; two inverters
*     left it there, bench figures below). wd2b opens the
*     input again only once the hold has begun, so no edge slips in between the close
*     and the hold (failure note "apd: the window closed late, and early edges raced
*     the end of the hold"). g_r, the decision (low blocks the reference side), is
*     g_r = lb OR (rx1 AND (a_v OR db)), db = NOT d: while the decision latch is open
*     (rx1 high, until five gates after refd) it is NOT d itself, a_v OR db, so the
*     block lifts one gate after the ring falls (a_v rises) and the reference side two
*     gates after (a_r); once the latch has closed it is lb, the latch's held NOT d.
*     Its second input is db, not c_v as before: d reads a c_v that has not risen
*     clear as disarmed (below), and g_r's direct part must read it the same way, or a
*     ring edge that raced the window's opening left the reference side released at
*     refd while the decision latch said early (failure note "apd: a ring edge that
*     raced the window's opening still released the reference side"). The held part
*     keeps a reference side released at refd released when a captured cycle's reset
*     disarms the ring side with the ring still high (d rises then); cutting the direct
*     part at rx1 keeps a reference side blocked at refd blocked when an early ring
*     falls after refd (it would set late; side x's hold on q_r would cut its pulse,
*     but only after some 40 ps at ss: up 78 ps beside dn 98 ps at -70 ps in a
*     scratch probe of the ungated form, in the failure note). g_v is tied to vdd,
*     the matched dummy of g_r, so both set paths are alike. The latch is still
*     needed: for side x (below) and for g_r's held part. (The previous design gated
*     with dlb, the latch's output, five
*     gates behind the ring's fall: at ss it released the reference side after refd
*     for a ring late by 40 to 55 ps; failure note "apd: the reference side was
*     released late at ss".)
*   PFD sides r, v: b = NAND(a, q); q = NAND3(b, c, rx) (a fourth input on r, below),
*     the active-low output; c = NAND(b, e) and e = NAND(c, rx), the arming latch.
*     Armed (input low, rx high): b low, c high, e low, q high. A rising input (a
*     falls) raises b, which pulls q low, and q then holds b high whatever the input
*     does. While rx is low, q and e are high and c = NOT b: a side whose input is
*     high when the reset ends stays disarmed (c low) until its input has fallen, so
*     only a new rising edge sets it.
*   Decision: d = NOR(a_v, c_v), high while the ring side is disarmed and the ring
*     high (a_v low). Its c_v input is skewed high (an sram NMOS, the highest threshold
*     the kit has, against a slvt PMOS): d reads c_v as armed only once it has risen
*     past 0.46 V at tt (0.455 V at ss, 0.47 V at ff; 0.36 V with the rvt pair before;
*     DC sweeps of the gate alone, a_v low, this branch's scratch decks), so a ring side
*     whose arming latch is still resolving after a ring edge that raced the hold's
*     release reads as disarmed: early. Whichever way that side then resolves the
*     output keeps the sign of the error (set late: dn from sides v and x; disarmed: dn
*     from x), where before a decision read as "not early" from a c_v still near
*     0.4 V let the reference side set while the ring side did not (up 72 ps beside dn
*     61 ps at -55.11 ps, tt, scratch deck; same failure note). A latch (a clocked
*     inverter and a clocked keeper) takes d while ref_buf is low and holds it while
*     ref_buf is high: lb = NOT d, dl = NOT lb. Its clocks are rx1 (ref_buf through five
*     inversions, rb, rbb, rbk0, rbk1, rx1: high while ref_buf is low) on the clocked
*     inverter's NMOS and the keeper's PMOS, and rx2 (one inversion more) on the clocked
*     inverter's PMOS and the keeper's NMOS. The clock path is as long as the data
*     path from the ring's fall (a_v, d, lb, dl, the keeper's threshold) at every
*     corner, for the loop's ring (whose fall, 15 ps from 80 to 20 %, slows a_v): the
*     decision turns where the ring's falling edge meets refd, within 1.5 ps at tt, ss
*     and ff (figures below). With three inversions (rb, rbb, rx1) it turned 9.3 ps
*     before refd at tt, 12.8 at ss and 8.1 at ff with a 6 ps fall, and 15.5 ps at tt
*     on the loop's ring (a fall that far before refd still read as high, so late ring
*     edges within that much of +T/2 gave dn alone on a 50 % ring; failure note "apd:
*     the decision turned before refd, and later still on the loop's ring"); rbk0 and
*     rbk1 are plain inverters, each loaded by a dummy gate, whose delay scales with
*     the corner about as the data path's gates do. The latch closes before a captured
*     cycle's reset can disarm the ring side. Held, the decision stands for the rest
*     of the cycle: side x cannot set after a captured cycle's reset (d rises then
*     whenever the ring is still high, so x needs the latch, not d), and g_r keeps
*     the value it had at the close.
*   Side x: the same PFD side, its input NAND(rx4, dl), rx4 = ref_buf through eight
*     inversions, so that it sets only once the latch has closed. It has no partner:
*     the hold clears it. While x is set it also holds the reference side clear (q_r
*     = NAND4(b_r, c_r, rx, q_x), its q_x PMOS of 3 fins so that the clear takes a few
*     picoseconds, not the 40 ps of the former 1 fin; q_v has the matched dummy input
*     tied to vdd, also 3 fins): when
*     the ring side was disarmed only just before refd (a ring edge that raced the
*     window's opening, failure note "apd: a ring edge that raced the window's opening
*     gave up"), the reference side may already have set at refd; x then ends its
*     pulse, so the output keeps the sign of the error.
*   Reset: s = NAND(b, c) of sides r and v falls once that side is set; rst = NOR(s_r,
*     s_v), its PMOS as two series stacks in parallel with the order swapped, so that
*     the gate is the same seen from either side (failure note "apd: the reset time
*     depended on which side came last"); four inverters rd0-rd3 delay rst; rx =
*     NOR(rd3, hold), active low, resets all three sides.
*   Window timing: eight inverters w0-w7 give wd = w7, win delayed by D_f; three more
*     give wd2b, inverted. hold = NOR(win, wd) is high from D_f after the window
*     closes until it opens again: the PFD is held in reset while the window is shut,
*     and a side set with no partner edge in the window is cleared D_f after the close.
*   Outputs: up = NAND(q_r, vdd), dn = NAND(q_v, q_x): the same gate on both sides.
*
* Sizes (rvt but the decision gate's c_v input and its dummy on c_r, l = 20n; P + N
* fins, the same on sides r and v):
*   Input gates: 2 fins on the input, so the ring node and refd each see 2 + 2 fins of
*     gate (the vco bench stands in for it on the ring with a kit INVxp67 of that
*     size); wc and wd2b 2 fins. g_r's NMOS, in the middle of the stack: lb 3 fins (it
*     carries a capture's set once the latch has closed, the old g device's size),
*     rx1 2 fins in series with a_v and c_v of 2 fins each in parallel (the direct
*     path carries the set alone only when lb comes late, for a ring that fell just
*     before refd); g_v's dummy one 4-fin NMOS, about the conductance of g_r's
*     network with all on (3 + 1.3 fins). g_r's PMOS: 1-fin devices (lb at a_r, so
*     that in a capture, lb high, the stack's inner nodes are cut off from a_r, as
*     g_v's one 1-fin dummy): they only hold a_r high while the side is blocked.
*   wc: inverters of 2, 2, 2 and 3 fins, the last into the four window gates of sides r
*     and v.
*   b: NAND2 of 3 fins, it drives q, c and s. q: NAND4 with 4-fin NMOS (four in
*     series, the fourth gated by q_x on side r, tied to vdd on side v) and 3-fin PMOS
*     (the fourth input's too, for x's quick clear), into b and the output gate. b and q are the set path,
*     two gates behind the input.
*   c, e: NAND2 of 2 fins: the arming latch switches only at reset and re-arming, off
*     the set path. c_r carries a dummy of the decision gate's input on c_v (Np_cd,
*     Nn_cd: the same 2-fin slvt PMOS and 1-fin sram NMOS), and a_r one of the decision
*     gate's and g_r's inputs on a_v (3 + 3 fins: d's 1 + 2, g_r's 2 + 1), so that the
*     two set paths stay alike.
*   Decision: d's a_v input a 1-fin NMOS (its timed edge is the fall, on that NMOS)
*     and a 2-fin rvt PMOS, its c_v input a 1-fin sram NMOS and a 2-fin slvt PMOS in
*     series with it (the skew above); db, NOT d, a 1-fin inverter into g_r's two db
*     devices (2 + 1 fins), the least load on d; rb, rbb, rx1, rx2 2 fins (they clock
*     the latch and side x's delay; rx1 also drives g_r's rx1 devices, 2 + 1 fins, and
*     lb g_r's lb devices, 3 + 1); rbk0, rbk1 1 fin, each loaded by a 1-fin dummy gate
*     (rbkc, rbkd, their outputs on wire only): the delay that puts the turn on refd
*     for the loop's ring (scratch decks on the loop's ring, tt and ss: without the
*     dummies 3.8 and 3.5 ps before refd, with them 0.2 before and 1.3 ps after; a
*     2-fin dummy on rbk1 alone: 0.1 and 2.4 ps after; rbk0 at l = 40 nm and a dummy on
*     rbk1: 0.1 and 2.8 ps after); the latch's clocked inverter 2 fins a device, its keeper 1 fin; dl 2 fins;
*     rx3, rx4 1 fin.
*   Side x: 1 to 3 fins: its timing only sets the length of an out-of-capture pulse.
*   s: NAND2 of 3 fins; rst: NOR2 of 3-fin devices (four PMOS in the swapped stacks):
*     the reset's detection, fast beside the delay chain that follows.
*   rd0-rd3: 2-fin inverters that set t_rst near 38 ps (the timing plan of the design
*     notes: about 30 ps), so that the pulses reach full swing into the PAC's input;
*     with no added delay (t_rst 14 ps) they did not, and up - dn read 15.3 ps for a
*     10 ps offset (trial runs with ideal edges, tt, own deck outside signoff;
*     failure note "apd: with a short reset the pulses were not full swing").
*   rx: NOR2 of 8-fin series PMOS and 5-fin NMOS, for its load: the rx gates of the
*     three sides (each side's q gate and e).
*   w0-w7, wd2x, wd2y, wd2b: 1-fin inverters, the smallest: they only make delay.
*   hold: NOR2 of 2 fins, into one gate (rx's).
*   Outputs: NAND2 of 4-fin devices into the PAC's input inverters (kit INVx2) and wire.
*
* Loads. ref_buf (refd at the top): 4 + 4 fins (the input gate and rb), beside the aid
* PFD's input. ring: 2 + 2 fins, beside the output buffer and the divider. win: 10 fins
* (wc's first inverter 2 + 2, w0 1 + 1, hold 2 + 2). up, dn: a kit INVx2 each in the PAC
* (in bench apd and bench model's capture the PAC's two input cells a side). {cwire}
* on every local net and on up and dn.
*
* Devices: 192 transistors. Added since commit ea75d11 (182): rbk0, rbk1 and their dummy
* gates rbkc, rbkd (8, the decision latch's clock) and db (2, NOT d into g_r); changed:
* d's c_v input (Nn_dd_1 to nmos_sram, Np_dd_1 to pmos_slvt), c_r's dummy of it (Np_cd,
* Nn_cd: 2-fin slvt and 1-fin sram, were 3 + 3 rvt), g_r's c_v devices now on db
* (Nn_ar_gc, Np_ar_gc), the fourth PMOS of q (Np_qr_3 and its dummy Np_qv_3, 1 to 3
* fins). Every new device is one instance; no device drawn as parallel instances was
* merged. (The previous design, gated by dlb, 178; the first design 120.)
*
* Figures on the symmetric-edge ring. Bench apd as it is now (`signoff sim
* signoff/eclap.toml apd --corner C --at chan=28 -j 1 --out build/signoff/apd_C28` on
* commit 913baef, schematic: the APD on the loop's ring cell free-running in the loop's
* band at 7.0 GHz from a power-up settling run, the ring edge stepped 1.8 ps a reference
* cycle over a whole ring period about refd, fill runs for any gap over 2 ps; figures
* by benches/apd_measure.py):
*   tt (band 3 at 0.2921 V, duty 0.504; 83 cycles, no fill, largest gap 1.93 ps, 47
*     minutes): capture -51.54 to +38.85 ps (-50.64/-52.45, +37.96/+39.75), centre
*     -6.34 ps; wrong_sign_n 0: the sign turns 1.03 ps short of +T/2, the decision's
*     turn 0.50 ps before refd; t_rst 41.85 ps, lock_diff +3.70 ps, apd_gain 1.038,
*     lin_err 5.11 ps.
*   ss (band 0, duty 0.506; 83 cycles and one fill, largest gap 1.80 ps, 47 minutes):
*     capture -58.29 to +49.09 ps (-57.42/-59.16, +48.30/+49.88), centre -4.60 ps;
*     wrong_sign_n 2: at +65.32 and +66.26 ps (up 56.0, dn 101.1 and 106.5 ps; the ring
*     fell 5.17 and 4.27 ps before refd), the sign turning 6.55 ps short of +T/2, the
*     decision's turn 5.62 ps before refd, where the one-cycle scratch decks on the
*     loop's ring (above) gave 1.3 ps after it; t_rst 57.91 ps, lock_diff +4.99 ps,
*     apd_gain 1.013, lin_err 5.28 ps.
*   ff (band 8): the bench stopped on its own grid check after its six fill runs (a
*     gap of 2.17 ps left between -42.27 and -40.09 ps): no bench figures at ff. Its
*     95 printed points read outside the bench with the grid check at 2.2 ps (failure
*     note "apd: bench apd's fill runs did not close its grid at ff"): wrong_sign_n 0,
*     the sign turning 2.46 ps short of +T/2, the decision's turn 1.07 ps before refd,
*     capture -45.34 to +32.05 ps.
*   N = 20 was not run on this ring.
* Figures of the former ring and bench. Bench apd (`signoff sim signoff/eclap.toml apd --corner C --at chan=N -j 1`,
* schematic: transistors with estimated wire loads; the ring edge stepped 10 ps a
* reference cycle over a whole ring period about refd; figures by benches/apd_measure.py;
* capture edges are the midpoints between the last followed and the first lost offset):
*   This design (commit 39c1808), ss, chan = 28 (run build/signoff/apd_ss28): capture
*     from -65.0 to +55.0 ps (bracketed by -60.0/-70.0 and +50.0/+60.0 ps), centre
*     -5.0 ps, half-width 60.0 ps; up - dn follows the offset on the late side (+5.8,
*     +15.7, +26.7, +37.0, +44.6 ps at +10 to +50 ps: the reference side is released
*     before refd), then up alone (123.3 ps) at +60 ps; dn alone (96.3 ps) at -70 ps,
*     and at -60 ps, a ring edge that raced the window's opening, up - dn = -53.4 ps
*     (followed); wrong_sign_n 0. t_rst 58.9 ps, lock_diff -4.89 ps, apd_gain 1.053,
*     lin_err 6.01 ps; ring_cin 0.182 fF.
*   tt, chan = 28 (run build/signoff/apd_tt28): capture from -55.0 to +45.0 ps
*     (-50.0/-60.0, +40.0/+50.0), centre -5.0 ps, half-width 50.0 ps; dn alone (73.7,
*     73.8 ps) at -70 and -60 ps; at -50 ps (the opening race) up - dn = -43.6 ps,
*     6.4 ps short of the offset, so followed (the previous design: -39 ps, lost: the
*     capture's early edge sits on that point, and the 10 ps grid moves the centre by
*     5 ps with it); up alone (95.2, 86.0 ps) at +50 and +60 ps; wrong_sign_n 0.
*     t_rst 42.2 ps, lock_diff -3.03 ps, apd_gain 1.072, lin_err 3.78 ps; ring_cin
*     0.212 fF.
*   ff, chan = 28 (run build/signoff/apd_ff28): capture from -45.0 to +45.0 ps
*     (-40.0/-50.0, +40.0/+50.0), centre +0.00 ps, half-width 45.0 ps; dn alone (62.2
*     to 62.4 ps) at -70 to -50 ps, up alone (79.3, 73.2 ps) at +50 and +60 ps;
*     wrong_sign_n 0. t_rst 31.3 ps, lock_diff -1.88 ps, apd_gain 1.068, lin_err
*     3.14 ps; ring_cin 0.245 fF.
*   ss, chan = 20 (run build/signoff/apd_ss20; ring period 200.5 ps, offsets -100
*     to +100 ps): capture from -65.0 to +55.0 ps (-60.0/-70.0, +50.0/+60.0), centre
*     -5.0 ps; dn alone (97.0 to 97.3 ps) from -100 to -70 ps (the early ring falls 0
*     to 30 ps after refd, and the reference side stays blocked); up - dn +48.1 ps at
*     +50 ps; up alone (130.7 to 120.3 ps) from +60 to +80 ps; dn alone (95.6 ps) at
*     +90.0 ps, so wrong_sign_n 1: that ring fell 10.2 ps before refd, and at ss the
*     decision latch reads a fall later than about 11 ps before refd as early (the
*     sign turns between +80 and +90 ps, 10 to 20 ps short of the half period, and
*     the bench judges the sign up to 10.25 ps short of it). The previous design does
*     the same: a scratch probe of commit d75b822's netlist (ngspice alone, the same
*     header as signoff's, ss, chan = 20, offsets +80, +90, +100 ps) gave dn alone
*     (96.3 ps) at +90 ps, its lb rising 35.6 ps after the ring's fall and pulled back
*     by the latch's keeper at the close. t_rst 58.8 ps, lock_diff -4.82 ps, apd_gain
*     1.059, lin_err 5.70 ps.
*   tt, chan = 20 (run build/signoff/apd_tt20): capture from -55.0 to +45.0 ps
*     (-50.0/-60.0, +40.0/+50.0), centre -5.0 ps; dn alone (73.2 to 74.1 ps) from -100
*     to -60 ps, up - dn = -43.3 ps at -50 ps (followed); up alone (100.1 to 77.7 ps)
*     from +50 to +90 ps; the sign turns between +90 and +100 ps; wrong_sign_n 0.
*     t_rst 42.2 ps, lock_diff -3.09 ps, apd_gain 1.081, lin_err 3.85 ps.
*   ff, chan = 20 (run build/signoff/apd_ff20): capture from -45.0 to +45.0 ps
*     (-40.0/-50.0, +40.0/+50.0), centre +0.01 ps; dn alone (61.7 to 62.0 ps) from -90
*     to -50 ps; up alone (81.2 to 71.8 ps) from +50 to +90 ps; wrong_sign_n 0. t_rst
*     31.2 ps, lock_diff -1.88 ps, apd_gain 1.069, lin_err 3.16 ps.
*   Known limitation (ss, a ring node of more than 50 % duty): g_r's direct part (rx1
*     and a_v in series, 2 fins each) is weaker than its held part (lb, 3 fins). When
*     the ring's previous fall comes so close before refd that lb rises only after refd,
*     the direct part alone pulls a_r down slowly and up starts late. The model bench's
*     capture deck drives the ring node high for 89.7 ps and low for 51.6 ps at ss: there
*     a ring late by 32 ps fell 20 ps before refd, a_r crossed half swing 26.7 ps after
*     refd (16 to 19 ps in bench apd) and up - dn was +12.8 ps (scratch run of that
*     deck; the model bench's capture at ss ends at +22.3 ps, failure note "apd: the
*     reference side was released late at ss"). A direct part of 4 + 4 fins gave +18.2
*     ps in the same deck, 6 + 6 fins +20.5 ps; not run in the benches.
*   The previous design (gated by dlb, 178 transistors, as at commit d75b822), the
*     same bench: ss, chan = 28 (run build/signoff/apd_base_ss28, commit d75b822):
*     capture from -55.0 to +35.0 ps, centre -10.0 ps; up - dn only 23.9, 25.7 and
*     23.6 ps at +30, +40 and +50 ps (the late release; failure note "apd: the
*     reference side was released late at ss"); t_rst 58.8 ps, lock_diff -5.12 ps,
*     apd_gain 1.036, lin_err 5.82 ps. The header of commit d75b822 gives for that
*     design (its runs build/signoff/apd_tt28, apd_ff28, apd_tt20, apd_ff20): tt and ff
*     at chan = 28 and 20, capture from -45.0 to +45.0 ps, centre within 0.05 ps of 0;
*     dn alone on the early side and up alone on the late side out of the capture
*     (tt, chan = 28: up - dn = -39 ps at -50 ps, the opening race); wrong_sign_n 0;
*     t_rst 42.2 (tt) and 31.4 ps (ff), lock_diff -3.34 (tt) and -2.46 ps (ff), apd_gain
*     1.063 to 1.075.
*   The first design (commit fe44574), the same bench, tt, chan = 28 (run
*     build/signoff/apd_old_tt28): capture from -45.0 to +35.0 ps (-40.0/-50.0,
*     +30.0/+40.0), centre -5.0 ps; up = 102.8 ps, dn = 0 at every offset outside it,
*     early or late (wrong_sign_n 2: -50 and -60 ps); t_rst 38.1 ps, lock_diff -1.63 ps.
* Mismatch budget: the APD's own offset between its reference-side and ring-side
*   paths (12 mV one sigma a transistor instance, the specification's; `python3
*   benches/apd_sens.py --corner C --temp T --out build/sens/apd_CT [--devices
*   REGEX]`, this branch, commit c6b0e38's APD, schematic). Method (in that script):
*   the APD alone, refd and ring each from a 4 + 4 fin inverter without offsets
*   (ideal squares with 20 ps edges through 1 kohm), the two rising edges together,
*   the supply ramped from 0 V at ff, -40 C (a DC supply at tt and ss; the APD's
*   operating point failed at -40 C with it up), win an ideal pulse about 46 ps
*   either side, up and dn into 2 fF; one device offset by +12 mV a run. The shift
*   of up - dn (half-swing widths) over the gain measured with the ring 5 ps late is
*   the offset as if the ring were late (ps per mV): the static phase error this APD
*   adds. Nominal (no offsets) up - dn and gain: tt, 25 C -2.11 ps, 1.067; ss, 125 C
*   -2.68 ps, 1.095; ff, -40 C -1.74 ps, 1.244 (this deck's edges, not the bench's
*   lock_diff). ps per mV by group (root sum over its devices), share of the variance:
*                                   tt, 25 C       ss, 125 C      ff, -40 C
*     output NANDs (ou, od)         0.105  47 %    0.150  48 %    0.062  43 %
*     q NANDs (qr, qv)              0.085  31 %    0.119  31 %    0.050  28 %
*     b NANDs (br, bv)              0.056  13 %    0.075  12 %    0.040  18 %
*     input gates (a_r, a_v and
*       their g, wc, wd2b devices)  0.046   9 %    0.064   9 %    0.030  10 %
*     the other 128 devices         0.008   0 %    not run        not run
*     one sigma (ps)                1.85           2.59           1.13
*   The largest devices at tt (ps per mV, + = as if the ring were late): the output
*   PMOS Np_ou_0 -0.059 and Np_od_0 +0.057, the output NMOS Nn_ou_0 +0.046 and Nn_od_0
*   -0.046 (each sets one edge of its pulse), q's first NMOS Nn_qr_0 -0.044 and
*   Nn_qv_0 +0.042 (the set), q's rx PMOS Np_qr_2 +0.040 and Np_qv_2 -0.040 (the
*   reset's end), b's input PMOS Np_br_0 -0.043 and Np_bv_0 +0.036, the input NMOS
*   Nn_ar_0 -0.034 and Nn_av_0 +0.031. Side x, the decision latch and its clocks, the
*   reset chain and the window chain together 0.008 ps a mV at tt (all 182 devices
*   run there; at ss and ff only the 54 devices of the four groups). The sides are
*   matched, so each term comes in a pair of opposite sign. The widths are read at
*   vdd/2; the PAC's input inverters switch near, not at, that level. The reference
*   path (refbuf, wingen, ibias: analog/wingen.sp) adds 1.32, 1.81 and 0.96 ps one
*   sigma at the same points: together 2.27, 3.16 and 1.48 ps one sigma before the
*   PAC and pump.
*   Not re-run on this APD (192 devices, working tree after commit ea75d11): its
*   changes lie in the decision (d's c_v input, db, the latch's clock rbk0, rbk1 and
*   their dummy gates: with side x and the latch 0.008 ps a mV together at tt before)
*   and in q's fourth PMOS (3 fins on both sides, off in every set: Np_qr_3 gated by
*   q_x, high until x sets, Np_qv_3 by vdd). Not run: the mismatch seeds of bench
*   detpump (benches/detpump.py) with this APD, doubled wire loads.

.subckt apd ref_buf ring win up dn vdd vss
* input gates: a = NOT(in AND g AND (wc OR wd2b)), wc = win delayed by four gates; the
* input is blocked from the delayed close until the hold has begun. g_r = lb OR (rx1
* AND (a_v OR db)), db = NOT d: NOT d directly while the decision latch is open, then the latch's
* held NOT d (low blocks the reference side when the ring's edge came before the
* window); g_v tied to vdd (the matched dummy of g_r on the ring side)
Nn_ar_0 a_r ref_buf ar_s vss nmos_rvt l=20n nfin=2
Nn_ar_gl ar_s lb ar_g vss nmos_rvt l=20n nfin=3
Nn_ar_go ar_s rx1 ar_h vss nmos_rvt l=20n nfin=2
Nn_ar_ga ar_h a_v ar_g vss nmos_rvt l=20n nfin=2
Nn_ar_gc ar_h db ar_g vss nmos_rvt l=20n nfin=2
Nn_ar_1 ar_g wc vss vss nmos_rvt l=20n nfin=2
Nn_ar_2 ar_g wd2b vss vss nmos_rvt l=20n nfin=2
Np_ar_0 a_r ref_buf vdd vdd pmos_rvt l=20n nfin=2
Np_ar_gl a_r lb ar_p1 vdd pmos_rvt l=20n nfin=1
Np_ar_go ar_p1 rx1 vdd vdd pmos_rvt l=20n nfin=1
Np_ar_gc ar_p1 db ar_p2 vdd pmos_rvt l=20n nfin=1
Np_ar_ga ar_p2 a_v vdd vdd pmos_rvt l=20n nfin=1
Np_ar_1 a_r wc ar_t vdd pmos_rvt l=20n nfin=2
Np_ar_2 ar_t wd2b vdd vdd pmos_rvt l=20n nfin=2
Nn_av_0 a_v ring av_s vss nmos_rvt l=20n nfin=2
Nn_av_g av_s vdd av_g vss nmos_rvt l=20n nfin=4
Nn_av_1 av_g wc vss vss nmos_rvt l=20n nfin=2
Nn_av_2 av_g wd2b vss vss nmos_rvt l=20n nfin=2
Np_av_0 a_v ring vdd vdd pmos_rvt l=20n nfin=2
Np_av_g a_v vdd vdd vdd pmos_rvt l=20n nfin=1
Np_av_1 a_v wc av_t vdd pmos_rvt l=20n nfin=2
Np_av_2 av_t wd2b vdd vdd pmos_rvt l=20n nfin=2
* wc = win through four inverters: the inputs close four gates after win falls
Nn_wc0 wcb win vss vss nmos_rvt l=20n nfin=2
Np_wc0 wcb win vdd vdd pmos_rvt l=20n nfin=2
Nn_wc1 wc1 wcb vss vss nmos_rvt l=20n nfin=2
Np_wc1 wc1 wcb vdd vdd pmos_rvt l=20n nfin=2
Nn_wc2 wc2 wc1 vss vss nmos_rvt l=20n nfin=2
Np_wc2 wc2 wc1 vdd vdd pmos_rvt l=20n nfin=2
Nn_wc3 wc wc2 vss vss nmos_rvt l=20n nfin=3
Np_wc3 wc wc2 vdd vdd pmos_rvt l=20n nfin=3
* decision: d = NOR(a_v, c_v) is high while the ring side is disarmed (its input was
* high when the hold ended: the ring rose before the window opened) and the ring is
* still high; its c_v input (sram NMOS, slvt PMOS) reads a c_v that has not risen clear
* as disarmed. The latch takes d while ref_buf is low (rx1 high, rx2 low) and holds it
* while ref_buf is high: lb = NOT d (also g_r's held part), dl = NOT lb. The data
* path (ring falls, a_v, d, lb, dl) and the clock path (ref_buf, rb, rbb, rbk0, rbk1,
* rx1, rx2) are as long, so the decision turns where the ring's falling edge meets refd
Nn_db db d vss vss nmos_rvt l=20n nfin=1
Np_db db d vdd vdd pmos_rvt l=20n nfin=1
Nn_dd_0 d a_v vss vss nmos_rvt l=20n nfin=1
Nn_dd_1 d c_v vss vss nmos_sram l=20n nfin=1
Np_dd_0 d a_v dd_p vdd pmos_rvt l=20n nfin=2
Np_dd_1 dd_p c_v vdd vdd pmos_slvt l=20n nfin=2
Nn_rb rb ref_buf vss vss nmos_rvt l=20n nfin=2
Np_rb rb ref_buf vdd vdd pmos_rvt l=20n nfin=2
Nn_rbb rbb rb vss vss nmos_rvt l=20n nfin=2
Np_rbb rbb rb vdd vdd pmos_rvt l=20n nfin=2
Np_dl_0 dl_p d vdd vdd pmos_rvt l=20n nfin=2
Np_dl_1 lb rx2 dl_p vdd pmos_rvt l=20n nfin=2
Nn_dl_1 lb rx1 dl_n vss nmos_rvt l=20n nfin=2
Nn_dl_0 dl_n d vss vss nmos_rvt l=20n nfin=2
Np_dk_0 dk_p dl vdd vdd pmos_rvt l=20n nfin=1
Np_dk_1 lb rx1 dk_p vdd pmos_rvt l=20n nfin=1
Nn_dk_1 lb rx2 dk_n vss nmos_rvt l=20n nfin=1
Nn_dk_0 dk_n dl vss vss nmos_rvt l=20n nfin=1
Nn_dl dl lb vss vss nmos_rvt l=20n nfin=2
Np_dl dl lb vdd vdd pmos_rvt l=20n nfin=2
* the latch's clock: ref_buf through six inversions (rb, rbb, rbk0, rbk1, rx1, rx2); the
* early side's: two more (rx3, rx4), so that it sets only once the latch has closed
Nn_rbk0 rbk0 rbb vss vss nmos_rvt l=20n nfin=1
Np_rbk0 rbk0 rbb vdd vdd pmos_rvt l=20n nfin=1
Nn_rbk1 rbk1 rbk0 vss vss nmos_rvt l=20n nfin=1
Np_rbk1 rbk1 rbk0 vdd vdd pmos_rvt l=20n nfin=1
* the clock's delay: rbk0 and rbk1 each loaded by a 1-fin dummy gate (rbkc, rbkd)
Nn_rbkc rbkc rbk0 vss vss nmos_rvt l=20n nfin=1
Np_rbkc rbkc rbk0 vdd vdd pmos_rvt l=20n nfin=1
Nn_rbkd rbkd rbk1 vss vss nmos_rvt l=20n nfin=1
Np_rbkd rbkd rbk1 vdd vdd pmos_rvt l=20n nfin=1
Nn_rx1 rx1 rbk1 vss vss nmos_rvt l=20n nfin=2
Np_rx1 rx1 rbk1 vdd vdd pmos_rvt l=20n nfin=2
Nn_rx2 rx2 rx1 vss vss nmos_rvt l=20n nfin=2
Np_rx2 rx2 rx1 vdd vdd pmos_rvt l=20n nfin=2
Nn_rx3 rx3 rx2 vss vss nmos_rvt l=20n nfin=1
Np_rx3 rx3 rx2 vdd vdd pmos_rvt l=20n nfin=1
Nn_rx4 rx4 rx3 vss vss nmos_rvt l=20n nfin=1
Np_rx4 rx4 rx3 vdd vdd pmos_rvt l=20n nfin=1
* a_r carries a dummy of the decision gate's input on a_v (1 + 2 fins)
Nn_ad ad a_r vss vss nmos_rvt l=20n nfin=3
Np_ad ad a_r vdd vdd pmos_rvt l=20n nfin=3
* PFD side r: b = NAND(a, q), q = NAND(b, c, rx) is the active-low output, c/e the arming latch
Nn_br_0 b_r a_r br_s1 vss nmos_rvt l=20n nfin=3
Np_br_0 b_r a_r vdd vdd pmos_rvt l=20n nfin=3
Nn_br_1 br_s1 q_r vss vss nmos_rvt l=20n nfin=3
Np_br_1 b_r q_r vdd vdd pmos_rvt l=20n nfin=3
Nn_qr_0 q_r b_r qr_s1 vss nmos_rvt l=20n nfin=4
Np_qr_0 q_r b_r vdd vdd pmos_rvt l=20n nfin=3
Nn_qr_1 qr_s1 c_r qr_s2 vss nmos_rvt l=20n nfin=4
Np_qr_1 q_r c_r vdd vdd pmos_rvt l=20n nfin=3
Nn_qr_2 qr_s2 rx qr_s3 vss nmos_rvt l=20n nfin=4
Np_qr_2 q_r rx vdd vdd pmos_rvt l=20n nfin=3
Nn_qr_3 qr_s3 q_x vss vss nmos_rvt l=20n nfin=4
Np_qr_3 q_r q_x vdd vdd pmos_rvt l=20n nfin=3
Nn_cr_0 c_r b_r cr_s1 vss nmos_rvt l=20n nfin=2
Np_cr_0 c_r b_r vdd vdd pmos_rvt l=20n nfin=2
Nn_cr_1 cr_s1 e_r vss vss nmos_rvt l=20n nfin=2
Np_cr_1 c_r e_r vdd vdd pmos_rvt l=20n nfin=2
Nn_er_0 e_r c_r er_s1 vss nmos_rvt l=20n nfin=2
Np_er_0 e_r c_r vdd vdd pmos_rvt l=20n nfin=2
Nn_er_1 er_s1 rx vss vss nmos_rvt l=20n nfin=2
Np_er_1 e_r rx vdd vdd pmos_rvt l=20n nfin=2
* c_r carries a dummy of the decision gate's input on c_v (1-fin sram NMOS, 2-fin slvt PMOS)
Np_cd cd c_r vdd vdd pmos_slvt l=20n nfin=2
Nn_cd cd c_r vss vss nmos_sram l=20n nfin=1
* PFD side v: b = NAND(a, q), q = NAND(b, c, rx) is the active-low output, c/e the arming latch
Nn_bv_0 b_v a_v bv_s1 vss nmos_rvt l=20n nfin=3
Np_bv_0 b_v a_v vdd vdd pmos_rvt l=20n nfin=3
Nn_bv_1 bv_s1 q_v vss vss nmos_rvt l=20n nfin=3
Np_bv_1 b_v q_v vdd vdd pmos_rvt l=20n nfin=3
Nn_qv_0 q_v b_v qv_s1 vss nmos_rvt l=20n nfin=4
Np_qv_0 q_v b_v vdd vdd pmos_rvt l=20n nfin=3
Nn_qv_1 qv_s1 c_v qv_s2 vss nmos_rvt l=20n nfin=4
Np_qv_1 q_v c_v vdd vdd pmos_rvt l=20n nfin=3
Nn_qv_2 qv_s2 rx qv_s3 vss nmos_rvt l=20n nfin=4
Np_qv_2 q_v rx vdd vdd pmos_rvt l=20n nfin=3
Nn_qv_3 qv_s3 vdd vss vss nmos_rvt l=20n nfin=4
Np_qv_3 q_v vdd vdd vdd pmos_rvt l=20n nfin=3
Nn_cv_0 c_v b_v cv_s1 vss nmos_rvt l=20n nfin=2
Np_cv_0 c_v b_v vdd vdd pmos_rvt l=20n nfin=2
Nn_cv_1 cv_s1 e_v vss vss nmos_rvt l=20n nfin=2
Np_cv_1 c_v e_v vdd vdd pmos_rvt l=20n nfin=2
Nn_ev_0 e_v c_v ev_s1 vss nmos_rvt l=20n nfin=2
Np_ev_0 e_v c_v vdd vdd pmos_rvt l=20n nfin=2
Nn_ev_1 ev_s1 rx vss vss nmos_rvt l=20n nfin=2
Np_ev_1 e_v rx vdd vdd pmos_rvt l=20n nfin=2
* PFD side x (the early side): set by the delayed reference edge rx4 when the decision
* latch holds dl high; it has no partner and is cleared by the hold; its pulse goes to dn
Nn_ax_0 a_x rx4 ax_s vss nmos_rvt l=20n nfin=1
Nn_ax_1 ax_s dl vss vss nmos_rvt l=20n nfin=1
Np_ax_0 a_x rx4 vdd vdd pmos_rvt l=20n nfin=1
Np_ax_1 a_x dl vdd vdd pmos_rvt l=20n nfin=1
Nn_bx_0 b_x a_x bx_s1 vss nmos_rvt l=20n nfin=2
Np_bx_0 b_x a_x vdd vdd pmos_rvt l=20n nfin=2
Nn_bx_1 bx_s1 q_x vss vss nmos_rvt l=20n nfin=2
Np_bx_1 b_x q_x vdd vdd pmos_rvt l=20n nfin=2
Nn_qx_0 q_x b_x qx_s1 vss nmos_rvt l=20n nfin=3
Np_qx_0 q_x b_x vdd vdd pmos_rvt l=20n nfin=2
Nn_qx_1 qx_s1 c_x qx_s2 vss nmos_rvt l=20n nfin=3
Np_qx_1 q_x c_x vdd vdd pmos_rvt l=20n nfin=2
Nn_qx_2 qx_s2 rx vss vss nmos_rvt l=20n nfin=3
Np_qx_2 q_x rx vdd vdd pmos_rvt l=20n nfin=2
Nn_cx_0 c_x b_x cx_s1 vss nmos_rvt l=20n nfin=1
Np_cx_0 c_x b_x vdd vdd pmos_rvt l=20n nfin=1
Nn_cx_1 cx_s1 e_x vss vss nmos_rvt l=20n nfin=1
Np_cx_1 c_x e_x vdd vdd pmos_rvt l=20n nfin=1
Nn_ex_0 e_x c_x ex_s1 vss nmos_rvt l=20n nfin=1
Np_ex_0 e_x c_x vdd vdd pmos_rvt l=20n nfin=1
Nn_ex_1 ex_s1 rx vss vss nmos_rvt l=20n nfin=1
Np_ex_1 e_x rx vdd vdd pmos_rvt l=20n nfin=1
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
* rx (active-low reset of all three sides) = NOR(rst delayed, hold)
Np_rx_0 rx rd3 rx_s1 vdd pmos_rvt l=20n nfin=8
Nn_rx_0 rx rd3 vss vss nmos_rvt l=20n nfin=5
Np_rx_1 rx_s1 hold vdd vdd pmos_rvt l=20n nfin=8
Nn_rx_1 rx hold vss vss nmos_rvt l=20n nfin=5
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
* hold = NOR(win, wd): forced reset from wd falling until win rises
Np_ho_0 hold win ho_s1 vdd pmos_rvt l=20n nfin=2
Nn_ho_0 hold win vss vss nmos_rvt l=20n nfin=2
Np_ho_1 ho_s1 w7 vdd vdd pmos_rvt l=20n nfin=2
Nn_ho_1 hold w7 vss vss nmos_rvt l=20n nfin=2
* outputs: up = NAND(q_r, vdd), dn = NAND(q_v, q_x): the same gate on both sides
Np_ou_0 up q_r vdd vdd pmos_rvt l=20n nfin=4
Np_ou_1 up vdd vdd vdd pmos_rvt l=20n nfin=4
Nn_ou_0 up q_r ou_s vss nmos_rvt l=20n nfin=4
Nn_ou_1 ou_s vdd vss vss nmos_rvt l=20n nfin=4
Np_od_0 dn q_v vdd vdd pmos_rvt l=20n nfin=4
Np_od_1 dn q_x vdd vdd pmos_rvt l=20n nfin=4
Nn_od_0 dn q_v od_s vss nmos_rvt l=20n nfin=4
Nn_od_1 od_s q_x vss vss nmos_rvt l=20n nfin=4
* estimated wire load on every local net
Cw0 a_r vss {cwire}
Cw1 a_v vss {cwire}
Cw2 a_x vss {cwire}
Cw3 ad vss {cwire}
Cw4 ar_g vss {cwire}
Cw5 ar_s vss {cwire}
Cw6 ar_t vss {cwire}
Cw7 av_g vss {cwire}
Cw8 av_s vss {cwire}
Cw9 av_t vss {cwire}
Cw10 ax_s vss {cwire}
Cw11 b_r vss {cwire}
Cw12 b_v vss {cwire}
Cw13 b_x vss {cwire}
Cw14 br_s1 vss {cwire}
Cw15 bv_s1 vss {cwire}
Cw16 bx_s1 vss {cwire}
Cw17 c_r vss {cwire}
Cw18 c_v vss {cwire}
Cw19 c_x vss {cwire}
Cw20 cd vss {cwire}
Cw21 cr_s1 vss {cwire}
Cw22 cv_s1 vss {cwire}
Cw23 cx_s1 vss {cwire}
Cw24 d vss {cwire}
Cw25 dd_p vss {cwire}
Cw26 dk_n vss {cwire}
Cw27 dk_p vss {cwire}
Cw28 dl vss {cwire}
Cw29 dl_n vss {cwire}
Cw30 dl_p vss {cwire}
Cw31 ar_p1 vss {cwire}
Cw88 ar_p2 vss {cwire}
Cw89 ar_h vss {cwire}
Cw32 e_r vss {cwire}
Cw33 e_v vss {cwire}
Cw34 e_x vss {cwire}
Cw35 er_s1 vss {cwire}
Cw36 ev_s1 vss {cwire}
Cw37 ex_s1 vss {cwire}
Cw38 ho_s1 vss {cwire}
Cw39 hold vss {cwire}
Cw40 lb vss {cwire}
Cw41 od_s vss {cwire}
Cw42 ou_s vss {cwire}
Cw43 q_r vss {cwire}
Cw44 q_v vss {cwire}
Cw45 q_x vss {cwire}
Cw46 qr_s1 vss {cwire}
Cw47 qr_s2 vss {cwire}
Cw48 qr_s3 vss {cwire}
Cw49 qv_s1 vss {cwire}
Cw50 qv_s2 vss {cwire}
Cw51 qv_s3 vss {cwire}
Cw52 qx_s1 vss {cwire}
Cw53 qx_s2 vss {cwire}
Cw54 rb vss {cwire}
Cw55 rbb vss {cwire}
Cw56 rd0 vss {cwire}
Cw57 rd1 vss {cwire}
Cw58 rd2 vss {cwire}
Cw59 rd3 vss {cwire}
Cw60 rs_s1 vss {cwire}
Cw61 rs_s2 vss {cwire}
Cw62 rst vss {cwire}
Cw63 rx vss {cwire}
Cw64 rx1 vss {cwire}
Cw65 rx2 vss {cwire}
Cw66 rx3 vss {cwire}
Cw67 rx4 vss {cwire}
Cw68 rx_s1 vss {cwire}
Cw69 s_r vss {cwire}
Cw70 s_v vss {cwire}
Cw71 sr_s1 vss {cwire}
Cw72 sv_s1 vss {cwire}
Cw73 w0 vss {cwire}
Cw74 w1 vss {cwire}
Cw75 w2 vss {cwire}
Cw76 w3 vss {cwire}
Cw77 w4 vss {cwire}
Cw78 w5 vss {cwire}
Cw79 w6 vss {cwire}
Cw80 w7 vss {cwire}
Cw81 wc vss {cwire}
Cw82 wc1 vss {cwire}
Cw83 wc2 vss {cwire}
Cw84 wcb vss {cwire}
Cw85 wd2b vss {cwire}
Cw86 wd2x vss {cwire}
Cw87 wd2y vss {cwire}
Cwk0 rbk0 vss {cwire}
Cwk1 rbk1 vss {cwire}
Cwdb db vss {cwire}
Cwrbkc rbkc vss {cwire}
Cwrbkd rbkd vss {cwire}
Cwup up vss {cwire}
Cwdn dn vss {cwire}
.ends apd
