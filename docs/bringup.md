# Bring-up of the closed loop

A record. The bring-up runner and its behavioural stand-ins (benches/bringup/) were
retired once the real-number model (model/) and bench model took over the loop's
behavioural role; they remain in the project's history. Bench loop no longer has the
interface that the runner called.

The loop was first closed on behavioural stand-ins of every block
(benches/bringup/behavioural.sp: B sources, ideal delays and integrators, the
ports of docs/design.md; scaffolding that never enters analog/ or bench loop),
with the filter always analog/lpf.sp. Blocks are then swapped for their
transistor netlists one at a time with benches/bringup/run.py, which writes the
same deck as bench loop (benches/loop.py: the same preset, start and figures).
Every run below starts from the preset band and control voltage with the ring
+30 ps late on refd at the first reference edge, aid path on (aen = 1), g = 16.

Stand-in gains: G_t = 8.0 nA/ps (K_PAC 5 mV/ps x Gm 6.15 uS x 0.26), ring
K_VCO = 1.6 GHz/V, t_rst about 30 ps, window +5 to +105 ps, aid dead zone 150 ps.
These are the design targets of analog/lpf.sp, so the behavioural runs prove the
filter values, not the blocks.

Figures: locked, lock_ns (from the first reference edge), phase_offset_ps (ring
minus ref_buf, mean of the last 25 cycles), fout_ghz, phase_err0_ps (ring minus
refd at the first edge). Power is not measured with stand-ins (they draw no
supply current). Run time is ngspice's wall time for the closed-loop run alone,
one thread.

| # | transistor blocks | corner | N | cycles | locked | lock_ns | phase_offset_ps | fout_ghz | phase_err0_ps | power_mw | s per ns | command |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | none (behavioural) | tt | 28 | 120 | 1 | 40 | 54.87 | 7.000 | 29.96 | not measured | 0.25 | `python3 benches/bringup/run.py --chan 28 --cycles 120` |
| 2 | none (behavioural) | tt | 20 | 120 | 1 | 32 | 54.88 | 5.000 | 30.00 | not measured | 0.28 | `python3 benches/bringup/run.py --chan 20 --cycles 120` |
| 3 | ibias, pac, pump | tt | 28 | 120 | 1 | 32 | 54.94 | 7.000 | 29.96 | 0.171 (these three blocks alone) | 0.93 | `python3 benches/bringup/run.py --chan 28 --cycles 120 --transistors ibias,pac,pump --cells COPY_OF_pacpump_cells.spice` |

Run 1: the offset falls from +30 ps (on refd) to within 10 ps in 40 ns with no
visible overshoot (it settles 3 ps early of refd, the stand-in detector's own
offset); vctl rises 3 mV and returns to the preset 0.325 V (its plot was
docs/plots/lock_tt.png until the transistor loop's lock transient replaced it). Run 2 is faster, as the hand analysis of analog/lpf.sp
expects for N = 20 at an untrimmed gain (6.1 MHz against 4.5 MHz).

Earlier behavioural runs (60 and 100 cycles, N = 28) lost lock through a
miscounting stand-in divider: docs/failures/loop-stand-in-divider-miscount.md.

## Swaps

Blocks in analog/ when the swaps began: ibias, pac, pump (also lpf). The PAC uses
kit standard cells, which resolve only through signoff's netlist, so the swap
uses a cells netlist that signoff wrote for bench pacpump
(build/signoff/eclap.sim.pacpump/spec/pacpump/tt/cells.spice, copied at the time
of the run): ibias, pac and pump swap together, since the PAC and the pump take
their bias from ibias and the stand-in pump's input is a linear transconductance
that the PAC's real levels do not fit alone.

Run 3 (ibias, pac and pump as transistors, the schematic with estimated wire
loads; the rest behavioural): locked. The offset falls from +30 ps to within
10 ps of its final value in 32 ns, overshoots to 4 ps early of refd, and settles
1 ps early of refd (the transistor PAC and pump's own offset with the stand-in
detector); vctl peaks 4 mV above the preset. The loop is a little faster than
run 1, so the transistor PAC and pump give somewhat more than the 8 nA/ps of the
stand-ins at g = 16 (not measured here; bench pacpump measures it). Power,
0.171 mW, is that of ibias, PAC and pump only. The run went to its end (244077
rows), but ngspice's operating point printed "Warning: singular matrix" at nodes
of the PAC (xpac.ncpl, xpac.ncpp) and recovered by gmin stepping; the shared run
helper treats that line as a failed run, so run.py stopped there and the figures
above were taken from the same waveforms by the same code (loop.analyse) by hand.
See docs/failures/loop-pac-singular-op.md.

## The whole loop on transistors

The remaining blocks (refbuf, wingen, apd, prechg, ring, outbuf, div, pfd, dzc,
pump2) were not swapped in one at a time on the behavioural loop: they were
finished after the swaps above, and went into the loop together, in bench loop
itself (`signoff sim signoff/eclap.toml loop --corner tt --at chan=28`), every
block as transistors. That step of the bring-up was skipped for lack of time, and
a failure of the whole loop can't be traced to one block from these runs.

| # | bench loop as of | corner | N | gain code | cycles (judged) | locked | figures | run |
|---|---|---|---|---|---|---|---|---|
| 4 | the first whole run | tt | 28 | 16 | 60 (25) | 0 | fout 6.9976 GHz, power 1.024 mW, the first edge found the ring 15.6 ps early (30 ps late planned); vctl ran from 0.375 V to 0.54 V in the first 20 ns and came back near 0.378 V after 150 ns, the offset still drifting 2.5 ps a cycle at the end | preset 5 min and loop 34 min of one core, on a loaded machine (about 8.3 s a ns for 245 ns) |

Run 4's failure and its fixes are in docs/failures/loop-power-up-aid-pump.md and
docs/failures/loop-kvco-above-design.md: the bias now starts before the first
reference edge, the aid pump is enabled after the first comparison, and the gain
code is 0. The CI run of commit 7051a71 (45 cycles, 2 ps step) then locked at tt
and ff, N = 20 only; at N = 28 the bench had started the divider one ring edge
early (docs/failures/loop-main-loop-inactive.md). With that start fixed, the preset's
copies made independent and the divider started as in the preset
(docs/failures/loop-preset-copies-coupled.md, loop-divider-first-count.md), and the
steps of docs/failures/loop-step-breakpoint.md and loop-cold-timestep.md, the runs of
CI at every corner follow in the README's table.
