# logic: after a loss of lock the aid pump took the PFD's stale pairing and drove vctl out of its window

Symptom. Bench logic (`signoff sim signoff/eclap.toml logic --corner tt -j 1`, working
tree on commit b0416a6 with the aid pump's arming in S_ARM; model) failed
model_assertions at ff_fast/20 and ss_slow/20: `vctl_window: vctl = 0.1999 V outside
the control window` at 19.69 us (ff_fast/20) and 20.15 us (ss_slow/20), in the loss
of lock that the bench makes by stepping the ring's frequency by 2 %. At ff_fast/20
vctl fell from 0.274 V to 0.199 V within six reference cycles of the logic's lol
(trace of that run; the model's +dbg_from_ns print-out of the aid path).

Cause. In lock the aid pump is off but the divider and the aid PFD run on. After the
2 % step the divided edge comes 80 ps earlier each cycle, and dnd grows with it. The
lock detector judged the pulses only at the end of its 32-cycle window: the step came
six cycles before a window's end, that window held one counted pulse (the catcher's
two-cycle latency put the second in the next window), so lol came a whole window
later, 0.156 us after the step, when dnd was nearly a whole cycle wide. The logic then
raised aen at once on that pairing, and the aid pump sank about a reference period of
current each cycle. The same design had passed before only because the window's
phase against the step had been luckier (lol 0.052 us after the step): the arming
delay of S_ARM moved the whole run by a few cycles.

Fix. In rtl/eclap_seq.sv (S_LOCK): the pulse criterion of a loss of lock (LOL_EVENTS
cycles with a pulse in one window) is judged as soon as it is met, not at the
window's end; and a loss of lock stops the divider, and with it the aid PFD, for
RESTART_CYCLES and restarts it in step (as a realign, not counted as one), so that
the pump goes on through S_ARM on a fresh pairing. Both sets then pass
model_assertions and lol_relock, lol 0.056 us after the step (model runs of the
rebuilt model at ff_fast/20, ss_slow/20 and tt_nominal/24), and the whole bench
(`signoff sim signoff/eclap.toml logic --corner tt -j 1`, commit 6a332f8, model) fails
only ff_fast/20/gain_code, the trim's miss listed in signoff/pending.

Later. The restart at every loss of lock stopped the ring on a captured reference step
(docs/failures/loop-step-loss-of-lock.md); the loss-of-lock rule that replaced it
restarts only on a confirmed loss of frequency and re-arms the aid pump on the running
pairing otherwise, which brings this note's cause back in a smaller measure, bounded by
firing the persistence test 10 cycles after a lost lock's first pulse (that note).
