# dzc: the aid loop's dead zone was wider than the APD's capture

Symptom. Bench aid gave a dead zone of 75.6 to 95.2 ps over the corners (analog/dzc.sp
of commit fe44574), and bench apd at tt, chan = 28 a capture from -45 to +35 ps
(`signoff sim signoff/eclap.toml apd --corner tt --at chan=28`, schematic). Between
the capture's edge and the dead zone's, and at 7 GHz out to the ring's half period
(71 ps), neither loop pulled the phase back, and the main loop pushed the wrong way
on the early side (apd-early-edge-wrong-sign.md).

Cause. The dead-zone creator compared each PFD pulse with a delay, so its dead zone
was that delay less the PFD's reset width (45 ps at tt, 64 ps at ss): the delay had
to outlast the reset width at every corner and track it.

Fix. The creator takes the exclusive part of each pulse (up2 AND NOT dn2, dn2 AND NOT
up2), whose width is the offset itself, with no reset width in it, and passes only its
part beyond a short delay: a dead zone set by that delay alone (42 ps up and down at
tt in bench aidzone, run build/signoff/aidzone2_tt, against the capture's 45 ps). The
scratch figures and the bench figures are in the header of analog/dzc.sp.
