# loop: at ss, N = 28 the aid path's coarse pass does not bracket the down side's dead zone

Symptom. A scratch run of bench loop's stages up to its transient at ss, N = 28 (commit
79d1b68, the cells of `signoff sim signoff/eclap.toml loop --corner ss`, schematic)
printed "model: the real-number model's parameters: the aid path: aid path: the coarse
offsets do not bracket the down side's dead zone": the real-number model has no aid
path there, so model_agreement could not run at ss, N = 28 even if the transistors
settled. The rest of the model stage ran (the main path's lock point -6.82 ps, its table
with the error's sign at both ends).

Cause. The coarse pass (AID_PS 0 to 36 ps and 0.45 of the ring period, each side; the
divider's delay 102.7 ps from the preset on the loop's ring) landed every cycle 22.84 ps
late of its nominal offset (the drive of the aid PFD's inputs), so its down side
measured -5.16, -13.16 and -41.44 ps only, and none of them passed a dnd pulse: the down
side's dead zone there lies beyond 41.4 ps (bench model's aid stage at ss, with its own
divider delay of 94.6 ps, gave 33.16 ps: about the 8 ps between the two delays). With
no passing offset on that side there is no bracket to fill (model_bench.fine_offsets).
Whether CI's run of commit c111066 met the same at ss, N = 28 is not known (its run
folder was not read; that run did not reach the model comparison there).

Fix. Not made (the aid path's stage; its cells are being changed). A coarse pass that
reaches past the down side's dead zone after the skew (for example offsets placed from
the skew measured in the same pass, as the fill does) would bracket it.

In CI's run of commit 71787ab (the symmetric dead zone, the counts from the loop model)
the same stage printed "fewer than two offsets pass a pulse: the dead zone is beyond the
sweep" at ss, N = 28. Without a dead zone the counts hand over at the start itself
(-55.7 ps from the lock point, outside the capture), which gave 99 cycles (117,800 points
at 3.971 ps); bench loop's 114-minute time-out cut that run, so the rows spur and
lock_corners got no value there (signoff/pending). The fix above stands; with the
bench deck's down edge (-32.2 ps at ss, bench model) the counts would be about 75.
