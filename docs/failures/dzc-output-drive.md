# dzc: the output inverter ate the narrow pulses, so the dead zone lay far beyond the delay

Symptom. The exclusive-pulse dead-zone creator of commit 6a6cc96 (analog/dzc.sp then: a
starved delay of about 3 ps, its starving devices carrying about 80 uA) gave a dead zone
of 39.7 ps up and 44.5 ps down at tt and 55.9 and 57.9 ps at ss in bench model's aid
stage (`signoff sim signoff/eclap.toml model --corner C -j 1`, runs
build/signoff/model_tt_base and model_ss_base, working tree of commit ea75d11;
schematic), where its delay stage alone was a few ps.

Cause. Probed in scratch runs of the aid stage's own deck (outside signoff, the stage's
sources and loads, tt, a 0.5 ps step; schematic), on a creator of the same kind with
the delay stage unstarved: at an offset of +35.8 ps the AND's output unb was low for
29.3 ps, but upd, driven from it by a 2-fin inverter into the bench's 3 fF (the
logic's input) and the aid pump's input, rose 13.5 ps after unb fell and reached only
9.6 ps of width at vdd/2. The output stage's slow edges ate about 20 ps of every pulse
near the dead zone's edge, and scaled with the gate delays (wider at ss).

Fix. The AND drives upd (dnd) through 3-fin NAND devices and an 8-fin PMOS, 6-fin NMOS
output inverter: with the rest unchanged, the dead zone of the unstarved creator fell
from 30.2 to 24.0 ps at tt in the same scratch deck. The creator of analog/dzc.sp now
builds its dead zone from delays on the lagging input and a starved stage on top of
that lower floor (its header).
