# dzc: a narrow dead zone stopped at the delay chain's own gates

Symptom. The exclusive-pulse dead-zone creator with the first design's two-part delay
(an inverter loaded by a MOS capacitor, an inverter, then the starved inverter, all
1-fin) gave a dead zone near 50 ps at tt with the smallest capacitor (nfin=1) and four
starving devices, and about 60 ps with one (scratch deck outside signoff: the cell
alone, PFD-like pulse pairs from kit inverters at offsets of 5 to 60 ps, the real
ibias, tt).

Cause. Six 1-fin gates between the exclusive pulse and the AND, each loaded by the
next and by wire, cost about 8 ps each; the exclusive NOR's slow rise shortened the
pulse by a further 5 ps.

Fix. The gate part removed, the starved inverter driven by the exclusive pulse
itself (eight starving devices in parallel, a 1-fin MOS capacitor as the trim), and
2-fin devices on the exclusive NOR, the starved inverter's switch and the inverter
after it: 29 to 31 ps at tt in the same scratch deck (23 to 24 ps at ff, about 35 ps
at ss). The bench figures are in the header of analog/dzc.sp.
