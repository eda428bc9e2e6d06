# pump2: with aen low the aid pump leaks 1.2 to 1.7 nA into icp at ss

Symptom. `signoff sim signoff/eclap.toml aidzone --corner ss -j 1 --out
build/signoff/aidzone_ss` (0.665 V, 125 C; commit 6a6cc96; schematic, transistors
with estimated wire loads; a second pump2 with aen low and upd, dnd high, icp held by
ideal sources, each level for 8 ns, averaged over the last 4 ns): i2_leak_na_10,
_35, _60 = 1.718, 1.650, 1.206 nA into icp at 0.10, 0.35, 0.60 V. analog/pump2.sp
aimed at under 1 nA over that range. At tt and ff the same bench gave 0.137, -0.006,
-0.084 nA (run build/signoff/aidzone2_tt) and 0.156, 0.005, -0.090 nA (run
build/signoff/aidzone_ff). The first design (two units) gave at most 0.57 nA at ss
(bench aid of commit fe44574).

Effect. Into the locked loop, whose G_t at the codes that the trim picks at ss is
7.68 to 10.66 nA/ps (analog/lpf.sp, the model's table), 1.7 nA is about 0.2 ps of
static phase error: small beside the 15 ps row, but above the block's own aim.

Cause (not found). The current is positive (sourced) at all three levels, so the up
path (Nu1 m=8 with Nu3 nfin=12, both off, gp at vdd) leaks more than the down path;
the eight-unit source is four times the first design's. Not yet shown to be the DC
leakage: 4 ns after each level step may still hold the charge that the power-down
edges left on the stacks' inner nodes (analog/pump2.sp says the same of tt).

Fix. None here (the aid path is being redesigned in other work). A longer hold at
each level would tell DC leakage from settling; the up path's off stack (Nu1, Nu3) is
where to look first.

Later (bench aidzone with 24 ns at each level, averaged over the last 8 ns; `signoff
sim signoff/eclap.toml aidzone --corner C -j 1 --out build/signoff/aidzone_C`, commit
1668275, schematic): ss 1.973, 1.821, 1.317 nA at 0.10, 0.35, 0.60 V, a little more than
over the last 4 ns of 8 ns, so it is the DC leakage of the off stacks, not the settling
of their inner nodes after power-down; tt 0.045, -0.006, -0.060 nA. Not fixed: about
0.2 ps of static phase error at ss (G_t 7.68 to 10.66 nA/ps at the trimmed codes).
