# wingen: refd and the window hung on the bias current's mismatch

Symptom. With 12 mV one-sigma threshold offsets, refd (the window's centre, from
ref_in) moved by 5.6 ps one sigma at tt, 25 C and by 16.7 ps at ff, -40 C; the window
width by 10.9 and 32.8 ps; T_d by 78 ps (0.020 of T_ref) and 177 ps (0.044). The
main path's whole budget is 5 ps sigma. Runs: `python3 benches/refpath_sens.py
--corner tt --temp 25 --out build/sens/before_tt25` and `--corner ff --temp -40
--out build/sens/before_ff-40` on commit 6a6cc96 (schematic; one device offset by
12 mV at a time, root sum of squares; the bench detpump's 20-seed run had shown
refd moving by -5 to +39 ps at tt and up to +168 ps at ff, -40 C).

Cause. Not the first window cell's own starving device (Nn_w1_st, one instance,
m = 4): it gave 0.13 ps a mV at tt and 0.41 at ff, -40 C, 7 to 9 % of refd's
variance. 85 to 91 % came from ibias: every starving device copies I0, and I0 is set
by the beta multiplier's weak-inversion devices Nm1-Nm4 and the copy Nm5, each a
single instance, so one 12 mV offset moves I0 by tens of per cent (Nm5: 0.25 ps a mV
of refd at tt, 0.76 at ff, -40 C; Nm0-Nm4 0.08 to 0.64). That is common to every
starved cell, so neither a larger nor a split starving device in wingen removes it;
the window had about a fifth of its delay starved (its temperature compensation).

Fix. The window cells w1, w2 lose their starving devices (refd and the window no
longer depend on vbn: 0.001 ps a mV from Nm0 and Nm5 after), the slow stage's NMOS
is three 1-fin instances and refbuf's first NMOS four, and the capacitor on y
grows from 14 to 21 x 4 fins to keep the width at tt. After: refd 1.32 ps sigma at
tt, 25 C, 0.96 at ff, -40 C, 1.81 at ss, 125 C; the width 1.46, 1.08, 2.04 ps (runs
build/sens/after_tt25, after_ff-40, after_ss125, this branch; eight random seeds of
all devices at once agree with the linear sums within 0.4 ps). The window now
drifts with plain gates over temperature (analog/wingen.sp, figures). T_d keeps its
starved cells and its temperature compensation, so its spread is still ibias's
(94 to 97 % of its variance): only a better-matched ibias can reduce it.

Cost. Without its compensation the window is narrower when cold (tt, -40 C 87.5 ps
against 94.5 ps; ff, -40 C 75.2 against 85.2 ps) and wider when hot (ss, 125 C 119.3
against 113.5 ps; bench window, all nine points inside 142.85 ps). At ff, chan = 28
bench apd's capture ends at +35 ps on the late side (25 and -40 C) against +45 ps
with the former window (runs build/signoff/apd_ff28 and apd_ff28_cold); at tt, -40
C it runs from -45 to +45 ps against -55 to +45 ps (apd_tt28_cold and
apd_tt28_cold_before). The aid loop's dead zone (42 ps at tt, 25 C) must stay
inside it: not rerun.
