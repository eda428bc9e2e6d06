# apd: a ring edge that raced the window's opening gave up

Symptom. With the decision latch clocked two gates after refd (rb, rbb), bench apd at
tt, chan = 28 (`signoff sim signoff/eclap.toml apd --corner tt --at chan=28`,
schematic) gave up = 104.3 ps, dn = 0 for the ring edge at -50 ps (the wrong sign),
and dn = 84.5 ps, up = 0 for the edges at +60 and +70 ps. A 3-cycle run of the same
deck with the APD's inner nodes saved (ngspice alone, offsets -55, -50, -45 ps, tt)
showed the -50 ps case: the ring rose as the hold was being released, and the ring
side hung half set for some 40 ps (q_v 0.53 V, c_v falling from 0.55 to 0.26 V
between -25 ps and refd). c_v, and with it the decision d, settled only about 10 ps
after refd, after the latch had closed on "not early", so the reference side set at
refd and the hold ended its pulse 104 ps later.

Cause. An input edge that coincides with the release of a PFD side's reset is a race
between its arming latch and its set path, which resolves slowly; a decision sampled
at refd can come before it has resolved. The late-side errors at +60 and +70 ps had
the cause of apd-decision-late.md, still some 15 ps: the data path through a_v's slow
rise and the latch's series PMOS was longer than the two-gate clock.

Fix. The latch clocked by refd through four inversions (rx2, about the data path's
length) and side x through six; and side x, once set, holds the reference side clear
(a fourth input on q_r, a matched dummy on q_v), so that a reference side set at refd
before a late decision has its pulse cut, and dn stays the longer. The figures are in
the header of analog/apd.sp.
