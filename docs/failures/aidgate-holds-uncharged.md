# aidgate: the gate held the main pump on pulses that moved no charge through the aid pump

Symptom. The hand-over gate held the main pump's next pulse after every creator pulse
from about 7 ps wide on (tt; 8 ps at ss), while the aid pump moved nothing below about
11 ps (tt) and 16 ps (ss), and less still with the pulse stretchers' load on upd and dnd.
Bench pstretch with the gate's hold per pulse (`signoff sim signoff/eclap.toml pstretch
--corner ss -j 1 --out build/signoff/gate_base_ss`, commit 46a23ed, the former gate;
schematic): held from 7.63 ps (up) and 7.66 ps (down) on, with 4e-6 fC through the aid
pump; 14 (up) and 12 (down) held pulses moved less than 0.5 fC, the widest 19.75 ps
(0.49 fC) and 18.24 ps (0.41 fC); w_q (0.1 fC) 18.26 and 16.72 ps. So over a band of
pulse widths the main pump was held while the aid pump moved nothing or little. The
closed loop on transistors after a wake showed it: the phase came to rest there, just
outside the dead zone (the main loop's own overshoot reached 35 ps from the lock point
at ss, where the creator's pulses are 19 to 28 ps wide), vctl stayed flat, and the
logic's slip test took the windows with aid pulses for a slip and restarted the ring
again and again; the real-number model had shown the same stand-off at the down side's
edge (docs/failures/logic-restart-on-phase-hit.md, set bench_tt28). Even where
the aid pump moves some charge near the zone's edge, the aid loop alone turns its charge
into frequency only and moves a phase at rest slowly, while the main loop, inside its
capture and pushing the same way, would pull it in within a few cycles.

Cause. The gate was sized to catch every pulse that moves charge through the aid pump
(docs/failures/aidgate-catch-narrow.md): its lvt set devices conduct on pulses that the
aid pump's rvt input chain and 12-fin switches swallow, so it caught far narrower pulses
than move charge. But the gate is needed only where the two loops fight: the main loop
takes the ring edge nearest refd and the aid loop the divided edge, so they disagree in
direction only past half a ring period of aid error (71 ps at 7 GHz, 100 ps at 5 GHz),
where the creator's pulses are about 50 ps wide and more. Below that both push the same
way, and holding the main pump only removes the stronger of the two.

Fix. A width filter at each input (analog/aidgate.sp): the input through one 1-fin rvt
inverter and a second one gives a fast copy, more inverters after it a delayed copy,
and the two in series in the catcher's set stack make the AND, so only pulses wider than
the chain's delay plus the set's minimum overlap (w_g) set the catcher. The delay is made
of gate delays, so w_g is longer at ss and shorter at ff, as the aid pump's own input
chain is. With six unloaded slvt inverters for the delay, in the same bench (runs
build/signoff/gate_C, commit 039c111): w_g 27.39 /
27.37 ps at tt (1.76 / 2.26 fC through the aid pump, w_q 12.98 / 12.22 ps), 35.22 /
35.20 ps at ss (1.65 / 2.35 fC, w_q 17.24 / 16.46), 21.82 / 21.82 ps at ff (1.77 / 2.12
fC, w_q 9.32 / 9.31), up / down; every wider pulse held, every pulse of 40 ps and more
among them, none narrower, no pair without a pulse, and no held pulse under 0.5 fC. The
input load fell to a 1 + 1 fin inverter (a third of the former 4-fin set device's charge
over upd's rise in a scratch deck), which also brought w_q down by up to 1.0 ps. Bench
aidzone at tt (`signoff sim signoff/eclap.toml aidzone --corner tt -j 1 --out
build/signoff/gate_aidzone_tt`, the working tree after commit 039c111): no pump pulse
held without a pulse before it (gate_false_n 0, gate_runt_holds_n 0), the narrowest held
27.87 ps, and four narrower pulses passed with the main pump running (gate_missed_n 4:
13.69 and 14.88 ps moving nothing, 21.62 and 22.47 ps moving 1.64 and 1.41 fC).

The slvt chain failed in the closed loop: its fast nodes let ngspice's step collapse
at the loop's maximum step of 3.971 ps ("timestep too small": bench wake at tt stopped
at 309 ns on commit 301ba0a; bench pstretch's deck at that step stopped at 15.9 ns, and
at 16.5 ns with lvt inverters, where the former gate ran through; scratch runs of the
deck of run build/signoff/gate_tt). The delay now comes from two 1-fin rvt inverters,
each loaded by a 6-fin MOS capacitor, as in the pulse stretcher's delay line: the same
deck at 3.971 ps (2.005 ps at ff) ran through at every corner, and bench pstretch
(`signoff sim signoff/eclap.toml pstretch --corner C -j 1 --out build/signoff/gate2_C`,
commit 9f9e5b2) gave w_g 26.86 / 26.83 ps at tt (1.72 / 2.21 fC), 35.22 / 35.20 ps at
ss (1.65 / 2.35 fC) and 20.77 / 20.76 ps at ff (1.68 / 2.00 fC), up / down, with the
same counts of zero, and the stretchers' figures unchanged to the digit.

Left. With doubled wire loads inside the gate (a scratch deck of the gate alone with the
slvt chain) w_g rose to about 35 ps (tt), 47 (ss) and 27 ps (ff), so at ss a 40 ps pulse
would pass; the aid pump's w_q rises as far there (analog/pstretch.sp). The loaded chain
has not been run with doubled loads, nor with mismatch, nor in bench aidzone.
