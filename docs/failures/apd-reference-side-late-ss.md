# apd: the reference side was released late at ss

Symptom. Bench apd at ss, chan = 28 (`signoff sim signoff/eclap.toml apd --corner ss
--at chan=28 -j 1 --out build/signoff/apd_base_ss28`, commit d75b822, schematic with
estimated wire loads) gave, on the late side, up - dn short of the offset and flat
past +30 ps (offset: up, dn, up - dn, in ps):

| offset | up | dn | up - dn |
|---|---|---|---|
| +10.0 | 61.0 | 55.3 | +5.7 |
| +20.1 | 70.6 | 55.3 | +15.4 |
| +30.0 | 79.5 | 55.5 | +23.9 |
| +40.0 | 81.3 | 55.7 | +25.7 |
| +50.0 | 79.2 | 55.5 | +23.6 |
| +60.0 | 98.6 | 0.0 | (up alone) |

so the capture ran from -55.0 to +35.0 ps (centre -10.0 ps), with dn still at its reset
width at +40 and +50 ps: the ring side took those edges, up started late. The model
bench's capture stage refused the same detector at ss (failure note "model: at ss the
APD's up followed the ring edge, not refd, in the model bench").

Cause. The reference side's block was dlb, the decision latch's output: while the
latch is open it follows d = NOR(a_v, c_v) through lb, dl and dlb, five gates behind
the ring's fall (a_v, d, lb, dl, dlb), then a_r. For a ring late by 40 to 50 ps at
7 GHz and 50 % duty the previous ring pulse falls 32 to 22 ps before refd; during the
hold and after a release with the ring high, d is high until that fall, so the
reference side was blocked until five gates after it. At ss (125 C, 0.665 V) the
gates are slow: in a scratch probe of the repaired design (ngspice alone, the same
header as signoff's, ss, offsets +40 and +50 ps, commit 39c1808's netlist, inner nodes
saved) the ring fell at -32.2 / -22.2 ps, a_v rose at -23.9 / -13.7, d fell at -13.8 /
-3.5, lb rose at -3.7 / +6.9 and dl fell at +1.9 / +13.3 ps against refd; the previous
design's dlb, one gate after dl, then rose after refd (inferred from these edges; the
previous design's inner nodes were not probed).

Fix. g_r = lb OR (rx1 AND (a_v OR c_v)). While the latch is open (rx1, three
inversions after refd) the gate is NOT d itself, a_v OR c_v, so the block lifts one
gate after the ring falls; once the latch has closed it is lb, the held NOT d, so a
captured cycle's reset (which raises d when the ring is still high) cannot block the
reference side again. dlb's inverter went (182 transistors against 178).

The direct part alone (g_r = a_v OR c_v OR lb, not cut at rx1) was tried first, in a
scratch probe at ss (ngspice alone, offsets -70, -60, -50 ps, uncommitted netlist):
at -70 ps (an early ring that falls 1.0 ps after refd) it released the reference side
when a_v rose at +9.6 ps; side x set (q_x fell at +85.4 ps) and its hold on q_r ended
the reference pulse only at +124 ps (q_r's pull-up on q_x is one fin): up 77.0 ps
beside dn 97.9 ps, where the previous design gave dn alone (97.7 ps). Cutting the
direct part at rx1 keeps the early side as it was: the same probe with the fix gave
dn alone (96.3 ps) at -70 ps (a_r dipped from +20.8 to +41.3 ps and b_r did not set).

Figures of the fix (bench apd, `signoff sim signoff/eclap.toml apd --corner C --at
chan=N -j 1 --out build/signoff/apd_CN`, schematic with estimated wire loads, the
netlist of commit 39c1808):

| corner, chan | capture (ps) | centre | t_rst | lock_diff | apd_gain | wrong_sign_n |
|---|---|---|---|---|---|---|
| ss, 28 | -65.0 to +55.0 | -5.0 | 58.9 | -4.89 | 1.053 | 0 |
| tt, 28 | -55.0 to +45.0 | -5.0 | 42.2 | -3.03 | 1.072 | 0 |
| ff, 28 | -45.0 to +45.0 | 0.0 | 31.3 | -1.88 | 1.068 | 0 |
| ss, 20 | -65.0 to +55.0 | -5.0 | 58.8 | -4.82 | 1.059 | 1 |
| tt, 20 | -55.0 to +45.0 | -5.0 | 42.2 | -3.09 | 1.081 | 0 |
| ff, 20 | -45.0 to +45.0 | 0.0 | 31.2 | -1.88 | 1.069 | 0 |

At ss, chan = 28, up - dn is now +5.8, +15.7, +26.7, +37.0 and +44.6 ps at +10 to +50
ps (4 to 5 ps short of the offset, as at the lock point), against +5.7 to +25.7 ps
before. The early side is as before: dn alone at -70 ps (ss), -70 and -60 ps (tt), -70
to -50 ps (ff), all at chan = 28, and at chan = 20 from -100 to -70 (ss), -60 (tt) and
-50 ps (ff), where the early ring falls 0 to 50 ps after refd. The capture's early
edge moved by one step at tt (-50 ps, the ring edge that races the window's opening:
up - dn = -43.6 ps, followed, against -39 ps before) and at ss (-60 ps: -53.4 against
-49.5 ps), so the centre reads -5 ps there; how that race resolves moved with the new
loads on a_v and c_v and their dummies (not probed node by node), and the 10 ps grid
turns it into a whole step. The wrong-sign point at ss, chan = 20, is +90.0 ps (dn
alone, 95.6 ps: the ring fell 10.2 ps before refd and the latch read it as early); the
previous design does the same there (scratch probe of commit d75b822's netlist, ss,
chan = 20, offsets +80, +90, +100 ps: dn alone, 96.3 ps, at +90 ps; its lb rose 35.6
ps after the ring's fall and the keeper pulled it back at the close), so it is not
from this change; it is still open (at ss the decision latch's turning point lies
about 11 ps before refd).

Not yet fixed: the model bench's capture deck drives the ring node through a large
two-stage driver whose output is high for 89.7 ps and low for 51.6 ps of the period
at ss (63 % duty; a scratch run of that deck, the capture deck of the model run below
with the ring moved to +31.7 ps and the APD's inner nodes saved, its 3.9 ps step
kept). There a ring late by 32 ps fell 20 ps before refd; a_v rose at -8.9 ps, but
the direct part alone (rx1 and a_v in series, 2 fins each) pulls a_r down slowly: lb
rose at +22.2 ps and a_r crossed half swing at +26.7 ps (+14.1 ps in the same deck
for a ring at refd, whose previous fall came 51.6 ps before it), up - dn +12.8 ps. The
latch's data path is slow there too: lb rose 19.3 ps after d fell, as the latch was
closing. In the same deck a direct part of 4 + 4 fins (g_v 6,
a_r's dummy 5 + 3) gave a_r at +20.3 ps and up - dn +18.2 ps, one of 6 + 6 fins
+19.7 and +20.5 ps (and +15.2 ps for a ring at refd): better, not enough (the model
bench takes an edge within 5 ps of its line, 0.878 dt - 2.69 ps, here +25.1 ps), and
not run in the benches. A later latch close (its turning point at ss lies about 11
ps before refd, above) together with a stronger direct part is the next thing to try. The model bench
itself (`signoff sim signoff/eclap.toml model --corner ss -j 1 --out
build/signoff/model_ss`, commit 39c1808's netlist, schematic) now accepts the capture
stage's fit (up - dn = 0.878 dt - 2.69 ps) and finds the capture from -55.8 to
+22.3 ps; the rings at +22.9 to +32.0 ps give up 67.1 to 68.5 ps beside dn 54.9 to
55.1 ps (not taken).
