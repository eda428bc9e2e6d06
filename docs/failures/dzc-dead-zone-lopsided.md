# dzc: the aid loop's dead zone lay lopsided about the main loop's lock point

Symptom. Bench loop's aid stage (commit d06b474, N = 28: bench model's aid deck at the
divider's delay measured on the loop's ring; schematic) put the late (up) edge +6.4 /
+9.8 / +14.6 ps from refd at ss / tt / ff and the early (down) edge -41 / -33 / -28 ps,
while the lock point (the main path's settled charge zero on the loop's own ring, N =
28: a chain of the main path with the ring cell running, bench loop's preset and gain
code, the working tree after commit d06b474; schematic) lies at -6.8 / -5.1 / -2.3 ps:
the late edge 13 to 17 ps from it, the early one 26 to 34. In bench loop's closed-loop
runs of CI on commit d06b474 the aid pump, from late starts, kept charging C1 until 5
to 13 ps from lock and the loop overshot; at ss, N = 28 the locked loop sat past the
late edge and the aid path pulsed in lock. In a deck of the top's own context (studies/aid_zone.py, step ring: the
ring cell at 7 GHz, the real divider, refbuf and wingen, the aid PFD, the creator into
the aid pump, the hand-over gate and both pulse stretchers; ss, N = 28, the former
circuit, run build/aid_zone/ss_ring_base) the late edge lay at +3.6 to +4.6 ps, only
10.4 to 11.4 ps from the lock point, and the PFD's balance at -8.23 ps.

Cause. Three things, each a few ps:
- The creator's sides were unequal by choice: the former header asked the lock point
  moved by 15 ps either way to stay inside the zone, from a lock point of -3 to -8 ps
  (bench loop's runs), so the down side got 10 ps more than the up side (about 12.3 and
  22 ps from the balance at the top's loads at ss).
- The balance did not follow the lock point over the corners: the reference replica's
  last load was a MOS pair alone, whose share of the replica's delay moves less over
  the corners than the divider's gates (x1.26 / x0.86 at ss / ff against about x1.40 /
  x0.74). On the real ring the balance lay at -2.0 (tt), -8.2 (ss), +1.9 ps (ff)
  against lock points of -5.1, -6.8 and -2.3 ps (the tt and ff figures from the probe
  cycles of the ring deck, two and three cycles; ss from eleven cycles near zero).
- The deck that the zone was designed and measured in is not the top's. Bench model's
  aid deck (model_bench.aid_run) loads upd and dnd with 3 fF each, the logic's input
  before the stretchers took it over, and drives the PFD's reference from inverters,
  not from wingen: it reads each side 3 to 6 ps wider and the balance 2.3 to 4.2 ps
  earlier than the top's context (docs/failures/model-aid-deck-context.md). Bench
  model's divider delay (stage_div, the ring node from an ideal source) is 4.9 (tt) and
  8.0 ps (ss) shorter than on the loop's ring, which moves that bench's edges later by
  as much.

Fix. Both creator sides alike (three 2-fin lag inverters, eight starving devices), so
the zone is symmetric about the PFD's balance, 21 to 24 ps a side at every corner at
the top's loads; the replica's last load a MOS pair of nfin = 6 beside a 0.40 fF
capacitor that follows the C corner, so that the balance lies within 1 ps of the lock
point at tt, ss and ff. Edges, margins and the aid charge past them: analog/dzc.sp
(Figures). Both moves were found in bench model's aid deck with the top's loads
patched in (studies/aid_zone.py, step model --top-loads), which agreed with the ring
deck within about 1 ps on each side's width, and checked in the ring deck at each
corner and at N = 20 and 28.
