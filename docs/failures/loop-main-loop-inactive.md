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

Cause. Not found yet. The behavioural loop and the loop with ibias, pac and pump
as transistors locked (docs/bringup.md, runs 1 to 3), so the suspects are the
blocks that went in together afterwards: the APD's response inside the window
against refd (bench apd), the pul/rst_pac timing of wingen against the PAC's hold,
and the gain at code 0 (3.1 nA/ps at tt, bench pacpump) with the filter.

Fix. Not made yet. Next: probe up/dn, vp/vn and icp of the loop run over a few
reference cycles, and swap the blocks in one at a time on the behavioural loop
(benches/bringup/run.py), as the bring-up should have done.

A contradiction to check first. The record of that run (lock_vctl.csv, plotted in
docs/plots/lock_tt_transistors.png) shows the offset of the last 20 reference
cycles moving only from 100 to 89 ps, about 0.5 ps a cycle, while the ring's own
edges over the last 80 ns give 6.987 GHz (560 edges, periods 142.45 to 144.01 ps),
which would move the offset by about 6.8 ps a cycle. One of the two readings is
wrong (the offset's choice of the nearest ring edge about the lock point, or the
reference edges that it uses); until that is settled, neither "not locked" nor
"locked" is proved by this run beyond the bench's own verdict, locked = 0.
