# model: the main path's operating point failed at ff (-40 C)

Symptom. `signoff sim signoff/eclap.toml model --corner ff -j 1 --out
build/signoff/model_ff` (the model bench of commit 469255f) failed in its first main-path
run (deck timing.sp): dynamic gmin stepping, true gmin stepping and source stepping all
failed ("singular matrix: check node n.xpac.ncnn#di", then n.xpac.ncpn#di and
n.xwg.nn_f1_c#di), "The operating point could not be simulated successfully". The same
deck converged at tt.

Cause. In this deck the bias reference, the PAC and the pump hang on the DC supply and
start from their operating point (the window bench's start, with the PAC and pump
added so that their bias nodes, decoupled by 0.1 to 0.5 pF, need not charge up in the
transient). The PAC's MOS capacitors and held nodes leave inner device nodes with
almost no conductance at -40 C (the same cause as docs/failures/pac-singular-op.md).

Fix. .options rshunt=1e12 in the bench's decks (benches/model.py, OPTIONS): with it the
same deck's operating point converged at ff after dynamic gmin stepping (ngspice alone
in the run folder). 1 Tohm draws at most 0.7 pA from a node; on a held PAC level (about
27 fF) that is 34 nV over its 1.3 ns hold.

The aid deck (aid PFD, dead-zone creator and aid pumps, on the same kind of start) then
failed the same way at ff with 1 Tohm ("singular matrix: check node n.xp2.nd3#t", the
aid pump's switch; every stepping failed). With .options rshunt=1e10 in that deck alone
(benches/model.py, AID_OPTIONS) its operating point converged at ff (ngspice alone in the
run folder): 10 Gohm draws at most 70 pA from a node, beside the aid pump's 18 uA and the
dead-zone creator's 5 uA ramp; the bench measures no leakage.
