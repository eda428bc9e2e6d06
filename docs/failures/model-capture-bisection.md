# model: the bisection of the APD's capture edge did not close

Symptom. The capture stage of the model bench ran 38 one-cycle runs on the late edge,
each at about +35.5 ps, before it was stopped (tt, the first version of the stage,
outside signoff).

Cause. The bisection moved its bracket to the offset measured in each run (ring edge
minus refd at the half-swing crossings), not to the offset asked for; the measured
offset sat about 0.5 ps from the asked one (the ring source's delay, measured once in
the timing run, and the interpolation of crossings at a 3.9 ps step), so the asked
midpoint kept landing on the same measured offset and the bracket stopped shrinking.

Fix. model_measure.bisect_edge bisects in the offsets asked for and returns the
measured offsets of the last runs on either side, with a bound on the number of runs
(tests/test_model_measure.py: a boundary found with a measured offset 0.4 ps off the
asked one, and a bisection that does not close fails).
