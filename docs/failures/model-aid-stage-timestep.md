# model: the aid stage's time step ate the narrow pulses at the dead zone's edge

Symptom. Bench model's aid stage ran at the bench's maximum step, 3.93 ps at and above
0 C (STEP_WARM). Its deck, run outside signoff with the dead-zone creator of a trial
(scratch, tt, schematic), gave upd 4.75, 16.2 and 24.6 ps wide at offsets of +35.7,
+40.7 and +45.7 ps; the same deck at a 0.5 ps step gave 9.64, 18.2 and 26.2 ps, and the
dead zone that the stage reads (the line through the two smallest passing offsets) moved
from 33.6 to 30.2 ps. The pulses near the edge are a few ps wide, no more than one or
two steps.

Cause. A step as long as the pulse: the integrator under-resolves the pulse's rise and
fall, and the width at vdd/2 comes out short.

Fix. The aid stage runs at AID_STEP (1 ps), and after its coarse offsets a second deck
fills each side's bracket at AID_FINE_STEP (1 ps), so that the dead zone is bracketed
to 1 ps (benches/model.py, stage_aid).
