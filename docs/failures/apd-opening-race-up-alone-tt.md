# apd: a ring edge racing the window's opening still gives up alone at tt

Symptom. In the capture stage of bench model at tt, `signoff sim signoff/eclap.toml model
--corner tt -j 1 --out build/signoff/model_tt2` (commit 08d44e1; schematic with estimated
wire loads; the same point in the earlier runs build/signoff/model_tt and model_tt_pre, and
in build/signoff/model_tt4 on commit 61e36d9, which prints it: capture_wrong_sign_runs 1),
the ring edge at -49.87 ps about refd, 4.1 ps before win opens (-45.8 ps), gave up =
105.9 ps and dn = 0: the wrong sign for an early ring, a full late-side pulse. Diagnostic
runs of the same one-cycle capture deck (benches/model.py's chain_deck and cycle_figures
on the run's own header and cells, a scratch folder under build/scratch, ngspice alone,
tt, not a bench) bracketed it (ring offsets as measured, widths at half swing):

| ring offset (ps) | up (ps) | dn (ps) | sign |
|---|---|---|---|
| -46.54 | 40.5 | 78.7 | right (both set) |
| -47.81 | 40.4 | 76.6 | right |
| -48.82 | 40.4 | 74.7 | right |
| -49.28 | 40.6 | 67.1 | right |
| -49.96 | 105.9 | 0 | wrong: up alone |
| -50.06 | 105.9 | 0 | wrong: up alone |
| -51.44 | 68.0 | 77.8 | right, weakly (up cut short) |
| -52.76 | 63.8 | 77.6 | right, weakly |
| -54.54 to -70.52 (five points) | 0 | 76.9 to 77.9 | right (side x) |

So at tt the wrong sign holds in a band of at most 2.2 ps (-49.28 to -51.44 ps), and from
there to about -53 ps the output has the right sign but only some 10 to 14 ps of net
width. At ff (-40 C, the same diagnostic on the run build/signoff/model_ff2, commit
08d44e1) no wrong sign was found at twelve points: both sides set with dn the longer from
-40.17 to -45.08 ps (dn 66.2 to 58.8 ps, up 30 ps), up 50.7 and dn 64.8 ps at -45.41 ps
(up cut short), dn alone (64.5 to 65.0 ps) at -45.68, -45.92, -45.99, -46.24 and -46.55
ps, as in the run's own capture stage at -46.84 ps (64.6 ps); a band narrower than the
0.27 ps between -45.41 and -45.68 ps is not excluded. Bench apd steps 10 ps and,
with its weaker ring driver (a kit INVx1), gave up - dn = -39 ps at -50 ps at tt (analog/
apd.sp's header, run build/signoff/apd_tt28): a band 2 ps wide falls between its points.

Cause (from the pulse widths only; no inner node was saved). A 105.9 ps up alone is the
output that the first decision latch gave for a ring edge that rose while the hold was
being released (docs/failures/apd-opening-race.md): the ring side neither set nor stayed
disarmed in time, the decision read "not early", side x did not set, the reference side
set at refd and the hold ended its pulse. The fix of that note (the latch clocked four
inversions after refd, side x holding the reference side clear) narrowed the race but
did not remove it with the model bench's ring driver (slvt, 80-fin inverter: faster
ring edges than bench apd's).

Effect on the loop. Between about -53 and -49 ps the main path pushes the ring earlier
(up, the wrong way) just inside a region that pushes it back (dn): a possible resting
point some 50 ps early, which only the aid loop (dead zone 39.7 to 44.5 ps at tt, run
build/signoff/model_tt2) would pull out while it is on. The real-number model does not
carry this band (model/README.md, "The main path"); bench model prints the runs of its
capture stage that had the wrong sign (capture_wrong_sign_runs).

Fix. Not made here: analog/apd.sp is the APD's owners' (its header names the race as
fixed). To try: a decision that cannot read "not early" while the ring side's arming
latch is still resolving (e.g. side x set from the disarmed state alone, or the ring
side's arming held until its input has settled), then a sweep at 0.5 ps steps from
-56 to -44 ps at tt and ff with the model bench's ring driver.
