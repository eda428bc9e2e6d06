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
  relocks). No test on the div count can act sooner than the synchroniser allows.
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

Open. Whether to keep the rule (no restart without a confirmed loss of frequency)
with an aid path whose dead zone is wider than half a ring period is the aid path's
question: with set bench_tt28's narrower dead zone the re-arm relocks on its own.
