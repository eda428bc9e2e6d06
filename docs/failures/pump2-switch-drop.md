# pump2: series switches took the headroom of the current sources

Symptom. The first aid pump (each path: the mirror source, an enable switch and the
up or down switch in series, all l=40n nfin=4) gave 15.5-16 uA up at icp = 0.35 V
at tt instead of about 20 uA, falling to 12.6 uA at 0.5 V (ss: 11.8 and 7.4 uA), from
a DC sweep of a scratch deck with an ideal 10 uA into the unit diodes.

Cause. The two l=40n PMOS switches dropped 0.2 V between them at 15 uA (about 4.5 kohm
each at 0.55 V of gate drive), which left the up source 0.15 V of drain voltage.
A second attempt, a local low-overdrive copy of the bias (a unit device into a
wide diode, mirrored by a wide output), lost more current than it won: its own
reference device has less drain voltage than the unit diode of ibias, and the
output still ran out of headroom near 0.5 V.

Fix. One switch a path, next to icp (l=40n nfin=6, about 30 mV at 20 uA), and the
power-down moved to the gates of the sources (transmission gates from vbp/vbn,
pulled to the rails when aen is low). The current then stays at 18-19.5 uA over
0.2-0.5 V at tt except the up path at 0.5 V; the up source still runs out of drain
voltage there (bench aid prints the currents at both ends of the window).
