* aidgate: hand-over gate between Eclap's aid loop and its main pump
*
* Purpose. The main loop takes the ring edge nearest refd, the aid loop the divided
* edge; where they disagree on the direction (after a slip of one ring period, or from
* a start far from lock) the stronger wins, and the two can hold each other while the
* aid pump is on (docs/failures/loop-aid-pairing-fight.md). The gate lets the aid loop
* win outright: while aen is high, every reference cycle in which the dead-zone creator
* passes a pulse (upd or dnd) holds the main pump's next pulse off, through wingen's
* pump gate input pg (wingen: ps = NAND3(k1, NOT k5, pg); pg low holds ps high, so no
* pump pulse starts). Inside the dead zone, which ends inside the APD's capture
* (analog/dzc.sp), no pulse passes and the main pump runs every cycle. With aen low the
* gate is cleared and pg is high, whatever upd and dnd do (they keep watching for loss
* of lock then).
*
* Ports: upd, dnd (from the dead-zone creator), aen (the aid pump's enable, high = on),
* ref_buf (the buffered reference, the logic's clock), refd (the window's centre edge,
* from wingen), pg (to wingen's pump gate: high lets the pump pulse through), vdd, vss.
*
* Topology.
* - Catcher. Node cb is pulled low by upd or dnd (Ns1, Ns2, lvt, 4 fins each, above Ns3,
*   gate aen, 8 fins), so it catches a pulse while aen is high; c = NOT cb (Nk1/Nk2, its
*   PMOS lvt) and the keeper Nk3-Nk6 hold it (two stacked weak PMOS, l=40n, hold it
*   clear; an NMOS pair holds it caught, off during the clear window so that the clear
*   does not fight it). It is cleared (cb pulled high by Nr1, 2 fins) in the clear window
*   wn, and held clear (Nr2, 2 fins) while aen is low.
* - Clear window. wn = NAND(rbp, NOT refd): low from ref_buf's rise (two inverters, rbb
*   and rbp, then the NAND) to refd's rise (an inverter, then the NAND). Every aid pulse
*   ends after refd: dnd ends at the aid PFD's up2 edge, the divider replica's delay
*   after refd (45 to 86 ps over the corners, analog/pfd.sp), and upd starts after it;
*   so no pulse lies wholly inside the window, and a pulse still high at its end sets
*   the catcher again.
* - Latch. db = NAND(c, aen) enters a latch of clocked inverters (Nl1-Nl10) that is
*   transparent while ref_buf is low (rbb high, rbp low) and holds while ref_buf is high;
*   pg = NOT ln (Np1/Np2). So pg is steady while ref_buf is high, over the whole pump
*   pulse (below), and follows the catcher while ref_buf is low, when no pump pulse
*   runs. The latch closes one and two inverters after ref_buf's rise; the clear reaches
*   the latch's input only after rbp, the NAND, cb, c and db: four gates of margin.
*
* Timing against the reference cycle (times from ref_buf's rising edge; bench window's
* figures at tt, 25 C, analog/wingen.sp: refd +72.8 ps; the pump pulse from about +0.26
* to +1.30 ns, T_d 1.03 ns; at ss up to T_d = 0.30 T_ref, ending by about +1.55 ns):
* - aid pulses of cycle k: dnd from its start (anywhere before) to up2's rise at refd +
*   D_div (about +135 ps at tt); upd from up2's rise plus the creator's delay to div's
*   edge. They set the catcher.
* - ref_buf falls (+2 ns): the latch opens, pg = NOT (caught AND aen).
* - ref_buf rises (cycle k+1, +4 ns): the latch closes; the clear window runs to refd.
* - the pump pulse of cycle k+1 (+4.26 to +5.30 ns) is held when pg is low.
* So an aid pulse of cycle k holds the pump pulse of cycle k+1, the first pump pulse
* that starts after the aid pulse has ended and the latch has closed. The same cycle's
* pump pulse cannot be held cleanly: upd can end as late as div's edge, up to half a
* ring period (71 to 100 ps) past refd plus D_div, within some tens of ps of the pump
* pulse's start at ss. A dnd that starts before ref_buf's rise and lasts past the clear
* window (div leading refd by more than refd's delay after ref_buf plus the replica's and
* the creator's, about 160 ps at tt: the ring far off its edge) holds two pump pulses; one
* that starts inside the window is caught after it and holds the pump pulse of the cycle
* after.
* aen low clears the catcher at once and makes db high; pg follows at ref_buf's next
* fall, so a pump pulse already held when aen falls stays held, and no pump pulse is
* cut short by aen at any moment of the cycle. After power-up pg is high from the first
* low half of ref_buf on (the catcher is held clear while aen is low), before any pump
* pulse, which follows a rise of ref_buf. The reference's duty cycle must leave the
* pump pulse inside ref_buf's high half, as wingen's pulse chain already needs
* (analog/wingen.sp).
*
* Sizes. The catcher must catch every pulse that moves charge through the aid pump,
* whose input is an rvt NAND of two 2-fin devices in series driving two more gates
* before its 12-fin switch (analog/pump2.sp). So its set devices are lvt (a lower
* threshold: they conduct on a runt that the pump's rvt NAND does not pass) and 4 fins,
* over an 8-fin foot that hardly slows them, and its sense inverter switches high (PMOS
* lvt 2 fins against an rvt 1-fin NMOS), so that c rises, and the hold takes over, once
* cb has fallen part of the way; the keeper is two stacked l=40n 1-fin PMOS, weak
* enough to lose to the set devices at once and strong enough to hold cb high against
* their leakage. In scratch runs (Figures) a first catcher of rvt 2-fin set devices, a
* 1-fin l=40n keeper and an rvt inverter let through a 14 ps upd that moved 0.60 fC
* through the aid pump: cb fell to 0.24 V, c reached only 0.26 V, and the keeper
* restored cb. Each input adds a 4-fin gate to upd's or dnd's load (beside the aid
* pump's 2 + 2 fins and the logic's 3 to 5 fF). Nr1 and Nr2 at 2 fins overcome the
* caught state's 1-fin hold within the window. The latch, the clock inverters and the
* window's gates 1 fin (the NAND's NMOS 2 fins): they switch at most twice a cycle and
* drive a few fins each. Np1/Np2 at 2 fins drive pg: wingen's NAND3 input (2 + 2 fins)
* and the wire. Loads on the inputs: ref_buf and refd one 1 + 1 fin inverter each, aen
* 8 + 2 + 1 + 1 fins.
*
* Devices: 37 transistors.
*
* Figures, from the schematic (transistors with estimated wire loads).
* Catch against the aid pump (scratch deck outside signoff: this gate and the aid pump
* alone, the real ibias, icp held at 0.35 V, ref_buf and refd from ideal 4 ns squares
* through inverters, refd 70 ps after ref_buf; one pulse on upd (dnd) 150 ps after refd
* in every other cycle, from an 8 + 6 fin inverter like the creator's output into 3 fF;
* widths at vdd/2 on upd (dnd), 1 ps steps; the working tree after commit 15d06ac):
*   tt, upd: caught from 7 ps (0.44 V peak) on; a runt of 0.36 V peak (1.5 ps at vdd/2)
*     and lower ones not caught. The aid pump moved no charge at 11 ps (0.55 V peak) and
*     below, 0.60 fC at 14 ps.
*   ss, dnd: caught from 8 ps (0.41 V peak) on; a runt of 0.33 V peak not caught. The aid
*     pump moved nothing beyond its leakage (0.013 fC a cycle) at 16 ps (0.52 V peak)
*     and below, -0.75 fC at 23.5 ps.
*   So every pulse that moves charge through the aid pump sets the gate, and the pulses
*   that pass without setting it move none (against the main path's 0.3 fC a cycle at
*   +10 ps, G_t 7.9 nA/ps at code 16, tt).
* Bench aidzone (`signoff sim signoff/eclap.toml aidzone --corner C -j 1 --out
* build/signoff/aidzone_C`, commit 1668275; the real divider, aid PFD, dead-zone creator
* and aid pump, refd and the pump pulse from refbuf and wingen, this gate on wingen's pg;
* benches/aid_measure.py, gate_* figures): every pump pulse after a cycle with upd or
* dnd of 14.1 ps (tt) and 18.8 ps (ss) or more was held (pul 0) and no other
* (gate_false_n 0, gate_runt_holds_n 0). The pulses that passed without setting the gate,
* at the dead zone's edge: tt dnd 5.9 ps, ss upd 6.4 ps and dnd 4.3 ps; the aid
* pump's charge in their cycles 2e-5 fC (tt), 0.0039 fC (ss: its own leakage with aen
* high, as in every cycle without a pulse), against the main path's 0.32 fC at
* +10 ps (G_t 7.9 nA/ps at code 16, tt): the bench counts them as gate_missed_n 1 (tt)
* and 2 (ss), every pulse that reaches vdd/2 being counted. With aen low
* (cycles 21 and 22: upd 53.8 and dnd 50.8 ps at tt, 61.4 and 51.3 ps at ss) pg stayed
* high and the pump pulses ran. The pump pulse when it ran: 1021.4 ps (tt), 1174.0 ps
* (ss) wide. The run at ff was stopped before its end: no figures at ff.
* The first catcher (rvt 2-fin set devices, a 1-fin keeper, an rvt sense inverter) let
* a 14 ps upd through that moved 0.60 fC (docs/failures/aidgate-catch-narrow.md); in
* bench aidzone at tt (commit 15d06ac, run build/signoff/aidzone_tt_gate) it let three
* pulses through, the widest 17.35 ps with 0.55 fC.
* Not run: mismatch, doubled wire loads, a reference duty cycle other than 50 %.

.subckt aidgate upd dnd aen ref_buf refd pg vdd vss
* ---- clocks: rbb = NOT ref_buf, rbp = NOT rbb; refdb = NOT refd
Nc1 rbb ref_buf vss vss nmos_rvt l=20n nfin=1
Nc2 rbb ref_buf vdd vdd pmos_rvt l=20n nfin=1
Nc3 rbp rbb vss vss nmos_rvt l=20n nfin=1
Nc4 rbp rbb vdd vdd pmos_rvt l=20n nfin=1
Nc5 refdb refd vss vss nmos_rvt l=20n nfin=1
Nc6 refdb refd vdd vdd pmos_rvt l=20n nfin=1
* ---- clear window: wn = NAND(rbp, refdb), low from ref_buf's rise to refd's rise
Nw1 wn rbp w_s vss nmos_rvt l=20n nfin=2
Nw2 w_s refdb vss vss nmos_rvt l=20n nfin=2
Nw3 wn rbp vdd vdd pmos_rvt l=20n nfin=1
Nw4 wn refdb vdd vdd pmos_rvt l=20n nfin=1
* ---- width filters: fub = NOT upd, fuf = NOT fub (the fast copy), fud = fuf through six
*      inverters (the delayed copy); the down side alike (fdb, fdf, fdd)
Nfu1 fub upd vss vss nmos_rvt l=20n nfin=1
Nfu2 fub upd vdd vdd pmos_rvt l=20n nfin=1
Nfu3 fuf fub vss vss nmos_rvt l=20n nfin=2
Nfu4 fuf fub vdd vdd pmos_rvt l=20n nfin=2
Nfu5 fu1 fuf vss vss nmos_slvt l=20n nfin=1
Nfu6 fu1 fuf vdd vdd pmos_slvt l=20n nfin=1
Nfu7 fu2 fu1 vss vss nmos_slvt l=20n nfin=2
Nfu8 fu2 fu1 vdd vdd pmos_slvt l=20n nfin=2
Nfu9 fu3 fu2 vss vss nmos_slvt l=20n nfin=2
Nfu10 fu3 fu2 vdd vdd pmos_slvt l=20n nfin=2
Nfu11 fu4 fu3 vss vss nmos_slvt l=20n nfin=2
Nfu12 fu4 fu3 vdd vdd pmos_slvt l=20n nfin=2
Nfu13 fu5 fu4 vss vss nmos_slvt l=20n nfin=2
Nfu14 fu5 fu4 vdd vdd pmos_slvt l=20n nfin=2
Nfu15 fud fu5 vss vss nmos_slvt l=20n nfin=2
Nfu16 fud fu5 vdd vdd pmos_slvt l=20n nfin=2
Nfd1 fdb dnd vss vss nmos_rvt l=20n nfin=1
Nfd2 fdb dnd vdd vdd pmos_rvt l=20n nfin=1
Nfd3 fdf fdb vss vss nmos_rvt l=20n nfin=2
Nfd4 fdf fdb vdd vdd pmos_rvt l=20n nfin=2
Nfd5 fd1 fdf vss vss nmos_slvt l=20n nfin=1
Nfd6 fd1 fdf vdd vdd pmos_slvt l=20n nfin=1
Nfd7 fd2 fd1 vss vss nmos_slvt l=20n nfin=2
Nfd8 fd2 fd1 vdd vdd pmos_slvt l=20n nfin=2
Nfd9 fd3 fd2 vss vss nmos_slvt l=20n nfin=2
Nfd10 fd3 fd2 vdd vdd pmos_slvt l=20n nfin=2
Nfd11 fd4 fd3 vss vss nmos_slvt l=20n nfin=2
Nfd12 fd4 fd3 vdd vdd pmos_slvt l=20n nfin=2
Nfd13 fd5 fd4 vss vss nmos_slvt l=20n nfin=2
Nfd14 fd5 fd4 vdd vdd pmos_slvt l=20n nfin=2
Nfd15 fdd fd5 vss vss nmos_slvt l=20n nfin=2
Nfd16 fdd fd5 vdd vdd pmos_slvt l=20n nfin=2
* ---- catcher: cb low = caught (fuf AND fud, or fdf AND fdd, with aen high); cleared by
*      wn low or aen low
Ns1 cb fuf s_u vss nmos_lvt l=20n nfin=4
Ns1b s_u fud s_f vss nmos_lvt l=20n nfin=4
Ns2 cb fdf s_d vss nmos_lvt l=20n nfin=4
Ns2b s_d fdd s_f vss nmos_lvt l=20n nfin=4
Ns3 s_f aen vss vss nmos_rvt l=20n nfin=8
Nr1 cb wn vdd vdd pmos_rvt l=20n nfin=2
Nr2 cb aen vdd vdd pmos_rvt l=20n nfin=2
Nk1 c cb vss vss nmos_rvt l=20n nfin=1
Nk2 c cb vdd vdd pmos_lvt l=20n nfin=2
Nk3 cb c k_s vss nmos_rvt l=20n nfin=1
Nk4 k_s wn vss vss nmos_rvt l=20n nfin=1
Nk5 cb c k_p vdd pmos_rvt l=40n nfin=1
Nk6 k_p c vdd vdd pmos_rvt l=40n nfin=1
* ---- latch input: db = NAND(c, aen), low when caught with aen high
Nd1 db c d_s vss nmos_rvt l=20n nfin=1
Nd2 d_s aen vss vss nmos_rvt l=20n nfin=1
Nd3 db c vdd vdd pmos_rvt l=20n nfin=1
Nd4 db aen vdd vdd pmos_rvt l=20n nfin=1
* ---- latch: ln = NOT db while ref_buf is low; held by lq's clocked inverter while high
Nl1 ln db l1 vss nmos_rvt l=20n nfin=1
Nl2 l1 rbb vss vss nmos_rvt l=20n nfin=1
Nl3 ln db l2 vdd pmos_rvt l=20n nfin=1
Nl4 l2 rbp vdd vdd pmos_rvt l=20n nfin=1
Nl5 lq ln vss vss nmos_rvt l=20n nfin=1
Nl6 lq ln vdd vdd pmos_rvt l=20n nfin=1
Nl7 ln lq l3 vss nmos_rvt l=20n nfin=1
Nl8 l3 rbp vss vss nmos_rvt l=20n nfin=1
Nl9 ln lq l4 vdd pmos_rvt l=20n nfin=1
Nl10 l4 rbb vdd vdd pmos_rvt l=20n nfin=1
* ---- output: pg = NOT ln
Np1 pg ln vss vss nmos_rvt l=20n nfin=2
Np2 pg ln vdd vdd pmos_rvt l=20n nfin=2
* ---- estimated wire loads (pg, the port it drives, carries its own here)
C1 rbb vss {cwire}
C2 rbp vss {cwire}
C3 refdb vss {cwire}
C4 wn vss {cwire}
C5 w_s vss {cwire}
C6 cb vss {cwire}
C7 s_f vss {cwire}
C8 c vss {cwire}
C9 k_s vss {cwire}
C10 db vss {cwire}
C11 d_s vss {cwire}
C12 ln vss {cwire}
C13 l1 vss {cwire}
C14 l2 vss {cwire}
C15 lq vss {cwire}
C16 l3 vss {cwire}
C17 l4 vss {cwire}
C18 pg vss {cwire}
C19 k_p vss {cwire}
C20 s_u vss {cwire}
C21 s_d vss {cwire}
C22 fub vss {cwire}
C23 fuf vss {cwire}
C24 fu1 vss {cwire}
C25 fu2 vss {cwire}
C26 fu3 vss {cwire}
C27 fu4 vss {cwire}
C28 fu5 vss {cwire}
C29 fud vss {cwire}
C30 fdb vss {cwire}
C31 fdf vss {cwire}
C32 fd1 vss {cwire}
C33 fd2 vss {cwire}
C34 fd3 vss {cwire}
C35 fd4 vss {cwire}
C36 fd5 vss {cwire}
C37 fdd vss {cwire}
.ends aidgate
