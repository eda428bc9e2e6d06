# apd: a D flip-flop PFD with D = win set its output 40 ps after the edge

Symptom. The first APD was a tri-state PFD of two six-NAND edge-triggered D
flip-flops (the classic positive-edge flop with clear), D = win, cleared by the
AND of both outputs. In a quick run with ideal 10 ps edges (tt, 25 C, own deck
outside signoff) up rose about 40 ps after refd, and with no added reset delay
both pulses were 54 ps wide at zero offset: the set node (a NAND3 of three series
NMOS loading three gates) fell over some 20 ps.

Cause. The flop's set path is two NAND gates deep behind the clock, one of them a
three-high stack driving three gate inputs, and its output needs its own latch
(Q, Qb) because the ring input can fall before the reset comes.

Fix. The APD is built on the four-NAND-a-side PFD instead (b = NAND(a, q),
q = NAND3(b, c, rx), arming latch c/e): the output q latches itself through b,
the set is two gates behind the input, and the window is applied at the input
gates and by holding the PFD in reset. See analog/apd.sp.
