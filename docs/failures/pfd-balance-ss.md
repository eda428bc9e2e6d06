# pfd: the aid loop's balance point about 8 ps early at ss

Symptom. In the scratch deck of analog/pfd.sp's header (ngspice 45 outside signoff,
working tree after commit b9c7fc5 with the divider's new output NAND and latches and
the replica's NAND; schematic), up2 - dn2 exceeded the offset (causing ring edge
minus refd) by 7.9 to 8.6 ps at ss (offsets -9.4, +63.8 and +117.3 ps, N = 28,
6.874 GHz), by 1.8 to 2.7 ps at tt (offsets -64.8, -45.4, -63.0 ps), and fell short
of it by 1.7 to 1.8 ps at ff (offsets -67.4, -55.0 ps): the aid loop balances with
the ring edge about 8 ps before refd at ss, 2 to 3 ps before it at tt and about 2 ps
after it at ff. Bench
aidzone on the former circuit gave -1.3 ps at ss and +1.7 ps at tt (analog/pfd.sp's
header).

Cause. Not separated yet. Two things changed at once: the circuit (the divider's
output NAND and the 2 fins of its output latch on qbb0, against the replica's
minimum NAND and no extra load on its TSPC stand-in r3) and the bench (the real ring
of analog/ring.sp with its own edges, where bench aidzone clocks the divider from a
kit inverter). D_div in this deck is 73.4 ps at tt (bench aid: 70.8 ps) and 102.8 ps
at ss.

Fix. Measured against the lock point rather than refd (the main path's settled charge
zero on the loop's own ring: -5.1, -6.8 and -2.3 ps at tt, ss and ff, N = 28) the same
circuit's balance on the real ring (studies/aid_zone.py, step ring, the working tree
after commit d06b474: -2.0, -8.2 and +1.9 ps) lay 3.1 ps late, 1.4 ps early and 4.1 ps
late: the lock point itself moves with the gates, and the replica's last load, a MOS
pair alone, moved less over the corners than the divider did. The load is now a
smaller MOS pair beside a capacitor that follows the C corner, which puts the balance
within 1 ps of the lock point at each corner (analog/pfd.sp, "Balance point";
docs/failures/dzc-dead-zone-lopsided.md).
