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

Fix. Not done. Next: bench aidzone at tt and ss on this circuit (its deck is updated
for the release) gives the balance in the bench that the header's figures come from;
if the shift is the circuit's, a gate load on the replica's r3 equal in kind to the
latch input on qbb0 brings the replica back in step. The dead zone (analog/dzc.sp)
must hold its margins with whatever balance remains.
