# pump: locked current read from single supply samples came out wrong

Symptom. In the pacpump bench the locked down current, read as the pump's supply
current just before the pump window minus that inside it (two `meas ... find ... at=`
samples), came out as -2 uA at one code and as a few tenths of a uA at others, while a
DC operating point of the same pump at the same VP/VN gave 1.6 uA.

Cause. Under `method=trap` the currents of nodes held by ideal sources ring from one
time step to the next (a gate driver into a rail held by a source showed +0.34 uA and
-0.34 uA on alternate steps). A single sample picks one sign at random; the charge over
a window is right because the ringing cancels in the integral. The supply current
also stays disturbed for a nanosecond after each pump edge (the dummy diodes drift
when their switch opens), so the difference of two samples is not the down current
even without the ringing.

Fix. The bench takes the locked current from a DC operating point of a second copy of
the pump (inputs at the measured V_lock, pul held high, the other input at 0 V), and
uses only integrals (charge, energy) of transient currents. (Figures above: pacpump
bench, schematic with estimated wire loads, tt, an earlier pump.)
