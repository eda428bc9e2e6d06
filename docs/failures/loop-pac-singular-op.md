# loop: the operating point is singular at two nodes of the PAC

Symptom. The bring-up loop with ibias, pac and pump as transistors (tt, N = 28,
benches/bringup/run.py --transistors ibias,pac,pump) ran to its end and locked,
but ngspice printed "Warning: singular matrix: check node n.xdut.xpac.ncpl#t"
and "... n.xdut.xpac.ncpp#di" while finding the operating point, then "Starting
dynamic gmin stepping", which completed. benches/spice.py reads "singular matrix"
as a failed run, so the loop bench fails with that netlist; the same warnings are
in bench pacpump's own log.

Cause. Two internal nodes of the PAC (ncpl, ncpp, by their names the holding
devices of the MOS capacitors) have no DC path at the operating point, so the
matrix is singular until gmin is added.

Fix. Not made here (analog/pac.sp is not a file of the loop). The PAC needs a
defined DC level on those nodes at the operating point (for example a reset
device that is on at time zero, or a start state of the reset and up/dn inputs
that connects them). Until then the loop bench with the transistor PAC fails by
design rather than trusting a gmin-stepped start.
