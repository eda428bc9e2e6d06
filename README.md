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
                                     dzc ──upd,dnd──► pump2 ──► icp (same filter node)
 ibias ─► vbn, vbp to every block that mirrors a current
```

The blocks, their ports and the timing of one reference cycle are in
[docs/design.md](docs/design.md); each block's file under analog/ gives its
topology and the reason for each size.

## Results

Every figure below marked T or M comes from one run of `.ci/run` (that is, `make
test`, which runs `signoff run signoff/eclap.toml` whole) on a clean clone of commit
2cd4cc3, on 8 cores, on 2026-12-20, unless the row names another run; it ended SIGNOFF
OPEN (exit 0), every failure on the pending list: 15 of the 24 items of the spec check
passed.
T: the schematic, every block as kit transistors with estimated wire loads
(0.15 fF a local net), ideal R and C spread by the corners; M: the real-number
model or the linear loop model (model/). Nothing is drawn, so no figure comes from an extracted
layout. Corners: tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C +15 %), ff
(0.735 V, -40 C, R and C -15 %); rows with a temperature list run each corner at
-40, 25 and 125 C. "Worst" is the worst value over every run of the row.

| Row | Limit | Worst figure (where) | From | Status |
|---|---|---|---|---|
| range_low: lowest frequency, slowest band (15) at vctl = 0.20 V | at most 5.0 GHz | 4.704 GHz (ff, -40 C); 3.134 GHz at tt 25 C | T, bench vco | met |
| range_high: highest frequency, fastest band (0) at vctl = 0.50 V | at least 7.0 GHz | 7.641 GHz (ss, 125 C); 11.10 GHz at tt 25 C | T, bench vco | met |
| band_overlap: adjacent bands, share of the narrower span | at least 20 % | 28.4 % (ff, 125 C), 135 pairs over 9 points | T, bench vco | met |
| window_width: APD window at half swing | at most 142.85 ps | 119.35 ps (ss, 125 C); 92.85 ps at tt 25 C; 75.22 ps at ff -40 C (window cells without starving devices since commit c6b0e38: the width follows plain gates over temperature) | T, bench window | met at all 9 points |
| static_phase_error, 20 fixed mismatch seeds, untrimmed, from ref_in less the nominal copy's | at most 15 ps | 12.26 ps (ss, seed 18); tt 11.65 ps (seed 18), ff 11.76 ps (seed 8); one sigma 5.00 (tt), 5.30 (ss), 5.76 ps (ff); gain code 8. Over the seeds refd moved -2.36 to +2.86 ps (tt), -3.16 to +3.56 (ss), -1.95 to +2.35 (ff) from the nominal copy's, and the window was 90.83 to 96.21 ps (tt), 116.40 to 123.37 (ss), 73.58 to 78.01 (ff) wide | T, bench detpump | met at every corner |
| mismatch_seeds: seeds that gave a static phase error | at least 20 | 20 at tt, ss and ff | T, bench detpump | met at every corner |
| pulse_width (stretch): T_d / T_ref | 0.247 to 0.273 | bench detpump over the 20 seeds: tt 0.2472 to 0.2772 (1 outside; nominal 0.2570), ss 0.2875 to 0.3091 (all outside; nominal 0.2957), ff 0.2214 to 0.2724 (17 outside; nominal 0.2376); bench window 0.2322 (ff, 125 C) to 0.2992 (ss, -40 C) | T | missed (stretch, gates nothing) |
| bandwidth after gain trim, N = 20 to 28 | 3 to 6 MHz | 3.244 MHz (ff; ff 3.244 to 3.664); tt 4.617 to 5.339; ss 3.245 to 4.601 | M, bench model | met at every corner |
| phase_margin after gain trim | at least 50 deg | 59.6 deg (ff); tt 61.5 to 62.4; ss 61.3 to 63.5; ff 59.6 to 60.9 | M, bench model | met at every corner |
| relock from standby to 10 ps | at most 1.5 us | 0.948 us (ss); tt 0.348 to 0.648; ss 0.348 to 0.948; ff 0.648 to 0.776 (the logic's start arms the aid pump only after the divider's first edge since commit 6f1b502) | M, bench model | met at every corner |
| cold_start with band search | at most 10 us | 8.318 us (ss); tt 7.63 to 7.766; ss 7.830 to 8.318; ff 7.63 to 7.638 | M, bench model | met at every corner |
| jitter, 10 kHz to 100 MHz | at most 4 ps rms | none | M with budget | not built: pending |
| jitter_stretch | at most 3 ps rms | none | M with budget | not built (stretch) |
| lock_typical: locked at tt, N = 28 | 1 | 1: lock_ns 24, fout 6.99802 GHz (over the span after the step), offset from refd -6.20 ps, gain code 11, band 4 | T, bench loop | met |
| lock_corners: locked at every corner, N = 20 and 28, before and after the step | 1 | locked in all six runs (lock_ns; offset from refd over the span; gain code): tt N = 20 (24 ns; -7.06 ps; code 10), tt N = 28 (24 ns; -6.20 ps; code 11), ss N = 20 (16 ns; -2.86 ps; code 16), ss N = 28 (12 ns; -7.78 ps; code 18), ff N = 20 (16 ns; -7.74 ps; code 9), ff N = 28 (20 ns; -8.00 ps; code 9) | T, bench loop | met at all 6 runs |
| model_agreement: settling after a 30 ps reference step, model against transistors | at most 20 % | 23.9 % (ss N = 28: 60.8 ns transistors, 46.3 ns model); tt N = 20 15.7 %; tt N = 28 14.3 %; ss N = 20 9.6 %; ff N = 20 3.6 %; ff N = 28 0.3 % (docs/failures/loop-model-agreement-ss28.md) | M (the sampled loop model, its main-path parameters measured in the same bench) against T, bench loop | missed at ss, N = 28: pending |
| spur at 250 MHz, ss | at most -32 dBc | -59.6 dBc (ss N = 20); -67.1 dBc at ss N = 28; -67.1 to -57.5 dBc over the six runs | T, bench loop | met |
| spur_stretch | at most -35 dBc | -59.6 dBc (ss) | T, bench loop | met (stretch) |
| power, locked at 7.0 GHz, tt, aid pump off | at most 20 mW | 1.016 mW (tt, N = 28); 0.72 to 1.44 mW over the six loop runs | T, bench loop | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | logic: 1 failure (ff_fast/20/gain_code, a listed miss); reset: 0 | logic (Verilator, Icarus) | logic_bench missed: pending; logic_reset met |
| flow rows: setup and hold slack at slow and fast, derate, route violations | slack at least 0, derate at least 5 %, 0 violations | none | logic's flow | not built: pending |

How the loop runs (benches/loop.py). Every analog block is transistors; the bench
stands in for the logic, which does not act in this run yet (the d_cosim wrapper
exists, rtl/eclap_ctrl_cosim.sv, but is not in the deck): it presets the band
(chosen by short runs of the ring at this corner), the gain code that the trim law
gives for the K_VCO that the preset measured (model/loop_gain.py), the control
voltage (the ring's measured voltage for the channel, within 0.02 %) and the
divider's start; the bias reference starts at its operating point. Its decks read
the cells with each set of identical parallel transistors (drawn as instances for
bench detpump's mismatch) as one instance of m = their number, exact without
mismatch: 894 transistor instances in place of 1008, about 13 % less CPU a point
(benches/loop.py's header; bench model's decks the same). It starts the
ring 30 ps late on refd (the window's centre, the lock point), raises aen 1 ns after
the first refd edge and drops it 1 ns after the tenth (the aid pump powered down, as
the logic does once locked; the divider, the aid PFD and the dead-zone creator keep
running, so that upd and dnd can show a loss of lock), delays every reference edge by
30 ps from the eleventh on (a reference phase step, ring early), and runs 28
reference cycles. Lock, power and the reference spur are judged over the last 8
(10 to 17 cycles after the step: every ring edge nearest a ref_buf edge within 10 ps
of its mean, and the ring within 0.1 % of N x 250 MHz), and lock also over the 4
cycles before the step.

Model against transistors (row model_agreement). The same bench measures, with the
stages of bench model at the corner, the main path at its gain code (G_t, the pump
pulse's centre and width, the track-and-hold carry, the lock point where a settled
cycle's charge is zero) and lpf's elements, and with the preset's K_VCO builds the
sampled loop model (model/loop_gain.py). The model starts where the transistors were
at the first reference edge and takes the same step; the settling time of each is
the time from the step until the offset stays within 10 ps of the lock point,
interpolated between cycles. The model of this comparison is the linear sampled
model, the one that the bandwidth and phase-margin rows come from, not the
real-number SystemVerilog model, which needs every block's parameters (bench model)
and is not run inside bench loop.

Dead zone against capture (bench model). The aid loop must fall silent inside the main
path's capture on each side; bench model prints the margin by which its dead zone ends
inside the capture (dead_zone_margin_early_ps, dead_zone_margin_late_ps): tt -3.2 and
+5.5 ps, ss +1.5 and -33.4 ps (the capture's late edge at +22.5 ps, where the late
side's wrong-sign band begins), ff +4.1 and +6.7 ps (CI runs of 8da85fd and 2cd4cc3, schematic). The
two negative margins are on signoff/pending (dzc-dead-zone-capture, apd-late-side-duty).
The capture stage drives the APD's ring input from a ring-sized driver, not from the
ring itself.

How the detector and pump run with mismatch (bench detpump, benches/detpump.py; rows
static_phase_error, mismatch_seeds and pulse_width). One copy of the main loop's
detector path: the reference through 200 ohm and a 10 fF pad (ref_in), refbuf,
wingen, the APD, the PAC and the pump into the loop filter, with the real bias
reference, and a ring-like edge from a kit inverter; the gain code is 8, at or below
every code the loop's trim picks. Seeds 1 to 20 draw 12 mV one sigma on every
transistor instance of ibias, refbuf, wingen, the APD, the PAC and the pump (646 a
seed), untrimmed; each seed is one ngspice process, started from the bench's own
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

Run time. That CI run took 57 minutes from start to end on 8 cores (17:37 to 18:34,
the sign-off's spec check 3369 s, exit 0). Its processes used 306 core-minutes of CPU
(user and system time of `.ci/run`'s whole process tree, GNU time); by bench, the CPU
time of the ngspice processes, read from /proc every 3 s by a script outside the
project: the loop's six runs 152.5 core-minutes (each closed-loop transient 13 to 25
minutes, the two ff runs longest at the 2.005 ps step below 0 C), bench detpump 103.8
(35 a corner), model 24.2, vco 11.6, window 6.7; the logic bench, the reset test, the
builds and Python the rest. The CI run of 8da85fd used 328 (loop 177.5, detpump 94.2,
model 27.8): since then bench loop's and bench model's decks read the cells with
identical parallel transistors merged (894 instances in the loop deck in place of
1008), which took the loop's six runs down by 14 % and model's by 13 %; bench
detpump's rose from 94.2 to 103.8 for the same runs (cause not separated: one more
design process shared the machine in this run, and a point's CPU time grows with the
machine's load). That is still above the 200 core-minutes within
which CI would end in 120 minutes on a 2-core machine: signoff/pending lists it
(ci-budget). The loop deck's cost is its point count times its instances: a run's
points are its length over the maximum step (4,285 accepted points for 12 ns at
2.836 ps, one rejected), at 3.5 Newton iterations a point, 91 % of the time in the
transistors' evaluation (ngspice's rusage of a 12 ns cut of the tt, N = 28 deck, one
thread, before the merge); the APD (182), the window generator (176 merged), the
divider (144) and the PAC (81 merged) are most of the 894. The three detpump pools of
os.cpu_count() processes together load the machine to about 28 at the start, so that
the loop runs' preset and model stages wait on them (run-folder file times).

Plots: docs/plots/lock_tt.png and docs/plots/step_tt.png, the lock transient at tt,
N = 28 (offset and vctl of every reference cycle) and the same run's offsets from the
lock point, transistors against the sampled loop model, with the 30 ps reference step
(bench loop on commit 90e7128, the same figures as the CI run; schematic), and
docs/plots/tuning_tt.png, the tuning curves of every band at tt 25 C from the same
run (schematic).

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
  transistors against the model, to `docs/plots/step_tt.png`.
  `make loop CORNER=ss CHAN=20` runs another corner and channel.
- `make test` runs the tests of the project's own measurement code, then
  `signoff run signoff/eclap.toml` whole, and prints `signoff/pending`. CI
  (`.ci/run`) installs what the project uses and calls it.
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
  spread over os.cpu_count() processes at once (ECLAP_JOBS=N sets fewer). It costs
  about 32 core-minutes a corner at tt (11.3 minutes of wall time with three processes),
  29 to 30 at ss and ff (benches/detpump.py);
  CI runs it at tt, ss and ff as bench detpump.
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
