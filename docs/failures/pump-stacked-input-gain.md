# pump: an input split into series stacks changes the loop gain by code

Symptom. Splitting the pump's input device (nmos_lvt l=700n nfin=2) into series
stacks of shorter devices, to give each side more instances for the mismatch model,
changed g_m at the locked level. Sensitivity decks of this branch (build/mm/sens.py,
hand decks with signoff's kit header, DC operating point of the pump alone at tt, the
PAC unchanged, g_m = dI/dVP at fixed input voltages 0.326, 0.347, 0.364 and 0.430 V,
the locked levels of codes 0, 8, 16 and 31 at t_rst 30 ps) gave, against the single
device: two in series (l=350n) 3.1 to 3.5 % less g_m, three (l=233n) 5.5 to 7.0 %
less, four (l=175n) 7.7 to 9.9 % less, the deficit growing with the current. The PAC's
replica (pac.sp, Nrep) made of the same stacks gave it back only in part: with four in
series and m = 28, G_t (g_m x K_PAC at the locked level, codes 0 / 8 / 16 / 31) fell
by 7.6 / 8.4 / 9.0 / 12.3 %; with three in series and m = 23, +2.0 / -0.5 / -2.7 /
-10.1 %; with two in series and m = 25, +0.9 / -0.4 / -1.5 / -5.4 %. The gain trim's
table (model/loop_gain.py) asks for G_t by code within 2 % of today's.

Cause. A stack of short devices is not the long device in BSIM-CMG: at l=175n to
350n the kit's length-dependent parameters give a weaker device, and in a stack the
lower devices act as source degeneration, which grows with the current. The replica
runs at about 0.19 uA a copy, in weak inversion, where the stack differs less than at
the pump's 0.8 to 2 uA, so a replica of the same stack cannot follow it at every code.
At code 31 the pump's g_m is near its peak, so raising the locked level does not
restore it.

Fix. The input stays the l=700n device and is split only into two parallel one-fin
instances (BSIM-CMG scales by fins, so the device is unchanged: g_m within 0.01 % at
every code in the same decks). The mirror was split into two parallel chains of two
l=100n instances: there g_m changed by 0.0 to 0.13 % (four l=50n: 0.0 to 0.6 %). The larger averaging of the input
that the stacks would give is not taken (docs/failures/pump-pac-mismatch-budget.md).
