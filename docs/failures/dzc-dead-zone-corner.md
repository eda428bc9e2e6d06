# dzc: the dead zone shrank to half at the slow corner

Symptom. With a dead-zone creator whose whole delay was a current-starved inverter
(starving device at vdz, MOS capacitor nfin=9), bench aid gave a dead zone of 69 ps
up and 61 ps down at tt, but only 35 ps up and 33 ps down at ss
(`signoff sim signoff/eclap.toml aid --corner ss`, schematic), less than the
+/-40 ps that the main loop's residual phase error may reach at lock, so the aid
pump would have kicked a locked loop.

Cause. The dead zone is the delay less the PFD's reset width. At ss the reset width
grows with the gate delays (43 ps at tt, 64 ps at ss), while the starved delay
shrinks: the current of ibias is set by n UT ln 8 / R1, so it rises with absolute
temperature (about 11.6 uA at 125 C against 10 uA at 25 C) more than rscale lowers
it. The two moved in opposite directions.

Fix. The delay has two parts: a gate part (an inverter loaded by a MOS capacitor,
then an inverter), which grows and shrinks with the reset width, and a smaller
starved part. With the split tuned in a scratch deck (ideal bias at 10, 11.6 and
9.3 uA for tt, ss, ff) the threshold beyond the reset width came to 71, 80 and 76 ps;
the bench's figures at each corner are in the header of analog/dzc.sp.
