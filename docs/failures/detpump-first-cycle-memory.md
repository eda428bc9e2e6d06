# detpump: the first reference cycle from the operating point is not periodic

Symptom. In the detector-and-pump bench, the offset at zero net charge of the
nominal copy (no mismatch) moved from cycle to cycle after the operating point:
-0.32, -4.97, -5.51, -5.61 ps in reference cycles 0 to 3 (secant through the
charges at -15 and +15 ps), while G_t rose from 2.71 to 3.61, 3.72 and 3.74 nA/ps
(trial run of benches/detpump.py outside signoff, tt, schematic, 2.5 ps step, a
ring-edge load of 3 fF that the bench no longer uses). Taken from the first cycle
the static phase error would have been off by about 5 ps.

Cause. Two memories of the PAC and pump. The pump's track and hold mixes about 9 %
of the previous cycle's held level into the next window (pump.sp), and at the
operating point the held gates sit at the PAC's reset level, about 60 mV below the
locked level, so the first cycle runs at a lower common level (lower g_m) than the
periodic state. What remains after the second cycle settles by about 0.12 to 0.18
a cycle, the decay of the kicks that the pump's switch drivers give its bias nodes
vcn and vcp (0.5 pF) each cycle. Presetting the held gates to the PAC's locked
level by .ic made the cycles overshoot (+1.25, -1.98, -1.00 ps) rather than
settle sooner, so the bench does not use it.

Fix. The first cycle is a warm-up; every seed is measured in the second cycle and
its zero is extrapolated with the settling ratio that the nominal copies give in
the same bench: they run a third cycle, the ratio is (z2 - z1) / (z1 - z0), and a
seed's value is z1 + (z1 - z0) x ratio / (1 - ratio) (benches/detpump_measure.py,
settled). On the trial sequence above that gives -5.58 ps from cycles 0 and 1,
against -5.61 ps in cycle 3.

Since then. The rewritten bench starts every seed from its own nominal copy's state at
a cycle boundary (the switching and held nodes; the bias nodes from the seed's own
operating point: docs/failures/detpump-seed-start-state.md), and models the track and
hold's carry instead of extrapolating: a = 0.210 at tt, from the nominal copy's cycles
1 and 2 (header of benches/detpump.py). The three-cycle extrapolation above was 0.22 ps
short of a five-cycle run at tt with gain code 8 (-1.762 against -1.980 ps from refd,
same header).
