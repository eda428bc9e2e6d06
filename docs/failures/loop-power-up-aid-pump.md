# loop: the aid pump ran at power-up and pushed vctl out of the window

Symptom. In the first closed-loop run on transistors (tt, N = 28, gain code 16,
60 reference cycles), vctl rose from its preset 0.375 V to 0.42 V before the
first reference edge and to 0.54 V by 20 ns; the ring slipped cycles, came back
near 0.378 V after 150 ns, and was not locked at the end (locked = 0, the offset
still drifting 2.5 ps a cycle, swinging about +/-45 ps).

Cause. Two. (1) Every node starts from zero, and the aid PFD powered up with up2
high; with no divider edge yet to reset it, the dead-zone creator passed it and
the aid pump charged the filter for the whole start. (2) The first reference
edge came at 4.5 ns, before the bias reference had started (about 5.5 ns, bench
bias), and so did the one of the preset run that measured the refd delay; with
vctl already moved by the aid pump as well, the first edge found the ring
15.6 ps early in place of 30 ps late. Which of the two moved the phase more was
not separated.

Fix. The bench, standing in for the start-up sequence of the logic (not built
yet), raises aen 1 ns after the first refd edge, once the aid PFD has compared one
reference edge with one divider edge; and no reference edge comes before 12 ns
(T_SETTLE), in the loop and in the preset run that measures the refd delay.
