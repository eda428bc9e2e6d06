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

Fix. Not made. The model's main path gives a late edge outside the capture +q_sat_c
(apd_outside_up 0), which this corner's circuit does not; the charge table that bench
loop now writes (qmain_*) carries the sign wherever it was measured. Either the APD's
late side is mended at ss, or bench model writes a table too and the model takes the
sign from it. Until then the four model rows stand unmeasured at ss.
