# loop: the preset reads the ring's edges before den, and the settling follows the preset's error

Status: open. The bench keeps its reading; what follows is what was found.

Symptom. The preset's checks in bench loop read the ring 61 to 117 ppm faster than
it runs with its divider running, which is how it runs in the loop run. This is from
the 13 checks of CI's six loop runs of commit 8da85fd (tt, ss, ff at N = 20 and 28;
schematic), read again from their waveforms (preset_check*.txt): the bench's mean from
the 3rd ring edge after ren to the end, against the mean from the 2nd edge after den.
At ff, N = 20, the last check read -90 ppm where the ring ran at -183 ppm (tolerance
200 ppm). Cutting the checks short (to save CPU) with the same reading would make
this worse: 5 or 6 of the mean's periods come before den, and with the same checks cut
at N + 12 periods after den the error is 116 to 220 ppm.

A reading from den (loop_measure.preset_frequency in commit fd1f5d5, later reverted)
with the checks cut to N + 12 ring periods after den, not 2N + 24, gave the following.
Read from the same waveforms, it lies within 5.5 ppm of the same mean over each whole
check. Every last check still reads within 200 ppm (ff, N = 20 is the closest at -186
ppm) and every earlier one outside it, and the trigger edge (15 or 16 ring edges after
den) lies inside the shorter run. At tt, N = 28 (`signoff sim signoff/eclap.toml loop
--corner tt --at chan=28 -j 1`, run build/signoff/loop_tt28 on fd1f5d5, schematic) it
kept band 4, the trigger edge (16 edges, 63.8 ps) and gain code 11, and saved about
70 s of the bench's 1320 s of CPU. But it moved the preset from 0.37846 V to 0.37856 V:
the ring ran about +100 ppm with its divider running, against about +18 ppm before.
The loop's figures moved with it (against the merged-cells run on b6d30cf, which
reproduces CI's figures):

| figure | old reading | reading from den |
|---|---|---|
| settle_ns | 44.51 | 50.94 |
| settle_err_pct | 14.30 | 24.70 (row limit 20) |
| refd_offset_ps | -6.20 | -8.36 |
| offset_end_ps | -3.86 | -5.65 |
| spur_dbc | -65.3 | -69.5 |
| model_kvco_ghz_v | 5.303 | 5.263 |

Cause. The reading: before den the stopped divider loads the ring less, and it runs
0.085 to 0.138 % faster (those checks). The settling: the transistors start with the
preset's residual frequency error, which the integrator takes up through R1-C1's slow
tail while the step settles. In step.csv of the two runs, 80 ppm more error moved the
transistors' offset by about -2 ps from cycle 8 to the end of the run. Near the edge
of the 10 ps band the offset moves about 1.6 ps a cycle, so those 2 ps cost 1.6
cycles of settle_ns. The sampled model starts with every node settled and no
frequency error, so settle_err_pct carries the preset's residual, which can lie
anywhere within PRESET_TOL (200 ppm). CI's 14.3 % at tt, N = 28 came with a residual
near +18 ppm.

Fix: not made. An honest reading (from den) fails the model_agreement row at tt, N =
28. The ways out are to give the model run the preset's measured residual frequency
error, to tighten PRESET_TOL, or both. They are left for a decision: each changes what
bench loop measures.
