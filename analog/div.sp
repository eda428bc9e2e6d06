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
* Output: div = mo0 through two inverters: high for one ring period, rising on the
* ring edge that moves cell 0 into (0,1) when mod_in of cell 0 is active, through
* the clock gate, one TSPC output stage (qbb0 falls), the NOR and the buffer: a
* fixed delay D_div from that ring edge. The aid PFD (analog/pfd.sp) carries a
* replica of this path on its reference side.
*
* Standby (den low): the NAND Ncg1-Ncg4 holds cgb high and c0 low; the PMOS Nra*,
* Nrb* hold every qab and qbb high (state (0,0) in every cell), so every later clock
* qa is low too. With all clocks low each first stage is a static gate and each
* second stage is precharged high, and the only nodes a low clock leaves open (the
* outputs) are held: no node drifts to mid-rail, no current flows, nothing switches,
* and the ring sees only the gates of Ncg1 and Ncg3. When den rises the chain starts
* from that state.
*
* Sizes. Ring input: Ncg1/Ncg3 nfin=2, about 0.3 fF of gate on the ring; Ncg1 (ring)
* sits above Ncg2 (den) so that in standby the ring moves no charge through the
* stack. c0 driver Ncg5/Ncg6 nfin=3: it drives the eight clocked gates of cell 0.
* Cell 0 runs at the ring rate: nfin=2, except the output-stage pull-downs (nfin=1
* under a nfin=2 pull-up), which keep small the dip of an output held high while its
* y node discharges just after the clock edge. In every output stage the clocked
* NMOS sits next to the output and the y-gated NMOS next to vss, and in every first
* stage the clocked PMOS sits next to x: with the other orders a held node shares
* charge with a discharged inner node (docs/failures/div-tspc-charge-sharing.md).
* Cells 1-3 run at half the ring rate or less: minimum devices (nfin=1). Output
* buffer nfin 2/2 and 4/5 for the logic's 5 fF and the aid PFD.
*
* Operating point: inner nodes of the stacks are reached only through off devices,
* and with this kit's models ngspice then fails to find an operating point at 20 C
* and below; a deck that holds the divider needs .options rshunt=1e10 or a start
* from zero (uic) (docs/failures/div-cold-operating-point.md).
*
* Devices: 144 transistors (clock gate 6, cell 0: 34, cells 1 and 2: 36 each,
* cell 3: 28, output buffer 4).
*
* Figures, from the schematic (transistors with estimated wire loads):
* - bench aid (`signoff sim signoff/eclap.toml aid --corner tt`, `--corner ss`,
*   `--corner ff`, one run each): every ratio counted exactly over two periods at
*   each corner: N = 20, 21, 24, 27, 28 with the ring at 7 GHz, 20 and 28 at 5 GHz,
*   21 and 28 at 10 GHz (these codes set m0..m3 each both ways).
*   D_div (ring edge to div edge at vdd/2, 7 GHz, div into the aid PFD and 5 fF):
*   64.1 ps tt, 90.3 ps ss, 47.0 ps ff. Supply current running (7 GHz, N = 28):
*   24.9 uA tt, 22.7 uA ss, 28.3 uA ff. Standby, ring running, den low: 14.8 nA tt,
*   55.6 nA ss, 10.5 nA ff (leakage), and c0 moves by less than 0.9 mV.
* - scratch decks outside signoff (ngspice with the kit's models, the divider alone,
*   the ring from an ideal pulse through a 3-fin inverter, 5 fF on div; N = 21 and
*   28): counts correctly up to 22 GHz at tt (not at 23 GHz) and up to 15 GHz at ss
*   (not at 17 GHz); with the wire loads doubled (0.30 fF) still at 12 GHz at ss.
*   Ring input: 0.22 fF while running, 0.12-0.13 fF with den low (charge drawn from
*   an ideal 20 ps ramp, tt).

.subckt div ring den m0 m1 m2 m3 m4 div vdd vss
* clock gate: cgb = NAND(ring, den), c0 = not cgb (den low holds c0 low)
Ncg1 cgb ring cgm vss nmos_rvt l=20n nfin=2
Ncg2 cgm den vss vss nmos_rvt l=20n nfin=2
Ncg3 cgb ring vdd vdd pmos_rvt l=20n nfin=2
Ncg4 cgb den vdd vdd pmos_rvt l=20n nfin=1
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
Nrb0 qbb0 den vdd vdd pmos_rvt l=20n nfin=1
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
Nrb1 qbb1 den vdd vdd pmos_rvt l=20n nfin=1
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
Nrb2 qbb2 den vdd vdd pmos_rvt l=20n nfin=1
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
Nrb3 qbb3 den vdd vdd pmos_rvt l=20n nfin=1
* output buffer: div = mo0 through two inverters (5 fF of logic and the aid PFD)
Nob1 divb mo0 vss vss nmos_rvt l=20n nfin=2
Nob2 divb mo0 vdd vdd pmos_rvt l=20n nfin=2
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
C_div div vss {cwire}
.ends div
