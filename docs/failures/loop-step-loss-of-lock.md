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

Fix. In rtl/eclap_seq.sv (numbers and reasons in rtl/eclap_pkg.sv, section lock
detection), the loss-of-lock test of S_LOCK is two tests with two answers. Persistence:
aid pulses in at least 8 of the last 16 reference cycles, a sliding record that does
not depend on LOCK_WIN; it sets lol and re-arms the aid path (S_ACQ, aen high) with
ring and divider running. Count: the div count off the cycles since a frequency window
opened by 2 or more, judged in every cycle, the window reopened every 256 cycles; it
sets lol and restarts ring and divider (S_REALIGN), the only restart from lock. An
acquisition re-armed from lock has no slip test (a short LOCK_WIN would read a captured
hit's pulses as a slip); a fight there, the record at 8 of 16 in 64 cycles in a row,
restarts ring and divider. The realign count (KCNT_HI [7:4], re-arms counted with the
restarts) clears after 256 cycles of lock with no aid pulse. In the model with today's
aid path (set bench_tt28: dead zones 16 and 28 ps, 71 uA), the 30 ps step pulses in
2 cycles: commit d06b474's RTL fired lol on them and realigned (ren and den low for 3
cycles; bench logic's check phase_step_captured fails on that RTL, a scratch build),
the new rule tracks the step in lock at N = 20, 24 and 28 (`signoff sim
signoff/eclap.toml logic --corner tt -j 1`, run build/signoff/logic24 on the working
tree after commit d06b474: failures 1, the listed ff_fast/20/gain_code). Bench loop
(transistors) has not been run on the new rule: the rows lock_typical, lock_corners and
model_agreement keep the figures of CI's run of commit c111066 until it is.

The re-arm has a cost, met on the way: a loss of frequency is re-armed before the count
test can confirm it, and the re-armed aid pump starts on the aid PFD's pairing as the
running PFD left it, 80 ps wider each cycle after a 2 % step of the ring. With 12 of 16
(14 cycles to fire) the 2 % step's re-arm pulled vctl from 0.2997 V to 0.2054 V at
bench_tt28, N = 28, out of the control window for a moment (model assertion
vctl_window); with 8 of 16 to 0.2287 V (71 mV; 69 to 71 mV at N = 20 to 28, lowest
0.2221 V at N = 24), with 6 of 16 59 mV; commit d06b474's restart after two pulses
pulled it 33 to 34 mV (scratch builds of the working tree after commit d06b474 with
each count, and of d06b474's RTL with this bench; model). So the count is 8, two cycles
above the step's pulses that the former test saw on transistors, and the rest of the
dive is listed on signoff/pending (lol-rearm-stale-pairing). Every such re-arm in the
bench ends in the fight test's restart 64 cycles later, and the loop relocks 0.56 to
0.86 us after the re-arm (run logic24), as the former restart's relocks took 0.61 to
0.91 us after its lol (run build/signoff/logic24_base on commit d06b474).
