# loop: at -40 C the run stopped after a reference edge, "timestep too small"

Symptom. Bench loop at ff (-40 C), N = 20, with the maximum step at 3.97 ps
(`signoff sim signoff/eclap.toml loop --corner ff --at chan=20`, schematic, the
working tree after commit edb08af) stopped at 24.64 ns, about 190 ps after the
third reference edge: "doAnalyses: TRAN: Timestep too small; time = 2.46437e-08,
timestep = 4.96327e-24: trouble with node ref_in". The same deck cut to 30 ns
stopped at the same moment; tt and ss, and ff at N = 28, ran through.

Cause. The one that refbuf-cold-timestep.md found in the window bench: at -40 C
ngspice can't meet its default current tolerance (abstol, 1 pA) on the kit's
models after a fast edge, and the step collapses. The loop deck had never set it.

Fix. The loop bench's decks set abstol=1e-10 (0.1 nA), as the window and APD
benches do. The 30 ns deck then ran through with no warning.
