# logic: lock, loss of lock and relock could cycle for ever

Symptom. A loss of lock in S_LOCK cleared the realign count (rtl/eclap_seq.sv on
commit 7547552), so a loop that loses lock again and again never reached S_ERR. In
bench logic's scenario lolcount (pulses injected into the logic's upd input in lock
until it sees a loss of lock, then none until it relocks) that design relocked after
each of nine losses, REALIGNS read 0 and the sequencer stayed in S_LOCK: checks
lol_cycles_bound, calerr_codes_safe and realigns_counted failed (REALIGNS off the
realigns since the latest S_RESTART in 2974 cycles; model run of tt_nominal at
channel 24, the RTL of commit 7547552 with the bench of the fix).

Cause. The loss of lock restarted the divider in step as S_REALIGN does but started a
new count, so the bound REALIGN_MAX held only within one stretch between two losses.

Fix. A loss of lock goes through the same step as a slip (realign_or_fail): it counts
as a realign, and once REALIGN_MAX are spent it is S_ERR with cal_err (and lol). The
count is cleared only when an acquisition starts after S_RESTART (calibration, bypass
start, wake). The same run then ends in S_ERR from S_LOCK after 7 losses (the cold
start's 2 realigns and 6 losses make 8), and a CHAN write leads out to a lock; bench
logic checks in every scenario and every cycle that REALIGNS equals the realigns since
the latest S_RESTART.

Later. The count now also clears after 256 cycles of lock with no aid pulse, and a
loss of lock by the persistence test is a re-arm with the ring running, counted as an
event like a realign; scenario lolcount checks both (docs/failures/loop-step-loss-of-lock.md).
