# pstretch: no DC operating point for the cell alone

Symptom. A scratch deck of the pulse stretcher alone (its input driven by a replica of
the dead-zone creator's output stage, 5 fF on its output, tt, ngspice outside signoff)
stopped before its transient: "Dynamic gmin stepping failed", "True gmin stepping
failed", "source stepping failed", "Transient op failed, timestep too small". With
PMOS capacitors on two of the delay line's nodes it also printed "singular matrix:
check node n.x1.nc4#di"; with those changed to NMOS capacitors, and with every MOS
capacitor removed, the operating point still failed.

Cause. Not the capacitors: the cell's state loop (the set-hold gate, q, ob, six delay
inverters, qdb back into the gate: nine inversions through the hold stack, and the
latch itself) has a single stable DC solution, but Newton's method with gmin or source
stepping does not find it from ngspice's starting point (the loop's mid-rail point,
as in a ring).

Fix. The benches that hold the cell start every node from zero with the supplies
ramped in 50 ps (uic), as bench loop and bench aidzone already do: the cell comes up
idle (sb high, q and out low) within the ramp. Benches that need an operating point and
hold the top would need a nodeset on the cell's sb (high) or the same start from zero.
The delay line's capacitors are NMOS capacitors on vss with 1-ohm drain straps, as in
analog/dzc.sp.
