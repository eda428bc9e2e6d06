# detpump: a nominal copy stopped with "Timestep too small" at ibias's enable node

Symptom. A five-cycle run of three nominal copies, made to check the bench's method
against a longer run (decks written by benches/detpump.py's run_deck in the run folder
of `ECLAP_JOBS=3 signoff sim signoff/eclap.toml detpump --corner tt -j 1 --out
build/signoff/detpump_tt`, outside signoff, tt, schematic, 2.5 ps step, gain code 8),
stopped in the copy at -13.76 ps from refd at 14.85 ns: "doAnalyses: TRAN: Timestep
too small; time = 1.485e-08, timestep = 3.125e-24: trouble with node xib0.enb". The
copies at -1.76 and +10.24 ps ran their five cycles.

Cause. Not found. xib0.enb is the output of ibias's enable inverter (en on vdd, so enb
sits at 0 V), a node that does not switch; the failure came in the fourth reference
cycle, after the earlier cycles had run at the same offset.

Fix. None in the design (analog/ is ibias's designer's). The bench's log check fails a
run that stops this way, so were it to happen in the bench's own nominal runs the bench
would fail, and in a seed's run that seed would get no figure with the reason in its
log line; neither happened in the runs named in the bench's header.
