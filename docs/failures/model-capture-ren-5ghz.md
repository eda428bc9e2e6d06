# model: the capture stage at 5.0 GHz could not place an early ring edge

Symptom. Bench model's capture stage run on the loop's ring at N = 20 (5.0 GHz, band 7
at 0.2805 V) stopped at its first early offset: "no ring start puts a settled ring edge
-51.1 ps from refd" (the bench's stages driven one at a time outside signoff, tt, the
working tree after commit efc4f2f with the per-channel stages; schematic).

Cause. capture_ren puts the ring's third rising edge after ren (or its second, where ren
would come before CAPTURE_REN_MIN, 50 ps) at the asked offset from refd, and every
capture deck has its first reference edge at T0 (0.4 ns; refd 103 ps later at tt). At
7.0 GHz the ring's rising edges come 172, 317 and 461 ps after ren, so the second edge
reaches offsets down to about -136 ps. At 5.0 GHz they come 240, 442 and 642 ps after
ren (the ring stops high and its first rising edge follows its first fall): the third
edge never fits and the second only for offsets above about -11 ps.

Fix. capture_t0 (benches/model.py): the capture deck's first reference edge moves later,
in steps of 50 ps, just far enough that the second edge reaches the earliest offset the
bisection may ask (half a ring period less 10 ps) with ren at 50 ps or later; at 7.0
GHz it stays at T0 (at tt 75 ps to spare). At tt, N = 20 the reference starts 0.1 ns
later and the stage found the capture at -42.78 to +41.15 ps in 15 runs (88 s), up - dn
= 1.031 dt + 5.37 ps inside it (the same driver). Tests: tests/test_model_window.py.
