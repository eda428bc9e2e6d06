# model: the main path's charge in one reference cycle depends on the cycles before it

Symptom. The main path (refbuf, wingen, apd, pac, pump into icp held at 0.35 V, code
16) with the ring edge stepped from 0 to +10.2 ps and held there gave 0.2425, 0.3325,
0.3439, 0.3455 and 0.3458 fC in the five cycles after the step, and after a step to
-10.1 ps -0.190, -0.317, -0.328, -0.329 and -0.329 fC (a transient of the schematic
outside signoff, tt, one run at a 2.8 ps maximum step, the working tree of the model
bench before its first commit). The first cycle after a step gives 70 % of the settled
charge, the second 96 %, the third 99.5 %. Measured whole, each offset of the model
bench would need three reference cycles of the whole path, about 16 s a cycle at tt.

Cause. The pump's track-and-hold: its input gates keep the previous cycle's held
level and share charge with the PAC's output when the pump pulse opens (analog/pump.sp,
"Track and hold"); the PAC itself is reset every cycle and its held levels, sampled
after the APD's pulses and before the pump pulse, were the same in every cycle at one
offset.

Fix (benches/model.py). The main path is measured in parts: the chain gives the PAC's
held levels at each offset, one cycle each; the pump, fed those levels from DC sources
(a settled cycle, in which the track-and-hold sees the same level throughout), gives
the settled charge. Check against the settled charges above (same corner, the whole
path settled): +0.3480 fC at +10.42 ps and -0.3332 fC at -10.07 ps from the parts,
+0.3458 fC at +10.21 ps and -0.3292 fC at -10.06 ps whole (the parts at the bench's
3.93 ps step, the whole run at 2.8 ps); G_t 8.30 against 8.16 nA/ps.
