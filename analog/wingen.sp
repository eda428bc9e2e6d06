* wingen: window generator and pump/PAC clocks of Eclap
*
* Technique: "A Dividerless PLL With Low Power and Low Reference Spur by
* Aperture-Phase Detector and Phase-to-Analog Converter", section III-D: two identical
* delay cells make the APD's window, whose middle is the reference edge that the APD
* compares the ring with; the reference edge delayed further gives the pump's
* complementary pulse pair (made symmetric by a latch), after the PAC has settled, and
* the PAC's reset after the pulse. One change from there: the edge in the middle of
* the window is refd (ref_buf through the first cell), which the top joins to the
* reference inputs of the APD and of the aid PFD.
*
* Ports: ref_buf (buffered reference), vc (delay bias of the pulse and reset cells; at
* the top tied to vbn, the gate of ibias's unit NMOS diode, so their starved stages
* follow the bias current; the window cells do not use it), win
* (APD window, high = open), refd (the window's centre edge), pul, pulb (the pump
* pulse, T_d wide, and its complement), rst_pac (high = reset the PAC), pg (pump
* gate: high lets the pump pulse through; low holds ps high, so that no pump pulse
* starts; the benches of the main path alone tie it to the supply), vdd, vss.
*
* Delay cell (window cells w1, w2; pulse chain c1-c6; reset chain f1, f2). Four
* inversions, so a cell does not invert:
*   x   a starved inverter: its NMOS in series with a starving NMOS (gate vc, l=40n),
*       loaded by an NMOS capacitor (gate on x, channel on cst); in the window cells a
*       plain inverter (no starving device, below);
*   x2  an inverter (_a);
*   y   the slow stage (_w), loaded by a larger NMOS capacitor (_d);
*   out an output inverter (_b).
* On a rising input x falls through the starving device and y falls through the slow
* stage's NMOS: the timed transitions are those of a rising input, the edge that every
* output of the block is timed from (the reset chain inverts ref_buf first, so it
* times the falling edge of ref_buf). A falling input passes faster: x rises through
* its unstarved PMOS. The reference's bias current rises with absolute temperature, so
* the starved delay falls with temperature while plain gates slow down; with the
* starved part near a fifth of the cell's delay the two drifts cancel at typical
* (failure note "wingen: purely starved delays followed the bias current over
* temperature"). That compensation is kept in the pulse and reset cells (T_d) only.
* The window cells are unstarved: with their starving device (one instance, m = 4, on
* vbn) refd and the window hung on ibias's current, whose mismatch (the core's and
* mirrors' weak-inversion devices, each one instance) moved refd by 5.6 ps and the
* width by 10.9 ps one sigma at tt, 16.7 and 32.8 ps at ff, -40 C (mismatch budget,
* below; failure note "wingen: refd and the window hung on the bias current's
* mismatch"). A starved share small enough to meet 2 ps would no longer compensate
* anything. The window's temperature compensation is replaced by none: its cells
* follow plain gates, and the width drifts with them (-40 to 125 C: figures below),
* inside the window_width row at every corner. Few stages, each loaded by a MOS
* capacitor several times its wire load, keep the wire share of the delay small
* (failure note "wingen: a window of inverter chains moved 26 % with the wire load
* doubled"); MOS capacitors, not ideal ones, make the delay follow the device corners
* rather than cscale.
*
* Sizes (all rvt, l = 20n except the starving devices; P + N fins):
*   Window cells w1, w2 (identical), about 50 ps each at typical (timing plan of the
*     design notes), so that the window, two of them, can stay below one ring period
*     at 7 GHz (142.85 ps, the specification's window_width) at every corner: x
*     inverter 2 + 2 (no starving device); capacitor on x 3 x 4 fins (about 0.7 fF);
*     x2 stage 3 + 3; y stage 3 + 3, its NMOS (the timed falling edge of y) drawn as
*     three 1-fin instances in parallel (Nn_w1_w0-w2), so that their three offsets
*     average: as one 3-fin device it gave 0.055 ps a mV of refd at tt with the
*     starving device (run build/sens/before_tt25, below) and 0.064 without it (run
*     build/sens/src1_tt25); three instances 0.024 each, 0.041 together; capacitor
*     on y 21 x 4 fins (about 4.5 fF; 14 with the starving device; 21 brings the
*     width at tt, 25 C back to 92.8 ps: 18, with the slow NMOS still one device, gave
*     86.9 ps, run build/sens/src1_tt25 of benches/refpath_sens.py); output 3 + 3,
*     the drive that t1 needs for the next cell and the refd gate.
*   Pulse and reset cells c1-c6, f1, f2 (identical), about a quarter of T_d each
*     (0.26 ns at typical by the timing plan): starved inverter 2 + 2 with a starving
*     NMOS of one unit (2 fins, about I0); capacitor on x 2 x 4 fins; x2 stage 2 + 2;
*     slow y stage of a 1-fin PMOS and two 1-fin NMOS in series (half the pull-down of
*     one fin, for the timed falling edge of y); capacitor on y 42 x 4 fins; output
*     2 + 2.
*   Taps: t0 is ref_buf through two 2 + 2 inverters, so the window opens on an edge
*     driven like a cell output. The three taps carry the same gates: t0 the input of
*     w1 and one input of gw, t1 the input of w2 and one input of gr, t2 a dummy cell
*     input (2 + 2, dm) and the inverter t2i (3 + 3), so both window cells see the
*     same load.
*   win = t0 AND NOT t2: NAND gw (3 fins, t0 on the input next to the output) and a
*     4 + 4 driver. refd = t1 through the same NAND (gr, its other input tied to vdd)
*     and the same driver, so refd follows t1 as win's rise follows t0. win's close
*     passes one more inverter (t2i) and the NAND's other input; measured, refd sits
*     1.3 to 3.2 ps after win's middle (refd_off_ps, figures below).
*   Pump pulse: ps = NAND(k1, NOT k5, pg) (2 fins, k5 inverted by k5i; pg's NMOS at the
*     foot of the stack, since pg is held through a cycle): low from k1's rise
*     to k5's, so pul starts one cell after ref_buf, once the APD's pulses are over and
*     the PAC holds, and T_d is the delay of cells 2 to 5. pul is three inversions of ps
*     (pt1 2 fins, pt2 3 fins, driver 6 fins); pulb two inversions and a transmission
*     gate that is always on (pc1 4 fins, gate 4 + 4, driver 6 fins) in place of the
*     third inversion's delay. A latch of two 1-fin inverters across yt and yc pulls
*     the two paths into step, so pul and pulb cross together. The 6 + 6 fin drivers
*     each drive 22 fins of the pump's gates (its four steering-switch drivers and its
*     track-and-hold gates; 4 fF stand-ins in the benches).
*   PAC reset: rst_pac = k6 OR (NOT ref_buf AND NOT f2). It rises with k6, one cell
*     after pul falls, and ends at the later of k6's fall (the falling edge of ref_buf
*     through six cells, on their fast path) and f2's rise (two timed cell delays
*     after ref_buf falls, through rfb, f1 and f2): +1.5 to +2.5 ns at typical by the
*     timing plan. Gates rfb, f2i, k6i, rq, rr and rst1 2 fins; rst2 3 fins into the
*     PAC's reset switches (4 + 4 fins of NMOS gate and a kit INVx1; 3 fF in the
*     benches).
*
* Loads. ref_buf: three 2 + 2 fin inputs (the t0 rebuffer, c1, rfb). vc: the gates
* of the starving devices, 16 fins of l=40n NMOS (eight cells of 2 fins). win: the
* APD (14 fins: its two input gates, its window delay chain and its hold gate). refd:
* the APD's reference input (2 + 2) and the aid PFD's (2 + 2). pul, pulb: 22 fins of
* the pump each. rst_pac: the PAC's reset switches. {cwire} on every local net and on
* each output.
*
* Known limitations (bench window figures below; mismatch budget below).
*   T_d is four cell delays, an absolute time that nothing matches to T_ref or trims:
*     over the corners T_d / T_ref ran from 0.2322 (ff, 125 C) to 0.2992 (ss, -40 C),
*     0.2565 at tt, 25 C, against the 0.247 to 0.273 of the specification's stretch
*     row pulse_width. The loop gain is proportional to T_d / T_ref. With mismatch
*     its one sigma is 0.020 of T_ref at tt and 0.044 at ff, -40 C, 94 to 97 % of it
*     from ibias's current, which every starved pulse cell copies (budget below):
*     wingen cannot reduce that share without giving up the pulse chain's temperature
*     compensation; a better-matched ibias could (its core Nm1-Nm4 and copy Nm5 are
*     single weak-inversion instances).
*   rst_pac's end is timed from the falling edge of ref_buf, so it depends on the
*     reference's duty cycle. The pulse chain does too: the rising edge must be through
*     cell 6 before ref_buf falls, or the faster falling edge catches it, which cuts
*     pul short and starts rst_pac at ref_buf's fall. Every bench drives a 50 %
*     reference; none varies the duty cycle.
*   At tt, 25 C, 7 GHz, win spans -48.5 to +44.4 ps around refd (bench window:
*     win_rise_ps and win_fall_ps less refd_ps); the APD takes edges over a narrower
*     range (see apd.sp).
*   The unstarved window is narrower when cold and wider when hot than the former
*     compensated one (tt, -40 C: 87.5 ps against 94.5 ps; ff, -40 C: 75.2 against
*     85.2 ps; ss, 125 C: 119.3 against 113.5 ps), so the APD's capture is narrower
*     at the cold points and on its late side. Bench apd with this window (`signoff
*     sim signoff/eclap.toml apd --corner ff --at chan=28 --at temp=T -j 1`, this
*     branch, runs build/signoff/apd_ff28 and apd_ff28_cold): ff, 25 C capture -45.0
*     to +35.0 ps, -40 C -45.1 to +34.9 ps (half-width 40.0 ps both, wrong_sign_n 0,
*     lock_diff -2.04 and -1.89 ps), against -45.0 to +45.0 ps in analog/apd.sp's
*     header for the former window (its run build/signoff/apd_ff28). tt, -40 C (run
*     apd_tt28_cold): -45.0 to +45.0 ps (half-width 45.0, wrong_sign_n 0), the former
*     window in the same bench -55.0 to +45.0 ps (half-width 50.0; run
*     apd_tt28_cold_before, commit 6a6cc96's wingen and refbuf). The
*     aid and model benches have not been rerun with this window; the aid loop's
*     dead zone (analog/dzc.sp, a starved delay, so likely wider when cold; not
*     measured there) must stay narrower than the capture half-width.
*
* Simulator aid, not part of the circuit that would be drawn: Rst (1 ohm x rscale)
* from cst to vss. All the block's MOS capacitors have their channel (drain) on cst:
* a kit MOS device with drain and source on one node leaves internal nodes of its
* model without a DC path, and ngspice's operating point was singular, then failed at
* -40 C (failure note "wingen: MOS capacitors with drain and source on one node"). In
* a drawn block drain, source and bulk join vss directly. Effect: no DC current flows
* in it (the capacitors pass only displacement current and gate leakage); it adds
* 1 ohm in series with capacitors driven through kilohms, and the switching currents
* that meet in it lift cst by at most tens of microvolts (1 ohm times tens of
* microamperes, an estimate, not simulated apart).
*
* Figures (bench window, `signoff sim signoff/eclap.toml window --corner C -j 1 --out
* build/signoff/window_C`, each corner at -40, 25 and 125 C; schematic: transistors
* with estimated wire loads; this design, this branch, the circuit of commit c6b0e38,
* uncommitted at the run; times in ps from ref_buf's rising half-swing crossing):
*                      tt                      ss                      ff
*   temp (C)     -40     25     125     -40     25     125     -40     25     125
*   width_ps    87.47  92.84  98.28  106.62 113.36 119.33  75.15  79.45  84.34
*   td_ratio    0.2593 0.2565 0.2549  0.2992 0.2978 0.2950  0.2372 0.2335 0.2322
*   refd_ps     68.36  72.84  77.29   85.75  91.49  96.34  57.04  60.62  64.57
*   refd_off_ps  1.93   2.07   2.23    2.79   3.02   3.20   1.34   1.43   1.54
*   win_rise_ps 22.70  24.35  25.92   29.64  31.79  33.48  18.13  19.46  20.87
*   win_fall_ps 110.2  117.2  124.2   136.3  145.1  152.8   93.3   98.9  105.2
*   rst_end_margin_ns
*                1.444  1.396  1.335   1.261  1.206  1.142  1.506  1.514  1.471
*   wingen_iavg_ua
*                19.9   20.2   21.6    16.7   16.9   17.9   24.4   24.8   26.5
* width_prev_ps equals width_ps at every point (start-up check); the pul/pulb skew is
* 0.14 to 0.89 ps. The window_width row (at most 142.85 ps) is met at all nine
* points, by 23.5 ps at the widest (ss, 125 C). The former design (the compensated
* window, commit 6a6cc96, same bench at tt, run build/signoff/window_tt_before): width
* 94.54, 93.01, 94.11 ps and refd_off_ps 1.77, 2.00, 2.21 ps at -40, 25, 125 C; T_d /
* T_ref as now (the pulse chain is unchanged); the other corners as in the bench's own
* header (ss 109.95 to 113.49 ps, ff 81.14 to 85.19 ps).
*
* Mismatch budget (12 mV one sigma a transistor instance, the specification's; run:
* `python3 benches/refpath_sens.py --corner C --temp T --out build/sens/after_CT
* --no-td --stop 0.8n --seeds 1,2,3,4,5,6,7,8 --devices REGEX`, this branch; method in
* that script: ibias + refbuf + wingen with the window bench's source and loads, the
* APD replaced by its input gate load, one device offset by +12 mV a run, times from
* ref_in; schematic). Figures: ps per mV of each group (root sum over its devices)
* and its share of the variance; w2 is taken equal to w1 for the width (eight seeds
* of all devices at once gave refd and width within 0.4 ps of the linear sums at the
* three points):
*                           refd from ref_in                width
*                     tt 25     ff -40    ss 125     tt 25     ff -40    ss 125
*   refbuf a1         .034 10%  .032 16%  .036  6%   -         -         -
*   refbuf a2-a4      .044 16%  .030 14%  .065 18%   -         -         -
*   t0 rebuffer       .035 10%  .022  7%  .053 12%   -         -         -
*   w1 x stage        .046 18%  .031 15%  .066 19%   .065 29%  .047 27%  .095 31%
*   w1 x2             .021  4%  .014  3%  .031  4%   .029  6%  .019  5%  .041  6%
*   w1 slow NMOS x3   .034  9%  .024  9%  .047 10%   .046 14%  .033 13%  .065 14%
*   w1 capacitor _d   .034 10%  .032 16%  .036  6%   .048 15%  .041 21%  .053 10%
*   w1 output _b      .038 12%  .026 11%  .053 12%   .054 20%  .041 20%  .075 19%
*   gr + refd driver  .036 11%  .024  9%  .053 13%   -         -         -
*   gw, win, t2i, dm  -         -         -          .049 16%  .033 13%  .075 19%
*   ibias (vbn)       .001  0%  .000  0%  .000  0%   .001  0%  .000  0%  .000  0%
*   one sigma (ps)    1.32      0.96      1.81       1.46      1.08      2.04
* ("w1 x stage": Nn_w1, Np_w1, Nn_w1_c; "-": below 0.5 % of the variance; for the
* width each w1 group counts twice, w1 and w2; "ibias": Nm0 and Nm5, which move vbn
* most; every ibias offset reaches wingen through vbn only, and the seeds drew all
* of ibias's devices.) The other temperatures, the same
* command without --seeds: one sigma of refd 1.26 ps (tt, -40 C), 1.29 (tt, 125 C),
* 1.75 (ss, -40 C), 1.04 (ff, 125 C); of the width 1.42, 1.49, 2.03, 1.20 ps. With
* the widest point's nominal (119.33 ps, ss, 125 C) three sigma (6.1 ps) stays 17 ps
* inside window_width. The former design, the same method (runs
* build/sens/before_tt25, before_ff-40 and before_ss125 on commit 6a6cc96, every
* device of refbuf, ibias's Nm0-Nm5 and the relevant wingen ones): refd 5.56 ps at
* tt, 25 C (ibias 0.43 ps a mV together, 85 %: Nm5 0.25, Nm2 0.20, Nm3 0.19, Nm4
* 0.16, Nm1 0.10, Nm0 0.08; Nn_w1_st 0.13, 7 %; refbuf's one-device Nn1 0.069) and
* 16.70 ps at ff, -40 C (ibias 1.33 ps a mV, 91 %; Nn_w1_st 0.41, 9 %); 2.36 ps at
* ss, 125 C (ibias 0.10 ps a mV, 27 %; the one-device slow NMOS Nn_w1_w 0.076, 15 %;
* refbuf's Nn1 0.072, 13 %); width 10.9, 32.8 and 3.3 ps (ibias 94, 95 and 60 %; at
* ss without the gates gw, win, t2i, dm, which that run left out).
* T_d (the pulse chain, unchanged; runs before_tt25, before_ff-40, before_ss125; the
* four cells c2-c5 taken equal to c3): one sigma 78 ps, 0.020 of T_ref, at tt, 25 C,
* 177 ps, 0.044 of T_ref, at ff, -40 C and 31 ps, 0.008, at ss, 125 C (there ibias
* 1.9 ps a mV, 55 %, the cells 1.7, 45 %). ibias 6.3 and 14.6 ps a mV at tt and ff
* (94 and 97 %; Nm5 3.3 and 8.2, Nm3 -3.4 and -7.4, Nm2 2.7 and 6.2, Nm4 2.3 and
* 5.4, Nm1 -1.7 and -3.6, Nm0 -1.4 and -3.2); the four cells c2-c5 1.6 and 2.5 ps a
* mV together (6 and 3 %; in one cell the slow stage's first NMOS _w0
* 0.52 and 0.42, the starving device 0.44 and 1.11, the capacitor -0.27); the pulse
* gates 0.1. The 20 seeds of bench detpump (the former, order-keyed draw of
* benches/mismatch.py) gave T_d / T_ref 0.238 to 0.330 at tt
* (failure note "detpump: mismatch moves wingen's T_d and refd a long way").
*
* Devices: 182 transistors (the pump gate's pg input two more; before it 180; the compensated design 178: two starving devices out,
* four slow-stage instances in).

.subckt wingen ref_buf vc win refd pul pulb rst_pac pg vdd vss
* window taps: t0 (ref_buf rebuffered like a cell output), t1, t2
Nn_t0a r0b ref_buf vss vss nmos_rvt l=20n nfin=2
Np_t0a r0b ref_buf vdd vdd pmos_rvt l=20n nfin=2
Nn_t0b t0 r0b vss vss nmos_rvt l=20n nfin=2
Np_t0b t0 r0b vdd vdd pmos_rvt l=20n nfin=2
Np_w1 x_w1 t0 vdd vdd pmos_rvt l=20n nfin=2
Nn_w1 x_w1 t0 vss vss nmos_rvt l=20n nfin=2
Nn_w1_c cst x_w1 vss vss nmos_rvt l=20n nfin=4 m=3
Nn_w1_a x2_w1 x_w1 vss vss nmos_rvt l=20n nfin=3
Np_w1_a x2_w1 x_w1 vdd vdd pmos_rvt l=20n nfin=3
Np_w1_w y_w1 x2_w1 vdd vdd pmos_rvt l=20n nfin=3
Nn_w1_w0 y_w1 x2_w1 vss vss nmos_rvt l=20n nfin=1
Nn_w1_w1 y_w1 x2_w1 vss vss nmos_rvt l=20n nfin=1
Nn_w1_w2 y_w1 x2_w1 vss vss nmos_rvt l=20n nfin=1
Nn_w1_d cst y_w1 vss vss nmos_rvt l=20n nfin=4 m=21
Nn_w1_b t1 y_w1 vss vss nmos_rvt l=20n nfin=3
Np_w1_b t1 y_w1 vdd vdd pmos_rvt l=20n nfin=3
Np_w2 x_w2 t1 vdd vdd pmos_rvt l=20n nfin=2
Nn_w2 x_w2 t1 vss vss nmos_rvt l=20n nfin=2
Nn_w2_c cst x_w2 vss vss nmos_rvt l=20n nfin=4 m=3
Nn_w2_a x2_w2 x_w2 vss vss nmos_rvt l=20n nfin=3
Np_w2_a x2_w2 x_w2 vdd vdd pmos_rvt l=20n nfin=3
Np_w2_w y_w2 x2_w2 vdd vdd pmos_rvt l=20n nfin=3
Nn_w2_w0 y_w2 x2_w2 vss vss nmos_rvt l=20n nfin=1
Nn_w2_w1 y_w2 x2_w2 vss vss nmos_rvt l=20n nfin=1
Nn_w2_w2 y_w2 x2_w2 vss vss nmos_rvt l=20n nfin=1
Nn_w2_d cst y_w2 vss vss nmos_rvt l=20n nfin=4 m=21
Nn_w2_b t2 y_w2 vss vss nmos_rvt l=20n nfin=3
Np_w2_b t2 y_w2 vdd vdd pmos_rvt l=20n nfin=3
* dummy load on t2, equal to the input of a cell
Np_dm dm t2 vdd vdd pmos_rvt l=20n nfin=2
Nn_dm dm t2 vss vss nmos_rvt l=20n nfin=2
Nn_t2i t2b t2 vss vss nmos_rvt l=20n nfin=3
Np_t2i t2b t2 vdd vdd pmos_rvt l=20n nfin=3
* win = t0 AND NOT t2; refd = t1 through the same NAND and driver
Nn_gw_0 gw t0 gw_s1 vss nmos_rvt l=20n nfin=3
Np_gw_0 gw t0 vdd vdd pmos_rvt l=20n nfin=3
Nn_gw_1 gw_s1 t2b vss vss nmos_rvt l=20n nfin=3
Np_gw_1 gw t2b vdd vdd pmos_rvt l=20n nfin=3
Nn_win win gw vss vss nmos_rvt l=20n nfin=4
Np_win win gw vdd vdd pmos_rvt l=20n nfin=4
Nn_gr_0 gr t1 gr_s1 vss nmos_rvt l=20n nfin=3
Np_gr_0 gr t1 vdd vdd pmos_rvt l=20n nfin=3
Nn_gr_1 gr_s1 vdd vss vss nmos_rvt l=20n nfin=3
Np_gr_1 gr vdd vdd vdd pmos_rvt l=20n nfin=3
Nn_refd refd gr vss vss nmos_rvt l=20n nfin=4
Np_refd refd gr vdd vdd pmos_rvt l=20n nfin=4
* pump pulse chain: six equal cells from ref_buf; pul from cell 1 to cell 5
Np_c1 x_c1 ref_buf vdd vdd pmos_rvt l=20n nfin=2
Nn_c1 x_c1 ref_buf s_c1 vss nmos_rvt l=20n nfin=2
Nn_c1_st s_c1 vc vss vss nmos_rvt l=40n nfin=2
Nn_c1_c cst x_c1 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_c1_a x2_c1 x_c1 vss vss nmos_rvt l=20n nfin=2
Np_c1_a x2_c1 x_c1 vdd vdd pmos_rvt l=20n nfin=2
Np_c1_w y_c1 x2_c1 vdd vdd pmos_rvt l=20n nfin=1
Nn_c1_w0 y_c1 x2_c1 c1_w0 vss nmos_rvt l=20n nfin=1
Nn_c1_w1 c1_w0 x2_c1 vss vss nmos_rvt l=20n nfin=1
Nn_c1_d cst y_c1 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_c1_b k1 y_c1 vss vss nmos_rvt l=20n nfin=2
Np_c1_b k1 y_c1 vdd vdd pmos_rvt l=20n nfin=2
Np_c2 x_c2 k1 vdd vdd pmos_rvt l=20n nfin=2
Nn_c2 x_c2 k1 s_c2 vss nmos_rvt l=20n nfin=2
Nn_c2_st s_c2 vc vss vss nmos_rvt l=40n nfin=2
Nn_c2_c cst x_c2 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_c2_a x2_c2 x_c2 vss vss nmos_rvt l=20n nfin=2
Np_c2_a x2_c2 x_c2 vdd vdd pmos_rvt l=20n nfin=2
Np_c2_w y_c2 x2_c2 vdd vdd pmos_rvt l=20n nfin=1
Nn_c2_w0 y_c2 x2_c2 c2_w0 vss nmos_rvt l=20n nfin=1
Nn_c2_w1 c2_w0 x2_c2 vss vss nmos_rvt l=20n nfin=1
Nn_c2_d cst y_c2 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_c2_b k2 y_c2 vss vss nmos_rvt l=20n nfin=2
Np_c2_b k2 y_c2 vdd vdd pmos_rvt l=20n nfin=2
Np_c3 x_c3 k2 vdd vdd pmos_rvt l=20n nfin=2
Nn_c3 x_c3 k2 s_c3 vss nmos_rvt l=20n nfin=2
Nn_c3_st s_c3 vc vss vss nmos_rvt l=40n nfin=2
Nn_c3_c cst x_c3 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_c3_a x2_c3 x_c3 vss vss nmos_rvt l=20n nfin=2
Np_c3_a x2_c3 x_c3 vdd vdd pmos_rvt l=20n nfin=2
Np_c3_w y_c3 x2_c3 vdd vdd pmos_rvt l=20n nfin=1
Nn_c3_w0 y_c3 x2_c3 c3_w0 vss nmos_rvt l=20n nfin=1
Nn_c3_w1 c3_w0 x2_c3 vss vss nmos_rvt l=20n nfin=1
Nn_c3_d cst y_c3 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_c3_b k3 y_c3 vss vss nmos_rvt l=20n nfin=2
Np_c3_b k3 y_c3 vdd vdd pmos_rvt l=20n nfin=2
Np_c4 x_c4 k3 vdd vdd pmos_rvt l=20n nfin=2
Nn_c4 x_c4 k3 s_c4 vss nmos_rvt l=20n nfin=2
Nn_c4_st s_c4 vc vss vss nmos_rvt l=40n nfin=2
Nn_c4_c cst x_c4 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_c4_a x2_c4 x_c4 vss vss nmos_rvt l=20n nfin=2
Np_c4_a x2_c4 x_c4 vdd vdd pmos_rvt l=20n nfin=2
Np_c4_w y_c4 x2_c4 vdd vdd pmos_rvt l=20n nfin=1
Nn_c4_w0 y_c4 x2_c4 c4_w0 vss nmos_rvt l=20n nfin=1
Nn_c4_w1 c4_w0 x2_c4 vss vss nmos_rvt l=20n nfin=1
Nn_c4_d cst y_c4 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_c4_b k4 y_c4 vss vss nmos_rvt l=20n nfin=2
Np_c4_b k4 y_c4 vdd vdd pmos_rvt l=20n nfin=2
Np_c5 x_c5 k4 vdd vdd pmos_rvt l=20n nfin=2
Nn_c5 x_c5 k4 s_c5 vss nmos_rvt l=20n nfin=2
Nn_c5_st s_c5 vc vss vss nmos_rvt l=40n nfin=2
Nn_c5_c cst x_c5 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_c5_a x2_c5 x_c5 vss vss nmos_rvt l=20n nfin=2
Np_c5_a x2_c5 x_c5 vdd vdd pmos_rvt l=20n nfin=2
Np_c5_w y_c5 x2_c5 vdd vdd pmos_rvt l=20n nfin=1
Nn_c5_w0 y_c5 x2_c5 c5_w0 vss nmos_rvt l=20n nfin=1
Nn_c5_w1 c5_w0 x2_c5 vss vss nmos_rvt l=20n nfin=1
Nn_c5_d cst y_c5 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_c5_b k5 y_c5 vss vss nmos_rvt l=20n nfin=2
Np_c5_b k5 y_c5 vdd vdd pmos_rvt l=20n nfin=2
Np_c6 x_c6 k5 vdd vdd pmos_rvt l=20n nfin=2
Nn_c6 x_c6 k5 s_c6 vss nmos_rvt l=20n nfin=2
Nn_c6_st s_c6 vc vss vss nmos_rvt l=40n nfin=2
Nn_c6_c cst x_c6 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_c6_a x2_c6 x_c6 vss vss nmos_rvt l=20n nfin=2
Np_c6_a x2_c6 x_c6 vdd vdd pmos_rvt l=20n nfin=2
Np_c6_w y_c6 x2_c6 vdd vdd pmos_rvt l=20n nfin=1
Nn_c6_w0 y_c6 x2_c6 c6_w0 vss nmos_rvt l=20n nfin=1
Nn_c6_w1 c6_w0 x2_c6 vss vss nmos_rvt l=20n nfin=1
Nn_c6_d cst y_c6 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_c6_b k6 y_c6 vss vss nmos_rvt l=20n nfin=2
Np_c6_b k6 y_c6 vdd vdd pmos_rvt l=20n nfin=2
Nn_k5i k5b k5 vss vss nmos_rvt l=20n nfin=2
Np_k5i k5b k5 vdd vdd pmos_rvt l=20n nfin=2
Nn_ps_0 ps k1 ps_s1 vss nmos_rvt l=20n nfin=2
Np_ps_0 ps k1 vdd vdd pmos_rvt l=20n nfin=2
Nn_ps_1 ps_s1 k5b ps_s2 vss nmos_rvt l=20n nfin=2
Np_ps_1 ps k5b vdd vdd pmos_rvt l=20n nfin=2
Nn_ps_2 ps_s2 pg vss vss nmos_rvt l=20n nfin=2
Np_ps_2 ps pg vdd vdd pmos_rvt l=20n nfin=2
* complementary pair: three inversions to pul, two inversions and a transmission gate to pulb, a latch across
Nn_pt1 pt1 ps vss vss nmos_rvt l=20n nfin=2
Np_pt1 pt1 ps vdd vdd pmos_rvt l=20n nfin=2
Nn_pt2 yt pt1 vss vss nmos_rvt l=20n nfin=3
Np_pt2 yt pt1 vdd vdd pmos_rvt l=20n nfin=3
Nn_pc1 pc1 ps vss vss nmos_rvt l=20n nfin=4
Np_pc1 pc1 ps vdd vdd pmos_rvt l=20n nfin=4
Nn_tg pc1 vdd yc vss nmos_rvt l=20n nfin=4
Np_tg pc1 vss yc vdd pmos_rvt l=20n nfin=4
Nn_lx1 yc yt vss vss nmos_rvt l=20n nfin=1
Np_lx1 yc yt vdd vdd pmos_rvt l=20n nfin=1
Nn_lx2 yt yc vss vss nmos_rvt l=20n nfin=1
Np_lx2 yt yc vdd vdd pmos_rvt l=20n nfin=1
Nn_pul pul yt vss vss nmos_rvt l=20n nfin=6
Np_pul pul yt vdd vdd pmos_rvt l=20n nfin=6
Nn_pulb pulb yc vss vss nmos_rvt l=20n nfin=6
Np_pulb pulb yc vdd vdd pmos_rvt l=20n nfin=6
* PAC reset: rst_pac = k6 OR (NOT ref_buf AND NOT f), f two cells after the falling ref_buf edge
Nn_rfb rfb ref_buf vss vss nmos_rvt l=20n nfin=2
Np_rfb rfb ref_buf vdd vdd pmos_rvt l=20n nfin=2
Np_f1 x_f1 rfb vdd vdd pmos_rvt l=20n nfin=2
Nn_f1 x_f1 rfb s_f1 vss nmos_rvt l=20n nfin=2
Nn_f1_st s_f1 vc vss vss nmos_rvt l=40n nfin=2
Nn_f1_c cst x_f1 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_f1_a x2_f1 x_f1 vss vss nmos_rvt l=20n nfin=2
Np_f1_a x2_f1 x_f1 vdd vdd pmos_rvt l=20n nfin=2
Np_f1_w y_f1 x2_f1 vdd vdd pmos_rvt l=20n nfin=1
Nn_f1_w0 y_f1 x2_f1 f1_w0 vss nmos_rvt l=20n nfin=1
Nn_f1_w1 f1_w0 x2_f1 vss vss nmos_rvt l=20n nfin=1
Nn_f1_d cst y_f1 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_f1_b f1 y_f1 vss vss nmos_rvt l=20n nfin=2
Np_f1_b f1 y_f1 vdd vdd pmos_rvt l=20n nfin=2
Np_f2 x_f2 f1 vdd vdd pmos_rvt l=20n nfin=2
Nn_f2 x_f2 f1 s_f2 vss nmos_rvt l=20n nfin=2
Nn_f2_st s_f2 vc vss vss nmos_rvt l=40n nfin=2
Nn_f2_c cst x_f2 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_f2_a x2_f2 x_f2 vss vss nmos_rvt l=20n nfin=2
Np_f2_a x2_f2 x_f2 vdd vdd pmos_rvt l=20n nfin=2
Np_f2_w y_f2 x2_f2 vdd vdd pmos_rvt l=20n nfin=1
Nn_f2_w0 y_f2 x2_f2 f2_w0 vss nmos_rvt l=20n nfin=1
Nn_f2_w1 f2_w0 x2_f2 vss vss nmos_rvt l=20n nfin=1
Nn_f2_d cst y_f2 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_f2_b f2 y_f2 vss vss nmos_rvt l=20n nfin=2
Np_f2_b f2 y_f2 vdd vdd pmos_rvt l=20n nfin=2
Nn_f2i f2b f2 vss vss nmos_rvt l=20n nfin=2
Np_f2i f2b f2 vdd vdd pmos_rvt l=20n nfin=2
Nn_rq_0 rq rfb rq_s1 vss nmos_rvt l=20n nfin=2
Np_rq_0 rq rfb vdd vdd pmos_rvt l=20n nfin=2
Nn_rq_1 rq_s1 f2b vss vss nmos_rvt l=20n nfin=2
Np_rq_1 rq f2b vdd vdd pmos_rvt l=20n nfin=2
Nn_k6i k6b k6 vss vss nmos_rvt l=20n nfin=2
Np_k6i k6b k6 vdd vdd pmos_rvt l=20n nfin=2
Nn_rr_0 rr k6b rr_s1 vss nmos_rvt l=20n nfin=2
Np_rr_0 rr k6b vdd vdd pmos_rvt l=20n nfin=2
Nn_rr_1 rr_s1 rq vss vss nmos_rvt l=20n nfin=2
Np_rr_1 rr rq vdd vdd pmos_rvt l=20n nfin=2
Nn_rst1 rrb rr vss vss nmos_rvt l=20n nfin=2
Np_rst1 rrb rr vdd vdd pmos_rvt l=20n nfin=2
Nn_rst2 rst_pac rrb vss vss nmos_rvt l=20n nfin=3
Np_rst2 rst_pac rrb vdd vdd pmos_rvt l=20n nfin=3
Rst cst vss {1*rscale}
* estimated wire load on every local net
Cw0 r0b vss {cwire}
Cw1 t0 vss {cwire}
Cw2 x_w1 vss {cwire}
Cw4 cst vss {cwire}
Cw5 x2_w1 vss {cwire}
Cw6 y_w1 vss {cwire}
Cw7 t1 vss {cwire}
Cw8 x_w2 vss {cwire}
Cw10 x2_w2 vss {cwire}
Cw11 y_w2 vss {cwire}
Cw12 t2 vss {cwire}
Cw13 dm vss {cwire}
Cw14 t2b vss {cwire}
Cw15 gw vss {cwire}
Cw16 gw_s1 vss {cwire}
Cw17 gr vss {cwire}
Cw18 gr_s1 vss {cwire}
Cw19 x_c1 vss {cwire}
Cw20 s_c1 vss {cwire}
Cw21 x2_c1 vss {cwire}
Cw22 y_c1 vss {cwire}
Cw23 c1_w0 vss {cwire}
Cw24 k1 vss {cwire}
Cw25 x_c2 vss {cwire}
Cw26 s_c2 vss {cwire}
Cw27 x2_c2 vss {cwire}
Cw28 y_c2 vss {cwire}
Cw29 c2_w0 vss {cwire}
Cw30 k2 vss {cwire}
Cw31 x_c3 vss {cwire}
Cw32 s_c3 vss {cwire}
Cw33 x2_c3 vss {cwire}
Cw34 y_c3 vss {cwire}
Cw35 c3_w0 vss {cwire}
Cw36 k3 vss {cwire}
Cw37 x_c4 vss {cwire}
Cw38 s_c4 vss {cwire}
Cw39 x2_c4 vss {cwire}
Cw40 y_c4 vss {cwire}
Cw41 c4_w0 vss {cwire}
Cw42 k4 vss {cwire}
Cw43 x_c5 vss {cwire}
Cw44 s_c5 vss {cwire}
Cw45 x2_c5 vss {cwire}
Cw46 y_c5 vss {cwire}
Cw47 c5_w0 vss {cwire}
Cw48 k5 vss {cwire}
Cw49 x_c6 vss {cwire}
Cw50 s_c6 vss {cwire}
Cw51 x2_c6 vss {cwire}
Cw52 y_c6 vss {cwire}
Cw53 c6_w0 vss {cwire}
Cw54 k6 vss {cwire}
Cw55 k5b vss {cwire}
Cw56 ps vss {cwire}
Cw57 ps_s1 vss {cwire}
Cw58 pt1 vss {cwire}
Cw59 yt vss {cwire}
Cw60 pc1 vss {cwire}
Cw61 yc vss {cwire}
Cw62 rfb vss {cwire}
Cw63 x_f1 vss {cwire}
Cw64 s_f1 vss {cwire}
Cw65 x2_f1 vss {cwire}
Cw66 y_f1 vss {cwire}
Cw67 f1_w0 vss {cwire}
Cw68 f1 vss {cwire}
Cw69 x_f2 vss {cwire}
Cw70 s_f2 vss {cwire}
Cw71 x2_f2 vss {cwire}
Cw72 y_f2 vss {cwire}
Cw73 f2_w0 vss {cwire}
Cw74 f2 vss {cwire}
Cw75 f2b vss {cwire}
Cw76 rq vss {cwire}
Cw77 rq_s1 vss {cwire}
Cw78 k6b vss {cwire}
Cw79 rr vss {cwire}
Cw80 rr_s1 vss {cwire}
Cw81 rrb vss {cwire}
Cwwin win vss {cwire}
Cwrefd refd vss {cwire}
Cwpul pul vss {cwire}
Cwpulb pulb vss {cwire}
Cwrst_pac rst_pac vss {cwire}
Cwps_s2 ps_s2 vss {cwire}
Cwpg pg vss {cwire}
.ends wingen
