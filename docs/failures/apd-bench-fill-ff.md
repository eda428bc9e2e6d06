# apd: bench apd's fill runs did not close its grid at ff

Symptom. Bench apd at ff, N = 28 (`signoff sim signoff/eclap.toml apd --corner ff --at
chan=28 -j 1 --out build/signoff/apd_ff28` on commit 913baef; schematic) stopped on its
own grid check: "the offsets leave a gap of 2.17 ps between -42.27 and -40.09 ps, wider
than 2.0 ps", after the sweep (83 cycles, 1.8 ps a cycle) and all six fill runs
(MAX_FILLS) of two cycles each; so the bench gave no figures at ff, though it had
printed its 95 points.

Cause. The ring's period wanders over the 333 ns sweep (the settling run's 142.122 ps
against the probe's 142.843 ps with the bench's loads), N = 28 times that a reference
cycle, and at ff it left more arcs wider than 2 ps than six fills close: each fill
closes the widest arc left, and the last one left was 2.17 ps.

Reading outside the bench (not a bench figure): the same 95 points, read by
benches/apd_measure.py's figures with the grid check set to 2.2 ps in place of 2.0 ps
(a scratch script): wrong_sign_n 0, the sign turning 2.46 ps short of +T/2, the
decision's turn 1.07 ps before refd, capture -45.34 to +32.05 ps, t_rst 31.70 ps,
lock_diff +2.52 ps, apd_gain 1.041.

Fix. Not yet: more fill runs, or fills that close every arc over 2 ps in one run, would
let the bench end at ff; the check itself stays at 2.0 ps.
