# vco: the middle deck's 0.6 ns window held one edge of the slower ring

Symptom. `signoff sim signoff/eclap.toml vco --corner ss --at temp=125 -j 1` on the ring
with both edges starved and a 19 fF fixed capacitor (the working tree after commit
f86b230, schematic) failed: "band 7 at vctl = 0.20 V: only 1 rising edges between
1e-09 s and 1.6e-09 s".

Cause. The middle bands deck (bands 4 to 7) measured each point over its last 0.6 ns,
which holds two rising edges of every phase only above 3.33 GHz (two periods). Band 7 at 0.20 V ran at 3.47 GHz
at ss 125 C on the former ring; on this one it runs at 3.26 GHz (1.95 periods in
0.6 ns; the run named below).

Fix. The middle deck's points last 1.7 ns (the first) and 1.2 ns, measured over their
last 0.7 ns (benches/vco.py, GROUPS): two rising edges of any ring above 2.9 GHz, each
window still 0.5 ns after its step and 0.7 ns after ren. The deck runs 8.9 ns in place
of 8.2 ns. `signoff sim signoff/eclap.toml vco --corner ss -j 2` on commit 2b80c91 (schematic) then
ran at all three temperatures; band 7 at 0.20 V read 3.256 GHz at 125 C. The figures of the
full runs at every corner are in analog/ring.sp's header.
