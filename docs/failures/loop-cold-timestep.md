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

Fourth look, on the loop deck that bench loop wrote at ff, N = 28 (`signoff sim
signoff/eclap.toml loop --corner ff --at chan=28 -j 1 --out build/signoff/ff28_deck`,
the working tree after commit d06b474, stopped once loop.sp existed; its preset at
2.005 ps, 47 cycles, 245.6 ns, ren at 53.06 ns) and on decks of the same bench at ff,
N = 20, whose own run stops earlier (the pump deck's singular matrix, loop-pump-deck-
singular-ff.md), written by the bench's own functions (bias point, preset, timing
stage, loop_deck) without the model's pump stage, with the counts 55 and 30 (107
cycles, 485.7 ns; build/deck_ff20, preset at 2.005 ps, and build/deck_ff20_2836,
preset at 2.836 ps with rshunt=1e9 in every deck). Each copy run by ngspice alone,
one thread, from the kit's start-up file as signoff writes it
(studies/cold_step.py); schematic; the machine loaded by other work (load 4 to 8 on
8 cores), so every s a ns below is a loaded figure. The transient's cost, the deck as
written (options method=trap klu abstol=1e-10):
- ff, N = 28, to 60 ns (53 ns of them with the ring stopped): 2.005 ps 30,606 points,
  832.9 s, 13.88 s a ns; 2.836 ps 22,147 points, 599.5 s, 9.99 s a ns; 3.971 ps 16,736
  points, 514.0 s, 8.57 s a ns; all three reached 60 ns.
- ff, N = 20, 2.836 ps, to 140 ns: reached its end, 54,196 points (2,369 rejected),
  1878.3 s, 13.42 s a ns.
- ff, N = 28, 3.971 ps, the whole 245.5 ns: stopped at 81.023 ns (1685.6 s, 20.8 s a
  ns), "Timestep too small", after six singular-matrix warnings, the first at
  n.xdut.xwingen.nn_w2_c#di (a MOS capacitor's inner drain in the model).
The same 2.836 ps run against the 2.005 ps one over the same 60 ns (the same deck, so
the preset's control voltage is the 2.005 ps run's): the ring's edges move apart by
0.12 ps a ring period, +5.94 ps at the 48th edge after ren, vctl by at most 0.18 mV.
That is the trapezoidal rule's own period error (about h^2: the ring runs 0.085 % slower
at 2.836 ps than at 2.005 ps, as the 0.17 % from 2.836 to 3.971 ps that the preset
absorbs), not a collapse; a deck whose preset ran at its own step has the control
voltage for it.
Stress runs, ff, N = 20 at 3.971 ps (40 % above the step sought), to 100 ns: the deck
as written stopped at 0.356 ns, in the power-up from uic ("Timestep too small, cause
unrecorded"), and so did rshunt=1e10 (singular matrix at n.xdut.xpump.nmn_a#di first)
and gmin=1e-11; rshunt=1e9 ran past it (to 2 ns: 19.8 s) and stopped at 59.145 ns
(singular matrix at n.xdut.xprechg.nb11n#t, a model's thermal node, first; 853 s);
vntol=1e-5 stopped at 55.390 ns (no singular-matrix warning; 841 s); method=gear
maxord=2 trtol=1 stopped at 41.111 ns (singular matrix at xdut.xpac.sd first; 714 s);
rshunt=1e9 with vntol=1e-5 stopped at 41.111 ns too (singular at
n.xdut.xpump.nmn_a#di; 507 s). The stops lie 0.1 to 2.3 ns after a reference edge or
ren, as before, and every one is a Newton failure at one time point (the step cut to
4.96e-24 s there).

Fifth look, on the loop decks that bench loop wrote at ff, N = 20 and N = 28 in CI's run
of commit aa2643e (their loop.sp, run by `python3 studies/cold_step.py` with the maximum
step 3.971 ps, to 100 ns, ngspice alone with one thread each, up to eight at once on the
machine; schematic). ngspice's own analysis times there read above the CPU time that
`ps` gave the same processes, so none is quoted.
- The decks as written: N = 20 stopped at 0.356 ns in the power-up from uic, as before
  (first singular-matrix line at a thermal node, n.xdut.xprechg.nb31p#t); N = 28 ran
  through the power-up and stopped at 63.063 ns (first at n.xdut.xring.np2#t), 17,979
  points.
- `.options cshunt` (a capacitor from every node to ground) of 1e-18 F: N = 20 stopped at
  0.356 ns. 1e-17 F: N = 20 ran through the power-up and stopped at 53.321 ns, N = 28
  at 79.046 ns. 1e-16 F (two thirds of a local net's wire load): N = 20 stopped at
  81.255 ns. Each a Newton failure at one time point, the step cut to 4.96e-24 s.
- The kit's devices with their fifth, thermal terminal tied to ground (the models set
  shmod = 0, so the terminal carries nothing; left open, ngspice gives each instance an
  inner node #t): a lone inverter at -40 C gave the same edges to seven digits with the
  terminal open or grounded, and the loop decks with every instance so written stopped
  at the same times as the decks as written, 0.356 ns (N = 20) and 63.0628 ns (N = 28),
  now with the first singular-matrix line at a drain's inner node (#di). At 2.005 ps to
  30 ns, N = 28, the two took the same 15,247 points. The open thermal terminals are
  not the cause.
- rshunt=1e9 with cshunt=1e-17 at 3.971 ps: N = 20 stopped at 57.225 ns.
- At 2.836 ps the decks as written, and with method=gear maxord=2, reached 120 ns at
  N = 20 and 28 (gear in 12 to 23 % more points); the decks as written at 2.836 ps then
  ran their whole lengths, 453.6 ns (N = 20, 180,680 points) and 465.5 ns (N = 28,
  192,575 points), with no stop, where the 2.005 ps runs of the same decks take 226,000
  and 232,000 points or more: about 1.3 times fewer points. The run after commit
  30155c5's CI stopped at 2.836 ps at 51.26 ns (ff, N = 28, above), so two whole runs
  are not a cure.
Nothing changed in the bench: 2.005 ps below 0 C stands.

Sixth look, on the loop decks that bench loop wrote in CI's run of commit 9a7de8c (their
loop.sp, copies with only the lines named changed, ngspice alone with one thread, at
most six at once on the machine; schematic).
- What the step costs: ff, N = 28 to 10 ns at 2.005 ps (`ngspice -b`): 192.6 s of
  transient, 5127 points, 13,362 iterations (19.3 s a ns, 37.6 ms a point). ff, N = 20
  to 3 ns at 3.971 ps: 27.2 s, 837 points (9.1 s a ns), and with `.options xtrtol=7`
  26.7 s, 801 points (ngspice cuts trtol to 1 when a deck holds XSPICE 'A' devices,
  here the logic's bridges and d_cosim: "Reducing trtol to 1 for xspice 'A' devices" in
  every log). The maximum step, not the truncation error, sets the points.
- A larger step while the ring is stopped (the logic's start, the first 53 ns): with
  the maximum step at 20 ps to 52 ns, ff, N = 28 stopped at 0.083 ns and tt, N = 28 at
  0.151 ns, "Timestep too small ... cause unrecorded", in the power-up from uic. The
  tt, N = 28 deck in ngspice's shared library with its step held to 3.971 ps up to 1 ns
  and from 51 ns by a callback of ngSpice_Init_Sync, and 10 ps between (a scratch
  driver, not kept): stopped at 1.077 ns, 52 ps after the first reference edge's ramp.
  So the start can't take a larger step either, at tt as at ff; the idea is dropped.
- Where (the same shared-library run, tt, N = 28, 10 ps from 1 ns): with the logic's
  bridges and d_cosim replaced by 0 V sources on their outputs it stopped at 1.040 ns,
  "trouble with node ref_in", so the co-simulation is not the cause; with the top cut
  to ibias, refbuf and wingen (the other blocks' lines commented out, rshunt=1e12 for
  the nodes so left open) at the same time; with abstol at its default, itl4=100,
  Sparse, vntol=1e-4, or the reference from one PWL source in place of the B source, at
  1.036 to 1.110 ns; with method=gear maxord=2 at 1.036 ns ("trouble with node
  xdut.xrefbuf.a3"). A deck of ibias, refbuf and wingen alone, the reference through
  200 ohm and 10 fF, the maximum step 10 ps from the start (`ngspice -b`): stopped at
  26 ps in its power-up ("trouble with node ref_in"), and so did it with wingen's bias
  from a source, with the common drain of wingen's MOS capacitors (cst, 1 ohm to vss)
  tied to vss, and with that resistor at 1 kohm or 1 mohm; refbuf with 5 fF in place of
  wingen ran through 6 ns, and so did the deck with rshunt=1e12. So the collapse lies
  where refbuf's last stage drives wingen's inputs; not pinned down further. Nothing
  changed in the bench: 2.005 ps below 0 C stands.
