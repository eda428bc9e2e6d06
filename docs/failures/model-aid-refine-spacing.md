# model bench: refined aid offsets dropped, a catch bracket left 1.4 ps wide

Symptom. Bench model at ss (`signoff sim signoff/eclap.toml model --corner ss -j 1 --out
build/signoff/m36_ss`, commit 5ab0111; schematic) printed gate_w_dn_bracket_ps =
1.40: the gate's catch on the down side lay between a 6.15 ps dnd that did not set it
and a 7.55 ps one that did, where the stage aims at about 1 ps.

Cause. The fill left that bracket between -26.7 ps (dnd 2.51 ps, not held) and -27.7 ps
(7.55 ps, held): 5 ps of width over 1 ps of offset at the dead zone's edge. The
refinement (benches/model.py, refine_offsets) asked for 6 offsets 1/7 ps apart, and its
rule that no offset lies within AID_REFINE_NEAR (0.15 ps) of another dropped every
second one, so two ran.

Fix. refine_offsets asks no more offsets than keep AID_REFINE_NEAR apart (5 there, 1/6 ps
apart; tests/test_model_measure.py, test_refine_offsets_stay_apart). The same run on
commit 871f73b (run build/signoff/m36_ss) gave 0.53 ps for that bracket, and every
onset and catch bracket at tt, ss and ff came out between 0.47 and 1.06 ps.
