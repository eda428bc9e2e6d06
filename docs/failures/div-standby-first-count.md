# div: the first count after den was 16 at every channel

Symptom. After den rose, the divider's first output edge came 16 ring edges later
at every channel, N = 20 and 28 alike (bench loop's preset check, which logs
"divider rises 16 ring edges after den", with the divider of commit b9c7fc5;
schematic). The logic raises ren and den together on a ref_buf edge so that the
ring and the divider start in step with the reference; for that the first count
must be N, one reference period of ring edges, and with 16 the divider's first edge
came 4 to 12 ring periods (0.6 to 1.7 ns at 7 GHz) before the reference edge it was
meant to meet.

Cause. The standby state. Den low held every 2/3 cell in (QA, QB) = (0, 0). From
(0, 0) each cell goes to (1, 0) and then to (0, 1), and the modulus chain's first
output cycle from that state holds no swallow: the cell equations of the header
give a first rising edge of mo0 on the 16th clock edge for every code, then N
between edges (a model of the equations outside the project, checked against the
transistors' 16).

Fix. The standby state is the state of every cell at div's rising edge, all cells
in (0, 1): the holders of qbb are NMOS gated by den's inverse, those of qab stay
PMOS gated by den. From it the cell equations give N edges to the first div edge and
N between the later ones. mo0 is high in that state, so div is gated by a set latch
g that rises only after the first clock edge has moved cell 0 out of (0, 1) (a plain
NAND with den would have put out a runt at den); the aid PFD's replica carries the
same NAND. Measured in a scratch deck (ngspice 45 outside signoff, tt, working tree after
commit b9c7fc5, schematic: the ring of analog/ring.sp at band 3, 0.289 V with the
output buffer and the APD, the divider into the aid PFD and 5 fF, refbuf, wingen,
the aid PFD and the dead-zone creator; ren and den rising together through 1 kohm,
20.6 ps after a ref_buf edge): the first div edge comes on the ring's 28th rising
edge after den at N = 28, and every later period is 28.000 ring periods, with no
div pulse before it (div below 0.3 mV from den to its first edge). That needed the
clock gate of failure note div-first-clock-at-den as well.
