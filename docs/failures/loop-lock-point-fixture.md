# loop and model: the main path's chain on an ideal-source ring judged the lock point 4 to 11 ps late

Symptom. Bench loop judges lock at lock_point_ps, the offset where the main path's
settled charge a cycle is zero, and builds the real-number model's charge table from
the same chain; bench model takes its saturated charges from its own chain. Both
chains drove the APD's ring input from an ideal source through two ring-sized
inverters (model_bench.ring_driver), high for 78.1 / 91.7 / 72.4 ps at tt / ss / ff
for a 71.4 ps half period, and at N = 20 bench loop gave the driver no period, so it
fell 71.4 ps after each rise at 5.0 GHz. In CI's run of commit c111066 the closed loop
at tt, N = 28 came to rest about 5.6 ps early of the judged point over 70 more cycles;
at ss, N = 20 the loop had rested 11 ps early of it on commit 913baef
(docs/failures/loop-lock-point-ss20.md); the table's far points had the wrong sign at
N = 20 (tt: -86.2 ps gave +2.197 fC) and at ss (docs/failures/loop-model-table-ends.md,
model-sat-late-sign-ss.md).

Cause. The fixture, not the circuit. The APD decides early or late by the ring's
level at refd, and its outputs near refd follow the ring node's edges, which the
driver gave another duty and shape than the loop's ring. Measured side by side, same
cells, preset and gain code (a scratch driver on the working tree after commit
d06b474: bench loop's preset, then the former chain and the chain on the loop's own
ring, each followed by stage_pump; schematic):

| corner, N | band, code, vctl | lock point, ideal-source ring | on the loop's ring | far ends (fC), ideal source | on the loop's ring |
|---|---|---|---|---|---|
| tt, 28 | 3, 11, 0.29038 V | +1.47 ps | -5.10 ps | -64.0: -1.319, +64.0: +2.063 | -63.7: -1.316, +65.0: +2.054 |
| tt, 20 | 7, 10, 0.27868 V | +1.57 ps | -5.28 ps | -86.2: +2.197, +93.8: +2.400 | -90.5: -1.288, +89.5: +2.102 |
| ss, 28 | 0, 12, 0.31925 V | +3.86 ps | -6.82 ps | -64.1: -1.899, +64.3: -1.928 | -63.9: -1.097, +64.6: +2.365 |
| ss, 20 | 3, 9, 0.30750 V | +0.76 ps | -7.60 ps | -97.4: +2.346, +57.7: +1.117 | -90.0: -1.732, +90.2: +2.277 |
| ff, 28 | 8, 9, 0.39047 V | +1.78 ps | -2.25 ps | -64.3: -0.670, +64.3: +1.125 | -64.7: -0.671, +64.0: +1.099 |
| ff, 20 | 15, 7, 0.35533 V | +1.62 ps | -2.56 ps | -89.4: +1.150, +90.5: +1.213 | -90.6: -0.591, +89.5: +1.005 |

On the loop's ring the lock point lies 4.0 to 10.7 ps earlier, and both ends of every
table have the error's sign. At tt, N = 28 the shift (-6.6 ps) is about the 5.6 ps by
which the closed loop rested early of the judged point; at ss, N = 20 the loop on
913baef rested at -7.5 ps from refd after its step, the loop's ring here gives -7.60
ps. With the driver at N = 20 the offsets landed late of the ones asked, 3.6 ps at tt
and 12.7 ps at ss (every cycle; at ss the +90 ps cycle's nearest edge was then the one
before it, at -97.4 ps), where at N = 28 they landed within 0.7 ps; the loop's ring
put every cycle within 0.92 ps of the one asked. G_t (the slope through 0 and +-10 ps)
came out 2.5 to 5.5 % higher on the loop's ring (tt, N = 28: 7.405 against 7.134
nA/ps; ss, N = 28: 6.516 against 6.178).

Bench model's chain at gain code 16, icp at 0.35 V (its table), N = 28, the same cells:
the former chain (commit d06b474's benches/model.py in a scratch driver, its saturated
offsets from the capture of the run below) against `signoff sim signoff/eclap.toml
model --corner C -j 1 --out build/signoff/model24_C` on commit 79d1b68 (schematic):

| corner | G_t, former / loop's ring (nA/ps) | lock offset (ps) | late saturated (fC) | early saturated (fC) |
|---|---|---|---|---|
| tt | 8.225 / 8.449 (+2.7 %) | +1.64 / -4.89 | +1.219 / +2.571 | -1.242 / -1.099 |
| ss | 6.297 / 6.504 (+3.3 %) | +4.41 / -6.26 | -2.259 / +2.391 | -1.116 / -1.026 |
| ff | 6.782 / 6.963 (+2.7 %) | +1.55 / -2.47 | +0.993 / +1.744 | -0.915 / -0.898 |

So the fixture moved G_t by code by about 3 %, the lock offsets by -4 to -11 ps and the
late saturation by a factor of 1.8 to 2.1 (and its sign at ss).

Fix. Both benches' chains run the ring cell itself (benches/loopring.py, as bench
model's capture and bench apd): free-running in the loop's band at the loop's control
voltage from the state that a power-up and 20 ns of running leave, with loopring's
loads; each cycle's reference edge placed on the ring's own edges from the line of a
6 ns check run (loopring.reference_times), the offset measured in the cycle
(model_bench.stage_ring_chain). Bench loop's lock point and table, and bench model's
G_t by code, lock offsets and saturated charges, now come from that chain. Cost: the
chain deck took 1.4 to 2.1 times the former's (tt, N = 28: 365 against 176 s; ff, N =
28: 542 against 301 s; scratch, on a machine shared with other simulations) plus 16 to
50 s for the ring's settling and check runs. Bench loop's model stage (timing, ring,
chain, pump, filter, aid path) took 780 / 641 / 851 s at tt / ss / ff, N = 28 and 595 /
561 / 805 s at N = 20 (the chain 452, 229 to 536 s; scratch runs of the bench's stages
up to its transient, commit 79d1b68, three at once beside other simulations; ss, N =
28 without the aid path's fill deck, docs/failures/loop-aid-grid-ss28.md).

Effect on the model's rows: with the late saturation measured on the loop's ring the
model's logic realigned more often after its wake, and relock rose past 1.5 us at tt
and ss; the cause was the model's stopped ring, which took the late saturated charge,
and with the stopped ring's charge measured relock is met at every corner
(docs/failures/model-relock-stopped-ring-charge.md).
