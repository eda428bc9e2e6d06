# div: held TSPC nodes lost their level to charge sharing

Symptom. The first transistor-level divider (tt, ring at 5 GHz, N = 20, a scratch
deck with the divider alone) gave no output edge at all. The waveforms showed the
outputs of the TSPC flip-flops that should hold high (the output stage is open
while the clock is low) falling from 0.73 V to 0.53-0.60 V within one ring period,
and the first-stage node x of cell 0 rising from 0 to 0.28 V while the clock was
high, so that the second stage half-discharged. The next stages read those levels
either way and the chain lost its count.

Cause. Two stacking orders let a held node share charge with a discharged inner
node:
- in the output stage the y-gated NMOS sat next to the output and the clocked NMOS
  next to vss: when the clock fell, y precharged high, turned the upper NMOS on and
  joined the held output to the inner node, which the clocked NMOS had discharged;
- in the first stage the clocked PMOS sat at vdd and the data PMOS next to x: with
  the clock high the inner node between them stayed charged, and the data PMOS
  joined it to x.

Fix. The clocked NMOS next to the output in every output stage (its inner node is
then precharged from the output while the clock is high and emptied by the y-gated
NMOS only when the clocked device has cut it off), and the clocked PMOS next to x
in every first stage. The held levels then stay within 0.1 V of the rail, and the
divider counted every ratio from 20 to 28 at 5, 7 and 10 GHz in the same scratch
deck (tt). Both orders are stated in the header of analog/div.sp.
