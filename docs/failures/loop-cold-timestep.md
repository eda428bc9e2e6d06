# loop: at -40 C and 5 GHz the run stopped, "timestep too small"

Symptom. Bench loop at ff (-40 C), N = 20, with the maximum step at one 50.37th
of the 5 GHz ring period (3.97 ps), stopped before its end every time:
- `signoff sim signoff/eclap.toml loop --corner ff --at chan=20` (schematic, the
  working tree after commit edb08af): at 24.64 ns, "doAnalyses: TRAN: Timestep too
  small; time = 2.46437e-08, timestep = 4.96327e-24: trouble with node ref_in";
- with abstol=1e-10 added (the fix that refbuf-cold-timestep.md found for the window
  bench at -40 C), in the CI run of commit 0da67cb: at 32.56 ns, after six "singular
  matrix" warnings at xwingen.nn_c4_d (a MOS capacitor's inner drain), the same
  message.
tt and ss at N = 20 with the same step, and ff at N = 28 (2.84 ps), ran through.

What was tried (the same deck cut to 36 ns, ngspice alone, one thread, unless
said): the Sparse solver in place of KLU, with and without abstol: stopped at 32.56
and 24.64 ns; a 50 fF pad on ref_in in place of 10 fF: stopped at 28.63 ns (node
xibias.enb); method=gear: singular-matrix warnings at xpump.nmn, so the bench would
fail; rshunt=1e12: stopped at 24.64 ns; reltol=1e-4: singular-matrix warnings at
xpump.nsn2; trtol=1: stopped at 20.56 ns; xmu=0.4 (damped trapezoidal rule): ran
through, but moved a lone ring's frequency from 7.0005 to 7.1956 GHz at tt, far too
much; a step of 3.0 ps: ran through 36 ns. Then with the step at 2.836 ps at every
channel (commit 30155c5): its CI run went through at ff, N = 20 and 28, but the next
run at ff, N = 28 (the bench with the divider's start moved, docs/failures/
loop-divider-first-count.md) stopped at 51.26 ns after "singular matrix" warnings at
node m0, "trouble with node ref_in". The earlier CI run of commit 7051a71, at 2 ps
with neither klu nor abstol, went through at ff, N = 20 and 28 (196 ns each).

Cause. Not pinned down: at -40 C the kit's models and a step of about 3 to 4 ps let
ngspice's step control collapse shortly after a reference edge (within 200 ps of
it each time), at moments that move with the options and with the sources' timing,
and in a different block each time; that the failure comes and goes with the step
while the solver, gmin-like shunts and tolerances do not cure it points at the
integration of the fastest edges at the cold corner, not at a floating node.

Fix. The maximum step is one 50.37th of the 7.0 GHz ring period (2.836 ps) at every
channel and, below 0 C, 1/sqrt(2) of that (2.005 ps, near the 2 ps of the runs that
went through); abstol=1e-10 stays, as in the window and APD benches (benches/loop.py,
max_step). The cost at -40 C is about 1.4 times the points.

Re-run on the blocks of commit 3438c5d (1008 transistor instances in the deck). The
loop deck that bench loop wrote at ff, N = 20 (`signoff sim signoff/eclap.toml loop
--corner ff --at chan=20 -j 1`, its loop.sp), run by ngspice alone with one thread and
only the maximum step changed to one 50.37th of the 5 GHz ring period (3.971 ps):
stopped at 11.541 ns, 180 ps after the end of the second reference edge's ramp,
"Timestep too small; timestep = 4.96325e-24: trouble with node ref_in", after
"singular matrix" warnings at an inner node of a wingen device and at the divider's
qbb0. With `.options itl4=100` added: the same stop at the same time to every digit
(Newton's iteration limit is not the cause). With method=gear maxord=2 in place of
trap: stopped at 7.397 ns, 37 ps after the first reference edge's ramp, the same
message. The step at the stop is 1.25e-12 of the maximum step in all three, so ngspice
cut the step to its floor at one time point rather than shrinking it over a stretch:
the Newton iteration at that point does not converge at any step, which points at a
device evaluation (the kit's BSIM-CMG at -40 C) rather than at the integration of an
edge. Not pinned down further; the fix above (2.005 ps below 0 C) stands, and its cost
is the largest single item of CI's core-minutes that a cure would save (about 0.3 of
the two ff runs; README, Run time).

Third look, on the deck of commit 8da85fd (bench loop's loop.sp of CI's run at ff,
N = 20, run by ngspice alone with one thread and the kit's start-up file, the maximum
step 3.971 ps): to 14 ns, the deck as written stops at 11.541 ns as before (six
"singular matrix" warnings first, at an inner node of the PAC's Ndg), and so do
gmin=1e-10, pivrel=1e-2 with pivtol=1e-10, and abstol=1e-9 (the last without the
warnings), each to the same digit. vntol=1e-5 (node voltage tolerance 10 uV, against
the default 1 uV; reltol's 1e-3 of a node's level is the larger term on every node
above 10 mV) ran through 14 ns with no warning; the whole 120 ns run with it stopped at
39.533 ns, "trouble with node xdut.xibias.enb" (the bias reference's enable inverter
output, a static node at 0 V), and with vntol=1e-4 at the same time to every digit.
All node voltages at the last point (the run with every vector saved): the APD's ad
and the PAC's dn inverters are in the middle of an edge there, and several stacked or
MOS-capacitor inner nodes of wingen, the APD and the divider sit 0.05 to 0.12 V below
ground or above vdd (charge coupled onto nodes that the cold devices barely leak).
So the node tolerance was one obstacle at 11.54 ns and not the one at 39.53 ns; the
cause there is not found. Nothing changed in the bench: 2.005 ps below 0 C stands.
