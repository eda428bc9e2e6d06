# detpump: some mismatch seeds have no zero of the net charge near refd

Symptom. In bench detpump at tt (`ECLAP_JOBS=4 signoff sim signoff/eclap.toml detpump
--corner tt -j 1 --out build/signoff/detpump_tt`, commit effd090: the split pump and PAC
devices, the unstarved window cells; schematic with estimated wire loads, gain code 8,
534 transistors a seed) 16 of the 20 seeds gave a static phase error and four gave
none:
- seeds 6, 8 and 14: over the three measured cycles the net charge falls as the ring
  edge moves later (seed 6: +167.9 and +106.9 aC at +93.66 ps from ref_in, then
  +12.1 aC at +105.65 ps; seed 8: +8.7, +9.7, then -11.5 aC; seed 14: +160.4, +85.5,
  then +22.9 aC), where the nominal copy's charge rises by about 27 aC a ps;
- seed 10: the zero lies +30.4 ps from the measured points, beyond the bench's 30 ps
  reach.
Their refd lies within 1.7 ps of the nominal copy's and their windows are 91 to 96 ps
wide, so the reference path is not the cause (with the window cells starved, the
seeds without a zero were those with late refd and wide windows: failure note
"detpump: mismatch moves wingen's T_d and refd a long way"). The seeds that gave a figure have charge slopes of 0.45
to 2.3 times the nominal copy's (the bench's "scale"), most above 1.

Runs of the diagnosis (all outside signoff, hand decks, schematic with estimated wire
loads, tt, gain code 8, ngspice 45, one thread, trap, klu, 2.5 ps step). Each is a copy
of the bench's own cycles deck of a seed or of the nominal copy from the run folder
above (same state by .ic, the bias nodes from the deck's own operating point), with
the ring edge held at one fixed offset from refd in four reference cycles (0 to 3)
and the APD's up/dn, vp, vn, the pump's held gates xpmp0.vpi/vni, its drains and bias,
and the PAC's bias saved; one process an offset. The charge of a cycle is integrated
over the bench's span (0.2 ns before refd to the later of 0.3 ns after pul's fall and
2.25 ns after ref_in) plus the span's last 0.1 ns of mean current over the rest of
the period; widths are the time above 0.35 V, VP-VN is read at pul's rise. All runs
reached their end time (14.755 ns). Figures below are cycle 3 unless said.

What the runs show, stage by stage (offset of the ring edge from the deck's own refd):

| offset (ps)          | up-dn (ps) | VP-VN (mV) | vp (V) | charge (aC) |
| -------------------- | ---------- | ---------- | ------ | ----------- |
| nominal  -39.79      | -34.75     | -80.42     | 0.385  | -915.5      |
| nominal  -19.94      | -18.93     | -41.59     | 0.383  | -472.3      |
| nominal   -7.78      |  -6.43     | -13.80     | 0.381  | -151.3      |
| nominal   +0.09      |   0.00     |  +4.28     | 0.385  |  +49.5      |
| nominal  +10.12      | +11.56     | +29.37     | 0.410  | +334.6      |
| nominal  +30.08      | +32.68     | +75.33     | 0.460  | +858.7      |
| seed 6   -40.16      | -39.75     | -10.15     | 0.226  |  -13.0      |
| seed 6   -20.17      | -21.93     |  -5.66     | 0.225  |   -6.3      |
| seed 6    -7.98      |  -8.93     |  -2.22     | 0.224  |   -1.7      |
| seed 6    -0.28      |  -4.06     |  -0.05     | 0.224  |   +1.8      |
| seed 6    +9.88      |  +7.50     |  +3.28     | 0.228  |   +7.7      |
| seed 6   +29.85      | +29.43     |  +9.25     | 0.235  |  +21.4      |
| seed 8   -20.09      | -19.50     |  -5.69     | 0.245  |  -23.3      |
| seed 8    -8.00      |  -9.50     |  -2.66     | 0.244  |  -16.8      |
| seed 8    -0.27      |  +1.93     |  -0.61     | 0.245  |  -13.8      |
| seed 8    +9.99      | +12.68     |  +1.98     | 0.248  |   -9.0      |

(vp at pul's fall; up-dn has the 2.5 ps step's resolution.) Slopes below are taken
between about -20 and +10 ps (seed 8: -8 and +10 ps).
- The APD keeps its gain: up-dn moves 1.01 ps a ps (nominal) and 0.98 ps a ps (seed 6).
- The PAC loses it: VP-VN moves 2.33 mV a ps of up-dn in the nominal copy, 0.30 in
  seed 6 and 0.21 in seed 8 (13 % and 9 %), and vp and vn sit at 0.22 to 0.25 V
  instead of 0.38 V.
- The pump, fed 0.22 V at its inputs (weak inversion), gives 1.6 and 1.7 aC a mV of
  VP-VN (seeds 6, 8) against 11.4 aC a mV (nominal).
- Net: 0.47 aC a ps (seed 6) and 0.43 aC a ps (seed 8) against 26.9 aC a ps, about
  1.7 % of the nominal slope. Seed 6's charge rises with the offset over the whole
  span, -40 to +30 ps, and seed 8's from -20 to +10 ps: the gain is small, not
  reversed (seed 8's charge is still -9.0 aC at +10 ps: at its slope a zero some 20 ps
  further, near the capture's edge).
- At one and the same offset the charge of seed 6 falls from cycle to cycle (-7.98 ps:
  +166.1, +105.5, +8.4, -1.7 aC in cycles 0 to 3; vp at pul's fall 0.313, 0.242,
  0.230, 0.224 V): the held levels relax from the nominal state's over several cycles,
  slowly because the bias currents that move them are small. The bench's three cycles
  (+167.9, +106.9, then +12.1 aC 12 ps later) are that drift, with the offset's own
  effect (+0.47 aC a ps x 12 ps, about +6 aC) on top: "the charge falls as the edge
  moves later" is the drift read as a slope, not a reversed gain. Seed 6's charge
  still moved by about 10 aC (about 20 ps of its slope) from cycle 2 to 3, so its
  zero is not defined by four cycles either.

Which block (seed 6 at -7.98 ps with one block's offsets set to 0 in the copied deck;
nominal -13.80 mV):

| offsets set to 0      | VP-VN (mV) | vp (V) | PAC bias pl (V) | vbp (V) |
| --------------------- | ---------- | ------ | --------------- | ------- |
| none (seed 6)         |  -2.22     | 0.224  | 0.405           | 0.358   |
| ibias                 | -15.55     | 0.336  | 0.299           | 0.227   |
| PAC (and its invs)    |  -4.65     | 0.253  | 0.385           | 0.358   |
| pump                  |  -2.22     | 0.224  | 0.405           | 0.358   |
| APD                   |  -0.94     | 0.225  | -               | -       |
| wingen and refbuf     |  -2.68     | 0.224  | -               | -       |

(pl and vbp at the start of cycle 3; the nominal copy's operating point, its whole
deck without .ic: pl 0.279 V, vr 0.287 V, vbp 0.227 V; seed 6's vr was 0.211 V.) Seed 8 likewise: -2.66 mV as
drawn, -14.86 mV with ibias's offsets at 0, -2.21 mV with the PAC's. Seed 6 with
ibias's offsets at 0 gives -44.6 aC at -7.98 ps and +260.3 aC at +9.88 ps (cycle 3;
cycles 2 and 3 within 5.4 aC): a slope of 17.1 aC a ps (0.63 of nominal) and a zero
near -5.4 ps from its refd, inside the capture; seed 8 with ibias's offsets at 0
gives -227.5 and +99.2 aC at -8.00 and +9.99 ps (cycles 2 and 3 within 1 aC), 18.2 aC
a ps and a zero near +4.5 ps.

Cause. ibias's mismatch. The operating point of ibias alone, each seed's offsets, a
unit PMOS mirror on vbp into 0.35 V (I0p, as bench bias reads it; hand deck outside
signoff, tt, commit effd090's cells and the bench's mismatch.csv): nominal 9.68 uA;
seeds 8, 6, 14, 10, 17: 1.11, 1.51, 2.09, 3.90, 4.12 uA; the other 15 seeds 7.49 to
25.36 uA. The five lowest are exactly the three seeds with no zero, seed 10 (zero
beyond reach) and seed 17 (the smallest scale, 0.451, the largest error, -21.0 ps);
over the 16 seeds with a figure the scale's rank correlation with I0p is 0.77. The
unit NMOS mirror on vbn (I0) spreads 3.2 to 24.8 uA. The PAC takes all its current
from vbp (Nlb1 into nb1, Nlb3 into the diode pl): I_PAC, so K_PAC, and the reset level
vr (Nrl from pl into the replica Nrep) fall with I0p, vp and vn start from a low vr
and rise little, and the pump's inputs sit in weak inversion, where their g_m is small.
Why ibias spreads so far: its core current is the PTAT voltage n UT ln 8 (66 mV) over
R1, and that voltage is set against the threshold difference of the core pair Nm1/Nm2
and the ratio of the weak-inversion PMOS mirror Nm3/Nm4, each a single instance with
12 mV (a difference of 17 mV one sigma, a quarter of 66 mV); vbp is then a copy of
Nm1 by Nm6, both in weak inversion, so each mV between them moves I0p by about 3 %
(1/(n UT), n about 1.3, by hand).
The same deck with single devices' offsets at 0 (I0p): seed 6 (Nm1 -30.6 mV in
mismatch.csv) 1.51 -> 8.40 uA with Nm1 at 0, 9.46 uA with the core Nm1-Nm4 at 0,
1.49 uA with the output devices Nm0, Nm5-Nm7 at 0; seed 8 1.11 -> 5.01 uA (Nm3 at
0), 3.31 uA (Nm1), 8.60 uA (core); seed 14 2.09 -> 5.44 uA (Nm1), 3.17 uA (Nm6),
6.36 uA (core), 3.70 uA (output devices). The correlation over the seeds' charge
slopes (earlier text of this note) likely found no device because the effect goes
through exponentials of the differences of several ibias devices, and the seeds
with no figure, where it is largest, were left out of it.

Fix proposed (not made here; ibias is the block to change, not the detector or the
pump):
- ibias: make the output currents robust to the specification's 12 mV a transistor
  instance: split the core pair and its mirror (Nm1, Nm2, Nm3, Nm4) and the output
  copies (Nm5, Nm6, and the unit diodes Nm0, Nm7) into several instances each, as
  pac.sp and pump.sp already do with their legs and inputs (a 16-fin Nm1 as eight
  2-fin instances has 4.2 mV, and with Nm2 as sixteen 8-fin instances the Nm1-Nm2
  difference has about 5 mV against 66 mV, by hand);
  and/or run the output copies in moderate or strong inversion with source
  degeneration, as the PAC's legs are, so that a mV costs less than the 3 % of weak
  inversion (not sized or run here). Bench bias should then print I0 and I0p over the bench's 20 seeds,
  and the PAC's K_PAC and vr should be read over them.
- Until then, a seed whose bias is far from nominal drifts for more than the three
  cycles the bench measures; the bench's three-cycle method cannot tell that drift
  from a slope (see the failure note "detpump: seeds started from the nominal state
  drift for several cycles"). The bench is not changed here.

Row mismatch_seeds stays missed (16 of 20 at tt) and on the pending list. Not run:
seed 14 and seed 10 in the transient (their I0p was read in the ibias deck only); any
corner but tt; a bench detpump run with a changed ibias.

Fix made (commit 2d83bbb). Three steps, each run as bench detpump at tt
(`ECLAP_JOBS=N signoff sim signoff/eclap.toml detpump --corner tt -j 1 --out
build/signoff/detpump_tt_*`, schematic, gain code 8; the seeds draw their offsets in
the blocks' netlist order, so a split device changes every later draw and the
seeds of two runs are not the same chips: compare the spreads, not the seeds):
1. ibias's matched devices as 8 instances each (Nm0, Nm7 as 2): I0 one sigma 25 %
   at tt (ibias alone, operating points of hand decks outside signoff; 55 % before);
   bench detpump: 20 of 20 seeds gave a figure, |spe| up to 21.5 ps (3 above 15),
   one sigma 9.5 ps; the lowest gains ("scale") 0.27 to 0.32.
2. ibias's core and copies as 16 instances each: I0 one sigma 15 % at tt, 9 % at ss,
   20 % at ff (the same hand decks); bench detpump: 18 of 20 seeds, two (5, 11) with
   their zero beyond the bench's reach and gains of 0.2 to 0.4, |spe| up to 17.3 ps,
   one sigma 7.8 ps. The gain still fell in some seeds: the PAC's own local bias
   (Nlb1 to Nlb4, one instance each, in series from vbp to pl) and its replica Nrep
   (one instance, m = 27) set K_PAC and vr for both halves.
3. Those as one-fin instances and nine instances of m = 3 (analog/pac.sp): bench
   detpump at tt 20 of 20 seeds, |spe| 0.09 to 11.65 ps, one sigma 5.0 ps; T_d/T_ref
   0.247 to 0.277 (the bias current also starves the pulse chain).
Every split keeps the nominal circuit: the nominal copy's zero is +100.988 ps from
ref_in in every run above and +100.987 ps after step 3.
