# apd: a ring edge before the window gave "up", the wrong sign

Symptom. Bench apd over the whole ring period (`signoff sim signoff/eclap.toml apd
--corner tt --at chan=28`, schematic, the APD of commit fe44574): the ring edges at
-39.96 to +30 ps about refd were followed (up - dn within 7.5 ps of the offset), the
edges at -50, -60 and -70 ps gave up = 102.8 ps, dn = 0, and those at +40 to +70 ps
the same. The capture ran from between -50 and -40 ps to between +30 and +40 ps
(edges -45 and +35 ps, centre -5 ps), and for a ring early by 45 to 71 ps the main
loop pushed the ring earlier still.

Cause. A ring edge that comes before the window opens leaves the ring side disarmed
(its input is high when the hold ends), so only the reference side is set, at refd,
and the hold clears it about 100 ps later: the output of a late ring, whichever side
the edge is on.

Fix. A third side x and a decision latch (analog/apd.sp): if at refd the ring side is
disarmed and the ring still high, the reference side is blocked and x, whose pulse
goes to dn, is set instead, so an early ring outside the capture gives dn and no up.
The bench figures are in the header of analog/apd.sp.
