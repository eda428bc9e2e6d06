# detpump: a larger step moves the figures, and the step control sees no device charge

Symptom. The bench costs about 34 core-minutes a corner against an aim of 15
(docs/failures/detpump-ci-budget.md), and every run is limited by its largest step
(2.5 ps) almost everywhere: the seeds' three-cycle runs hold 4,423 points for 10.76 ns
(4,302 at 2.5 ps), with 2.7 Newton iterations a point and 91 % of the CPU time in the
devices' evaluation (ngspice's `rusage all`). Larger steps, tried to cut the points,
moved the figures by far more than 0.3 ps, and the simulator's own step control, made
to work, collapsed ("Timestep too small") at ff.

What was tried. The task decks of `ECLAP_JOBS=3 signoff sim signoff/eclap.toml detpump
--corner tt -j 1 --out build/signoff/dp_base` (bench code of commit 3438c5d, schematic,
tt) for the nominal task and seeds 18 and 9, run again by ngspice alone from the same
state with only the `.tran` step or an option changed, outside signoff; each copy's
zero by the bench's method with that run's carry and the base run's nominal curve form
(so the nominal runs and the state were those of the 2.5 ps run):

    step                          points  iterations  zero (ps)  refd (ps)  seed 18   seed 9
    fixed 1 ps                     10871       26517   +100.539    102.36   +11.684   -8.584
    fixed 2.5 ps (the bench)        4424       12048   +100.987    102.75   +11.652   -8.883
    fixed 2.857 ps (50 a 7 GHz)     3882       10733   +101.036    102.85   +11.313   -8.778
    fixed 3.333 ps                  3343        9431   +101.155    103.12   +10.944   -8.628
    fixed 4 ps                      2805        8146   +101.340    103.46   +12.707   -8.454
    fixed 5 ps                      2269        6810   +101.677    103.40   +12.739   -8.792
    2.5 ps, reltol 2e-3             4424       11876   +100.994    102.75   +11.650   -8.879
    chgtol 1e-18, largest 10 ps     3563       14499   +100.447    102.28   +11.699   -8.553
    chgtol 1e-17, largest 10 ps     2327        9500   +100.519    102.36   +11.762   -8.606
    chgtol 1e-17, largest 5 ps      3175       11289   +100.510    102.36   +11.777   -8.620

(points accepted and Newton iterations, the mean of the three runs; zero: the nominal
task's zero from ref_in; refd: the nominal task's refd from ref_in in cycle 2; seed 18
and 9: their static phase errors.)

Cause. At a fixed step the edges of the reference path fall on the step grid, and the
error of each edge's timing depends on where it falls: refd came 0.4 ps (2.5 ps step)
to 1.5 ps (5 ps) late against the 1 ps run, by different amounts in different cycles
and copies, so the seeds' errors do not cancel against the nominal copy's. Already at 2.857 ps (the
project's 50 steps a ring cycle) seed 18 moved by -0.34 ps; from 3.3 ps on seed 18
moved by -0.71, +1.06 and +1.09 ps (3.333, 4, 5 ps), and the carry from 0.215 to
0.167..0.233.
The truncation-error control does not act: its charge tolerance (chgtol, default
1e-14 C) lies two to three decades above the kit's device charges, so no step is ever
refused on them (trtol=1 at 5 ps added 1 % of points and no accuracy). With chgtol at 1e-17 C the control works and
agrees with the 1 ps run within 0.08 ps (zero -0.02 ps, seed 18 +0.08, seed 9 -0.02),
at 21 % fewer iterations than the bench's 2.5 ps (a quarter of the steps are refused
and taken again), but it is fragile: at tt, chgtol 3e-17 or a largest step of 20 ps
stopped all three runs with "Timestep too small ... trouble with node ri0" after 0.6
to 2.9 ns, and at ff (-40 C) the bench's run A with chgtol 1e-17 and 10 ps stopped at
0.496 ns the same way after "singular matrix" warnings at n.xapd0.nn_ar_go#t
(`ECLAP_JOBS=3 signoff sim signoff/eclap.toml detpump --corner ff -j 1 --out
build/signoff/dp_ff_new`, uncommitted bench code on commit 3438c5d), while the same deck
with the step written as 10e-12 rather than 1.000000e-11 ran through: whether a run
survives hangs on the last bit of the step, as in docs/failures/loop-cold-timestep.md.
That deck alone (ngspice outside signoff, ff, chgtol 1e-17) stopped at 0.496 ns with a
largest step of 9.9, 9.99, 10.0 and 10.01 ps, ran through only at 10e-12, stopped at
2.09 ns with xmu=0.45 added, and ran through at 4.99, 5.0 and 5.01 ps; at 5 ps it took
3,718 Newton iterations against 3,385 at 10 ps (where it ran) and 4,642 at 2.5 ps, 20 %
of its steps refused.

Fix. The bench keeps the fixed 2.5 ps step with the default charge tolerance (its
figures, those of the rows, stay as they were), and cuts only the time it simulates
past what it reads: the nominal copies at -15 and +15 ps end 0.8 ns past their cycle 2's
charge span instead of at the state boundary (11.33 ns in place of 12.58 ns at tt), and
each task's refd run stops at the first point of refd above vdd/2 (ngspice's `stop
when`) instead of running its whole 0.65 ns; the points up to there are the same as
before, so every figure is unchanged. This misses the aim of 15 core-minutes a corner
(benches/detpump.py's header gives the measured cost).

Left open. The 2.5 ps step itself is not converged: against the 1 ps run the nominal
zero lies +0.45 ps late and seed 9's static phase error -0.30 ps off, seed 18's
-0.03 ps. A bench on chgtol 1e-17 would be both closer to the 1 ps run and cheaper,
but its figures would move by up to about 0.3 ps from today's, and it needs a remedy for
the collapsed step at the cold corner first.
