# loop: a lock judged to 1e-4 of the channel reads a settling loop as unlocked

Symptom. With lock judged at the design's lock point and the ring's frequency within
1e-4 of N x 250 MHz (benches/loop_measure.py, judge), the spans that bench loop used to
judge (the 4 cycles before a step at edge 11, and cycles 10 to 17 after it) would have
read every run of CI as not locked: at tt, N = 28 the transistors gave fout 6.99802
GHz over the span after the step, 2.8e-4 low (CI's run of commit 2cd4cc3, README,
schematic), and the sampled loop model with that run's parameters (model/loop_gain.py;
G_t 7.226 nA/ps, K_VCO 5.303 GHz/V, T_d 1.023 ns, carry 0.282, from the model stage of
`signoff sim signoff/eclap.toml loop --corner tt --at chan=28 -j 1` on the working tree
after ea75d11) gives the same, -2.82e-4, over that span; before the step, cycles 7 to
10 from the former start of 30 ps drift about 6e-4 in the model.

Cause. The bench, not the loop: a loop that has entered +-10 ps of its lock point is
still correcting its phase, and 1e-4 is 0.4 ps of drift a reference cycle. After a
30 ps step the model's drift over an 8-cycle window falls below 1e-4 only from 16
cycles after the step at tt, N = 28 (5.0 MHz), from 19 to 25 at the slower loops of ss
and ff (3.0 to 4.0 MHz: parameters of docs/failures/loop-model-agreement-ss28.md and
tt's gain scaled to bench model's ff bandwidth, not measured in this bench); from a
start at the capture's edge (40 to 50 ps) a 4-cycle window needs 18 to 19 cycles at tt
and 23 to 30 at ss and ff, up to 50 at ff's 3.2 MHz, where the R1-C1 tail overshoots
past 10 ps.

Fix. The judged spans come after that settling, by counts of cycles in benches/loop.py
(AID_ACQ_CYCLES 10, MAIN_SETTLE_CYCLES 19, POST_SETTLE_CYCLES 16, with their reasons):
the step at edge 33 and 57 cycles a run in place of 28, about 29 minutes more CPU a run
at tt and about 1.4 times that at ff. The counts are tt's; at ss and ff the model says
they leave the judge short, and counts for those corners (about 75 cycles) would put
ff's run past CI's 120-minute time-out. Open: a run at ss and ff with the repaired blocks
will show whether the transistors settle as the model does there.

Later: the counts cut by 5 each for time (MAIN_SETTLE_CYCLES 14, POST_SETTLE_CYCLES 11,
47 cycles a run) left the judge short at every corner, as the loop model had said. The
counts now come from the sampled loop model of each run (benches/loop_counts.py): the
bench measures its parameters in its model stage, starts the model at the aid path's
hand-over (its dead zone's edge on the start's side) with a frequency error towards
the lock point of at least the bound that the aid path's charge gives for the phase it
moved the ring, and counts, by the judge's own rule (loop_measure.judge), the cycles
until every later 4-cycle window passes and, after the 30 ps step, until every later
8-cycle window passes, each times 1.25. The first whole run with them (`signoff sim
signoff/eclap.toml loop --corner tt --at chan=28 -j 1`, run build/signoff/tt28_full,
the working tree after commit d06b474; schematic; model: G_t 7.134 nA/ps, K_VCO 5.350
GHz/V, 4.98 MHz, 62.0 deg, the hand-over at +9.75 ps from refd, the bound 206.6 ppm):
MAIN_SETTLE 15, POST_SETTLE 22, 59 cycles, the transient 4018 s for 294 ns (13.69 s a
ns, 8 cores loaded by other work). The transistors came in faster than the model: the
judge's frequency error over the hand-over's cycles 10 to 13 was +602.9 ppm towards the
lock point, 2.9 times the bound (the stopped ring's drift before ren, -1.67 mV, is a
start error of -1280 ppm that the aid path took out first), and the overshoot reached
-11.2 ps at cycle 22, still -10.8 ps at cycle 28 (locked_before_step 0, worst 11.09
ps); after the step and its realign the run locked (worst 3.78 ps, +64 ppm). So the
frequency error used is now at least that measured +602.9 ppm (HANDOVER_ERR_FLOOR),
and every run prints its own against the one it assumed (a finding when outside).
With the floor the same run's parameters give MAIN_SETTLE 52, POST_SETTLE 22, 96
cycles (the model, not run on transistors).
