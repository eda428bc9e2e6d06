# loop: after a slip in acquisition the aid loop held the main loop off its lock point

Symptom. In the real-number model with the logic (tests/cases/tt_nominal.params,
N = 28, cold start; model and RTL built as model/run_model.py builds them, working
tree after commit e9377f8) the ring reached 7.0 GHz but never locked: the phase
error stood at +26 to +33 ps, dnd pulsed in every reference cycle, and the logic gave
up after 16 us with cal_err. The diagnostic print-out (+dbg_from_ns) showed div
about 5 ps after ref_buf, that is the divider's trigger edge 113 ps before refd:
the ring edge before the one nearest refd. The aid PFD saw div 113 ps early, past
the 78 ps dead zone, and its pump sank about 0.6 fC a cycle, which the main pump's
up charge at +30 ps (near the capture's late edge, 32 ps) balanced.

Cause. The aid loop locks the divider's trigger edge to refd anywhere within its
dead zone, the main loop the nearest ring edge; the two agree only while the
trigger edge is the nearest one. During acquisition the ring slips against the
divider (the APD's capture, -40 to +32 ps, is narrower than the window, and outside
it the APD pushes up whichever side the edge is on), and the dead zone (78 ps at
tt) is wider than half a ring period at 7 GHz (71 ps), so the aid loop can hand
over with the wrong edge and then fight the main loop, as it did in the run above.
A second effect: in that state div comes within a few ps of ref_buf,
and its count over a window flickers between 31, 32 and 33.

Fix, in the logic (eclap_seq): a window whose div count lies within one of
LOCK_WIN (the frequency is right) but which holds upd/dnd pulses, twice in a row,
is a pairing slip; S_REALIGN stops the divider alone for two cycles and restarts it
on a ref_buf edge, so that its trigger edge is the first ring edge after ref_buf,
which at lock is the one nearest refd. With it every parameter set locks at
channels 20, 24 and 28 (bench logic, model), with one to four realignments in an
acquisition. Still open in the analog blocks, which the logic can only work around:
a dead zone narrower than half a ring period at every corner and an APD whose
output outside the capture has the sign of the error; the model takes both as
parameters (dead_zone_s, apd_outside_up).

Later, in the circuit. The same fight held the transistor loop while the aid pump was on
(bench loop, tt, N = 28, started 60 ps late: held at -64 to -67 ps of the divided edge
while aen was high). The hand-over gate (analog/aidgate.sp) now holds the main pump's
next pulse off after every reference cycle in which upd or dnd passes while aen is high,
so that the two loops no longer push against each other cycle after cycle: wherever the
aid path acts it acts alone, and the main pump runs only inside the dead zone, which now
ends inside the APD's capture on both sides (analog/dzc.sp). The model does the same
(model/aidgate_model.sv).
