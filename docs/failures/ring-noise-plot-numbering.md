# ring (noise study): ngspice's plot names after other analyses

Symptom. The first form of the phase-noise study (studies/ring_noise.py, `python3
studies/ring_noise.py --band 4 --until noise`, tt, schematic) read the device noise of
all 32 held instants in one deck, each instant's `.noise` runs followed by one `ac`
run a node for its capacitance, and wrote each `.noise` result after `setplot
noiseN` with N counted as 1, 3, 5, ... The run's log held "Error: no such plot named
noise5" and the files of most instants were missing; ngspice went on after the error
(a .control block does not stop), and the run failed only on the log check at its end.
It had also taken 4 minutes.

Cause. ngspice numbers its plots with one counter for all analyses: after noise1 to
noise4 the first `ac` plot was ac4, and later noise plots did not carry the numbers
that counting the noise analyses alone gives. A `destroy all` between analyses left
the next noise plot unnamed in the list, so it was no way out.

Fix. One deck an instant, with its `.noise` runs first (their plots are then noise1,
noise3, ... of that run), and the capacitances in decks of their own at every fourth
instant (CAP_EVERY). The noise decks of an instant take about 1 s; the 32 with the 8
capacitance decks took about 40 s at tt.
