# ring (noise study): the operating point with the ring's nodes held

Symptom. The noise decks of the phase-noise study (studies/ring_noise.py, tt, band 4,
schematic) hold every node of the ring at its value of an instant. ngspice printed
"Warning: singular matrix: check node xo0.a3" (the output buffer's third inverter) on
some instants and "check nodes xo0.a1 and vss#branch" on another, where dynamic and
true gmin stepping then failed and source stepping converged. benches/spice.py's log
check takes any "singular matrix" line for a failed run, so the study stopped at
instant 2.

Cause. With the ring node held near mid-swing, the output buffer's four inverters sit
at their high-gain points; the first Newton attempt from zero finds their nodes'
Jacobian singular. The operating point itself exists (source stepping finds it) and
the ring's devices, whose terminals are all held, do not depend on it.

Fix. The noise and capacitance decks use their own log check (check_held_log):
benches/spice.py's check without the "Warning: singular matrix" lines, as the deck
benches' post scripts do, and a "source stepping failed" still fails the run, as does
any error. The buffer stays in the deck: it loads the ring node as in the loop, which
its capacitance reading needs.
