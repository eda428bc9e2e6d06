# apd: the decision turned before refd, and later still on the loop's ring

Symptom. The APD's decision reads whether the ring is still high at refd (its falling
edge against refd: analog/apd.sp's header). On the APD of commit ea75d11 it turned
before refd at every corner: a ring that fell up to that long before refd was still
read as high (early), so on a 50 % ring the late edges within that much of +T/2 gave
dn alone. A scratch deck of one reference cycle (ibias, refbuf, wingen and the APD
from the project's cells, the ring node from a two-inverter driver of the ring's sizes
whose edges take 5 to 6 ps, the ring risen 90 ps before refd and falling at a bisected
offset; ngspice alone, this branch's scratch folder, schematic) gave the turn at 9.3 ps
before refd at tt, 12.8 at ss and 8.1 at ff. On the loop's own ring it came later
still: bench apd at tt, N = 28 (`signoff sim signoff/eclap.toml apd --corner tt --at
chan=28 -j 1 --out build/signoff/apd_base_tt28`, working tree after commit ea75d11;
that run stopped on its grid check, its points read with the check left out) gave dn
alone from +44.97 ps on, the ring having fallen 14.73 ps before refd there: the turn
lay 15.5 ps before refd (decision_turn_ps), and the wrong sign ran from +44.2 ps to
+T/2 (sign_turn_late_ps 27.2, with the ring high for 58.2 % of its period).

Cause. The data path from the ring's fall (a_v, d, lb, dl, the keeper's threshold) was
about two gates longer than the latch's clock (rb, rbb, rx1, rx2), and its first gate
(a_v, the NAND3 that the ring drives) slows with the ring's fall time: the loop's ring
falls in 14.9 ps (80 to 20 %) where the driver fell in 6 ps, which moved the turn by
another 6 ps at tt.

Fix. Two inverters (rbk0, rbk1) between rbb and rx1, plain gates whose delay follows
the corner about as the data path's does, sized on the loop's ring. In the driver deck
two 2-fin ones moved the turn by +7.2, +9.9 and +7.2 ps at tt, ss and ff. On the loop's
ring (the same one-cycle deck with bench apd's own preset, settling run and probe, the
ring's fall placed by the reference edge; tt, ss, ff, N = 28) 1-fin ones left the turn
3.8 and 3.5 ps before refd at tt and ss (the decision's own gates, d and db, had grown
since); loaded each by a 1-fin dummy gate (rbkc, rbkd) they put it at 0.2 ps before
refd at tt, 1.3 ps after at ss and 1.7 ps before at ff. The added delay grows from tt to
ss by about a third more than the data path's, so no plain delay of this kind puts
all three corners on refd: a 2-fin dummy on rbk1 alone gave 0.1 and 2.4 ps after refd
at tt and ss, rbk0 at l = 40 nm with a dummy on rbk1 0.1 and 2.8 ps after. Bench apd's
figures at every corner and channel are in analog/apd.sp's header.
