# pump: charge at the pump edges from the switch drivers' bias rails

Symptom. With steering switches of 16 fins the rising edge of pul put -16 aC into
icp (0.5 ps of phase at the design gain) and the current settled for about 0.3 ns
after the edge.

Cause. The switch gates swing to bias levels (vcn, vcp) rather than to the rails.
Charging a 16-fin gate from the vcn rail pulled vcn down by about 10 mV, which moved
both input drains (xn, xp) at once; the down current followed at once, the up
current only through the PMOS mirror, so for a few hundred ps the paths differed.
The drivers' PMOS from vcn (and NMOS to vcp) were also weak, so each pair broke
before it made on the rising edge.

Fix. Switches of 4 fins (a quarter of the gate charge, still weakly inverted at
about 1 uA), rail capacitors three times larger (nmos_slvt l=1u nfin=60 on vcn and
on vcp), and drivers whose devices to the bias levels (slvt nfin=8) are stronger
than those to the rails (rvt nfin=1). Rising-edge charge fell to about +9 aC;
the falling edge still gives about -18 aC (the PMOS path, with less headroom, stops
a few ps before the NMOS one), so about -9 aC (-0.3 ps) remains at dt = 0 and tt.
Slowing the drivers to the rails further (l=100n) did not help: the switches in weak
inversion turn off within the first 50 mV of their gate swing.
