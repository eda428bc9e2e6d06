# loop: the real-number model's stopped ring pumps up, the circuit's pumps down

Symptom. Bench loop's real-number model against the transistors (row model_agreement),
tt, N = 28: the transistor run build/signoff/l5_tt28 (`signoff sim signoff/eclap.toml
loop --corner tt --at chan=28 -j 1` on commit 8525b06, schematic, the logic acting: the
30 ps step at refd edge 28 fired the logic's loss-of-lock test, the realign stopped the
ring for three cycles (S_REALIGN from 32) and restarted it with the divider; settle_ns
31.48, the offsets -40.7, -39.7, -37.6, -34.7, -31.2 ps from the lock point, then after
the restart -7.9, -3.6, -0.8, +0.7 ps). The model's run beside it, started from the
transistors' state half a cycle before the step (the comparison of
benches/loop_realnum.py with the code of commit c111066, run on that run's folder by a
scratch driver, model): the same first cycles (-40.6, -39.2, -36.4, -32.9 ps), then the
same realign; but during the ring's stop its vctl rose 3.4 mV (0.2894 to 0.2928 V)
where the transistors' fell 0.6 mV (0.2895 to 0.2889 V), the ring restarted 0.21 % fast
(7.0147 GHz), its first offset -21.6 ps, and it did not settle within the run: no
settling value (settling: not measured).

Cause. With the ring stopped the model's main path gives the charge of a cycle without a
ring edge, the late end of bench loop's charge table (+2.06 fC: the sweep's +0.45 of a
period, where the ring's edge lies past the window's close). A stopped ring is held
high, not late: in a chain cycle with the ring node held high from 1.5 ns before refd
(a scratch deck of bench loop's chain, tt, the loop's code 11, the filter node at the
preset's 0.29038 V, the cells of run l5_tt28; schematic) the main path gave -1.049 fC,
the other sign.

Attempts (all on the same transistor run, the model only, scratch; none landed before
CI's run of c111066, which runs the model as in the first):
1. As built (the stopped ring's charge the table's late end): not settled within the
   run, no value.
2. The stopped ring's charge 0 (an added name qmain_stopped_c): settle_model_ns 41.74
   against 31.48: 32.6 %; the restart's first offset -12.7 ps against -7.9 (the
   model's filter still rose 0.9 mV over the stop, by R1-C1 alone).
3. The stopped ring's charge measured as above, -1.049 fC: settle_model_ns 31.96 against
   31.48: 1.54 %; the restart's first offset -8.5 ps against -7.9.

Fix (landed in code; no CI run yet): bench loop's chain deck ends with one cycle with
the ring cell's ren low (benches/loop.py, main_path_chain; the node held where the cell
holds it), and the pump fed that cycle's held levels gives q_stopped_c at the loop's code
and control voltage, which loop_realnum writes with q_stopped_code; the model takes it
for every cycle without a ring edge (model/README.md, "The main path"); bench model
likewise at code 16 and both channels. Bench loop's stages at tt, N = 28 (`signoff sim
signoff/eclap.toml loop --corner tt --at chan=28 -j 1 --out build/signoff/loop24b_tt28`
on commit 2ca2a8b, schematic): band 3, code 11, 0.29038 V, q_stopped_c -1.291 fC
(model_q_stopped_fc), against the scratch deck's -1.049 fC above (the former chain,
its ring node from the ring-sized driver, on the cells of run l5_tt28) and the table's early end
-1.32 fC at -63.7 ps; bench model's -1.537 fC at code 16 (run model24b_tt) scaled by G_t
to code 11 gives -1.347 fC, 4.4 % more.
The sampled linear model from the same start gave 46.83 ns (48.8 %): it has no realign.
