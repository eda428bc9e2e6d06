# loop: ring copies of one preset deck pulled one another's frequency

Symptom. Bench loop at ss, N = 28 (`signoff sim signoff/eclap.toml loop --corner ss
--at chan=28`, schematic, the working tree after commit 242bf3e): the preset's fine
fit ran three copies of band 0 at 0.2857, 0.3057 and 0.3257 V in one deck and
measured 6.9839, 6.9900 and 6.9953 GHz, 11 MHz for 40 mV where the loaded stage had
measured 3.7 GHz/V (148 MHz); all three ended on the same period, 143.1 ps. A lone
copy at the fitted 0.3481 V ran at 7.1907 GHz. The secant step from the fit's slope
went to -0.68 V, and the preset failed ("the ring gave 0 edges"). The earlier CI run
of 7051a71 failed there the same way ("the preset ring runs at 6.5939 GHz",
docs/failures/loop-preset-fit-ss.md).

Cause. The copies shared the divider's code lines m0-m4, den, ren and the idle
inputs of the APD and aid PFD, each a DC source behind 1 kohm. The dividers' and
gates' switching charge on those lines coupled the three rings, which injection-
locked to one frequency; the fit then saw almost no gain.

Fix. Every ring copy has sources of its own (benches/loop.py, ring_copy). The
fine stage of three copies is gone: the band's ring runs alone at the voltage
interpolated from the loaded pair, then by secant steps (slope from the loaded pair,
then measured, the voltage kept within 0.05 V of the control window) until it is
within 0.02 % of the channel.
