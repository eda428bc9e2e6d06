# pac: a base-plus-binary current DAC could not span x0.5 to x2 of mid-code gain

Symptom. With I_PAC = I_u x (a + g), g = 0..31, the pacpump bench (schematic with
estimated wire loads, tt, earlier versions of pac and pump) gave G_t at
codes 0, 16 and 31 of 3.2, 11.5 and 19.5 nA/ps for a = 12 (x0.28 and x1.69 of
mid-code), and 5.0, 12.4, 18.1 nA/ps for a = 16 (x0.40 and x1.46).

Cause. A linear DAC can give at most 31/16 = x1.94 of its mid-code current at the
top, and only as the base a goes to zero, which drops the bottom far below x0.5.
The loop gain rises a little faster than K_PAC (the locked level rises with K_PAC),
but not enough to reach x2 at the top with a usable bottom.

Fix. The MSB doubles the whole base-plus-binary set: I_PAC = I_u x (1 + g4) x
(16 + g[3:0]), 16 to 62 units, monotonic (code 15 gives 31 units, code 16 gives 32),
x0.5 to x1.94 of mid-code in steps of 3 % to 6 %. It costs a copy of the base and
the four binary legs per half and one series switch (gate g4b).
