# loop: the operating point of the loaded rings ended in NaN

Symptom. The preset deck with the loaded rings (ring, outbuf, APD, divider, aid
PFD, the APD's window and the divider's enable low) stopped with "Transient op
failed, timestep too small" and NaN on every branch current.

Cause. Held still, the TSPC divider and the APD's latches leave internal nodes
with no DC path; ngspice's gmin stepping failed on the deck as a whole (the
divider alone converged only by true gmin stepping, with nodes at -0.7 uV).

Fix. Every deck of bench loop now starts its transient from zero on every node
(uic), with the filter's nodes preset by .ic: the same start as the vco, window and
bias benches. No reference edge comes before the bias reference has started
(T_SETTLE in benches/loop.py).
