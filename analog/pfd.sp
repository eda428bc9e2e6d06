* pfd: phase-frequency detector of Eclap's frequency-locked aid loop
*
* Technique: the aid loop of "A Dividerless PLL With Low Power and Low Reference
* Spur by Aperture-Phase Detector and Phase-to-Analog Converter", section II-A: a
* divider, a PFD and a pump, with a dead-zone creator between PFD and pump. This is
* the PFD: a precharged (dynamic) phase-frequency detector, one set stage a side,
* cleared together by a delayed reset once both sides are set.
*
* Ports (in this order): ref_buf (at the top joined to wingen's refd, the reference
* edge at the centre of the APD window), div (divider output), en (low holds the
* PFD in reset; at the top joined to den, the divider's enable), up2, dn2
* (outputs to the dead-zone creator), vdd, vss. Senses: up2 when div lags (the ring
* must speed up), dn2 when div leads. Only rising edges count.
* Port change: en is new (the first design had ref_buf div up2 dn2 vdd vss). With
* no reset nothing decided which reference edge the PFD paired with which divider
* edge at enable: refd pulsed once at power-up and left up2 set, and the next div edge
* then paired refd(k) with div(k+1) (bench loop at ff, N = 28, and a 36 ns rerun of
* its deck with the aid path's nodes saved: docs/failures/loop-divider-first-count.md).
* Release (Ne1-Ne20). en does not release the PFD at once: it passes a small
* edge-triggered latch pair clocked by the reference input's falling edge. ra = en
* AND (ref_buf has been high since en rose), an AOI21 set latch (Ne5-Ne10) with its
* inverter (Ne11/Ne12); pen = ra AND (ref_buf has been low since ra rose), a second
* one (Ne13-Ne20); ref_buf enters through two minimum inverters (Ne1-Ne4: rfi = not
* ref_buf, rfd = ref_buf), so that the reference input carries 2 fins more. pen, not
* en, is the reset NAND's second input (below): while pen is low rst is high and both
* sides stay clear. pen therefore rises on the first falling edge of the reference
* after en (refd is a square wave, high for half the reference period: wingen's
* refd follows ref_buf, and refbuf's input is the 50 % reference), whether en rose
* while refd was low or high, and falls with en through the two latches at once (no
* clock: four gate delays). A set latch, not a master-slave flop: an en edge that
* meets the reference's edge can only delay the release by one cycle, never leave a
* mid-level.
* Pairing. At the top en is den, which the logic raises with ren on a ref_buf rising
* edge (through a flop, 10 to 30 ps after it), so den rises about 40 ps before that
* cycle's refd edge, refd(k). The divider starts at den from the state it has at a
* div edge (analog/div.sp, "Standby") and its first edge comes one reference period
* of ring edges later, near refd(k+1). The release at refd(k)'s fall, half a
* reference period after den, lets refd(k) pass unpaired and leaves both sides clear
* for the next edges: the first pairing after den is refd(k+1) with the divider's
* first edge, where k is the reference cycle on whose edge den rose, whichever of
* the two comes first, for any start phase that puts the divider's first edge after
* the release and before refd(k+2) (about +-1.5 ns about refd(k+1) at 7 GHz: the
* release comes 2 ns before refd(k+1)). Before, en released the PFD at den, which
* takes refd(k); when the divider's first edge came before refd(k+1), every later
* pairing was a cycle off, up2 high for most of every cycle
* (docs/failures/pfd-release-at-den.md). With en low, up2 and dn2 stay low. The PFD
* keeps running in lock while the aid pump is off (aen low), so that upd and dnd
* still show the logic a loss of lock. In the benches aidzone and loop the enable is
* driven as the bench says.
*
* Reference replica (Nr1-Nr17, Nrc1, Nrc2, Crc). The divider's output follows the ring
* edge that causes it by a fixed delay D_div (its clock gate, one TSPC output stage,
* a NOR, a NAND with its output latch and an inverter). The reference passes the same
* six kinds of stage before it sets up2: a NAND with one input tied high (the
* divider's clock gate), an inverter (its clock driver), an inverter with a two-NMOS
* pull-down (the TSPC output stage), an inverter with a two-PMOS pull-up (the NOR), a
* NAND with one input tied high (Nr12, Nr13, Nr16, Nr17: the divider's output NAND,
* whose latch input g is high while it runs; the tied PMOS Nr17 off, as the divider's
* Nob6 is) and an inverter, all minimum, so that the replica follows the divider's
* gates over the corners, where a chain of plain inverters would not.
* Balance point. The aid PFD balances (up2 as wide as dn2) where the causing ring edge
* lies D_rep - D_div from refd. The dead-zone creator's sides are alike
* (analog/dzc.sp), so its zone is centred on that balance, and the balance must lie on
* the main loop's lock point L (the ring's offset at which the main path's settled
* charge is zero on the loop's own ring: -5.10 / -5.28 ps at tt, -6.82 / -7.60 at ss,
* -2.25 / -2.56 at ff, N = 28 / 20, a chain of the main path on the running ring,
* schematic; the APD's up - dn zero on the running ring in this circuit's own runs
* below agrees within 0.7 ps). L follows the gates too (it is the APD's
* asymmetry), about -6.6 % of D_div at every corner. The last stage's load sets both
* the balance and how it moves over the corners:
* - the MOS pair Nrc1/Nrc2 (l=40n nfin=6 each): its share of the replica's delay moves
*   less than the divider's gates (x1.26 at ss and x0.86 at ff of its typical value, a
*   pair of nfin=10 giving 30.0 ps at tt);
* - Crc, 0.40 fF written {C*cscale}: a capacitor that follows the C corner as the
*   divider's wire loads do, whose share moves more (x1.64 and x0.60; 1.2 fF gave 28.9
*   ps at tt).
* With the pair alone (nfin=10, the former load) the balance lay 3.1 ps late of L at
* tt, 1.4 ps early at ss and 4.1 ps late at ff on the real ring
* (docs/failures/dzc-dead-zone-lopsided.md); the mix puts it within 1 ps of L at each
* corner (Figures), so the zone moves with L over the corners and the creator needs no
* corner trend of its own.
* The MOS capacitors' drains reach their rails through 1-ohm straps (Rrc1, Rrc2): a
* MOS capacitor with drain and source on one node gives ngspice a singular matrix
* with this kit's models. They are a simulator aid, not part of the circuit that
* would be drawn (drain and source on the rail directly); they carry no DC current
* and add 1 ohm in series with a few fF.
*
* Set stages (Nu1-Nu8 up, Nd1-Nd8 down, alike). x is precharged high through two
* series PMOS (gates: the input and rst) while the input is low and rst is low; the
* rising input then discharges y through Nu4/Nu5 (y low = set), and the output
* inverter raises up2. rst pulls x low, which turns Nu3 on and clears y; with the
* rst PMOS in series with the precharge PMOS, rst never fights the precharge, so a
* side clears whether its input is still high or already low (the divider's output
* is a pulse one ring period wide, the reference a half-period square). After rst,
* x stays low until the input has fallen, so a side sets again only on a new rising
* edge. Nu9, a weak keeper (l=40n nfin=1, gate up2), holds y high while the side is
* clear, so that no node of the idle detector floats (a node between an off PMOS and
* an off NMOS has no defined operating point); Nu4/Nu5 (nfin=2) overcome it when the
* edge comes, and it lets go as up2 rises. y is dynamic only while set (Nu3 and Nu9
* off, the input low), at most one reference period. The rest minimum.
*
* Reset (Nq1-Nq10). rn = NOR(yu, yd) is high when both sides are set; an inverter
* and rst = NAND(rnb, pen) delay it to rst, which is also held high while pen is low
* (Nq9, Nq10: the NAND's second input; the NAND's NMOS 2 fins each, so that its
* series pair pulls down as the former 1-fin inverter did). rst high pulls x low
* through Nu2 and Nd2, y then rises through Nu3 and Nd3, and with the rst PMOS in
* series with each precharge PMOS nothing fights: the sides stay clear for as long
* as pen is low, and x stays low until its input has fallen after pen rises. The
* loop delay through the NOR, the inverter, the NAND, x and y sets the reset width
* t_rst (the width of up2 and dn2 when the edges coincide): about 45 ps at typical,
* so that both sides settle fully before they are cleared (no dead zone of the PFD
* itself); the dead-zone creator that follows passes only the part of the leading
* pulse that outlasts the lagging one by more than its dead zone.
*
* Devices: 67 transistors (replica 17 and its two MOS capacitors, release 20, set stages
* 9 each, reset 10) and the capacitor Crc.
*
* Figures, from the schematic (transistors with estimated wire loads).
* This circuit in the top's context (`python3 studies/aid_zone.py C ring --n N --offsets
* ...`, runs build/aid_zone/C_ring_FN, the working tree after commit d06b474 with this
* circuit and analog/dzc.sp's: the ring cell at N x 250 MHz from its settled state, the
* real divider, refbuf with the reference through 200 ohm and 10 fF, wingen, this PFD on
* refd with en = den, the creator, the aid pump, the hand-over gate and the stretchers;
* ren and den rising together 31 ps after a ref_buf edge; balance from the four cycles
* nearest 0, t_rst the shorter of up2 and dn2 there, D_div the divider's delay in the run):
*        N   balance (ps)  L (ps)   t_rst (ps)  D_div (ps)
*   tt  28   -4.70         -5.10    46.8        73.21
*   tt  20   -4.86         -5.28    46.8        73.37
*   ss  28   -6.43         -6.82    66.5       102.60
*   ss  20   -5.73         -7.60    -          101.92
*   ff  28   -2.89         -2.25    -           53.89
*   ff  20   -3.20         -2.56    34.1        54.19
*   (-: not read from that run. L: analog/dzc.sp, "The zone about the lock point".) In each run the PFD's first
*   pairing was refd(k+1) with the divider's first edge (the 28th or 20th ring edge after
*   den, at the offset asked), refd(k) passed unpaired, and up2 and dn2 stayed below
*   0.8 mV from 0.3 ns to that pairing.
* Release and first pairing, in detail (the release latches, the set stages and the
* reset are as they were then; the replica's last load has changed since): scratch decks
* outside signoff (ngspice 45, one run a case, the working tree after commit b9c7fc5; the
* deck described in analog/div.sp's figures: the ring, the divider, refbuf with the
* 250 MHz reference through 200 ohm and 10 fF, wingen, this PFD on refd and the
* dead-zone creator; ren and den rising together 20.6 ps after a ref_buf edge; the
* reference shifted by +100 or -100 ps after den).
* - release: refd(k) rose 48.6 ps after den and was not paired; pen rose 28.9 ps after
*   refd(k)'s fall at tt (40.7 ps at ss, 21.1 ps at ff); up2 and dn2 below 0.1 mV from
*   1 ns to the release.
* - first pairing, tt: N = 28 (6.966 GHz), offset -103.4 ps: dn2 144.3 ps, up2
*   47.9 ps (the reset width); offset +96.6 ps: up2 145.5 ps, dn2 45.6 ps. N = 20
*   (4.988 GHz), offset -91.1 ps: dn2 137.2, up2 47.9 ps; +108.9 ps: up2 157.5, dn2
*   45.6 ps. ss (N = 28, 6.874 GHz): -82.7 ps: dn2 137.0, up2 67.5 ps; +117.3 ps: up2
*   190.3, dn2 64.6 ps. ff (N = 28, 6.978 GHz): -92.1 ps: dn2 127.1, up2 34.9 ps;
*   +107.9 ps: up2 140.5, dn2 33.3 ps. At each, the three cycles after it paired
*   refd(j) with the divider edge of the same cycle: no cycle-off pairing.
* - start phase, tt, N = 28, the reference shifted by -1.2 and +1.2 ns after den: at
*   -1.2 ns refd(k+1) came 0.8 ns after the release and the divider's first edge
*   (causing ring edge) 1196.5 ps after refd(k+1): up2 1245.5 ps, dn2 45.6 ps; at
*   +1.2 ns the divider's first edge came 2.0 ns after the release and 1203.4 ps
*   before refd(k+1): dn2 1243.1 ps, up2 48.3 ps; in both the next three cycles kept
*   the pairing (no cycle-off pairing whichever edge came first).
* The former load (the MOS pair alone, nfin=10), the same ring deck on the working tree
* after commit d06b474: balance -2.0 (tt, from the probe's three cycles at -22 to -46
* ps), -8.23 (ss, the four cycles nearest zero), +1.9 ps (ff, two cycles at -4 and -12
* ps).
* Not run: mismatch, doubled wire loads.

.subckt pfd ref_buf div en up2 dn2 vdd vss
* ---- reference replica of the divider's ring-to-div path
Nr1 r1 ref_buf r1m vss nmos_rvt l=20n nfin=2
Nr2 r1m vdd vss vss nmos_rvt l=20n nfin=2
Nr3 r1 ref_buf vdd vdd pmos_rvt l=20n nfin=2
Nr4 r2 r1 vss vss nmos_rvt l=20n nfin=1
Nr5 r2 r1 vdd vdd pmos_rvt l=20n nfin=1
Nr6 r3 r2 r3m vss nmos_rvt l=20n nfin=1
Nr7 r3m vdd vss vss nmos_rvt l=20n nfin=1
Nr8 r3 r2 vdd vdd pmos_rvt l=20n nfin=1
Nr9 r4 r3 vss vss nmos_rvt l=20n nfin=1
Nr10 r4 r3 r4m vdd pmos_rvt l=20n nfin=1
Nr11 r4m vss vdd vdd pmos_rvt l=20n nfin=1
Nr12 r5 r4 r5m vss nmos_rvt l=20n nfin=1
Nr16 r5m vdd vss vss nmos_rvt l=20n nfin=1
Nr13 r5 r4 vdd vdd pmos_rvt l=20n nfin=1
Nr17 r5 vdd vdd vdd pmos_rvt l=20n nfin=1
Nr14 rd r5 vss vss nmos_rvt l=20n nfin=1
Nr15 rd r5 vdd vdd pmos_rvt l=20n nfin=1
Nrc1 rcn rd vss vss nmos_rvt l=40n nfin=6
Rrc1 rcn vss {1*rscale}
Nrc2 rcp rd vdd vdd pmos_rvt l=40n nfin=6
Rrc2 rcp vdd {1*rscale}
Crc rd vss {0.40f*cscale}
* ---- release: pen = en, passed on at the first falling edge of ref_buf (refd at the
*      top) after en rose, cleared with en: ra = en AND (ref high since en), an AOI21
*      latch; pen = ra AND (ref low since ra), a second one
Ne1 rfi ref_buf vss vss nmos_rvt l=20n nfin=1
Ne2 rfi ref_buf vdd vdd pmos_rvt l=20n nfin=1
Ne3 rfd rfi vss vss nmos_rvt l=20n nfin=1
Ne4 rfd rfi vdd vdd pmos_rvt l=20n nfin=1
Ne5 rab en ram vss nmos_rvt l=20n nfin=1
Ne6 ram rfd vss vss nmos_rvt l=20n nfin=1
Ne7 ram ra vss vss nmos_rvt l=20n nfin=1
Ne8 rab en vdd vdd pmos_rvt l=20n nfin=1
Ne9 rab rfd rap vdd pmos_rvt l=20n nfin=1
Ne10 rap ra vdd vdd pmos_rvt l=20n nfin=1
Ne11 ra rab vss vss nmos_rvt l=20n nfin=1
Ne12 ra rab vdd vdd pmos_rvt l=20n nfin=1
Ne13 peb ra pem vss nmos_rvt l=20n nfin=1
Ne14 pem rfi vss vss nmos_rvt l=20n nfin=1
Ne15 pem pen vss vss nmos_rvt l=20n nfin=1
Ne16 peb ra vdd vdd pmos_rvt l=20n nfin=1
Ne17 peb rfi pep vdd pmos_rvt l=20n nfin=1
Ne18 pep pen vdd vdd pmos_rvt l=20n nfin=1
Ne19 pen peb vss vss nmos_rvt l=20n nfin=1
Ne20 pen peb vdd vdd pmos_rvt l=20n nfin=1
* ---- up side, set by the reference replica's edge rd
Nu1 pu rd vdd vdd pmos_rvt l=20n nfin=1
Nu8 xu rst pu vdd pmos_rvt l=20n nfin=1
Nu2 xu rst vss vss nmos_rvt l=20n nfin=1
Nu3 yu xu vdd vdd pmos_rvt l=20n nfin=1
Nu4 yu rd mu vss nmos_rvt l=20n nfin=2
Nu5 mu xu vss vss nmos_rvt l=20n nfin=2
Nu6 up2 yu vss vss nmos_rvt l=20n nfin=1
Nu7 up2 yu vdd vdd pmos_rvt l=20n nfin=2
Nu9 yu up2 vdd vdd pmos_rvt l=40n nfin=1
* ---- down side, set by the divider's edge
Nd1 pd div vdd vdd pmos_rvt l=20n nfin=1
Nd8 xd rst pd vdd pmos_rvt l=20n nfin=1
Nd2 xd rst vss vss nmos_rvt l=20n nfin=1
Nd3 yd xd vdd vdd pmos_rvt l=20n nfin=1
Nd4 yd div md vss nmos_rvt l=20n nfin=2
Nd5 md xd vss vss nmos_rvt l=20n nfin=2
Nd6 dn2 yd vss vss nmos_rvt l=20n nfin=1
Nd7 dn2 yd vdd vdd pmos_rvt l=20n nfin=2
Nd9 yd dn2 vdd vdd pmos_rvt l=40n nfin=1
* ---- reset: rn = NOR(yu, yd), delayed by an inverter and rst = NAND(rnb, pen): rst is
*      also held high while pen is low
Nq1 rn yu vss vss nmos_rvt l=20n nfin=1
Nq2 rn yd vss vss nmos_rvt l=20n nfin=1
Nq3 rn yd rq vdd pmos_rvt l=20n nfin=2
Nq4 rq yu vdd vdd pmos_rvt l=20n nfin=2
Nq5 rnb rn vss vss nmos_rvt l=20n nfin=1
Nq6 rnb rn vdd vdd pmos_rvt l=20n nfin=1
Nq7 rst rnb qa vss nmos_rvt l=20n nfin=2
Nq9 qa pen vss vss nmos_rvt l=20n nfin=2
Nq8 rst rnb vdd vdd pmos_rvt l=20n nfin=1
Nq10 rst pen vdd vdd pmos_rvt l=20n nfin=1
* ---- estimated wire loads
C1 r1 vss {cwire}
C2 r1m vss {cwire}
C3 r2 vss {cwire}
C4 r3 vss {cwire}
C5 r3m vss {cwire}
C6 r4 vss {cwire}
C7 r4m vss {cwire}
C8 r5 vss {cwire}
C9 rd vss {cwire}
C10 rcn vss {cwire}
C11 rcp vss {cwire}
C12 pu vss {cwire}
C13 xu vss {cwire}
C14 yu vss {cwire}
C15 mu vss {cwire}
C16 pd vss {cwire}
C17 xd vss {cwire}
C18 yd vss {cwire}
C19 md vss {cwire}
C20 rn vss {cwire}
C21 rq vss {cwire}
C22 rnb vss {cwire}
C23 rst vss {cwire}
C24 up2 vss {cwire}
C25 dn2 vss {cwire}
C26 qa vss {cwire}
C27 r5m vss {cwire}
C28 rfi vss {cwire}
C29 rfd vss {cwire}
C30 rab vss {cwire}
C31 ram vss {cwire}
C32 rap vss {cwire}
C33 ra vss {cwire}
C34 peb vss {cwire}
C35 pem vss {cwire}
C36 pep vss {cwire}
C37 pen vss {cwire}
.ends pfd
