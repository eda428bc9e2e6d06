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

Fix. The coarse pass there (CI's run of commit 71787ab, its loop_aid deck read again)
landed every cycle 24.19 ps late of its nominal offset, so the down side's offsets
measured -3.81, -11.81 and -40.10 ps, and only the last (the far one, 0.45 of the ring
period) passed a pulse (2.95 ps wide); the fill then lay inside the bracket -11.81 to
-40.10 ps, where nothing passes, and the dead zone's rule (the line through the two
smallest passing offsets) had one. The fill now also takes one offset 2 ps past a side's
only passing offset, placed from the skew measured in the same pass
(benches/model.py, beyond_offsets; benches/loop.py, aid_path). In run
build/signoff/l25_ss28 (`signoff sim` of a copy of signoff/eclap.toml with a longer
time-out, `loop --corner ss --at chan=28 -j 1`, the working tree after commit dfd3515,
schematic) the aid stage gave the dead zone +17.84 / -39.60 ps from refd (the aid
PFD's balance -11.18 ps), the counts handed over at -39.60 ps from refd (-32.82 ps from
the lock point) and asked for 78 cycles (96,018 points at 3.971 ps, in place of 99).
CI's run of commit e0e26bd (`.ci/run` on a clean clone, 8 cores, nothing else on the
machine, schematic, the logic acting) gave the same figures there: ss, N = 28 locked
with realigns 0, lol 0 and no slip (within 5.56 ps of the lock point before the step
and 6.42 ps after), spur -84.81 dBc, and the run ended 87 minutes after CI's start,
within bench loop's time-out.

Later (the aid path's widths). Bench loop's aid path now also measures each side's first
width from the rows 20 ps or more past the dead zone (benches/model.py, aid_side). With a
skew of 24 ps that coarse pass's down side would have had no such row (its far offset
measured -40 ps against a dead zone near 33 ps), and the real-number model no aid path
again: the fill takes two offsets there where a side has fewer than two
(model_bench.far_offsets; the aid deck's divider input is a source, so they may lie past
half a ring period). Not yet run in bench loop.
