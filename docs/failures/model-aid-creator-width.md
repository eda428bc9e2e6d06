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
