# logic: the lock windows were one cycle long, so lock was never declared

Symptom. The real-number model with the logic (tests/cases/tt_nominal.params,
N = 28, model and RTL built as model/run_model.py builds them, working tree after
commit e9377f8) stayed in acquisition for its whole 16 us limit and ended with
cal_err, although the ring ran at 7.0 GHz: every lock window counted 33 div edges
where 32 were expected (the model's window print-out, +dbg_from_ns).

Cause. eclap_seq's window loaded its length, LOCK_WIN, into the down-counter and
ended at zero, so each window was LOCK_WIN + 1 = 33 cycles long and a locked ring
counted 33. The pulses of a window's last cycle also fell between two windows.

Fix. open_window loads len - 1, so that a window ends exactly len cycles after it
opened and back-to-back windows tile the time; the pulses of the last cycle are
counted in the window that ends there (win_pulses). The logic bench's band, gain and
lock checks at every parameter set pass since (bench logic).
