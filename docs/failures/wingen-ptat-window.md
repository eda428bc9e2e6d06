# wingen: purely starved delays followed the bias current over temperature

Symptom. With delay cells that were a starved inverter and one inverter, the
window was 107, 89 and 74 ps at -40, 25 and 125 C (tt) and 115 ps at ss, -40 C;
T_d / T_ref was 0.33, 0.25 and 0.19 over the same temperatures (quick runs, own
deck with the real bias reference).

Cause. The bias reference's current is n UT ln(8) / R1: it rises with absolute
temperature (about +34 % at 125 C, -22 % at -40 C) and a starved delay moves the
other way, by as much. Plain gates move the opposite way (+9 % from 25 to 125 C
for an inverter at tt).

Fix. Each delay cell is a starved stage followed by an unstarved weak stage into
a MOS capacitor, with the starved part near a fifth of the cell's delay. The
window came to 94.4, 92.8 and 94.0 ps at -40, 25 and 125 C and T_d / T_ref to
0.259, 0.257 and 0.255 at tt (figures of the final cell in analog/wingen.sp).
