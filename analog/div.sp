* div: programmable TSPC divider of Eclap's frequency-locked aid loop, N = 20..28
*
* Technique: the divider of the aid loop of "A Dividerless PLL With Low Power and
* Low Reference Spur by Aperture-Phase Detector and Phase-to-Analog Converter",
* section II-A. Topology: a chain of four 2/3 cells (the modulus-extension chain of
* truly modular programmable dividers), each cell a 2/3 prescaler of two true
* single-phase-clock (TSPC) flip-flops. The ring clocks only cell 0; each cell clocks
* the next with its own output, at half the rate or less.
*
* Ports: ring (the oscillator, the only input at the ring rate), den (high = run),
* m0..m4 (the ratio, binary, m0 the LSB), div (one rising edge every N ring
* periods), vdd, vss.
*
* Ratio. A chain of n 2/3 cells divides by 2^n + sum(p_i 2^i); with n = 4 and
* p_i = m_i, N = 16 + 8 m3 + 4 m2 + 2 m1 + m0, which equals m for every m from 16 to
* 31 (m4 = 1), so over the channels N = 20..28 the ratio is m. m4 is therefore not
* connected: it is 1 for every channel. Four cells cover 16..31, which holds every
* channel, so the ratio logic needs no fifth bit (a fifth cell would move the
* range to 32..63). The port stays because the ports are the interface of
* "Eclap: blocks and ports": the logic (rtl/) drives the whole code
* m[4:0], and analog/eclap.sp joins m4 to this port. The divider ignores m4: by
* the formula above a code with m4 = 0 divides by m + 16 (not simulated), so the
* logic must write only 20..28.
*
* Cell i (clock c: the ring gated by den for cell 0, qa of cell i-1 otherwise).
* Flip-flops A and B are positive-edge TSPC (9 transistors: a clocked first stage,
* a precharged second stage y, a clocked output stage; output inverted). With
* QA = not qab, QB = not qbb and sw = m_i AND mod_in:
*   next QA = NOT(QA OR (QB AND sw)), next QB = QA.
* Without sw the cell toggles between (QA, QB) = (1,0) and (0,1): divide by 2. With
* sw at the edge that leaves (0,1), the cell passes through (0,0): one extra input
* period, divide by 3. The logic sits in A's first stage: x = NOT(qab AND (qbb OR
* pb OR mob)), with pb = not m_i from a small inverter and mob the active-low
* modulus input from cell i+1. Nqa (inverter) gives qa: B's input, and the next
* cell's clock, buffered. Modulus out: mo_i = QB AND mod_in = NOR(qbb, mob_in),
* inverted to mob_i for cell i-1; it is high for exactly one input period of cell i
* (state (0,1)), once per output cycle of the whole chain. The last cell's modulus
* input is always active: its first stage has no mob term, and qbb3 itself is its
* modulus output.
* Timing: a modulus input changes only just after a rising edge of the cell's own
* qa, that is just after an edge into state (1,0), where x is low; a TSPC first
* stage cannot rise while its clock is high, so the change cannot be sampled there,
* and the deciding edge (out of (0,1)) comes one or two input periods later. No
* edge of the chain has to be met within a gate delay.
* Output: div = mo0 through a NAND with g and an inverter: high for one ring period,
* rising on the ring edge that moves cell 0 into (0,1) when mod_in of cell 0 is
* active, through the clock gate, one TSPC output stage (qbb0 falls), the NOR, the
* NAND and the inverter: a fixed delay D_div from that ring edge. The aid PFD
* (analog/pfd.sp) carries a replica of this path on its reference side (the same
* NAND, its other input tied high).
*
* Standby (den low). The standby state is the state of every cell at div's rising
* edge: all four cells in (QA, QB) = (0, 1). The chain's own sequence gives it: div
* rises when cell 0 enters (0,1) with mod_in0 active; mod_in0 = mo1 is active only
* while cell 1 is in (0,1) with mod_in1 active, and so on up to cell 3, whose modulus
* input is always active: at div's rise cells 3, 2, 1 and 0 are each in (0,1). From
* this state the chain counts one whole output cycle before div rises again, so the
* first rising edge of div after den comes on the N-th rising edge of c0 after den,
* and every later cycle is N edges (a model of the cell equations gives 20, 24 and
* 28 for N = 20, 24 and 28 from this state; from the former standby (0,0) it gave
* 16 at every N, as the transistors did). The holders: Nra* (PMOS, gate den) hold
* every qab high (QA = 0) and Nrb* (NMOS, gate denb from the inverter Nsb1/Nsb2)
* every qbb low (QB = 1). Every clock is then low (c0 by the clock gate: dl low, cgb
* high; each later clock qa_i = QA_i = 0), so each first stage is a static gate, each
* second stage is precharged high and the output stages' open outputs are the held
* nodes, and no holder fights a pull-up or pull-down (the output stage's y-gated PMOS
* is off with y high, its clocked NMOS off with the clock low): no current flows,
* nothing switches, no gate node floats (the inner nodes of off stacks are reached
* only through off devices, as while running: "Operating point" below), and the ring
* sees only the gates of Ncg1, Ncg3, Ndl2 and Ndl5.
* In that state mo0 is high, so div must be kept low: g, a set latch (the AOI21
* Ngl1-Ngl6, gb = NOT(den AND (qbb0 OR g)), and the inverter Ngl7/Ngl8), is low while
* den is low and rises only after qbb0 has risen once after den, that is after the
* first c0 edge has moved cell 0 out of (0,1). mo0 falls one gate (the NOR) after
* qbb0 rises, g rises two gates after it, so the NAND opens on mo0 low and the
* first c0 edge makes no div pulse. A plain NAND with den would raise div with den
* for the time from den to the first c0 edge's mo0 fall (a runt that the logic's
* div counter would count).
* Start: the clock gate passes den only while the ring is low. At the top ren and den
* rise together (one flop of the logic, 10 to 30 ps after a ref_buf edge) while the
* stopped ring is high (analog/ring.sp: ren low holds ring = 1). A plain NAND of ring
* and den would raise c0 with den and drop it at the ring's first fall (three ring
* stages after ren), a short first clock that made den's own edge the first count:
* div then came on the ring's (N-1)-th rising edge after den, one ring period early
* of the reference (failure note div-first-clock-at-den). So den passes a set latch
* (Ndl1-Ndl8: dl = NOT(denb OR (ring AND dlb)), dlb = not dl), which lets dl rise only
* while the ring is low and drops it with den at once; c0 = ring AND dl. The first c0
* edge is then the ring's first rising edge after den (with a low ring in between),
* whether den rose while the ring was high (the top) or low (the benches), and div's
* first rising edge comes on the ring's N-th rising edge after den.
* First pairing: the aid PFD is released at the first falling edge of refd after den
* (analog/pfd.sp), so the first pairing after den is refd(k+1) with the divider's
* first edge, where k is the reference cycle on whose edge den rose.
*
* Sizes. Ring input: Ncg1/Ncg3 nfin=2 and the latch's Ndl2/Ndl5 nfin=1, about 0.4 fF
* of gate on the ring; Ncg1 (ring) sits above Ncg2 (dl) so that in standby the ring
* moves no charge through the stack. The clock latch Ndl1-Ndl8 minimum (nfin=1): dl is
* static while the divider runs, and it has half a ring period to rise. c0 driver Ncg5/Ncg6 nfin=3: it drives the eight clocked gates of cell 0.
* Cell 0 runs at the ring rate: nfin=2, except the output-stage pull-downs (nfin=1
* under a nfin=2 pull-up), which keep small the dip of an output held high while its
* y node discharges just after the clock edge. In every output stage the clocked
* NMOS sits next to the output and the y-gated NMOS next to vss, and in every first
* stage the clocked PMOS sits next to x: with the other orders a held node shares
* charge with a discharged inner node (docs/failures/div-tspc-charge-sharing.md).
* Cells 1-3 run at half the ring rate or less: minimum devices (nfin=1). Output
* NAND: NMOS nfin=2 each (mo0's next to divb, as the late input), PMOS nfin=2 (mo0)
* and 1 (g, static while running), the former 2/2 inverter's devices; last inverter
* nfin 4/5 for the logic's 5 fF and the aid PFD. Holders Nra*, Nrb* nfin=1 (they only
* hold a node that nothing drives in standby); Nsb1/Nsb2, Ngl1-Ngl8 nfin=1: den and
* g are static while running, and the latch is only to be later than the NOR (it adds
* 2 fins to qbb0).
*
* Operating point: inner nodes of the stacks are reached only through off devices,
* and with this kit's models ngspice then fails to find an operating point at 20 C
* and below; a deck that holds the divider needs .options rshunt=1e10 or a start
* from zero (uic) (docs/failures/div-cold-operating-point.md).
*
* Devices: 164 transistors (clock latch 8, clock gate 6, cell 0: 34, cells 1 and 2: 36 each,
* cell 3: 28, standby inverter 2, output latch 8, output NAND and inverter 6).
*
* Figures, from the schematic (transistors with estimated wire loads):
* - bench aid at tt (`signoff sim signoff/eclap.toml aid --corner tt -j 1 --out
*   build/signoff/aid_tt`, working tree after commit b9c7fc5 with this circuit):
*   every ratio counted exactly over two periods (N = 20, 21, 24, 27, 28 with
*   the ring at 7 GHz, 20 and 28 at 5 GHz, 21 and 28 at 10 GHz; these codes set m0..m3
*   each both ways). D_div (ring edge to div edge at vdd/2, 7 GHz, div into the aid
*   PFD and 5 fF): 70.8 ps (64.1 ps with the former output inverter). Supply current
*   running (7 GHz, N = 28): 25.1 uA. Standby, ring running, den low: 27.9 nA
*   (leakage of the added holders and latches; 14.8 nA before), and c0 moves by less
*   than 0.8 mV. The run took 29 minutes of one core.
* - bench aid at ss and ff: not rerun on this circuit. The former circuit (standby
*   (0,0), a plain clock NAND, an output inverter; commit b9c7fc5's header) counted
*   every ratio there, with D_div 90.3 ps ss, 47.0 ps ff, 22.7 and 28.3 uA running,
*   55.6 and 10.5 nA in standby.
* - the start (scratch decks outside signoff, ngspice 45, one run a case, working
*   tree after commit b9c7fc5 with this circuit and analog/pfd.sp's release): the ring
*   of analog/ring.sp with the output buffer (20 fF) and the APD on its node, this
*   divider into the aid PFD and 5 fF, refbuf (the reference, 50 ps edges, through
*   200 ohm and a 10 fF pad), wingen, the aid PFD on refd and the dead-zone creator;
*   vctl held; ren and den rising together through 1 kohm (20 ps edges) 20.6 ps after
*   a ref_buf rising edge, the stopped ring high. At tt: N = 28 (band 3, 0.289 V,
*   6.966 GHz) and N = 20 (band 8, 0.426 V, 4.988 GHz): the first div edge on the
*   ring's 28th and 20th rising edge after den, the later periods 28.000 and 20.000
*   ring periods, div below 0.3 mV from den to its first edge; the causing ring edge
*   -3.4 ps (N = 28) and +8.9 ps (N = 20) from refd(k+1) with the reference unshifted
*   (the mean of the runs with the reference shifted by +100 and -100 ps after den:
*   -103.4 / +96.6 ps and -91.1 / +108.9 ps). N = 24 with the ring at 6.966 GHz
*   (band 3, 0.289 V): the first div edge on the ring's 24th rising edge after den.
*   So the first count is N at N = 20, 24 and 28. At ss (0.665 V, 125 C, R and C
*   +15 %; N = 28, band 0, 0.30 V, 6.874 GHz) and ff (0.735 V, -40 C, R and C -15 %;
*   N = 28, band 8, 0.389 V, 6.978 GHz), the reference shifted by +100 and -100 ps:
*   the first div edge on the ring's 28th rising edge after den, then 28.000, div
*   below 0.4 mV before it; the causing ring edge -82.7 / +117.3 ps (ss) and
*   -92.1 / +107.9 ps (ff) from refd(k+1), +17.3 and +7.9 ps unshifted. D_div in
*   these decks: 73.4 ps tt, 102.8 ps ss, 54.0 ps ff.
*   Shorter decks of the same kind (the divider alone into the aid PFD, held, and
*   5 fF; the ring from an ideal pulse through a 3-fin inverter; N = 20, tt): from den in the ring's low half and
*   in its high half, the first div edge 19.80 and 20.30 ring periods after den,
*   each the ring's 20th rising edge after den, then 20.000.
* - scratch decks of the former circuit (commit b9c7fc5; the divider alone, the ring
*   from an ideal pulse through a 3-fin inverter, 5 fF on div; N = 21 and 28): counts
*   correctly up to 22 GHz at tt (not at 23 GHz) and up to 15 GHz at ss (not at
*   17 GHz); with the wire loads doubled (0.30 fF) still at 12 GHz at ss. Ring input:
*   0.22 fF while running, 0.12-0.13 fF with den low (charge drawn from an ideal 20 ps
*   ramp, tt). Not rerun on this circuit (its clock path is the same NAND, now with
*   the latch's two 1-fin gates more on the ring).

.subckt div ring den m0 m1 m2 m3 m4 div vdd vss
* clock gate: dl = den passed while the ring is low (dl = NOT(denb OR (ring AND dlb)),
* dlb = not dl), cgb = NAND(ring, dl), c0 = not cgb (den low holds c0 low)
Ndl1 dl denb vss vss nmos_rvt l=20n nfin=1
Ndl2 dl ring dlm vss nmos_rvt l=20n nfin=1
Ndl3 dlm dlb vss vss nmos_rvt l=20n nfin=1
Ndl4 dlp denb vdd vdd pmos_rvt l=20n nfin=1
Ndl5 dl ring dlp vdd pmos_rvt l=20n nfin=1
Ndl6 dl dlb dlp vdd pmos_rvt l=20n nfin=1
Ndl7 dlb dl vss vss nmos_rvt l=20n nfin=1
Ndl8 dlb dl vdd vdd pmos_rvt l=20n nfin=1
Ncg1 cgb ring cgm vss nmos_rvt l=20n nfin=2
Ncg2 cgm dl vss vss nmos_rvt l=20n nfin=2
Ncg3 cgb ring vdd vdd pmos_rvt l=20n nfin=2
Ncg4 cgb dl vdd vdd pmos_rvt l=20n nfin=1
Ncg5 c0 cgb vss vss nmos_rvt l=20n nfin=3
Ncg6 c0 cgb vdd vdd pmos_rvt l=20n nfin=3
* cell 0 (clock c0 = ring): 2/3 prescaler A-B, program inverter, reset, mo0 = NOR(qbb0, mob1)
Npa00 xa0 c0 pca0 vdd pmos_rvt l=20n nfin=2
Npa10 pca0 qab0 vdd vdd pmos_rvt l=20n nfin=2
Nna10 xa0 qab0 naa0 vss nmos_rvt l=20n nfin=2
Nna20 naa0 qbb0 vss vss nmos_rvt l=20n nfin=2
Nna30 naa0 pb0 vss vss nmos_rvt l=20n nfin=2
Nna40 naa0 mob1 vss vss nmos_rvt l=20n nfin=2
Npa20 pca0 qbb0 t1a0 vdd pmos_rvt l=20n nfin=2
Npa30 t1a0 pb0 t2a0 vdd pmos_rvt l=20n nfin=2
Npa40 t2a0 mob1 vdd vdd pmos_rvt l=20n nfin=2
Np3a0 ya0 c0 vdd vdd pmos_rvt l=20n nfin=2
Nn2a0 ya0 xa0 s2a0 vss nmos_rvt l=20n nfin=2
Nn3a0 s2a0 c0 vss vss nmos_rvt l=20n nfin=2
Np4a0 qab0 ya0 vdd vdd pmos_rvt l=20n nfin=2
Nn4a0 qab0 c0 s3a0 vss nmos_rvt l=20n nfin=1
Nn5a0 s3a0 ya0 vss vss nmos_rvt l=20n nfin=1
Nqan0 qa0 qab0 vss vss nmos_rvt l=20n nfin=2
Nqap0 qa0 qab0 vdd vdd pmos_rvt l=20n nfin=2
Npb10 pbb0 qa0 vdd vdd pmos_rvt l=20n nfin=2
Npb00 xb0 c0 pbb0 vdd pmos_rvt l=20n nfin=2
Nnb10 xb0 qa0 vss vss nmos_rvt l=20n nfin=2
Np3b0 yb0 c0 vdd vdd pmos_rvt l=20n nfin=2
Nn2b0 yb0 xb0 s2b0 vss nmos_rvt l=20n nfin=2
Nn3b0 s2b0 c0 vss vss nmos_rvt l=20n nfin=2
Np4b0 qbb0 yb0 vdd vdd pmos_rvt l=20n nfin=2
Nn4b0 qbb0 c0 s3b0 vss nmos_rvt l=20n nfin=1
Nn5b0 s3b0 yb0 vss vss nmos_rvt l=20n nfin=1
Npbn0 pb0 m0 vss vss nmos_rvt l=20n nfin=1
Npbp0 pb0 m0 vdd vdd pmos_rvt l=20n nfin=1
Nra0 qab0 den vdd vdd pmos_rvt l=20n nfin=1
Nrb0 qbb0 denb vss vss nmos_rvt l=20n nfin=1
Nmo10 mo0 qbb0 vss vss nmos_rvt l=20n nfin=1
Nmo20 mo0 mob1 vss vss nmos_rvt l=20n nfin=1
Nmo30 tm0 mob1 vdd vdd pmos_rvt l=20n nfin=2
Nmo40 mo0 qbb0 tm0 vdd pmos_rvt l=20n nfin=2
* cell 1 (clock qa0): as cell 0 at minimum size, mob1 = not mo1 to cell 0
Npa01 xa1 qa0 pca1 vdd pmos_rvt l=20n nfin=1
Npa11 pca1 qab1 vdd vdd pmos_rvt l=20n nfin=1
Nna11 xa1 qab1 naa1 vss nmos_rvt l=20n nfin=1
Nna21 naa1 qbb1 vss vss nmos_rvt l=20n nfin=1
Nna31 naa1 pb1 vss vss nmos_rvt l=20n nfin=1
Nna41 naa1 mob2 vss vss nmos_rvt l=20n nfin=1
Npa21 pca1 qbb1 t1a1 vdd pmos_rvt l=20n nfin=1
Npa31 t1a1 pb1 t2a1 vdd pmos_rvt l=20n nfin=1
Npa41 t2a1 mob2 vdd vdd pmos_rvt l=20n nfin=1
Np3a1 ya1 qa0 vdd vdd pmos_rvt l=20n nfin=1
Nn2a1 ya1 xa1 s2a1 vss nmos_rvt l=20n nfin=1
Nn3a1 s2a1 qa0 vss vss nmos_rvt l=20n nfin=1
Np4a1 qab1 ya1 vdd vdd pmos_rvt l=20n nfin=1
Nn4a1 qab1 qa0 s3a1 vss nmos_rvt l=20n nfin=1
Nn5a1 s3a1 ya1 vss vss nmos_rvt l=20n nfin=1
Nqan1 qa1 qab1 vss vss nmos_rvt l=20n nfin=1
Nqap1 qa1 qab1 vdd vdd pmos_rvt l=20n nfin=1
Npb11 pbb1 qa1 vdd vdd pmos_rvt l=20n nfin=1
Npb01 xb1 qa0 pbb1 vdd pmos_rvt l=20n nfin=1
Nnb11 xb1 qa1 vss vss nmos_rvt l=20n nfin=1
Np3b1 yb1 qa0 vdd vdd pmos_rvt l=20n nfin=1
Nn2b1 yb1 xb1 s2b1 vss nmos_rvt l=20n nfin=1
Nn3b1 s2b1 qa0 vss vss nmos_rvt l=20n nfin=1
Np4b1 qbb1 yb1 vdd vdd pmos_rvt l=20n nfin=1
Nn4b1 qbb1 qa0 s3b1 vss nmos_rvt l=20n nfin=1
Nn5b1 s3b1 yb1 vss vss nmos_rvt l=20n nfin=1
Npbn1 pb1 m1 vss vss nmos_rvt l=20n nfin=1
Npbp1 pb1 m1 vdd vdd pmos_rvt l=20n nfin=1
Nra1 qab1 den vdd vdd pmos_rvt l=20n nfin=1
Nrb1 qbb1 denb vss vss nmos_rvt l=20n nfin=1
Nmo11 mo1 qbb1 vss vss nmos_rvt l=20n nfin=1
Nmo21 mo1 mob2 vss vss nmos_rvt l=20n nfin=1
Nmo31 tm1 mob2 vdd vdd pmos_rvt l=20n nfin=1
Nmo41 mo1 qbb1 tm1 vdd pmos_rvt l=20n nfin=1
Nmo51 mob1 mo1 vss vss nmos_rvt l=20n nfin=1
Nmo61 mob1 mo1 vdd vdd pmos_rvt l=20n nfin=1
* cell 2 (clock qa1): as cell 1, mob2 = not mo2 to cell 1
Npa02 xa2 qa1 pca2 vdd pmos_rvt l=20n nfin=1
Npa12 pca2 qab2 vdd vdd pmos_rvt l=20n nfin=1
Nna12 xa2 qab2 naa2 vss nmos_rvt l=20n nfin=1
Nna22 naa2 qbb2 vss vss nmos_rvt l=20n nfin=1
Nna32 naa2 pb2 vss vss nmos_rvt l=20n nfin=1
Nna42 naa2 qbb3 vss vss nmos_rvt l=20n nfin=1
Npa22 pca2 qbb2 t1a2 vdd pmos_rvt l=20n nfin=1
Npa32 t1a2 pb2 t2a2 vdd pmos_rvt l=20n nfin=1
Npa42 t2a2 qbb3 vdd vdd pmos_rvt l=20n nfin=1
Np3a2 ya2 qa1 vdd vdd pmos_rvt l=20n nfin=1
Nn2a2 ya2 xa2 s2a2 vss nmos_rvt l=20n nfin=1
Nn3a2 s2a2 qa1 vss vss nmos_rvt l=20n nfin=1
Np4a2 qab2 ya2 vdd vdd pmos_rvt l=20n nfin=1
Nn4a2 qab2 qa1 s3a2 vss nmos_rvt l=20n nfin=1
Nn5a2 s3a2 ya2 vss vss nmos_rvt l=20n nfin=1
Nqan2 qa2 qab2 vss vss nmos_rvt l=20n nfin=1
Nqap2 qa2 qab2 vdd vdd pmos_rvt l=20n nfin=1
Npb12 pbb2 qa2 vdd vdd pmos_rvt l=20n nfin=1
Npb02 xb2 qa1 pbb2 vdd pmos_rvt l=20n nfin=1
Nnb12 xb2 qa2 vss vss nmos_rvt l=20n nfin=1
Np3b2 yb2 qa1 vdd vdd pmos_rvt l=20n nfin=1
Nn2b2 yb2 xb2 s2b2 vss nmos_rvt l=20n nfin=1
Nn3b2 s2b2 qa1 vss vss nmos_rvt l=20n nfin=1
Np4b2 qbb2 yb2 vdd vdd pmos_rvt l=20n nfin=1
Nn4b2 qbb2 qa1 s3b2 vss nmos_rvt l=20n nfin=1
Nn5b2 s3b2 yb2 vss vss nmos_rvt l=20n nfin=1
Npbn2 pb2 m2 vss vss nmos_rvt l=20n nfin=1
Npbp2 pb2 m2 vdd vdd pmos_rvt l=20n nfin=1
Nra2 qab2 den vdd vdd pmos_rvt l=20n nfin=1
Nrb2 qbb2 denb vss vss nmos_rvt l=20n nfin=1
Nmo12 mo2 qbb2 vss vss nmos_rvt l=20n nfin=1
Nmo22 mo2 qbb3 vss vss nmos_rvt l=20n nfin=1
Nmo32 tm2 qbb3 vdd vdd pmos_rvt l=20n nfin=1
Nmo42 mo2 qbb2 tm2 vdd pmos_rvt l=20n nfin=1
Nmo52 mob2 mo2 vss vss nmos_rvt l=20n nfin=1
Nmo62 mob2 mo2 vdd vdd pmos_rvt l=20n nfin=1
* cell 3 (clock qa2), the last: its modulus input is always active, so its
* stage 1 has no mob input, and qbb3 itself is the modulus output to cell 2
Npa03 xa3 qa2 pca3 vdd pmos_rvt l=20n nfin=1
Npa13 pca3 qab3 vdd vdd pmos_rvt l=20n nfin=1
Nna13 xa3 qab3 naa3 vss nmos_rvt l=20n nfin=1
Nna23 naa3 qbb3 vss vss nmos_rvt l=20n nfin=1
Nna33 naa3 pb3 vss vss nmos_rvt l=20n nfin=1
Npa23 pca3 qbb3 t1a3 vdd pmos_rvt l=20n nfin=1
Npa33 t1a3 pb3 vdd vdd pmos_rvt l=20n nfin=1
Np3a3 ya3 qa2 vdd vdd pmos_rvt l=20n nfin=1
Nn2a3 ya3 xa3 s2a3 vss nmos_rvt l=20n nfin=1
Nn3a3 s2a3 qa2 vss vss nmos_rvt l=20n nfin=1
Np4a3 qab3 ya3 vdd vdd pmos_rvt l=20n nfin=1
Nn4a3 qab3 qa2 s3a3 vss nmos_rvt l=20n nfin=1
Nn5a3 s3a3 ya3 vss vss nmos_rvt l=20n nfin=1
Nqan3 qa3 qab3 vss vss nmos_rvt l=20n nfin=1
Nqap3 qa3 qab3 vdd vdd pmos_rvt l=20n nfin=1
Npb13 pbb3 qa3 vdd vdd pmos_rvt l=20n nfin=1
Npb03 xb3 qa2 pbb3 vdd pmos_rvt l=20n nfin=1
Nnb13 xb3 qa3 vss vss nmos_rvt l=20n nfin=1
Np3b3 yb3 qa2 vdd vdd pmos_rvt l=20n nfin=1
Nn2b3 yb3 xb3 s2b3 vss nmos_rvt l=20n nfin=1
Nn3b3 s2b3 qa2 vss vss nmos_rvt l=20n nfin=1
Np4b3 qbb3 yb3 vdd vdd pmos_rvt l=20n nfin=1
Nn4b3 qbb3 qa2 s3b3 vss nmos_rvt l=20n nfin=1
Nn5b3 s3b3 yb3 vss vss nmos_rvt l=20n nfin=1
Npbn3 pb3 m3 vss vss nmos_rvt l=20n nfin=1
Npbp3 pb3 m3 vdd vdd pmos_rvt l=20n nfin=1
Nra3 qab3 den vdd vdd pmos_rvt l=20n nfin=1
Nrb3 qbb3 denb vss vss nmos_rvt l=20n nfin=1
* standby inverter: denb = not den, the gate of the qbb holders Nrb*
Nsb1 denb den vss vss nmos_rvt l=20n nfin=1
Nsb2 denb den vdd vdd pmos_rvt l=20n nfin=1
* output gate: g = den AND (qbb0 risen since den), a set latch (AOI21 gb = NOT(den AND
* (qbb0 OR g)) and the inverter g), low in standby
Ngl1 gb den glm vss nmos_rvt l=20n nfin=1
Ngl2 glm qbb0 vss vss nmos_rvt l=20n nfin=1
Ngl3 glm g vss vss nmos_rvt l=20n nfin=1
Ngl4 gb den vdd vdd pmos_rvt l=20n nfin=1
Ngl5 gb qbb0 glp vdd pmos_rvt l=20n nfin=1
Ngl6 glp g vdd vdd pmos_rvt l=20n nfin=1
Ngl7 g gb vss vss nmos_rvt l=20n nfin=1
Ngl8 g gb vdd vdd pmos_rvt l=20n nfin=1
* output buffer: divb = NAND(mo0, g), div = not divb (5 fF of logic and the aid PFD)
Nob1 divb mo0 obm vss nmos_rvt l=20n nfin=2
Nob5 obm g vss vss nmos_rvt l=20n nfin=2
Nob2 divb mo0 vdd vdd pmos_rvt l=20n nfin=2
Nob6 divb g vdd vdd pmos_rvt l=20n nfin=1
Nob3 div divb vss vss nmos_rvt l=20n nfin=4
Nob4 div divb vdd vdd pmos_rvt l=20n nfin=5
* estimated wire load of every local net, and of the output
C0 cgb vss {cwire}
C1 cgm vss {cwire}
C2 c0 vss {cwire}
C3 xa0 vss {cwire}
C4 xb0 vss {cwire}
C5 qab0 vss {cwire}
C6 qa0 vss {cwire}
C7 qbb0 vss {cwire}
C8 pb0 vss {cwire}
C9 pca0 vss {cwire}
C10 naa0 vss {cwire}
C11 t1a0 vss {cwire}
C12 t2a0 vss {cwire}
C13 ya0 vss {cwire}
C14 s2a0 vss {cwire}
C15 s3a0 vss {cwire}
C16 pbb0 vss {cwire}
C17 yb0 vss {cwire}
C18 s2b0 vss {cwire}
C19 s3b0 vss {cwire}
C20 mo0 vss {cwire}
C21 tm0 vss {cwire}
C22 xa1 vss {cwire}
C23 xb1 vss {cwire}
C24 qab1 vss {cwire}
C25 qa1 vss {cwire}
C26 qbb1 vss {cwire}
C27 pb1 vss {cwire}
C28 pca1 vss {cwire}
C29 naa1 vss {cwire}
C30 t1a1 vss {cwire}
C31 t2a1 vss {cwire}
C32 ya1 vss {cwire}
C33 s2a1 vss {cwire}
C34 s3a1 vss {cwire}
C35 pbb1 vss {cwire}
C36 yb1 vss {cwire}
C37 s2b1 vss {cwire}
C38 s3b1 vss {cwire}
C39 mo1 vss {cwire}
C40 tm1 vss {cwire}
C41 mob1 vss {cwire}
C42 xa2 vss {cwire}
C43 xb2 vss {cwire}
C44 qab2 vss {cwire}
C45 qa2 vss {cwire}
C46 qbb2 vss {cwire}
C47 pb2 vss {cwire}
C48 pca2 vss {cwire}
C49 naa2 vss {cwire}
C50 t1a2 vss {cwire}
C51 t2a2 vss {cwire}
C52 ya2 vss {cwire}
C53 s2a2 vss {cwire}
C54 s3a2 vss {cwire}
C55 pbb2 vss {cwire}
C56 yb2 vss {cwire}
C57 s2b2 vss {cwire}
C58 s3b2 vss {cwire}
C59 mo2 vss {cwire}
C60 tm2 vss {cwire}
C61 mob2 vss {cwire}
C62 xa3 vss {cwire}
C63 xb3 vss {cwire}
C64 qab3 vss {cwire}
C65 qa3 vss {cwire}
C66 qbb3 vss {cwire}
C67 pb3 vss {cwire}
C68 pca3 vss {cwire}
C69 naa3 vss {cwire}
C70 t1a3 vss {cwire}
C71 ya3 vss {cwire}
C72 s2a3 vss {cwire}
C73 s3a3 vss {cwire}
C74 pbb3 vss {cwire}
C75 yb3 vss {cwire}
C76 s2b3 vss {cwire}
C77 s3b3 vss {cwire}
C78 divb vss {cwire}
C79 denb vss {cwire}
C80 gb vss {cwire}
C81 g vss {cwire}
C82 glm vss {cwire}
C83 glp vss {cwire}
C84 obm vss {cwire}
C85 dl vss {cwire}
C86 dlb vss {cwire}
C87 dlm vss {cwire}
C88 dlp vss {cwire}
C_div div vss {cwire}
.ends div
