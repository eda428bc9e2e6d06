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
model). With it the misses at ss_slow N = 20 and ff_fast N = 28 are gone; ff_fast
N = 24 still misses: code 7 (dC 31) against code 9, since the ladder's +6 % at ff,
the set's curve (K_local / K_chord about 1.03 against the 1.065 that the trim assumes)
and the rounding of dC (30 would give code 8) add up. Code 7 there gives a crossover of
2.96 MHz and 59.2 degrees, below the specification's 3 MHz; code 9 gives 3.30 MHz
(model/loop_gain.py's delay model on that set's filter, G_t, T_d and K_VCO). It stays
a listed miss of the logic bench. The ladder's supply dependence is not fixed by the
logic; a step referred to a supply-independent voltage, or a trim that measures a
frequency step instead of a voltage step, would remove it.
