# loop: the step's settling, measured from the offset before the step, never settled

Symptom. The first run of the loop bench with a reference phase step
(`signoff sim signoff/eclap.toml loop --corner tt --at chan=20 -j 1`, commit of the
step's first version, not landed; schematic with estimated wire loads; the aid pump
off after refd edge 12, a 30 ps step from edge 13, 28 cycles) failed: "the step
response is still outside +-10 ps 0 samples before its end: not settled". The offset
from refd was +29.1 ps at the first edge, +8.4, +6.1, +4.2 and +2.6 ps at edges 9 to
12, -29.1 ps at the step, -10.3 ps at edge 23 and -5.2 ps at the last edge (28).

Cause. The settling was measured from the mean offset of the four cycles before the
step (+5.3 ps), taken for the settled value. It was not: the start's error was still
decaying (1.6 ps a cycle at edge 12) and the loop's slow tail through R1-C1 (its zero
at 0.95 MHz, a time constant of some 40 cycles) carries about a sixth of any start
error for tens of cycles. The offset that the loop was heading for lies near refd:
fitting only that one constant to the whole run, with the sampled model's shape, gave
-0.05 ps, and the main path's zero-charge offset at the gain code (the model bench's
chain at 0 and +-10 ps) +1.05 ps. The "settled offset" of -6.2 ps that the bench used
to print at this corner (mean of the last 12 of 26 cycles) was the start's undershoot,
not the lock point.

Fix. The settling is measured from the lock point that the main path holds, measured
by the bench at this gain code (model_lock_offset_ps), in both the transistors and the
model; and the model is started where the transistors were at the first reference
edge and given the same step, so that the start's tail is in both (benches/loop.py,
analyse). On the same waveforms this gave settle_ns 43.5 (transistors) against 37.9
(model), 13.0 %. The aid pump's power-down and the step moved two cycles earlier
(edges 10 and 11), so that a slower corner still settles inside the run.
