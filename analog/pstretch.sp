* pstretch: pulse stretcher between the dead-zone creator's outputs and the logic
*
* Purpose. The logic's catcher (rtl/eclap_pulsecatch.sv: the kit flop
* DFFASRHQNx1_ASAP7_75t_R set asynchronously, then two flops in ref_buf's domain) needs a
* pulse of at least 55 ps on its set input (the flop's SETN minimum pulse width at SS in
* the kit's Liberty), while the dead-zone creator (analog/dzc.sp) makes upd and dnd
* pulses of a few ps to tens of ps near its dead zone's edge, which already move charge
* through the aid pump (analog/pump2.sp). This cell turns every such pulse into one of at
* least 70 ps, so that the logic's lock test sees all aid activity that moves charge. It
* is instanced twice at the top (analog/eclap.sp), on the creator's outputs (the nets
* upda and dnda there), and drives the ports upd and dnd; the creator's outputs keep
* driving the aid pump and the hand-over gate directly.
*
* Ports: in (the creator's upd or dnd output), out (to the logic), vdd, vss. The input
* net's wire load is the creator's (its output's {cwire}); out carries its own here.
*
* Topology: a set-hold gate reset by a delayed copy of its own state.
* - Set-hold gate (an AOI21): sb = NOT(in OR (q AND qdb)). Pull-down: Ns (gate in) beside
*   the hold stack Nh1 (gate q) over Nh2 (gate qdb). Pull-up: Npi (gate in) over Npq (gate
*   q) beside Npr (gate qdb). q = NOT sb (Nq1/Nq2).
* - Set: in high pulls sb low and turns Npi off, so the set fights nothing; q rises, Npq
*   turns off and the hold stack (qdb still high) keeps sb low after in has fallen: q is
*   latched once it has risen far enough to turn Nh1 on, whatever in does next.
* - Reset: ob = NOT q runs through a delay line of six inverters (even: qdb follows ob)
*   loaded by MOS capacitors. T_d after q rose, qdb falls: Nh2 opens the hold, Npr closes
*   the pull-up through Npi as soon as in is low, and sb rises, q falls. While in is still
*   high, Npi holds the reset off and sb stays low through Ns: the output lasts as long as
*   the input and ends a few gate delays after it. So the output is about the longer of
*   T_d and the input's width: at least T_d for any pulse that sets the latch, and it ends
*   at most T_d plus a few gate delays after the input's end.
* - Output: out = NOT ob (No3/No4), so out is high while q is high.
* - After q falls, qdb rises again T_d later (the line's recovery); a new input pulse in
*   that time passes with its own width only. The creator makes at most one pulse a side
*   in a reference cycle (4 ns), far longer than T_d plus the recovery.
* - A pulse too narrow to latch q leaves sb to recover through Npi and Npq: q, ob and out
*   stay near their rails (two more inverters after q), and no output crosses vdd/2. Near
*   the minimum the latch decides late (regeneration), not partly.
* - Static: every node is driven by a complementary gate in every state; no DC current
*   flows when idle (leakage only).
*
* Sizes.
* - Ns: nmos_lvt, 2 fins. The aid pump's input is an rvt NAND of two 2-fin devices in
*   series (analog/pump2.sp); an lvt set device conducts on a runt that the pump's NAND
*   does not pass, and 2 fins overcome the pull-up (two 1-fin rvt devices in series,
*   turning off as in rises) at once. The input's load is Ns and Npi: 0.14 to 0.19 fF of
*   charge over vdd (Figures, cin_ff), beside the pump's 2 + 2 fins and the hand-over
*   gate's 1 + 1 fin input inverter (0.06 to 0.08 fF; a 4-fin lvt set device before
*   commit 039c111, 0.17 to 0.24 fF, analog/aidgate.sp), and far less than the 3 to
*   5 fF of the logic's input that the creator's outputs drove at the top before this
*   cell. Still, near the dead zone's
*   edge it moves the aid pump's charge by tens of percent (Figures; a 1-fin set device
*   moved it less but left less margin against w_q at ff:
*   docs/failures/pstretch-input-load.md).
* - Npi, Npq, Npr, Nh1, Nh2: 1 fin; they only hold sb or reset it, once a reference cycle.
* - Nq2 pmos_lvt 2 fins against Nq1 rvt 1 fin: q's inverter switches high, so that q
*   rises, and the hold takes over, once sb has fallen part of the way (as the hand-over
*   gate's sense inverter, analog/aidgate.sp).
* - Delay line: 1-fin inverters, each loaded by an 8-fin NMOS capacitor (gate on the
*   node), sized for an output of at least 70 ps at ff, the fastest corner: about 85 ps
*   there, 113 ps at tt and 155 ps at ss (Figures), far inside the 1.5 ns after the
*   input's end by which the output must be gone (the logic samples every 4 ns, so a
*   pulse a reference cycle counts once). With 4-fin capacitors the output was 72 ps at
*   ff (docs/failures/pstretch-width-ff.md), too close to 70 ps. MOS capacitors keep the
*   delay free of the capacitor corner (cscale); it is a gate delay (shorter at ff, longer
*   at ss), which is the direction the flop's own minimum pulse moves (25.3 to 30.5 ps at
*   FF, 52.3 to 55.0 at SS). Their drains go to vss through 1-ohm straps (Rc1-Rc5), as in
*   analog/dzc.sp: a MOS capacitor with drain and source on one node gives ngspice a
*   singular matrix with this kit's models; the straps carry no DC current.
* - ob 1 fin (it drives one 1-fin inverter and the output stage); out 3 fins (NMOS) and
*   4 (PMOS) into the logic's input and wire (5 fF), edges of a few ps.
* Devices: 29 transistors (five of them MOS capacitors).
* Operating point: ngspice's own DC solution of this cell alone does not converge (gmin
*   and source stepping fail on the latch and the delay line's loop, scratch deck, tt);
*   the benches that hold it start from zero with the supplies ramped (uic), as bench
*   loop and bench aidzone already do.
*
* Figures, from the schematic (transistors with estimated wire loads).
* Bench pstretch (`signoff sim signoff/eclap.toml pstretch --corner C -j 1 --out
* build/signoff/gate_C`, commit 039c111 with this cell and the hand-over gate's width
* filter of unloaded slvt inverters; the same figures to the digit in runs
* build/signoff/gate2_C, commit 9f9e5b2, the filter's delay from loaded rvt inverters; the creator, the aid pump (icp at 0.35 V) and the hand-over gate as at the top,
* the real ibias, this cell on upd and on dnd into 5 fF each; the aid PFD's outputs from
* kit inverters, 69 pulse pairs a side, offsets 0.5 ps apart from 19 to 50 ps, then 55 ps
* to 3 ns; widths at vdd/2; benches/pstretch.sp says what each figure means):
*              w_q (ps)       below w_q (ps, fC)   minimum (ps)  no output (ps) margin (ps)
*              up     dn      up          dn       up     dn      up     dn       up    dn
*   tt        12.98  12.22   12.24 0.063  11.47 0.054  5.85   5.88  4.33   4.38   7.13  6.34
*   ss        17.24  16.46   16.48 0.038  15.69 0.071  7.96   7.99  6.47   6.49   9.28  8.47
*   ff         9.32   9.31    8.60 0.002   8.59 0.039  5.19   5.22  3.92   3.96   4.13  4.09
*   (up_wq_ps, up_wq_below_ps and the charge of that pulse, up_wmin_ps, up_wnone_ps,
*   up_margin_ps; dn_ the same.) w_q is the narrowest pulse of the ladder that moved
*   0.1 fC or more through the aid pump, the one below it the widest that moved less;
*   the minimum is the narrowest input from which every wider pulse gave a full output
*   (at least 70 ps); "no output" the widest input whose output did not reach vdd/2
*   (its output's peak at most 0.16 mV at any corner). missed_n 0 (every pulse of
*   0.1 fC or more gave a full output), partial_n 0 (no output between vdd/2 and
*   70 ps) and unended_n 0 on both sides at every corner. Output (wout_min_ps, the
*   narrowest full output; the longest input's output; endaft_max_ps, the latest end
*   after the input's, from the narrowest full pulse; the 3 ns input's output end after
*   it):
*   tt 112.74 ps, 3019.97 ps for 2989.18, 154.1 ps, 67.6 ps
*   ss 155.10 ps, 3037.31 ps for 2991.74, 210.9 ps, 98.0 ps
*   ff  84.54 ps, 3008.15 ps for 2986.55, 106.3 ps, 48.2 ps
*   so at least 70 ps at every corner and gone at most 0.22 ns after the input's end,
*   inside 1.5 ns. cin_ff 0.162 (tt), 0.143 (ss), 0.191 fF (ff). ps_idle_na (both
*   stretchers, before the first pulse, leakage): 1.73 (tt), 52.4 (ss, 125 C), 0.21 nA
*   (ff). Run times (one thread, 8 cores loaded by other simulations, run-folder file
*   times): 14.2 (tt), 14.4 (ss), 14.9 minutes (ff).
*   With the former hand-over gate (a 4-fin lvt set device on each of upd and dnd in
*   place of its 1-fin input inverter; 28 pairs a side; runs build/signoff/ps_C, the
*   working tree after commit b9c7fc5): w_q 13.00 / 12.68 (tt), 18.29 / 16.60 (ss),
*   9.84 / 9.97 ps (ff), minimum 6.54 / 6.12, 8.94 / 8.88, 5.55 / 4.64 ps, margin 6.46 /
*   6.56, 9.35 / 7.72, 4.29 / 5.33 ps, the narrowest outputs within 0.1 ps of these; so
*   the lighter gate moved w_q by up to 1.05 ps (ss, up) and the minimum by up to 0.98 ps,
*   about one or two steps of the ladder, and the narrowest margin from 4.29 to 4.09 ps
*   (ff).
* 0.1 fC on C1 = 28 pF (analog/lpf.sp) is 3.6 uV of control voltage, about 19 kHz of the
*   ring at a K_VCO of 5.3 GHz/V: a pulse that moves less does nothing the logic needs
*   to see; one that moves 0.1 fC or more is aid activity that moves the loop.
* Scratch sweeps (the creator, the aid pump and the former hand-over gate with this
*   cell's input stage on upd and dnd, up2/dn2 from PWL sources through two hand-written
*   inverters, offsets 0.5 ps apart; ngspice outside signoff on the corners' model files,
*   the working tree after commit b9c7fc5; another driver than the bench's, so the figures
*   differ from it by tenths of a ps): w_q interpolated to 0.1 fC 12.7 / 12.2 ps (tt,
*   up / down), 17.5 / 16.5 ps (ss), 9.4 / 9.2 ps (ff); the first full output at 6.9 /
*   7.1 ps (tt), 9.0 / 8.2 ps (ss), 4.6 / 5.6 ps (ff), none at 5.6 / 5.8, 7.5 / 6.4,
*   3.0 / 4.3 ps.
* Load: cin_ff (the charge that one stretcher's input draws over upd's 10 to 90 % rise,
*   over vdd) 0.14 to 0.19 fF (bench pstretch, above). Its effect on the aid pump's
*   charge near w_q (scratch decks with two copies of the creator, the pump and the former
*   gate on the same sources and bias, one with this cell, the same commit): -30 % (tt, up,
*   0.128 against 0.183 fC), -44 % and -56 % (ss, up and down, near 0.11 fC), -61 % (ff,
*   down, 0.039 against 0.098 fC); -15 to -25 % one pair (0.5 ps of offset) further. The
*   bound of 5 % is not met (docs/failures/pstretch-input-load.md); the aid pump's first
*   charge moves by 0.1 to 0.2 ps of offset.
* Doubled wire loads (cwire = 0.3 fF on every local net of the bench's blocks: the bench's
*   own deck, run.sp of build/signoff/ps_C from the former gate's runs above with that
*   one parameter changed, ngspice outside signoff, ss and ff; schematic), up / down:
*   ss: w_q 27.40 / 25.78 ps (below it 21.73 / 14.37 ps), minimum 10.71 / 12.01 ps, no
*       output at 9.34 / 10.67 ps, margin 16.69 / 13.77 ps; outputs 205.7 ps, gone at
*       most 274 ps after the input's end.
*   ff: up w_q 12.01 ps (below 11.29), minimum 5.76, no output at 4.27, margin 6.25 ps;
*       down, the creator's edge moved past the ladder's fine steps: its last fine pulse
*       (5.04 ps at 33 ps of offset) moved nothing and gave no output (0.06 mV), the next
*       (16.32 ps at 40 ps) moved 1.27 fC with a full output, so the ladder gives no w_q
*       or minimum there (dn_margin_ps printed 0). Outputs 107.0 ps, gone at most 147 ps
*       after the input's end.
*   missed_n 0 and partial_n 0 on both sides at both corners.
* The former gate's tt run repeated on commit efb6dc7 (`--out build/signoff/ps_tt_c`) gave
*   every figure of that run to the digit.
* Not run: mismatch, temperatures other than the corners' own, a
*   second pulse within T_d after an output's end, the whole loop (bench loop) with
*   this cell.

.subckt pstretch in out vdd vss
* ---- set-hold gate: sb = NOT(in OR (q AND qdb))
Ns  sb in vss vss nmos_lvt l=20n nfin=2
Nh1 sb q h_s vss nmos_rvt l=20n nfin=1
Nh2 h_s qdb vss vss nmos_rvt l=20n nfin=1
Npi p_1 in vdd vdd pmos_rvt l=20n nfin=1
Npq sb q p_1 vdd pmos_rvt l=20n nfin=1
Npr sb qdb p_1 vdd pmos_rvt l=20n nfin=1
* ---- q = NOT sb, switching high
Nq1 q sb vss vss nmos_rvt l=20n nfin=1
Nq2 q sb vdd vdd pmos_lvt l=20n nfin=2
* ---- ob = NOT q; out = NOT ob
No1 ob q vss vss nmos_rvt l=20n nfin=1
No2 ob q vdd vdd pmos_rvt l=20n nfin=1
No3 out ob vss vss nmos_rvt l=20n nfin=3
No4 out ob vdd vdd pmos_rvt l=20n nfin=4
* ---- delay line: ob through six inverters to qdb, five nodes loaded by MOS capacitors
Nd1n d1 ob vss vss nmos_rvt l=20n nfin=1
Nd1p d1 ob vdd vdd pmos_rvt l=20n nfin=1
Nd2n d2 d1 vss vss nmos_rvt l=20n nfin=1
Nd2p d2 d1 vdd vdd pmos_rvt l=20n nfin=1
Nd3n d3 d2 vss vss nmos_rvt l=20n nfin=1
Nd3p d3 d2 vdd vdd pmos_rvt l=20n nfin=1
Nd4n d4 d3 vss vss nmos_rvt l=20n nfin=1
Nd4p d4 d3 vdd vdd pmos_rvt l=20n nfin=1
Nd5n d5 d4 vss vss nmos_rvt l=20n nfin=1
Nd5p d5 d4 vdd vdd pmos_rvt l=20n nfin=1
Nd6n qdb d5 vss vss nmos_rvt l=20n nfin=1
Nd6p qdb d5 vdd vdd pmos_rvt l=20n nfin=1
Nc1 c1 d1 vss vss nmos_rvt l=20n nfin=8
Nc2 c2 d2 vss vss nmos_rvt l=20n nfin=8
Nc3 c3 d3 vss vss nmos_rvt l=20n nfin=8
Nc4 c4 d4 vss vss nmos_rvt l=20n nfin=8
Nc5 c5 d5 vss vss nmos_rvt l=20n nfin=8
Rc1 c1 vss {1*rscale}
Rc2 c2 vss {1*rscale}
Rc3 c3 vss {1*rscale}
Rc4 c4 vss {1*rscale}
Rc5 c5 vss {1*rscale}
* ---- estimated wire loads (in, the port, carries the creator's)
C1 sb vss {cwire}
C2 h_s vss {cwire}
C3 p_1 vss {cwire}
C4 q vss {cwire}
C5 ob vss {cwire}
C6 out vss {cwire}
C7 d1 vss {cwire}
C8 d2 vss {cwire}
C9 d3 vss {cwire}
C10 d4 vss {cwire}
C11 d5 vss {cwire}
C12 qdb vss {cwire}
C13 c1 vss {cwire}
C14 c2 vss {cwire}
C15 c3 vss {cwire}
C16 c4 vss {cwire}
C17 c5 vss {cwire}
.ends pstretch
