# model: operating points warned "singular matrix" before they converged

Symptom. The model bench's precharge deck (16 prechg cells, pen high, an operating
point) failed at tt on "Warning: singular matrix: check node xpc3.m" (and, with every
node shunted by 1 Tohm, "xpc10.pena"); the main-path deck failed the same way on
"n.xwg.nn_c1#t". In each log ngspice then went on to "Starting dynamic gmin stepping
... Dynamic gmin stepping completed" and the levels it printed were those of
analog/prechg.sp's header to 0.1 mV (0.2010 V at code 0, 0.5011 V at code 15).

Cause. The first Newton attempt of the operating point meets a singular matrix on a
node that only off devices reach; gmin stepping then resolves it (the window bench
meets the same, benches/window.sp). benches/spice.py's log check fails a run on any
"singular matrix" line.

Fix. benches/model.py (run_ngspice) accepts "singular matrix" warnings only when they
come before a completed gmin or source stepping of the operating point; every other
sign of failure still fails the run, and each stage checks its values (levels rising
with the code, pulses present, charges inside their windows).
