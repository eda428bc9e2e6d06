# prechg: the preset settles on 11 pF but not through the loop filter in 1 us

**Symptom.** Into 11 pF the preset is within 5 mV of its level 336 ns after pen
rises (code 15 from 0.2 V, tt). Into the loop filter (cell lpf: R1 = 16.5k to
C1 = 16 pF, C2 = 0.3 pF on icp, R2-C3 to vctl), driven at icp as the top joins it,
vctl takes 885 ns (code 0 from 0.5 V) and 1168 ns (code 15 from 0.2 V) at tt
(`signoff sim signoff/eclap.toml bias --corner tt`, figures prechg_lpf_settle0_ns and
prechg_lpf_settle15_ns; schematic with estimated wire loads).

**Cause.** Not the precharge's source resistance: C1 charges through R1, and
R1 x C1 = 264 ns at typical (349 ns at the slow corner, where both spread by 15 %).
Settling a 0.3 V step to 5 mV takes ln(60) = 4.1 time constants, 1.08 us with an
ideal source at icp and more with the precharge's own 4-6 kohm in series.

**Fix.** None inside this block. The preset reaches 5 mV within 1 us only if it
also drives C1's node (n1 inside lpf) directly, which needs a port of lpf and a second
output of prechg (or a join at the top); or the relock budget must allow for the
R1-C1 settling. Left open, for the top-level design.

**Later.** The filter was re-chosen from the measured K_VCO and G_t (R1 6 kohm,
C1 28 pF: R1 x C1 = 168 ns at typical; analog/lpf.sp). With the precharge's own 4
to 8.5 kohm in series the charging time constant is about (6 + 6) kohm x 28 pF =
336 ns (analog/lpf.sp's header, an estimate). Bench bias at tt with this filter
(`signoff sim signoff/eclap.toml bias --corner tt -j 1 --out build/signoff/bias_tt`,
commit 6a6cc96's circuits) gave 1082 ns (code 0 from 0.5 V) and 1536 ns (code 15 from 0.2 V) to
within 5 mV on vctl: slower than with the earlier filter. The logic holds the
precharge for 1.54 us by default before the trim counts
(docs/failures/trim-precharge-settle.md), which is the tt figure of the full-range
step; ss and ff were not re-run with this filter (the earlier filter took 1.43 times
as long at ss as at tt). The relock figures are the model's.
