# loop: on transistors the main loop does not pull the ring in

Symptom. In the CI run of commit 7051a71 (bench loop, every block as
transistors, gain code 0, 45 reference cycles judged over the last 20), tt at
N = 28 ended with locked = 0: fout = 6.98859 GHz, the very frequency of the
preset (0.17 % below the channel), phase_offset_ps = 75.8 (the mean over the
last 20 cycles), the first reference edge having found the ring 33.8 ps late.
A ring that keeps its preset frequency for 180 ns is a ring whose control voltage
the main pump hardly moves. ss at N = 20 likewise ended with locked = 0 (fout
4.99115 GHz), while tt at N = 20 locked (locked = 1, fout 5.0001 GHz). The earlier run at gain code 16 (docs/bringup.md, run 4) also did
not lock, but there the aid pump's power-up charge dominated.

Cause. The bench, not the loop: it started the divider one ring edge early.
benches/loop.py chose the divider's trigger edge with lead = round((PHASE_ERR0 +
D_div) / T_ring), which lines up the divider's own output edge with refd; but the
aid PFD already delays refd by a replica of the divider's delay D_div, so the edge
that it must pair with refd is the ring edge that the preset puts 30 ps after refd
(lead = 0). At tt, N = 28 (D_div about 64 ps) the formula gave lead = 1; at tt and
ff, N = 20 it gave 0, and the loop locked exactly there. With lead = 1 the aid PFD,
left in its up state by refd's one pulse at power-up, pairs refd(k) with div(k+1)
and reads the divider as nearly a reference period late, so that the aid pump (then
two units, 12.3 to 21.2 uA over the corners: bench aid of commit fe44574, whose
pump2 is this commit's, analog/pump2.sp) sources for most of every cycle until the divider has gained a
whole reference period and the loop slips. No run of the project saved the aid
path's nodes at tt, N = 28; the same pairing was seen at ff, N = 28, in the 36 ns
rerun of docs/failures/loop-divider-first-count.md, where upd was high for 2.8 to
3.5 ns of each of the first cycles. A slip within the 45-cycle record would make
fout, the mean over it, match the preset's -0.17 % by coincidence, and would explain
what this note first recorded as a contradiction (the offsets of the last 20 cycles
moved about 0.5 ps a cycle while the ring's edges over the last 80 ns gave
6.987 GHz); the record was not analysed edge by edge in the project.

Fix. The divider's trigger edge is the ring edge 30 ps after refd (lead = 0,
benches/loop.py). With it, `signoff sim signoff/eclap.toml loop --corner tt --at
chan=28` (schematic, the working tree that became commit edb08af, whose preset still
had a three-copy fine fit; its checks set the ring 0.002 % off the channel) gave
locked = 1, lock_ns = 28, fout 7.000 GHz, power 0.977 mW: the offset from ref_buf
went from 101.6 ps at the first edge to 64.2 ps by cycle 10 and stayed within
0.1 ps of 64.55 ps from cycle 27 to 45, about 3 ps before refd. The design then
left the aid loop's pairing at enable undefined (the aid PFD had no reset, the
divider no synchronous start). Later the aid PFD got its reset input en
(analog/pfd.sp; docs/failures/loop-divider-first-count.md, "Later").
