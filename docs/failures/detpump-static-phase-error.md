# detpump: the static phase error with 12 mV mismatch is far above 15 ps

Symptom. Bench detpump at tt (`signoff sim signoff/eclap.toml detpump --corner tt -j 1
--out build/signoff/detpump`, schematic with estimated wire loads, gain code 0, 20
seeds, bench code of commit 5d36b58) gave |static phase error| of 0.44 to 59.2 ps,
8 of the 20 seeds above the specification's 15 ps; signed, mean -0.2 ps and one
sigma 22.1 ps. Without mismatch the zero lies at -2.41 ps. For several seeds (5, 6,
9, 10, 14 and 8) the net charge a cycle hardly moved with the offset inside the
APD's capture (1.5 to 8 aC a ps against the nominal 14 aC a ps), so their zeros lie
outside the two measured points and are extrapolations (second_step_ps = 82 ps): for
them no zero exists inside the capture, and the row is missed whatever their exact
value.

Cause. Threshold offsets of single devices that set the up and down currents
independently. A least-squares fit of the seeds' static phase error against the
differences of the paired devices' offsets (20 seeds of that run; the script is not
part of the project) gives -0.69 ps a mV for the pump's mirror pair Npr - Npo,
+0.29 ps a mV for its input pair Nmp - Nmn and +0.34 ps a mV for the PAC's base
legs Nub - Ndb, which explain about half the spread; fitted instead to the linear
estimates of run B alone (15 seeds whose runs were complete), the same three pairs
explained 88 % of it at +0.94, -0.76 and +0.68 ps a mV. With a 12 mV sigma on each
device of a pair, 0.7 ps a mV is about 12 ps of sigma from one pair alone. The pump's
inputs and the PAC's legs work in weak to moderate inversion (pump.sp, pac.sp), where
a 12 mV offset moves a current by tens of per cent, and at code 0 K_PAC is at its
lowest, so a pump offset costs the most picoseconds. The flat seeds look like
seeds whose up or down path carries almost no current at the locked level.

Fix. Not made here: analog/ is the pump's and the PAC's designers'. The bench shows
the figures to design against: the sensitivities of the three pairs must fall by
about four times for 20 seeds to stay within 15 ps (about 2 sigma), for instance
by running the pump's input pair and mirror and the PAC's legs in strong inversion
(longer devices at a higher overdrive, lower g_m / I), by a higher K_PAC at the low
codes, or by an offset trim (the row is untrimmed).

Second measurement. The rewritten bench (from ref_in, less the nominal copy's zero,
gain code 8, today's blocks of 501 transistors a seed; `ECLAP_JOBS=3 signoff sim
signoff/eclap.toml detpump --corner tt -j 1 --out build/signoff/detpump_tt`, schematic)
gave |spe| 0.52 to 27.50 ps over the 16 seeds that had a zero inside the capture, 3
above 15 ps (seeds 2, 9, 14: -15.5, -27.5, -18.7 ps), signed mean -5.60 ps, one sigma
9.60 ps; seeds 6, 8, 10 and 17 had none. The least-squares fit over the 16 gives pump
Nmp-Nmn +0.38, Npr-Npo -0.17, PAC Nub-Ndb +0.22, wingen Nn_w1_st -0.26, ibias Nm1-Nm2
+0.12 and Nm0 -0.36 ps a mV, each with a standard error of 0.16 to 0.27 ps a mV (R^2
0.61): none lies more than about two standard errors from zero, so 16 seeds do not
single out one pair at code 8, and the ibias diode Nm0 (vbn, which starves
wingen and biases the pump) counts as much as the pump's input pair. The seeds' charge
slopes were 0.13 to 2.51 times the nominal copy's (12 of 16 between 1.4 and 2.5; seed
1's doubled slope held in a four-cycle periodic run of its own), so the nominal copy
sits at a low-gain point of the pump's characteristic. At ss (same command with --corner ss) 19 seeds gave |spe| 0.52 to 30.47 ps, 4 above
15 ps (seeds 8, 9, 10, 17), signed mean -1.74 ps, one sigma 12.99 ps; the fit gave PAC
Nub-Ndb +0.54 +- 0.17 and pump Npr-Npo -0.41 +- 0.19 ps a mV, the other pairs within
about one and a half standard errors of zero. Seeds 8, 10 and 17 there had charge
slopes of 0.07 to 0.21 of the nominal's, so their zeros are extrapolations.
