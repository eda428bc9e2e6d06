# apd: bench apd's free ring drifted, and its offsets stepped 13 ps a cycle

Symptom. The first form of bench apd on the loop's own ring (`signoff sim
signoff/eclap.toml apd --corner tt --at chan=28 -j 1 --out build/signoff/apd_new_tt28`,
working tree after commit ea75d11; schematic with estimated wire loads) set the
reference's period to 28 ring periods less 1.9 ps from a probe of the ring's period
(142.43 ps over 1.5 to 4.5 ns), so that the ring edge would move 1.9 ps against refd a
reference cycle. Over the 78 measured cycles (312 ns) the ring's mean period was
142.84 ps, the offsets moved 9.7 to 13.8 ps a cycle, and the bench failed on its own
grid check: "the offsets leave a gap of 6.18 ps between -59.75 and -53.57 ps, wider than
2.0 ps".

Cause. The decks started the ring from its operating point, with ren low. The ring's
band bank leaves its switched-off capacitors floating in series with their switches,
and at an operating point those nodes sit at their DC values (about 0 V, the ring
stopped for a long time). Once running, the floating nodes swing below ground and the
switches conduct on those swings, so their charge moves over tens of nanoseconds:
in a scratch deck of the same cells (the ring with the vco bench's stand-in loads,
band 4 at 0.3835 V, tt, ngspice alone) the period rose from 142.76 ps at 2 ns to 143.42
at 11 ns, 143.47 at 40 ns and 143.48 at 180 ns; at N = 28 a change of 0.01 ps moves the
ring edge 0.28 ps a reference cycle. A deck powered up from zero (uic) instead leaves
the charge that the supply's ramp couples onto those nodes, which changes only through
the switches' leakage: in bench apd's settling run at tt (band 4 at 0.3984 V, 200 ns)
the period held 141.867 to 141.881 ps from 2 ns to the end.

Fix. benches/loopring.py: a settling run powers the ring up from zero, runs it for
20 ns and stops it; every inner node of the ring cell at its end starts the ring in
the bench's later decks through .ic (the operating point with those nodes held), and
the check decks that set the control voltage start from there too. In the scratch
deck started that way the period stayed within 143.480 to 143.482 ps over 40 ns. The
bench's step is now 1.8 ps, the grid check unchanged (2 ps). The figures of the
repaired bench are in analog/apd.sp's header.
