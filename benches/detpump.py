"""Bench detpump: Eclap's detector and pump with threshold mismatch, 20 fixed seeds.

Rows: static_phase_error (detpump.spe_ps), mismatch_seeds (detpump.seeds), pulse_width
(detpump.td_ratio). Run by signoff (`signoff run` at tt, ss and ff; while designing
`signoff sim signoff/eclap.toml detpump --corner tt -j 1 --out build/signoff/detpump_tt`,
or `make detpump CORNER=tt`); it starts in the project's root with $SIGNOFF_HEADER
(models, corner, rscale, cscale), $SIGNOFF_NETLIST (the cells), $SIGNOFF_DIR (the run
folder) and $SIGNOFF_VDD. Schematic: the kit's transistors with estimated wire loads
({cwire} = 0.15 fF on every local net); nothing is drawn.

Processes. Every ngspice run is its own process with one thread (`set num_threads=1`),
trap, klu; the runs go through a pool of max(1, os.cpu_count() // 3) processes at once
(2 on 8 cores): signoff runs the bench's three corners side by side, and three pools of
a third of the cores never put more ngspice processes on the machine than it has cores
(pools of os.cpu_count() each put 24 on 8 cores, a load of about 28, while the loop's
runs waited). The environment variable ECLAP_JOBS sets the pool lower (for instance
ECLAP_JOBS=1 while developing on a shared machine); it never raises it.

The step. Every run is trap at a fixed largest step of 2.5 ps (MAX_STEP) with ngspice's
default charge tolerance, under which the truncation-error control refuses no step (the
kit's device charges lie two to three decades below chgtol = 1e-14 C): the step is
2.5 ps nearly everywhere, and a run's cost is its points (4,423 in a seed's three-cycle
run at tt, 2.7 Newton iterations a point, 91 % of the time in the devices' evaluation).
2.5 ps, not the project's 50 steps a ring cycle (2.857 ps): the same task decks, rerun
from the state of the 2.5 ps run at tt outside signoff, gave seed 18 a static phase
error -0.34 ps off at 2.857 ps and -0.71 to +1.09 ps off at 3.3 to 5 ps; the
truncation-error control made to work (chgtol 1e-17 C, largest step 10 ps) came within
0.08 ps of a fixed 1 ps run at 21 % fewer iterations, but stopped with "Timestep too
small" at ff (docs/failures/detpump-step-study.md, which also gives the 2.5 ps step's
own error against 1 ps: 0.45 ps on the nominal zero, up to 0.30 ps on a seed).

The deck: one copy of the main loop's detector path, joined as at the top
(analog/eclap.sp), every block its own transistors:
  the 250 MHz reference (a 0-to-vdd square, 50 ps edges, 50 % duty cycle) through
  200 ohm into a 10 fF pad: that node, ri, is ref_in, the IP's input pin; ref_in into
  refbuf; ref_buf into wingen and 5 fF (the logic's input, as in bench loop); wingen's
  vc on vbn of the real bias reference ibias; refd and win into the APD, refd also
  into 1 fF standing in for the aid PFD's input; the ring-like edge into the APD's
  ring input; up, dn and rst_pac into the PAC; vp, vn, pul and pulb into the pump; the
  pump's icp through a 0 V meter into the loop filter lpf (analog/lpf.sp, as in
  analog/eclap.sp); 5 fF on vbn and on vbp for the mirror gates of the aid path (dzc,
  pump2), which the bench leaves out; the gain code g[4:0] from DC sources through
  1 kohm. Left out, and so not in the figures: the precharge's and the aid pump's leaks
  into the filter node. The supplies are ideal DC sources.
The ring-like edge is a real clock: an ideal pulse source (20 ps edges) through 1 kohm
into a kit inverter (INVx1), which drives the APD's ring input and C_RING = 1.8 fF
standing in for the rest of the ring node's load; its 20-80 % rise is 13.7 ps at tt
(ring_rise_ps), near the ring's own 13 ps at 7 GHz (analog/ring.sp). In each reference
cycle the ring node rises at the set offset, also carries the ring cycle before (high
from one 7 GHz period before that edge, for half a period) and is high for half a
period after it; outside +-1.5 ring periods it rests low.

Mismatch (benches/mismatch.py): a threshold offset of one sigma SIGMA_VT = 12 mV (the
specification's, read as one offset a transistor instance: docs/design.md, "Mismatch:
what the 12 mV belongs to") on every transistor instance of ibias, refbuf, wingen, the
APD, the PAC with its kit inverters and the pump (648 a seed on the blocks of commit
ea75d11), as BSIM-CMG's delvtrand, for SEEDS 1 to 20; untrimmed. Each instance's offset
is keyed by the seed and the instance's full name (BLOCK.DEVICE or
BLOCK.INSTANCE.DEVICE, numpy's SeedSequence of the seed and the name's SHA-256), so
that a seed is the same die however the blocks around an instance change: a device
added to one block moves no other instance's offset. A device with m = k gets one
offset. The nominal copy has none, nor has the ring's inverter (the bench's source).
Every seed's offsets are in mismatch.csv. Every figure of this header before the
keyed draw (the tables under "Figures on the former draw" below) came from the
former, order-keyed draw, one default_rng(seed) in netlist order, whose seeds are
other dies: two more devices in one block redrew every later instance (a window
generator with two more transistors gave a new sample at ff, worst 16.37 ps).

Gain code and control voltage (OPERATING_POINTS, one row a corner). The bench cannot
measure the loop's trim itself, so a table gives each corner's gain code and the
filter's control voltage (held on its nodes at the nominal runs' start; the seeds
carry it from the nominal state). The control voltage is bench loop's at N = 28, the
channel that gives the highest code at ss: the preset's, where the locked ring runs at
7.0 GHz. On the symmetric-edge ring (bench loop's preset stage, `signoff sim
signoff/eclap.toml loop --corner C --at chan=28 -j 1`, stopped after the preset, on
commit 8af6ab4; schematic): tt band 3, 0.28909 V, K_VCO 5.311 GHz/V, trim code 11; ss
band 0, 0.31809 V, 5.094 GHz/V, code 12; ff band 8, 0.38945 V, 5.943 GHz/V, code 9. The
code is code 8 at every corner: in the study below, on the ring before it (the same
blocks of the detector path, the loop's control voltages then 0.378, 0.301 and 0.379
V), code 8 gave the larger one sigma of the two at tt and ff, and at ss the two sigmas
differed by 2 %, less than 20 seeds resolve, with code 8's worst seed the larger; the
study was not repeated at the new control voltages against the loop's new codes
(11, 12, 9). The table with code 8 at the new voltages (`signoff sim
signoff/eclap.toml detpump --corner C -j 1 --out RUN`, ECLAP_JOBS=2 at ss and 1 at tt
and ff, schematic): ss on the working tree of commit 8af6ab4
with this table (run build/dp/ss_c8) worst 13.16 ps (seed 15), one sigma 6.44 ps, mean
-0.95 ps, 20 of 20 seeds, 25.8 minutes with a pool of two (CI's run of commit 7dc5a27,
with the APD and aid path since merged: 13.16 ps, one sigma 6.42 ps, mean -0.99 ps); ff on commit dd6142c (run
build/signoff/dp_ff) worst 16.03 ps (seed 15; seed 1 +15.85 ps), one sigma 8.46 ps,
mean -0.80 ps, 20 of 20 seeds, G_t 4.83 nA/ps, carry 0.248, T_d/T_ref 0.2201 to
0.2488, 48.4 minutes with a pool of one: static_phase_error missed at ff
(docs/failures/pump-static-phase-error-ff.md); tt on commit dd6142c (run build/signoff/dp_tt) worst 13.77 ps (seed 15), one
sigma 6.96 ps, mean -0.94 ps, 20 of 20 seeds, G_t 6.57 nA/ps, carry 0.195, 47.5
minutes with a pool of one: met at tt and ss.
The former table (tt code 8 at 0.378 V, ss code 18 at 0.301 V, ff code 8 at 0.379 V) and
the study that chose it:
  Study (schematic, estimated wire loads; the keyed draw, seeds 1 to 20; ECLAP_JOBS=2 on
  8 cores at a load of 7 to 8; 20 of 20 seeds in every run):
    corner code vctl     worst |spe| (seed)  one sigma  mean      G_t nominal  carry  run
    tt     11   0.378 V  12.87 ps (15)       6.36 ps    -0.91 ps  7.57 nA/ps   0.212  A
    tt      8   0.378 V  13.60 ps (15)       6.81 ps    -1.13 ps  6.65 nA/ps   0.215  B
    ss     18   0.301 V  12.37 ps (3)        6.58 ps    -0.38 ps  7.37 nA/ps   0.244  C
    ss      8   0.301 V  13.30 ps (15)       6.45 ps    -0.99 ps  6.80 nA/ps   0.209  D
    ff      9   0.379 V  16.02 ps (15)       8.02 ps    -1.11 ps  5.15 nA/ps   0.268  E
    ff      8   0.379 V  16.52 ps (15)       8.25 ps    -1.23 ps  4.85 nA/ps   0.271  F
  A: `ECLAP_JOBS=2 signoff sim signoff/eclap.toml detpump --corner tt -j 1 --out
  build/signoff/dp_tt_c11` on commit 5a6a1bb (the table then held the loop's codes), E
  the same with `--corner ff --out build/signoff/dp_ff_c9`, C with `--corner ss --out
  build/signoff/dp_ss_c18b` on commit 347a45f. B, D, F: `python3 benches/detpump_point.py
  RUN 8 VCTL build/point/C_c8` (RUN the run folder of A, of C's first run
  build/signoff/dp_ss_c18, of E) on commit 347a45f, D on 366a7d1. C's first run, on
  5a6a1bb, gave seed 3 no figure: its pump leaked a steady 1.03 to 1.47 nA, which the
  bench then took for the meter's ringing (docs/failures/detpump-leak-limit.md); its
  other 19 seeds' figures were C's to the printed digit. A, D and E read the leak under
  the earlier checks, which every copy passed; their copies' leak spread by at most
  0.079 nA, so they give the same figures on the bench of this header (re-read from the
  runs' data with the bench's own functions, by a script outside the project).
  Chosen (the larger sigma): tt code 8, ss code 18, ff code 8, each at the loop's
  control voltage. At tt and ff the lower code costs more (the pump's input-referred
  offsets over a smaller K_PAC; the pump's pairs' fitted ps a mV fall from code 8 to
  the loop's code). At ss the copy legs Nuc, Ndc, on from code 16, nearly offset the
  larger K_PAC (a fit over the seeds of C with Nuc - Ndc added to PAIRS, outside the
  bench: +0.18 +- 0.08 ps a mV, against +0.07 +- 0.06 at code 8, D): the sigmas differ
  by 2 %, less than 20 seeds resolve in a population, though the same 20 dies ran at
  both codes; code 8's worst seed there is the larger (13.30 against 12.37 ps). Not
  run: code 8 at 0.35 V with the keyed draw (so the control voltage's own part is not
  separated), and any other channel's code or control voltage.
  Rows on the chosen runs (B, C, F): static_phase_error met at tt (13.60 ps) and ss
  (12.37 ps), missed at ff (16.52 ps, seed 15; one sigma 8.25 ps, about what the blocks'
  variances predicted: docs/failures/pump-static-phase-error-ff.md); mismatch_seeds 20
  at every corner. Signed static phase error (ps) by seed, B / C / F:
     1 +11.37/ +4.57/+14.95    8  -5.74/ -5.86/ -6.12   15 -13.60/-10.44/-16.52
     2  +2.40/ +3.61/ +2.20    9  +7.28/ +5.30/ +8.38   16  +2.45/ +5.22/ +2.95
     3  -8.96/-12.37/ -7.43   10  +4.62/+11.32/ +3.73   17  +1.58/ -1.46/ +3.84
     4  -9.04/ -5.61/-11.38   11  -1.69/ -1.81/ +0.26   18  +5.96/ +8.14/ +6.55
     5  +5.43/ +1.69/ +7.40   12  +1.90/ +6.09/ +2.51   19 -11.44/-10.51/-14.61
     6  -7.04/ -2.22/ -6.36   13  +2.69/ +3.70/ +1.93   20  -4.96/ +0.73/ -5.15
     7  -4.94/ -1.78/-10.14   14  -0.82/ -5.98/ -1.53
  refd's shift from the nominal's -2.18..+2.58 / -2.97..+3.98 / -1.53..+1.65 ps (one
  sigma 1.44 / 1.97 / 1.07), the window 88.63..95.78 / 113.52..123.27 / 71.92..77.54 ps,
  T_d/T_ref 0.2445..0.2679 (1 of 20 outside 0.247 to 0.273) / 0.2850..0.3081 (20) /
  0.2200..0.2488 (19). Nominal: zero +101.113 / +130.474 / +80.545 ps from ref_in, refd
  102.74 / 132.75 / 82.10 ps after ref_in, window 93.11 / 119.41 / 75.53 ps, T_d/T_ref
  0.2558 / 0.2942 / 0.2368; method_error_ps -2.53 and -1.58 / +2.50 and -2.80 / -3.40 and
  -0.47. Sensitivities (the bench's PAIRS; ps a mV, standard error after +-; R^2 0.82 /
  0.44 / 0.88): pump Nmp-Nmn +0.41 +- 0.08 / +0.24 +- 0.14 / +0.52 +- 0.08, pump
  Npr-Npo -0.37 +- 0.09 / -0.36 +- 0.15 / -0.50 +- 0.09, PAC Nub-Ndb +0.22 +- 0.13 /
  +0.02 +- 0.22 / +0.23 +- 0.13; the others within one standard error of zero. Cost
  with the pool of two: 22.8 / 24.4 / 21.4 minutes of wall time and 42.3 / 45.0 / 40.1
  core-minutes by the bench's own count (the tasks' wall times added; GNU time's user
  time 41.7 / 44.9 / 40.0 minutes), on a machine loaded to 7 to 8. The bench with this
  table at ff (`ECLAP_JOBS=2 signoff sim signoff/eclap.toml detpump --corner ff -j 1 --out
  build/signoff/dp_ff_final`, commit 1a79e07) gave every seed's line of F to the printed
  digit, in 24.4 minutes of wall time; tt and ss were not rerun with the table (their
  runs B and C are the same bench at the same code and control voltage).

The static phase error is reference-to-ring, as the row says: the offset of the ring
edge from ref_in (the 50 % point of ri, the refbuf input) at which the net charge into
the filter over one reference cycle is zero, in the periodic state, LESS the same
offset of the mismatch-free copy at the same corner. Mismatch in refbuf and wingen
moves refd, the APD's reference input and window centre, and so counts. Positive: the
seed's ring settles later on ref_in. The charge of a cycle is integrated from 0.2 ns
before refd to the later of 0.3 ns after pul's fall and QUIET = 2.25 ns after the
reference edge's 50 % point (0.25 ns past the source's falling edge), plus the mean
current of that span's last 0.1 ns (the pump's leak) over the rest of the period. A
copy whose meter points over that last 0.1 ns spread by more than RING_LIMIT = 1 nA
about their straight line fails: the meter's ringing, the trapezoidal rule's
step-to-step alternation, 100 to 400 nA in the runs where it was seen, where it moved
the leak's reading by up to 7.6 nA (docs/failures/detpump-meter-ringing.md). An
alternation of spread s biases the mean of the span's 40 points by about s / 34 (that
note's ratio), so 1 nA of spread is about 0.03 nA of leak, 0.05 aC over the rest of
the period, 0.003 ps. A leak is counted in the charge whatever its size; in the keyed
draw's runs its points spread by at most 0.013 nA at tt and ss and 0.079 nA at ff (seed
15, code 9: an alternation of +-0.08 nA). (The
bench first failed a copy whose leak read above 1 nA, taking every such reading for
ringing; at ss, code 18, seed 3's pump leaked a steady 1.03 to 1.47 nA and got no
figure: docs/failures/detpump-leak-limit.md.)

Runs, each a process of its own:
  A. refd: the nominal copy from its operating point (vdl, the logic's supply, ramps
     from 0 in 100 ps; the filter's nodes held at VCTL0, the corner's control voltage
     (OPERATING_POINTS), by .ic during the operating point; `.options rshunt=1e10`: docs/failures/detpump-operating-point-ff.md),
     one reference edge and one ring edge: the refd delay from the source, the ring
     inverter's delay, the ring's rise, pul's fall.
  N. three nominal copies, at -15, 0 and +15 ps from the nominal refd, from their
     operating point for three reference cycles (0, 1, 2), in three processes; in each
     cycle the zero of the parabola through the three points, and the settled zero
     by the ratio (z2 - z1)/(z1 - z0) (docs/failures/detpump-first-cycle-memory.md);
     cycle 2's parabola gives the nominal curve's form (slope at the zero, curvature).
     The copies at -15 and +15 ps end STOP_MARGIN past cycle 2's charge span (run_end:
     11.33 ns at tt); the copy at 0 runs on to the state boundary, 0.3 ns before the
     reference edge of cycle 3 (all idle there: pul low, the reference low, the ring at
     rest), where every node of the copy (697 at tt: the blocks' inner nodes through
     their instances, found from the netlist, and the top-level nets) is written out:
     the bench's own mismatch-free periodic state.
  Then a pool of tasks, each the same two runs from that state by `.ic`, with vdl on
  from the start: the mismatch-free copy through the seeds' method ("nominal"), two
  check copies (below), and the 20 seeds. A task's copy takes every node's voltage
  from the state but the bias network's (BIAS_NODES: ibias, vbn, vbp, the pump's pb,
  vcn, vcp, the PAC's nb1, pl, vr, gk*), which come from its own operating point:
  mismatch moves their DC levels, and carried from the nominal copy they relaxed over
  several cycles (a trial at tt outside signoff: seed 4's charge at one offset moved
  by -292 aC from cycle 0 to cycle 1 with them carried, by -14 aC with them from its
  own operating point; seed 6's by +298 and +99 aC).
    1. refd: no ring edge, where the copy's own refd lies; the run stops at its first
       point with refd above vdd/2 (ngspice's `stop when`), at most 0.65 ns past the
       state boundary (about 0.40 ns at tt).
    2. cycles: three reference cycles from the state, the ring at x_first from the
       copy's own refd in cycles 0 and 1 and at x_last = x_first + 12 ps in cycle 2,
       x_first = the nominal zero - 6 ps; the run ends STOP_MARGIN past cycle 2's
       nominal charge span, and no earlier than 20 ps past QUIET (run_end).
  The method. The charge of cycle n is taken to be Q_n = k P(h_n - z): P is the
  nominal curve's form (parabola), k a scale, z the copy's zero, and h_n the held
  equivalent offset, h_n = (1 - a) x_n + a h_(n-1), since the pump's track and hold
  carries a fraction a of the previous cycle into the next; h_(-1) = h_s, the unknown
  equivalent of the state the copy starts from. The three cycles give three equations
  for k, z and h_s (detpump_measure.carry_zero, Newton from the linear solution). The
  carry a is measured in every run, from the nominal task's cycles 1 and 2 read back
  through the nominal curve (detpump_measure.carry_ratio; 0.210 at tt).
  Check copies: the mismatch-free copy through the same method with both offsets
  displaced by -15 and +15 ps; method_error_ps is their zero less the nominal runs'
  settled zero, the error of the method for a copy whose zero lies 15 ps from where
  its points are placed.
A seed gives no figure (its log line says why, and it is not counted in `seeds`, so
mismatch_seeds then fails) when its charge does not rise with the offset, a point lies
beyond the nominal curve's minimum, the fit does not converge or leaves a residual, the
zero lies more than REACH = 30 ps from its points (about the APD's capture), or its
process fails. Any failure of run A, the nominal runs, the nominal task or a check
copy fails the bench (non-zero exit).

Figures printed:
  spe_ps = |static phase error| (ps), one line a seed that gave one; the signed value
    is in that seed's log line.
  seeds = the number of seeds that gave a static phase error.
  td_ratio = T_d / T_ref, pul's width at half swing over 4 ns, one line a seed (cycle 2).
  For information (no row reads them): gain_code and vctl_v (the operating point run),
  refd_shift_ps (a seed's refd-from-ref_in delay
  less the nominal task's) and win_width_ps (win's width at half swing), one line a
  seed; spe_nominal_ps (the nominal zero from ref_in, signed), refd_delay_ps (ref_in to
  refd, nominal), win_width_nominal_ps, td_ratio_nominal, ring_rise_ps, gt_na_ps
  (nominal G_t at the zero, cycle 2), settling_ratio, carry_ratio, method_error_ps
  (two lines), sens_<pair>_ps_mv (below), detpump_core_minutes (the ngspice processes'
  wall times added), detpump_minutes (the bench's wall time).
Sensitivities: the seeds' signed static phase errors are fitted by least squares
against the threshold differences of the pairs in PAIRS (ps a mV, with an intercept;
the log gives each standard error and the fit's R^2). A device that a design splits
into instances (Nmp_1 .. Nmp_k) counts by the mean of its instances' offsets
(detpump_measure.matches and pair_value); a pair whose devices are gone is left out
with a log line. These are correlations over 20 seeds, not derivatives: the seeds
with no figure are out of the fit, and the other 495 devices' offsets are its noise.

Figures on the former draw. Every table and figure from here to the end of this
header came from the former, order-keyed draw, at gain code 8 with the filter at
0.35 V at every corner; the keyed draw's seeds are other dies, and its figures are
under "Gain code and control voltage" above.
On the blocks of commit 423caeb (schematic, estimated wire loads; `signoff run
signoff/eclap.toml` in `.ci/run` on a clean clone of commit 423caeb, 8 cores, the three
corners' pools sharing the machine with the other benches at a load of up to 28; the
same figures to the printed digit as `ECLAP_JOBS=7 signoff sim ... detpump --corner tt`
and `ECLAP_JOBS=4 ... --corner ss|ff` on the same blocks): 20 of 20 seeds at every
corner.
  corner  |spe| largest (seed)  one sigma  refd shift       window            T_d/T_ref
  tt      11.65 ps (18)          5.00 ps   -2.36..+2.86 ps   90.83..96.21 ps   0.2472..0.2772
  ss      12.26 ps (18)          5.30 ps   -3.16..+3.56 ps  116.40..123.37 ps  0.2875..0.3091
  ff      11.72 ps (8)           5.75 ps   -1.95..+2.35 ps   73.58..78.01 ps   0.2214..0.2724
  (one sigma of the signed values; refd's shift one sigma 1.29, 1.67, 1.06 ps and the
  window's 1.18, 1.57, 0.99 ps.) Nominal: zero +100.987, +130.358, +80.322 ps from
  ref_in; G_t 6.67, 6.83, 4.87 nA/ps at code 8; T_d/T_ref 0.2570, 0.2957, 0.2376.
  Sensitivities (ps a mV, standard error after +-; R^2 0.65, 0.54, 0.75): pump Nmp-Nmn
  +0.42 +- 0.10, +0.42 +- 0.12, +0.50 +- 0.10; pump Npr-Npo -0.27 +- 0.13, -0.19 +-
  0.15, -0.44 +- 0.12; PAC Nub-Ndb +0.23 +- 0.17, +0.22 +- 0.21, +0.20 +- 0.17; the
  others (wingen's slow NMOS of w1, ibias Nm1-Nm2, Nm0) within about one standard
  error of zero. Wall time 18.6, 20.0, 19.5 minutes in that run; the bench's own
  detpump_core_minutes (124, 134, 130) adds the tasks' wall times, which the load
  stretched about 3.5 times: the README gives the CPU time.
Cost at tt (schematic; `ECLAP_JOBS=3 signoff sim signoff/eclap.toml detpump --corner tt
-j 1 --out build/signoff/dp_base` on commit 3438c5d, and `... --out
build/signoff/dp_tt_new` with the bench code committed with this paragraph, on a machine
loaded by three to five other simulations): 127,344 points in all before (run A 1,116;
runs N 15,459; the 23 tasks' refd runs 9,062 and cycle runs 101,707), 121,337 after
(runs N 14,463, refd runs 4,051, the rest the same): 33.7 core-minutes (the processes'
wall times added) and 11.9 minutes of wall time before, 32.2 and 11.3 after, with every
figure and every seed's line the same to the printed digit (20 of 20 seeds, worst
+11.652 ps at seed 18, one sigma 4.999 ps). The same bench code at ff (`... --corner ff
--out build/signoff/dp_ff_new`, then at ss `... --corner ss --out build/signoff/dp_ss_new`,
the same machine): 120,041 points, 29.0 core-minutes, 10.5 minutes of wall time, and at
ss 123,932, 29.9 and 10.5; both gave the figures of the table above to its printed digit
(20 of 20 seeds; ff worst 11.716 ps at seed 8, one sigma 5.749 ps; ss 12.262 ps at seed
18, 5.299 ps; the ranges of refd's shift, the window and T_d/T_ref, the nominal zero and
G_t the same). The aim of 15 core-minutes a corner stays missed: the three-cycle runs
are 84 % of the points, and a coarser step moves the figures (the step, above).
The runs below are the bench's first, on the blocks before the redesign that the
figures above rest on (the pump's and PAC's split devices, the window cells without
starving devices, ibias's and the PAC's bias as instances:
docs/failures/detpump-seeds-without-zero.md).

Figures (schematic, estimated wire loads; `ECLAP_JOBS=3 signoff sim signoff/eclap.toml
detpump --corner tt -j 1 --out build/signoff/detpump_tt`, the bench code of
commit 9ee06b6, on a machine loaded by about four other simulations):
  tt: seeds 16 of 20 (mismatch_seeds missed). Signed static phase error (ps), refd
    shift (ps), window width (ps), T_d/T_ref, one seed each:
       1  -5.68  -4.58   85.96 0.2420     11  +2.78  -3.29   89.89 0.2510
       2 -15.52  -4.61   84.74 0.2436     12  -0.52  -4.21   87.40 0.2450
       3  -3.19  -0.86   87.69 0.2472     13  -7.80  -0.98   92.60 0.2544
       4 +12.86  +6.34  104.38 0.2791     14 -18.74  +0.54   94.06 0.2572
       5  +6.80  -1.11   87.71 0.2477     15  -9.14  -5.07   88.08 0.2514
       6  none   +2.03  102.50 0.2766     16  -4.06  -3.35   88.14 0.2385
       7  -3.21  -1.63   90.23 0.2501     17  none  +12.11  110.65 0.2859
       8  none  +39.09  165.92 0.3300     18  -3.99  -3.05   87.87 0.2453
       9 -27.50  -1.28   91.46 0.2607     19  -4.54  -1.63   87.30 0.2505
      10  none  +11.85  115.96 0.2790     20  -8.13  -1.47   88.14 0.2475
    (none: seed 6 the fit did not converge, its charge rising 34 aC over the last
    12 ps; seeds 8, 10, 17 the charge does not rise with the offset. All four have the
    widest windows, 102.5 to 165.9 ps, and refd late by 2 to 39 ps.) |spe| 0.52 to
    27.50 ps, 3 of 16 above 15 ps (seeds 2, 9, 14); signed mean -5.60 ps, one sigma
    9.60 ps; T_d/T_ref 0.2385 to 0.3300, 10 of 20 outside 0.247 to 0.273.
    Nominal: zero +100.835 ps from ref_in by the method (spe_nominal_ps), +100.916 ps
    by the nominal runs' settled parabola (-1.762 ps from refd; cycles 0 to 2: +2.412,
    -0.969, -1.611 ps; settling_ratio 0.190); refd 102.68 ps after ref_in; window 93.43
    ps; T_d/T_ref 0.25695; G_t 6.69 nA/ps at code 8; carry 0.210; ring_rise_ps 13.67.
    The seeds' scale k (their charge slope against the nominal's) was 0.13 to 2.51,
    1.4 to 2.5 for 12 of the 16.
    Error of the method: method_error_ps -2.60 ps (points displaced by -15 ps) and
    -1.74 ps (by +15 ps) against the nominal runs' settled zero; for the nominal task,
    whose points lie around its zero, -0.08 ps. Against a longer run of seed 1 (three
    copies at -14.95, -2.95 and +9.05 ps from its refd, each from its own operating
    point for four cycles, outside signoff in the same run folder, by a script that
    is not part of the project): its zero settled at -2.90 and -2.96 ps from its refd
    in cycles 2 and 3; the method gave -2.95 ps (+95.15 ps from ref_in against +95.02),
    and its charge slope there was 1.8 to 1.9 times the nominal's, as the fit's scale
    k said (1.94). Against a longer nominal run (three copies at -13.76, -1.76 and
    +10.24 ps from refd, each from its operating point, outside signoff in the same
    run folder; the first stopped in its cycle 3 with "Timestep too small" at
    xib0.enb, docs/failures/detpump-timestep-ibias-enable.md; the other two ran five
    cycles): their secant zero settled at -1.958 and -1.980 ps from refd in cycles 3 and 4
    (+100.66, +100.64 ps from ref_in). The nominal runs' three-cycle extrapolation
    (-1.762 ps) is thus 0.22 ps late, the nominal task's zero by the method (+100.835
    ps) 0.20 ps late, and the check copies lie -2.32 and -1.46 ps from the longer run:
    a copy whose zero lies 15 ps after or before its points comes out 1.5 to 2.3 ps
    early (-2.52 and -1.66 ps as spe_ps would give them, less the nominal task's zero,
    for a copy without mismatch).
    Sensitivities (ps a mV; 16 seeds; R^2 0.61, intercept -3.20 ps): pump Nmp-Nmn
    +0.38 +- 0.20, pump Npr-Npo -0.17 +- 0.20, PAC Nub-Ndb +0.22 +- 0.16, wingen
    Nn_w1_st -0.26 +- 0.24, ibias Nm1-Nm2 +0.12 +- 0.18, ibias Nm0 -0.36 +- 0.27.
    Cost: 33.9 core-minutes (run A 21 s; runs N 73, 69, 67 s; the 23 tasks 64 to 90 s
    each, 1266 s for the 16 seeds whose log line gives it); 12.1 minutes of wall time
    with ECLAP_JOBS=3. The aim of 15 core-minutes a corner is missed by 2.3 times:
    docs/failures/detpump-ci-budget.md.
  ss (same command with --corner ss and --out build/signoff/detpump_ss, same code, run
    after the tt run): seeds 19 of 20 (mismatch_seeds missed).
       1  -4.69  -3.60  110.11 0.2900     11  +6.55  -3.12  112.42 0.2923
       2 -11.52  -2.87  109.55 0.2927     12  +3.40  -2.74  112.50 0.2940
       3  -0.52  +0.55  110.71 0.2919     13  -9.09  -1.30  113.96 0.2979
       4  +8.00  +1.37  117.30 0.3058     14 -12.73  -1.44  111.72 0.2969
       5 +10.06  +0.48  110.86 0.2917     15  -7.67  -3.46  112.96 0.3010
       6   none  -0.72  117.64 0.3059     16  -2.88  -1.98  112.56 0.2836
       7  -2.93  -0.11  112.55 0.2932     17 -22.65  +3.37  118.64 0.3087
       8 +30.47  +7.91  130.63 0.3170     18  -1.30  -0.62  113.99 0.2959
       9 -23.07  -2.47  112.00 0.2972     19  -3.89  -0.30  111.02 0.2962
      10 +18.84  +1.83  122.28 0.3018     20  -7.43  -0.32  112.28 0.2958
    (none: seed 6's zero lay 36 ps beyond its points.) |spe| 0.52 to 30.47 ps, 4 of 19
    above 15 ps (seeds 8, 9, 10, 17); signed mean -1.74 ps, one sigma 12.99 ps. Seeds
    8, 10 and 17 had scales of 0.16, 0.07 and 0.21 (charge nearly flat in the offset):
    their zeros, 14 to 28 ps from their points, are extrapolations along the nominal
    curve's form. T_d/T_ref 0.2836 to 0.3170, all 20 outside 0.247 to 0.273 (nominal
    0.2957). Nominal: zero +127.412 ps from ref_in by the method, +127.317 ps by the
    nominal runs' settled parabola (-2.555 ps from refd; settling_ratio 0.122); refd
    129.87 ps after ref_in; window 114.02 ps; G_t 6.92 nA/ps; carry 0.207;
    ring_rise_ps 20.98. method_error_ps +0.32 (points displaced by -15 ps) and -1.57 ps
    (by +15 ps). Sensitivities (19 seeds, R^2 0.61, intercept +2.25 ps): pump Nmp-Nmn
    +0.29 +- 0.19, Npr-Npo -0.41 +- 0.19, PAC Nub-Ndb +0.54 +- 0.17, wingen Nn_w1_st
    +0.12 +- 0.24, ibias Nm1-Nm2 -0.22 +- 0.18, Nm0 +0.17 +- 0.27. Cost: 34.7
    core-minutes (run A 24 s; runs N 88, 96, 92 s; seeds 58 to 93 s each), 12.3 minutes
    of wall time with ECLAP_JOBS=3.
  ff (same command with --corner ff and --out build/signoff/detpump_ff, bench code of
    commit f825952, with STOP_MARGIN raised from 0.5 to 0.8 ns: in the run
    before it, on 3b17993, seed 8's charge span ran past its run's end,
    docs/failures/detpump-run-end.md; the other seeds' figures were the same to the
    printed digit in both runs): seeds 15 of 20 (mismatch_seeds missed).
       1 -10.09  -8.37   70.29 0.2117     11  +0.09  -4.12   78.40 0.2283
       2 -19.00  -8.86   67.96 0.2113     12  -6.25  -8.48   70.18 0.2134
       3  -8.00  -4.44   74.19 0.2200     13  -5.80  -0.76   83.80 0.2300
       4 +24.67 +16.49  111.37 0.2832     14   none  +3.70   91.19 0.2377
       5  +2.64  -4.59   73.71 0.2208     15 -16.03  -9.15   71.11 0.2198
       6   none +10.47  111.99 0.2818     16  -7.65  -7.11   71.83 0.2102
       7  -2.74  -4.90   78.26 0.2251     17   none +28.98  127.40 0.2994
       8   none +168.22 379.86 0.3007     18  -7.26  -7.53   70.41 0.2127
       9 -24.70  -0.23   83.16 0.2448     19  -8.38  -4.98   72.72 0.2227
      10   none +31.60  137.12 0.2887     20 -11.68  -4.38   73.19 0.2167
    (none: seeds 6, 10, 17 the charge does not rise with the offset; seeds 8 and 14
    the zero lay 120 and 45 ps beyond the points.) |spe| 0.09 to 24.70 ps, 4 of 15
    above 15 ps (seeds 2, 4, 9, 15); signed mean -6.68 ps, one sigma 11.14 ps; scales
    0.77 to 6.29. T_d/T_ref 0.2102 to 0.3007, all 20 outside 0.247 to 0.273 (nominal
    0.2376). Nominal: zero +85.225 ps from ref_in by the method, +85.200 ps by the
    nominal runs' settled parabola (-1.614 ps from refd; settling_ratio 0.242); refd
    86.81 ps after ref_in; window 85.55 ps; G_t 4.88 nA/ps; carry 0.242; ring_rise_ps
    9.61. method_error_ps -2.83 (points displaced by -15 ps) and -0.11 ps (by +15 ps).
    Sensitivities (15 seeds, R^2 0.47, intercept -3.16 ps): pump Nmp-Nmn +0.49 +- 0.27,
    Npr-Npo -0.32 +- 0.28, PAC Nub-Ndb +0.25 +- 0.23, wingen Nn_w1_st +0.14 +- 0.35,
    ibias Nm1-Nm2 -0.05 +- 0.25, Nm0 -0.09 +- 0.37. Cost: 26.9 core-minutes (run A
    16 s; runs N 71, 68, 67 s; seeds 50 to 72 s each), 9.6 minutes of wall time with
    ECLAP_JOBS=3.
"""


import csv
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import spice
import mismatch
import detpump_measure as dm

SEEDS = tuple(range(1, 21))
SIGMA_VT = 12e-3             # V, one sigma, every transistor of the blocks under test
BLOCKS = ("ibias", "refbuf", "wingen", "apd", "pac", "pump")
# The operating point of each corner: (the PAC's gain code g[4:0], the filter's control
# voltage in V, held on its nodes by .ic at the nominal runs' start). The header's
# "Gain code and control voltage" gives the study that chose them and its runs; the
# bench cannot measure the loop's trim itself. A corner not listed fails the bench.
OPERATING_POINTS = {
    "tt": (8, 0.289),
    "ss": (8, 0.318),
    "ff": (8, 0.389),
}
GAIN_CODE = None             # set by main() from OPERATING_POINTS (or by a study script)
VCTL0 = None                 # V, likewise
T_REF = dm.T_REF
T0 = 0.85e-9                 # s: start of the nominal runs' first rising reference edge (50 % point 25 ps later)
NOMINAL_CYCLES = 3           # the nominal runs: reference cycles 0, 1, 2, then the state at the boundary
STEP = 15e-12                # s: the nominal copies' offsets -STEP, 0, +STEP from the nominal refd
SPREAD = 12e-12              # s: a seed's third cycle lies this far after its first two
CHECK_SHIFT = 15e-12         # s: the method's check copies are displaced by -+ this
REACH = 30e-12               # s: a zero further than this from a seed's measured points is none
LEAD_B = 0.3e-9              # s: the state boundary lies this long before a reference edge's 50 % point
RING_PERIOD = dm.RING_PERIOD
C_RING = 1.8e-15             # F: stand-in for the rest of the ring node's load
RING_SOURCE_EDGE = 20e-12    # s: the ring source's edges
MAX_STEP = 2.5e-12           # s: the largest step (header: the step; at 2.857 ps the meter rang)
REFD_GUESS = 105e-12         # s: refd after the reference source's 50 % point, for run A's ring edge
PRE_SPAN = 0.65e-9           # s: a seed's refd run lasts this long (refd within 0.35 ns of the edge)
STOP_MARGIN = 0.8e-9         # s: a seed's run goes on this long past the nominal charge span (T_d spread)
RING_LIMIT = 1e-9            # A: a spread of the meter's points about a line over the leak's span
                             # above this is the meter's ringing, not a leak (header)
QUIET = 2.25e-9              # s: a cycle's charge span ends no earlier than this after its reference edge's
                             # 50 % point (0.25 ns past the source's falling edge, a breakpoint: header)
VDD = 0.7

# Matched pairs whose sensitivity the bench fits from the seeds' own offsets: (label,
# device prefix, device prefix or None). A prefix stands for every instance that a
# design splits the device into (detpump_measure.matches: Nmp, Nmp1, Nmp_1, Nmp_a); a
# side's offset is the mean of its instances' offsets (k parallel instances act as one
# device whose threshold is near their mean); the pair's is the first side less the
# second. A prefix that matches no device leaves its pair out, with a log line. wingen's
# window cells have no starving device (analog/wingen.sp): the first cell's slow-stage
# NMOS (Nn_w1_w0 to w2) stands for refd's part.
PAIRS = (
    ("pump_nmp_nmn", "pump.Nmp", "pump.Nmn"),
    ("pump_npr_npo", "pump.Npr", "pump.Npo"),
    ("pac_nub_ndb", "pac.Nub", "pac.Ndb"),
    ("wingen_w1_slow", "wingen.Nn_w1_w", None),
    ("ibias_nm1_nm2", "ibias.Nm1", "ibias.Nm2"),
    ("ibias_nm0", "ibias.Nm0", None),
)

# Nodes that a seed's run takes from its own operating point, not from the nominal
# state: the bias network's (every node of ibias, vbn, vbp; the pump's local bias pb,
# vcn, vcp; the PAC's nb1, pl, vr and its code-selected gates gk*). Mismatch moves
# their DC levels; carried from the nominal copy they relaxed over several cycles
# (header). Each pattern must match a node of the netlist, else the bench fails.
BIAS_NODES = (r"xib0\..*", r"vbn0", r"vbp0", r"xpmp0\.pb", r"xpmp0\.vcn", r"xpmp0\.vcp",
              r"xpac0\.nb1", r"xpac0\.pl", r"xpac0\.vr", r"xpac0\.gk[0-9]+")

# Each copy's instances (name prefix, block) and its top-level nets that carry a state.
INSTANCES = (("xib", "ibias"), ("xrb", "refbuf"), ("xwg", "wingen"), ("xapd", "apd"), ("xpac", "pac"),
             ("xpmp", "pump"), ("xlpf", "lpf"), ("xri", "invx1_asap7_75t_r"))
TOP_NETS = ("ri", "rb", "vbn", "vbp", "win", "refd", "pul", "pulb", "rst", "up", "dn", "vp", "vn", "icp",
            "vctl", "rri", "ring") + tuple(f"g{i}_" for i in range(5))


def operating_point(corner):
    """(gain code, control voltage) of corner from OPERATING_POINTS; a corner not listed fails."""
    key = (corner or "").strip().lower()
    if key not in OPERATING_POINTS:
        raise spice.SimulationError(f"bench detpump has no gain code and control voltage for corner {corner!r} "
                                    f"(it knows {', '.join(OPERATING_POINTS)})")
    code, vctl = OPERATING_POINTS[key]
    return check_point(code, vctl)


def check_point(code, vctl):
    """(code, vctl) if the code is a whole number 0 to 31 and vctl lies inside 0.20 to 0.50 V
    (the ring's tuning range at the bands' ends); else SimulationError."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
        raise spice.SimulationError(f"the gain code must be a whole number 0 to 31, not {code!r}")
    if isinstance(vctl, bool) or not isinstance(vctl, (int, float)) or not 0.20 <= vctl <= 0.50:
        raise spice.SimulationError(f"the control voltage must lie within 0.20 to 0.50 V, not {vctl!r}")
    return code, float(vctl)


def jobs():
    """The pool's size: os.cpu_count() // 3 (at least 1), or $ECLAP_JOBS if that is lower.

    signoff runs the bench's three corners side by side, so that three pools of a third
    of the cores never start more ngspice processes than there are cores."""
    count = max(1, (os.cpu_count() or 1) // 3)
    text = os.environ.get("ECLAP_JOBS", "")
    if text:
        try:
            value = int(text)
        except ValueError:
            raise spice.SimulationError(f"$ECLAP_JOBS is not a whole number: {text!r}") from None
        if value < 1:
            raise spice.SimulationError(f"$ECLAP_JOBS must be at least 1, not {value}")
        count = min(count, value)
    return count


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def ring_source_points(rise_times, delay, vdd_text="{vdd}"):
    """PWL points of the ring source: the inverter's output is high from each rise time
    for half a ring period, and for half a period one ring period before it.

    delay: from the source's falling 50 % point to the ring's rising one (s).
    """
    half = RING_SOURCE_EDGE / 2
    points = [(0.0, vdd_text)]
    for t in sorted(rise_times):
        for start in (t - RING_PERIOD, t):
            a, b = start - delay, start + RING_PERIOD / 2 - delay
            if a - half <= float(points[-1][0]):
                raise spice.SimulationError("the ring source's edges overlap or start before the run")
            points += [(a - half, vdd_text), (a + half, "0"), (b - half, "0"), (b + half, vdd_text)]
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def copy_lines(k, names, ring_points, ref_delay, code=None):
    """Deck lines of copy k: its sources, blocks (names: {block: subckt}), filter and loads.

    ref_delay: the reference source's PULSE delay (its first rising edge starts then);
    code: the gain code (default: GAIN_CODE, which main() sets)."""
    code = GAIN_CODE if code is None else code
    if code is None:
        raise spice.SimulationError("no gain code set: the bench's operating point comes from OPERATING_POINTS")
    lines = [f"* ---- copy {k}",
             f"Vref{k} rs{k} 0 PULSE(0 {{vdd}} {ref_delay:.6e} 50p 50p 1.95n 4n)",
             f"Rref{k} rs{k} ri{k} 200", f"Cpad{k} ri{k} 0 10f",
             f"xib{k} vdd vbn{k} vbp{k} vdd 0 {names['ibias']}",
             f"Cbn{k} vbn{k} 0 5f", f"Cbp{k} vbp{k} 0 5f",
             f"xrb{k} ri{k} rb{k} vdl 0 {names['refbuf']}", f"Crb{k} rb{k} 0 5f",
             f"xwg{k} rb{k} vbn{k} win{k} refd{k} pul{k} pulb{k} rst{k} vdl vdl 0 {names['wingen']}",
             f"Cpfd{k} refd{k} 0 1f",
             f"xapd{k} refd{k} ring{k} win{k} up{k} dn{k} vdl 0 {names['apd']}",
             f"xpac{k} up{k} dn{k} rst{k} " + " ".join(f"g{i}_{k}" for i in range(5))
             + f" vbp{k} vp{k} vn{k} vdd 0 {names['pac']}",
             f"xpmp{k} vp{k} vn{k} pul{k} pulb{k} icp{k} vbn{k} vdd 0 {names['pump']}",
             f"Vm{k} icp{k} icf{k} 0",
             f"xlpf{k} icf{k} vctl{k} 0 lpf",
             f"Vrs{k} rr{k} 0 PWL({ring_points})",
             f"Rr{k} rr{k} rri{k} 1k",
             f"xri{k} 0 vdl rri{k} ring{k} INVx1_ASAP7_75t_R",
             f"Cring{k} ring{k} 0 {C_RING:.4e}"]
    for i, bit in enumerate(bits(code, 5)):
        lines += [f"Vg{i}_{k} g{i}_{k}s 0 {'{vdd}' if bit else '0'}", f"Rg{i}_{k} g{i}_{k}s g{i}_{k} 1k"]
    return lines


def probes(k, extra=False):
    names = [f"v(refd{k})", f"v(ring{k})", f"v(pul{k})", f"i(vm{k})"]
    return names + ([f"v(ri{k})", f"v(win{k})"] if extra else [])


# ---------------------------------------------------------------- the state between runs

def _nodes_of(line):
    """The node words of one element line (R, C, L, V, I, N devices, X instances)."""
    words = line.split("$")[0].split()
    if not words:
        return []
    kind = words[0][0].lower()
    if kind in "rclvi":
        return words[1:3]
    if kind in "nm":
        out = []
        for w in words[1:]:
            if "=" in w or "mos" in w.lower():
                break
            out.append(w)
        return out
    if kind == "x":
        target = mismatch.instance_target(line)
        index = max(i for i, w in enumerate(words) if w.lower() == target)
        return words[1:index]
    return []


def inner_nodes(subckts, name, prefix, seen=()):
    """Hierarchical names (prefix.node, lower case) of every node inside .subckt name that is
    not one of its ports, through its instances; nodes on a voltage source are left out."""
    name = name.lower()
    if name not in subckts or name in seen:
        raise spice.SimulationError(f"no .subckt {name} to list the state of, or it instantiates itself")
    lines = subckts[name]
    ports = {w.lower() for w in lines[0].split()[2:] if "=" not in w}
    found, sourced = [], set()
    for line in lines[1:-1]:
        code = line.split("$")[0].strip()
        if not code or code[0] in "*.+":
            continue
        nodes = [n.lower() for n in _nodes_of(code)]
        if code[0] in "Vv":
            sourced.update(nodes)
        for n in nodes:
            if n not in ports and n != "0" and n not in found:
                found.append(n)
        if code[0] in "Xx":
            target = mismatch.instance_target(code)
            if target in subckts:
                found += [f"{code.split()[0].lower()}.{n}" for n in inner_nodes(subckts, target, "", seen + (name,))]
    out = [n for n in found if n not in sourced]
    return [f"{prefix}.{n}" if prefix else n for n in out]


def state_nodes(subckts, k):
    """Every node of copy k whose voltage is carried from the nominal run into a seed's."""
    nodes = [f"{net}{k}" for net in TOP_NETS if not net.endswith("_")]
    nodes += [f"{net}{k}" for net in TOP_NETS if net.endswith("_")]
    for instance, block in INSTANCES:
        nodes += inner_nodes(subckts, block, f"{instance}{k}")
    return nodes


# ---------------------------------------------------------------- running

def write_deck(path, head, cells, body, t_stop, saved, data_name, ics, ramp, stops=()):
    """A deck: the copies' body, the supplies (vdl ramps from 0 when ramp), the .ic lines;
    stops: control lines (`stop when ...`) set before the run."""
    ic_lines = [".ic " + " ".join(ics[i:i + 12]) for i in range(0, len(ics), 12)]
    text = head + cells + "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vdl vdl 0 PWL(0 0 100p {vdd})" if ramp else "Vdl vdl 0 {vdd}",
        *body,
        *ic_lines,
        # abstol: at -40 C the kit's models cannot meet the default 1 pA (benches
        # window and apd); klu and .save of the probes only, as bench loop; rshunt
        # (a simulator aid): without it the operating point failed at ff.
        ".options method=trap klu abstol=1e-10 rshunt=1e10",
        f".save {' '.join(saved)}",
        f".tran {MAX_STEP:.6e} {t_stop:.6e} 0 {MAX_STEP:.6e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *stops,
        "run",
        f"wrdata {data_name} {' '.join(saved)}",
        "quit",
        ".endc",
        ".end"]) + "\n"
    Path(path).write_text(text)


GMIN_DONE = re.compile(r"(?i)(dynamic|true) gmin stepping completed")
SINGULAR = re.compile(r"(?i)^\s*warning: singular matrix")


def check_log(text, where):
    """spice.check_log, but a "singular matrix" warning of the operating point's first
    Newton attempt is no failure when gmin stepping then completed before the transient
    (the first Newton attempt leaves a series stack of off devices in wingen without a
    DC path; gmin stepping is ngspice's own remedy, and the point it finds is checked
    by the transient that starts from it). A log that never reached the transient fails.
    """
    lines = text.split("\n")
    start = next((i for i, line in enumerate(lines) if "Initial Transient Solution" in line), None)
    if start is None:
        raise spice.SimulationError(f"the transient never started; see {where}")
    op = lines[:start]
    if any(GMIN_DONE.search(line) for line in op):
        op = [line for line in op if not SINGULAR.match(line)]
    spice.check_log("\n".join(op + lines[start:]), where)


def run_deck(folder, head, cells, stage, copies, t_stop, ics=(), ramp=True, extra=(), ref_delay=T0,
             stop_at_refd=False):
    """Run copies [(k, names, ring rise times, ring delay)] in one deck; returns (data, seconds).

    stop_at_refd: the run stops at the first point where copy 0's refd lies above vdd/2
    (ngspice's `stop when`; the copy starts with refd low), or at t_stop if it never gets
    there; the data end there, and the points up to it are those of the whole run."""
    body, saved = [], []
    for k, names, rises, delay in copies:
        body += copy_lines(k, names, ring_source_points(rises, delay), ref_delay)
        saved += probes(k, extra=True)
    saved += list(extra)
    deck = folder / f"{stage}.sp"
    stops = [f"stop when v(refd0) > {VDD / 2:.6g}"] if stop_at_refd else []
    write_deck(deck, head, cells, body, t_stop, saved, f"{stage}.txt", list(ics), ramp, stops=stops)
    began = time.time()
    spice.run(deck, folder / f"{stage}.log", check=check_log)
    seconds = time.time() - began
    data = spice.read_wrdata(folder / f"{stage}.txt", saved, t_end=None if stop_at_refd else t_stop)
    return data, seconds


def run_end(t_refd, pul_fall, edge):
    """The end of a run whose last cycle has its refd at t_refd and its reference edge's 50 %
    point at edge (s): STOP_MARGIN past the nominal charge span (pul_fall after refd, then
    SETTLE), and no earlier than 20 ps past QUIET after the edge."""
    return max(t_refd + pul_fall + dm.SETTLE + STOP_MARGIN, edge + QUIET + 20e-12)


def ref_edge(j):
    """The 50 % point of the nominal runs' reference source's rising edge of cycle j (s)."""
    return T0 + 25e-12 + j * T_REF


def filter_ics(k):
    if VCTL0 is None:
        raise spice.SimulationError("no control voltage set: the bench's operating point comes from OPERATING_POINTS")
    return [f"v(icf{k})={VCTL0}", f"v(xlpf{k}.n1)={VCTL0}", f"v(vctl{k})={VCTL0}"]


def figures_of(data, k, refd_near, edge):
    """The cycle figures of copy k near refd_near; edge: that cycle's reference 50 % point (s)."""
    f = dm.cycle_figures(data["time"], data[f"v(refd{k})"], data[f"v(ring{k})"], data[f"v(pul{k})"],
                         data[f"i(vm{k})"], VDD, refd_near, ref_in=data[f"v(ri{k})"], win=data[f"v(win{k})"],
                         end_after=edge + QUIET)
    if not f["leak_spread"] <= RING_LIMIT:
        raise spice.SimulationError(f"the meter rings after pul: its points spread by {f['leak_spread'] * 1e9:.3f} nA "
                                    f"about a line over the leak's span (mean {f['leak'] * 1e9:+.3f} nA), not a leak")
    return f


# ---------------------------------------------------------------- stages

def stage_refd(folder, head):
    """Run A, the nominal copy from its operating point, one reference edge and one ring
    edge: (refd delay from the source's 50 % point, ring inverter delay, ring 20-80 %
    rise, pul's fall after refd)."""
    nominal = {block: block for block in BLOCKS}
    t_probe = ref_edge(0) + REFD_GUESS
    data, seconds = run_deck(folder, head, "", "refd", [(0, nominal, [t_probe], 0.0)], ref_edge(0) + 1.8e-9,
                             ics=filter_ics(0))
    half = VDD / 2
    t_refd = dm.first_crossing(data["time"], data["v(refd0)"], half, ref_edge(0), ref_edge(0) + 0.5e-9)
    t_ring = dm.first_crossing(data["time"], data["v(ring0)"], half, t_probe - 0.1e-9, t_probe + 0.2e-9)
    r20 = dm.first_crossing(data["time"], data["v(ring0)"], 0.2 * VDD, t_probe - 0.1e-9, t_probe + 0.2e-9)
    r80 = dm.first_crossing(data["time"], data["v(ring0)"], 0.8 * VDD, t_probe - 0.1e-9, t_probe + 0.2e-9)
    t_rise = dm.first_crossing(data["time"], data["v(pul0)"], half, t_refd, t_refd + 1e-9)
    t_fall = dm.first_crossing(data["time"], data["v(pul0)"], half, t_rise, t_refd + 1.7e-9, rising=False)
    print(f"run refd: {seconds:.0f} s; ring inverter delay {(t_ring - t_probe) * 1e12:.2f} ps, pul from "
          f"{(t_rise - t_refd) * 1e9:.4f} to {(t_fall - t_refd) * 1e9:.4f} ns after refd", flush=True)
    return t_refd - ref_edge(0), t_ring - t_probe, r80 - r20, t_fall - t_refd, seconds


def nominal_copy(folder, head, subckts, index, offset, refd_delay, ring_delay, pul_fall, state):
    """One nominal copy from its operating point at offset (s, from the nominal refd) for
    NOMINAL_CYCLES cycles; with state, to the boundary LEAD_B before the next reference edge
    and every node of the copy there, else only to run_end past its last cycle's refd.
    Returns ({cycle figures}, state, seconds)."""
    nominal = {block: block for block in BLOCKS}
    t_b = ref_edge(NOMINAL_CYCLES) - LEAD_B
    t_stop = t_b if state else min(t_b, run_end(ref_edge(NOMINAL_CYCLES - 1) + refd_delay, pul_fall,
                                                ref_edge(NOMINAL_CYCLES - 1)))
    rises = [ref_edge(j) + refd_delay + offset for j in range(NOMINAL_CYCLES)]
    nodes = state_nodes(subckts, 0) if state else []
    extra = [f"v({n})" for n in nodes if f"v({n})" not in probes(0, extra=True)]
    data, seconds = run_deck(folder, head, "", f"nominal{index}", [(0, nominal, rises, ring_delay)], t_stop,
                             ics=filter_ics(0), extra=extra)
    figures = [figures_of(data, 0, ref_edge(j) + refd_delay, ref_edge(j)) for j in range(NOMINAL_CYCLES)]
    values = None
    if state:
        if abs(data["time"][-1] - t_b) > 1e-15:
            raise spice.SimulationError(f"nominal run {index} ends at {data['time'][-1]:.6g} s, not at {t_b:.6g} s")
        values = {n: float(data[f"v({n})"][-1]) for n in nodes}
    return figures, values, seconds


def seed_task(folder, head, cells, names, tag, state, x_first, x_last, ring_delay, pul_fall):
    """A seed's (or a nominal check copy's) two runs from the nominal state: its refd, then
    cycles 0 and 1 at x_first and cycle 2 at x_last (s, from its own refd). Returns
    {figures: [three cycle dicts], seconds}."""
    # the state's node names are those of copy 0; every deck here holds copy 0 only
    ics = [f"v({n})={v:.8f}" for n, v in carried(state).items()]
    quiet = []                      # no ring edge in the refd run
    sub = folder / tag
    sub.mkdir(exist_ok=True)
    ref_delay = LEAD_B - 25e-12
    data, s1 = run_deck(sub, head, cells, "refd", [(0, names, quiet, ring_delay)], LEAD_B + PRE_SPAN,
                        ics=ics, ramp=False, ref_delay=ref_delay, stop_at_refd=True)
    t_refd = dm.first_crossing(data["time"], data["v(refd0)"], VDD / 2, LEAD_B, LEAD_B + PRE_SPAN)
    rises = [t_refd + j * T_REF + x for j, x in enumerate((x_first, x_first, x_last))]
    t_stop = run_end(t_refd + 2 * T_REF, pul_fall, LEAD_B + 2 * T_REF)
    data, s2 = run_deck(sub, head, cells, "cycles", [(0, names, rises, ring_delay)], t_stop,
                        ics=ics, ramp=False, ref_delay=ref_delay)
    figures = [figures_of(data, 0, t_refd + j * T_REF, LEAD_B + j * T_REF) for j in range(3)]
    return {"figures": figures, "seconds": s1 + s2}


def carried(state):
    """The nominal state less the bias nodes (BIAS_NODES), which a seed takes from its own
    operating point; a pattern that matches no node fails."""
    out = dict(state)
    for pattern in BIAS_NODES:
        found = [n for n in state if re.fullmatch(pattern, n)]
        if not found:
            raise spice.SimulationError(f"no node of the nominal state matches the bias pattern {pattern}")
        for n in found:
            out.pop(n)
    return out


def write_mismatch(folder, subckts):
    """The seeds' netlists {seed: (text, names)} and {seed: {device: dvt}}; every offset into mismatch.csv."""
    seeded, offsets, record = {}, {}, []
    for seed in SEEDS:
        text, names, drawn = mismatch.seed_netlist(subckts, BLOCKS, f"s{seed:02d}", seed, SIGMA_VT)
        seeded[seed] = (text, names)
        offsets[seed] = {path: dvt for path, dvt in drawn}
        record += [(seed, path, dvt) for path, dvt in drawn]
    with open(folder / "mismatch.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["seed", "device", "dvt_mv"])
        writer.writerows((s, p, f"{d * 1e3:.4f}") for s, p, d in record)
    print(f"mismatch: {len(record) // len(SEEDS)} transistors a seed, sigma {SIGMA_VT * 1e3:.0f} mV, "
          f"seeds {SEEDS[0]} to {SEEDS[-1]}; drawn sigma {np.std([d for _, _, d in record]) * 1e3:.2f} mV",
          flush=True)
    return seeded, offsets


def sensitivities(offsets, spes):
    """Log lines of the pairs' fitted ps per mV (least squares over the seeds that gave a
    figure); they are informational and no row reads them."""
    seeds = sorted(spes)
    columns = {}
    for label, plus, minus in PAIRS:
        values = [dm.pair_value(offsets[s], plus, minus) for s in seeds]
        if any(v is None for v in values):
            print(f"pair {label}: no device matches {plus}{' or ' + minus if minus else ''}; left out", flush=True)
            continue
        columns[label] = [v * 1e3 for v in values]
    try:
        fitted, intercept, r2 = dm.fit_sensitivities(columns, [spes[s] * 1e12 for s in seeds])
    except spice.SimulationError as error:
        print(f"sensitivities not fitted: {error}", flush=True)
        return
    for label, (value, err) in fitted.items():
        print(f"sensitivity {label}: {value:+.3f} +- {err:.3f} ps a mV", flush=True)
        spice.print_figure(f"sens_{label}_ps_mv", value)
    print(f"sensitivity fit over {len(seeds)} seeds: intercept {intercept:+.3f} ps, R^2 {r2:.3f}", flush=True)


def main(point=None):
    """The bench. point: (gain code, control voltage) for a design study (benches/
    detpump_point.py); None, as signoff runs it, takes the corner's OPERATING_POINTS."""
    global VDD, GAIN_CODE, VCTL0
    began = time.time()
    try:
        header, netlist, folder = spice.sign_off_inputs()
        try:
            VDD = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise spice.SimulationError("$SIGNOFF_VDD is not set to a number") from None
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if point is None:
            GAIN_CODE, VCTL0 = operating_point(corner)
            origin = f"the table's for corner {corner}"
        else:
            GAIN_CODE, VCTL0 = check_point(*point)
            origin = f"a study's, not the table's for corner {corner or '(none)'}"
        print(f"operating point: gain code {GAIN_CODE}, control voltage {VCTL0:.3f} V ({origin})", flush=True)
        spice.print_figure("gain_code", GAIN_CODE)
        spice.print_figure("vctl_v", VCTL0)
        pool_size = jobs()
        subckts = mismatch.parse_subckts(netlist.read_text())
        for block in BLOCKS + ("lpf", "invx1_asap7_75t_r"):
            if block not in subckts:
                raise spice.SimulationError(f"the netlist holds no .subckt {block}")
        head = spice.deck_head("Eclap detector and pump with mismatch", header, netlist)
        nominal = {block: block for block in BLOCKS}
        seeded, offsets = write_mismatch(folder, subckts)
        print(f"pool: {pool_size} ngspice processes at once, one thread each; gain code {GAIN_CODE}, "
              f"control voltage {VCTL0:.3f} V", flush=True)
        core_seconds = 0.0

        # A: where refd and the ring edge sit
        refd_delay, ring_delay, ring_rise, pul_fall, seconds = stage_refd(folder, head)
        core_seconds += seconds
        spice.print_figure("ring_rise_ps", ring_rise * 1e12)

        # N: the nominal copy at -STEP, 0, +STEP from its operating point, each its own process
        offsets_n = (-STEP, 0.0, STEP)
        with ThreadPoolExecutor(max_workers=min(pool_size, 3)) as pool:
            runs = list(pool.map(lambda i: nominal_copy(folder, head, subckts, i, offsets_n[i], refd_delay,
                                                         ring_delay, pul_fall, i == 1), range(3)))
        core_seconds += sum(r[2] for r in runs)
        print(f"nominal runs: {', '.join(f'{r[2]:.0f} s' for r in runs)}", flush=True)
        state = runs[1][1]
        print(f"state: {len(carried(state))} nodes carried into the seeds' runs, "
              f"{len(state) - len(carried(state))} bias nodes from each run's own operating point", flush=True)
        zs = []
        for cycle in range(NOMINAL_CYCLES):
            nom = [runs[i][0][cycle] for i in range(3)]
            xs, qs = [f["offset"] for f in nom], [f["charge"] for f in nom]
            zs.append(dm.quadratic_zero(xs, qs))
            g = dm.gain(xs, qs)
            print(f"nominal, cycle {cycle}: zero {zs[-1] * 1e12:+.3f} ps from refd, G_t {g / T_REF * 1e-3:.4f} nA/ps; "
                  + "; ".join(f"{f['offset'] * 1e12:+.3f} ps {f['charge'] * 1e18:+.3f} aC (leak {f['leak'] * 1e12:+.2f} pA)"
                              for f in nom), flush=True)
        ratio = dm.settling_ratio(*zs)
        z_long = dm.settled(zs[-2], zs[-1], ratio)
        last = [runs[i][0][-1] for i in range(3)]
        z_par, g, c2 = dm.nominal_shape([f["offset"] for f in last], [f["charge"] for f in last])
        shape = (z_long, g, c2)
        spice.print_figure("gt_na_ps", g / T_REF * 1e-3)
        spice.print_figure("settling_ratio", ratio)
        print(f"nominal periodic zero {z_long * 1e12:+.3f} ps from refd (cycle {NOMINAL_CYCLES - 1}: "
              f"{z_par * 1e12:+.3f} ps, settled by the ratio {ratio:.3f}); curvature {c2 / g * 1e-12:.5f} a ps; "
              f"state of {len(state)} nodes at {(ref_edge(NOMINAL_CYCLES) - LEAD_B) * 1e9:.4f} ns", flush=True)

        # the seeds, the nominal copy through the same method, and two check copies displaced
        x_first, x_last = z_long - SPREAD / 2, z_long + SPREAD / 2
        tasks = [("nominal", "", nominal, x_first, x_last),
                 ("check_early", "", nominal, x_first - CHECK_SHIFT, x_last - CHECK_SHIFT),
                 ("check_late", "", nominal, x_first + CHECK_SHIFT, x_last + CHECK_SHIFT)]
        tasks += [(f"seed{s:02d}", seeded[s][0], seeded[s][1], x_first, x_last) for s in SEEDS]

        def one(task):
            tag, cells, names, xa, xb = task
            try:
                return tag, seed_task(folder, head, cells, names, tag, state, xa, xb, ring_delay, pul_fall)
            except spice.SimulationError as error:
                return tag, error

        with ThreadPoolExecutor(max_workers=pool_size) as pool:
            results = dict(pool.map(one, tasks))
        for tag in results:
            if not isinstance(results[tag], spice.SimulationError):
                core_seconds += results[tag]["seconds"]
        for tag in ("nominal", "check_early", "check_late"):
            if isinstance(results[tag], spice.SimulationError):
                raise spice.SimulationError(f"the {tag} copy failed: {results[tag]}")

        # the carry from the nominal copy's cycles 1 and 2, then every copy's zero from ref_in
        nf = results["nominal"]["figures"]
        a = dm.carry_ratio(nf[1]["offset"], nf[1]["charge"], nf[2]["offset"], nf[2]["charge"], shape)
        spice.print_figure("carry_ratio", a)

        def zero(figures):
            fit = dm.carry_zero([f["ref_offset"] for f in figures], [f["charge"] for f in figures], a, shape, REACH)
            return fit["z"], fit

        z_nom, _ = zero(nf)
        refd_nom = nf[-1]["refd_delay"]
        spice.print_figure("spe_nominal_ps", z_nom * 1e12)
        spice.print_figure("refd_delay_ps", refd_nom * 1e12)
        spice.print_figure("win_width_nominal_ps", nf[-1]["win_width"] * 1e12)
        spice.print_figure("td_ratio_nominal", nf[-1]["td_ratio"])
        long_ri = z_long + refd_nom
        print(f"nominal: zero {z_nom * 1e12:+.3f} ps from ref_in by the method, {long_ri * 1e12:+.3f} ps by the "
              f"nominal runs' periodic zero; refd {refd_nom * 1e12:.2f} ps after ref_in", flush=True)
        for tag in ("check_early", "check_late"):
            z_check, _ = zero(results[tag]["figures"])
            spice.print_figure("method_error_ps", (z_check - long_ri) * 1e12)
            print(f"{tag}: points displaced by {'-' if tag == 'check_early' else '+'}{CHECK_SHIFT * 1e12:.0f} ps, zero "
                  f"{z_check * 1e12:+.3f} ps from ref_in, {(z_check - long_ri) * 1e12:+.3f} ps from the nominal periodic zero",
                  flush=True)

        spes, tds, shifts, widths = {}, [], [], []
        for s in SEEDS:
            result = results[f"seed{s:02d}"]
            if isinstance(result, spice.SimulationError):
                print(f"seed {s}: no figure: {result}", flush=True)
                continue
            figures = result["figures"]
            last_f = figures[-1]
            tds.append(last_f["td_ratio"])
            shift = last_f["refd_delay"] - refd_nom
            shifts.append(shift)
            widths.append(last_f["win_width"])
            points = "; ".join(f"{f['ref_offset'] * 1e12:+.2f} ps {f['charge'] * 1e18:+.2f} aC "
                               f"(leak {f['leak'] * 1e12:+.0f} pA)" for f in figures)
            try:
                z, fit = zero(figures)
            except dm.NoZero as error:
                print(f"seed {s}: no figure: {error} (cycles: {points}; refd {shift * 1e12:+.2f} ps from the "
                      f"nominal's)", flush=True)
                continue
            spes[s] = dm.static_phase_error(z, z_nom)
            print(f"seed {s}: static phase error {spes[s] * 1e12:+.3f} ps (zero {z * 1e12:+.3f} ps from ref_in, "
                  f"{(z - last_f['refd_delay']) * 1e12:+.3f} ps from its refd; scale {fit['k']:.3f}; cycles: {points}), "
                  f"refd {shift * 1e12:+.2f} ps from the nominal's, window {last_f['win_width'] * 1e12:.2f} ps, "
                  f"T_d/T_ref {last_f['td_ratio']:.5f}, {result['seconds']:.0f} s", flush=True)
        for s in spes:
            spice.print_figure("spe_ps", abs(spes[s]) * 1e12)
        for td in tds:
            spice.print_figure("td_ratio", td)
        for shift in shifts:
            spice.print_figure("refd_shift_ps", shift * 1e12)
        for width in widths:
            spice.print_figure("win_width_ps", width * 1e12)
        spice.print_figure("seeds", len(spes))
        if spes:
            values = [spes[s] for s in sorted(spes)]
            index, value = dm.worst(values)
            print(f"worst seed: {sorted(spes)[index]}, static phase error {value * 1e12:+.3f} ps; over the seeds: "
                  f"mean {np.mean(values) * 1e12:+.3f} ps, one sigma "
                  f"{(np.std(values, ddof=1) if len(values) > 1 else float('nan')) * 1e12:.3f} ps", flush=True)
            sensitivities(offsets, spes)
        spice.print_figure("detpump_core_minutes", core_seconds / 60)
        spice.print_figure("detpump_minutes", (time.time() - began) / 60)
    except spice.SimulationError as error:
        print(f"detpump bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
