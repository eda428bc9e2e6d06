# detpump: a steady pump leak above 1 nA was taken for the meter's ringing

Symptom. `ECLAP_JOBS=2 signoff sim signoff/eclap.toml detpump --corner ss -j 1 --out
build/signoff/dp_ss_c18` (commit 5a6a1bb: the keyed draw, gain code 18 with the filter
at 0.301 V, bench loop's operating point at ss, N = 28; schematic with estimated wire
loads) gave 19 figures of 20: "seed 3: no figure: the meter reads 1.03 nA after pul:
ringing, not a leak". mismatch_seeds read 19 (at least 20).

Cause. The bench took every leak read above 1 nA (LEAK_LIMIT) for the meter's ringing
(docs/failures/detpump-meter-ringing.md). Seed 3's meter did not ring: over the leak's
span (the last 0.1 ns before QUIET) its points spread by 0.003 to 0.004 nA, and from
0.5 ns after pul's fall to that span the current read +1.025 to +1.044 nA (cycle 0),
+1.210 to +1.217 nA (cycle 1) and +1.470 to +1.460 nA (cycle 2), with no step-to-step
alternation (read from the run's seed03/cycles.txt by a script outside the project).
The nominal copy in the same run leaked +0.17 to +0.29 nA, steady in the same way.
Ringing, where it was seen, alternated by 100 to 400 nA from step to step. At 125 C
and 0.30 V on the filter a seed's pump leaks more than 1 nA: a real leak, which the
charge of a cycle already counts (1.5 nA over 4 ns is 6 aC, about 0.2 ps at G_t =
7.37 nA/ps).

Fix. The bench tells ringing from a leak by its signature: a copy fails when its meter
points over the leak's span spread by more than RING_LIMIT = 1 nA about their straight
line (detpump_measure.leak_spread), whatever the mean; a steady leak of any size is
counted in the charge. A first limit of 0.1 nA was too close to what quiet copies show:
at ff (`... detpump --corner ff -j 1 --out build/signoff/dp_ff_c9`, commit 5a6a1bb,
code 9) seed 15's points alternated by +-0.08 nA (spread 0.079 nA) in all three cycles,
and the nominal copies' spread was 0.013 nA. An alternation of spread s moves the
mean of the span's 40 points by about s / 34 (the ringing note's 260 nA against
7.6 nA), so 1 nA of spread is about 0.03 nA of leak, 0.003 ps. Tests: a steady 1.5 nA
leak gives its figure with the leak in the charge; an alternation of 0.6 nA passes,
1.6 nA and 260 nA fail. The rerun of
the same command on the bench with the fix is recorded in the bench's header
(benches/detpump.py, "Gain code and control voltage").
