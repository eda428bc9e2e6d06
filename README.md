# Eclap

Eclap is a 5.0 to 7.0 GHz dividerless clock generator IP, the sampling clock of the
high-speed digitizer in an impulse-radio UWB transceiver, on the ASAP7 FinFET kit at
0.7 V (plus or minus 5 %) from -40 to 125 C. From a 250 MHz reference it makes the
integer channels N = 20 to 28 (5.0 to 7.0 GHz in 250 MHz steps). It is a pre-layout
design on predictive models: every block is hand-written SPICE on the kit's
transistors, simulated in ngspice with estimated wire loads (0.15 fF a local net).

Its main loop has no divider. An aperture phase detector (APD) compares each
reference edge directly with the ring edge inside a window narrower than one ring
period; a phase-to-analog converter (PAC) turns the detector's pulses into held
voltages VP and VN; the amplitude-controlled pump then delivers two equal
fixed-width pulses of T_d = 0.26 T_ref whose amplitudes carry the error, so lock
means equal currents rather than equal on-times. A frequency-locked aid loop (a
programmable divider, a PFD, a dead-zone creator and a second pump) acquires lock
and falls silent once the error is inside its dead zone. The technique is that of
"A Dividerless PLL With Low Power and Low Reference Spur by Aperture-Phase Detector
and Phase-to-Analog Converter" (sections II and III).

```
 ref_in ─► refbuf ─ref_buf─► wingen ── win, refd, pul/pulb, rst_pac
                                │refd, win
                                ├─► apd ◄── ring
                                │    │up,dn
                                │    ▼
                                │   pac ◄── g[4:0]   ─vp,vn─►  pump ◄── pul/pulb
                                │                                │icp
                                │   prechg ◄── p[3:0] ──icp──►  lpf (R1-C1, C2, R2-C3)
                                │                                │vctl
                                │               b[3:0] ──►  ring (3 inverters + band bank) ─ring─┬─► outbuf ─► clk_out
                                └─► pfd ◄──div── div (TSPC, N = 20..28, m[4:0]) ◄──────────────┘
                                      │up2,dn2
                                      ▼
                                     dzc ──upda,dnda──► pump2 ──► icp (same filter node)
                                      └──upda,dnda──► pstretch (x2) ──upd,dnd──► the logic
 ibias ─► vbn, vbp to every block that mirrors a current
```

The blocks, their ports and the timing of one reference cycle are in
[docs/design.md](docs/design.md); each block's file under analog/ gives its
topology and the reason for each size.

## Results

Every figure below marked T or M names the run that made it: the table's come from
CI's run named under it (`.ci/run`, that is `make test`, runs `signoff run
signoff/eclap.toml` whole); figures elsewhere name their own run, `signoff sim
signoff/eclap.toml BENCH --corner C` (the same benches and locked limits) on 8 cores,
with the run folder and commit.
T: the schematic, every block as kit transistors with estimated wire loads
(0.15 fF a local net), ideal R and C spread by the corners; M: the real-number
model or the linear loop model (model/). Nothing is drawn, so no figure comes from an extracted
layout. Corners: tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C +15 %), ff
(0.735 V, -40 C, R and C -15 %); rows with a temperature list run each corner at
-40, 25 and 125 C. "Worst" is the worst value over every run of the row. Runs: every row in CI's run of commit a3f23ee (`.ci/run` on a
clean clone with an empty HOME, 8 cores, nothing else on the machine, from 05:35 on
2026-12-25; SIGNOFF OPEN, exit 0 from .ci/run, 110.1 minutes, 573 core-minutes: every
failure on the pending list; 13 of the 24 rows met), which gave every figure of CI's
run of commit 2ea7115 (from 01:30 that day; SIGNOFF OPEN, exit 0, 110.1 minutes, 592
core-minutes) to the printed digit, except the ff loop runs, which bench loop's
time-out cut in both runs (signoff/pending, lock_corners): their figures
come from CI's run of commit a3929cd (from 08:51 on 2026-12-24, on a machine whose
loop transients took 0.58 times as long a ns; SIGNOFF OPEN, exit 0, 98.2 minutes, 548
core-minutes; 14 rows met), and each says so. In 2ea7115's run bench model, detpump,
vco, window, logic and reset gave a3929cd's figures to the printed digit (the same
code). CI's runs of commits aa2643e and 9a7de8c, on this slower machine, failed for
time (SIGNOFF FAIL, exit 2: both ff loop runs cut by bench loop's time-out, and in
aa2643e's tt, N = 28 too), and CI's run of commit e537c97 (the code of 2ea7115) in an
hour when the machine ran 1.3 times slower was stopped at 113 minutes, once it could
not end within 120 (Run time below).

| Row | Limit | Worst figure (where) | From | Status |
|---|---|---|---|---|
| range_low: lowest frequency, slowest band (15) at vctl = 0.20 V | at most 5.0 GHz | 4.494 GHz (ff, -40 C); 3.020 GHz at tt 25 C | T, bench vco | met |
| range_high: highest frequency, fastest band (0) at vctl = 0.50 V | at least 7.0 GHz | 7.681 GHz (ss, 125 C); 10.800 GHz at tt 25 C | T, bench vco | met |
| band_overlap: adjacent bands, share of the narrower span | at least 20 % | 39.98 % (ss, -40 C), 135 pairs over 9 points | T, bench vco | met |
| window_width: APD window at half swing | at most 142.85 ps | 119.35 ps (ss, 125 C); 92.85 ps at tt 25 C; 75.22 ps at ff -40 C | T, bench window | met at all 9 points |
| static_phase_error, 20 fixed mismatch seeds, untrimmed, from ref_in less the nominal copy's | at most 15 ps | 16.03 ps (ff, seed 15; seed 1 +15.85 ps), one sigma 8.46 ps; ss 13.16 ps (seed 15), one sigma 6.42 ps; tt 13.77 ps (seed 15), one sigma 6.96 ps; gain code 8 at the loop's control voltage (tt 0.289, ss 0.318, ff 0.389 V); the same to the printed digit in CI's runs of fa3ba87 and a3929cd | T, bench detpump | missed at ff: pending |
| mismatch_seeds: seeds that gave a static phase error | at least 20 | 20 at tt, ss and ff | T, bench detpump | met at every corner |
| pulse_width (stretch): T_d / T_ref | 0.247 to 0.273 | ff 0.2201 to 0.2488 (19 of 20 outside), ss 0.2850 to 0.3081 (all outside), tt 0.2445 to 0.2679 (1 outside) | T, bench detpump | missed (stretch, gates nothing) |
| bandwidth after gain trim, N = 20 to 28 | 3 to 6 MHz | 5.557 MHz (tt, N = 23), 4.044 MHz (ff, N = 23); 27 values: tt 4.565 to 5.557, ss 4.424 to 5.120, ff 4.044 to 4.442 MHz, each with the gain code that the logic's current-step trim took (bench model's `after trim:` lines, one a channel) | M, bench model | met |
| phase_margin after gain trim | at least 50 deg | 60.32 deg (ss); 27 values from 60.32 to 62.04 deg | M, bench model | met |
| relock from standby to 10 ps | at most 1.5 us | 1.090 us (ss, N = 26); 27 runs from 0.482 to 1.090 us (tt 0.482 to 0.914, ss 0.482 to 1.090, ff 0.482 to 0.786), each waking at the temperature and supply of its calibration: the kept codes, and lock itself, hold the channel only near those; after a move toward the other end of either range the kept band may not reach the channel, and the loop then reaches it only through the acquisition's 16 us time-out and a new calibration, which CTRL.recal after the move avoids (docs/design.md, Standby and wake) | M, bench model (the stopped ring's cycles take the measured q_stopped_c) | met |
| cold_start with band search | at most 10 us | 8.984 us (ss); 27 runs from 7.796 to 8.984 us | M, bench model | met |
| jitter, 10 kHz to 100 MHz | at most 4 ps rms | none | M with budget | not built: pending |
| jitter_stretch | at most 3 ps rms | none | M with budget | not built (stretch) |
| lock_typical: locked at tt, N = 28 | 1 | 1: asked 62.5 ps late, got 65.45 ps (+0.458 of the period), 90 cycles (the step from cycle 61), gain code 9 (loop model 4.78 MHz), the logic's lock at cycle 20; before the step within 6.88 ps of the lock point, -38 ppm; after it within 2.63 ps, -59 ppm; realigns 0, lol 0, no slip | T, bench loop | met |
| lock_corners: locked at every corner, N = 20 and 28, before and after the step | 1 | 1 in the four runs that ended, realigns 0, lol 0, no slip: tt N = 28 (above); tt N = 20 (code 9, 4.84 MHz; within 6.91 and 7.97 ps before and after the step; 75 cycles); ss N = 20 (code 5, 4.90 MHz; within 6.85 and 1.05 ps; 50 cycles); ss N = 28 (code 7, 4.42 MHz; within 6.83 and 6.67 ps; 73 cycles); ff: no value, both runs cut by bench loop's 110-minute time-out at cycle 48, before their step; in a3929cd's run ff N = 20 (code 9, 3.87 MHz; within 3.02 and 5.60 ps) and ff N = 28 (code 11, 3.94 MHz; within 4.14 and 5.26 ps) locked | T, bench loop | met at tt and ss; ff no value in CI on this machine: pending |
| model_agreement: settling after a 30 ps reference step, model against transistors | at most 20 % | 180.57 % (tt, N = 28: 115.64 against 41.22 ns); ss N = 28 no settling of the model (it ends at +11.27 ps of the lock point, the transistors at +6.58 ps); tt N = 20 10.88 %, ss N = 20 0.88 % (met there); ff no value (cut); in a3929cd's run ff N = 20 3.29 %, ff N = 28 2.08 %; the sampled linear model beside it 2.75 to 12.94 % (tt, N = 28 5.32 %) | M (the real-number model with the logic's RTL, its parameters measured in the same bench, started from the transistors' state half a cycle before the step) against T, bench loop | missed: pending |
| spur at 250 MHz, ss | at most -32 dBc | -68.86 dBc (ss, N = 20); ss N = 28 -83.89 dBc; tt N = 28 -69.53, tt N = 20 -69.57 dBc; in a3929cd's run ff N = 28 -65.42, ff N = 20 -68.09 dBc | T, bench loop | met |
| spur_stretch | at most -35 dBc | as spur | T, bench loop | met (stretch) |
| power, locked at 7.0 GHz, tt | at most 20 mW | 0.987 mW (tt, N = 28, over the last 8 cycles); tt N = 20 0.951, ss N = 20 0.715, ss N = 28 0.728 mW; in a3929cd's run ff N = 28 1.497 mW | T, bench loop | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | logic: 90 failed checks, listed misses by cause (signoff/pending, logic_bench): 69 in the six older parameter sets whose aid dead zones (78 to 95 ps) lie near half a ring period, 11 of the gain trim at the ff and coarse-band sets, 10 model assertions in the stopped-divider case; reset: 0 (the trim's new outputs tsd and tsu judged) | logic (Verilator, Icarus) | logic_bench missed: pending; logic_reset met |
| flow rows: setup and hold slack at slow and fast, derate, route violations | slack at least 0, derate at least 5 %, 0 violations | none | logic's flow | not built: pending |

Acquisition over the ring period. The APD's output has the error's sign over the whole
ring period on the loop's own ring at tt: bench apd (the APD on the ring cell free-running in
the loop's band at 7.0 GHz, the ring edge stepped 1.8 ps a reference cycle over a whole
period about refd, no gap above 2 ps) gave wrong_sign_n 0 at tt (capture -51.5 to +38.9
ps, the decision's turn 0.5 ps before refd; run build/signoff/apd_tt28 on commit
913baef); at ss it gave 2, at +65.3 and +66.3 ps, within 6.6 ps of +T/2, where a
push the wrong way only slips one ring period a few ps sooner (the decision turns 5.6
ps before refd there; signoff/pending, apd-wrap-turn-ss); at ff the bench stopped on
its own grid check after its fill runs, so ff has no count from the bench (its points,
read outside it with the check at 2.2 ps, give 0; docs/failures/apd-bench-fill-ff.md). The aid loop's dead zone lies about the
lock point that the main loop holds, not about refd: the dead-zone creator's two sides are
alike and the aid PFD's reference replica puts its balance within 1 ps of the lock point
at every corner, so each edge lies 19.7 to 24.4 ps from the lock point and 10.4 to 37.3
ps inside the capture at tt, ss and ff, N = 20 and 28 (a deck of the top's context:
the ring cell running, the real divider, refbuf, wingen, the aid PFD, the creator, the
aid pump, the hand-over gate and both stretchers; `python3 studies/aid_zone.py C ring
--n N`, the working tree after commit d06b474 with this circuit; schematic; figures in
analog/dzc.sp), and just past an edge the aid pump moves nothing for 3 to 5 ps of
offset, so the hand-over leaves the main loop no step of charge. Bench model's own aid
deck reads the zone outside that context (at ss +25.85 / -32.16 ps, run
build/signoff/w24_model_ss on commit 30c5099; signoff/pending, model-aid-deck-context);
its printed margins from the lock point and the capture are that deck's.
While the aid path passes pulses wider than the hand-over gate's width filter (about
27 ps at tt, 35 at ss, 21 at ff; every pulse of 40 ps and more), the gate
(analog/aidgate.sp) holds the main pump's next pulse off, so that the two loops do not
push against each other where they can (past half a ring period of aid error); the
narrower pulses just past the dead zone's edges leave the main pump running beside the
aid pump, both pushing the same way (docs/failures/aidgate-holds-uncharged.md). The
loop runs below predate that filter, but for CI's run of a3929cd. In the
transistor loop with the bench standing in for the logic (runs build/signoff/loop6 on
913baef) no run slipped a ring period (slips 0 in all six), and each pull-in had four or
five aid pulses; with the logic acting, the tt, N = 28 run (l3_tt28) slipped a ring period twice during
the pull-in before the step (net 0), and tt, N = 20 and ss, N = 20 (CI's run of 9b69b28)
not at all. In CI's run of commit a3929cd (the dead zone about the lock point, the
loss-of-lock rule that restarts only on a confirmed loss of frequency, the
current-step trim, the counts from the loop model, the hand-over gate's width filter)
all six runs locked with realigns 0, lol 0 and no slip, the two ff runs included (454
and 466 ns at the 2.005 ps step). After the hand-over the phase still overshoots the
lock point: -12.1 ps (tt, N = 28), +11.1 (tt, 20), +11.1 (ss, 28), -7.3 (ss, 20),
-11.2 (ff, 28) and +8.5 ps (ff, 20) in that run (lock_vctl.csv, from_lock_ps: the
extreme past the lock point between its first crossing and the step; CI's run of
fa3ba87 gave -11.3, +10.0, +10.7, -5.5, -10.9 and +8.5 ps from the same file), back
within the 10 ps window
before the judged cycles; this tail is the main loop's own overshoot from where the
aid path hands over, not the aid pump's last charge (docs/failures/loop-handover-tail.md;
signoff/pending, loop-handover-tail).

Starts (benches/loop.py, start_placement and start_got). A start is placed by one jump
of the reference from the preset's trigger edge and then judged as the start it got:
the ring edge nearest the place set for the trigger edge, printed as start_got_frac
and start_got_ps beside the start asked (tt, N = 28 in CI's runs of fa3ba87 and a3929cd:
asked +0.4375 of the ring period, got +0.4603); the run fails only if that edge lies more
than a tenth of the period from the start asked, so a start asked near half a period
that lands just past it, on the other side, is run and judged as it landed
(docs/failures/loop-start-past-half-period.md). The gain code, the loop model's
bandwidth and phase margin after trim (gain_code, model_bw_mhz, model_pm_deg) are
printed as soon as the model stage ends, so a run that fails later still has them.

How the loop runs (benches/loop.py). Every analog block is transistors, and the logic
acts: eclap_ctrl is built from rtl/ in the run folder (ngspice's vlnggen script:
Verilator, then g++ at -Os, no -march option) and runs through d_cosim, one input and
one output vector (rtl/eclap_ctrl_cosim.sv), with stated bridges (benches/loop_logic.py:
into the logic one threshold at vdd/2 and 1 ps, the logic's outputs 20 ps after their
input event, out of it 0-to-vdd edges of 20 ps into 1 kohm at each of the IP's code and
enable ports); ref_buf, div, upd and dnd reach it from the IP, upd and dnd through the
drawn pulse stretchers (analog/pstretch.sp). The bench presets, as a user would, through
the register bus, one write a reference cycle: CTRL with bypass and hold (a start with
the forced codes that leaves the ring, the divider and the precharge off until the
logic starts them), BAND_SET (the band that short runs of the ring at this corner
choose), GAIN_SET (the code that the logic's own trim law takes from the K_VCO that
the preset measured and the trim's current step that a short deck measures at the
corner, model/loop_gain.py: the bench stands in for the trim's two counts), PRE_SET (the precharge code nearest the preset's
control voltage, kept for wake), LOCK_WIN = 4 and PRE_ACQ = 0 (the product's reset
values are 32 and 64 cycles), and CHAN = N, whose write starts it; the filter starts at
the control voltage that the preset measured for the channel (within 0.02 %), the bias
reference at its operating point. The logic then drives every code and enable: it
raises ren and den together on one ref_buf edge (edge 13 from the first, through
S_PREACQ and S_RESTART), raises aen once the divider's first edge has been counted
(S_ARM) and drops it on its own lock decision (two windows of 4 cycles with the exact
div count and no aid pulse); the bench drives no enable. The logic's loss-of-lock
tests never stop the ring or the divider on a reference hit: in lock, aid pulses in 8
of the last 16 cycles set lol and re-arm the aid path, ring and divider running; only a
confirmed loss of frequency restarts them, in lock and in every acquisition: the
divider's count off by 2 or more within a 256-cycle window, or no div count for 3
cycles in a row (a stopped divider or ring; in an acquisition aen falls at the first
such cycle with an up pulse, so that the aid pump does not run on). The event count
that ends in S_ERR falls by one for each 256-cycle window of lock with the exact div
count, so that sporadic pulses in lock do not walk it there (docs/design.md, "Lock and
loss of lock"; docs/failures/logic-restart-on-phase-hit.md). The aid path starts in step
with the reference: the divider's first edge after den comes on the ring's N-th rising
edge (its standby state is the state at a div edge, analog/div.sp) and the aid PFD is
released at refd's next fall (analog/pfd.sp), so its first pairing is the next refd
edge with the divider's first edge. Without more the ring would start within a few ps
of that refd edge (the figure natural_start_ps: -10.5 and +7.5 ps at tt, N = 28 and 20, -43.8
and -18.5 at ss, +7.3 and +25.5 at ff, in CI's run of 9b69b28; schematic); each of CI's six runs starts from its own phase
of the ring period instead, set by one jump of the reference from the edge after ren
on (the divider's trigger edge against the first paired refd edge, positive when the
ring is late): tt +7/16 (N = 28) and -5/16 (N = 20), ss -7/16 and +3/16, ff +5/16 and
-3/16, so that the six cover both halves of the period and every corner has one start
more than a quarter period from its lock point (benches/loop.py, START_FRAC; `make
capture` sweeps eight phases at one corner). The run chooses its own step and end while
it runs (benches/loop_drive.py: ngspice's shared library, stopped once a reference
cycle): the reference phase step (every reference edge 30 ps later from that edge on,
the ring early) from the cycle after the last 4 cycles have all lain within 7 ps of the
lock point with the ring within 1e-4 of N x 250 MHz and the logic's lock up (aen low,
the aid pump off), so that the main loop's slow tail after the hand-over has turned
back well inside the 10 ps window; the end 3 cycles after the last 8 cycles from the
step on have passed the judge (at the latest the step after cycle 100 and the end 43
cycles after it). Below 0 C the whole bench runs at niceness 19 (benches/loop.py,
COLD_NICE: there its transient costs about twice a warm corner's, and on this
machine the ff runs can't end within the bench's time-out; signoff/pending,
lock_corners). The model stage runs beside the run, which waits for its lock point at
cycle 13. The sampled loop model's counts for the same run (benches/loop_counts.py:
the aid path's pull-in, then the main path's settling from the hand-over at the dead
zone's edge until every later 4-cycle window would pass the judge, with a 25 % margin,
and the settling after the step) are printed as figures (count_*) beside the run's
own; the real-number model runs at least their cycles after the step. Lock is judged at the lock point
that the design holds (the ring's offset from refd where the main path's settled charge is zero at this gain code,
measured in the same bench, lock_point_ps), not at refd: over the 8 cycles at the
run's end and the 4 before the step, every ring edge within 10 ps of the lock point
and the ring within 1e-4 of N x 250 MHz; a loop held at another offset (a false lock
on the next ring edge) is not locked. The bench also prints the reference cycles in
which the ring slipped a period (slips_before_step, slips), the aid pulses by cycle
(aid_pulses, aid_last_cycle) and the lock time from the first reference edge
(lock_ns).

A wake from standby (bench wake, benches/wake.py, `make wake CORNER=C`, N = 28; not part
of CI, signoff/pending says why). The same loop and logic, started as the logic starts a wake:
the codes that its calibration takes on this corner's ring (the preset's band; the
trim's two counts from runs of the ring at the precharge's two trim levels, measured at
the corner, through the logic's gain law and its precharge scan, in integers), the
filter at the kept precharge code's level, CTRL with bypass and without hold (the
precharge drives the filter through S_PREACQ and S_RESTART, until S_ARM), LOCK_WIN = 8,
no reference jump (the ring starts where the design starts it) and no phase step; 80
reference cycles (WAKE_CYCLES), and 200 through `make wake` (WAKE_CYCLES=K runs K). locked
is 1 only if the logic holds lock at the run's end, with no cal_err, and the ring lies
within 10 ps of the lock point and within 1e-4 of the channel over its last 8 cycles.
The kept level lies up to half the ladder's step (about 10 mV) from the lock voltage:
8.41 mV above it at tt (code 5), 1.17 mV at ss (code 7), 10.78 mV at ff (code 9) on
this ring, and C1's node drains that only through the loop, with R1-C1's time
constant (168 ns at tt). Runs of 140 cycles on commit 9f9e5b2 (the bench's count set to
140 in a scratch copy, runs build/signoff/wake_g2_C, schematic): ss locked with no
restart (the logic's lock at cycle 32, within 10 ps from cycle 47); ff after three
slip-test restarts while the excess drained (the logic's lock at cycle 108, within
10 ps from 131). tt in 200 cycles (`make wake CORNER=tt` with the former make target,
run build/signoff/wake_long_tt, the working tree after commit c501c78, schematic):
locked 1 after four restarts (the logic's lock at cycle 136, 548 ns after ren; the ring
within 10 ps of the lock point from cycle 163). The hand-over gate's width filter cured a
stall at the dead zone's edge that the same bench had shown first
(docs/failures/wake-stall-dead-zone-edge.md).

The gain trim (rtl/eclap_seq.sv, analog/prechg.sp, docs/design.md). After the band
search the logic counts the divider over 256 reference cycles twice at the band
search's precharge level (code 7): first with a current step down, then with one up,
copies of the bias reference's unit current drawn from and fed into that tap of the
ladder (prechg's tsd and tsu), so that the two levels differ by S = I x R, the bias
reference's current (which moves as 1/R and with temperature, analog/ibias.sp) times
the ladder's own resistance (an ideal resistor spread by the corner, as R1), not by a
fraction of the supply; the chord brackets the loop's lock points (about 0.28 to 0.40 V
at tt). The count difference dC = K_VCO x S x 256 / (N x 250 MHz) then carries K_VCO,
the bias current's corner and R1's kind, and the logic takes the gain code whose
relative gain times dC lies nearest the target's product (4.35 MHz; rtl/make_trim_pkg.py
writes the table from model/loop_gain.py, with RHO = 1.0084, the chord's mean slope
ratio at tt). S is 124.19 / 150.41 / 100.69 mV at tt / ss / ff (bench bias, runs
build/signoff/trim30_bias2_C on commit abc1c9a; schematic). The step does not follow
the pump's g_m, Cp and T_d, so the loop gain after trim is 0.92 (ss) and 0.83 (ff) of
typical's, where the former step, a difference of two ladder codes (a fraction of the
supply), gave 0.97 and 0.68 and a 3.5 MHz loop at ff (signoff/pending,
trim-step-tracking; docs/failures/trim-step-tracking.md).

Model against transistors (row model_agreement). The row compares the real-number
model that makes the rows relock and cold_start (model/, with the logic's RTL, under
Verilator; scenario bench) with the transistor loop, in the same bench
(benches/loop_realnum.py). Bench loop measures, at its corner, channel and gain code,
what the model reads: the chosen band's ring with every real load at the preset's
points, the main path's settled charge a reference cycle against the ring's offset
over the start's and the step's span (0, +-10, +-30, +-45 ps and 0.45 of the ring
period, the filter node held at the preset's control voltage; saturation, the
capture's edges and the lock offset are in this table), the pump pulse's width and
centre, the divider's delay on the loop's own ring, lpf's elements with their wire
loads, the aid path's dead zones (a coarse pass and a 2 ps fill), its PFD's balance
and reset width and its pump's current, refd's delay and the ring's start after ren
in the run itself. The model runs on the transistor run's own reference edges and
register writes (its logic must raise ren on the same edge); half a reference period
before the step's first refd edge its loop filter (icp, n1, vctl) and its ring's next
edge are set to the transistors' (hand-over), so that it starts where they are, their
offset and, through vctl, their frequency error included, and takes the same 30 ps
step (every reference edge 30 ps later from refd edge 28: the ring then 30 ps early)
at the same edge. The settling time of each is the time from the step until the
offset stays within 10 ps of the lock point that the main path holds, interpolated
between cycles (loop_measure.settle_time); settle_err_pct = |model - transistors| /
transistors. The sampled linear model's settling from the same start is printed
beside it (settle_linear_ns, settle_linear_err_pct), as a figure only. A model that
gives no settling (one that does not settle within the run, an assertion, another ren
edge) leaves the row without a value there, with the reason printed.

How the detector and pump run with mismatch (bench detpump, benches/detpump.py; rows
static_phase_error, mismatch_seeds and pulse_width). One copy of the main loop's
detector path: the reference through 200 ohm and a 10 fF pad (ref_in), refbuf,
wingen, the APD, the PAC and the pump into the loop filter, with the real bias
reference, and a ring-like edge from a kit inverter; at each corner gain code 8 with the filter
held at the control voltage of bench loop's N = 28 preset (tt 0.289 V, ss 0.318 V, ff
0.389 V), the code being the worse for the sigma of code 8 and the loop's own code in
the study that benches/detpump.py's header gives. Seeds 1 to 20 draw 12 mV one sigma
on every transistor instance of ibias, refbuf, wingen, the APD, the PAC and the pump,
untrimmed, each instance's offset keyed by its seed and its own name, so that a block
that gains or loses a device leaves every other instance's draw as it was; what the
12 mV belongs to (an instance, whatever its fins, so that a device drawn as k
instances acts as one of about 12 mV / sqrt(k)) is in docs/design.md, "Mismatch: what
the 12 mV belongs to". Each seed is one ngspice process, at most a third of the
machine's cores at once for each corner, started from the bench's own
mismatch-free periodic state (its bias nodes from its own operating point), for three
reference cycles. The static phase error is the ring's offset from ref_in at zero net
charge a reference cycle, less the mismatch-free copy's at the same corner, so that a
refd moved by mismatch counts. What holds it: matched devices drawn as parallel
instances of the same fins (the bias reference's core and copies, the PAC's legs,
local bias and replica, the pump's inputs and mirror), and window cells without a
starving device, so that refd does not hang on the bias current; the budgets by
device are in the headers of analog/pump.sp, pac.sp, wingen.sp, refbuf.sp, apd.sp
and ibias.sp. On the blocks before that redesign (commit 6a6cc96) the same bench gave
16 of 20 seeds a zero at tt and up to 27.50 ps, one sigma 9.60 ps
(docs/failures/detpump-static-phase-error.md, detpump-seeds-without-zero.md).
What is left of the sigma, by the bench's own method with one block's offsets kept at
a time (benches/detpump_share.py, ff, the same 20 seeds; schematic): the pump 6.38 ps
(its input pair 5.43, its mirror 4.42), the PAC 1.83, wingen and refbuf 1.15, the APD
1.06, ibias 0.25 ps (docs/failures/pump-pac-mismatch-budget.md); more gate area in the
pump at the same current slowed its up path and did not help
(docs/failures/pump-area-carry.md); an input of eight degenerated instances a side at the
same g_m gave one sigma 3.46 ps at ff in bench detpump (20 seeds, worst 6.69 ps) but moved
G_t by code beyond the gain trim's table (up to 13 %), and is not landed
(docs/failures/pump-degenerated-input.md).

Power: the whole IP from its supply over the judged cycles, locked, with the aid
pump powered down (aen low) and the divider running.

Spur: from the ring's edge times over the judged cycles (benches/loop_measure.py,
spur): the component of the ring's phase at 250 MHz, with its mean frequency, phase
and a quadratic drift fitted out, as a narrow-band phase-modulation sideband.

Run time. CI's run of commit a3f23ee (this machine, alone on it, from 05:35 on
2026-12-25; the whole ff bench at niceness 19) took 110.1 minutes from start to end on
8 cores (GNU time of `.ci/run`: 1:50:05; 34,229 s user and 142 s system, 573
core-minutes; the spec check 6600 s), set by bench loop's time-out, which cut both ff
runs at cycle 37, before their step (their closed-loop transients from 34 and 41
minutes after the start); ss, N = 20 ended at 52.6 minutes, ss, N = 28 at 72.1, tt, N =
20 at 75.3 and tt, N = 28 at 91.4 (their transients 2779 s for 258 ns, 3966 s for 350
ns, 3977 s for 358 ns and 5112 s for 418 ns, 10.79 to 12.24 s a ns), detpump at 25 to
42, model at 51 to 80, vco at 54 to 67, window at 68 to 71, logic at 75; the unit tests
ran beside the sign-off (1163 passed in 890 s); every run but the ff runs had ended by
91.4 minutes. CI's run of commit 2ea7115 (the same machine, alone on it, from 01:30 on
2026-12-25; the ff runs' closed-loop transients at niceness 10) took 110.1 minutes from start to end on 8 cores (GNU time of `.ci/run`:
1:50:04; 35,388 s user and 152 s system, 592 core-minutes; the spec check 6600 s), set
by bench loop's time-out of 110 minutes, which cut both ff runs (their closed-loop
transients at niceness 10, from 12 and 17 minutes after the start) at cycle 48, before
their step; ss, N = 20 ended 59.3 minutes after the start, ss, N =
28 at 78.1, tt, N = 20 at 84.0 and tt, N = 28 at 99.7 (50, 73, 75 and 90 cycles; their
transients 3145 s for 258 ns, 4299 s for 350 ns, 4481 s for 358 ns and 5595 s for 418
ns, 12.21 to 13.40 s a ns), detpump at 32 to 49, model at 58 to 90, vco at 61 to 76,
window at 77 to 80, logic at 84; the model stages took 947 to 1510 s beside the
transients; the unit tests ran beside the sign-off (1163 passed in 1038 s). On this
machine CI ends at bench loop's time-out while the ff runs can't end inside it; every
other run ended within 100 minutes. CI's run of commit e537c97 (documents only after
2ea7115's code; the same machine, alone on it, from 03:29 on 2026-12-25) met the
machine in a slower hour: the loop transients took 16.0 to 16.5 s a ns (12.2 to 13.4 in
2ea7115's run), detpump's tt and ss runs 45.5 and 47.5 minutes (32 and 33), and the
loop runs' stages before the transient 8 to 25 minutes (4.5 to 17); ss, N = 20 and ss,
N = 28 ended at 81.6 and 103.3 minutes, locked, with the same steps, cycles and figures
as in 2ea7115's run; tt, N = 20's transient ended at 108.4 minutes (the same step and
cycles) and bench loop's time-out cut its analysis; the time-out cut tt, N = 28 at
cycle 70, after its step at 61 (lock_typical and power without a value in that run:
signoff/pending, loop-cost), and both ff runs at cycle 26; bench model's ff run, started at 81.6 minutes when a slot
freed, was still running at 113 minutes, so CI would have passed its 120 minutes, and
it was stopped there. Since then the whole ff bench runs at niceness 19, not only its
closed-loop run at 10 (benches/loop.py, COLD_NICE). Earlier runs: CI's run of commit a3929cd took 98.2 minutes from start to end on 8 cores,
nothing else on the machine (GNU time of `.ci/run`: 1:38:13; 32,740 s user and 112 s
system, 548 core-minutes; the spec check 5891 s), set by the ff, N = 28 loop run, which
ended 98.2 minutes after the start, inside bench loop's time-out of 110 minutes; ff,
N = 20 ended at 93.5 minutes, the tt and ss loop runs at 57 to 65, detpump at 15 to
26, model at 32 to 52, logic at 58; the unit tests ran beside the sign-off (1139 passed
in 491 s). Each loop run holds the logic's start (14 reference cycles, the ring
stopped) and the cycles that the loop model asks for; its preset and model stage took
11 to 16 minutes (its parameters 460 to 629 s, the aid path's decks beside the main
path's), and the closed-loop transients 2585 s (ss, N = 20: 422 ns, 6.13 s a ns), 2613
(tt, 20: 378 ns), 2883 (ss, 28: 446 ns), 3169 (tt, 28: 414 ns, 7.66 s a ns), 4595 (ff,
20: 454 ns) and 5035 s (ff, 28: 466 ns at 2.005 ps, 10.81 s a ns). Machines of this
kind differ: CI's run of commit fa3ba87 took 50.4 minutes (266 core-minutes) on one
where tt, N = 28's transient ran at 3.65 s a ns and ff, N = 28's at 5.33, and the
README's earlier CI run (commit e0e26bd) took 114 minutes, its tt and ss transients at
10.9 to 12.8 s a ns beside heavier load; on a machine 1.12 times slower than this run's
the ff runs would pass bench loop's time-out (signoff/pending, loop-cost;
docs/failures/ci-slow-machine.md), and CI's run of commit aa2643e (from 11:23 on
2026-12-24), alone on a machine whose loop transients took 1.73 times as long a ns,
failed for time: SIGNOFF FAIL, exit 2, 110.2 minutes (GNU time 1:50:12; 35,084 s user
and 136 s system, 587 core-minutes; the spec check 6600 s, ended by bench loop's
time-out), lock_typical, power and three runs each of lock_corners and model_agreement
without a value, the closed-loop
transients 4459 s (ss, N = 20: 422 ns, 10.58 s a ns), 4531 (tt, 20: 378 ns, 12.00 s a
ns) and 4880 s (ss, 28: 446 ns, 10.95 s a ns), the preset and model stage 21 to 24
minutes; tt, N = 28 and both ff runs were still in their transients when the time-out
cut them; run on their own afterwards (`signoff sim` of bench loop with patience 3 from
a configuration in build/, the three at once on the same machine with up to five
ngspice studies beside them, runs build/signoff/long_tt28, long_ff20 and long_ff28 on
commit aa2643e; schematic) they took 103.6, 156.3 and 163.4 minutes (transients 4901 s
for 414 ns, 7734 s for 454 ns and 8344 s for 466 ns: 11.85, 17.05 and 17.92 s a ns),
locked with realigns 0 and gave CI's figures of a3929cd (model_agreement 169.58, 3.29
and 2.08 %); the unit tests 1139 passed in 863 s. CI's run of commit 9a7de8c (the
driven run, its model stage beside it; the same machine, alone on it, from 20:52 on
2026-12-24) failed for time as well: SIGNOFF FAIL, exit 2, 110.1 minutes (GNU time
1:50:05; 39,920 s user and 161 s system, 668 core-minutes; the spec check 6600 s), the
unit tests 1161 passed in 1083 s. tt, N = 28 now ended inside the time-out, at 110
minutes (the step from cycle 61, 90 cycles, transient 6204 s for 418 ns, 14.86 s a ns),
so lock_typical and power had their values again; ss, N = 20, tt, N = 20 and ss, N =
28 ended at 91, 96 and 101 minutes (86, 79 and 94 cycles; 12.78, 14.02 and 13.12 s a
ns), all four locked with realigns 0; both ff runs were still before their step (at
cycles 51 and 53, N = 20 and 28, where the counts of the runs long_ff20 and long_ff28
put the step at 66 and the run's end at 99 and 102) when the time-out cut them, their
transients having run from 18 and 11 minutes at about 21 s a ns; the model stages took
1475 to 1960 s beside the transients, with the load at 18 to 19 on 8 cores for CI's
first 25 minutes. A
run's cost is its points (its length over the maximum step: 3.971 ps above 0 C, 2.005
ps below) times its instances, most of the time in the transistors' evaluation.

Plots: docs/plots/lock_tt.png and docs/plots/step_tt.png, the lock transient at tt,
N = 28 from the start asked 62.5 ps late (got 65.75 ps; the offset from the lock point
and vctl of every reference cycle, at the scale of the lock window) and the same run's
offsets, transistors against the real-number model, with the 30 ps reference step at
refd edge 58 (bench loop with the logic acting, tt, N = 28 of CI's run of commit
a3929cd; schematic; the commands of `make loop-plots
LOOP_RUN=build/signoff/eclap/spec/loop/tt_chan_28` on that run's records), and docs/plots/tuning_tt.png, the tuning curves of every band at
tt 25 C (bench vco on commit 2b80c91; schematic).

## Sign-off

The project needs the sign-off command `signoff` (installed on this kind of
machine, with ngspice 45, the ASAP7 kit under `$PDK_ROOT` and OpenROAD). It runs the
project's benches at the typical, slow and fast corners and holds each figure to
the specification's rows (`signoff/eclap.limits.toml`, locked). Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list, `signoff/pending`, which CI prints: the rows not
met yet, the parts not built yet and the design finds not fixed yet, each with its reason.

## Commands

On a fresh machine of this kind, from a clone of the project alone:

- `make loop` runs the main job: the closed loop, every analog block as
  transistors, at the typical corner on channel 28 (7.0 GHz), prints its figures
  (`locked`, `lock_ns`, `refd_offset_ps`, `fout_ghz`, `power_mw`, `spur_dbc`,
  `settle_ns`, `settle_model_ns`, `settle_err_pct` and the model's parameters) and
  writes the lock transient to `docs/plots/lock_tt.png` and the step's settling,
  transistors against the real-number model, to `docs/plots/step_tt.png`.
  `make loop CORNER=ss CHAN=20` runs another corner and channel; `make loop-plots
  LOOP_RUN=FOLDER` plots an earlier run.
- `make test` runs the tests of the project's own measurement code (pytest, one core,
  about 6 minutes on a loaded machine: the model's Verilator builds) beside
  `signoff run signoff/eclap.toml` whole, prints the tests' output once both have
  ended, then `signoff/pending`; either one's failure fails it. CI (`.ci/run`)
  installs what the project uses and calls it.
- `make capture` runs bench loop whole from eight starting phases spread over one
  ring period at tt, N = 28 then N = 20 (benches/capture.py, the table
  docs/capture.md): a sweep outside CI, 16 runs of about an hour of CPU each.
- `make wake CORNER=C` runs bench wake at N = 28: the transistor loop from a wake out
  of standby with the logic acting, 200 reference cycles (WAKE_CYCLES=K for K); not in
  CI; at ff about 165 minutes of one core on the machine of CI's run of a3929cd (an
  estimate from a loop deck's 11.25 s a ns there; no 200-cycle run at ff was made).
- `signoff sim signoff/eclap.toml apd --corner C --at chan=N` runs bench apd: the APD
  on the loop's own ring, free-running in the loop's band at N x 250 MHz, its edge
  stepped 1.8 ps a reference cycle over a whole ring period about refd (the capture
  edges, wrong_sign_n: the offsets whose output has the wrong sign, the decision's
  turning point; about 45 minutes of one core at N = 28; not in CI).
- `make vco` runs the tuning curves at tt (-40, 25 and 125 C, three runs side by
  side) and writes `docs/plots/tuning_tt.png` from the 25 C run; `make window` the
  window bench at tt, the same three temperatures.
- `make model` characterises every block at one corner (`CORNER=tt` by default)
  and runs the real-number model with the logic's RTL (bench model: bandwidth,
  phase margin, relock and cold start for every channel), then `make loop` at that
  corner and `CHAN` (28 by default), which writes `docs/plots/step_CORNER.png`: the
  lock transient and the settling after the reference phase step, transistors
  against the sampled loop model.
- `make logic` and `make reset` run the logic's self-checking bench around the
  model (Verilator) and its reset test (Icarus).
- `make detpump` runs the detector and pump with 20 fixed mismatch seeds at one
  corner (static phase error from ref_in, T_d / T_ref): one ngspice process a seed,
  max(1, os.cpu_count() // 3) processes at once (ECLAP_JOBS=N sets fewer), so that
  CI's three corners together start no more processes than the machine has cores. It
  costs about 40 to 48 core-minutes a corner (22 to 26 minutes of wall time with two
  processes on a loaded machine; benches/detpump.py); CI runs it at tt, ss and ff as
  bench detpump. `python3 benches/detpump_point.py RUN CODE VCTL OUT` (a design study,
  not in CI) runs the same seeds at another gain code and control voltage.
  `python3 benches/detpump_share.py RUN_FOLDER BLOCKS OUT` (a design study, not in
  CI) runs the same bench with only some blocks' offsets kept (or groups of devices,
  such as `pump.nm*`), the same seeds and draw: the static phase error's budget by
  block (its docstring says how to run it).
- `make budget` and `make wireload`, the noise budget and the doubled-wire-load
  margin run, are not built yet and say so.

## Layout

- `analog/`: one block a file, and the loop's top `eclap.sp`.
- `benches/`: the benches (ngspice decks and command scripts) and their
  measurement code.
- `signoff/`: the configuration, the locked limits, the pending list.
- `tests/`: tests of the measurement code (`cases/` for inputs the project writes,
  `fixtures/` for files from elsewhere, `faults/` for planted-bug patches).
- `docs/`: design notes, plots, the bring-up record (its runner is retired), `failures/` (a note for each
  design failure met: symptom, cause, fix).
- `studies/`: design studies that no row reads, with their figures in their own
  headers (studies/ring_noise.py: the ring's phase noise from its impulse sensitivity).
- `rtl/`: the logic, `eclap_ctrl` (start-up sequencer, band search, gain trim,
  lock and loss-of-lock detection, registers, standby and wake), one module a
  file; the register map is in `rtl/eclap_regs.sv`; the gain trim's constants are
  generated from `model/loop_gain.py` by `rtl/make_trim_pkg.py`.
- `model/`: the real-number SystemVerilog block models (`model/README.md`: the
  models, their assertions and the parameter file), `run_model.py` (the model with
  the RTL under Verilator) and `loop_gain.py` (the linear loop model and the trim
  law).
- `flow/`: the logic's OpenROAD flow; not built yet. The noise budget is not built
  yet either.
