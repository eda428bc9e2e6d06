# The trim's current step against G_t x R1 over the corners, and the precharge scan

Symptom. With the gain trim's current step (analog/prechg.sp) and the logic bench's
truth on each parameter set's own G_t and R1 (the code nearest in ratio to the one
that holds the set's G_t(code) x K_VCO x R1 / (N x 250 MHz) at 2 pi x 4.75 MHz),
bench logic fails gain_code in 7 of its 24 full runs: ss_slow/24 and /28 (the trim
takes 15 % and 14 % more gain than the set wants), ff_fast/20, /24 and /28 (24 %, 19 %
and 15 % less), coarse_bands/20 and /24 (26 % and 20 % more); every other check passes
(`signoff sim signoff/eclap.toml logic --corner tt -j 1 --out build/signoff/trim30_logic_b`,
commit 12d169d; model). The allowance is the nearest code's ln error plus 0.12.

Cause, measured on the sets' own tables (the model's linear ring, its precharge
levels and prechg_step_v; a hand script of the logic's law, rtl/make_trim_pkg.py's pick
at the rounded dC, without the precharge's settling, which the model adds):

| set, N | G_t(16) x R1 / typical's | S / typical's | lock, chord's start (V) | K_local / K_chord | ln(gain / wanted) |
|---|---|---|---|---|---|
| ss_slow, 24 | 1.224 | 1.117 | 0.319, 0.266 | 1.018 | +0.117 |
| ss_slow, 28 | 1.224 | 1.117 | 0.325, 0.266 | 1.018 | +0.102 |
| ff_fast, 20 | 0.692 | 0.836 | 0.272, 0.295 | 0.912 | -0.325 |
| ff_fast, 24 | 0.692 | 0.836 | 0.396, 0.295 | 0.975 | -0.208 |
| ff_fast, 28 | 0.692 | 0.836 | 0.404, 0.295 | 0.975 | -0.218 |
| coarse_bands, 20 | 1.200 | 1 | 0.329, 0.281 | 1.011 | +0.178 |
| coarse_bands, 24 | 1.200 | 1 | 0.403, 0.281 | 0.979 | +0.182 |

The trim holds dC x G_t(code) / G_t(16) at typical, dC = K_chord x S x 256 / (N x
250 MHz), so the loop gain that it leaves at a corner goes as G_t x R1 / S against
typical's, times K_local / K_chord / RHO. (1) S is a copy of I0p into resistors of R1's
kind, so it follows I0p x R (1.212 at ss, 0.816 at ff by ibias's figures; measured
1.117 and 0.836, the copies short of headroom at ss); G_t x T_d x R1 does not follow
I0p x R: the PAC's current does, but G_t also holds the pump's g_m at lock over its
current, Cp and T_d. In the sets: ss_slow's G_t is the preliminary table of a pacpump
run cut by its time-out (tests/cases/make_cases.py), 1.224 of typical's with R1;
ff_fast's 0.692. (2) coarse_bands holds typical's G_t x 1.2 with typical's step: a
G_t that the bias current does not carry, which no measurement of K_VCO x I x R can
see. (3) ff_fast/20 locks at 0.272 V in band 15, below the chord's start at ff (0.295
V), where the set's S-shaped curve is 9 % below the chord.
On the blocks measured at each corner (bench model, runs build/signoff/trim30_model_a_C
on commit 12d169d, schematic), G_t(16) x R1 against tt's is 0.885 at ss and 0.700 at ff
(code 8: 1.062 and 0.640), not ss_slow's 1.224: the trimmed loop there gives 4.65 to
5.37 MHz at ss, 4.22 to 4.61 at ff and 4.99 to 5.75 at tt. With ss_slow's and ff_fast's
G_t replaced by those runs' tables (the rest of each set kept; the same hand script),
the ss rows come to -0.20, -0.10 and -0.09 and the ff rows to -0.23, -0.13 and -0.14
(N = 20, 24, 28): ss_slow's misses would go and ff's shrink; not run through the
bench (the sets are typed-in estimates, not edited here).

Fix. Not made. A step that holds G_t x R1 would need the main path's own gain in the
count (a replica of PAC and pump, or a measurement of the closed loop), not a copy of
the bias current; the one made here removes the supply's ratio and brackets the lock
points (docs/failures/trim-chord-slope.md) and leaves ff's loop gain about 18 % below
typical's (bench model) where it was 31 % below.

## The precharge scan's ratio

Symptom. In the same bench model runs the kept precharge code (S_PCODE) lies one code
below the nearest at 7 of 9 channels at ss and one above at 6 of 9 at ff (tt: one of
9 low, N = 24); relock at ss 1.266 us at those channels where it was 0.962 us worst at
every corner before (0.658 / 0.962 at the others; limit 1.5 us). The logic bench's
prechg_code check (within one code of the nearest) passes.

Cause. The scan needs the count's slope per ladder code, dC x PRE_LSB / S, and takes
S / PRE_LSB at typical (TRIM_SCAN_Q / TRIM_SCAN_SC = 5.75 codes); at ss the ladder's code
is 18.7 mV and S 128.1 mV (6.85 codes), at ff 21.2 mV and 95.9 mV (4.52 codes), so the
slope a code is taken 19 % high at ss and 27 % low at ff, and a lock point k codes
above code 4 is placed 0.16 k codes low at ss and 0.27 k high at ff. At ss cA's short
settle (the 60 mV step from P_MID in 192 cycles, about 1.4 time constants there) leaves
cA high, which places the lock a further third of a code low.

Fix. Not made. A count at the band search's level P_MID (settled, no settle needed)
would give the ladder's own slope between codes 4 and 7: a whole window (256 cycles,
1.04 us) takes ss's cold start from 8.98 to about 10.0 us, over the 10 us limit; a
half window (0.52 us) counts the three codes to about 17 %, no better than the fixed
ratio's error.
