# model: bench model's model step stopped on the logic's cal_err with the divider's first count of N

Symptom. `signoff sim signoff/eclap.toml model --corner tt -j 1 --out
build/signoff/bm15_tt` on commit 1000efc (the bench with the measured window, precharge
resistance, start and per-channel names, merged with the model's optional names)
characterised every block and wrote its parameter file, then stopped in the model step:
"the model at N = 20: the logic set cal_err: calibration did not succeed". The model's
log: lock at the cold start (7.8 us, two realigns), then CHECK wake_lock FAIL "no lock
after wake"; its trace after the wake: the phase held +20 to +44 ps from refd with aen
high, S_ACQ and S_ARM in turn. No row figure came from the run (bandwidth, phase_margin,
relock and cold_start "not measured").

Cause. Not the new parameters: `python3 model/run_model.py FILE N` (the same tree, model)
on this run's file gave cal_err at every channel but N = 27 (7.770 / 0.780 us), and the
same file with every name that this commit added or changed taken out or set back
(q_sat_dn_c, lock_offset_s_<c>, the _chN names, prechg_r_ohm and ring_start_s out, the
window at 0.20 to 0.50 V, q_sat_c the larger side) gave the same verdicts at every
channel; so did tests/cases/tt_nominal.params at N = 20 and 28. The merged model's
divider gives its first edge on the ring's N-th edge after den, as the circuit does, and
the logic's realign and cold start can't yet follow it (docs/failures/
logic-realign-first-count.md, open). The model of commit efc4f2f (first count of one) on
this run's file, less the names it does not know, met every row at tt (bench model's
run_model_step outside signoff: bw_mhz 4.514 to 5.380, pm_deg 61.34 to 62.43,
relock_us 0.476 to 0.948, coldstart_us 7.934 to 7.938; model).

Fix: in the logic, a realign restarts the ring with the divider (rtl/eclap_seq.sv;
docs/failures/logic-realign-first-count.md), and the model takes the ring's start after
ren at each channel (ring_start_s_chN, which bench model now writes for N = 20 and 28:
one 7.0 GHz start put N = 20's first pairing about 70 ps early, a relock of 1.520 us).
On this run's file with ring_start_s_ch20 and _ch28 added by hand (`python3
model/run_model.py FILE N`, model, the tree of the merge of these fixes): cold start
7.950 / 7.950 / 7.946 us and relock 0.656 / 0.656 / 0.960 us at N = 20 / 24 / 28. Bench
model itself was not re-run on the fixes before CI's run.
