# vco: fmin is measured on a ring that is still settling from its start

Symptom. In the oscillator bench's ends deck for fmin (band 15 at vctl = 0.20 V with
the real divider and APD), the periods in the measured window (1 to 2 ns, ren at 0.3 ns)
still drift: at tt 25 C they run -0.22 %, +0.09 % and +0.13 % from the window's mean,
in that order; at ss 125 C the window holds one period, the third after ren, and the
second was 2.7 % slower. At ff -40 C they agree within 0.01 % from 1.2 ns on. (Read
from the waveforms of `signoff sim signoff/eclap.toml vco --corner C --at temp=T -j 1`
on commit 3438c5d, schematic.) The same deck run to 4 ns (commit 9855f4f's vco_bottom.sp
with its stop time raised, ngspice at the bench's step, outside signoff) reads
3.13391 GHz over 2 to 4 ns at tt 25 C against 3.12952 over 1 to 2 ns (-0.14 %), and
2.21384 against 2.19332 GHz at ss 125 C (-0.93 %); 2 to 3 ns and 3 to 4 ns agree within
0.06 %. Band 15 with the stand-in loads at the first point of its bands deck behaves
alike (tt 25 C: two periods -0.14 % and +0.14 % from their mean).

Cause. The slowest ring's start from its stopped state takes more than the 0.7 ns after
ren that the first point allows before its window: at ss 125 C that is 1.5 periods.

Fix. The slow and slowest bands decks' first point, and with it the bottom end's deck,
last 3 ns, measured over the last 1 ns (1.7 ns after ren), in place of 2 ns (benches/vco.py,
GROUPS). `signoff sim signoff/eclap.toml vco --corner C --at temp=T -j 1` with that
change (schematic): fmin 3.1340 GHz at tt 25 C (was 3.1295; the 4 ns run's 3.13391) and
2.2131 GHz at ss 125 C (was 2.1933; the 4 ns run's 2.21384); the smallest band overlap
unchanged at both (35.152 %, 33.0995 %: their pairs lie in the fast deck). The other seven
points were not re-run with it; at ff -40 C, the row's worst point, the ring had settled
in the former window already.
