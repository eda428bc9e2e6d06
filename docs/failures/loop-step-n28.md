# loop: the runs that the loop model asked for did not fit CI

Symptom. With the counts from the sampled loop model (benches/loop_counts.py) a run is
about twice as long as the former 47 cycles: at tt 97 cycles at N = 28 (445.6 ns,
about 162,000 points at 2.836 ps) and 100 at N = 20 (457.7 ns, about 119,000 points at
3.971 ps; `signoff sim build/probe/eclap_probe.toml loop --corner tt -j 2`, a copy of
signoff/eclap.toml with `patience = 3` so that the run is not cut by the 114-minute
time-out, run build/signoff/l24d_tt on commit 30c5099; schematic). There the transient
took 4718 s at N = 20 (39.7 ms a point) on a machine shared with two to five other
simulations; at N = 28's step the tt, N = 28 run would pass bench loop's 114-minute
time-out in CI, where six loop runs share the machine with the other benches.

Cause. Two things. The counts took the frequency error at hand-over at least the
602.9 ppm that the judge measured at one hand-over (tt, N = 28, run build/signoff/tt28_full
on d06b474), as the filter's offset alone. That figure is the judge's least-squares
slope over the hand-over's 4 cycles, which holds the main path's own pull as well: from
the same hand-over the sampled model with no offset at all gives +341 ppm at tt, N = 28
(22 ps from the lock point, run l24d_tt's parameters), so the floor was counted about
twice, and the share of it that the model settles last (at 1.0: 44 to 47 cycles from
the hand-over, against 15 to 17 with none) set the run. And a run's cost is its points (its length over the maximum step) times its
instances; the maximum step was one 50.37th of the channel's ring period, 2.836 ps at
N = 28, 1.4 times the points of N = 20's 3.971 ps.

Fix. The floor is matched as a judged slope: the model starts off the channel by the
offset at which its own judged error over the hand-over's 4 cycles reaches the floor
(benches/loop_counts.py, floor_share), or the aid charge's bound where that is larger;
the bench's check of each run's measured slope at hand-over compares it with the
model's judged one at that offset. Run l24d_tt (100 and 97 cycles, the former counts)
measured the judged slope at hand-over at -471.5 ppm (N = 20, from 62.5 ps early) and
+641.1 ppm (N = 28, from 62.5 ps late): the floor is now 641.1 ppm. From that run's
parameters the offsets are 312 ppm (N = 28) and 220 ppm (N = 20), and the counts 75
cycles at N = 28 and 63 at N = 20, the margin of 25 % kept. In that run the transistors
passed the judge from cycle 12 (N = 28) and 8 (N = 20), and settled 32.1 and 29.2 ns
after the step (lock figures: README, Results). And the step: one 50.37th of the N = 20 ring period at every channel above 0 C (3.971 ps; 36
steps a ring period at N = 28). The step's own period error moves the lone ring's
period by +0.17 % from 2.836 to 3.971 ps (docs/failures/loop-cold-timestep.md, fourth
look); the preset runs at the same step, so its control voltage carries it, and the
locked loop holds the ring on the reference through vctl. Below 0 C the step stays
2.005 ps. Whether the lock figures move with the step is judged by the tt, N = 28 run
of CI against run l24d_tt (2.836 ps, the same circuit): README, Results.
