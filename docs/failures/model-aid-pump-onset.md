# model: the aid pump's charge is no straight line past a lost width

Symptom. The real-number model's aid pump was to move aid_i_a x max(0, w - aid_wp) for
a pulse w wide, aid_wp where the line of charge against width through the rows that
move clear charge meets zero. In bench model's aid deck (the creator with the top's
loads on upd and dnd, the two pulse stretchers and the hand-over gate on its own clock;
`signoff sim signoff/eclap.toml model --corner C -j 1 --out build/signoff/m36_C`, commit
871f73b; schematic) that line, through every row that moved 0.1 fC or more, met zero
at 4.72 / 3.98 ps (tt, up / down), 9.21 / 10.73 ps (ss) and -0.15 / -0.62 ps (ff):
below the widths at which any charge moved (12.7 to 13.2, 11.8 to 12.3, 17.0 to 17.5,
16.0 to 17.1, 9.3 to 9.8 and 9.1 to 9.9 ps, the widest pulse below 0.1 fC and the
narrowest above it), and below zero at ff, which the model refuses.

Cause. The pump moves nothing until its switch turns on (pump2.sp: the switch drive's
NAND and two inverters before the 12-fin switch), then its charge rises 0.18 to 0.26 fC
a ps of pulse over the next few ps (aid_wp_up_slope_ua 177 to 258 uA, against its DC
current of 56 to 76 uA: the switch's own turn-on and the charge its source node held
while off), and further out it follows the DC current along a line that meets zero at
0.28 / -5.96 ps (tt), 5.44 / 3.65 ps (ss) and -5.48 / -13.84 ps (ff) (the rows wider
than 40 ps; aid_q_zero_far_up_ps, aid_q_zero_far_dn_ps). So the charge has an onset
near the width at which it starts and, for wide pulses, little or no lost width; one
line does not take both, and a line through every clear row falls between them,
weighted by where the rows lie.

Fix. aid_wp is the zero of the line through the rows that move 0.1 fC or more from the
narrowest such to 3 ps wider (model_measure.aid_lost_width; AID_WP_SPAN): 12.22 / 11.79
ps (tt), 16.96 / 16.18 ps (ss), 8.77 / 8.69 ps (ff), each within about 0.5 ps of the
onset bracket. The model then starts the aid charge where the circuit does, and for a
wide pulse moves aid_i_a x (aid_wp - the far line's zero) less than the circuit: 0.85 /
1.27 fC a cycle at tt, 0.76 / 0.83 at ss, 1.02 / 1.61 at ff (aid_i_a 71.4, 65.8 and
71.4 uA), about the main path's saturated charge. Both other zeros are printed beside
aid_wp (aid_q_zero_all_*, aid_q_zero_far_*). Not done: a second parameter (a charge a
pulse once the switch is on, or a current of its own for the first ps) would give the
model both the onset and the far charge.
