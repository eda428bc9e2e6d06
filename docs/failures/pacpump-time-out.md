# pacpump: the bench ran past signoff's 30-minute default once it measured eight codes

Symptom. With G_t measured at eight gain codes (34 transients of 16.2 ns at a 1 ps
step), `signoff sim signoff/eclap.toml pacpump --corner tt` and `--corner ss` stopped
with "ngspice had not finished after 30 minutes", on a machine shared by six runs,
after 18 and 17 transients: no figure was printed, since the bench printed all of
them at its end.

Cause. The bench's entry in signoff/eclap.toml had no `minutes`, so signoff's default
of 30 minutes applied; a transient took 1.1 to 1.8 minutes (up to about 2.5 on the
busiest machine), about an hour for the whole deck.

Fix. `minutes = 120` in the bench's entry, and the deck measures the eight codes'
G_t first and prints each gt_na_ps_gK as soon as its two transients are done. At tt
the whole deck then ran to its end (about 65 minutes). At ss and ff the runs for the
loop filter's table were stopped after the eight codes' figures (17 and 19 of 34
transients), for time: their other figures (transfer curve, locked levels, offsets,
power) were not re-measured there.
