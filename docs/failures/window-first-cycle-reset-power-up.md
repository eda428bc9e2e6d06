# window: in the first reference cycle rst_pac still held its power-up state

Symptom. With the window bench's figures taken from the first reference cycle (5.3 ns
run, first edge at 1 ns) at a 1.25 ps step, `signoff sim signoff/eclap.toml window
--corner ss --at temp=125 -j 1` on commit 5573bd5 (schematic) printed rst_fall_ns =
-0.124 ns and rst_end_margin_ns = 4.157 ns, where the former deck (second cycle, commit
3438c5d) gives 2.892 and 1.142 ns. width_ps and the start-up check were right (119.347
and 119.347 ps). Over the first cycle (0.9 to 4.9 ns) wingen's supply current read 6.0 %
above the second cycle's at ss 125 C (18.950 against 17.879 uA, the former deck with
both cycles measured, 1 ps step), 0.5 % at tt 25 C and 0.05 % at ff -40 C.

Cause. rst_pac comes up high with the logic's supply (vdl ramps in the first 100 ps)
and falls only at about 0.95 ns at ss 125 C, after the measurement's start at 0.9 ns,
so `fall=1 from=0.9n` took that power-up fall for the cycle's. The former deck measured
from 4.9 ns and never met it. The same start-up charge is in the first cycle's supply
current.

Fix. Each fall is measured after its own rise in the same cycle (win, pul, pulb,
ref_buf and rst_pac, whose rise is measured from pul's rise, so that a reset that rose
before pul's fall would still show as a negative rst_gap_ns); the supply currents are
averaged over 1.3 to 5.3 ns, one whole reference period that starts after the first
window has closed (17.919 uA at ss 125 C, 0.2 % from the second cycle's). width_ps is
printed only if the second window equals the first within 0.01 ps, so that a start-up
that reaches the first window fails the row instead of moving it (benches/window.sp,
commit 0fc2945).
