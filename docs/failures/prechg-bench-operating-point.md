# prechg: operating point of the bias bench failed at the fast corner

**Symptom.** The bias bench (three references, six precharge blocks) found no
operating point at ff (-40 C): "Dynamic gmin stepping failed", "source stepping
failed", "Transient op failed, timestep too small", and ngspice's last node
voltages were all NaN. With `.options itl1=1000` the ops passed at tt but not at
ff; tightening reltol to 1e-4 (which the transient needs, see below) made them fail
at tt too. Each precharge block alone converged; pairs of them did not.

**Cause.** Two things. With the transmission-gate tree in slvt (and partly lvt), a
single block with pen low already ended in NaN at ff (-40 C): the kit's low-threshold
models blew up at some Newton step; rvt gates did not. And a deck with several
blocks whose ladders float while pen is low (held only by leakage, conductances of
1e-15 S and less at -40 C) leaves Newton so little to hold on to that it wanders
into a NaN from some start points, whatever the iteration limit.

**Fix.** In the block: the tree is rvt (nfin=16), and Rpu (10 Mohm from vdd) feeds
the diode Nld, so the floating ladder has a defined level (about 0.2 V) at every
temperature. In the bench: no operating point at all; one transient from rest
(`uic`), supplies ramped over 1 ns, settled values read at the end of each interval.
A second numerical failure, the step control giving up some 20-40 ps after pen's
rising edge ("Timestep too small ... trouble with node pen", or "x1.p0b"; p0b is
kicked about 70 mV above vdd by the tree's gate capacitance as the ladder comes on),
came and went with the corner, the temperature and the number of blocks on one pen
source: reltol=1e-4 cured it at ss but not at tt, -40 C; gear (maxord=2) cured that
but failed at ff. The bench uses `.options method=trap reltol=1e-4 chgtol=1e-16`,
which went through at tt (25, -40, 125 C), ss and ff. The first pen inverter is
nfin=4 (was 2), which removed the failure in a one-block deck. The operating point
of a deck with one precharge block whose node is driven (as in the loop) converged
at every corner in trial runs.
