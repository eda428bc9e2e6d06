# model: the ring stage saw one rising edge of the slowest band at ss

Symptom. `signoff sim signoff/eclap.toml model --corner ss -j 1 --out
build/signoff/model_ss` (the model bench of commit 469255f) failed in its ring stage:
"ring, band 15 at vctl = 0.30 V: only 1 rising edges between 1.9e-09 and 2.7e-09 s".

Cause. Each control voltage was measured over its last 0.8 ns; band 15 runs at about
2.2 to 2.5 GHz at ss (125 C) over the bottom of the window (the vco bench's
fmin at ss), a period of 0.40 to 0.46 ns, and a window shorter than two periods can
hold a single rising edge.

Fix. Windows of 1.0 ns (two periods of 2.17 GHz), after 0.45 ns of settling from each
step, the first point 1.7 ns long (benches/model.py, RING_FIRST, RING_POINT,
RING_WINDOW); the ss run then measured every band.
