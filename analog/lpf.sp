* lpf: the main loop's third-order passive filter.
*
* Topology (A Dividerless PLL With Low Power and Low Reference Spur by
* Aperture-Phase Detector and Phase-to-Analog Converter, section III-A):
*   icp --R1-- n1 --C1-- vss     the integrating branch and its stabilising zero
*   icp --C2-- vss               smooths the pump's pulses on icp
*   icp --R2-- vctl --C3-- vss   the ripple pole in front of the ring
* The pump, the aid pump and the precharge all drive icp; the ring's control
* input hangs on vctl.
*
* Loop model (model/loop_gain.py, which reads the element values below from this
* file). e is the time of the ring's rising edge minus refd (the window's centre),
* in s. Once a reference cycle the APD, PAC and pump turn e into the charge
* G_t x T_ref x e (G_t in A/s, 1 nA/ps = 1e3 A/s), a pulse of width T_d whose centre
* comes tau after refd. The filter's transimpedance, with C3 loading icp through R2:
*   Z(s) = vctl / i_icp = (1 + s R1 C1) /
*          [s C1 (1 + s R2 C3) + s C2 (1 + s R1 C1)(1 + s R2 C3) + s C3 (1 + s R1 C1)]
* and the ring (K_VCO in Hz/V, the local slope of the tuning curve at the locked
* control voltage) closes the loop around e:
*   G(s) = G_t K_VCO / f_vco x Z(s) / s x exp(-s tau) x (1 - a) / (1 - a exp(-s T_ref))
* with f_vco = N x 250 MHz and a the share of the previous cycle that the pump's
* track and hold carries into the next (the carry). The tables below take the model's
* default a = 0.09 (model/loop_gain.py, HOLD_CARRY: an estimate from the ratio of the
* pump's input gate to Cp); the carry measured on transistors is larger: 0.260 at tt
* and 0.190 at ff (bench model, pump_carry, runs build/signoff/model_tt4 and model_ff4,
* commit 61e36d9), 0.25 at ss, N = 28 (bench loop, run build/signoff/I_ss28, commit
* 7719a72, docs/failures/loop-model-agreement-ss28.md). Benches model and loop pass
* their measured carry to the model; the tables do not. Six rows recomputed with the
* measured carry (model/loop_gain.py, this branch, on the rows' own inputs; tt a =
* 0.26, N = 20 and 28; ss a = 0.25, N = 27 band 1 and N = 28; ff a = 0.19, N = 20 and
* 28): the crossover within 0.02 MHz of the table's, the margin 1.7 to 1.8 degrees
* lower at tt and ss and 0.6 lower at ff (tt N = 28: 4.63 MHz, 62.4 deg against 4.64,
* 64.1; ss N = 27 band 1: 5.20 MHz, 59.9 deg against 5.21, 61.6; ff N = 28: 3.23 MHz,
* 59.7 deg against 3.23, 60.3), cycles to 10 ps the same but at ss N = 27 (9 against
* 8).
* In the specification's terms beta = G_t / (2 pi f_vco) (A/rad) and G = beta x Z x
* 2 pi K_VCO / s; between the zero and the poles the crossover is about
* beta x 2 pi K_VCO x R1 = G_t K_VCO R1 / f_vco, the quantity that the gain trim
* holds. The poles are the roots of Z's denominator, not 1/(R1 C1 C2/(C1 + C2)) and
* 1/(R2 C3): the earlier values of this file (R1 16.5k, C1 16p, C2 0.3p, R2 13k,
* C3 0.2p) had their poles at 16.5 and 112 MHz, not at the 33 and 61 MHz that its
* header gave, and the phase peak near 2.9 MHz. The delay is the pulse centre after
* refd, not T_ref/2: a narrow pulse train holds nothing over the cycle. tau =
* 0.742 / 0.853 / 0.684 ns and T_d = 1.026 / 1.180 / 0.949 ns at tt / ss / ff
* (bench window: pul_rise_ps, pul_fall_ps, refd_ps, td_ratio). The model's sampled
* form (the real rectangular pulse, state-space over one reference cycle, exact at
* the sampling instants) gives the same crossover within 0.02 MHz and the same
* margin within 0.2 degrees for every row below, and the settling after a step.
*
* Inputs measured at each corner (schematic, estimated wire loads):
*   K_VCO: bench vco (`signoff sim signoff/eclap.toml vco --corner tt --at temp=25`,
*     ss --at temp=125, ff --at temp=-40), tuning.csv; for each channel the band
*     that the loop bench's preset may pick (benches/loop.py: the control voltage for
*     N x 250 MHz interpolated between 0.25 and 0.45 V, nearest 0.35 V; the second
*     candidate too when it lies within 25 mV of the first's distance, since the
*     preset's loaded runs can swap them) and its local slope where the curve
*     crosses N x 250 MHz (a cubic through the four nearest points). Over N = 20 to
*     28: 3.9 to 5.3 GHz/V at tt, 2.8 to 4.2 at ss, 4.4 to 6.1 at ff.
*   G_t per gain code: bench pacpump (`signoff sim signoff/eclap.toml pacpump
*     --corner C`), gt_na_ps_gK at codes 0, 8, 12, 15, 16, 20, 24 and 31, the
*     others interpolated in I_PAC units (model/loop_gain.py, gain_by_code), scaled
*     from the bench's T_d of 1.04 ns to the window bench's.
*     gt_na_ps_gK (nA/ps, bench T_d), codes 0 / 8 / 12 / 15 / 16 / 20 / 24 / 31:
*       tt  3.106 / 5.698 / 7.074 / 8.075 / 7.989 / 10.284 / 12.088 / 14.129
*       ss  3.153 / 5.565 / 6.766 / 7.603 / 7.396 /  9.108 / 10.235 / 11.199
*       ff  2.625 / 4.853 / 6.105 / 7.061 / 7.035 /  9.385 / 11.467 / 14.331
*
* Re-centring. With the earlier values a crossover of 4.5 MHz, the middle of the
* specification's 3 to 6 MHz, asked for 2.3 to 2.5 nA/ps at tt (N = 20 to 28), below
* code 0 (3.06 nA/ps with the loop's T_d): the gain range sat about 3.3 times too
* high. R1 and C1 are re-chosen; the PAC's currents are not: a range 3.3 times lower
* needs K_PAC (or the pump's
* locked current) cut by about that much, and each millivolt of pump input offset
* is 1/K_PAC picoseconds of static phase error (analog/pump.sp: 0.33 ps a mV at
* 3 mV/ps), the pump's and PAC's noise referred to the input rises as G_t falls, and
* the PAC and pump benches' figures would all move. A lower R1 also lowers its own
* noise and the ripple that the pump's pulses put on vctl.
*
* Values, and the reason for each:
*   R1 = 6 kohm    puts the trimmed codes in the middle of the range: the codes
*                  that hold the target run from about 8 (ff) to about 21 (ss), with
*                  more than 7 codes of room below and above the wanted gain at every
*                  corner, channel and band (table below).
*   C1 = 28 pF     zero at 1/(2 pi R1 C1) = 0.95 MHz, about a fifth of the crossover:
*                  with the poles below, more than 60 degrees at every corner. R1 x C1 =
*                  168 ns (264 ns before), a faster tail after a step; the precharge
*                  charges C1 through R1 and its own 4 to 8.5 kohm, (6 + 6) kohm x
*                  28 pF = 336 ns against the earlier 360 ns (docs/failures/
*                  prechg-lpf-settling.md). C1 is the largest element: an ideal
*                  capacitor here, as every R and C of the design.
*   C2 = 0.6 pF    first pole 23.9 MHz at tt (18.1 at ss, 32.9 at ff, rscale x
*                  cscale = 1.32 / 0.72): about five times the crossover; C2 takes
*                  the pump's packet (about 1 fC near lock: under 1 mV on C2 and C3).
*   R2 = 4 kohm,
*   C3 = 0.4 pF    the ripple pole, 182 MHz at tt with C3 loading icp (R2 C3 alone:
*                  99.5 MHz); |Z| at 250 MHz is 324 ohm against 430 ohm before, so the
*                  ripple at the reference is lower; C3 is 65 times the ring's control
*                  input (about 6 fF), so the ring's load does not move the pole.
*   Capacitance outside the block in the model: 20 fF on icp (drains of the pumps'
*   and the precharge's output switches), 6 fF on vctl (the ring), an estimate.
*
* Gain trim: this section and its tables describe the former trim, a count between two
* ladder codes (a fraction of the supply) at the target 2 pi x 4.75 MHz; the present trim
* counts a current step about code 7 at the target 2 pi x 4.35 MHz (analog/prechg.sp,
* rtl/eclap_seq.sv, docs/design.md), and bench model prints its codes and crossovers a
* channel (`after trim:`). Kept for the filter's choice of R1, which it explains.
* The former trim (model/loop_gain.py, trim_code). The logic knew the table of relative
* gain by code measured at tt (RELATIVE_GAIN), G_t at code 16 at tt with its T_d
* (GT_REF), R1 = 6 kohm, the channel N and its own K_VCO of the chosen band; it picks
* the usable code whose GT_REF x RELATIVE_GAIN[code] x K_VCO x R1 / (N x 250 MHz)
* lies nearest, in ratio, to TRIM_TARGET. Code 15 gives more gain than code 16
* (the MSB's copy legs reach su through Nug, docs/failures/pac-msb-step.md): the
* trim leaves code 15 out, which keeps its table monotonic. What the trim can't see
* is what the corner does to G_t x T_d x R1 at a given code: after the trim the
* crossover is about 0.96 of the target at tt, 0.69 at ff and 1.14 at ss. The
* target, 2 pi x 4.75 MHz, was chosen so that the lowest and the highest crossover
* over all corners, channels and bands lie about equally far, in ratio, inside 3 and
* 6 MHz (to within a code's step).
*
* After the trim, target 2 pi x 4.75 MHz (model/loop_gain.py: the delay model's
* crossover bw and margin pm, the sampled model's bw_s and pm_s, and the sampled
* model's reference cycles until a 30 ps phase step stays within 10 ps and 1 ps;
* room: codes left below and above the wanted gain, the smaller; band*: the preset's
* second choice; K: local K_VCO, also the trim's; G_t with the corner's own T_d). The
* model's inputs come from the schematic (transistors with estimated wire loads):
* tt (0.70 V, 25 C): vco --corner tt --at temp=25, window --corner tt --at temp=25,
*   pacpump --corner tt (the whole run)
*   N band vctl_V K_GHz/V code room G_t_nA/ps bw_MHz pm_deg bw_s_MHz pm_s_deg to10ps to1ps
*  20   8   0.398    3.90   10 10.3      6.29   4.53   64.2     4.53     64.2     9    86
*  21   7   0.305    4.15   10 10.0      6.29   4.59   64.1     4.58     64.2     9    85
*  22   7   0.361    4.49    9  9.4      5.95   4.49   64.2     4.49     64.2     9    86
*  23   6   0.339    4.72    9  9.3      5.95   4.52   64.2     4.52     64.2     9    86
*  24   6   0.393    4.56   11 10.7      6.63   4.65   64.1     4.65     64.2     9    85
*  24   5*  0.292    4.36   12 11.6      6.98   4.67   64.1     4.67     64.1     9    85
*  25   5   0.344    5.04   10  9.7      6.29   4.67   64.1     4.67     64.1     9    85
*  26   5   0.395    4.83   11 11.2      6.63   4.55   64.2     4.55     64.2     9    86
*  26   4*  0.301    4.80   11 11.3      6.63   4.52   64.2     4.52     64.2     9    86
*  27   4   0.350    5.32   10 10.1      6.29   4.57   64.1     4.57     64.2     9    86
*  28   4   0.398    5.05   12 11.7      6.98   4.64   64.1     4.64     64.2     9    85
* ss (0.665 V, 125 C): vco --corner ss --at temp=125, window --corner ss --at
*   temp=125, pacpump --corner ss (its eight gt_na_ps_gK, printed first; the run
*   was stopped after them, at the 17th of its 34 transients)
*   N band vctl_V K_GHz/V code room G_t_nA/ps bw_MHz pm_deg bw_s_MHz pm_s_deg to10ps to1ps
*  20   3   0.274    3.23   14 14.6      8.31   5.48   61.0     5.47     61.0     8    83
*  20   4*  0.432    2.80   18 13.2      9.37   5.37   61.2     5.37     61.3     8    84
*  21   3   0.344    3.69   12 12.3      7.68   5.51   60.9     5.51     61.0     8    82
*  22   2   0.286    3.54   14 14.7      8.31   5.47   61.0     5.46     61.1     8    83
*  22   3*  0.416    3.17   17 13.7      8.88   5.25   61.5     5.25     61.6     8    86
*  23   2   0.352    3.81   14 13.6      8.31   5.61   60.7     5.60     60.7     8    81
*  24   2   0.422    3.28   18 12.8      9.37   5.25   61.5     5.25     61.6     8    86
*  25   1   0.312    3.97   16 15.4      8.39   5.44   61.1     5.44     61.1     8    83
*  26   1   0.374    3.92   17 14.3      8.88   5.46   61.0     5.46     61.1     8    83
*  27   0   0.269    3.52   19 12.0      9.85   5.26   61.5     5.26     61.6     8    86
*  27   1*  0.444    3.22   21 10.3     10.66   5.21   61.6     5.21     61.7     8    86
*  28   0   0.333    4.15   17 14.1      8.88   5.38   61.2     5.38     61.3     8    84
* ff (0.735 V, -40 C): vco --corner ff --at temp=-40, window --corner ff --at
*   temp=-40, pacpump --corner ff (its eight gt_na_ps_gK, printed first; the run was
*   stopped after them, at the 19th of its 34 transients)
*   N band vctl_V K_GHz/V code room G_t_nA/ps bw_MHz pm_deg bw_s_MHz pm_s_deg to10ps to1ps
*  20  15   0.316    4.43    8  8.0      4.43   3.29   60.5     3.29     60.5    12    88
*  21  15   0.370    4.75    8  7.6      4.43   3.35   60.8     3.35     60.8    11    87
*  21  14*  0.331    4.76    8  7.6      4.43   3.36   60.8     3.36     60.8    11    87
*  22  13   0.334    4.97    8  7.7      4.43   3.35   60.7     3.35     60.8    11    87
*  22  14*  0.382    4.87    8  8.0      4.43   3.29   60.5     3.28     60.5    12    88
*  23  12   0.339    5.20    8  7.7      4.43   3.35   60.7     3.35     60.8    11    87
*  23  13*  0.383    5.04    8  8.2      4.43   3.26   60.4     3.26     60.5    12    88
*  24  11   0.326    5.28    8  8.1      4.43   3.27   60.5     3.27     60.5    12    88
*  24  12*  0.387    5.19    8  8.4      4.43   3.22   60.3     3.22     60.3    12    89
*  25  11   0.372    5.50    8  8.1      4.43   3.27   60.5     3.27     60.5    12    88
*  25  10*  0.322    5.42    8  8.4      4.43   3.23   60.3     3.23     60.3    12    89
*  26  10   0.367    5.70    8  8.2      4.43   3.26   60.4     3.26     60.5    12    88
*  27   9   0.348    5.97    8  8.0      4.43   3.28   60.5     3.28     60.5    12    88
*  28   8   0.334    6.07    8  8.4      4.43   3.23   60.3     3.23     60.3    12    89
*  28   9*  0.390    5.86    9  9.0      4.71   3.30   60.6     3.30     60.6    11    88
* Summary: tt 4.49 to 4.67 MHz, 64.1 to 64.2 deg, codes 9 to 12, room >= 9.3, 9 to 9
*   cycles to 10 ps, 85 to 86 to 1 ps; ss 5.21 to 5.61 MHz, 60.7 to 61.6 deg, codes 12
*   to 21, room >= 10.3, 8 to 8 cycles to 10 ps, 81 to 86 to 1 ps; ff 3.22 to 3.36 MHz,
*   60.3 to 60.8 deg, codes 8 to 9, room >= 7.6, 11 to 12 cycles to 10 ps, 87 to 89 to 1
*   ps.
* Settling (the sampled model, a 30 ps phase step): 8 to 12 reference cycles to stay
* within 10 ps, 81 to 89 cycles to within 1 ps (the tail of the closed-loop pole near
* the zero). The earlier filter at code 0, as the loop bench ran it (the same model
* and inputs, N = 20 and 28, each corner's first band): 4.47 to 6.08 MHz (6.08 at ss,
* N = 20, above the specification's 6 MHz), 53.1 to 64.9 degrees, 8 to 9 cycles to
* 10 ps and 71 to 92 to 1 ps. So the loop settles one cycle slower at tt (9 against
* 8), as fast at ss (8), and two to three cycles slower at ff (11 to 12 against 9),
* where its crossover falls from about 4.5 to 3.3 MHz.
* Not in the model: G_t's dependence on the icp voltage (at tt, code 16: 7.927 /
* 7.989 / 7.952 nA/ps with icp at 0.20 / 0.35 / 0.50 V, gt_na_ps_g16_v20 and _v50:
* under 1 %), the pump's saturation beyond about 40 ps (qcyc_fc_dtX), the doubled
* wire loads (not run).
* The loop on transistors with these values: bench loop (`signoff sim signoff/eclap.toml
* loop`, every block as transistors, schematic) locked at tt, ss and ff, N = 20 and 28,
* before and after a 30 ps reference step, in the CI run of commit 1094459 (README,
* rows lock_corners and model_agreement: settling within 4.5 to 15.2 % of the sampled
* model's but at ss, N = 28, 24.0 %, docs/failures/loop-model-agreement-ss28.md).
*
* Wire loads: {cwire} on n1 and on vctl, the net this block drives.

.subckt lpf icp vctl vss
R1 icp n1 {6k*rscale}
C1 n1 vss {28p*cscale}
C2 icp vss {0.6p*cscale}
R2 icp vctl {4k*rscale}
C3 vctl vss {0.4p*cscale}
Cw1 n1 vss {cwire}
Cw2 vctl vss {cwire}
.ends lpf
