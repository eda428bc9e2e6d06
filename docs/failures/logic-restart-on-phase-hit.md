# logic: a loss of lock judged on aid pulses alone restarted ring and divider

Symptom. In the logic of commit f9b764a an acquisition re-armed from lock by the
persistence test (aid pulses in 8 of the last 16 cycles) restarted ring and divider
(S_REALIGN) once the persistence record had stayed full for 64 cycles (the "fight"
test), with the frequency right: a hit that the main loop did not take back ended in
a restart, not in the re-arm's own relock. In bench logic the 2 % step of the ring
went that way in every full run: set bench_tt28 at N = 20, 24, 28, lol_relock "1
re-arm, 2 S_REALIGN on the way" (run build/signoff/lol30_base, `signoff sim
signoff/eclap.toml logic --corner tt -j 1` on commit f9b764a, model), and
lol_detected passed all the same, since it asked only that lol and aen rise. Three
more faults of the same rules: an ordinary acquisition (after S_RESTART or
S_REALIGN) had no test of a stopped divider, so one stopped there left the aid pump
on until ACQ_MAX; the event count cleared only after 256 cycles of lock with no
pulse at all, so a lock that pulsed now and then kept its count and sporadic losses
could walk it to S_ERR; and neither the fight restart nor a re-armed acquisition's
time-out set lol. The bench's 30 ps step lay inside the dead zone in seven of the
eight parameter sets (phase_step_captured: "0 cycles with an aid pulse", run
lol30_base), so it showed nothing of the persistence path there.

Cause. The fight test stood for a confirmation that the loop had lost its ring edge,
but it read only the aid pulses, which a hit beyond the main loop's capture gives as
well; the lock-to-restart path had no need of the count test at all.

Fix (rtl/eclap_seq.sv, rtl/eclap_pkg.sv, commit e31c2e9). A restart of ring and
divider from lock or a re-armed acquisition comes only from a confirmed loss of
frequency: the count test (2 counts off within a 256-cycle window, as before) or a
new stall test (the synchronised div count unchanged in DIV_STALL = 3 cycles in a
row, judged in every S_ACQ and in S_LOCK; a running divider with a period below two
reference periods never shows more than 2). The fight test is gone: a re-armed
acquisition ends in lock, in a count or stall restart, or at ACQ_MAX in a new
calibration. lol is set by the count and stall restarts from lock or a re-armed
acquisition and by a re-armed acquisition's time-out, as by the re-arm. The event
count falls by one at the end of each 256-cycle frequency window of lock whose div
count is exactly 256 (the lock test's criterion), whatever pulses it held, in place
of the clear after 256 pulse-free cycles. The slip test of an acquisition after a
start or a restart is kept (it mends the trigger edge of a start, not a hit). The
start's cycles (S_IDLE to S_ARM, ren, den, aen) and the lock decision are unchanged.

Bench logic's checks now fail when this breaks: lol_detected asks for a re-arm and
no restart (no S_REALIGN, ren and den high) from the step to the relock;
phase_step_past_dead_zone steps the reference 20 ps past the nearer side of the aid
path's dead zone from the locked phase error (aid pulses required, no restart, lock
and within 10 ps at the end); acq_div_stopped stops the divider in the ordinary
acquisition that follows a count restart and asks for den low within DIV_STALL + 3
cycles; realigns_cleared and the model's event mirror follow the decay, and
realigns_decay_pulsed (scenario lolcount) holds lock with pulses injected into the
logic's upd input in 7 of every 16 cycles after two losses and asks for no re-arm and
REALIGNS falling to 0. The same bench and model built with the RTL of commit f9b764a
(scratch copy of the tree, rtl/eclap_seq.sv, eclap_pkg.sv and eclap_regs.sv of
f9b764a with DIV_STALL added for the model to compile; `python3 benches/logic.py`,
model) fail these checks as they should: lol_detected in all 24 full runs (bench_tt28,
N = 24: "2 S_REALIGN and 6 cycles with ren or den low"), acq_div_stopped in all 24
("den low 64 cycles after the divider stopped ... 64 with aen high"),
realigns_decay_pulsed ("2 after 754" cycles) and realigns_counted; failures = 116
there, 2 of them the lint's warning on the unused DIV_STALL.

Runs (bench logic, `signoff sim signoff/eclap.toml logic --corner tt -j 1`, model):
build/signoff/lol30_try2 on the tree of commit e31c2e9, and build/signoff/lol30_logic
on the branch's last commit (the same RTL, whose later commits change comments only;
the model and bench with the check realigns_decay_pulsed added): failures = 73 in
both, the same failed checks.
- Set bench_tt28 (today's aid path, dead zones 16 up and 28 ps down): at N = 20, 24
  and 28 the 2 % step is re-armed and relocks with no restart, 2.362 us from the step
  to lock, "0 S_REALIGN and 0 cycles with ren or den low". That relock is slower than
  the former one: from the re-arm to S_LOCK 2.308 us at each N (traces of run
  lol30_try2), where the fight restart and a slip restart after it gave 0.864 us
  (traces of run lol30_base), against the relock limit of 1.5 us. Most of it (26.45
  to 28.0 us at N = 24) the loop spends with the frequency exact and the phase error
  held at -28.0 to -28.5 ps, the edge of the down side's dead zone: the model's
  creator passes dnd pulses of about 0.5 ps there in every cycle (+dbg_from_ns=27000
  +dbg_to_ns=27040 on run lol30_try2's model build, set bench_tt28, N = 24), each of
  which holds the main pump's next pulse off (the hand-over gate), so neither loop
  moves the phase and no lock window is clean; an ordinary acquisition's slip test
  takes such windows for a slip and restarts, a re-armed one has no such test. The
  circuit's creator starts its pulses about 14 ps wide (signoff/pending,
  model-aid-creator-width), so this tail may be the model's; not run on transistors.
  The step past the dead
  zone (-36 ps) is tracked in lock at N = 20 and re-armed (65 cycles out of S_LOCK)
  and relocked at N = 24 and 28.
- Set repaired_apd (dead zone 50 ps): the 2 % step is re-armed and relocks with no
  restart, 1.466, 1.082 and 0.954 us from the step at N = 20, 24, 28.
- The six sets whose dead zone is 78 to 95 ps (the older aid path; half a ring period
  is 71 to 100 ps over N = 28 to 20): in all 18 runs the 2 % step's re-arm does not
  relock within 20 us (lol_detected, lol_relock, realigns_shown fail). Of the seven
  synthetic sets' 21 runs, in 13 the step past the dead zone does not relock
  within 3 us (every 98 ps step, and ss_slow's 115 ps step at N = 28); it is tracked
  in lock in the other 8 (ff_fast's -105 ps steps, ss_slow's -115 ps at N = 20 and
  24, repaired_apd's 70 ps). No run restarted ring or divider on either step. The trace
  (tt_nominal, N = 24, run lol30_try1) shows why: after the hit the main loop holds
  the neighbouring ring edge, the phase error creeps between about +78 and +83 ps
  and wraps through half a ring period (83 ps at N = 24) every 6 us, the aid pulses
  lie at the edge of its 78 ps dead zone and can't pull the divider's trigger edge
  back, and the frequency stays right, so neither the count nor the stall test fires
  (the aid-path fight of docs/failures/loop-aid-pairing-fight.md, which the dead zone
  wider than half a ring period causes). The fight restart had ended this stand-off in
  64 cycles; without it the acquisition reaches ACQ_MAX and a new calibration.
- acq_div_stopped passes in all 24 full runs: den low 5 cycles after the stop (bound
  6, 4 of them with aen high). In bench_tt28 (all three channels), low_kvco N = 24 and
  coarse_bands N = 28 the aid pump, running against refd alone in those cycles,
  takes vctl past 0.50 V (ASSERT vctl_window, model_assertions fails; bench_tt28,
  N = 24: 0.27 V to 0.71 V in 6 cycles, then the restart holds it and the loop
  relocks). The hush (below) has since taken aen low 2 cycles sooner.
- lolcount: realigns_cleared "REALIGNS 3 at the relock, 3 after 240 cycles of lock,
  2 after 272, 0 after 784"; realigns_decay_pulsed "REALIGNS 2; with pulses in 7 of
  every 16 cycles of lock 2 after 240 cycles, 0 after 754; 0 cycles out of S_LOCK or
  lock low, 0 re-arms"; lol_cycles_bound: 9 losses, 8 re-armed and 0 restarted,
  S_ERR from S_LOCK at REALIGN_MAX.
- The 73 failures: ff_fast/20/gain_code (the trim's, as before); lol_detected,
  lol_relock and realigns_shown in the 18 runs of the six sets with 78 to 95 ps dead
  zones (54); phase_step_past_dead_zone in 13 runs; model_assertions (vctl_window in
  the acq_div_stopped case) in bench_tt28 at N = 20, 24, 28, low_kvco at N = 24 and
  coarse_bands at N = 28 (5). All stay in bench logic as listed misses.
- Area (bench logic's yosys synth, generic cells): 3525 cells and 408 flip-flops
  (3644 and 410 in run lol30_base); no latch.
- Bench reset (`signoff sim signoff/eclap.toml reset --corner tt -j 1`, run
  build/signoff/lol30_reset, final commit): unknown_outputs = 0.

## The stopped divider in an acquisition: the hush

Symptom. In case acq_div_stopped (a divider stopped 4 cycles into an ordinary
acquisition) the aid pump ran on a stopped divider until the stall test's restart: 4
cycles with aen high, about 20 ns from up2's rise, and vctl left the control window
(model assertion vctl_window) in 5 runs (run lol30_logic, above).

Cause. A missing divider edge leaves the aid PFD's up2 high from refd on, and the aid
pump's current through the filter's R1 lifts vctl at once: aid_i_a x R1 = 71 uA x 6
kohm = 0.43 V in set bench_tt28 (65.8 uA x 6.9 kohm = 0.45 V in bench_ss28, 71.4 uA
x 5.1 kohm = 0.36 V in bench_ff28), filtered by R2 and C3 within about 2 ns. The
stall test must wait for DIV_STALL cycles with no count, since a running divider shows
cycles with no count too.

Attempts (bench logic, `signoff sim signoff/eclap.toml logic --corner tt -j 1`; model):
1. aen low at the first cycle of S_ACQ whose synchronised div count did not advance,
   high again at the next that did (run build/signoff/lol30b_try1, working tree after
   commit ccb40fe with that change). On the stopped divider aen fell 2 cycles sooner
   (acq_div_stopped "2 with aen high" in place of 4) and low_kvco at N = 24 stayed in
   the window; but it also hushed 1 to 9 cycles of every full run elsewhere, all in
   acquisitions (ordinary or re-armed) whose divider had taken the ring edge about one
   ring period before the main loop's: refd's and the divider's delays (101.6 to 144.5
   ps over the sets) then put div within about 12 ps of ref_buf's edge, which the
   synchroniser takes on either side (traces; `+dbg_from_ns` on that run's model build,
   for instance tt_nominal N = 20 at 16.78 us: div edges from 5 ps before to 10 ps
   after ref_buf's). No printed time or realign count changed, but the traces did from the
   first such cycle on (bench_tt28, N = 24: at 7.144 us in the cold start).
2. The same, asking in addition for an aid up pulse in that cycle (up_ev: a missing
   divider edge leaves up2 high; a divider a ring period early pulses dnd, not upd):
   aen falls at the first cycle with no count and an up pulse, rises at the next cycle
   with a count (run build/signoff/lol30b_try3). It hushed only the stopped divider:
   every trace of the eight former sets matches, line for line, the trace of a run of
   commit ccb40fe (`python3 benches/logic.py` in a scratch copy of that commit, which
   gave run lol30_logic's 73 failures and traces again) up to case acq_div_stopped,
   and the three injected cases' and two calerr cases' traces match whole; every
   printed cold-start, relock and step time and realign count is the same, and the
   former sets' failures are that run's, detail for detail, less
   low_kvco/24/model_assertions. This is
   the fix (rtl/eclap_seq.sv, S_ACQ; rtl/eclap_pkg.sv, DIV_STALL's text).
3. Sooner than that no logic can act: the missing edge is sampled by ref_buf's next
   edge into the synchroniser's first register, reaches its second at the edge after,
   and the sequencer at the third, about 11.9 ns after up2 rose (at bench_tt28's 70 ps
   refd delay). vctl crossed 0.50 V 2.9 to 11.2 ns after up2 rose in the runs whose
   first assertion this is; even a register reading the synchroniser's first stage
   (which may be metastable, so not used) would act at about 7.9 ns, after 7 of those 8
   crossings.

Figures (run build/signoff/lol30b_logic, the branch's last commit; vctl peaks read
from the trace's one sample a cycle, before the hush from run lol30_logic): bench_tt28
N = 20 / 24 / 28 0.665 / 0.614 / 0.623 V (0.737 / 0.686 / 0.694 V before), crossing
4.84 / 6.39 / 6.14 ns after up2 rose; low_kvco N = 24 0.486 V (0.505), no assertion;
coarse_bands N = 28 0.503 V (0.521), crossing 11.17 ns; bench_ss28 N = 24 / 28 0.605 /
0.612 V, 7.06 / 6.81 ns; bench_ff28 N = 24 / 28 0.712 / 0.634 V, 2.86 / 4.81 ns;
bench_ss28 and bench_ff28 at N = 20 0.544 and 0.588 V (their first assertion is the
2 % step's, below). acq_div_stopped passes in all 30 full runs (den low 5 cycles after
the stop, 2 with aen high).

Open. The excursion that is left is the aid pump's proportional step against the
lock voltage's margin to the window's edge, within about 3 to 12 ns of a missing
divider edge: a matter of the aid path (its current, R1, or a bound on up2's width),
not of the logic; the vctl_window assertions of these runs stay as listed misses.

## Sets bench_ss28 and bench_ff28, and the failures by cause

Sets bench_ss28 and bench_ff28 (tests/cases/make_cases.py, BENCH_SS and BENCH_FF; the
file names its sources) carry today's aid path at ss and ff from analog/dzc.sp's
Figures at N = 28 (dead zone +16.0 / -30.1 ps and +17.7 / -24.2 ps, the balance as
pfd_offset_s, the capture edges from the table's margins), today's aid pump current
from analog/pump2.sp's Figures (65.8 and 71.4 uA) and today's APD (apd_outside_up 0);
the rest is ss_slow's and ff_fast's, since bench model's run m3, bench_tt28's source,
is not written down at ss and ff. In run lol30b_logic both relock the 2 % step with a
re-arm and no restart at N = 20, 24 and 28 (3.002 us at ss, 1.722 us at ff from the
step, "0 S_REALIGN and 0 cycles with ren or den low"), track the step past the dead
zone in lock (-36.0 and -37.7 ps steps), and pass lol_div_stopped and acq_div_stopped.

The failures of run lol30b_logic (bench logic on the branch's last commit: failures =
79), by cause:
- Dead zones of 78 to 95 ps, near or past half a ring period (the six sets tt_nominal,
  ss_slow, ff_fast, low_kvco, high_kvco, coarse_bands; above): lol_detected, lol_relock
  and realigns_shown in all 18 of their runs (54), phase_step_past_dead_zone in 13
  (every 98 ps step, and ss_slow's 115 ps step at N = 28): 67. None with today's aid
  path (bench_tt28, bench_ss28, bench_ff28) or repaired_apd.
- The gain trim (outside this rule): gain_code at ff_fast N = 20 and at bench_ff28
  N = 20, which has ff_fast's ring and G_t ("code 7 (0.6467 of code 16), ideal 0.7444
  (code 9)" in both): 2.
- The aid pump's step on a stopped divider in an acquisition (above): model_assertions
  (vctl_window) in bench_tt28 at N = 20, 24, 28, coarse_bands at N = 28, bench_ss28 and
  bench_ff28 at N = 24 and 28: 8.
- The same, and besides it the re-armed aid pump's step after the 2 % step from a lock
  voltage near the window's floor: model_assertions in bench_ss28 and bench_ff28 at
  N = 20 (lock at 0.262 and 0.272 V; vctl 0.1998 V at 26.389 us and 0.1993 V at
  25.473 us, while the re-arm's dnd pulses sink the aid pump's current through R1; the
  trace's lowest sample 0.181 V at ss): 2.

Open. Whether to keep the rule (no restart without a confirmed loss of frequency)
with an aid path whose dead zone is wider than half a ring period is the aid path's
question: with set bench_tt28's narrower dead zone the re-arm relocks on its own.
