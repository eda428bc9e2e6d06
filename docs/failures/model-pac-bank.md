# model: the PAC bank of every gain code was too slow, and its levels sat off the chain's

Symptom 1. The first PAC bank (32 copies of pac, one for each gain code, each with its
own drivers, six cycles of 1.6 ns) had run 2.5 minutes of one core at tt without
finishing (stopped; outside signoff, the model bench before its first commit), past
the bench's budget of about 8 minutes for every stage.
Cause: 32 PACs with their ten kit inverters each (the kit's cells carry their layout's
parasitic networks).
Fix: the bank simulates PAC_CODES = 0, 5, 10, 15, 16, 21, 26, 31 (four cycles) and
G_t of the other codes follows by straight lines in the code within 0..15 and 16..31,
the runs over which the PAC's current 2.5 uA x (1 + g4) x (16 + g[3:0]) is linear
(benches/model.py, PAC_SEGMENTS); the figures name the interpolated codes. The bank's
eight codes took 59 s at tt with six cycles.

Symptom 2. At the reference code (16) the bank held vp and vn 5 to 9 mV above the
chain at the same pulse widths (0.4048 against 0.3958 V at the lock offset; tt).
Cause: the bank's up and dn come from stand-in drivers (two inverters from an ideal
source), with the chain's 50 % widths but not the APD's own edges; the PAC's input
inverters switch on the edges' shape.
Fix: each code's rise above its reset level is scaled, offset by offset and side by
side, by the chain's rise over the bank's at code 16, and put on the chain's reset
level (benches/model.py, scale_bank); factors that differ by more than 10 % fail the
bench, and their spread is printed (pac_bank_scale_spread_pct).
