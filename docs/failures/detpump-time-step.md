# detpump: a time step above 2.5 ps breaks the charge measurement

Symptom. With a largest time step of 5 ps the nominal deck of the detector-and-pump
bench stopped at 0.389 ns ("Timestep too small ... trouble with node vbp0", tt).
At 4 ps it ran, but the current through the filter's meter rang: the "leak" read
after pul (the mean current of the span's last 0.1 ns) was -22 to +12 nA instead of
tens of pA, and the zero moved by several ps. (Trial runs of benches/detpump.py
outside signoff, tt, schematic, three nominal copies.)

Cause. The trapezoidal rule rings on the meter current of the filter node when the
step is large beside the pump's switching edges; at 5 ps Newton's method failed at
an edge.

Fix. The bench's largest step is 2.5 ps. Against 1 ps in the same deck the nominal
zero of the second cycle moved by 0.17 ps (-4.80 to -4.97 ps, secant), G_t by
0.4 % (3.591 to 3.606 nA/ps), and the leak stayed within a few pA; the run took
48 % of the time (155 s against 325 s for three copies over 8 ns).

Since then. At 2.857 ps (50 steps a 7 GHz ring cycle) the meter rang after pul in the
rewritten bench's nominal copies, and at 2.5 ps in one seed; the bench keeps 2.5 ps and
reads the leak past the reference source's falling edge
(docs/failures/detpump-meter-ringing.md).
