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

Every figure below comes from one run of `.ci/run` (that is, `make test`, which
runs `signoff run signoff/eclap.toml` whole) on a clean clone of commit 8a92da9, on
8 cores, on 2026-12-19; it ended SIGNOFF OPEN, every failure on the pending list.
T: the schematic, every block as kit transistors with estimated wire loads
(0.15 fF a local net), ideal R and C spread by the corners; M: the real-number
model (not built yet). Nothing is drawn, so no figure comes from an extracted
layout. Corners: tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C +15 %), ff
(0.735 V, -40 C, R and C -15 %); rows with a temperature list run each corner at
-40, 25 and 125 C. "Worst" is the worst value over every run of the row.

| Row | Limit | Worst figure (where) | From | Status |
|---|---|---|---|---|
| range_low: lowest frequency, slowest band (15) at vctl = 0.20 V | at most 5.0 GHz | 4.706 GHz (ff, -40 C); 3.131 GHz at tt 25 C | T, bench vco | met |
| range_high: highest frequency, fastest band (0) at vctl = 0.50 V | at least 7.0 GHz | 7.640 GHz (ss, 125 C); 11.09 GHz at tt 25 C | T, bench vco | met |
| band_overlap: adjacent bands, share of the narrower span | at least 20 % | 28.4 % (ff, 125 C), 135 pairs over 9 points | T, bench vco | met |
| window_width: APD window at half swing | at most 142.85 ps | 113.49 ps (ss, 125 C); 92.92 ps at tt 25 C; 85.19 ps at ff -40 C | T, bench window | met at all 9 points |
| static_phase_error, 20 fixed mismatch seeds, untrimmed | at most 15 ps | none | T, bench detpump | not built: pending |
| mismatch_seeds | at least 20 | none | T, bench detpump | not built: pending |
| pulse_width (stretch): T_d / T_ref | 0.247 to 0.273 | none from its bench (detpump, not built); bench window prints 0.232 (ff, 125 C) to 0.299 (ss, -40 C), 0.256 at tt 25 C | T, bench window (for information) | not measured; missed by the window bench's figures (stretch, gates nothing) |
| bandwidth after gain trim, N = 20 to 28 | 3 to 6 MHz | none | M | not built: pending |
| phase_margin after gain trim | at least 50 deg | none | M | not built: pending |
| relock from standby to 10 ps | at most 1.5 us | none | M | not built: pending |
| cold_start with band search | at most 10 us | none | M | not built: pending |
| jitter, 10 kHz to 100 MHz | at most 4 ps rms | none | M with budget | not built: pending |
| jitter_stretch | at most 3 ps rms | none | M with budget | not built (stretch) |
| lock_typical: locked at tt, N = 28 | 1 | 1: lock_ns 36, fout 6.99969 GHz, settled 6.9 ps before refd (refd_offset_ps = -6.90), 0.977 mW | T, bench loop | met |
| lock_corners: locked at every corner, N = 20 and 28 | 1 | 1 in all six runs (lock_ns; fout; offset from refd): tt N = 20 (36 ns; 4.99969 GHz; -8.5 ps), tt N = 28 (36 ns; 6.99969 GHz; -6.9 ps), ss N = 20 (40 ns; 4.99939 GHz; -8.0 ps), ss N = 28 (40 ns; 6.99942 GHz; -9.3 ps), ff N = 20 (44 ns; 5.00057 GHz; -0.9 ps), ff N = 28 (40 ns; 7.00060 GHz; -3.2 ps) | T, bench loop | met at all 6 runs |
| model_agreement: settling, model against transistors | at most 20 % | none | M against T | not built: pending |
| spur at 250 MHz, ss | at most -32 dBc | none | T, bench loop | not measured yet: pending |
| spur_stretch | at most -35 dBc | none | T, bench loop | not measured yet (stretch) |
| power, locked at 7.0 GHz, tt | at most 20 mW | 0.977 mW (tt, N = 28, locked); 0.67 to 1.40 mW over the six loop runs | T, bench loop | met (see below: the aid pump was enabled, not powered down) |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | none | logic | not built: pending |
| flow rows: setup and hold slack at slow and fast, derate, route violations | slack at least 0, derate at least 5 %, 0 violations | none | logic's flow | not built: pending |

How the loop runs (benches/loop.py). Every analog block is transistors; the bench
stands in for the logic, which does not act in this run yet (the d_cosim wrapper
exists, rtl/eclap_ctrl_cosim.sv, but is not in the deck): it presets the band
(chosen by short runs of the ring at this corner), the gain code that the trim law
gives for the K_VCO that the preset measured (model/loop_gain.py), the control
voltage (the ring's measured voltage for the channel, within 0.02 %) and the
divider's start, starts the ring 30 ps late on refd (the window's centre, the lock
point), raises aen 1 ns after the first refd edge and drops it 1 ns after the
twelfth (the aid pump powered down, as the logic does once locked; the divider, the
aid PFD and the dead-zone creator keep running, so that upd and dnd can show a
loss of lock), and runs 26 reference cycles, judging lock, power and the reference
spur over the last 12 (every ring edge nearest a ref_buf edge within 10 ps of its
mean, and the ring within 0.1 % of N x 250 MHz). The loop has not yet been run
after a phase or frequency kick.

Power: the whole IP from its supply over the judged cycles, locked, with the aid
pump powered down (aen low) and the divider running.

Spur: from the ring's edge times over the judged cycles (benches/loop_measure.py,
spur): the component of the ring's phase at 250 MHz, with its mean frequency, phase
and a quadratic drift fitted out, as a narrow-band phase-modulation sideband.

Run time, in that CI run (8 cores, six loop runs, nine vco and nine window runs side
by side): bench loop took 16.6 to 24.8 minutes a run, of which 3 to 5.5 minutes of
preset and 13.7 to 19.5 minutes of loop (about 121 ns at 6.8 to 7.4 s a ns at tt and
ss, 9.7 s a ns at ff, whose step below 0 C is 2.005 ps); at tt, N = 28 it took 17.6
minutes in all, 14.6 of them the loop. Bench vco took 1.6 to 3.5 minutes and bench
window 0.8 to 1.0 minutes a point. The benches add up to 149 core-minutes (loop
117.5, vco 23.3, window 8.4), and CI took 29 minutes from start to end on 8 cores.
A second CI run on the same machine (commit 2c83a99, every figure the same) took
40 minutes and 194 core-minutes, the longest loop run (ff, N = 28) 34.8 minutes:
run times here vary by a third from run to run. On a 2-core machine 149 to 194
core-minutes would take about 75 to 100 minutes (not run).

Plots: docs/plots/lock_tt.png, the lock transient of that CI run at tt, N = 28
(offset and vctl of every reference cycle; schematic), and docs/plots/tuning_tt.png,
the tuning curves of every band at tt 25 C from the same run (schematic).

## Sign-off

The project needs the sign-off command `signoff` (installed on this kind of
machine, with ngspice 45, the ASAP7 kit under `$PDK_ROOT` and OpenROAD). It runs the
project's benches at the typical, slow and fast corners and holds each figure to
the specification's rows (`signoff/eclap.limits.toml`, locked). Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list, `signoff/pending`, which CI prints: the rows not
met yet and the parts not built yet, each with its reason.

## Commands

On a fresh machine of this kind, from a clone of the project alone:

- `make loop` runs the main job: the closed loop, every analog block as
  transistors, at the typical corner on channel 28 (7.0 GHz), prints its figures
  (`locked`, `lock_ns`, `phase_offset_ps`, `refd_offset_ps`, `fout_ghz`,
  `power_mw`) and writes the lock transient to `docs/plots/lock_tt.png`; the same
  bench took 17.6 minutes of one core at tt, N = 28 in the CI run above.
  `make loop CORNER=ss CHAN=20` runs another corner and channel.
- `make test` runs the tests of the project's own measurement code, then
  `signoff run signoff/eclap.toml` whole, and prints `signoff/pending`. CI
  (`.ci/run`) installs what the project uses and calls it.
- `make vco` runs the tuning curves at tt (-40, 25 and 125 C, three runs side by
  side) and writes `docs/plots/tuning_tt.png` from the 25 C run; `make window` the
  window bench at tt, the same three temperatures.
- `make model` characterises every block at one corner (`CORNER=tt` by default)
  and runs the real-number model with the logic's RTL (bench model: bandwidth,
  phase margin, relock and cold start for every channel). It does not yet write
  the lock transient of model against transistors (not built).
- `make logic` and `make reset` run the logic's self-checking bench around the
  model (Verilator) and its reset test (Icarus).
- `make detpump` runs the detector and pump with 20 fixed mismatch seeds at one
  corner (static phase error, T_d / T_ref). It costs about 43 minutes of one core
  a corner, more than CI's budget holds beside the loop, so CI does not run it and
  its rows stay on the pending list.
- `make budget` and `make wireload`, the noise budget and the doubled-wire-load
  margin run, are not built yet and say so.

## Layout

- `analog/`: one block a file, and the loop's top `eclap.sp`.
- `benches/`: the benches (ngspice decks and command scripts) and their
  measurement code.
- `signoff/`: the configuration, the locked limits, the pending list.
- `tests/`: tests of the measurement code (`cases/` for inputs the project writes,
  `fixtures/` for files from elsewhere, `faults/` for planted-bug patches).
- `docs/`: design notes, plots, bring-up record, `failures/` (a note for each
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
