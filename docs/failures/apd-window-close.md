# apd: the window closed late, and early edges raced the end of the hold

Symptom. With the input gates a = NAND(in, en), en = NAND(NOT win, wd2), the APD
took ring edges from -46 to +58 ps around refd (quick run, ideal edges, window
100 ps centred on refd, tt, 25 C): a middle 6 ps late. Edges just after the
window opened gave short dn pulses (dn 76.0 ps at -44 ps against 77.6 at -42).

Cause. The close went through an inverter and a NAND after win fell, while the
opening waits for the hold to be released through two NOR gates, whose series
PMOS are slow. Near the opening the set races the release of rx.

Fix. The input gate is an OAI21, a = NOT(in AND (win OR wd2b)): win itself closes
the input one gate after it falls. The acceptance then ran from about -43 to +45
ps. The race at the opening remains over the first 2 ps of the window, far from
the locked edge.
