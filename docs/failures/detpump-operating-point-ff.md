# detpump: no operating point at ff, -40 C

Symptom. The first deck of bench detpump (one copy of ibias, refbuf, wingen, APD, PAC
and pump into the filter) found no operating point at ff (0.735 V, -40 C): dynamic
gmin stepping, true gmin stepping and source stepping failed ("singular matrix" at
xapd0.c_v, win0, xwg0.t1, n.xpac0.ncnn#di), then "Transient op failed, timestep too
small". That was with refbuf and wingen on the DC supply and the APD on the supply
that ramps from 0 V; with refbuf and wingen also on the ramped supply (as bench
window has them) it still failed. At tt both converged, with a "singular matrix"
warning of the first Newton attempt (n.xwg0.nn_c1_w0#t) that gmin stepping then
cleared. (Trial decks of benches/detpump.py, run with ngspice outside signoff, tt
and ff headers of signoff.)

Cause. The unpowered logic (every device off, supply at 0 V) leaves its nodes with
only leakage to define them, which at -40 C is too little for Newton's method; the
same deck without the PAC and pump (bench window) converges, so the larger matrix
tips it over. Wingen powered at the operating point failed as well (xwg0.k6b,
xwg0.t1, xpac0.pl, xapd0.b_v singular).

Fix. The bench sets `.options rshunt=1e10`: 100 pS from every node to ground, a
simulator aid, not part of the circuit. 1 pS (rshunt=1e12) was enough for one
nominal copy at ff but not for two seeded copies (dynamic and true gmin stepping
and source stepping failed again, "singular matrix" at pulb0, xapd0.c_v,
n.xpac0.ncnn#di); 100 pS converged with 20 seeded copies at ff and ss. It is 100
times weaker than the 100 Mohm keepers that already hold the PAC's and the pump's
held nodes; it draws about 35 pA from the filter node and moves the current through
the filter's meter after pul by about -100 pA at tt (about 0.4 aC a cycle), and the
nominal offset at zero charge moved from -2.46 to -2.41 ps against 1 pS (tt, the
bench's nominal copies, cycle 2, outside signoff and in signoff's tt run). With it the operating point converges at ff by dynamic gmin
stepping. refbuf, wingen, the APD and the ring edge's inverter run on the ramped
supply, as in bench window, and the first reference edge comes 0.85 ns after the
ramp, when wingen's cells have settled (bench window: the first window equals the
second within 0.003 ps from a 1 ns start). The bench's own log check accepts a
"singular matrix" warning of the operating point only when gmin stepping completed
before the transient started.
