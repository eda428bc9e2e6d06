# ring: stop devices in the footer leave nodes with no DC path

Symptom. In the first topology, ren gated the fixed footer NMOS of stage 1 and a
second NMOS in series with the starving device. With several rings in one deck (a
band-sweep deck of the schematic run with ngspice outside signoff) the operating
point at ss, -40 C failed: every node went to NaN ("Transient op failed,
timestep too small"), although one ring alone converged.

Cause. With ren low both footer paths of stage 1 are off, so its footer node and the
node between the starving device and its enable device are joined to the rails only
through off devices; at -40 C their leakage is so small that the matrix is nearly
singular, and Newton's method blows up.

Fix. The enable NMOS now sits in series between the main NMOS and the footer node, as
in a NAND; the footer (fixed NMOS with its gate at vdd, starving NMOS with its gate
at vctl) always ties the footer node to vss. Stages 2 and 3 carry the same enable
device with its gate at vdd, so the three stages match. The operating point then
converges (with gmin stepping; see ring-bench-operating-point.md).
