# ibias: singular-matrix warnings from the MOS decoupling capacitors

**Symptom.** With the decoupling capacitors of vbn and vbp written as kit MOS
devices with drain, source and bulk on one rail, ngspice printed "Warning: singular
matrix: check node n.xib.ncp#di" (or "...#t") while finding the operating point,
at some corners and supplies, mostly for a reference that was shut down (en low).
The operating point then converged after gmin stepping in small decks, but in the
bias bench it failed outright ("Dynamic gmin stepping failed", "source stepping
failed"), and benches/spice.py takes any singular-matrix warning for a failed run.

**Cause.** A kit device with its drain and source on the same node has internal
nodes (drain and thermal) with next to no DC conductance in the first Newton
iterations. (The ring and the PAC met the same warning with their MOS capacitors.)

**Fix.** Each MOS capacitor's drain reaches its rail through a 1-ohm strap
({1*rscale}): drain and source are then different nodes. With the straps an enabled
reference gave no warning at tt, ss and ff over 0.63 to 0.77 V in decks of its own
(two references each, one enabled and one shut down, trial runs outside signoff;
a few warnings remained for the shut-down one, which then converged). The top ties
en to vdd. The bias bench now runs as one transient from rest, for the reason given
in prechg-bench-operating-point.md.
