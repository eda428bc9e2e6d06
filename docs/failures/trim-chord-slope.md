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

## ff_fast/20 in bench logic: what the miss is made of

Symptom. Bench logic's one listed miss, ff_fast/20/gain_code: the trim takes code 7
(0.6467 of code 16 in that set) for dC 32 where the set wants 0.7444 (code 9) for the
local K_VCO of 4.239 GHz/V at the locked 0.272 V in band 15; the check allows the
nearest code's ln error (0.015) plus 0.12, and code 7 lies 0.141 off, 0.005 beyond
(`signoff sim signoff/eclap.toml logic --corner tt -j 1 --out build/signoff/logic_w5`,
commit c41b424; model; before b, g and p were registered the same case took code 6
from dC 33, 0.208 off).

Cause, measured on the set's own tables (tests/cases/ff_fast.params, the model's
linear ring and its ladder levels). The check's truth uses the typical G_t (GT_REF)
and R1 with the set's relative gains, so the set's absolute G_t x T_d x R1 does not
enter this miss. What the trim's measurement does not see: (1) its precharge step,
taken as 7 x 20 mV = 140 mV, is 0.359 to 0.507 V = 148 mV in this set (the ladder's
levels are fractions of vdd, 0.735 V at ff): dC is 5.7 % above what the target
assumes; (2) the target carries RHO = 1.0652 (the mean K_local / K_chord at typical),
while here the local slope at lock is 0.994 of the chord (4.239 against 4.266 GHz/V):
7.2 %; (3) dC is counted 32 for an exact 32.33 (-1.0 %). Together the trim takes the
loop's K_VCO for 4.755 GHz/V, 1.122 times the true local slope, and asks for a gain
12 % low; (4) the set's relative gain of code 7 is 3.4 % below the typical table's
(0.6467 against 0.6692), which the trim's table can't see either. Item (1) and (2)
are most of it; a dV taken from the supply (the ladder's step scales with vdd) or a
second pair of counts about the lock point (above) would remove them. Not done here.

## What the bracketing chord and the current step remove

Fix (the trim of commit 12d169d; the former trim above is its "before"). The trim
counts twice at precharge code 4 (0.281 V at typical), once at the ladder's level and
once with the precharge's current step on: five unit copies of the bias current I0p
into the ladder's tap (analog/prechg.sp), 114.72 / 128.11 / 95.90 mV at tt / ss / ff
(bench bias, runs build/signoff/trim30_bias_tt, _ss, _ff, working tree after commit
f9b764a, schematic). The chord, 0.281 to 0.396 V at typical, brackets the lock points.
- The chord's error: on the same kind of tuning curve (bench vco at tt, 25 C, run
  build/signoff/trim30_vco_tt, schematic, the ring's cells unchanged), `python3
  rtl/make_trim_pkg.py --chord TUNING_CSV` gives K_local / K_chord 0.910 to 1.048 over
  N = 20 to 28, geometric mean RHO = 1.0033, where the former chord gave 0.967 to
  1.122 and 1.0652. The lock points, 0.291 to 0.393 V, lie inside the chord at every
  channel; N = 20 (band 7, lock at 0.291 V, 10 mV above the chord's start) is the
  low end, as N = 24 was before.
- The supply's ratio: gone. The step is I0p x R (R of R1's kind), not a difference of
  ladder levels, which moved as vdd (x0.935 at ss, x1.06 at ff). In its place the
  step moves as the bias current times R: x1.117 at ss, x0.836 at ff.
- Bandwidth after trim (bench model, the real-number model with the RTL and
  model/loop_gain.py on each corner's measured blocks; runs
  build/signoff/trim30_model_a_tt, _ss, _ff on commit 12d169d, schematic): tt 4.99
  to 5.75 MHz, ss 4.65 to 5.37, ff 4.22 to 4.61 (before, CI's run: tt 5.05 to 5.56,
  ss 4.83 to 5.44, ff 3.47 to 3.76); phase margin 59.7 to 62.1 deg; cold start 8.10 /
  8.98 / 8.40 us worst at ff / ss / tt (the first count's own settle, 192 cycles, adds
  0.77 us), relock 0.962 / 1.266 / 0.962 us.
- ff_fast/20/gain_code in bench logic: still a miss, with a different cause, now that
  the check's truth takes each set's own G_t and R1 (docs/failures/trim-step-tracking.md).
