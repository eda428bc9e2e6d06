# detpump: the bench costs more than CI's aim for it

Symptom. The bench was to cost about 15 core-minutes a corner. The earlier bench (all
20 seeds in one ngspice process, two 20-seed runs of a warm-up and a measured cycle)
took 43.4 minutes of one core at tt, so CI did not run it (it was registered under
another name than the rows'). The rewritten bench (one process a seed, from its own
nominal periodic state) took 33.9 core-minutes at tt and 12.1 minutes of wall time with
ECLAP_JOBS=3 (`ECLAP_JOBS=3 signoff sim signoff/eclap.toml detpump --corner tt -j 1
--out build/signoff/detpump_tt`, bench code of commit 9ee06b6, schematic, on a machine
loaded by about four other simulations): run A 21 s, the three nominal runs 73, 69 and
67 s, the 23 tasks (the nominal copy through the method, two check copies, 20 seeds)
64 to 90 s each. At ss the same command took 34.7 core-minutes and 12.3 minutes of wall
time, at ff 26.9 and 9.6 (header of benches/detpump.py).

Cause. The cost is points x devices: a copy holds 501 BSIM-CMG transistors on today's
blocks, and a point costs about 18 ms on one loaded core. The step is held at 2.5 ps
(at 2.857 ps the meter rang: docs/failures/detpump-meter-ringing.md), so a reference
cycle is 1,600 points. A seed needs three cycles from the nominal state (about 10.9 ns
with the refd run): the pump's track and hold carries 0.21 of a cycle into the next and
the start state's equivalent offset is unknown, so the method solves for three unknowns
(scale, zero, start) from three cycles. Two cycles with the start taken as the nominal
state's offset would cost about two thirds, at an error of about a x (the seed's start
offset's error), which the seeds' spread made several ps; that was not run.

Fix. Partly: the seeds spread over whatever cores are free (os.cpu_count() processes),
so the wall time on an 8-core machine is about a third of the core time, and the bench
runs in CI under the rows' name at tt, ss and ff with `minutes` at about twice the
measured wall time. What would cut the core time further: a PAC and pump with less
cycle-to-cycle memory (a seed's first cycle could then be measured), or a smaller window
generator (178 of the 501 transistors a seed, idle most of the cycle); dropping the two
check copies (2 of 23 tasks) from CI's runs.

Since then. A study of the step (docs/failures/detpump-step-study.md) found no larger
fixed step that keeps the figures (seed 18 moved by -0.34 ps already at 2.857 ps), and
the simulator's truncation-error control, which would cut the iterations by about a
fifth at tt and come closer to a 1 ps run, stopped with "Timestep too small" at ff. The
bench now simulates only what it reads: the nominal copies at -15 and +15 ps end after
their last charge span, and each task's refd run stops at refd. At tt that took the
points from 127,344 to 121,337 and the cost from 33.7 to 32.2 core-minutes, every figure
the same (`ECLAP_JOBS=3 signoff sim signoff/eclap.toml detpump --corner tt -j 1 --out
build/signoff/dp_base` on commit 3438c5d against `... --out build/signoff/dp_tt_new`
with the change, schematic, a loaded machine). The aim of 15 core-minutes is still
missed by about 2.1 times.
