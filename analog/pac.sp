* pac: phase-to-analog converter of Eclap (two identical halves, VP from up, VN from dn)
*
* Technique: "A Dividerless PLL With Low Power and Low Reference Spur by
* Aperture-Phase Detector and Phase-to-Analog Converter", sections III-B and III-F.
* While up is high a trimmable current I_PAC charges the MOS capacitor Cp on vp, so
* vp rises by I_PAC x (pulse width) / Cp; when up falls vp holds until rst_pac. The
* dn half does the same on vn. Lock is VP = VN (equal pulses of t_rst); the pump
* turns VP and VN into its up and down current amplitudes.
*
* Ports: up, dn (APD pulses, high = charge), rst_pac (high = reset vp and vn),
* g0..g4 (gain code, LSB first, high = 1), vbp (unit PMOS bias of ibias), vp, vn
* (held outputs to the pump's track-and-hold inputs), vdd, vss.
*
* Reset level. The reference resets VP/VN to 0 and relies on t_rst to lift V_lock
* above the CP input threshold (its eq. 19). With this design's t_rst of 31 to 59 ps
* that would need K_PAC of 6 to 12 mV/ps (0.37 V / t_rst), and at 12 mV/ps an 80 ps
* pulse would end near 1 V, above the supply. Here vp and vn are reset to vr
* instead: the gate of Nrep, a diode-connected replica of the pump's input device
* (nmos_lvt l=700n nfin=2, 27 copies) carrying 5 uA, about 0.19 uA a copy. vr sits
* about 90 mV below the pump's locked input level, in the input's weak-inversion
* region, and the lock pulse, t_rst wide, lifts vp by K_PAC x t_rst to where the pump
* carries about 0.8 uA. t_rst is the APD's reset width: 31.3 ps at ff, 42.2 ps at tt,
* 58.9 ps at ss (bench apd, runs build/signoff/apd_ff28, apd_tt28, apd_ss28, commit
* 39c1808, analog/apd.sp's header); bench pacpump drives 30 ps at every corner, and
* the sensitivity runs below use the APD's figure of each corner. So the locked
* level, and with it the pump's gm, moves with t_rst: about 0.35 V at 30 ps and
* 0.37 V at 42 ps at tt, code 8 (sensitivity decks below). Because vr is a diode
* voltage of the same kind of device as the pump input, fed from the bias current,
* the locked pump current follows the bias over corners rather than the input
* threshold. 27 copies (28 before): the legs' degeneration and the pump's split mirror
* lowered G_t by 0.9 to 1.5 % (codes 0 to 31, sensitivity decks, tt, g_m x K_PAC);
* one copy less raises vr by about 1 mV (0.2866 V against 0.2856 V, tt, code 8,
* t_rst 42 ps) and puts it back (G_t table below). Both halves reset to the same node
* at the same time, so what vr carries over from the previous cycle is common to VP
* and VN, and the replica's own offset moves both alike. Ccv (100 fF, ideal) holds
* vr against the charge that the reset returns. Rkp/Rkn (100 MOhm) from vp and vn to
* vr are a simulator aid (see "Simulator aids" below).
* The replica is drawn as nine instances of m = 3 (Nrep_1 to Nrep_9; the same 27
* copies, so the same vr), and the local bias devices Nlb1 to Nlb4 (below) as one-fin
* instances (Nlb1_k, Nlb2_k, Nlb3_k, Nlb4_k, the same fins; Nlb4's 1 kOhm
* degeneration as 8 kOhm a fin): as single instances their offsets moved vr and the
* current of every leg of both halves together, which leaves the lock point alone but
* moves K_PAC and the pump's locked g_m, so that a seed's main-path gain in bench
* detpump fell to 0.2 to 0.4 of the nominal in some seeds (the former, order-keyed
* draw of benches/mismatch.py). Each instance gets its own
* offset (a device with m = k one offset), as a drawn large device averages over its
* units.
*
* Current. A local PMOS bias pl (Nlb1-Nlb4: 10 uA from vbp into an NMOS diode,
* 20 uA back into the PMOS diode Nlb4, 8 fins, so 2.5 uA a fin; Ccpl, 100 fF to
* vdd, ideal, holds it) keeps the switching nodes of the PAC off the shared vbp line
* and lets the unit leg be pmos_rvt l=40n nfin=1 = I0/4 = 2.5 uA. The code g[4:0]
* sets I_PAC = 2.5 uA x (1 + g4) x (16 + g[3:0]): code 0 gives 40 uA, code 15
* 77.5 uA, code 16 80 uA, code 31 155 uA, so K_PAC spans x0.5 to x1.94 of its
* mid-code value, monotonic, in steps of 3 % to 6 % (the MSB doubles the base leg
* and the four binary legs; a plain base-plus-binary DAC could not reach x2 of
* mid-code at the top without going far below x0.5 at the bottom). Each half: base
* leg Nub (16 fins) and binary legs Nu0-Nu3 (1, 2, 4, 8 fins) into su; their copies
* Nuc, Nu0c-Nu3c into su2, joined to su by Nug while g4 is high. All legs of bit k
* of both halves share one gate node gk, switched between pl (transmission gate)
* and vdd. I_PAC follows I0, which moves as 1/rscale, so K_PAC = I_PAC/Cp tracks R1
* of the loop filter. At the top codes the legs run short of headroom once vp
* passes about 0.55 V, so K_PAC grows less than I_PAC there.
* Matching of the halves. A fractional difference between the up and the dn half's
* current moves the lock point by that fraction of t_rst (the lock pulse charges
* each side for t_rst), whatever K_PAC: 0.36 ps a mV for the base leg alone at tt,
* code 8, t_rst 42 ps before this design. Two measures, both for the
* mismatch model's 12 mV a transistor instance:
* - Split legs: the base legs Nub, Ndb are eight instances of two fins (Nub1-Nub8,
*   Ndb1-Ndb8) and the bit-3 legs Nu3, Nd3 four of two fins (Nu3_1-Nu3_4,
*   Nd3_1-Nd3_4), the same fins in all: each instance gets its own offset, as a drawn
*   large device averages over its fins, so the legs that carry the current at the
*   codes 8 to 15 (Nub and Nu3 carry 24 to 31 of the units) average eight and four
*   offsets. The copy legs Nuc, Nu3c and the small legs stay whole (+20 instances in
*   all, against the about +40 that the loop's simulation time allows for pump and
*   PAC): from code 16 on, Nuc (16 fins, one offset) carries half of the base current
*   again, so the loop's codes 16 to 18 match worse than code 8 (not measured here).
* - Source degeneration: every leg and the bias diode Nlb4 (and Nrl) has an ideal
*   resistor from vdd to its source, 8 kOhm x rscale for one fin (a leg of k fins
*   8/k kOhm), so every fin sees the same 20 mV and the legs still copy the diode
*   fin for fin; it cuts a leg's current change per mV by about a fifth, for 20 mV
*   of headroom (K_PAC at code 31 about 0.8 % lower, sensitivity decks, tt).
*   16 kOhm a fin would cut it by a third but cost 2.3 % of K_PAC at code 31.
*
* Steering. su (sd) is steered by two pmos_slvt l=20n nfin=8 switches: to vp while
* up is high (gate upb), else to the dummy diode dmu (gate upd), so the source never
* collapses. upb and upd come from two kit inverters in series on up (INVx2: the
* APD's load). The dummy diodes (nmos_slvt l=40n nfin=10) sit near the held levels,
* so su moves little when the current is steered. The two halves are the same
* circuit with the same loads, so the switch charge that reaches vp equals that
* reaching vn, and it depends on neither pulse width.
*
* Cp. On each of vp and vn: Ncpn (nmos_slvt l=500n nfin=13, gate on vp, channel on
* vss) and Ncpp (the same device, gate on vdd, channel on vp). The first one's
* capacitance rises with vp and the second one's falls, so their sum stays within
* about 4 % from 0.25 V to 0.45 V. With the switches' drains Cp is about 27 fF:
* K_PAC = 80 uA / 27 fF, 3 mV/ps at mid-code (the bench gives the measured value).
* Each capacitor's channel reaches its node through a 1-ohm strap, a simulator aid
* (below). Cp is the block's only MOS capacitor; the bias nodes use ideal ones.
*
* Reset switches: transmission gates (nmos_slvt/pmos_slvt l=20n nfin=4) from vp and
* vn to vr, well under 1 ns to settle Cp within the 1 ns of rst_pac.
*
* Simulator aids: in the netlist for ngspice, not part of the circuit that would be
* drawn.
*   Rkp, Rkn (100 MOhm x rscale, vp and vn to vr). While the reset switches and the
*   steering switches are off, vp and vn have no DC path, one of the two causes of a
*   singular operating point in bench pacpump (failure note "pac: singular operating
*   point (MOS capacitors and held nodes)"). In a drawn block Cp holds these
*   nodes and only leakage defines them. Effect: about 1 nA across the 0.1 V between a
*   held level and vr, which moves the held level by about 50 uV in the 1.3 ns hold (a
*   time constant of 100 MOhm x 27 fF = 2.7 us): the same on both halves at lock, and
*   about 5e-4 of VP - VN off lock.
*   Rcpn, Rcpp, Rcnn, Rcnp (1 ohm x rscale), the straps of Cp's channels. A kit MOS
*   device with drain and source on one node leaves its model's inner drain and
*   thermal nodes without DC conductance, and ngspice's matrix is singular (same
*   failure note); in a drawn block drain and source join directly. Effect: no DC
*   current (the capacitors pass displacement current only); 1 ohm in series with
*   each device's half of Cp, a time constant of some 10 fs, nothing beside the
*   picoseconds of a pulse.
*
* Mismatch budget (12 mV one sigma a transistor instance, benches/mismatch.py; the
* lock point's shift in ps for +1 mV of |Vth| on one instance, gain code 8).
* Method, PAC: a short transient of the PAC (bias from ibias, the pump loading vp and
* vn with pul low): rst_pac high until 0.3 ns, then up and dn both t_rst wide (the
* APD's t_rst of the corner, above), through two kit inverters as in bench pacpump;
* VP - VN read at 0.95 ns, each up-half instance in turn with delvtrand = -2 mV
* (+2 mV of |Vth|); the shift is -d(VP - VN)/K_PAC, K_PAC from the same deck with
* t_rst + 5 ps. The dn half is the mirror image (its figures are minus the up
* half's; checked at tt, 30 ps: Nub -1.1004, Ndb +1.1004 mV of VP - VN); the shared
* bias, code and reset devices gave exactly 0 in a full run at tt and are not run;
* the legs that are off at code 8 are not run. Decks of benches/mmsens.py
* (schematic with estimated wire loads): before, commit 6a6cc96's netlists, logs
* build/mm/r_base/pac_CORNER_tTRST_c8.log (the same deck code as a hand script);
* after, commit af6fa23, `python3 benches/mmsens.py CELLS . CORNER TRST
* build/mm/r_fin_CORNER 8` (CELLS: the kit and ibias of build/signoff/pacpump_tt's
* cells.spice). The pump's part and the totals: pump.sp's header.
*                         before (commit 6a6cc96)      after (commit af6fa23)
*   corner, t_rst         tt 42   ss 59   ff 31 ps     tt 42   ss 59   ff 31 ps
*   vr (reset level)      0.286   0.272   0.289        0.287   0.273   0.290 V
*   V_lock, code 8        0.373   0.430   0.334        0.374   0.429   0.335 V
*   base legs, a half     0.356   0.322   0.357        0.101   0.094   0.099 ps/mV
*   base legs Nub/Ndb     0.503   0.456   0.505        0.143   0.132   0.140
*     share               20.4    22.6    11.6 %        6.6     7.1     3.4 %
*   bit-3 legs Nu3/Nd3    0.250   0.227   0.251        0.101   0.094   0.099
*     share                5.0     5.6     2.9 %        3.3     3.5     1.7 %
*   Cp Ncpn, Ncpp (x2)    0.076   0.114   0.064        0.076   0.113   0.063
*     share                0.5     1.4     0.2 %        1.9     5.2     0.7 %
*   steering Nus1, Nus2, Nud (x2)  0.039 / 0.069 / 0.028 both before and after
*   inverters Xui1, Xui2 (x2)      0.031 / 0.047 / 0.021 both before and after
*   PAC RSS               0.570   0.528   0.569        0.197   0.215   0.186
*   PAC sigma (12 mV)      6.83    6.34    6.83         2.36    2.58    2.23 ps
* (a pair: the RSS of both halves' instances; share: of the pump and PAC's variance.)
* The legs' figure scales with t_rst: at ss (59 ps) a leg's current error costs the
* most picoseconds, at ff (31 ps) the least. Cp's two devices and the steering switch
* Nus1 now come close to the legs at ss; they were left whole.
*
* Device count: 122 transistor instances (94 device lines and 28 in the kit
* inverters): 82 before the legs were split, 102 before the local bias and the
* replica were.
*
* Figures in this header: bench pacpump (signoff sim signoff/eclap.toml pacpump
* --corner tt), schematic with estimated wire loads; the bench prints them per corner.
*
* Loop gain by code (bench pacpump, gt_na_ps_gK, nA/ps at the bench's T_d of 1.04 ns;
* schematic with estimated wire loads), codes 0 / 8 / 12 / 15 / 16 / 20 / 24 / 31.
* Before this design (commit 6a6cc96's netlists; the tt row is the table of
* model/loop_gain.py, GT_TT_NA_PS):
*   tt  3.106 / 5.698 / 7.074 / 8.075 / 7.989 / 10.284 / 12.088 / 14.129
*   ss  3.153 / 5.565 / 6.766 / 7.603 / 7.396 /  9.108 / 10.235 / 11.199
*   ff  2.625 / 4.853 / 6.105 / 7.061 / 7.035 /  9.385 / 11.467 / 14.331
* (ss and ff: the runs were stopped after these figures, which the bench prints first.)
* This PAC with the pump's mirror in chains of four, tt (`signoff sim
* signoff/eclap.toml pacpump --corner tt -j 1 --out build/signoff/pacpump_tt`,
* commit 45c1c14):
*   tt  3.108 / 5.694 / 7.061 / 8.054 / 7.972 / 10.229 / 11.969 / 13.838
*       (+0.06 / -0.08 / -0.17 / -0.26 / -0.21 / -0.54 / -0.99 / -2.06 % against
*       the table of model/loop_gain.py: code 31 is 0.06 % outside 2 %)
*   the same run: kpac_mv_ps_g0 / g16 / g31 1.593 / 2.962 / 5.269, vlock_v_g0 / g16
*   / g31 0.333 / 0.375 / 0.447 V, vp_max_v_g16 0.527 V, g31 0.657 V; pac_uw 116.6
*   (code 16), pac_uw_g31 186.6 (no run of the bench on the design before was made
*   here to compare these)
* Bench pacpump was not run on commit af6fa23 (the mirror in chains of two), nor at
* ss or ff on this design (the ff run on 45c1c14 stopped at code 12:
* docs/failures/pump-mirror-stack-operating-point-ff.md; it gave 2.636 and 4.872
* nA/ps at codes 0 and 8, +0.4 % against the ff row above).
* The sensitivity decks' estimate g_m x K_PAC x T_d/T_ref (t_rst 30 ps as in the
* bench, DC g_m at the PAC deck's V_lock; benches/mmsens.py's decks written by hand
* script build/mm/run_gt.sh, tt), codes 0 / 8 / 16 / 31, nA/ps: before 2.665 / 4.856
* / 7.096 / 14.864; commit 45c1c14 2.668 / 4.858 / 7.094 / 14.664 (+0.1 / +0.0 /
* -0.0 / -1.3 %); commit af6fa23 2.668 / 4.859 / 7.095 / 14.726 (+0.1 / +0.1 / -0.0
* / -0.9 %). With m = 28 (and the mirror in chains of four) the decks gave -1.5 /
* -1.2 / -0.9 / -1.2 %. The decks' figure at code 31 fell 0.8 % less than the
* bench's; af6fa23 gains 0.4 % there on 45c1c14 in the decks, so code 31 is expected
* near -1.6 % in the bench, not measured.
* Code 16 gives 1 to 3 % less than code 15: the MSB's copy legs reach su through Nug,
* whose drop costs them headroom (docs/failures/pac-msb-step.md); the gain trim's table
* (model/loop_gain.py) leaves code 15 out. The trimmed codes run from about 8 to 21
* (analog/lpf.sp).
*
.subckt pac up dn rst_pac g0 g1 g2 g3 g4 vbp vp vn vdd vss
* ---- local bias: pl carries 2.5 uA a fin of pmos_rvt l=40n
Nlb1_1 nb1 vbp vdd vdd pmos_rvt l=40n nfin=1
Nlb1_2 nb1 vbp vdd vdd pmos_rvt l=40n nfin=1
Nlb2_1 nb1 nb1 vss vss nmos_rvt l=40n nfin=1
Nlb2_2 nb1 nb1 vss vss nmos_rvt l=40n nfin=1
Nlb3_1 pl nb1 vss vss nmos_rvt l=40n nfin=1
Nlb3_2 pl nb1 vss vss nmos_rvt l=40n nfin=1
Nlb3_3 pl nb1 vss vss nmos_rvt l=40n nfin=1
Nlb3_4 pl nb1 vss vss nmos_rvt l=40n nfin=1
Nlb4_1 pl pl snlb4_1 vdd pmos_rvt l=40n nfin=1
Rlb4_1 vdd snlb4_1 {8k*rscale}
Nlb4_2 pl pl snlb4_2 vdd pmos_rvt l=40n nfin=1
Rlb4_2 vdd snlb4_2 {8k*rscale}
Nlb4_3 pl pl snlb4_3 vdd pmos_rvt l=40n nfin=1
Rlb4_3 vdd snlb4_3 {8k*rscale}
Nlb4_4 pl pl snlb4_4 vdd pmos_rvt l=40n nfin=1
Rlb4_4 vdd snlb4_4 {8k*rscale}
Nlb4_5 pl pl snlb4_5 vdd pmos_rvt l=40n nfin=1
Rlb4_5 vdd snlb4_5 {8k*rscale}
Nlb4_6 pl pl snlb4_6 vdd pmos_rvt l=40n nfin=1
Rlb4_6 vdd snlb4_6 {8k*rscale}
Nlb4_7 pl pl snlb4_7 vdd pmos_rvt l=40n nfin=1
Rlb4_7 vdd snlb4_7 {8k*rscale}
Nlb4_8 pl pl snlb4_8 vdd pmos_rvt l=40n nfin=1
Rlb4_8 vdd snlb4_8 {8k*rscale}
Ccpl pl vdd {100f*cscale}
* ---- gain code: gate node gk = pl when g_k is high, vdd when low
Xgi0 vss vdd g0 g0b INVx1_ASAP7_75t_R
Xgi1 vss vdd g1 g1b INVx1_ASAP7_75t_R
Xgi2 vss vdd g2 g2b INVx1_ASAP7_75t_R
Xgi3 vss vdd g3 g3b INVx1_ASAP7_75t_R
Xgi4 vss vdd g4 g4b INVx1_ASAP7_75t_R
Ngn0 gk0 g0 pl vss nmos_rvt l=20n nfin=2
Ngp0 gk0 g0b pl vdd pmos_rvt l=20n nfin=2
Ngu0 gk0 g0 vdd vdd pmos_rvt l=20n nfin=2
Ngn1 gk1 g1 pl vss nmos_rvt l=20n nfin=2
Ngp1 gk1 g1b pl vdd pmos_rvt l=20n nfin=2
Ngu1 gk1 g1 vdd vdd pmos_rvt l=20n nfin=2
Ngn2 gk2 g2 pl vss nmos_rvt l=20n nfin=2
Ngp2 gk2 g2b pl vdd pmos_rvt l=20n nfin=2
Ngu2 gk2 g2 vdd vdd pmos_rvt l=20n nfin=2
Ngn3 gk3 g3 pl vss nmos_rvt l=20n nfin=2
Ngp3 gk3 g3b pl vdd pmos_rvt l=20n nfin=2
Ngu3 gk3 g3 vdd vdd pmos_rvt l=20n nfin=2
* ---- up half: base and binary legs into su; their copies into su2, on with g4
Nub1 su pl snub1 vdd pmos_rvt l=40n nfin=2
Rub1 vdd snub1 {4k*rscale}
Nub2 su pl snub2 vdd pmos_rvt l=40n nfin=2
Rub2 vdd snub2 {4k*rscale}
Nub3 su pl snub3 vdd pmos_rvt l=40n nfin=2
Rub3 vdd snub3 {4k*rscale}
Nub4 su pl snub4 vdd pmos_rvt l=40n nfin=2
Rub4 vdd snub4 {4k*rscale}
Nub5 su pl snub5 vdd pmos_rvt l=40n nfin=2
Rub5 vdd snub5 {4k*rscale}
Nub6 su pl snub6 vdd pmos_rvt l=40n nfin=2
Rub6 vdd snub6 {4k*rscale}
Nub7 su pl snub7 vdd pmos_rvt l=40n nfin=2
Rub7 vdd snub7 {4k*rscale}
Nub8 su pl snub8 vdd pmos_rvt l=40n nfin=2
Rub8 vdd snub8 {4k*rscale}
Nu0 su gk0 snu0 vdd pmos_rvt l=40n nfin=1
Ru0 vdd snu0 {8k*rscale}
Nu1 su gk1 snu1 vdd pmos_rvt l=40n nfin=2
Ru1 vdd snu1 {4k*rscale}
Nu2 su gk2 snu2 vdd pmos_rvt l=40n nfin=4
Ru2 vdd snu2 {2k*rscale}
Nu3_1 su gk3 snu3_1 vdd pmos_rvt l=40n nfin=2
Ru3_1 vdd snu3_1 {4k*rscale}
Nu3_2 su gk3 snu3_2 vdd pmos_rvt l=40n nfin=2
Ru3_2 vdd snu3_2 {4k*rscale}
Nu3_3 su gk3 snu3_3 vdd pmos_rvt l=40n nfin=2
Ru3_3 vdd snu3_3 {4k*rscale}
Nu3_4 su gk3 snu3_4 vdd pmos_rvt l=40n nfin=2
Ru3_4 vdd snu3_4 {4k*rscale}
Nuc su2 pl snuc vdd pmos_rvt l=40n nfin=16
Ruc vdd snuc {0.5k*rscale}
Nu0c su2 gk0 snu0c vdd pmos_rvt l=40n nfin=1
Ru0c vdd snu0c {8k*rscale}
Nu1c su2 gk1 snu1c vdd pmos_rvt l=40n nfin=2
Ru1c vdd snu1c {4k*rscale}
Nu2c su2 gk2 snu2c vdd pmos_rvt l=40n nfin=4
Ru2c vdd snu2c {2k*rscale}
Nu3c su2 gk3 snu3c vdd pmos_rvt l=40n nfin=8
Ru3c vdd snu3c {1k*rscale}
Nug  su  g4b su2 vdd pmos_slvt l=20n nfin=16
Xui1 vss vdd up upb INVx2_ASAP7_75t_R
Xui2 vss vdd upb upd INVx2_ASAP7_75t_R
Nus1 vp  upb su vdd pmos_slvt l=20n nfin=8
Nus2 dmu upd su vdd pmos_slvt l=20n nfin=8
Nud  dmu dmu vss vss nmos_slvt l=40n nfin=10
* ---- dn half: the same circuit into sd
Ndb1 sd pl sndb1 vdd pmos_rvt l=40n nfin=2
Rdb1 vdd sndb1 {4k*rscale}
Ndb2 sd pl sndb2 vdd pmos_rvt l=40n nfin=2
Rdb2 vdd sndb2 {4k*rscale}
Ndb3 sd pl sndb3 vdd pmos_rvt l=40n nfin=2
Rdb3 vdd sndb3 {4k*rscale}
Ndb4 sd pl sndb4 vdd pmos_rvt l=40n nfin=2
Rdb4 vdd sndb4 {4k*rscale}
Ndb5 sd pl sndb5 vdd pmos_rvt l=40n nfin=2
Rdb5 vdd sndb5 {4k*rscale}
Ndb6 sd pl sndb6 vdd pmos_rvt l=40n nfin=2
Rdb6 vdd sndb6 {4k*rscale}
Ndb7 sd pl sndb7 vdd pmos_rvt l=40n nfin=2
Rdb7 vdd sndb7 {4k*rscale}
Ndb8 sd pl sndb8 vdd pmos_rvt l=40n nfin=2
Rdb8 vdd sndb8 {4k*rscale}
Nd0 sd gk0 snd0 vdd pmos_rvt l=40n nfin=1
Rd0 vdd snd0 {8k*rscale}
Nd1 sd gk1 snd1 vdd pmos_rvt l=40n nfin=2
Rd1 vdd snd1 {4k*rscale}
Nd2 sd gk2 snd2 vdd pmos_rvt l=40n nfin=4
Rd2 vdd snd2 {2k*rscale}
Nd3_1 sd gk3 snd3_1 vdd pmos_rvt l=40n nfin=2
Rd3_1 vdd snd3_1 {4k*rscale}
Nd3_2 sd gk3 snd3_2 vdd pmos_rvt l=40n nfin=2
Rd3_2 vdd snd3_2 {4k*rscale}
Nd3_3 sd gk3 snd3_3 vdd pmos_rvt l=40n nfin=2
Rd3_3 vdd snd3_3 {4k*rscale}
Nd3_4 sd gk3 snd3_4 vdd pmos_rvt l=40n nfin=2
Rd3_4 vdd snd3_4 {4k*rscale}
Ndc sd2 pl sndc vdd pmos_rvt l=40n nfin=16
Rdc vdd sndc {0.5k*rscale}
Nd0c sd2 gk0 snd0c vdd pmos_rvt l=40n nfin=1
Rd0c vdd snd0c {8k*rscale}
Nd1c sd2 gk1 snd1c vdd pmos_rvt l=40n nfin=2
Rd1c vdd snd1c {4k*rscale}
Nd2c sd2 gk2 snd2c vdd pmos_rvt l=40n nfin=4
Rd2c vdd snd2c {2k*rscale}
Nd3c sd2 gk3 snd3c vdd pmos_rvt l=40n nfin=8
Rd3c vdd snd3c {1k*rscale}
Ndg  sd  g4b sd2 vdd pmos_slvt l=20n nfin=16
Xdi1 vss vdd dn dnb INVx2_ASAP7_75t_R
Xdi2 vss vdd dnb dnd INVx2_ASAP7_75t_R
Nds1 vn  dnb sd vdd pmos_slvt l=20n nfin=8
Nds2 dmd dnd sd vdd pmos_slvt l=20n nfin=8
Ndd  dmd dmd vss vss nmos_slvt l=40n nfin=10
* ---- Cp: a rising and a falling MOS capacitance on each of vp and vn
Ncpn xcpn vp vss vss nmos_slvt l=500n nfin=13
Rcpn xcpn vss {1*rscale}
Ncpp vp vdd xcpp vss nmos_slvt l=500n nfin=13
Rcpp xcpp vp {1*rscale}
Ncnn xcnn vn vss vss nmos_slvt l=500n nfin=13
Rcnn xcnn vss {1*rscale}
Ncnp vn vdd xcnp vss nmos_slvt l=500n nfin=13
Rcnp xcnp vn {1*rscale}
* ---- reset to the replica level vr
Xri  vss vdd rst_pac rstb INVx1_ASAP7_75t_R
Nrpn vp rst_pac vr vss nmos_slvt l=20n nfin=4
Nrpp vp rstb    vr vdd pmos_slvt l=20n nfin=4
Nrnn vn rst_pac vr vss nmos_slvt l=20n nfin=4
Nrnp vn rstb    vr vdd pmos_slvt l=20n nfin=4
Nrl vr pl snrl vdd pmos_rvt l=40n nfin=2
Rrl vdd snrl {4k*rscale}
Nrep_1 vr vr vss vss nmos_lvt l=700n nfin=2 m=3
Nrep_2 vr vr vss vss nmos_lvt l=700n nfin=2 m=3
Nrep_3 vr vr vss vss nmos_lvt l=700n nfin=2 m=3
Nrep_4 vr vr vss vss nmos_lvt l=700n nfin=2 m=3
Nrep_5 vr vr vss vss nmos_lvt l=700n nfin=2 m=3
Nrep_6 vr vr vss vss nmos_lvt l=700n nfin=2 m=3
Nrep_7 vr vr vss vss nmos_lvt l=700n nfin=2 m=3
Nrep_8 vr vr vss vss nmos_lvt l=700n nfin=2 m=3
Nrep_9 vr vr vss vss nmos_lvt l=700n nfin=2 m=3
Ccv  vr vss {100f*cscale}
* keepers: a DC path from vp and vn to vr while the reset switches are off
Rkp  vp vr {100meg*rscale}
Rkn  vn vr {100meg*rscale}
* ---- estimated wire loads
Cw1  nb1 vss {cwire}
Cw2  pl vss {cwire}
Cw3  g0b vss {cwire}
Cw4  g1b vss {cwire}
Cw5  g2b vss {cwire}
Cw6  g3b vss {cwire}
Cw7  g4b vss {cwire}
Cw8  gk0 vss {cwire}
Cw9  gk1 vss {cwire}
Cw10 gk2 vss {cwire}
Cw11 gk3 vss {cwire}
Cw12 su2 vss {cwire}
Cw25 sd2 vss {cwire}
Cw27 xcpn vss {cwire}
Cw28 xcpp vss {cwire}
Cw29 xcnn vss {cwire}
Cw30 xcnp vss {cwire}

Cw13 su vss {cwire}
Cw14 sd vss {cwire}
Cw15 upb vss {cwire}
Cw16 upd vss {cwire}
Cw17 dnb vss {cwire}
Cw18 dnd vss {cwire}
Cw19 dmu vss {cwire}
Cw20 dmd vss {cwire}
Cw21 rstb vss {cwire}
Cw22 vr vss {cwire}
Cw23 vp vss {cwire}
Cw24 vn vss {cwire}
Cw31_1 snlb4_1 vss {cwire}
Cw31_2 snlb4_2 vss {cwire}
Cw31_3 snlb4_3 vss {cwire}
Cw31_4 snlb4_4 vss {cwire}
Cw31_5 snlb4_5 vss {cwire}
Cw31_6 snlb4_6 vss {cwire}
Cw31_7 snlb4_7 vss {cwire}
Cw31_8 snlb4_8 vss {cwire}
Cw32 snub1 vss {cwire}
Cw33 snub2 vss {cwire}
Cw34 snub3 vss {cwire}
Cw35 snub4 vss {cwire}
Cw36 snub5 vss {cwire}
Cw37 snub6 vss {cwire}
Cw38 snub7 vss {cwire}
Cw39 snub8 vss {cwire}
Cw40 snu0 vss {cwire}
Cw41 snu1 vss {cwire}
Cw42 snu2 vss {cwire}
Cw43 snu3_1 vss {cwire}
Cw44 snu3_2 vss {cwire}
Cw45 snu3_3 vss {cwire}
Cw46 snu3_4 vss {cwire}
Cw47 snuc vss {cwire}
Cw48 snu0c vss {cwire}
Cw49 snu1c vss {cwire}
Cw50 snu2c vss {cwire}
Cw51 snu3c vss {cwire}
Cw52 sndb1 vss {cwire}
Cw53 sndb2 vss {cwire}
Cw54 sndb3 vss {cwire}
Cw55 sndb4 vss {cwire}
Cw56 sndb5 vss {cwire}
Cw57 sndb6 vss {cwire}
Cw58 sndb7 vss {cwire}
Cw59 sndb8 vss {cwire}
Cw60 snd0 vss {cwire}
Cw61 snd1 vss {cwire}
Cw62 snd2 vss {cwire}
Cw63 snd3_1 vss {cwire}
Cw64 snd3_2 vss {cwire}
Cw65 snd3_3 vss {cwire}
Cw66 snd3_4 vss {cwire}
Cw67 sndc vss {cwire}
Cw68 snd0c vss {cwire}
Cw69 snd1c vss {cwire}
Cw70 snd2c vss {cwire}
Cw71 snd3c vss {cwire}
Cw72 snrl vss {cwire}
.ends pac
