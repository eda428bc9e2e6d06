# The gain trim's second point was measured before the precharge had settled

Symptom. On the test sets with the re-chosen filter, the logic bench's gain_code check
failed at ss_slow N = 20 (code 18 where the set's own table and the local K_VCO at lock
want code 14) and at ff_fast N = 24 and 28 (code 7 against 9 and 10); at every set the
trim's count difference dC came out below K_VCO x 140 mV x 256 / (N x 250 MHz)
(`signoff sim signoff/eclap.toml logic --corner tt -j 1`, model, tests/cases).

Cause. Two, both in what the trim takes for the voltage step between its two
precharge codes (7 and 14, 140 mV at typical):
- The step is not reached. The precharge charges C1 through R1 and its own source
  resistance: (6 + 6) kohm x 28 pF = 336 ns at typical, 480 ns at ss and 245 ns at ff
  (R and C spread 15 %, the precharge 7.5 and 5 kohm there). PRE_TIME's default of
  1.02 us was 3.0 time constants at typical (5 % short) and 2.1 at ss (12 % short),
  chosen for the earlier filter.
- The ladder's step is a fraction of vdd (analog/prechg.sp): 18.7 mV at ss (0.665 V)
  and 21.2 mV at ff (0.735 V) against 20.0 mV, so dV is 6 % low at ss and 6 % high at ff.
  The logic can't see it; it reads it as K_VCO, in the direction that adds to the
  corners' own spread of G_t x T_d x R1 (more gain at ss, less at ff).

Fix. PRE_TIME's default is now 48 units, 1.54 us: 1 % short at typical, 4 % at ss;
the cold start grows by about 1 us (the first precharge and the trim's second point
both use it): 6.3 to 7.2 us before, 7.3 to 8.2 us after over the seven sets and
channels 20, 24 and 28 (`signoff sim signoff/eclap.toml logic --corner tt -j 1`,
model). With it the misses at ss_slow N = 20 and ff_fast N = 28 were gone.

Still open. The ladder's supply dependence is not fixed by the logic. With the test
sets' curves given the S shape of bench vco's curves (tests/cases/make_cases.py, BEND),
the same bench run misses at ff_fast N = 20: code 6 (dC 33) where the set's own table
and the local K_VCO of 4.24 GHz/V want code 9; at ff_fast N = 24 and 28 the logic
takes code 8 against 10 (inside the check's allowance). The ladder's +6 % at ff, the
shape of ff's gain table (code 6 is 0.605 of code 16 at ff, 0.626 in typical's table,
which the logic holds) and the curve's K_local / K_chord there (1.04 against the
1.065 that the trim assumes) add up. Model/loop_gain.py's delay model on that set's
filter, G_t, T_d and K_VCO: code 6 gives 2.83 MHz and 58.5 degrees, below the
specification's 3 MHz; code 9 gives 3.34 MHz; ff_fast N = 24 and 28 on code 8 give
3.05 and 3.02 MHz. It stays a listed miss of the logic bench. A step referred to a
supply-independent voltage, or a trim that measures a frequency step instead of a
voltage step, would remove the ladder's part; the rest is the corners' spread that
the trim can't see, which the target's centring (analog/lpf.sp) has to hold.
