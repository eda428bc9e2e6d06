# pacpump: the operating point at gain code 8 failed at ff under KLU

Symptom. With `.options klu` added to bench pacpump (for speed), the run at the fast
corner (`signoff sim signoff/eclap.toml pacpump --corner ff`, 0.735 V, -40 C) stopped
at its third transient, code 8, dt = -10 ps: "singular matrix: check node
n.xpac.ncnn#di", dynamic gmin stepping, true gmin stepping and source stepping
failed, then "Transient op failed, timestep too small". Codes 0 and 12 had passed in
the same run. The error voids the whole run.

Cause. The internal drain node of the PAC's MOS capacitor Ncnn (drain and source on
one node through its 1-ohm strap) leaves the matrix near-singular at the start of
gmin stepping; with the KLU solver the dynamic gmin stepping then failed, where
ngspice's default Sparse solver completes it. The same deck cut to that one case
(the ff header and cells of the failed run, ngspice 45 outside signoff) converged
under Sparse ("Dynamic gmin stepping completed") and failed under KLU.

Fix. The bench keeps the Sparse solver (no `.options klu`); every earlier pacpump run
used it. The other benches that use KLU (loop, vco) start from other circuits; this
note does not say that KLU is safe for them at every code.
