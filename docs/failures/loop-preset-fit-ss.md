# loop: at ss, N = 28, the preset's fine fit missed the channel by 5.8 %

Symptom. Bench loop at ss, N = 28, in the CI run of commit 7051a71 failed before
the closed loop started: "the preset ring runs at 6.5939 GHz, not 7.0000". No
figure was printed, so lock_corners, model_agreement and spur have no value at
that point.

What the run shows. The loaded stage of the preset measured band 0 at 6.80 GHz
(0.25 V) and 7.54 GHz (0.45 V), and band 1 at 6.12 and 6.85 GHz; by its rule it
keeps band 0, with about 0.30 V for 7.0 GHz. The fine fit (three control voltages
around that estimate, the divider running) and its check then gave 6.59 GHz.

Cause. Found in a later run at the same point: the three copies of the fine fit
shared code and enable lines and pulled one another to one frequency, so the fit
saw almost no gain and its root was wrong (docs/failures/loop-preset-copies-coupled.md).

Fix. Every copy has its own sources, and the fit is a lone ring run by secant
steps (docs/failures/loop-preset-copies-coupled.md).
