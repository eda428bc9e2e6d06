# detpump: at 50 steps a ring cycle (2.857 ps) the filter's meter rings after pul

Symptom. The rewritten bench detpump first ran with a largest step of 2.857 ps (50
steps a 7 GHz ring cycle) and failed at its nominal runs: "the meter reads -2.16 nA
after pul: ringing, not a leak" (`signoff sim signoff/eclap.toml detpump --corner tt -j 1
--out build/signoff/detpump_tt`, ECLAP_JOBS=3, uncommitted bench code before commit 9ee06b6,
schematic, gain code 8). In all three nominal copies the current through the filter's
meter alternated from step to step by about +-260 nA (standard deviation over 0.1 ns)
from pul's fall until the reference source's falling edge about 0.65 ns later, a
breakpoint, after which it read -0.09 nA with a spread of 0.01 nA. The bench reads the
pump's leak as the mean of the last 0.1 ns of the charge span (0.3 ns after pul's fall),
inside that ringing: -7.6 to +7.6 nA depending on the window's parity, several aC a cycle.

Cause. The trapezoidal rule's undamped alternation on a stiff node of the filter path
once the pump's switching stops; a breakpoint (a source corner, where ngspice restarts
at first order) ends it. At 2.5 ps the nominal copies did not ring (below), as in the
earlier bench (docs/failures/detpump-time-step.md), but one seed did.

Second occurrence. At 2.5 ps the next run of the same command gave the nominal copies
leaks of -176.9 to +7.1 pA, but seed 8 (whose pul ends later) read 6.84 nA and got no
figure: the ringing can start at 2.5 ps too.

Fix. The bench keeps a largest step of 2.5 ps, ends every cycle's charge span no earlier
than QUIET = 2.25 ns after the reference edge's 50 % point (0.25 ns past the source's
falling edge, the breakpoint after which the meter was quiet in every run), reads the
leak there, and fails a copy whose leak reads above 1 nA (LEAK_LIMIT). The nominal zero
moved by 0.013 ps with the later span (-1.749 to -1.762 ps from refd, the runs of this
note), and seed 8 then read no leak above 1 nA.
