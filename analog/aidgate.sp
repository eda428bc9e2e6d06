* aidgate: hand-over gate between Eclap's aid loop and its main pump
*
* Purpose. The main loop takes the ring edge nearest refd, the aid loop the divided
* edge; where they disagree on the direction (after a slip of one ring period, or from
* a start far from lock) the stronger wins, and the two can hold each other while the
* aid pump is on (docs/failures/loop-aid-pairing-fight.md). They disagree only where the
* aid error exceeds half a ring period (71 ps at 7 GHz, 100 ps at 5 GHz), where the
* dead-zone creator's pulses are about 50 ps wide and more. The gate lets the aid loop
* win there outright: while aen is high, every reference cycle in which the creator
* passes a pulse (upd or dnd) wider than the gate's width filter, w_g, holds the main
* pump's next pulse off, through wingen's pump gate input pg (wingen: ps = NAND3(k1,
* NOT k5, pg); pg low holds ps high, so no pump pulse starts). w_g is about 27 ps at tt,
* 35 ps at ss and 21 ps at ff (Figures): every pulse of 40 ps and more holds the main
* pump, and the narrower pulses of the aid errors just past the dead zone's edges do
* not. There the main and the aid loop push the same way, and the main loop, inside its
* capture, pulls the phase in within a few cycles, where the aid loop alone puts its
* charge into frequency only; and the aid pump moves less than 0.1 fC on pulses
* narrower than w_q (9.3 ps at ff to 17.2 ps at ss), so a gate that held the main pump
* from the narrowest pulses on left the phase at rest just outside the dead zone with
* neither loop acting (docs/failures/aidgate-holds-uncharged.md). The narrowest pulse
* that holds the main pump moves 1.65 to 2.35 fC through the aid pump at every corner
* (Figures). Inside the dead zone, which ends inside the APD's capture (analog/dzc.sp),
* no pulse passes and the main pump runs every cycle. With aen low the gate is cleared
* and pg is high, whatever upd and dnd do (they keep watching for loss of lock then).
*
* Ports: upd, dnd (from the dead-zone creator), aen (the aid pump's enable, high = on),
* ref_buf (the buffered reference, the logic's clock), refd (the window's centre edge,
* from wingen), pg (to wingen's pump gate: high lets the pump pulse through), vdd, vss.
*
* Topology.
* - Width filters (the technique of the dead-zone creator's exclusive part, analog/dzc.sp:
*   a pulse ANDed with a delayed copy of itself passes only its part that outlasts the
*   delay). upd enters one inverter (Nfu1/Nfu2), fub; a second one (Nfu3/Nfu4) gives the
*   fast copy fuf, and two more inverters (Nfu5/Nfu6, then Nfu8/Nfu9), each output
*   loaded by a 6-fin NMOS capacitor (Nfu7, Nfu10), the delayed copy fud. The AND is the catcher's set stack: Ns1 (gate fuf) over Ns1b (gate fud), so cb is
*   pulled low only while both are high, from fud's rise (the chain's delay after fuf's)
*   to fuf's fall (the pulse's end, two inverters later). A pulse shorter than the delay
*   leaves the two never high together; one a few ps longer gives the set too short an
*   overlap to take, and the keeper restores cb. So the catcher is set by pulses wider
*   than w_g, the chain's rising delay plus the set's own minimum overlap. The down side
*   alike: Nfd1-Nfd10 (fdb, fdf, fd1, fdd), Ns2 over Ns2b.
* - Catcher. The two set stacks share the foot Ns3 (gate aen, 8 fins), so cb is caught
*   only while aen is high; c = NOT cb (Nk1/Nk2, its PMOS lvt) and the keeper Nk3-Nk6 hold
*   it (two stacked weak PMOS, l=40n, hold it clear; an NMOS pair holds it caught, off
*   during the clear window so that the clear does not fight it). It is cleared (cb pulled
*   high by Nr1, 2 fins) in the clear window wn, and held clear (Nr2, 2 fins) while aen is
*   low.
* - Clear window. wn = NAND(rbp, NOT refd): low from ref_buf's rise (two inverters, rbb
*   and rbp, then the NAND) to refd's rise (an inverter, then the NAND). Every aid pulse
*   ends after refd: dnd ends at the aid PFD's up2 edge, the divider replica's delay
*   after refd (45 to 86 ps over the corners, analog/pfd.sp), and upd starts after it;
*   so no pulse lies wholly inside the window, and a pulse still high at its end (both
*   copies high) sets the catcher again.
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
*   edge. Those wider than w_g set the catcher, from w_g after their start to their end
*   plus two inverters.
* - ref_buf falls (+2 ns): the latch opens, pg = NOT (caught AND aen).
* - ref_buf rises (cycle k+1, +4 ns): the latch closes; the clear window runs to refd.
* - the pump pulse of cycle k+1 (+4.26 to +5.30 ns) is held when pg is low.
* So an aid pulse of cycle k holds the pump pulse of cycle k+1, the first pump pulse
* that starts after the aid pulse has ended and the latch has closed. The same cycle's
* pump pulse cannot be held cleanly: upd can end as late as div's edge, up to half a
* ring period (71 to 100 ps) past refd plus D_div, within some tens of ps of the pump
* pulse's start at ss. A dnd that starts before ref_buf's rise and lasts past the clear
* window by more than w_g (div leading refd by more than refd's delay after ref_buf plus
* the replica's and the creator's, about 160 ps at tt, and w_g more: the ring far off its
* edge) holds two pump pulses; one that starts inside the window is caught after it and
* holds the pump pulse of the cycle after.
* aen low clears the catcher at once and makes db high; pg follows at ref_buf's next
* fall, so a pump pulse already held when aen falls stays held, and no pump pulse is
* cut short by aen at any moment of the cycle. After power-up pg is high from the first
* low half of ref_buf on (the catcher is held clear while aen is low), before any pump
* pulse, which follows a rise of ref_buf. The reference's duty cycle must leave the
* pump pulse inside ref_buf's high half, as wingen's pulse chain already needs
* (analog/wingen.sp).
*
* Sizes.
* - w_g. It must lie at least 10 ps above the aid pump's w_q at each corner (the
*   narrowest pulse that moves 0.1 fC: 9.3 ps at ff to 17.2 ps at ss, Figures), so that
*   the narrowest pulse that holds the main pump has moved substantial charge through
*   the aid pump (0.5 fC or more), and below 38 ps, so that every pulse of 40 ps holds
*   it; aimed at 24 to 30 ps at tt, 30 to 36 at ss and 20 to 26 at ff. The aid pump's
*   w_q is set by its input chain (an rvt NAND and two inverters before its 12-fin
*   switch, analog/pump2.sp), a chain of gate delays, so w_g is one too: it is longer at
*   ss and shorter at ff, as w_q is, and the window leaves little room for a spread
*   from ff to ss (20 ps at ff against 36 at ss: 1.8 at most). The delayed copy comes
*   from two rvt 1-fin inverters, each driving a 6-fin NMOS capacitor (gate on the node,
*   drain strapped to vss through 1 ohm, Rfu1, Rfu2, as in analog/pstretch.sp's delay
*   line: a MOS capacitor with drain and source on one node gives ngspice a singular
*   matrix with this kit's models): w_g 26.9 ps (tt), 35.2 (ss), 20.8 (ff) in bench
*   pstretch, 1.70 from ff to ss. With 4-fin capacitors w_g was about 25 ps at tt, with
*   8-fin about 30, and with 3-fin about 24 (scratch runs of bench pstretch's deck at a
*   3.971 ps step, tt). Six unloaded slvt inverters (1, 2, 2, 2, 2, 2 fins), whose
*   delay spreads least over the corners (1.66 from ff to ss for a 1-fin inverter in a
*   chain, against 1.72 for lvt and 1.83 for rvt; scratch deck), gave the same w_g
*   (27.4 / 35.2 / 21.8 ps in bench pstretch, commit 039c111), but their fast nodes let
*   ngspice's step collapse ("timestep too small") at the loop's maximum step of 3.971
*   ps: bench wake at tt stopped at 309 ns, and bench pstretch's deck run at that step
*   stopped at 15.9 ns (16.5 ns with lvt inverters), where the former gate and the loaded
*   chain ran through (scratch runs, tt, the deck of run build/signoff/gate_tt).
* - Input. Nfu1/Nfu2 (and Nfd1/Nfd2) rvt, 1 fin each: the whole load of the gate on the
*   creator's output, the least that a static gate can be, where the former catcher put
*   a 4-fin lvt set device there (its charge over upd's rise a third of the former's,
*   Figures); a lighter load also lets the aid pump move its first charge on a narrower
*   pulse (w_q up to 1.05 ps lower than with the former gate, one or two steps of bench
*   pstretch's ladder; analog/pstretch.sp). Nfu3/Nfu4 2 fins:
*   fuf drives the set device (4 fins) and the chain's first inverter.
* - Set stacks. Ns1, Ns1b (Ns2, Ns2b) lvt, 4 fins, over the 8-fin foot: in series they
*   still overcome the keeper at once, and they are the set devices of the former
*   catcher, where a first catcher of rvt 2-fin set devices had been too weak
*   (docs/failures/aidgate-catch-narrow.md). At each pulse's start cb dips, to 0.58 V at
*   ss and 0.62 V at tt on the pulses that pass, whether a caught pulse came before or
*   not (the charge of the stacks' middle node s_u or s_d, which Ns1b's or Ns2b's
*   leakage can leave low between pulses, and the set device's coupling), and that sets
*   nothing (a scratch deck of the gate alone with the unloaded slvt chain, commit
*   039c111; not measured apart with this chain).
* - Sense inverter: PMOS lvt 2 fins against an rvt 1-fin NMOS, so that c rises, and the
*   hold takes over, once cb has fallen part of the way; the keeper is two stacked l=40n
*   1-fin PMOS, weak enough to lose to the set stack at once and strong enough to hold cb
*   high against its leakage. Nr1 and Nr2 at 2 fins overcome the caught state's 1-fin hold
*   within the window. The latch, the clock inverters and the window's gates 1 fin (the
*   NAND's NMOS 2 fins): they switch at most twice a cycle and drive a few fins each.
*   Np1/Np2 at 2 fins drive pg: wingen's NAND3 input (2 + 2 fins) and the wire. Loads on
*   the inputs: upd and dnd one 1 + 1 fin inverter each, ref_buf and refd one 1 + 1 fin
*   inverter each, aen 8 + 2 + 1 + 1 fins.
* - Leakage: 0.49 nA at tt and 21 nA at ss (125 C) for the whole gate at rest (aen high,
*   upd, dnd, ref_buf and refd low; under 1 pA at ff, -40 C), against 0.31 nA and 13 nA
*   before (Figures).
*
* Devices: 59 transistors (four of them MOS capacitors).
*
* Figures, from the schematic (transistors with estimated wire loads).
* Bench pstretch (`signoff sim signoff/eclap.toml pstretch --corner C -j 1 --out
* build/signoff/gate2_C`, commit 9f9e5b2; the creator, the aid pump (icp at 0.35 V), this
* gate (aen high, pg on 1 fF, its clear window before each pulse pair) and both pulse
* stretchers as at the top, the real ibias; the aid PFD's outputs from kit inverters, 69
* pulse pairs a side, offsets 0.5 ps apart from 19 to 50 ps, then 55 ps to 3 ns; widths
* at vdd/2 on upd and dnd; pg read at each pair's window end, when the latch holds what
* the pair set; benches/pstretch.sp says what each figure means), up / down:
*        w_g (ps)       its |q| (fC)  widest not held (ps, |q| fC)   w_q (ps)     w_g - w_q
*   tt   26.86 26.83    1.72 2.21     26.32 1.68   26.30 2.15        12.98 12.22  13.9 14.6
*   ss   35.22 35.20    1.65 2.35     34.68 1.62   34.66 2.30        17.24 16.46  18.0 18.7
*   ff   20.77 20.76    1.68 2.00     20.24 1.63   20.23 1.95         9.32  9.31  11.5 11.5
*   (S_wg_ps, S_wg_q_fc, S_wg_below_ps and S_wg_below_q_fc, S_wq_ps.) Every pulse from w_g
*   on held the main pump, none below it (S_free_above_n 0), and so every pulse of 40 ps
*   and more (S_wide_missed_n 0); no pair without a pulse held it (S_hold_nopulse_n 0); no
*   held pulse moved less than 0.5 fC (S_hold_noq_n 0; the least, S_hold_qmin_fc, is w_g's
*   own charge). Held pairs a side: 31 (tt), 19 (ss), 38 (ff) of 69. The stretchers'
*   figures of the same runs are analog/pstretch.sp's.
*   The same bench with the former gate (an lvt 4-fin set device on each input, no
*   filter; commit 46a23ed, ss, run build/signoff/gate_base_ss): held from 7.63 / 7.66 ps
*   on (4e-6 fC), 14 / 12 held pulses under 0.5 fC (S_hold_noq_n), the widest 19.75 /
*   18.24 ps (0.49 / 0.41 fC); w_q 18.26 / 16.72 ps.
* Input load (scratch deck of the gate with the unloaded slvt chain, commit 039c111; the
*   input inverter, which is the whole load, is the same here): the charge that one input
*   draws over upd's 10 to 90 % rise, over vdd, 0.066 (tt), 0.058 (ss), 0.078 fF (ff),
*   against 0.195, 0.168 and 0.236 fF with the former gate (the stretcher's input: 0.14
*   to 0.19 fF, bench pstretch's cin_ff).
* Leakage (an operating point of this gate alone on the corner's model file, aen high,
*   every other input low; the gate of commit f7fe324 the same way): above.
* The first catcher (rvt 2-fin set devices, a 1-fin keeper, an rvt sense inverter) let
* a 14 ps upd through that moved 0.60 fC (docs/failures/aidgate-catch-narrow.md); the
* catcher after it, with no width filter (lvt 4-fin set devices on upd and dnd), set on
* pulses from 7 ps (tt) and 8 ps (ss) on in a scratch deck and from 7.63 ps in bench
* pstretch at ss (above), which moved nothing through the aid pump
* (docs/failures/aidgate-holds-uncharged.md).
* Not run: mismatch (the chain's delay and the set's threshold, so w_g, move with it),
* doubled wire loads (the unloaded slvt chain's w_g rose to about 35 ps at tt, 47 at ss
* and 27 at ff in a scratch deck of the gate alone, so that at ss a 40 ps pulse would
* pass; the aid pump's w_q rises as far there, analog/pstretch.sp; this chain's MOS
* capacitors carry most of each node's load, so its rise should be smaller, but that was
* not run), a reference duty cycle other than 50 %, temperatures other than the corners'
* own, bench aidzone with this chain (with the unloaded slvt chain, commit d66f812, run
* build/signoff/gate_aidzone_tt: gate_false_n 0, gate_runt_holds_n 0, the narrowest held
* pulse 27.87 ps, four pulses of 13.7 to 22.5 ps passed without holding, two of them
* moving 1.41 and 1.64 fC beside the main pump).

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
Nfu5 fu1 fuf vss vss nmos_rvt l=20n nfin=1
Nfu6 fu1 fuf vdd vdd pmos_rvt l=20n nfin=1
Nfu7 fuc1 fu1 vss vss nmos_rvt l=20n nfin=6
Nfu8 fud fu1 vss vss nmos_rvt l=20n nfin=1
Nfu9 fud fu1 vdd vdd pmos_rvt l=20n nfin=1
Nfu10 fuc2 fud vss vss nmos_rvt l=20n nfin=6
Rfu1 fuc1 vss {1*rscale}
Rfu2 fuc2 vss {1*rscale}
Nfd1 fdb dnd vss vss nmos_rvt l=20n nfin=1
Nfd2 fdb dnd vdd vdd pmos_rvt l=20n nfin=1
Nfd3 fdf fdb vss vss nmos_rvt l=20n nfin=2
Nfd4 fdf fdb vdd vdd pmos_rvt l=20n nfin=2
Nfd5 fd1 fdf vss vss nmos_rvt l=20n nfin=1
Nfd6 fd1 fdf vdd vdd pmos_rvt l=20n nfin=1
Nfd7 fdc1 fd1 vss vss nmos_rvt l=20n nfin=6
Nfd8 fdd fd1 vss vss nmos_rvt l=20n nfin=1
Nfd9 fdd fd1 vdd vdd pmos_rvt l=20n nfin=1
Nfd10 fdc2 fdd vss vss nmos_rvt l=20n nfin=6
Rfd1 fdc1 vss {1*rscale}
Rfd2 fdc2 vss {1*rscale}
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
C29 fud vss {cwire}
C30 fdb vss {cwire}
C31 fdf vss {cwire}
C37 fdd vss {cwire}
C24 fu1 vss {cwire}
C25 fuc1 vss {cwire}
C26 fuc2 vss {cwire}
C32 fd1 vss {cwire}
C33 fdc1 vss {cwire}
C34 fdc2 vss {cwire}
.ends aidgate
