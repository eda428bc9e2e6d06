# loop: a start asked near half a ring period lands past it, and the start check failed a run that locked

Symptom. A run of bench loop at ss from a start of its own near half a ring period
($ECLAP_LOOP_START, held out from CI's runs; reported in "Review of the loop that
locks at every corner when it runs to its end (commit f9b764a)", section 3, "Held-out
starts"; its run folder is not in the project) landed 8.3 ps past the start asked, on
the other side of half a ring period. Bench loop then failed its own start check
("the ring was ... ps from the first refd edge, not the ... ps that the bench set")
and printed no figure, so no row had a value, although the loop locked from there
(the offsets read from that run's waveform; schematic with estimated wire loads).

Cause. The bench places the start before the run: from the preset's last check it
knows the divider's trigger edge after ren, and it moves every reference edge from the
one after ren by a jump so that the first paired refd edge comes the start asked
before that edge. The loop run's ring is not the preset's to the ps (the trigger edge
comes about N ring edges after ren, and the control voltage moves before ren,
vctl_drift_ren_mv; which part gave that run's 8.3 ps was not measured here), so the
trigger edge lands a few ps off the place set. The check
compared the start asked with the ring edge nearest the first refd edge
(phase_err0_ps). While the start lies within half a ring period of refd, that is the
trigger edge; past half a period it is the ring edge before it (a late start) or after
it (an early one), near the start asked less (or plus) one ring period, so the check
read a wrong edge where the run had the edge it asked for, a few ps off. The aid path
pairs the trigger edge itself (the divided edge) with refd and so sees the start on
the side asked; the counts (benches/loop_counts.py) take that side too.

Fix (working tree after commit f9b764a; no whole loop run was made for it). The bench
judges the start it got: start_got (benches/loop.py) takes the ring edge nearest the
place set for the trigger edge (the first refd edge plus the start asked), from the
first refd edge, and prints it as start_got_ps and start_got_frac beside the asked
start_frac and start_ps; the run goes on from there. The check keeps its purpose (a
wrong edge, sign or jump) and its width: the start got must lie within START_CHECK (a
tenth of the ring period) of the one asked, so a start asked at +0.30 that comes at
-0.30 still fails. phase_err0_ps stays the ring edge nearest refd, as before; it
differs from start_got_ps only past half a period, which the log's start line then
says. There, once the ring moves back inside half a period, the slip count (the
nearest edge, loop_measure.slips) holds that move as one slip (slips_before_step 1,
slips_net +1 for a late start, -1 for an early one; the synthetic run of
tests/test_loop_analyse.py shows it). The placement of the reference is unchanged for
every start: the arithmetic moved into start_placement as it was, and for CI's six
starts loop_deck writes the same reference source, t_stop and jump to the last digit
as the bench before the change (tests/test_loop_start.py, 50 synthetic presets a start
against the lines of commit f9b764a; a one-off comparison of both versions' loop_deck
on 120 synthetic presets gave byte-identical decks). For a run whose start lands
within half a period the start got is the same float as phase_err0_ps, so CI's runs
pass and fail the check as they did. make capture (benches/capture.py) lists the start
got beside the one asked and the nearest edge, and fails a row whose log lacks it.

Not done: no run from a start near half a ring period was repeated here (a whole
transient takes an hour or more on one core); such starts remain to be run, as make
capture's eight starts do (signoff/pending, capture).
