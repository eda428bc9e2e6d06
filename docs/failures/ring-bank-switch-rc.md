# ring: bank switches too small for the faster stages

Symptom. With 5 fF bank units and 4-fin switches, the ratio of band 0 to band 15
(both at vctl = 0.20 V, typical; schematic, in a band-sweep deck run with ngspice
outside signoff while the ring was being sized) was 1.85 with rvt stages but only 1.61
with lvt and 1.39 with slvt stages, so the faster stages lost much of the bank's
range.

Cause. A 4-fin rvt switch of l = 20n in series with its capacitor has an RC time
that is not small against the delay of a fast stage: the switched-in capacitor is
only partly charged each transition, so it counts for less than its value.

Fix. Three times the switch width (12 fins a 5 fF unit) gave 2.02, 1.90 and 1.81 in
the same set-up. The ring uses 24 fins for each 15 fF unit, the same ratio of fins
to capacitance in every bit (so every bit has the same RC), and its range then
follows the capacitance.
