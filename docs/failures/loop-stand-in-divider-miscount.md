# loop: the behavioural divider miscounted and the aid pump kicked the loop

Symptom. The first fully behavioural closed loop (benches/bringup/run.py, tt,
N = 28, 60 and 100 reference cycles) pulled the offset from +30 ps toward zero for
about 20 reference cycles, then lost it: the ring slipped whole periods against
refd and vctl wandered by tens of mV. The divider's output came 140 to 290 ps
late after some cycles, so the aid PFD's pulses passed the 150 ps dead zone and
the aid pump pushed 20 uA into the filter.

Cause. Scaffolding, not a block of the IP: the stand-in divider in
benches/bringup/behavioural.sp read its count as floor(sum of the latch levels
+ 0.5). The behavioural latches settle to about 0.97 of a level within a ring
period, so with four bits high the sum fell below the integer and the count read
one low; the next-state logic also raced the closing master latch (a 2 ps RC on
the next-state bits).

Fix. Each latch level is thresholded before it is summed (u(q - 0.5)), and the
next-state bits settle through a 20 ps RC, well inside a ring period. A stand-alone
run of the stand-in at 7 GHz with m = 28 then gave every div period equal to
4.000 ns over 100 ns. The real divider (analog/div.sp) must hold the same: a
single lost or extra count in the aid path kicks the loop by a ring period.
