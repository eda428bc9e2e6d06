# pump: with the mirror in chains of four, bench pacpump's operating point failed at ff

Symptom. Bench pacpump at ff (`signoff sim signoff/eclap.toml pacpump --corner ff -j 1
--out build/signoff/pacpump_ff`, commit 45c1c14: the pump's mirror sides as two
parallel chains of four pmos_lvt l=50n instances, the PAC's legs split and
degenerated; schematic with estimated wire loads) gave gt_na_ps_g0 and g8 (2.636,
4.872 nA/ps), then both cases of code 12 stopped at the transient's operating point:
dynamic gmin stepping, true gmin stepping and source stepping failed, "Transient op
failed, timestep too small" on xib.enb, NaN on every node, and gt_na_ps_g12 printed
empty. The run was stopped there. A deck with the bench's own top level and only that
operating point (a scratch deck of this branch, ngspice alone with signoff's header
for ff, 24 points: codes 0, 8, 12, 15, 16, 20, 24, 31 at icp 0.20, 0.35 and 0.50 V)
failed at code 12, icp 0.35 V only, and at none of the 24 points at tt or ss.

Cause. Not found to a node. The operating point is marginal rather than singular: the
same deck converged at all 24 points with the previous pump and the new PAC, with the
new pump and the previous PAC, with the new PAC undegenerated or unsplit, and with
the mirror in chains of two. A chain of four weak-inversion devices at -40 C adds
three internal nodes a chain, twelve in each pump and two pumps in the deck.

Fix. The mirror sides are two parallel chains of two pmos_lvt l=100n instances
(commit af6fa23): all 24 points converge at ff, tt and ss in the same deck. The
mirror's share of the mismatch rises (pump.sp's header gives both). Bench pacpump at
ff was not re-run on the fix.
