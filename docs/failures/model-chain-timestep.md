# model: the main-path deck stopped with "timestep too small" at steps above 4 ps

Symptom. The model bench's main-path deck (refbuf, wingen, apd, pac, pump, the aid
PFD on refd, a ring edge source), ngspice alone at tt, stopped early at a maximum step
of 5.00 ps ("Timestep too small; time = 1.19143e-09 ... trouble with node xib.enb"),
and also at 4.93 ps (1.19 ns), 6.93 ps (0.81 ns) and 9.73 ps (0.11 ns), with trap and
with gear at 5 ps; at 3.93 ps and 2.8 ps it ran through 45 ns (working tree of the
model bench before its first commit).

Cause. At 5.00 ps a reference period is a whole count of steps, the breakpoint
collision of docs/failures/loop-step-breakpoint.md. The larger steps that are not
whole fractions failed within a few hundred ps of a source breakpoint (the supply
ramp's end, the ring source's edges): not pinned down beyond that this kit's models
need small steps around fast edges.

Fix. The bench's maximum step is T_ref / 1017.5 = 3.931 ps (no whole count in a
reference period) at and above 0 C, and T_ref / 1999.5 = 2.0005 ps below 0 C, near the
2.005 ps that the loop bench needs at -40 C (docs/failures/loop-cold-timestep.md).
