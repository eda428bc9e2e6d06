# model: the divider's first count was one, and the ring started 30 ps after refd

Symptom. The model's divider (model/div_model.sv up to commit efc4f2f) gave its first
trigger edge on the ring's first rising edge after den, and its aid PFD was released at
den, while the circuit's divider counts N from its standby state, the state at a div
edge, so that its first edge comes on the ring's N-th rising edge after den
(analog/div.sp, "Standby" and "Start"), and the circuit's aid PFD is released only at
refd's first fall after den (analog/pfd.sp, "Release"): the first pairing is refd(k+1)
with the divider's first edge, not refd(k) with the ring's first edge. The model's
start and every realign therefore paired the ring edge nearest the reference from the
first cycle on, which the circuit does not.

Cause. The model had not followed the divider's new standby state and the PFD's release
latches. A second part showed once the first count was N: the default of ring_start_s
(30 ps, the ring's first rising edge after refd, the start of a former transistor loop
bench) put the N-th edge a ring period less 30 ps before refd(k+1), on the ring edge
before the one nearest it, at every start. With that default and the first count of N
alone (working tree after efc4f2f, `python3 model/run_model.py FILE N` with bench
model's parameter files of run m3, commit e24929c; model), tt, N = 28 started with dnd
in every cycle and ended in cal_err after the wake (realigns spent); 7 of the 9 points
(tt, ss, ff at N = 20, 24, 28) ended in cal_err.

Fix. div_model's first trigger edge is the ring's N-th rising edge after den (the
first rising edge after den counts one), then every N-th; aid_model's PFD is released
at the first falling edge of refd after den and held in reset again at den's fall;
ring_model holds the stopped ring high and, without ring_start_s in the set, puts the
first rising edge one ring period after refd (the held ring falls once, then rises:
analog/ring.sp), so that at N x 250 MHz the N-th edge meets refd(k+1), as the
circuit's own start does within -43.8 to +25.5 ps (bench loop's natural_start_ps in
CI's six runs of commit 9b69b28, schematic). Known answers: tests/test_div_model.py,
tests/test_ring_model.py and the release in tests/test_aid_model.py. The runs that
still fail after the fix fail on the design's own start and realign
(docs/failures/logic-realign-first-count.md).
