# model: the aid deck measures the dead zone outside the top's context

Symptom. On one circuit (the former creator and replica; ss, N = 28; schematic) bench
model's aid deck (model_bench.aid_run) at the divider delay of the loop's ring (102.6
ps) gave a late edge of +6.00 ps, an early edge of -41.15 ps and a PFD balance of
-12.39 ps (run build/aid_zone/ss_model_base); the deck of the top's context
(studies/aid_zone.py, step ring: ring, divider, refbuf, wingen, creator, aid pump,
hand-over gate, stretchers) gave +3.6 to +4.6 ps, an early edge between -10 and -37.3
ps (dnd already 17 ps wide at -37.3 ps, where the aid deck passed nothing) and -8.23 ps
(run build/aid_zone/ss_ring_base). At bench model's own divider delay (stage_div, 94.63
ps) the late edge read +13.85 ps (run build/aid_zone/ss_model_28).

Cause. Three differences from the top:
- upd and dnd each carry 3 fF, the logic's input before the pulse stretchers took it
  over; at the top they drive the aid pump, the hand-over gate and a stretcher's
  0.14 to 0.19 fF. The 3 fF slows the creator's output near its edge, so each side
  reads 3 to 6 ps wider (ss the most). With the stretchers patched in for the 3 fF
  (studies/aid_zone.py, step model --top-loads) each side's width from the balance
  agreed with the ring deck's within about 1 ps at tt (16.0 / 19.2 against 16.2 to
  18.3 / 17.5 to 19.5 ps, a scratch creator, runs build/aid_zone/tt_modeltop_vA and
  tt_ring_vA).
- The PFD's reference comes from two inverters, not from wingen's refd with its
  loads; the balance reads 3.0 (tt), 4.2 (ss) and about 2.3 ps (ff) earlier.
- stage_div drives the divider from an ideal source through ring-sized inverters; its
  delay is 4.9 ps (tt: 68.34 against 73.22) and 8.0 ps (ss: 94.63 against 102.60)
  shorter than on the loop's ring, and every edge of the stage moves later by as much.

Fix. Not made yet (signoff/pending, model-aid-deck-context). Needed: the
stretchers (or their input's load) in place of the 3 fF, the reference through refbuf
and wingen, and the divider's delay measured on the loop's ring (bench loop's preset
does so). Until then the stage's dead zones are not the top's: the creator's figures
in analog/dzc.sp come from the ring deck. On the circuit of commit 30c5099 the gap is
large at ss: bench model's deck gave +25.85 / -32.16 ps and a balance of -2.71 ps (run
build/signoff/w24_model_ss) where the ring deck gives +16.0 / -30.1 and -6.43 ps.

A first try (not landed): the deck with the aid pump, the hand-over gate and both
stretchers into 5 fF on upd and dnd, the reference through 200 ohm, 10 fF, refbuf and
wingen's refd with the APD's input gates on it, 4 ns cycles, the divider's delay measured
on the capture's running ring (`python3 studies/aid_zone.py C bench` on that deck, N =
28, schematic) gave up / down / balance +13.60 / -28.40 / -7.31 ps at tt, +12.77 / -32.82
/ -9.68 at ss and +16.09 / -25.48 / -4.77 at ff: each side's width from the balance
within 0.6 ps of the ring deck's, the whole zone 1.3 to 3.3 ps early. What is left
is the drive of the aid PFD's divider input, an ideal source through inverters whose
rise (20 to 80 %) is 24.4 / 37.9 / 16.1 ps at tt / ss / ff against the real divider's
20.6 / 31.6 / 13.7 ps; two scratch runs at tt moved the balance about 0.6 ps a ps of
rise. That deck took about 31 to 37 minutes a corner (2.5 times the points, 1.75 times
the devices): five times the present stage, in bench model and in each of bench loop's
runs, where CI's cost is already past its aim (signoff/pending, ci-budget). Not landed
for that cost; a cheaper deck of the same context (the 1.6 ns cycles kept, the
divider's own output stage on the PFD's input) is the next step.

The loads (later). Bench model's aid deck now carries the top's loads on upd and dnd:
the hand-over gate (on its own clock, so that it also tells whether it held) and the
two pulse stretchers, each into 5 fF, in place of 3 fF each. Its dead zones moved from
+21.75 / -28.25 (tt), +25.85 / -32.16 (ss) and +21.56 / -25.44 ps (ff) (the former
deck, benches/model.py of commit 2671cc6, scratch runs at the divider delays below) to
+17.46 / -24.64, +19.27 / -26.54 and +18.97 / -22.83 ps (`signoff sim
signoff/eclap.toml model --corner C -j 1 --out build/signoff/m36_C`, commit 871f73b,
divider delays 68.3, 94.6 and 50.5 ps; schematic), against the top's context's +16.0 /
-26.3, +16.0 / -30.1 and +17.7 / -24.2 ps (analog/dzc.sp, Figures, N = 28). The
reference from inverters and stage_div's shorter divider delay remain.
