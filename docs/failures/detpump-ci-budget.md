# detpump: the bench costs several times CI's budget for it

Symptom. The bench was to cost at most about 8 core-minutes a corner. At tt it took
43.4 minutes on one thread (`signoff sim signoff/eclap.toml detpump --corner tt -j 1
--out build/signoff/detpump`, two such runs side by side on an 8-core machine with a
load of about 7.5 from other work): run A 19 s, the nominal run N (3 copies, 11.1 ns)
199 s, the 20-seed runs B and C (7.1 ns each) 1207 s and 1177 s. The ss and ff times
are in the header of benches/detpump.py.

Cause. The cost is points x devices. A seed's copy holds 423 BSIM-CMG transistors
(wingen 178, APD 104, PAC 82 with its kit inverters, pump 30, ibias 21, refbuf 8), and
a point costs about 13 ms a copy on one thread (the OSDI model costs the same for an
idle device as for a switching one). The step is held at 2.5 ps
(docs/failures/detpump-time-step.md), so a run of 7 ns is about 2,800 points. A seed
needs at least a warm-up cycle and the measured one (4 ns apart, the reference
period), since the first cycle from the operating point lies about 3 ps from the
settled zero (docs/failures/detpump-first-cycle-memory.md), and two points near its
zero, since the charge is convex in the offset (docs/failures/detpump-outer-secant.md)
and the seeds' zeros spread far wider than the nominal curve covers. The floor of
this method, one copy-run a seed, is about 20 x 2,800 points x 13 ms = 12 minutes.

Fix. Not reached. The bench's time-out (minutes in signoff/eclap.toml) is set to
about twice the measured time, and the cost is stated. What would cut it: a PAC and
pump whose bias nodes settle within a cycle (the warm-up cycle is half of every run),
or a smaller window generator (178 of the 423 transistors a seed, idle for most of
the cycle); a second point only for the seeds whose first point lies far from the
zero; a larger step if the meter's ringing at 4 ps can be damped.
