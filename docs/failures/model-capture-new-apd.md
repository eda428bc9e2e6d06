# model: the capture bisection took ring edges outside the new APD's window

Symptom. `signoff sim signoff/eclap.toml model --corner ss -j 1` on the APD with a
third side and a decision latch (analog/apd.sp) failed in the capture stage: "the APD
takes a ring edge -60.4 ps from refd, outside its window" (window -55.4 to +59.5 ps at
ss). At tt the same stage took edges up to +49.3 ps and down to -49.0 ps, at the
window's own edges (-45.8 to +48.0 ps). Schematic with estimated wire loads.

Cause. The stage called an edge taken when both up and dn pulsed. That held for the
first APD, whose output outside its capture was up alone. The new APD's output outside
its capture has the error's sign, and for an early edge that raced the window's opening
both sides pulse: side x gives dn and ends the reference side's pulse. In the ss run at
-60.4 ps, up was 57 ps wide (starting about 55 ps after refd) and dn 81 ps: up - dn =
-24 ps where the linear response gives about -60 ps. Both pulses are no longer a sign
of capture.

Fix. benches/model.py, stage_capture: the response is first fitted at 0 and
+-GT_OFFSET (width difference up - dn against the offset, slope about 1); an edge is
taken while up - dn lies within CAPTURE_LINEARITY (5 ps) of that line and both outputs
pulsed (model_measure.follows_line, with tests). The chain's saturated cycles no longer
fail on two pulses. apd_outside_up is still set from the measured early saturated
charge.
