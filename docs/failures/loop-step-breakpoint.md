# loop: at 5 GHz the run stopped on a reference edge, "timestep too small"

Symptom. Bench loop at N = 20 with a maximum step of one 50th of the ring period
(exactly 4.000 ps) stopped at every corner at 32.41 ns, the fifth rising edge of
the reference source: "doAnalyses: TRAN: Timestep too small; time = 3.24118e-08,
timestep = 5e-24: trouble with node xdut.xibias.enb" (tt), "... node ref_in" after
three "singular matrix" warnings at xwingen (ss), and a "singular matrix" warning at
xprechg (ff) (`signoff sim signoff/eclap.toml loop --corner tt --at chan=20`, also ss
and ff, schematic, the working tree of commit edb08af). At N = 28 (2.857143 ps,
the value rounded to seven digits in the deck) the runs went through.

Cause. With a step of exactly 1 / (50 x N x 250 MHz), a reference period is a whole
count of steps (50 N), so the steps that the maximum step sets reach the reference
source's next breakpoint within rounding error; ngspice then tried a step of 5e-24 s
to close the gap, and gave up. Decks of the same circuit at 3.96 and 3.9706 ps ran
through 40 ns with no warning.

Fix. The maximum step is one 50.37th of the ring period (benches/loop.py,
STEPS_A_CYCLE): N x 50.37 is never a whole number for N = 20 to 28.
