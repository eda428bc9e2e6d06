# ring: the oscillator bench's operating point needs gmin stepping

Symptom. Sixteen rings in one deck, ren low (a deck like the oscillator bench's,
run with ngspice outside signoff, and operating-point decks of one and sixteen
rings): at ss and ff, -40 C, ngspice fell back to
gmin stepping and printed "Warning: singular matrix: check node n.xr15.x2.nn#di" (the
internal drain of a main NMOS) before completing, so the run counts as failed.
.nodeset on the ring nodes, rshunt = 1e12 and a smaller gmin did not remove it;
gminsteps = 30 went on to source stepping. Even one inverter with its input high
needs gmin stepping from ngspice's all-zero first guess.

Cause. Newton's method starts with every node at 0 V; kit devices with all their
terminals at 0 V give it a first step it can't take, and the later steps pass near a
singular matrix.

Fix. The oscillator bench (benches/vco.py) solves no operating point: the transient
starts from zero (uic) with the supplies ramped up in 50 ps and ren low, so every
ring settles into its stopped state (n1 high, n2 low, ring high) before ren rises at
0.3 ns. Benches that include the ring and solve an operating point may meet the
same warnings.
