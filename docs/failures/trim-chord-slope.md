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

## What the bracketing chord and the current steps remove

Fix (the trim of commit abc1c9a; the former trim above is its "before"). The trim
counts twice at precharge code 7 (P_MID, 0.341 V at typical, the band search's level),
once with the precharge's current step down on and once with its step up on: half-unit
copies of I0 drawn from the ladder's tap and of I0p fed into it (analog/prechg.sp),
together S = 124.19 / 150.41 / 100.69 mV at tt / ss / ff (bench bias, runs
build/signoff/trim30_bias2_tt, _ss, _ff on commit abc1c9a, schematic). The chord, 0.277
to 0.402 V at typical, brackets the lock points; its middle is code 7's level.
- The chord's error: on the same kind of tuning curve (bench vco at tt, 25 C, run
  build/signoff/trim30_vco_tt, working tree after commit f9b764a, schematic, the ring's
  cells unchanged since), `python3 rtl/make_trim_pkg.py --chord TUNING_CSV` gives
  K_local / K_chord 0.914 to 1.053 over N = 20 to 28, geometric mean RHO = 1.0084, where
  the former chord gave 0.967 to 1.122 and 1.0652. The lock points, 0.291 to 0.393 V,
  lie inside the chord at every channel; N = 20 (band 7, lock at 0.291 V, 14 mV above
  the chord's start) is the low end, as N = 24 was before.
- The supply's ratio: gone. S is the bias current times R (R of R1's kind), not a
  difference of ladder levels, which moved as vdd (x0.935 at ss, x1.06 at ff); S moves
  x1.211 at ss and x0.811 at ff.
- Bandwidth after trim: see docs/failures/trim-step-tracking.md (bench model at each
  corner) for this trim and for the first form of it (a step up from code 4).
- ff_fast/20/gain_code in bench logic: still a miss, with a different cause, now that
  the check's truth takes each set's own G_t and R1 (docs/failures/trim-step-tracking.md).
