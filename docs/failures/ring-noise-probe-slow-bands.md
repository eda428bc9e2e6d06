# ring (noise study): the band probe on the slowest bands at ss

Symptom. The phase-noise study at ss (`python3 studies/ring_noise.py --corner ss`,
commit 807239c, schematic) stopped after its band probe: "only 1 rising edges between
9e-10 s and 1.5e-09 s".

Cause. The probe runs all sixteen bands for 1.5 ns and reads each one's frequency over
the last 0.6 ns; at ss (0.665 V, 125 C) bands 12 to 15 run below 3.33 GHz, too slow
for two rising edges in that window, and any band that gives no frequency failed the
whole probe, although only the band nearest 7.0 GHz matters.

Fix. A band that gives no frequency in the window is taken to run below 3.33 GHz
(2 / 0.6 ns), said so in the output, and left out of the choice (choose_band), which
fails if such a band could lie nearer 7.0 GHz than the best measured band. At ss the
probe then read bands 0 to 11 (7.080 to 2.883 GHz) and chose band 0 (7.080 GHz at
0.35 V). A longer probe would have cost about 40 s more a corner.
