# loop: at ff the pull-in overshoots the lock point, and the slow return outlasts the run

Symptom. Bench loop at ff (`signoff sim signoff/eclap.toml loop --corner tt,ss,ff --at
chan=20,28 -j 6 --out build/signoff/loop6` on commit 913baef; schematic with estimated
wire loads; -40 C, the 2.005 ps step), offsets from the lock point that the same bench
measured (step.csv):
- N = 28, started 44.6 ps late (+5/16): +42.1 ps at the first edge, through the lock
  point at cycle 10, on to -17.3 ps at cycles 31 and 32 with aen high, no slip, four
  aid pulses at the start; the sampled loop model with the same run's parameters from
  the same start goes to -8.4 ps. Not locked before the step (-17.2 ps, worst 17.3 ps).
  After the step (-47.3 ps) it came back by about 1 ps a cycle to -9.1 ps at the run's
  end (the model -2.6 ps): one sample inside the 10 ps band at the end, so the bench
  failed "not settled" and gave no figure to lock_corners and model_agreement there.
- N = 20, started 37.5 ps early (-3/16): locked before the step (worst 3.0 ps from the
  lock point, lock at cycle 13), and after the step every edge of the last 8 cycles
  lay within 3.63 ps of the lock point, but the ring was still moving along the step's
  slow tail (+2.0 to +3.6 ps, 0.3 to 0.6 ps a cycle), -133 ppm off the channel over those
  cycles, outside the judge's 1e-4: locked_after_step 0, locked 0. settle_ns 35.6; the
  sampled model's own tail overshoots to +9.4 ps and settles at 148.4 ns, so
  settle_err_pct is 316.6 %.

Cause. At N = 28 the overshoot is about twice the model's: the aid path's pulses at the
start put charge on the filter beyond what the main path alone would (the ring passes
the lock point at cycle 10 where the model passes it at cycle 19), and the frequency
error that charge leaves on C1 carries the ring past the lock point; the main path
then returns it at the pace of the loop's zero. At N = 20 the loop is locked in phase
but its tail is slower than the 16 cycles after the step that the bench leaves before
its last judged span (benches/loop.py, POST_SETTLE_CYCLES, chosen from tt's model).

Fix. Not yet. The aid pump's charge a cycle against the main path's (its current, or a
dead zone that ends the aid path's action earlier in the pull-in) and a longer run are
the two ways; a longer run costs CI minutes that its 120-minute limit does not leave
at ff (each of these runs took about 100 minutes here). The rows lock_corners and
model_agreement stay on signoff/pending with these figures.
