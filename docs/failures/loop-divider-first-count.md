# loop: at ff, N = 28, the divider started one ring edge early and the aid loop ran away

Symptom. Bench loop at ff, N = 28 did not lock: in the CI run of commit 0da67cb
locked = 0, fout 6.98263 GHz (0.25 % low); in a 45-cycle run of the working tree
after edb08af (`signoff sim signoff/eclap.toml loop --corner ff --at chan=28`,
schematic) vctl rose from its preset 0.380 V to 0.547 V in four reference cycles and
the offset wandered over the whole ring period. A 36 ns rerun of that deck with the
aid path's nodes saved (ngspice alone, one thread) showed why: div rose at
15.336 ns, 61 ps before the first refd edge (15.397 ns) and one ring period earlier
than the bench had placed it. up2, left high by refd's one pulse at power-up, was
cleared by that early div edge; the replica-delayed refd then set it again at
15.469 ns, and from there the aid PFD paired refd(k) with div(k+1): upd was high for
2.8 to 3.5 ns of each of the first cycles and the aid pump drove vctl up.

Cause. The bench, through the divider's first count. The preset's check had
measured "divider rises 16 ring edges after den" with ren at 0.2 ns and den 1.9 ns
later; in the loop run ren came at 12.1 ns and den 1.1 ns after it. The first count
after den depends on the state in which the power-up from zero (uic) left the
TSPC cells' dynamic nodes, and after 12 ns of leakage at -40 C the divider counted
15. At tt and ss the two histories gave the same count. The design itself had no
synchronous start of the divider and no reset of the aid PFD (analog/div.sp and
analog/pfd.sp of that commit), so nothing but the bench defined this first pairing:
the 36 ns rerun above shows the pairing that the early edge left.

Fix. In the bench: the preset's checks start the ring and the divider at the loop
run's own moments (ren at T_SETTLE, den between the ring's edges 8 and 9 after it),
and the loop takes ren, den and the trigger edge from the last check as they are
(benches/loop.py). In the design, then open with the logic: the divider started in
step with the reference and the aid PFD held in reset until aen rises.

Later. The design now defines the first pairing itself. The divider's standby state
is the state of every cell at a div edge (all cells in (QA, QB) = (0, 1)), its
output is held low until the first clock after den, and its clock gate passes den
only while the ring is low, so that the first div edge comes on the ring's N-th
rising edge after den (analog/div.sp). The aid PFD's enable en (den at the top)
releases it only at the first falling edge of refd after en (analog/pfd.sp): the
first pairing after den is refd(k+1) with the divider's first edge, where k is the
reference cycle on whose edge den rose. Both are shown in scratch decks at tt, ss
and ff (the figures in analog/div.sp's and analog/pfd.sp's headers); bench aidzone's deck
releases the PFD half a reference period before its first paired edges.
