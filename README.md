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
runs `signoff run signoff/eclap.toml` whole) on a clean clone of commit 7051a71,
on 8 cores, on 2026-12-19. T: the schematic, every block as kit transistors with
estimated wire loads (0.15 fF a local net), ideal R and C spread by the corners;
M: the real-number model (not built yet). Corners: tt (0.70 V, 25 C), ss
(0.665 V, 125 C, R and C +15 %), ff (0.735 V, -40 C, R and C -15 %); rows with a
temperature list run each corner at -40, 25 and 125 C. "Worst" is the worst value
over every run of the row.

| Row | Limit | Worst figure (where) | From | Status |
|---|---|---|---|---|
| range_low: lowest frequency, slowest band at vctl = 0.20 V | at most 5.0 GHz | 4.707 GHz (ff, -40 C); 3.131 GHz at tt 25 C | T, bench vco | met |
| range_high: highest frequency, fastest band at vctl = 0.50 V | at least 7.0 GHz | 7.650 GHz (ss, 125 C); 11.11 GHz at tt 25 C | T, bench vco | met |
| band_overlap: adjacent bands, share of the narrower span | at least 20 % | 28.4 % (ff, 125 C) | T, bench vco | met |
| window_width: APD window at half swing | at most 142.85 ps | 113.47 ps (ss, 125 C) over the 7 points measured; 92.9 ps at tt 25 C; tt and ff at -40 C ran past the deck's 30-minute limit | T, bench window | not measured at -40 C: pending |
| static_phase_error, 20 fixed mismatch seeds, untrimmed | at most 15 ps | none | T, bench detpump | not built: pending |
| mismatch_seeds | at least 20 | none | T, bench detpump | not built: pending |
| pulse_width (stretch): T_d / T_ref | 0.247 to 0.273 | 0.232 (ff, 125 C) and 0.299 (ss, -40 C); 0.256 at tt 25 C | T, bench window | missed (stretch, gates nothing) |
| bandwidth after gain trim, N = 20 to 28 | 3 to 6 MHz | none | M | not built: pending |
| phase_margin after gain trim | at least 50 deg | none | M | not built: pending |
| relock from standby to 10 ps | at most 1.5 us | none | M | not built: pending |
| cold_start with band search | at most 10 us | none | M | not built: pending |
| jitter, 10 kHz to 100 MHz | at most 4 ps rms | none | M with budget | not built: pending |
| jitter_stretch | at most 3 ps rms | none | M with budget | not built (stretch) |
| lock_typical: locked at tt, N = 28 | 1 | 0: fout 6.98859 GHz (the preset's, 0.17 % low), mean offset 75.8 ps, first edge 33.8 ps late | T, bench loop | 0: fout 6.98859 GHz (the preset's, 0.17 % low), mean offset 75.8 ps, first edge 33.8 ps late_STATUS |
| lock_corners: locked at every corner, N = 20 and 28 | 1 | 1 at tt N = 20 (fout 5.0001 GHz, mean offset 67.1 ps); 0 at tt N = 28 and ss N = 20 (fout 4.99115 GHz); ss N = 28: the preset failed (6.5939 GHz); 1 at ff N = 20 (fout 4.99973 GHz); 0 at ff N = 28 (fout 6.99036 GHz) | T, bench loop | 1 at tt N = 20 (fout 5.0001 GHz, mean offset 67.1 ps); 0 at tt N = 28 and ss N = 20 (fout 4.99115 GHz); ss N = 28: the preset failed (6.5939 GHz); 1 at ff N = 20 (fout 4.99973 GHz); 0 at ff N = 28 (fout 6.99036 GHz)_STATUS |
| model_agreement: settling, model against transistors | at most 20 % | none | M against T | not built: pending |
| spur at 250 MHz, ss | at most -32 dBc | none | T, bench loop | not measured yet: pending |
| spur_stretch | at most -35 dBc | none | T, bench loop | not measured yet (stretch) |
| power, locked at 7.0 GHz, tt | at most 20 mW | 0.976 mW (tt, N = 28, the loop not locked) | T, bench loop | within the limit, but measured unlocked |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | none | logic | not built: pending |
| flow rows: setup and hold slack at slow and fast, derate, route violations | slack at least 0, derate at least 5 %, 0 violations | none | logic's flow | not built: pending |

The closed loop on transistors locks at tt and ff on N = 20 but not on N = 28, where
the ring stays at its preset frequency (docs/failures/loop-main-loop-inactive.md). Bench loop
takes about 6 minutes of preset and 32 to 36 minutes of one core for the loop run
(196 ns, 45 reference cycles) on a loaded 8-core machine (10.8 s a ns at tt,
N = 28, in that CI run), so the whole CI run takes about an hour, above the
30 minutes aimed at. The behavioural bring-up (docs/bringup.md) locked, also with
ibias, PAC and pump as transistors. docs/plots/lock_tt_transistors.png is the
transient of that CI run at tt, N = 28 (schematic); docs/plots/lock_tt.png is still the
behavioural bring-up's (run 1 of docs/bringup.md) until `make loop` writes it anew.

## Sign-off

The project needs the sign-off command `signoff` (installed on this kind of
machine, with ngspice 45, the ASAP7 kit under `$PDK_ROOT` and OpenROAD). It runs the
project's benches at the typical, slow and fast corners and holds each figure to
the specification's rows (`signoff/eclap.limits.toml`, locked). Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list, `signoff/pending`, which CI prints: the rows not
met yet and the parts not built yet, each with its reason.

## Commands

On a fresh machine of this kind, from a clone with `../shared` beside it:

- `make loop` runs the main job: the closed loop, every analog block as
  transistors, at the typical corner on channel 28 (7.0 GHz), prints its figures
  (`locked`, `lock_ns`, `phase_offset_ps`, `fout_ghz`, `power_mw`) and writes the
  lock transient to `docs/plots/lock_tt.png`. `make loop CORNER=ss CHAN=20` runs
  another corner and channel.
- `make test` runs the tests of the project's own measurement code, then
  `signoff run signoff/eclap.toml` whole, and prints `signoff/pending`. CI
  (`.ci/run`) installs what the project uses and calls it.
- `make vco` runs the tuning curves and writes `docs/plots/tuning_tt.png`;
  `make window` the window bench.
- `make model`, `make budget` and `make wireload` are the entry points of the
  real-number model, the noise budget and the doubled-wire-load margin run; they
  are not built yet and say so.

## Layout

- `analog/`: one block a file, and the loop's top `eclap.sp`.
- `benches/`: the benches (ngspice decks and command scripts) and their
  measurement code.
- `signoff/`: the configuration, the locked limits, the pending list.
- `tests/`: tests of the measurement code (`cases/` for inputs the project writes,
  `fixtures/` for files from elsewhere, `faults/` for planted-bug patches).
- `docs/`: design notes, plots, bring-up record, `failures/` (a note for each
  design failure met: symptom, cause, fix).
- `rtl/`, `model/`, `flow/`: the logic, the real-number model and noise budget,
  and the logic's flow; not built yet.
