# pfd: released at den, the aid PFD paired a cycle off

Symptom. The aid PFD's enable en is den at the top, and the PFD was released at once
when en rose. The logic raises den 10 to 30 ps after a ref_buf rising edge, about
40 ps before that cycle's refd edge refd(k), so refd(k) set up2 at once; the
divider's first edge comes one reference period of ring edges after den, near
refd(k+1), and it was paired with refd(k). Whenever it came before refd(k+1), every
later pairing was a cycle off: up2 high for most of every reference cycle, a pull
toward the wrong edge that the dead zone cannot swallow.

Cause. Releasing the PFD at den left the pairing to the order of den and refd(k):
den comes first, so the release took an edge that had no divider edge in its cycle.

Fix. A release latch (analog/pfd.sp, Ne1-Ne20): en passes on to the reset NAND
(pen) only at the first falling edge of the reference after en rose, and falls with
en at once. The release comes half a reference period after den, both sides clear,
so the first pairing after den is refd(k+1) with the divider's first edge, whichever
comes first. Measured in the scratch deck of analog/pfd.sp's header (ngspice 45 outside signoff,
tt, 7 GHz, N = 28, working tree after commit b9c7fc5; schematic): the release came
28.9 ps after refd(k)'s fall, refd(k) was not paired, and with the reference shifted
by +100 and -100 ps after den the first cycle paired refd(k+1) with the divider's
first edge (offset -103.4 ps: dn2 144.3 ps, up2 47.9 ps, the reset width; offset
+96.6 ps: up2 145.5 ps, dn2 45.6 ps), as did the three cycles after it.
