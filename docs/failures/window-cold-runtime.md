# window: the bench gave no figure at -40 C (tt, ff)

Symptom. In the CI run of 7051a71 the window deck ran past its 30-minute limit at tt
and ff, -40 C, so row window_width had no figure there. The deck ran 18.2 ns at a
0.5 ps step from zero (uic) and took its figures on the fourth reference edge. A
trial of the shortened deck (9.2 ns from an operating point, 1 ps step) at tt, -40 C
without abstol took 10 min 49 s and then stopped: "Timestep too small; time =
8.42865e-09 ... trouble with node xri.n_m0_d" (the ring's input inverter).

Cause. Two things. The deck lacked `abstol=1e-10`, which refbuf-cold-timestep.md names
as the fix for this bench (only benches/apd.sp had it), so at -40 C the time step
collapsed near the breakpoints of the 7 GHz ring source. And from zero the bias
reference needs about 6 ns to charge its decoupling (120 to 160 fF on each output at
about 10 uA), so the deck ran four reference cycles and a half to measure one.

Fix. benches/window.sp starts from a DC operating point: the bias reference on its
own DC supply, the logic on a second one that is 0 V at the operating point and ramps
to vdd in 100 ps (the deck's header says why that point is the circuit's). It runs two
reference cycles (9.2 ns) at a 1 ps step with abstol=1e-10, klu and .save of the
vectors it reads. The same trial with abstol took 64 s. All 9 points (tt, ss, ff at
-40, 25, 125 C) now run in 64 to 84 s each; width_ps is 92.924 ps at tt, 25 C and
113.485 ps at ss, 125 C, where the former deck gave 92.9 and 113.47 ps.
