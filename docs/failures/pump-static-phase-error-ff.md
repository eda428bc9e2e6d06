# pump: with the keyed draw one seed of 20 lies beyond 15 ps at ff

Symptom. Bench detpump at ff with the mismatch drawn by the seed and the instance's
name (benches/mismatch.py; schematic with estimated wire loads; 20 seeds):
- gain code 9, filter at 0.379 V (bench loop's operating point at ff, N = 28):
  `ECLAP_JOBS=2 signoff sim signoff/eclap.toml detpump --corner ff -j 1 --out
  build/signoff/dp_ff_c9`, commit 5a6a1bb: static_phase_error missed, 16.02 ps (seed
  15), 20 of 20 seeds, one sigma 8.02 ps;
- gain code 8, the same 0.379 V: `python3 benches/detpump_point.py
  build/signoff/dp_ff_c9/spec/detpump/ff 8 0.379 build/point/ff_c8`, commit 347a45f:
  16.52 ps (seed 15), 20 of 20, one sigma 8.25 ps; the bench with code 8 at 0.379 V in
  its table (`ECLAP_JOBS=2 signoff sim signoff/eclap.toml detpump --corner ff -j 1 --out
  build/signoff/dp_ff_final`, commit 1a79e07) gave the same figures to the printed digit.
Signed static phase error (ps) by seed, code 9 / code 8:
   1 +14.59/+14.95   6  -6.63/ -6.36  11  +0.15/ +0.26  16  +2.96/ +2.95
   2  +2.42/ +2.20   7  -9.36/-10.14  12  +2.73/ +2.51  17  +3.79/ +3.84
   3  -7.43/ -7.43   8  -5.86/ -6.12  13  +1.98/ +1.93  18  +6.50/ +6.55
   4 -11.23/-11.38   9  +8.09/ +8.38  14  -1.48/ -1.53  19 -13.92/-14.61
   5  +6.97/ +7.40  10  +4.12/ +3.73  15 -16.02/-16.52  20  -4.57/ -5.15
The former, order-keyed draw (other dies) gave at ff, code 8, 0.35 V a worst of
11.72 ps and one sigma 5.75 ps on the blocks of commit 423caeb.

Cause. No single device: the population's sigma at ff is about 8 ps, as the blocks'
variances had predicted (about 7.5 ps, docs/failures/pump-pac-mismatch-budget.md; 7.8
from the fits, pump-area-carry.md). At 8.25 ps, 15 ps is 1.8 sigma, which about 7 % of
dies pass beyond: 1.4 of 20 seeds on the average, so a miss in 20 seeds is what this
sigma gives, not a stray seed. The former draw's 5.75 ps was a favourable sample. Seed 15 has three moderate pair offsets
that all push the same way (the draw's mismatch.csv; ps a mV from the least-squares fit
over the 20 seeds at code 8, a script outside the project): the pump's input pair
Nmp - Nmn -12.3 mV (+0.51 ps a mV), its mirror Npr - Npo +13.1 mV (-0.47 ps a mV, one
of its instances, Npo_b1, at -35.7 mV), the PAC's base legs Nub - Ndb -8.2 mV (+0.29 ps
a mV): -14.8 ps of the -16.5. The pump's input pair and mirror are the sigma at ff, as
before (sensitivities +0.51 and -0.47 ps a mV at code 8, +0.49 and -0.45 at code 9,
against +0.40 and -0.33 at tt).

Fix. None in this change: no circuit was changed. The row stays missed at ff with the
keyed draw until the pump's input pair and mirror match better at the same loop gain
(the attempts so far: pump-area-carry.md, pump-degenerated-input.md, pump-stacked-
input-gain.md).

Later, at the control voltage of the loop's preset on the symmetric-edge ring (ff,
0.389 V in place of 0.379 V, code 8; `ECLAP_JOBS=1 signoff sim signoff/eclap.toml
detpump --corner ff -j 1 --out build/signoff/dp_ff` on commit dd6142c, schematic): worst
16.03 ps (seed 15, -16.03 ps), seed 1 +15.85 ps, one sigma 8.46 ps, mean -0.80 ps, 20
of 20 seeds; sensitivities pump Nmp - Nmn +0.51, Npr - Npo -0.52, PAC Nub - Ndb +0.26
ps a mV. Still missed at ff, now by two seeds.
