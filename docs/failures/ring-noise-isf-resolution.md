# ring (noise study): n2's ISF between the kicks

Symptom. In the phase-noise study's runs of commit ba0cc3c (`python3
studies/ring_noise.py --corner C`, schematic), the ISF at q and at 2q agreed within
1.0 % rms of max|Gamma| on every node but n2, where the rms difference was 2.4 % at tt,
0.8 % at ss and 3.3 % at ff, and the largest 10.4 % (tt) and 12.7 % (ff).

Cause. Not the kick's size: n2's Gamma_rms at q and 2q agree within 0.7 % (tt 4.487
and 4.466, ff 4.773 and 4.742). n2's ISF swings from +4.9 to -4.5 within about 45
degrees (n2 turns from rising to falling at the top of a slow, nearly triangular
swing), and the 32 kicks sample the cycle every 11.25 degrees; the 2q copy's kicks fall
at other phases (its accumulated delay shifts them), and the straight lines between
samples differ most on that swing.

Fix. None applied: the comparison is printed with its rms and largest values, and the
study's L(f) takes n2's ISF joined by straight lines. More kicks (--kicks 48) would
halve the spacing at about 1.5 times the kicks' transient (about 25 instead of 16
minutes at tt); not run.
