# detpump: mismatch moves wingen's T_d and refd a long way

Symptom. In bench detpump, with 12 mV threshold offsets on every transistor, the
pump pulse pul was 0.238 to 0.330 of T_ref wide over the 20 seeds at tt (nominal
0.257; 10 of 20 seeds outside the stretch row's 0.247 to 0.273), and refd, the
window's centre, moved from the nominal copy's by -8 to +4 ps at ss and by up to
+168 ps at ff (seed 8, -40 C), where the ring edge of the bench's first 20-seed run
missed it by half a ring period and the run failed (`signoff sim
signoff/eclap.toml detpump --corner tt|ss|ff -j 1`, schematic).

Cause. Each of wingen's delay cells is starved by mirror devices on vbn (one unit
device in the pulse cells, four in the window cells), in or near weak inversion,
where a 12 mV offset moves the current by tens of per cent, more so when cold. T_d
is four such cells; refd is the first window cell, so the window (two cells) moves
too. Bench window runs without mismatch and so does not show it.

Fix. In the bench: the run ends 0.6 ns past the nominal charge span
(docs/failures/detpump-run-end.md), and each seed's ring edge in its second run is
placed from that seed's own refd. In the design (not made here, analog/ is wingen's
designer's): starving devices large enough, or far enough in strong inversion, that
12 mV moves their current by a few per cent, or a T_d and window set by a ratio of
matched elements; the window's width with mismatch against the 142.85 ps of the
window_width row is not measured by any bench.

Second measurement. The rewritten bench at tt (gain code 8, today's wingen; header of
benches/detpump.py) prints each seed's refd shift from the nominal copy and its window
width: refd -5.07 to +39.09 ps, window 84.74 to 165.92 ps (nominal 93.43 ps); seed 8's
window of 165.9 ps is wider than the window_width row's 142.85 ps, which bench window
checks without mismatch. The four seeds with no zero inside the capture (6, 8, 10, 17)
are the four with the widest windows (102.5 to 165.9 ps) and refd 2 to 39 ps late: the
slow window cells of those seeds leave their charge flat in the ring's offset. At ss the windows were 109.55 to 130.63 ps (nominal 114.02 ps) and refd -3.60 to +7.91
ps from the nominal's. At ff (header of benches/detpump.py) seed 8's refd lay 168.2 ps after the nominal's and
its window was 379.9 ps wide (nominal 85.6 ps), as the earlier bench found for the same
seed: no zero inside the capture; seeds 6, 10 and 17, with windows of 112 to 137 ps,
had none either.
