# pac: singular operating point (MOS capacitors and held nodes)

Symptom. Every run of the pacpump bench printed "Warning: singular matrix: check
node n.xpac.ncpp#di" (and ncpl#t, ncv#t, in the pump ncvn#t) while finding the
operating point, then needed dynamic gmin stepping. The loop bench reads "singular
matrix" as a failed run, so it could not use this PAC.

Cause. Two things. (1) A MOS capacitor with drain, source and bulk on one node
(Ncpp: vdd vp vdd vdd) gives this kit's BSIM-CMG models an internal node that
ngspice reports as singular; a 1-ohm strap on the drain cures it for NMOS devices
but not for a PMOS capacitor whose channel is on vdd (tried: pmos_slvt, lvt, rvt,
l=40n to 1u). (2) vp and vn have no DC path while the reset switches and the
steering switches are off, so the matrix is nearly singular at the operating point.

Fix. Every MOS capacitor in pac and pump is an nmos_slvt whose channel reaches its
node through a 1-ohm strap: gate on the held node with the channel on vss, or gate
on vdd with the channel on the held node (this one replaces the PMOS capacitors; it
also falls with the node voltage, so Cp stays flat). Keepers Nkp/Nkn (nmos_slvt
l=20n nfin=1, gate and source on vr) give vp and vn about 1e-8 S to the reset level;
they leak under 1 nA, equal on both halves. After this the pacpump log shows no
singular-matrix warning from pac or pump at tt (run of 23:50 UTC, local deck); the
remaining warnings in that log name ibias's decoupling devices (xib.ncp, xib.ncn,
PMOS/NMOS capacitors with a strap), which belong to ibias.
