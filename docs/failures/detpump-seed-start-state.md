# detpump: seeds started from the nominal state drift for several cycles

Symptom. The rewritten bench started every seed from the nominal copy's node voltages
at a cycle boundary (.ic). Charges of successive cycles at one and the same offset then
differed by far more than the track and hold's carry explains: seed 4 -529.6 then
-821.5 aC, seed 6 -786.4 then -488.3 aC, seed 14 -22.8 then +90.6 aC (`ECLAP_JOBS=3
signoff sim signoff/eclap.toml detpump --corner tt -j 1 --out build/signoff/detpump_tt`,
uncommitted bench code before commit 9ee06b6, schematic, gain code 8); the nominal copy through
the same method moved by -30 aC. The three-cycle fit then gave seed 14 no zero, and the
nominal state also set the seeds' refd from the nominal vbn (seed 6's ring sat 4 ps
earlier from ref_in than with its own bias).

Cause. Mismatch moves the DC levels of the bias network (ibias and its decoupling
moscaps on vbn and vbp, the pump's pb, vcn, vcp with 0.5 pF each, the PAC's nb1, pl
and vr): forced to the nominal copy's levels by .ic and then released, they relax over
several reference cycles, and the pump's currents with them.

Fix. The bias nodes (BIAS_NODES in benches/detpump.py) are left out of the carried
state, so each seed's operating point sets them, and only the switching and held nodes
come from the nominal state. A trial run at tt in the same run folder (outside signoff)
gave seed 4 -596.6 then -611.0 aC, seed 6 -259.5 then -160.3 aC, seed 14 +67.7 then
+53.4 aC, and the nominal copy's charges unchanged (-112.8, -142.9 aC). With the fix,
seed 1's zero by the method lay within 0.02 ps of that of a four-cycle periodic run of
seed 1 from refd (header of benches/detpump.py). A pattern of BIAS_NODES that matches
no node fails the bench, so a renamed bias node cannot quietly undo this.
