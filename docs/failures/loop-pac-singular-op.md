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

Fix. Made in the PAC itself afterwards (docs/failures/pac-singular-op.md): the
held nodes reach the reset level through 100 Mohm simulator aids and the MOS
capacitors have 1-ohm straps, and the devices ncpl and ncpp no longer exist in
analog/pac.sp. The loop bench now starts every run from zero (uic), so it finds
no operating point at all.
