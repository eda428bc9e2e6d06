* Eclap: 5.0 to 7.0 GHz dividerless ring PLL, the whole loop.
*
* The leaf blocks joined as docs/design.md draws them. This file instantiates the
* blocks and includes none of their files: the benches get them through the
* sign-off netlist ($SIGNOFF_NETLIST), and each defines .param cwire.
*
* Main loop: refbuf -> wingen (window, refd, pul/pulb, rst_pac) -> apd (ring against
* refd inside the window) -> pac (pulse width to held VP/VN) -> pump (equal pulses
* of T_d, amplitudes VP/VN) -> lpf -> ring -> outbuf.
* Aid loop: ring -> div (N = 20..28) -> pfd (against refd) -> dzc (dead zone, its
* outputs the nets upda and dnda) -> pump2 into the same filter node; aen low powers
* pump2 down. den low stops the divider and holds pfd in reset (pfd's ports: ref_buf
* div en up2 dn2 vdd vss, en joined to den); the divider starts at den from the state it
* has at a div edge and pfd is released at refd's next fall, so the first pairing after
* den is refd(k+1) with the divider's first edge, where k is the reference cycle on
* whose edge den rose; pfd and the dead-zone creator keep running in lock with the aid
* pump off (upd and dnd watch for loss of lock).
* Hand-over: aidgate (analog/aidgate.sp) watches upda and dnda while aen is high and
* holds the main pump's next pulse off (wingen's pump gate pg) after every reference
* cycle in which one passed a pulse wider than its width filter (about 27 ps at tt, 35
* at ss, 21 at ff; every pulse of 40 ps and more), so that the aid loop wins wherever the
* two loops can push against each other (past half a ring period of aid error); the
* narrower pulses just past the dead zone leave the main pump running, pushing the same
* way as the aid pump. With aen low it is cleared and pg is high.
*
* Aid activity to the logic: two pulse stretchers (analog/pstretch.sp), one on upda and
* one on dnda, drive the ports upd and dnd, so that every creator pulse that moves charge
* through pump2 reaches the logic's catcher (rtl/eclap_pulsecatch.sv) at least 70 ps
* wide, above its flop's 55 ps minimum set pulse; pump2 and aidgate keep the creator's own
* pulses.
*
* Joins that the ports do not show: wingen's pump gate pg comes from aidgate, which
* also takes ref_buf and refd for its timing; wingen vc and dzc vdz take vbn, so the
* pulse cells and the dead zone's starved part follow the bias; ibias en is tied to
* vdd; prechg drives icp, the node of C1 and C2, so that a preset reaches every
* capacitor of the filter.
*
* Trim steps: tsd and tsu (from the logic, high in the gain trim's first and second
* counts) switch prechg's copies of the bias current (vbn, vbp) out of and into its
* ladder's tap of code 7 (analog/prechg.sp).
*
* Ports: ref_in and the codes in (tsu and tsd among them); clk_out out; ref_buf, div, upd and dnd out to the
* logic (its clock, the divider it counts, and the aid activity, stretched).

.subckt eclap ref_in clk_out ref_buf div upd dnd
+ b0 b1 b2 b3 g0 g1 g2 g3 g4 p0 p1 p2 p3 pen tsu tsd m0 m1 m2 m3 m4 ren den aen vdd vss
xibias  vdd vbn vbp vdd vss ibias
xrefbuf ref_in ref_buf vdd vss refbuf
xwingen ref_buf vbn win refd pul pulb rst_pac pg vdd vss wingen
xapd    refd ring win up dn vdd vss apd
xpac    up dn rst_pac g0 g1 g2 g3 g4 vbp vp vn vdd vss pac
xpump   vp vn pul pulb icp vbn vdd vss pump
xlpf    icp vctl vss lpf
xprechg p0 p1 p2 p3 pen tsu tsd vbp vbn icp vdd vss prechg
xring   vctl b0 b1 b2 b3 ren ring vdd vss ring
xoutbuf ring clk_out vdd vss outbuf
xdiv    ring den m0 m1 m2 m3 m4 div vdd vss div
xpfd    refd div den up2 dn2 vdd vss pfd
xdzc    up2 dn2 vbn upda dnda vdd vss dzc
xpump2  upda dnda aen icp vbn vbp vdd vss pump2
xaidgate upda dnda aen ref_buf refd pg vdd vss aidgate
xpsu    upda upd vdd vss pstretch
xpsd    dnda dnd vdd vss pstretch
.ends eclap
