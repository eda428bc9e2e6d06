# dzc, pfd: MOS capacitors with drain and source on one net made the matrix singular

Symptom. The operating point of the dead-zone creator and of the aid PFD (scratch
deck, tt) printed "Warning: singular matrix: check node n.xz.nda4#di" and the like
for the MOS capacitors (Nua4, Nda4 of dzc; Nrc1, Nrc2 of pfd), with their drain,
source and bulk on one rail, and at 125 C the operating point failed.

Cause. With drain and source on the same net the model's inner drain and source
nodes have no DC path of their own (the same was found for the decoupling of
analog/ibias.sp).

Fix. As in ibias: each MOS capacitor's drain goes to its rail through a 1-ohm strap
({1*rscale}), its source and bulk directly. The warnings are gone and the delay,
which depends on the gate capacitance only, is unchanged.
