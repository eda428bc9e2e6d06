# apd: with a short reset the pulses were not full swing

Symptom. With the symmetric reset but no added delay, t_rst was 14 ps and the
widths at half swing were nonlinear: the later pulse was 14.4 ps at zero offset
and 11.8 ps at +/-10 ps, so up - dn read 15.3 ps for a 10 ps offset (quick run
with ideal edges, tt, 25 C, own deck).

Cause. A 14 ps pulse into the PAC's 2 fF does not reach the rails; its width at
half swing then depends on how far it gets, which the other side's switching
disturbs.

Fix. Four inverters (2 fins) between rst and rx set t_rst near 38 ps, inside the
plan's 20 to 40 ps; the same run then gave up - dn = 10.3 ps at 10 ps and 30.2 to
30.3 ps at 30 ps. The final figures are in analog/apd.sp, from benches/apd.sp.
