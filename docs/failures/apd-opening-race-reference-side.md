# apd: a ring edge that raced the window's opening still released the reference side

Symptom. With the decision latch's clock two inverters later (the fix of the note "apd:
the decision turned before refd", first form) a fine scan of ring edges about the
window's opening at tt (a scratch deck of one reference cycle: ibias, refbuf, wingen and
the APD from the project's cells, the ring node from a two-inverter driver of the ring's
sizes, a 50 % ring at 7 GHz, the ring's rise placed in 0.05 ps steps; ngspice alone,
this branch's scratch folder, schematic) found one wrong sign: at -55.11 ps up 72.0 ps
beside dn 60.9 ps, between dn alone at -55.18 ps and both pulsed, dn the longer, from
-54.8 ps. Before that change bench model's capture deck had found up alone at -49.3 to
-51.4 ps at tt (failure note "apd: a ring edge racing the window's opening still gives
up alone at tt").

Cause (the scratch deck with the APD's inner nodes saved). The ring rose as the hold
was released, and the ring side's arming latch hung: c_v fell from 0.55 V 25 ps before
refd to 0.29 V at 5 ps before and 0.22 V at refd, resolving to disarmed. The decision
gate d = NOR(a_v, c_v) read that c_v as armed (its switching point for c_v was 0.36 V)
until after refd, so the latch still held "not early" at refd and g_r, whose direct
part took c_v itself, left the reference side free: a_r fell at refd and the reference
side set. The latch then turned to early and side x set, but x cleared the reference
side through a 1-fin PMOS (the fourth input of q_r), which took some 40 ps, so up
outlasted x's dn.

Fix (analog/apd.sp). (1) d's c_v input skewed high, an sram NMOS (the kit's highest
threshold) against a slvt PMOS: d reads c_v as armed only above 0.46 V at tt (0.455 V
at ss, 0.47 V at ff; DC sweeps of the gate alone), so an arming latch that has not
resolved to armed reads as disarmed: early. (2) g_r's direct part takes db = NOT d in
place of c_v, so the reference side is blocked exactly when d says early. (3) x's
clear through a 3-fin PMOS (and the matched dummy on side v). Whichever way the ring
side then resolves, the output keeps the sign of the error: set late, dn from sides v
and x with the reference side blocked (dn alone, 114 to 121 ps); disarmed, dn from x.
Scans of the repaired APD in the same deck, 0.02 to 0.03 ps steps across the boundary
between dn alone and both pulsed, gave no wrong sign at tt, ss or ff; bench apd's grid
(1.8 ps) on the loop's ring at every corner and channel gives the rest (analog/apd.sp's
header).
