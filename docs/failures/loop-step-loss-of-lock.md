# loop: the 30 ps reference step fires the logic's loss-of-lock test

Symptom. Bench loop with the logic acting (`signoff sim signoff/eclap.toml loop
--corner tt --at chan=28 -j 1`, run build/signoff/l3_tt28 on commit d197673,
schematic): the logic declared lock at cycle 20 (aen low from cycle 19), and after
the reference phase step at cycle 28 (every reference edge 30 ps later, the ring 30 ps
early) STATUS went S_LOCK -> S_REALIGN at cycle 32 -> S_ARM at 35 -> S_ACQ at 39: lol
set, realigns 1, the divider restarted, two ring-period slips (net 0), and the run
ended with aen high and the loop not locked after the step (worst 15.72 ps from the
lock point, -353 ppm).

Cause. The step moves the ring's edge 30 ps from the lock point, beyond the aid
path's dead zone (its edges 17.1 and 26.9 ps from the balance at tt on commit 913baef,
analog/dzc.sp), while the
main loop's capture (about -51 to +39 ps at tt) holds it: the dead-zone creator then
gives upd and dnd pulses for a few cycles, and the logic's loss-of-lock test in
S_LOCK (LOL_EVENTS = 2 cycles with a pulse in one window, rtl/eclap_pkg.sv) reads
them as a loss of lock. The realign that follows restarts the divider in step and
turns the aid pump on through S_ARM, which the main loop, still settling, did not
need.

Fix. Not made. The loss-of-lock test should tell a phase step that the main loop
captures from a loss of lock: for instance by the div count alone (a window off by
more than LOL_TOL), by aid pulses in more consecutive windows than a captured step
lasts, or with a dead zone for the watch wider than the aid pump's. Any of them
changes the logic's bench and the model; listed under the rows lock_typical and
model_agreement on signoff/pending.
