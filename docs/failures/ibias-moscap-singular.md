# ibias: operating point failed with the MOS decoupling capacitors

**Symptom.** The bias bench's operating point failed ("Warning: singular matrix:
check node n.xib.ncp#di", then "Dynamic gmin stepping failed", "source stepping
failed", "Transient op failed, timestep too small"), and every figure after it was
empty. Small decks with ibias alone converged but printed the same singular-matrix
warnings at some corners, mostly for the instance that was shut down.

**Cause.** Two things. The MOS capacitors (gate on vbn or vbp, drain, source and
bulk on one rail) leave the device's internal nodes with next to no conductance at
the first Newton iterations, which ngspice reports as a singular matrix. And the
bench as a whole (three references, five precharge blocks with their ladders
floating while pen is low) needs more than the default 100 Newton iterations for its
operating point; once those ran out, gmin and source stepping failed on the nearly
singular capacitors.

**Fix.** Each MOS capacitor's drain reaches its rail through a 1-ohm strap
({1*rscale}), which removed the warnings for an enabled reference at every corner
and supply tried; the bench sets `.options itl1=1000` (and `rshunt=1e12` for its
capacitor-only nodes). With both, the bench runs clean at tt, ss and ff. Benches
that include ibias and meet a singular-matrix warning should raise itl1 first.
