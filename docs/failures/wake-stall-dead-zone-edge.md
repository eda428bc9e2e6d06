# wake: after a wake the loop stalled at an edge of the aid path's dead zone

Symptom. Bench wake (the closed loop on transistors with the logic acting, started as a
wake from standby: the codes that the logic's calibration takes on the corner's ring,
the filter at the kept precharge code's level, a bypass start without hold, the ring's
own start; `signoff sim signoff/eclap.toml wake --corner C --at chan=28 -j 1 --out
build/signoff/wake_base_C`, commit 2671cc6, the hand-over gate without its width
filter; schematic; 96 reference cycles) did not lock at tt or ff, and locked at ss only
after a restart:
- ss: codes band 0, gain 8, precharge 7 (0.32245 V, 1.17 mV above the preset's lock
  voltage, +838 ppm). The ring started 35 ps early of the lock point; from cycle 5 (aen
  high) the creator passed dnd pulses of 16 to 24 ps in every cycle, the gate held every
  main pump pulse, the aid pump moved next to nothing at that width, and the phase sat
  29 to 31 ps early of the lock point with vctl flat for 20 cycles, until the slip test
  (two windows of LOCK_WIN = 8 cycles with the count right and pulses in 3 cycles or
  more each) restarted ring and divider at cycle 24. The second acquisition was pulled
  in by the main pump while aen was still low (S_ARM: the gate cleared) and locked at
  cycle 52 (locked 1).
- tt: codes band 3, gain 7, precharge 5 (0.30099 V, 8.41 mV above lock, +0.64 %). The
  ring ran fast and slipped a ring period; the aid path (dnd 55 to 65 ps) held it a period
  off the divider's edge with the main pump held, while C1's node, 8.4 mV above the lock
  voltage, bled about 0.18 mV a cycle; the slip test restarted ring and divider at cycles
  24, 52 and 80. In the fourth acquisition the phase sat 32 ps early of the lock point
  with dnd pulses of 16 to 24 ps, the main pump held and vctl flat (locked 0).
- ff: codes band 8, gain 11, precharge 9 (0.40125 V, 10.78 mV above lock, +0.91 %): the
  same, restarts at cycles 24, 52 and 80; after each of the last two the phase ran out
  to 27 to 31 ps early of the lock point and sat there 15 to 20 cycles with dnd pulses of
  12 to 18 ps and vctl flat (locked 0).

Cause. The hand-over gate caught creator pulses from about 7 to 8 ps wide, while the aid
pump moves no charge below about 10 to 17 ps and little below 20 to 25 ps
(docs/failures/aidgate-holds-uncharged.md). Over that band of widths the main pump was
held and the aid pump silent, and the logic's stretchers passed every pulse, so the
logic saw aid activity in every cycle and never a clean window. A phase that reaches the
band with no frequency error stays there: the main loop's own overshoot after a wake
takes it there, and a precharge level off the lock voltage (the ladder's step is about
20 mV, so up to half of it) makes the ring start off frequency and run out past the
dead zone before C1's node has bled its excess. The real-number model, which makes the
row relock, had no such band (its creator, gate and aid pump move charge in proportion
to the width past the dead zone), and bench loop's runs start at the exact lock voltage
with the phase placed by a reference jump, so no bench had shown it.
