# The trim's current steps against G_t x R1 over the corners, and the precharge scan

The gain trim counts K_VCO x S, S a copy of the bias current into the precharge's
ladder (analog/prechg.sp), in place of a difference of two ladder codes
(docs/failures/trim-chord-slope.md). Two forms were built and run; the second is the
design.

## Attempt 1: a step up from code 4 (commit 12d169d)

Five unit copies of I0p into the ladder's tap of code 4: the logic counted at code 4
(0.281 V at typical, after half a settle from the band search's code 7) and at code 4
with the step on; S = 114.72 / 128.11 / 95.90 mV at tt / ss / ff (bench bias, runs
build/signoff/trim30_bias_C, working tree after commit f9b764a, schematic); RHO 1.0033.
Bench model (runs build/signoff/trim30_model_a_tt, _ss, _ff, on the working tree
that was then committed as 12d169d, schematic blocks, real-number model): bandwidth tt 4.99 to 5.75 MHz,
ss 4.65 to 5.37, ff 4.22 to 4.61; phase margin 59.7 to 62.1 deg; cold start 8.40 /
8.98 / 8.10 us and relock 0.962 / 1.266 / 0.962 us worst at tt / ss / ff.
Symptom: the kept precharge code (S_PCODE) one code below the nearest at 7 of 9
channels at ss and one above at 6 of 9 at ff (1 of 9 at tt), and relock 1.266 us at
the 7 ss channels (0.962 us worst before the change at every corner).
Cause: the scan needs the count's slope a ladder code, dC x PRE_LSB / S, and takes S /
PRE_LSB at typical (5.75 codes); it is 6.85 codes at ss (the ladder's code 18.7 mV)
and 4.52 at ff (21.2 mV), so a lock point k codes above code 4 was placed 0.16 k codes
low at ss and 0.27 k high at ff; at ss the first count's short settle (60 mV in 192
cycles) left cA high, a further third of a code low. The lock points lie up to 7 codes
above code 4.

## Attempt 2, the design: steps down and up about code 7 (commit abc1c9a)

Half-unit copies of I0 drawn from and of I0p fed into the ladder's tap of code 7 (the
band search's level), the first count with the step down, the second with the step up:
S = 124.19 / 150.41 / 100.69 mV at tt / ss / ff (bench bias, runs
build/signoff/trim30_bias2_C, commit abc1c9a); RHO 1.0084. The chord's middle is code
7's level (within (S_up - S_dn) / 2: -1.5 / -4.5 / -0.4 mV), so the scan's fixed ratio
(6.25 codes; 6.21 at tt, 8.03 at ss, 4.76 at ff) acts only on the lock point's distance
from code 7 (within about 3.5 codes). Bench model at the target then in use, 4.75 MHz
(runs build/signoff/trim30_model_b_tt, _ss, _ff, commit abc1c9a): bandwidth tt 4.99 to
5.95 MHz, ss 4.62 to 5.24, ff 4.41 to 4.83; phase margin 59.9 to 62.2 deg; cold start
8.43 / 8.99 / 8.40 us, relock 0.962 / 1.266 / 0.962 us worst; kept precharge code the
nearest at 9 of 9 channels at tt, 8 of 9 at ss (N = 26 one low: relock 1.266 us there
alone, 0.658 to 0.962 us at the others) and 5 of 9 at ff (one off at the other four,
relock 0.962 us worst). The target was then set to 4.35 MHz (model/loop_gain.py,
F_TARGET, commit f7ae1e4) to centre 4.41 to 5.95 MHz in the aim of 4 to 5.5 MHz:
bench model on commit f7ae1e4 (runs build/signoff/trim30_model_tt,
_ss, _ff; the commits after it change comments and documents only): bandwidth tt 4.57 to
5.56 MHz, ss 4.42 to 5.12, ff 4.04 to 4.44 (within 4 to 5.5 MHz but tt, N = 23, 5.557:
dC 23 in band 6, whose model table bends at 0.3 V inside the chord); phase margin 60.3
to 62.0 deg; cold start 8.71 / 9.00 / 8.40 us and relock 0.962 / 1.266 / 0.962 us worst
at tt / ss / ff (relock 1.266 us at ss, N = 26 alone); the same kept precharge codes as
at 4.75 MHz.

## The logic bench's gain_code against each set's own G_t and R1

Symptom. With the logic bench's truth on each parameter set's own G_t and R1 (the code
nearest in ratio to the one that holds the set's G_t(code) x K_VCO x R1 / (N x 250
MHz) at the target), bench logic fails 7 checks: ff_fast/20, /24 and /28 gain_code (the
trim takes 21 %, 20 % and 17 % less gain than the set wants), ff_fast/20 prechg_code
(kept code 1, the nearest 3) and coarse_bands/20, /24 and /28 gain_code (17 %, 18 % and
13 % more); cold start 8.10 to 8.71 us and relock 0.35 to 0.96 us in that bench
(model) (`signoff sim
signoff/eclap.toml logic --corner tt -j 1 --out build/signoff/trim30_logic`, commit
f7ae1e4; model). Attempt 1 failed 7 gain_code checks (ss_slow/24 and /28, ff_fast/20,
/24 and /28, coarse_bands/20 and /24; run build/signoff/trim30_logic_b, commit 12d169d,
at 4.75 MHz); attempt 2 at 4.75 MHz failed ff_fast/20, /24 and /28, coarse_bands/20,
/24 and /28 gain_code and ff_fast/20 prechg_code (run build/signoff/trim30_logic_c,
commit abc1c9a). The allowance is the nearest code's ln error plus 0.12.

Cause, measured on the sets' own tables (the model's linear ring, its precharge levels
and steps; a hand script of the logic's law, rtl/make_trim_pkg.py's pick at the rounded
dC, at 4.75 MHz and without the precharge's settling, which the model adds):

| set, N | G_t(16) x R1 / typical's | S / typical's | lock (V), chord at the set's corner | K_local / K_chord | ln(gain / wanted) |
|---|---|---|---|---|---|
| ss_slow, 20 | 1.224 | 1.211 | 0.262, 0.242 to 0.393 | 0.933 | -0.064 |
| ss_slow, 28 | 1.224 | 1.211 | 0.325, 0.242 to 0.393 | 1.030 | +0.061 |
| ff_fast, 20 | 0.692 | 0.811 | 0.272, 0.308 to 0.409 | 0.913 | -0.268 |
| ff_fast, 24 | 0.692 | 0.811 | 0.396, 0.308 to 0.409 | 0.976 | -0.159 |
| ff_fast, 28 | 0.692 | 0.811 | 0.404, 0.308 to 0.409 | 0.976 | -0.169 |
| coarse_bands, 20 | 1.200 | 1 | 0.329, 0.277 to 0.402 | 1.013 | +0.178 |
| coarse_bands, 24 | 1.200 | 1 | 0.403, 0.277 to 0.402 | 0.981 | +0.182 |
| coarse_bands, 28 | 1.200 | 1 | 0.271, 0.277 to 0.402 | 0.917 | +0.090 |

The trim holds dC x G_t(code) / G_t(16) at typical, dC = K_chord x S x 256 / (N x
250 MHz), so the loop gain that it leaves at a corner goes as G_t x R1 / S against
typical's, times K_local / K_chord / RHO. (1) S follows the bias current times R
((I0 + I0p) x rscale: 1.255 at ss, 0.803 at ff; measured 1.211 and 0.811); G_t x T_d x
R1 does not follow it: the PAC's current does, but G_t also holds the pump's g_m at
lock over its current, Cp and T_d. ss_slow's G_t is the preliminary table of a pacpump
run cut by its time-out (tests/cases/make_cases.py), 1.224 of typical's with R1, which
S now matches; ff_fast's is 0.692, which S (0.811) does not. (2) coarse_bands holds
typical's G_t x 1.2 with typical's steps: a G_t that the bias current does not carry,
which no count of K_VCO x I x R can see. (3) ff_fast/20 and coarse_bands/28 lock below
the chord's start (0.272 V at ff, 0.271 V at tt), where the sets' S-shaped curves lie
9 % below the chord; ff_fast/20's lock, 4.1 codes below code 7 at ff, also puts the
scan's fixed ratio (24 % low there) 1.3 codes out: the kept code 1 where the nearest is
3 (prechg_code). On the blocks measured at each corner (bench model, runs
build/signoff/trim30_model_a_C), G_t(16) x R1 against tt's is 0.885 at ss and 0.700
at ff (code 8: 1.062 and 0.640), and the real corners' lock points lie at 0.26 to 0.39 V
at ss and 0.33 to 0.40 V at ff, inside the chords.

Fix. Not made. A count that holds G_t x R1 would need the main path's own gain in it
(a replica of PAC and pump, or a measurement of the closed loop), not a copy of the
bias current; the steps made here remove the supply's ratio and bracket the lock
points, and leave the corners' loop gain after trim at 0.92 (ss) and 0.83 (ff) of tt's (geometric means of the nine channels'
bandwidth, runs build/signoff/trim30_model_C) of tt's (bench
model) where the ladder's step left 0.97 (ss) and 0.68 (ff) (CI's run before the change).

## Bench loop's stand-in for the trim's counts

Symptom. In CI's run of commit fa3ba87 the gain codes that bench loop preset (its
gain_code: the preset's local K_VCO at the lock point over RHO, times the step measured
at the corner, rounded, then the logic's own pick) differ from the codes that the
logic's trim took in bench model's real-number model at the same corner, channel and
band: dC 24 against 25 at tt, N = 28 (code 9 against 8); 24 against 27 at tt, N = 20 (9 against 7); 32 against 26 at ss, N = 20
(5 against 8); 27 against 24 at ss, N = 28 (7 against 9); 24 against 23 at ff, N = 20
(9 against 10); 22 against 21 at ff, N = 28 (11 against 12). Bandwidth after trim,
N = 20 and 28: bench loop's loop model at the bench's codes 4.84 and 4.78 MHz (tt), 4.90
and 4.42 (ss), 3.87 and 3.94 (ff); bench model at the logic's codes 4.57 and 4.81 (tt),
5.12 and 4.59 (ss), 4.15 and 4.22 MHz (ff). All six transistor runs locked.

Cause, in part. The logic's first count follows a half settle (192 cycles) from code 7
to the step down, and the precharge into the loop filter settles to 1 mV in 1878 /
2370 / 1189 ns at tt / ss / ff (bench bias, runs build/signoff/trim30_bias2_C), so the
first point is short of its level, most at ss, and dC is low there; the logic also
counts the chord about code 7, where the stand-in takes the local slope at the lock
point. Neither part was measured on its own.

Fix: none yet (signoff/pending, trim-step-tracking). A stand-in that runs the trim's
two counts on the loop's own ring and precharge at the corner, or a full settle
before the first count (about 0.8 us more of cold start: 9.8 us at ss against the
specification's 10 us), are the two ways found.
