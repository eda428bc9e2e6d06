# loop: at ss, N = 28 the transistor loop settles 24 % slower than its model

Symptom. `signoff sim signoff/eclap.toml loop --corner ss --at chan=28 -j 1 --out
build/signoff/I_ss28` (commit 7719a72: the loop bench with the reference step and
today's APD; schematic with estimated wire loads) gave settle_ns 59.93 (transistors)
against settle_model_ns 45.54 (the sampled loop model): settle_err_pct 24.0, above the
specification's 20 %. The loop locked (lock_ns 12, spur -69.0 dBc, 0.724 mW). At the
other five corners and channels of the same bench the error was 4.5 % (ss, N = 20)
and 15.2 % (tt, N = 20) on the same commit, and 4.9 to 13.0 % (tt), 7.7 and 9.9 %
(ff) on commit b8000fd with the earlier APD.

What the run shows. The transistors are slower than the model from the start, not
only after the step: from +26.4 ps at the first edge the offset from the lock point
was +12.0 ps at edge 10 against the model's +8.9 ps, and after the step -8.5 ps
against -3.9 ps at the last edge. The model's parameters: G_t 6.70 nA/ps at code 18,
K_VCO 3.95 GHz/V (the preset's last secant, band 0), T_d 1.11 ns, carry 0.25, lock
point +3.9 ps; its bandwidth 3.96 MHz. A loop gain about 0.75 of the model's would
match the start.

Cause (not found). One difference stands out: ss, N = 28 is the only one of the six
runs whose control voltage lies far from the 0.35 V at which the bench holds icp while
it measures G_t (0.301 V here, band 0 at the top of the slow corner's range; 0.378 to
0.407 V in the other runs), and the pump's output current depends on its output node
(docs/failures/pump-output-resistance.md). Not tried yet: holding icp at the preset's
control voltage in the main-path runs of the loop bench.

Attempt 2: icp held at the preset's control voltage (a trial branch, not landed: the
loop bench's main-path runs with icp at v0 instead of 0.35 V; `signoff sim
signoff/eclap.toml loop --corner ss --at chan=28 -j 1` and `--corner tt --at chan=20`,
schematic). G_t hardly moved (6.667 against 6.696 nA/ps at ss, N = 28; 6.982 against
6.920 at tt, N = 20), so the pump's output resistance is not the cause. The lock point
moved from +3.87 to +3.16 ps at ss, N = 28, and with it the transistors' settling from
59.9 to 56.6 ns (the model's 45.5 to 45.8 ns): 19.0 %; tt, N = 20 went from 15.2 to
15.7 %. So the figure leans on the lock point: near the end of the settling the
transistors' offset crawls along the band's edge (about 1 ps a cycle), and 0.7 ps of
lock point moves the settling time by 3.3 ns. The transistors are still about 25 %
slower than the model over the start and the step at ss, N = 28; the cause of that is
not found.

Fix. None yet; the row stays on signoff/pending with the landed bench's figure
(24.0 %). Next: a settling measure that does not lean on a crawl along the band's edge
(a larger step, or a band set as a share of the step), and the loop gain of the
transistors at ss, N = 28 (band 0, vctl 0.30 V) against the model's G_t x K_VCO.
