# loop: the model refuses the main path's table that the circuit gives at 5.0 GHz and at ss

Symptom. CI's run of commit c111066 (`.ci/run` on a clean clone, schematic): bench loop at
tt, N = 20 and at ss, N = 20 printed "settling: not measured: the real-number model:
model assertions: ASSERT param: the charge table's ends must have the error's sign
(qmain_c_0 < 0 < the last)". At tt, N = 20 the table (offset, charge a cycle) was -86.2
ps +2.197 fC, -40.8 ps -1.009, -26.5 -0.752, -6.3 -0.214, +3.6 +0.048, +13.8 +0.342,
+33.9 +0.976, +48.6 +2.45, +93.8 ps +2.40 fC.

Cause. The table's far points lie at 0.45 of the ring period: at 5.0 GHz, 90 ps, past
the APD's window (about -46 to +47 ps about refd), where no ring rising edge falls
inside the window at all and the APD gives the no-edge answer (up, saturated); at ss the
late side past the capture gives the down side's charge (docs/failures/
model-sat-late-sign-ss.md). The model assumes (model/eclap_model_pkg.sv) that the table's
ends have the error's sign, which these measured tables do not.

Attempts (tt, N = 20, CI's run folder, the model only, a scratch copy with the check
lifted): as built, with the stopped ring's charge 0 and with it measured (-0.983 fC in a
chain cycle with the ring held high): none settled within the run. The transistors
there stayed in S_LOCK after the step (no realign; settle_ns 28.91), where the model's
loss-of-lock test fired, stopped and restarted its ring and drifted +13 ps before a
second loss of lock: the model's aid path gives pulses after the 30 ps step that the
circuit's does not give the logic (the creator's width law, docs/failures/
model-aid-creator-width.md, and the stretchers' minimum pulse are candidates; not
separated).

Fix. The ends' signs were the chain fixture's (docs/failures/loop-lock-point-fixture.md):
the chain drove the ring node from an ideal source that at N = 20 fell 71.4 ps after each
rise, so a ring edge 90 ps early left the ring low at refd and read as late. On the
loop's own ring (bench loop's main_path_chain since commit 79d1b68) the table's ends
have the error's sign at every corner and channel: -0.591 to -1.732 fC at -0.45 of the
ring period, +1.005 to +2.365 fC at +0.45 (scratch runs of the bench's stages up to its
transient, schematic; the table per corner in that failure note). The model's
assertion on the ends stays: a table of the other sign is still refused. Its aid path's
pulses near the dead zone (above) are not part of this fix.
