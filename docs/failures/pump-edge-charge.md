# pump: charge at the pump edges from the switch drivers' bias rails

Symptom. With steering switches of 16 fins the rising edge of pul put -16 aC into
icp (0.5 ps of phase at the design gain) and the current settled for about 0.3 ns
after the edge (pacpump bench, schematic with estimated wire loads, tt, an earlier
pump).

Cause. The switch gates swing to bias levels (vcn, vcp) rather than to the rails.
Charging a 16-fin gate from the vcn rail, held by about 40 fF, pulled vcn down by
about 10 mV, which moved both input drains (xn, xp) at once; the down current
followed at once, the up current only through the PMOS mirror. The drivers' PMOS
from vcn (and NMOS to vcp) were also weak, so each pair broke before it made on
the rising edge.

Fix. Ideal rail capacitors of 0.5 pF on vcn and vcp (a kick of well under 1 mV),
switches of 8 fins, and drivers whose devices to the bias levels (slvt nfin=8) are
stronger than those to the rails (rvt nfin=1). Slowing the drivers to the rails
further (l=100n) did not help: switches in weak inversion turn off within the first
50 mV of their gate swing. What remains at dt = 0 is in the offsets that the bench
prints.
