# loop: at ss, N = 20 the loop settles 11 ps from the lock point that the bench measures

Symptom. Bench loop at ss, N = 20 (`signoff sim signoff/eclap.toml loop --corner
tt,ss,ff --at chan=20,28 -j 6 --out build/signoff/loop6` on commit 913baef; schematic
with estimated wire loads), started 37.5 ps late (+3/16 of the ring period). The loop
pulled in without a slip (slips 0; ring minus ref_buf from 126.6 ps to 75.1 ps at cycle
22, refd 90.2 ps after ref_buf) and held the ring at -14 ps from refd before the step
with aen high (rising by about 0.15 ps a cycle), and at -7.5 ps from refd after the
step with the aid pump off, flat over the last five cycles (82.39 to 82.69 ps from
ref_buf) and on frequency (-29 ppm over the last 8 cycles). The main path's lock point
that the same bench measured (its chain stage: the settled charge's zero at gain code
9) is +3.62 ps from refd. So the loop's own resting point lies 11.2 ps early of it,
outside the judge's 10 ps: locked_before_step 0 (-17.5 ps), locked_after_step 0 (-11.4
ps, worst 12.0 ps), and the step's settling never enters the 10 ps band about that
point, so the bench failed "not settled" and gave no figure to the rows lock_corners,
spur and model_agreement there. spur_dbc -70.3 and power_mw 0.724 were printed before
the failure.

At the other five runs the loop's resting point after the step lies within 4 ps of the
measured lock point (tt, N = 28 -3.7 ps and still rising; ss, N = 28 -4.0 ps; tt, N = 20
+2.4 ps; the same run), so the gap belongs to ss at 5.0 GHz.

Cause. Not found. The chain stage drives the APD's ring input from two inverters of
the ring's sizes, whose edges are sharper than the ring's own; at ss and 5.0 GHz (band
3 at 0.306 V) the ring's edges are the slowest of the six runs, and the APD's input
gates take a slow edge later than a sharp one at the same 50 % crossing, which would
place the loop's resting point early of the chain's. Not yet run: the chain stage on
the loop's own ring (benches/loopring.py, as bench model's capture stage and bench apd
now are), or the loop's edge rate measured at ss, N = 20.

Fix. The chain ran on the fixture. On the loop's own ring (bench loop's main_path_chain
since commit 79d1b68: the ring cell free-running in the preset's band, the reference
placed on its edges) the lock point at ss, N = 20 is -7.60 ps from refd (band 3,
0.30750 V, gain code 9; scratch run of the bench's stages on the working tree after
commit d06b474, schematic), where this run's loop rested at -7.5 ps after its step; the
former chain on the same cells gave +0.76 ps, its cycles landing 12.7 ps late of the
offsets asked (docs/failures/loop-lock-point-fixture.md). The closed loop was not re-run
here.
