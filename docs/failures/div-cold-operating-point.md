# div: the operating point failed at 20 C and below

Symptom. With the divider in a deck, ngspice's operating point failed ("DC solution
failed", every node nan, or gmin and source stepping failing one after the other)
at 20 C and below with the tt models, and at -40 C (the fast corner's temperature),
whether den was low (standby) or high, and whatever the ratio code. It converged
at 25 C and above, though at 25 C only by chance of the order of the netlist (a
copy of the same netlist without its comment lines behaved differently). A single
TSPC output stage with an open output, alone in a deck, failed the same way at
-40 C. `.options gmin=1e-9` (and gminsteps, itl1) changed nothing.

Cause. Nodes that only off transistors reach: inner nodes of the series stacks of
the dynamic gates, and any node between an off PMOS and an off NMOS. The kit's
BSIM-CMG models run through OSDI, and ngspice adds no gmin at their terminals (the
gmin option had no effect), so such a node has only the device's own off
conductance, which at low temperature is so small that the first Newton steps move
it by orders of magnitude beyond the supply; the models then return nan.

Fix. `.options rshunt=1e10` (10 Gohm from every node to ground) gives every node a
conductance; with it the divider's operating point converged at -40, 0, 20, 25, 60
and 125 C (tt, standby). 1e11 was not enough. It moves at most 70 pA a node, far
below every current the aid path uses; benches/aid.sp subtracts its share from the
pump leakage it measures. The block itself is not changed: the inner nodes of
stacked gates are in any CMOS logic. Every deck that holds the divider and solves
an operating point (the closed loop too) needs the option, or the same in the
project's sign-off options, or a start with uic.
