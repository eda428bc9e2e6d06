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

Fix. The hand-over gate now holds the main pump only after a creator pulse wider than
its width filter's w_g, 26.9 ps at tt, 35.2 at ss and 20.8 at ff, where the aid pump has
already moved 1.65 fC or more (analog/aidgate.sp; docs/failures/aidgate-holds-uncharged.md);
narrower pulses leave the main pump running beside the aid pump, both pushing the same
way. The real-number model's creator, aid pump and gate take the circuit's first width,
lost width and catch width (model/aid_model.sv, model/aidgate_model.sv). Bench wake on
commit 9f9e5b2 with its count set to 140 reference cycles in a scratch copy of the tree
(`signoff sim CONFIG wake --corner C --at chan=28 -j 1`, runs build/signoff/wake_g2_C
there, 8 cores loaded to 8 or 9; schematic):
- ss: no restart; the creator's 24 ps dnd pulses at cycle 5 no longer held the main pump,
  the phase was inside the dead zone by cycle 8, the logic locked at cycle 32 and the
  ring lay within 10 ps of the lock point from cycle 47 (3.3 ps at the end): locked 1.
- tt: the stall is gone, but the kept level's 8.4 mV above lock on C1's node drains only
  through the loop, with R1-C1's time constant (168 ns, 42 cycles): to hold the
  frequency while it drains the loop needs a steady pump charge of about the excess
  times T_ref / R1 (5.6 fC a cycle at the start), so the phase runs out past half a ring
  period (a slip, with the main pump rightly held) and the slip test restarts ring and
  divider every 28 cycles (at 24, 52, 80 and 108); after each restart the phase settles
  where the main and aid pumps' pull meets the excess left (25 ps early of the lock
  point with 1.2 mV left, dnd pulses of 10 to 13 ps that hold nothing), and moves in as
  it drains. The logic locked at cycle 136; at the run's end the ring lay 19 ps early of
  the lock point, closing by about 0.3 ps a cycle (locked 0 in 140 cycles).
- ff: kept level 10.8 mV above lock: the same drain with R1-C1's 121 ns, three restarts;
  the logic locked at cycle 108 and the ring lay within 10 ps of the lock point from
  cycle 131 (9.1 ps worst over the last 8 cycles): locked 1.
- tt run to 200 cycles (`make wake CORNER=tt`, run build/signoff/wake_long_tt, the working
  tree after commit c501c78): locked 1, the logic's lock at cycle 136 (548 ns after ren)
  and the ring within 10 ps from cycle 163 (5.4 ps worst over the last 8).
The cause left at tt and ff is the precharge ladder's step (about 20 mV, so a kept
level up to half of it off the lock voltage) against R1-C1's drain, not the gate: the
wake then relocks in 0.5 to 0.7 us, within the specification's 1.5 us. `make wake`
runs bench wake for 200 cycles since; its runs are not part of CI, whose machine its three runs
do not fit beside bench loop's six (signoff/pending, wake).
