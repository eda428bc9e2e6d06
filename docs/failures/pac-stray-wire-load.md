# pac: a wire load on a node that no longer exists, and none on eight new ones

Symptom. benches/mmsens.py's operating point of the PAC failed ("singular matrix:
check node xpac.snlb4"), on the cells of commit 4ba3ed3. A check of every block's
internal nets against its estimated wire loads (a short script over analog/*.sp:
every internal net with a {cwire} capacitor, every such capacitor on a net that a
device or element uses) found one stray capacitor and eight unloaded nets, all in
pac.sp: Cw31 on snlb4, which no device touches, and none on snlb4_1 to snlb4_8.

Cause. When the PAC's local bias diode Nlb4 was split into eight one-fin instances,
each with its own degeneration resistor (Nlb4_k, Rlb4_k, nodes snlb4_k), the wire
load of the old source node stayed on its name. Left floating, that node has no DC
path: the benches ran through it only because their operating points use rshunt or
uic. Every other block passed the check.

Fix. Cw31 is now eight capacitors of {cwire}, one on each snlb4_k, as on every other
local net (analog/pac.sp): 0.15 fF on each of eight source nodes
behind 8 kohm each; the benches' figures after it are those of the CI run that follows
this change (README).
