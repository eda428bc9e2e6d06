# loop: started late in the ring period, the loop slips a period and the two loops hold each other

Symptom. Bench loop's deck at tt, N = 28 (the preset and model stage of `signoff sim
signoff/eclap.toml loop --corner tt --at chan=28 -j 1` on the working tree after
commit ea75d11, the loop deck then run alone by ngspice for 8 reference cycles with
the upd, dnd, up and dn nodes saved; schematic with estimated wire loads, the blocks
of ea75d11), started from the bench's new start for that run, the divider's trigger
edge 7/16 of the ring period (62.5 ps) after the first refd edge. Ring minus refd by
reference cycle: +62.7, +62.1, +62.6, +65.2, +69.8 ps, then -67.4 (the ring slipped one
period: the nearest edge is now the next one), -63.6, -62.7, -63.7 ps. In every cycle
the APD gave dn alone, 75.8 to 75.9 ps wide, up none: the wrong sign for a ring 62 ps
late. The aid path gave upd of 12.8 to 42.2 ps (the right sign for the divided edge);
vctl fell from 0.37852 to 0.37636 V over the first five cycles and rose again after
the slip. From cycle 5 on the ring sat near -63 ps on the next edge (+80 ps from the
divided edge): the main path's dn and the aid path's upd held each other. The ring
was high for 0.583 of its period in every cycle.

Cause. Not new: the decision latch of the APD assumes a ring of 50 % duty, so a late
edge whose previous fall comes close before refd reads as early (signoff/pending
apd-late-side-duty; at tt bench model's capture runs gave dn alone at +52.5 ps), and
after the slip the main loop takes the nearest ring edge while the aid loop takes the
divided one (docs/failures/loop-aid-pairing-fight.md, there in the model). This run
shows both in the transistor loop from a start that CI's runs now use.

The whole run of the bench from that start (`signoff sim signoff/eclap.toml loop
--corner tt --at chan=28 -j 1 --out build/signoff/loop_tt28_52d6ef2` on commit 52d6ef2:
57 cycles, aen low from 1 ns after refd edge 32, the 30 ps step at edge 33; schematic)
went on the same way: from cycle 16 to 32 the ring sat at -68.6 to -69.5 ps from refd
(-70.3 ps from the design's lock point of +1.04 ps on average over cycles 29 to 32),
its frequency 2.7e-6 off the channel: a false lock, steady and on frequency, with aen
high and the aid path pulsing every cycle. The former judge (within 10 ps of its own
mean, 1e-3 of the channel) would have passed it; this one gives locked_before_step = 0.
Once aen fell, the step (ring 30 ps earlier: -99 ps, read on the previous ring edge as
+43.8 ps, counted as a slip) was followed by a third slip at cycle 38 (+66.2 ps to
-69.0 ps), and the main path alone then pulled the ring from -69.0 ps
(cycle 38) to the lock point (-6.7 ps at cycle 47, +0.9 at 49) and past it to +12.7 ps
at the run's end (+11.7 from the lock point and still rising, the overshoot of a pull-in
from far outside the capture): locked_after_step = 0,
slips 3 (net -1), aid pulses in every cycle to the end (55; 22 after aen fell, the
divided edge now a ring period off the one the main loop holds), and the bench failed
"the step moved the ring's offset by +113.1 ps". power 1.018 mW, spur -66.4 dBc over
the last 8 cycles.

The early side at the same corner and channel, for comparison (the same deck started
62.2 ps early, 20 cycles, aen high to edge 16, the bench's former 30 ps step still at
edge 11): the APD gave dn alone and the aid path dnd of 12.8 to 19.8 ps for four cycles
(-62.2 to -53.8 ps), then up alone (103.1 ps, the wrong sign, at -53.8 ps: the opening
race of docs/failures/apd-opening-race-up-alone-tt.md, 2 ps further out), then both
sides with dn the longer: the ring reached -38.0 ps, the capture's edge, at cycle 10.
The aid path fell silent at -53.8 ps, about 15 ps outside the capture.

Fix. None in this bench: the blocks are being repaired (a ring of 50 % duty, an APD
whose sign is right over the whole period, a dead zone inside the capture, the main
pump held off while the aid path acts). Bench loop now starts each of CI's runs from
its own phase over the period (benches/loop.py, START_FRAC) and judges lock at the
design's lock point, so a run like this one gives locked = 0 with its slips and aid
pulses printed, and the same start with the repaired blocks shows whether they cure it.

Later, on the repaired blocks (the symmetric-edge ring, duty 0.504 at tt, 7.0 GHz; the
APD whose decision turns at refd, bench apd at tt, N = 28: wrong_sign_n 0; the dead
zone inside the capture on both sides; the hand-over gate): the same start, the whole
bench (`signoff sim signoff/eclap.toml loop --corner tt,ss,ff --at chan=20,28 -j 6
--out build/signoff/loop6` on commit 913baef; schematic). Ring minus refd by reference
cycle at tt, N = 28: +62.6, +63.1, +55.5, +42.9, +29.5, +18.1, +10.8, +5.7, +1.6 ps at
cycle 8, then past the lock point (+1.33 ps) to -10.7 ps at cycles 20 to 22, and back
by about 0.1 ps a cycle to -9.8 ps at cycle 32 with aen still high: no slip (slips 0),
five aid pulses at the start and none from cycle 5 to the step. So the sign is right
over the whole pull-in and the two loops no longer hold each other. What is left is
the overshoot: over the four cycles before the step the ring sat -11.26 ps from the
lock point on average, worst 11.42 ps, 1.4 ps outside the judge's 10 ps, so
locked_before_step = 0 and locked = 0. It is the loop's own: the sampled loop model
with the same run's parameters (G_t 7.159 nA/ps, K_VCO 5.312 GHz/V, T_d 1.023 ns, pulse
centre 0.734 ns, carry 0.279) started at the same +62.6 ps overshoots to -9.3 ps at
cycle 26 and is at -8.6 ps at cycle 32; the transistors come in faster at the start
(the aid pump's charge: +1.6 ps at cycle 8 against the model's +20.6) and overshoot
further (-12.0 ps at cycles 20 to 23). After the step the loop locked (worst 6.55 ps,
-99 ppm), settle_ns 53.4 against the model's 43.6 (18.2 %). The other late start on
these blocks, ss, N = 20 from +3/16, is in docs/failures/loop-lock-point-ss20.md.

Fix. Not yet: the overshoot after a pull-in from the far end of the period is set by
the loop's zero and damping (bench model: phase margin 61 to 62 deg at tt), and a
judge that waits for the slow return needs more cycles than CI's time-out leaves (the
return from -12 ps runs at about 0.1 ps a cycle). The row lock_typical stays on
signoff/pending with this run's figures.
