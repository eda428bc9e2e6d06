# loop: the pump deck's singular-matrix warning at ff, N = 20

Symptom. CI's run of commit c111066 (`.ci/run`, schematic): bench loop at ff, N = 20
stopped before its transient, "ngspice failed: Warning: singular matrix: check node
xpmk7.dmu" in pump.log (model_bench.stage_pump: the pump fed each chain cycle's held
levels, since this commit ten copies, the filter node held at the preset's control
voltage instead of 0.35 V). lock_corners and model_agreement have no value there.

Cause. Not separated: the eighth copy (a cycle of the main path's table) at ff, -40 C,
with icp held at the N = 20 preset's control voltage; the bench's log check stops on
any singular-matrix warning (benches/model.py, check_stepping_log). Not re-run.

Fix. Open: run the pump deck at ff, N = 20 alone and look at node dmu of that copy's
held levels; the table's cycles could be fed to stage_pump in a deck of their own so
that a copy off its operating range does not stop the bench.
