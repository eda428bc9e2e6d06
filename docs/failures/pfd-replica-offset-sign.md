# pfd: a longer reference replica moved the aid path's offset the wrong way

Symptom. With the replica's load pair Nrc1/Nrc2 at nfin=12, bench aid gave an aid
path offset (the ring-to-reference offset at which up2 and dn2 are equally wide) of
+6.5 ps at tt, +4.5 ps at ss and +8.8 ps at ff, and a dead zone off centre by as
much (tt: 69.7 ps up, 60.9 ps down). Lengthening the replica to nfin=15 to centre it
made it worse: +14.6 ps at tt (dead zone 78.6 ps up, 52.6 ps down) and +14.4 ps at
ss (`signoff sim signoff/eclap.toml aid --corner tt`, `--corner ss`, schematic).

Cause. A sign slip in the tuning: up2 and dn2 balance when the replica's edge meets
the divider's, t_ref + D_rep = t_ring + D_div, so the balance offset t_ring - t_ref
equals D_rep - D_div: a positive offset means the replica is already the longer
path (the divider's output, with its 5 fF, reaches the PFD's set stage with a slower
edge than the replica's, which the delays at vdd/2 do not show).

Fix. The pair shortened to nfin=10 (about 2.7 ps a fin at tt); the offsets at each
corner are in the header of analog/pfd.sp.
