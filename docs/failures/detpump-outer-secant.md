# detpump: a secant across the offsets misses the zero by about a ps

Symptom. For the nominal copy in its fourth cycle the net charge a cycle was
-138.3, +65.6 and +310.8 aC at -14.8, +0.2 and +15.2 ps; the secant through the
outer points puts the zero at -5.61 ps, the parabola through all three at about
-4.5 ps (trial run of benches/detpump.py outside signoff, tt, schematic).

Cause. The charge is convex in the offset: the pump's input devices are in weak to
moderate inversion, so the current grows faster than linearly with the held level,
and the slope rises by about 17 % over 15 ps.

Fix. The nominal zero is the parabola's through its three points
(detpump_measure.quadratic_zero). Each seed is measured at 0 and then at the Newton
step from that point with the nominal slope, so that its secant spans only the
last few ps to the zero, where the curvature costs little; the log prints each
seed's two points, and the bench prints second_step_ps, the largest distance from
the second point to the zero.

Since then. The rewritten bench (one process a seed) no longer takes a Newton step:
each seed's three cycles are fitted to the nominal parabola's form, scaled and shifted
(detpump_measure.carry_zero), so the curvature enters the seed's zero; the nominal zero
is still the parabola's through three copies. The log line of each seed prints its
three points.
