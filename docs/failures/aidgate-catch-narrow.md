# aidgate: the first catcher let through pulses that moved charge through the aid pump

Symptom. With the hand-over gate's first catcher (rvt set devices of 2 fins over a
4-fin foot, a 1-fin l=40n keeper PMOS, an rvt sense inverter of 1 + 1 fins), bench
aidzone at tt (`signoff sim signoff/eclap.toml aidzone --corner tt -j 1 --out
build/signoff/aidzone_tt_gate`, commit 15d06ac; schematic) gave gate_missed_n = 3:
three aen-high cycles passed upd or dnd and the next pump pulse ran; the widest such
pulse was 17.35 ps (gate_free_max_ps), and the aid pump moved 0.55 fC in its cycle
(gate_free_q2_fc). A scratch deck (the gate and the aid pump alone, the real ibias, upd
from an 8 + 6 fin inverter like the creator's output into 3 fF, tt) gave the same: a
14 ps upd (0.62 V peak) moved 0.60 fC and set nothing.

Cause. In that pulse cb fell only to 0.24 V: the rvt set devices at a 0.6 V gate, in
series with the foot, sank about 19 uA against the keeper's 10 to 15 uA, and the sense
inverter's output c reached 0.26 V, too little for the hold NMOS, so the keeper
restored cb once upd fell.

Fix. Set devices lvt, 4 fins, over an 8-fin foot; the keeper two stacked l=40n 1-fin
PMOS; the sense inverter's PMOS lvt, 2 fins (it switches higher). In the same scratch
deck the gate then caught a 7 ps upd (0.44 V peak) at tt and an 8 ps dnd (0.41 V peak)
at ss, while the aid pump moved nothing at 11 ps and below (tt) and 16 ps and below (ss)
(analog/aidgate.sp, Figures).
