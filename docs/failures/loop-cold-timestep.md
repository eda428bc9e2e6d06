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

What was tried (the same deck cut to 36 ns, ngspice alone, one thread): the Sparse
solver in place of KLU, with and without abstol: stopped at 32.56 and 24.64 ns;
a 50 fF pad on ref_in in place of 10 fF: stopped at 28.63 ns (node xibias.enb);
method=gear: singular-matrix warnings at xpump.nmn, so the bench would fail;
a step of 3.0 ps: ran through.

Cause. Not pinned down: at -40 C the kit's models and a step of about 4 ps let
ngspice's step control collapse at moments that move with the options, in a
different block each time; it did not happen at 3 ps or less.

Fix. The maximum step is one 50.37th of the 7.0 GHz ring period (2.836 ps) at every
channel (benches/loop.py, max_step), the step that the N = 28 runs use at every
corner; abstol=1e-10 stays, as in the window and APD benches. The cost at N = 20 is
about 1.4 times the points of the 3.97 ps step.
