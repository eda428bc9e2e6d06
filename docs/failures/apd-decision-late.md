# apd: the first decision latch read late ring edges as early

Symptom. With the first form of the early side (latch data NOT c_v, the ring side's
arming node, through a 1-fin clocked inverter; x clocked by refd itself), bench apd at
tt, chan = 28 (`signoff sim ... apd --corner tt --at chan=28`, schematic) gave for ring
edges at +30 to +70 ps up = 0 and dn = 85 to 106 ps, the wrong sign, and at -50 ps up
105.7, dn 91.6 ps. A 3-cycle run of the same deck with the APD's inner nodes saved
(ngspice alone, +30, +40, +50 ps) showed why, at +40 ps: the ring fell 32 ps before
refd, c_v rose only 22 ps later (three gates), and the latch's output dl, which had
taken 60 ps to rise after c_v fell, was still 0.64 V at refd; the latch closed on it
and x was set.

Cause. The decision compares the ring's falling edge with refd (a late ring falls
just before refd, an early one just after). Its data path (ring, a_v, b_v, c_v, then
the slow latch) was five gates longer than its clock path, which moved the turning
point some 30 ps into the late side.

Fix. Data d = NOR(a_v, c_v): two gates after the ring falls, as the clock (rb, rbb)
is two gates after refd; a latch of 2-fin devices; x clocked by refd delayed four
inversions (rx2), so that it sets only once dl has settled. The figures are in the
header of analog/apd.sp.
