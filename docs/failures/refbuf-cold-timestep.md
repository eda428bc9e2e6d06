# refbuf: at -40 C the window bench crawled

Symptom. signoff sim of the window bench at tt took 3 and 6 minutes at 125 and
25 C and had not finished after 20 minutes at -40 C. Cut down, refbuf alone with
the bench's 7 GHz ring source beside it took more than 100 s for 3 ns at -40 C
(3.9 s at 25 C); without that source it took 0.4 s.

Cause. At -40 C ngspice could not meet its default current tolerance (abstol,
1 pA) on the kit's models: the steps after each breakpoint of a source stayed
tiny (40 000 steps in 0.3 ns) or needed many iterations. A fast pulse source
sets a breakpoint every few tens of picoseconds, so the run never recovered.

Fix. The window and APD benches set abstol=1e-10 (0.1 nA, 1e-5 of the currents
that set their timings). The full window deck then ran 3 ns at -40 C in 21 s,
and the window width at tt, 25 C was unchanged (92.9 ps with and without).

The option reached benches/window.sp only later (window-cold-runtime.md); until
then the window deck ran without it.
