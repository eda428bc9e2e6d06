# ring: MOS capacitors as the fixed load make the operating point singular

Symptom. The fixed load on n1 and n2 was tried as MOS capacitors (kit NMOS with the
gate on the node and drain, source and bulk on vss; and PMOS likewise on vdd), so
that it would not spread with cscale (band-sweep decks of the schematic, run with
ngspice outside signoff). ngspice then printed "Warning: singular
matrix: check node n....ncn#di" (and #t) while finding the operating point, which
benches/spice.py rightly takes for a failed run. A MOS capacitor that is off at the
operating point (for example the NMOS one on n2, which is low when the ring is
stopped) always gave it; choosing each one's type so that it is on at the stopped
state did not cure it.

Cause. A kit device with its drain tied to its source has internal nodes (drain and
thermal) with no DC conductance at the operating point.

Fix. The fixed load is an ideal capacitor {C*cscale}. The cost is a few per cent more
frequency spread at the fastest band over the corners, which the bank's range covers.
The same warnings appear with any such MOS capacitor in this kit.
