# model: at ss the APD's up followed the ring edge, not refd, in the model bench

Symptom. `signoff sim signoff/eclap.toml model --corner ss -j 1 --out
build/signoff/mfix_model_ss` (commit acae108) failed in the capture stage: "the APD's
width difference up - dn rises 0.28 ps a ps of offset about refd, not about 1". The same
one-cycle capture deck, re-run by hand with the ring source shifted (ngspice alone in a
scratch folder; ss, 125 C, 0.665 V; schematic with estimated wire loads), gave, in ps
after refd (rise, fall; width):

| ring edge | up | dn | up - dn |
|---|---|---|---|
| -39.9 | 54.8 to 111.0 (56.1) | 18.5 to 111.5 (93.1) | -37.0 |
| -10.1 | 55.8 to 111.3 (55.5) | 43.5 to 111.3 (67.9) | -12.3 |
| +0.0 | 61.9 to 117.5 (55.6) | 53.5 to 117.6 (64.0) | -8.4 |
| +10.1 | 70.2 to 125.9 (55.7) | 63.6 to 126.0 (62.4) | -6.7 |
| +30.2 | 92.7 to 148.4 (55.6) | 84.2 to 148.6 (64.4) | -8.8 |

From about -10 ps on, up rises a fixed time after the ring edge, not after refd: the
reference side is released only after the ring side has set, and up - dn stays near
-8 ps. At tt the same stage found the late side compressed from about +26 ps (up held at
about 65 ps, dn at its reset width, 40 ps, from +26.9 to +35.7 ps).

Cause (from these figures, not proven node by node). The APD's header names it as a
known limitation at ss: the reference side's block dlb is the decision latch's output,
five gates behind the ring's fall; the ring's previous pulse (its fall half a 7.0 GHz
period, 71.4 ps, before the edge in this bench) disarms the ring side at the window's
opening, and dlb releases the reference side late. In this bench the release at ss
comes after the ring edge for every edge later than about -10 ps, at tt about 25 ps
before the ring edge (so up is cut short for edges later than about +26 ps). The APD's
own bench found -55 to +35 ps at ss; its ring waveform differs from this bench's (a
ring-sized driver, 50 % duty, refd from wingen).

A check of the cause (the same deck by hand, ss): with the ring edge at +9.6 ps and
only the ring's falling edges moved 20 ps earlier (the previous fall at -84.8 ps instead
of about -61.5 ps, the window opening at -55.6 ps), up rose 54.8 ps after refd (as for
edges at -40 and -10 ps) and dn 63.1 ps after, up - dn = +8.4 ps: the output followed the
edge again. The previous ring fall landing just before the window opens is what blocks
the reference side; the ring's own duty cycle at the APD's input (50 % at this bench's
source, 63 % at the ring node at ss, below) decides whether the loop sees it.

Fix. Not in the model bench's files: the bench refuses such a response with the three
points it fitted. In the APD (failure note "apd: the reference side was released late
at ss"), the reference side's gate is now NOT d itself while the decision latch is
open and the latch's held NOT d after it, one gate behind the ring's fall where dlb
was five. The same bench at ss (`signoff sim signoff/eclap.toml model --corner ss -j 1
--out build/signoff/model_ss`, commit 39c1808's APD netlist, schematic) then passed
the capture stage: up - dn = 0.878 dt - 2.69 ps about refd, capture -55.8 to +22.3 ps
(window -55.6 to +58.8 ps), 16 runs; the rings at +22.9 to +32.0 ps were still not
taken (up 67.1 to 68.5 ps, dn 54.9 to 55.1 ps). This deck's ring node is high for 89.7
ps and low for 51.6 ps at ss (a scratch run of its capture deck), so a late ring's
previous fall lands 20 ps before refd for a ring late by 32 ps, closer than in bench
apd, and the gate's direct part, weaker than its held part, pulls the reference side's
input down slowly (the APD's failure note has the figures). The characterisation
ended (513.5 s) and wrote the model's parameters; the model step stopped at N = 20 on
the assertion "the window must hold the capture": the capture's early edge, -55.8 ps,
is the midpoint of a bisection bracket (-55.15 taken, -56.52 not) and lies 0.2 ps
before the window's opening (-55.6 ps), the same assertion as at ff on the late side
(failure note "model: at ff the APD's capture ends after the window closes").
