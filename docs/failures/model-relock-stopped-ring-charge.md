# model: relock missed once the saturated charges came from the loop's own ring

Symptom. After the main path's chains moved onto the loop's own ring, bench model's
late saturated charge q_sat_c came out about twice the former fixture's (+2.583 /
+2.403 / +1.739 fC at tt / ss / ff against +1.219 / -2.259 / +0.993) and relock missed:
0.352 to 1.568 us at tt (N = 26 and 27 over 1.5), 1.088 to 2.000 us at ss, ff 0.352 to
0.960 met (`signoff sim signoff/eclap.toml model --corner C -j 1 --out
build/signoff/model24_C` on commit 79d1b68, schematic; the model step: model). The
model's logic realigned 1 to 5 times after its wake.

Cause. The model's stopped ring. Bench model's set has no charge table, so the model
gave each reference cycle with the ring stopped (ren low: S_RESTART, S_REALIGN,
standby) +q_sat_c, the late end. The circuit's stopped ring is held high, and the APD
answers from its side x, dn (docs/failures/loop-model-stopped-ring-charge.md). The two
uses of q_sat_c separated on the parameter files of runs model25_C (commit 4fca725, the
same figures as model24_C) with the model and RTL of commit a69eb4f plus the stopped
charge's name (scratch runs of model/run_model.py's scenario basic, N = 20 to 28, model;
the early saturated charge -q_sat_dn_c stood in for the stopped ring's before it was
measured):

| corner | as written | stopped ring -q_sat_dn_c, late edge +q_sat_c | stopped ring +q_sat_c, late edge 1.219 fC | both changed |
|---|---|---|---|---|
| tt | 0.354 to 1.570 us | 0.354 to 0.962 | 0.482 to 1.266 | 0.658 to 0.962 |
| ss | 1.090 to 2.002 | 0.658 to 0.972 | not run | not run |
| ff | 0.354 to 0.962 | 0.658 to 0.962 | not run | not run |

(The first column differs from model24_C's by 2 ns at some channels: the RTL of the
loss-of-lock rule merged since.) So the stopped cycles made most of the miss; the late
edge's +q_sat_c, which is the circuit's own sign and size on the loop's ring, moved tt's
worst from 0.962 to 1.266 us only while the stopped cycles pumped up.

Fix. The stopped ring's charge is measured and the model takes it (model/README.md,
"The main path", the stopped ring): bench model's chains end with one cycle with the
ring cell's ren low (stage_ring_chain), the pump fed its held levels at each channel's
control voltage; bench loop's main_path_chain does the same at the loop's code and
control voltage. Bench model, `signoff sim signoff/eclap.toml model --corner C -j 1
--out build/signoff/model24b_C` on commit 2ca2a8b (schematic; the model step: model):

| corner | q_stopped_c N = 28 / N = 20 (fC, code 16) | dn alone (ps) | against the early saturated cycle | relock (us) | cold start (us) |
|---|---|---|---|---|---|
| tt | -1.537 / -1.531 | 58.2 | 1.41 of -1.087 | 0.658 to 0.962 | 7.948 to 7.956 |
| ss | -2.000 / -1.997 | 79.3 | 1.98 of -1.013 | 0.658 to 1.266 | 7.994 to 8.532 |
| ff | -0.907 / -0.884 | 45.1 | 1.01 of -0.902 | 0.658 to 0.962 | 7.648 to 7.652 |

The ring node stayed at the supply (0.700, 0.665, 0.735 V) through the cycle. With the
measured stopped charge, q_sat_c set to 1.219 fC at tt (and 1.0 fC at ss) left relock
where it was (tt 0.658 to 0.962 us at every channel the same; ss worst 1.266 us; scratch
runs of run_model.py on the model24b_C files, model): the late edge's use no longer
matters. The logic still realigns 1 to 3 times after the wake: the ring restarts at the
kept precharge code's level (tt, N = 20: 0.2782 V against 0.2869 V at lock), and its
offset runs out to about +94 ps within ten cycles before the aid loop pulls it in.
