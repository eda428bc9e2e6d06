# div: den's own edge was the divider's first clock, one ring period early

Symptom. With the standby state of a div edge (all cells in (0, 1)) and the clock
gate c0 = ring AND den, the first div edge came on the ring's 27th rising edge after
den at N = 28 and the 19th at N = 20, N - 1 at both, and the ring edge that caused it
lay one ring period before refd(k+1): -240.4 and -40.4 ps with the reference shifted
by +100 and -100 ps after den (tt, 6.97 GHz, N = 28), -294.8 and -94.8 ps (tt,
4.99 GHz, N = 20). Unshifted that is -140 ps at 7 GHz and -195 ps at 5 GHz, about
-1.0 ring period: the divided edge one ring edge before the one the main loop takes,
so the two loops would start a ring period apart. Scratch deck outside signoff
(ngspice 45, tt, the ring of analog/ring.sp at band 3, 0.289 V and band 8, 0.426 V,
with the output buffer and the APD, the divider into the aid PFD and 5 fF, refbuf,
wingen, the aid PFD and the dead-zone creator; ren and den through 1 kohm, 20 to
31 ps after a ref_buf edge), working tree after commit b9c7fc5; schematic.

Cause. At the top ren and den rise together while the stopped ring is high (ren low
holds ring = 1). c0 = ring AND den then rose with den and fell at the ring's first
fall, half a ring period later: den's own edge was the first clock, and the ring's
first rising edge (168.5 ps after den at 7 GHz) the second.

Fix. The clock gate passes den only while the ring is low: a set latch dl =
NOT(denb OR (ring AND dlb)) (analog/div.sp, Ndl1-Ndl8), c0 = ring AND dl. The first
clock is then the ring's first rising edge after den, whichever level the ring has
when den rises, and the first div edge comes on the ring's N-th rising edge.
