# model bench: at ss a late ring edge past the capture gives the down side's charge

Symptom. CI's run of commit c111066 (`.ci/run` on a clean clone, 8 cores, schematic):
bench model at ss stopped after its capture stages with "a late ring edge gave -2.259 fC:
the up side does not source"; no model row (bandwidth, phase_margin, relock,
cold_start) has a value at ss. tt ran to its end in the same run.

Cause. The chain's sat_hi cycle, a ring edge late past the capture's late edge (+57.1 ps
from refd at ss in run m3), gives a net charge of the down side's sign at ss: the same
cycle gave -2.25855 fC in run m3 (commit e24929c; q_sat_lo_fc -1.11579 fC), where the
bench took the larger magnitude as q_sat_c and the model met every row. Since the
measured saturation on both sides (q_sat_c, q_sat_dn_c) the bench checks the late side's
sign and stops. At ss the APD, past its capture on the late side, gives dn (its up pulse
0 ps in that cycle): a late ring edge there is pushed later, the wrong sign, as bench
apd finds near +T/2 at ss (signoff/pending, apd-wrap-turn-ss).

Fix. The chain's late sign was the fixture's: the chain drove the ring node from an
ideal source through ring-sized inverters, high for 91.7 ps at ss for a 71.4 ps half
period (docs/failures/loop-lock-point-fixture.md). Bench model's chain now runs on the
loop's own ring (model_bench.stage_ring_chain, the capture's ring), and the saturated
charges are taken with their signs (mm.saturated_charges: their magnitudes, each sign
printed, a late charge of the down side's sign listed as one the model can't take, not
a stop). `signoff sim signoff/eclap.toml model --corner ss -j 1 --out
build/signoff/model24_ss` on commit 79d1b68 (schematic; the model step: model): the
sat_hi cycle at +57.50 ps gave up 127.6 ps, dn 0, +2.403 fC at the ring's control
voltage (0.32096 V; +2.391 fC at 0.35 V), sat_lo at -56.78 ps -1.012 fC; signs +1 and
-1, none untaken; the bench ran through its model step: bandwidth 4.696 to 5.456 MHz,
phase margin 59.43 to 61.35 deg, relock 1.088 to 2.000 us (2.000 at N = 21, 1.696 at
N = 23 and 24: past 1.5 us), cold start 8.658 to 9.294 us.
