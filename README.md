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

RESULTS-TABLE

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
