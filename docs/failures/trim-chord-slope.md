# The gain trim's chord against the local slope at the lock point

Symptom. With the trim's target taken for the chord (RHO = 1), the logic's gain code
lay 1 to 2 codes above the one that the loop-gain analysis's trim (model/loop_gain.py,
trim_code, which uses the local K_VCO at the lock point) picks, at every channel at
typical; after the correction below it still lies 2 codes below at N = 24.
Figures: `python3 rtl/make_trim_pkg.py --chord TUNING_CSV` on the tuning.csv of
`signoff sim signoff/eclap.toml vco --corner tt --at temp=25 -j 1` (schematic with
estimated wire loads), the band that the logic's band search takes.

Cause. The logic measures K_VCO as the chord between precharge codes 7 and 14 (0.341 and
0.481 V at typical), the upper half of the control window, so that its first point is
the band search's settled level. The loop locks at 0.29 to 0.40 V, where the local
slope is 0.967 to 1.122 times the chord: the curves bend, and not alike. At N = 24 the
band search takes band 5, which locks at 0.292 V, low on its curve (K_local 4.36 GHz/V,
chord 4.51 GHz/V).

Fix. The target carries the mean ratio: RHO = K_local / K_chord = 1.0652, the geometric
mean over N = 20 to 28 at typical (rtl/make_trim_pkg.py). What is left, -9 % to +5 %
of gain, is within one code at 8 of the 9 channels; at N = 24 the logic takes code 10
where trim_code takes 12 (about 10 % less loop gain, a crossover near 4.2 MHz instead
of 4.65 MHz by the loop model's ratio; not run through the model). Other chords were
tried on the same tuning curves, each with its own mean ratio and dC rounded either
way (the same script's functions): 0.341 V to 0.461, 0.441 or 0.421 V, 0.301 to
0.441 V and 0.281 to 0.421 V over 256 cycles, 0.321 to 0.401 V and 0.341 to 0.421 V
over 512 cycles; none brought N = 24 within one code (2 or 3 codes). Still open: the ratio at ss and ff (bench vco at ff, -40 C, did not end
within its 10-minute limit on a loaded machine; ss was not run), and a measurement
that brackets the lock point (a second pair of counts around the precharge code of
lock, at about 1 us of cold start more).
