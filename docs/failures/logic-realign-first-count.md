# logic: with the divider's first count of N, a realign sets up a slip, and the cold start begins with one

Symptom. With the model's divider counting as the circuit does (its first trigger edge
the ring's N-th rising edge after den, analog/div.sp; the aid PFD released at refd's
first fall after den, analog/pfd.sp; docs/failures/model-div-first-count.md), the model
with the logic's RTL fails to lock or relock on bench model's parameter files of run m3
(commit e24929c): `python3 model/run_model.py FILE N` on the working tree after commit
efc4f2f with the change (model, one run a point):

| corner | N = 20 | N = 24 | N = 28 |
|---|---|---|---|
| tt, before (efc4f2f) | 7.938 / 0.948 us | 7.938 / 0.648 us | 7.934 / 0.948 us |
| tt, after | cal_err at the cold start | cal_err after the wake | cal_err after the wake |
| ss, before | 8.238 / 0.648 us | 8.238 / 0.948 us | 8.510 / 0.380 us |
| ss, after | cal_err at the cold start | 8.074 / 0.780 us | 8.042 / 0.352 us |
| ff, before | 7.766 / 0.648 us | 7.938 / 0.648 us | 7.634 / 0.648 us |
| ff, after | cal_err at the cold start | cal_err at the cold start | cal_err at the cold start |

(coldstart_us / relock_us; the specification's limits are 10 us and 1.5 us.) Before the
change the same runs needed 2 to 4 realigns at the cold start and 0 to 2 after the wake
(FIG realigns_cold, realigns_wake). Bench logic (`python3 benches/logic.py DIR`, model,
the sets of tests/cases) gave failures = 1 before (the listed ff_fast/20/gain_code) and
659 after: every full run of the sets with apd_outside_up 1 ended in cal_err at the cold
start, and of repaired_apd (apd_outside_up 0) N = 24 and 28 passed while N = 20 missed
bypass_start and bypass_hold; acqmax and realign no longer relock after S_ERR, lolcount
does not lock at its cold start; den_in_step and aen_after_div passed wherever they ran.

Cause, two parts (the model's traces, +trace and +dbg_from_ns, model):
- A realign counts the wrong edge first. S_REALIGN (and a loss of lock in S_LOCK)
  restarts the divider alone on ref_buf edge k with the ring running. Near lock the
  ring edge nearest refd(k) comes after den, so it is the first count, and the N-th is
  the ring edge one period before the one nearest refd(k+1). tests/cases/repaired_apd
  at N = 24, scenario lolcount: locked at dt = +2.94 ps, after the restart div rose at
  8171954.68 ps, its trigger edge 163.8 ps before refd (8172055.00 ps), that is dt less
  one ring period (166.7 ps at 6.0 GHz); dnd passed in every cycle from there and, with
  aen high, the aid pump pulled the ring a period away from its lock. In the circuit den
  comes 10 to 30 ps after ref_buf (the logic's flop, the bridges of bench loop) and the
  clock latch passes it only while the ring is low, which changes nothing here: the ring
  edge at refd(k) + dt comes 25 to 60 ps after den for any lock point above about
  -25 ps. With the first count of one (the model before) a realign always took the ring
  edge nearest refd(k); with N it always takes the one before that refd(k+1) meets, so
  a realign can't remove a slip, it makes one, until REALIGN_MAX is spent (cal_err).
- The cold start's ring is off frequency by more than the first count allows. The
  trigger edge lies N x T_start - T_ref after refd(k+1): 40 ps for each percent the ring
  is slow of N x 250 MHz. At the end of S_RESTART of the cold start the precharge had
  not settled from the trim's high level in PRE_ACQ's 65 cycles: the ring ran +3.29 %
  (tt, N = 20; vctl 0.329 V against code 4's 0.281 V), +3.00 % and +2.91 % (tt, 24 and
  28), +2.69 / +3.29 / +1.95 % (ss), +2.46 / +3.31 / +1.50 % (ff), a trigger edge 60 to
  132 ps early, more than half a ring period at most points: a slip from the first
  cycle, which needed realigns before and can't be mended by one now. After the wake the
  ring starts within 0.54 % (the kept code's level), a trigger within 21 ps, but in the
  two or three cycles of S_ARM (aen low) the main path alone let the phase run on by up
  to 21 ps a cycle (tt, N = 28) past half a period, and the realign that followed failed
  as above.

Fix: open (the logic's; not changed here). The model, not the circuit, is what was run.
A realign that restarts the ring with the divider (ren and den together, as S_RESTART
does: the held ring's first rising edge comes about a period after ren) would place the
trigger as the cold start does; so would raising den for a realign on an edge after the
ring edge that refd(k) meets (the clock latch then takes the next one first). The cold
start needs the ring within about 1.8 % (half a ring period at 7.0 GHz over 4 ns, less
the start's own offset) when den rises: a longer PRE_ACQ after the trim or a precharge
that settles faster. Until then the model's rows cold_start and relock rest on this
model's runs, not on the former first count of one.
