# loop: the band preset with every real load ran for over 15 minutes

Symptom. The first full run of bench loop (tt, N = 28) spent more than 15 minutes
in its first preset deck and was stopped; the closed loop never started.

Cause. The preset measured every band at two control voltages on 32 copies of the
ring, each with its real loads (outbuf, the APD, the divider and the aid PFD):
about 10,000 transistors in one transient at a 1 ps step.

Fix. The coarse choice of band now runs the 32 rings with their output buffers
alone; only the two bands nearest the middle of the control window are run again
with every real load, and the fine fit of the control voltage uses that band with
its real loads, as before (benches/loop.py, preset stage 1a).
