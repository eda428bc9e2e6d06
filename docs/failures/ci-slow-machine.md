# CI: past its 120 minutes on a slower machine, once bench wake had a row

Symptom. CI's run of commit fcba98f (bench wake with its row wake_lock at tt, ss and ff,
80 reference cycles) failed: exit 2 after 9857 s. Only a part of its output is on record
(the pending list and make's error), so which check failed is not known. A second CI run
of the same commit on this project's machine (8 cores, nothing else on it) was stopped
at 72 minutes, once its cost was plain: tt, N = 20's closed-loop transient took 3228 s
for 378 ns (8.55 s a ns) and ss, N = 20's 3194 s for 422 ns (7.58 s a ns), against 3.65
s a ns for tt, N = 28 in CI's run of commit fa3ba87; bench loop's stages before the
transient took 17 to 21 minutes (4.5 to 5 in that run); bench wake's three runs started
only at 70 to 72 minutes, when the other benches' runs had ended, since signoff starts
the rows' runs in their order and wake_lock stood last.

Cause. The machine, and a row that CI had no room for. A scratch copy of that CI's
loop decks, run alone on the machine three at a time (one thread each): tt, N = 28
7.2 s a ns with the ring running, ff, N = 28 11.25 s a ns (the deck to 90 and to
150 ns); the same deck with the hand-over gate of commit fa3ba87 in place of today's,
and with the width filter's MOS capacitors as linear ones, took the same time to the
second (524, 529 and 528 s for 90 ns at tt), so the gate's width filter costs nothing
here. On this machine an ff loop run is about 84 minutes of transient alone, near
105 minutes in CI with the loop's stages before it: past bench loop's time-out of 110
minutes once the machine is also running bench wake's three runs, which would end
well after CI's 120 minutes.

Fix.
- Bench wake has no row: CI does not run it (`make wake CORNER=C` does, 200 cycles by
  default; signoff/pending, wake, holds its figures). Its three runs of 856 ns would
  cost more than CI's six loop runs leave.
- Bench loop's aid stage runs beside the main path's chain, pump and filter decks, in a
  second ngspice process (benches/loop.py, loop_model): the model stage takes the
  longer of the two, 323 s at tt, N = 20 and 273 s at ff, N = 28, the two runs at once
  on the machine with the unit tests for part of it (runs build/signoff/par_tt20 and par_ff28, the working tree
  after commit fcba98f), and its figures are the same to the last digit as CI's run of
  fcba98f at tt, N = 20 (model_stage.json equal).
- Bench loop's time-out stays 110 minutes (118 in the CI run below; the sign-off's
  check of time-outs that reach CI's own 120 minutes named it, since a hung run would
  then end CI instead of failing its rows).

CI's run of commit a3929cd on the same machine, with these: SIGNOFF OPEN, exit 0, 98.2
minutes, 548 core-minutes; ff, N = 28 ended at 98.2 minutes (its transient 5035 s,
10.81 s a ns), ff, N = 20 at 93.5, the tt and ss runs at 57 to 65; tt, N = 20's
transient 6.92 s a ns against 8.55 with bench wake's runs queued behind.

What is left. CI's run of commit aa2643e (bench loop's time-out 110 minutes, bench wake
without a row; a clean clone, an empty HOME, 8 cores, nothing else on the machine, from
11:23 on 2026-12-24) ran on a slower machine (8 cores of a 2.0 GHz server processor
under a hypervisor; steal time 0.3 % of the CPU time since its boot) and failed for
time: SIGNOFF FAIL, exit 2, 110.2 minutes, 587 core-minutes. Its loop transients took 1.73 times as long a ns as in
a3929cd's run (tt, N = 20 12.00 s a ns, ss, N = 20 10.58, ss, N = 28 10.95), its presets
and model stages 21 to 24 minutes, and bench loop's time-out cut tt, N = 28 and both ff
runs in their transients; the three runs that ended locked and gave a3929cd's figures
to the printed digit. Run on their own afterwards on the same machine (`signoff sim` of
bench loop with patience 3 from a configuration in build/, the three at once with up to
five ngspice studies beside them; runs build/signoff/long_tt28, long_ff20 and long_ff28
on commit aa2643e; schematic), the three cut runs took 103.6 (tt, N = 28), 156.3 (ff,
N = 20) and 163.4 minutes (ff, N = 28), their transients 11.85, 17.05 and 17.92 s a ns,
and locked with a3929cd's figures. So CI's cost has to fall by about 1.6 times for
such a machine (signoff/pending, loop-cost): the cost at -40 C is the 2.005 ps step
(docs/failures/loop-cold-timestep.md, where cshunt and a grounded thermal terminal were
tried on that run's decks), and every run's length is the logic's start and the counts
that the loop model asks for.

Second attempt: the run chooses its own step and end, and the model stage runs beside it.
- Bench loop's closed-loop run is driven cycle by cycle (benches/loop_drive.py: ngspice's
  shared library, the transient stopped once a reference cycle and resumed): the
  reference step from the cycle after the last 4 cycles have lain within 7 ps of the
  lock point with the logic's lock up and aen low, and not before the step's cycle of
  the sampled loop model's counts; the end 3 cycles after the last 8 cycles from the
  step on have passed the judge. The run then needs the model stage only for its lock
  point and that count, so the stage (the main path's chain, pump and filter, and the
  aid path) runs beside the transient instead of before it. The real-number model runs
  the counts' cycles after the step at least, past the transistors' end where it comes
  sooner.
- The driven deck costs what the static one did: the tt, N = 28 decks of both kinds
  run to 80 ns side by side with `ngspice -b` took 832.4 and 835.4 s (22,536 and 22,895
  points; the second reference source's breakpoints add 1.6 %), and each stop and
  resume of the whole loop about 1.1 s (the same deck to 12 ns in the shared library,
  eleven stops against none: 129.6 against 117.4 s).
- Runs of the first form (the step at 7 ps alone, with no count; the real-number model
  on the transistors' cycles only; 2.836 ps below 0 C), on the working tree after
  commit 16035ba (`signoff sim` of bench loop with patience 3 from a configuration in
  build/, the six at once on 8 cores with up to two probe decks beside them; runs
  build/signoff/v_C_N of a copy of the tree; schematic): ss, N = 20 locked, the step
  from cycle 26 (the model's count 61), 53 cycles against the former 91,
  settle_err_pct 0.88 %; tt, N = 20 locked, the step from 50 (count 52),
  settle_err_pct 12.26 %; ss, N = 28 locked, the step from 49 (count 67), 76 cycles
  against 97, but the real-number model had not settled at the run's end: after the
  step the transistors came back to +6.5 ps of the lock point and the model to +11.1
  ps (step.csv), where with the step at cycle 67 (the tail 3.2 ps from the lock point,
  CI's run of a3929cd) it settled within 17.04 %. The tail after the hand-over
  (signoff/pending, loop-handover-tail) decays for tens of cycles after it lies within
  7 ps, and the model follows the transistors' settling only once it has decayed as far
  as the count lets it; so the step waits for both, the 7 ps test and the count. ff,
  N = 20 locked (the step from 43), but at 2.836 ps the preset's divider delay moved and
  the aid stage of the model stage failed its lost width ("one clear row within 3.0 ps
  of the narrowest, two needed"), so the real-number model did not run; below 0 C the
  step stays 2.005 ps. The end's test (the judge over the last 8 cycles, its frequency
  within 1e-4) passed 24 cycles after the step at ss, N = 20 and 28, where the counts
  gave 30.
- The loop runs' cost is most of CI's and the machine's speed sets it: in these runs
  the transients took 12.6 to 15.4 s a ns at tt and ss and about 20 s a ns at ff at
  2.836 ps once the model stages had ended (8 cores, six runs), against 10.6 to 12.0
  (tt, ss) and 17.9 (ff at 2.005 ps) on the same machine earlier that day; a whole run,
  its preset and model stage included, is about 25 to 33 minutes of CPU before the
  transient's 60 to 90.

CI's run of commit 9a7de8c (this form: the step at 7 ps and not before the count, the
end by the judge, the model stage beside the transient, 2.005 ps below 0 C; a clean
clone, an empty HOME, 8 cores, nothing else on the machine, from 20:52 on 2026-12-24)
failed for time again: SIGNOFF FAIL, exit 2, 110.1 minutes, 668 core-minutes. tt,
N = 28 now ended inside the time-out (at 110 minutes; the step from cycle 61, 90
cycles; lock_typical and power had values again), ss, N = 20, tt, N = 20 and ss, N = 28
at 91, 96 and 101 minutes, all four locked; the ff runs were cut before their step, at
cycles 51 and 53, their transients at about 21 s a ns. The load stood at 18 to 19 on 8
cores for the first 25 minutes (six transients, twelve model-stage processes, detpump,
the unit tests), so the transients ran at half speed while the model stages ran beside
them: the stage beside the run takes the same CPU as before and CI is bound by its
CPU on this machine (668 core-minutes is 84 minutes of all 8 cores). At ss, N = 28,
with the step at the count's cycle 67 as in a3929cd's run, the real-number model
peaked at +10.28 ps of the lock point (the transistors +4.67 ps) and had not settled
at the run's end, where in a3929cd's run it settled within 17.04 %: here the model's
overshoot passed the 10 ps window by 0.28 ps. What is left is in signoff/pending,
loop-cost: the hand-over tail and the cold step.


Third attempt: no wait for the count, and the cold corner's runs at a lower priority.
- The step no longer waits for the step's cycle of the sampled model's counts as well
  as for the 7 ps test (benches/loop_drive.py): in CI's run of commit 9a7de8c that wait
  did not give ss, N = 28 a settling of the real-number model, and it put the step at
  cycle 61 at ss, N = 20, where the 7 ps test alone put it at 26 (the runs of the first
  form above). The counts stay figures (count_*), and the real-number model still runs
  at least their cycles after the step.
- Below 0 C the closed-loop run's process runs at niceness 10 (benches/loop.py,
  COLD_NICE). The ff runs can't end inside the time-out on this machine whatever their
  priority: their deck at ff, N = 28 took 19.3 s a ns at the 2.005 ps step alone
  (docs/failures/loop-cold-timestep.md, sixth look), so a run of 70 to 110 cycles is
  1.8 to 2.7 hours of transient; at nice 0 they held two of the eight cores that the
  other rows' runs needed to end inside it. lock_corners at ff is on signoff/pending.
- A larger step while the ring is stopped, before ren (the logic's first 53 ns, about
  an eighth of a run), was tried and dropped: at 10 and 20 ps the step collapsed at tt
  as at ff (docs/failures/loop-cold-timestep.md, sixth look).

CI's run of commit 2ea7115 (this form; a clean clone, an empty HOME, 8 cores, nothing
else on the machine, from 01:30 on 2026-12-25): SIGNOFF OPEN, exit 0, 110.1 minutes
(GNU time 1:50:04), 592 core-minutes. The steps came at cycles 24 (ss, N = 20), 47 (ss,
28), 48 (tt, 20) and 61 (tt, 28; its tail lay beyond 7 ps until then, so the count of
58 had not held it), and those runs ended at 59.3, 78.1, 84.0 and 99.7 minutes (50, 73,
75 and 90 cycles), all locked with realigns 0; every other bench had ended by 89.9
minutes, where in 9a7de8c's run the last ended at 110. The ff runs, at niceness 10, took
a quarter to half a core each while the others ran and were cut at cycle 48, before their
step; lock_corners at ff has no value in CI on this machine (signoff/pending). Bench
loop's time-out sets CI's wall time here as long as the ff runs can't end inside it.
The warm runs' transients still took 12.2 to 13.4 s a ns with each at a whole core
once the model stages had ended, against 6.1 to 7.7 in a3929cd's run: the machine, not
the share of it. At ss, N = 28 the real-number model ended at +11.27 ps of the lock
point where the transistors came back to +6.58 ps, unsettled as with the count's wait.

CI's run of commit e537c97 (2ea7115's code, documents changed; the same machine, alone
on it, from 03:29 on 2026-12-25) met the machine in a slower hour and was stopped at
113 minutes, once it could not end within CI's 120: the loop transients took 16.0 to
16.5 s a ns (12.2 to 13.4 two hours before), detpump's tt and ss runs 45.5 and 47.5
minutes (32 and 33), the loop runs' stages before the transient 8 to 25 minutes (4.5 to
17). ss, N = 20 and 28 ended at 81.6 and 103.3 minutes with 2ea7115's figures; the
time-out cut tt, N = 20 in its analysis (its transient ended at 108.4), tt, N = 28 at
cycle 70 (after its step at 61) and both ff runs at cycle 26; bench model's ff run got a
slot only at 81.6 minutes and was still running at 113. The cause is the slots as well
as the CPU: signoff runs eight at a time, the six loop runs hold six of them, so
detpump, model, vco, window and logic run two at a time until a loop run ends, and the
two ff runs, which can't end here, hold theirs for the whole time-out. Change: the
whole ff bench (its presets and model stage too, not only the closed-loop run) now runs
at niceness 19, so that it takes no CPU while the others run (at 10 the two took about
one core between them); its slots stay held.

CI's run of commit a3f23ee (this change; the same machine, alone on it, from 05:35 on
2026-12-25, a faster hour): SIGNOFF OPEN, exit 0, 110.1 minutes (GNU time 1:50:05), 573
core-minutes, with 2ea7115's figures to the printed digit. The warm loop runs ended at
52.6 to 91.4 minutes (transients 10.79 to 12.24 s a ns), detpump, model, vco, window and
logic by 79.9; the ff runs, at niceness 19, began their closed-loop transients only at
34 and 41 minutes and were cut at cycle 37. lock_typical and power had their values
again, so they are not on signoff/pending. In an hour like e537c97's this form has not
been run: its two ff runs still hold two of signoff's eight slots for the whole
time-out, so CI may still not end within its 120 minutes (signoff/pending, loop-cost).
