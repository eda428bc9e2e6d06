# apd: the reset time depended on which side came last

Symptom. With the reset detected by one NAND4 of (b_r, c_r, b_v, c_v), a quick run
with ideal edges (tt, 25 C, own deck) gave up - dn of 12.8 ps for a 10 ps offset
and 32.3 to 32.9 ps for 30 ps; the later pulse was 17.3 ps wide when up came last
and 23.2 ps when dn came last.

Cause. In a series stack the input nearest the output switches the output
sooner than the one nearest the supply, and internal nodes left charged by an
early input change the delay. The reset thus came later when the ring side (lower
in the stack) came last, and the lag grew with the time between the two edges.

Fix. Each side detects its own edge (s = NAND(b, c)) and rst = NOR(s_r, s_v) is
built from two series PMOS stacks in parallel with the order swapped, so that the
gate is the same seen from either side. The same run then gave mirror-image
results (the later pulse 12.0 ps when up came last at 10 ps, 11.8 ps when dn did);
the error left was that of pulses too short to reach the rails, removed by the
reset delay (apd-runt-pulses.md).
