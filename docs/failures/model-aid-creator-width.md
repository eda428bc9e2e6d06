# model: the dead-zone creator's pulses start some ps wide, the model's from zero

Symptom. Bench loop's aid-path deck (benches/loop.py, aid_path: model_bench.aid_run's
deck, the divider's delay 73.4 ps that the preset measured on the loop's ring; tt,
N = 28, schematic; a scratch run of aid_path on the cells of run build/signoff/l4_tt28,
commit a7a311c): past its dead zone the creator's upd was 14 ps wide at the first
offset that passed one (+14.7 ps from refd) and grew about as fast as the offset from
there (22, 54, 69, 83 ps at +19.7, +49.7, +64.7, +79 ps): offset less width -4.3 to
+4.6 ps, where the dead zone, the first offset that passes, is +9.75 ps (2 ps fill);
down: 8 ps wide at -35.3 ps, 30 ps at -49 ps, the dead zone 33.25 ps.

Cause. The creator's output is ue AND ue delayed (analog/dzc.sp): once ue outlasts the
delay the AND passes a pulse whose width is set by the gates' own edges as well as by
the excess, so it starts some ps wide; the model (model/aid_model.sv) passes a pulse as
wide as the offset's excess over the dead zone. At the offsets that the loop meets
(30 to 60 ps) the circuit's pulses are about 13 ps (up) wider than the model's, and
the aid pump's charge with them.

Fix. Not made: the model reads one dead zone a side; the set that bench loop writes
gives it the first passing offset (the model bench's rule), so that the model's lock
and loss-of-lock tests see pulses where the circuit gives them, and its aid pull-in is
weaker than the circuit's by about 13 ps of pulse a cycle. A second parameter (the
pulse's width at the dead zone's edge) would take it in.

Fix (later). The model takes that second parameter: aid_w0_s and aid_w0_dn_s, the
creator's first width a side (model/aid_model.sv: a passing pulse ends aid_w0 after the
lagging edge, the dead zone where it was), which bench model measures as the mean of
width less the excess over its dead zone over the rows 20 ps or more past it, in an aid
deck that now carries the top's loads on upd and dnd (the two pulse stretchers into 5
fF, in place of 3 fF each): 10.49 / 11.08 ps (tt, up / down), 14.69 / 15.59 ps (ss),
8.02 / 8.06 ps (ff), each within 0.06 to 0.43 ps over its rows (`signoff sim
signoff/eclap.toml model --corner C -j 1 --out build/signoff/m36_C`, commit 871f73b;
schematic). Bench loop's aid path measures and hands them to its real-number model the
same way (benches/loop.py aid_figures, benches/loop_realnum.py parameter_set; not run
with this change). The first pulses past the edge are narrower than aid_w0 + excess
(0.7 to 5.3 ps at the edge): what that does to the band where the gate holds and the aid
pump moves nothing is in docs/failures/model-aid-band-offsets.md.
