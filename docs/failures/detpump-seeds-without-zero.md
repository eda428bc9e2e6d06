# detpump: some mismatch seeds have no zero of the net charge near refd

Symptom. In bench detpump at tt (`ECLAP_JOBS=4 signoff sim signoff/eclap.toml detpump
--corner tt -j 1 --out build/signoff/detpump_tt`, commit effd090: the split pump and PAC
devices, the unstarved window cells; schematic with estimated wire loads, gain code 8,
534 transistors a seed) 16 of the 20 seeds gave a static phase error and four gave
none:
- seeds 6, 8 and 14: over the three measured cycles the net charge falls as the ring
  edge moves later (seed 6: +167.9 and +106.9 aC at +93.66 ps from ref_in, then
  +12.1 aC at +105.65 ps; seed 8: +8.7, +9.7, then -11.5 aC; seed 14: +160.4, +85.5,
  then +22.9 aC), where the nominal copy's charge rises by about 27 aC a ps;
- seed 10: the zero lies +30.4 ps from the measured points, beyond the bench's 30 ps
  reach.
Their refd lies within 1.7 ps of the nominal copy's and their windows are 91 to 96 ps
wide, so the reference path is not the cause (with the window cells starved, the
seeds without a zero were those with late refd and wide windows: detpump-wingen-mismatch.md).
The seeds that gave a figure have charge slopes of 0.45 to 2.3 times the nominal
copy's (the bench's "scale"), most above 1.

Cause. Not found. The slope of the main path's charge against the offset moves far
more with mismatch than the pump's g_m or the PAC's K_PAC can explain (each a few
per cent to about 20 % for 12 mV offsets, by the budgets in analog/pump.sp and
analog/pac.sp), and for three seeds it changes sign inside the capture. A correlation
of the 16 slopes with every device's offset (a script run by hand in the run folder,
not part of the project) singles out no device: the largest coefficients, 0.6 to 0.7,
are what 534 devices against 16 seeds give by chance. Candidates not yet run: the
APD's decision with its own mismatch near the lock point (its reset width and
decision latch, analog/apd.sp), and the pump's up path at low current.

Fix. None yet. Row mismatch_seeds stays missed (16 of 20 at tt) and on the pending
list; the next step is a seed's charge against the offset over the whole capture
(one run a point, from the bench's state) for seeds 6 and 8, with the APD's up and dn
widths saved.
