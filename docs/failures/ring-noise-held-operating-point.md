# ring (noise study): the operating point with the ring's nodes held

Symptom. The noise decks of the phase-noise study (studies/ring_noise.py, tt, band 4,
schematic) hold every node of the ring at its value of an instant. ngspice printed
"Warning: singular matrix: check node xo0.a3" (the output buffer's third inverter) on
some instants and "check nodes xo0.a1 and vss#branch" on another, where dynamic and
true gmin stepping then failed and source stepping converged. benches/spice.py's log
check takes any "singular matrix" line for a failed run, so the study stopped at
instant 2.

Cause. With the ring node held near mid-swing, the output buffer's four inverters sit
at their high-gain points; the first Newton attempt from zero finds their nodes'
Jacobian singular. The operating point itself exists (source stepping finds it) and
the ring's devices, whose terminals are all held, do not depend on it.

Fix. The noise and capacitance decks use their own log check (check_held_log):
benches/spice.py's check without the "Warning: singular matrix" lines, as the deck
benches' post scripts do, and a "source stepping failed" still fails the run, as does
any error. The buffer stays in the deck: it loads the ring node as in the loop, which
its capacitance reading needs.

Second occurrence. At ff (-40 C, band 8; `python3 studies/ring_noise.py --corner ff`,
commit 807239c, schematic) the noise deck of instant 20 found no operating point:
dynamic and true gmin stepping, source stepping and ngspice's transient operating
point all failed ("Transient op failed, timestep too small"; every node nan), and the
run stopped there, as it should. Holding ren as well (its kit inverter's nodes had run
to -1.6 V) cured instant 20, but instant 30 then failed the same way. The same deck of
instant 30 without the loads (the output buffer, the stand-ins and ren's inverter)
converged at the first Newton attempt. Fix: the noise decks hold ren at its value of
the instant and hold the ring and its own supply only, without its loads: with every
node of the ring held, the loads bias none of its devices, and their own noise is not
read. The capacitance decks keep the loads (the ring node's capacitance includes
them) and ren free; all of them converged at tt, ss and ff.
