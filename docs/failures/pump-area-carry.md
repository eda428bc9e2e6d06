# pump: more gate area in the input pair or the mirror raises the carry, and the seeds' sigma does not fall

Symptom. To bring the static phase error's one sigma over bench detpump's 20 seeds
under 5 ps at every corner, the pump's input pair and its PMOS mirror were given more
gate area at the same W/L, drawn as more one-fin instances (each gets the mismatch
model's own 12 mV, so a side of k instances averages to 12/sqrt(k) mV, as Pelgrom's
law gives for k times the area when the instances are of today's size). Three variants
ran in bench detpump at ff (`ECLAP_JOBS=5 signoff sim signoff/eclap.toml detpump
--corner ff -j 1 --out build/signoff/NAME`, tree of commit 4ba3ed3 with the variant's
pump.sp and pac.sp, not committed; schematic with estimated wire loads), against the CI
run of commit 8da85fd (the same pump, PAC and bench as 4ba3ed3):

| ff, gain code 8              | 8da85fd | mirror x4 | input x2.25 | both    |
|------------------------------|---------|-----------|-------------|---------|
| seeds with a figure          | 20      | 19        | 20          | 20      |
| worst abs(spe), ps           | 11.72   | 14.88     | 17.13       | 16.37   |
| one sigma, ps                | 5.75    | 7.40      | 8.69        | 6.47    |
| carry_ratio                  | 0.244   | 0.314     | 0.346       | 0.399   |
| method_error_ps (-15/+15 ps) | -3.26 / -0.81 | -5.05 / -4.50 | -3.13 / -2.28 | -4.83 / -8.23 |
| gt_na_ps (nominal, cycle 2)  | 4.865   | 4.884     | 4.767       | 4.765   |
| sens Nmp-Nmn, ps/mV          | +0.50   | +0.57     | +0.44       | +0.72   |
| sens Npr-Npo, ps/mV          | -0.44   | -0.53     | -0.79       | -0.60   |
| fit R^2                      | 0.753   | 0.726     | 0.833       | 0.502   |

(mirror x4: each mirror side four parallel chains of two pmos_lvt l=200n nfin=1 in
series, run dp_ff_m4; input x2.25: each input side three parallel chains of two
nmos_lvt l=525n nfin=1 in series, the PAC's replica nine chains of two l=525n nfin=3
m=3, run dp_ff_g3x2; both: the two together, run dp_ff_g3x2m4. Mirror x4's seed 5 gave
no figure (the fit did not converge) and its mismatch_seeds missed; input x2.25's seed 8
and both's seed 5 lie above the 15 ps of static_phase_error.) A fourth variant, each
input side four chains of two l=700n (x4 area) with the mirror x4, stopped in the
nominal runs: cycle 0 from the operating point gave -228, -97 and -24 aC at -15, 0 and
+15 ps, no rising zero ("the net charge does not rise with the offset through zero").

The seeds' draw changes with the instance count (benches/mismatch.py draws in order),
so each run is a new sample. Read through each run's own fit (the fitted ps a mV of
each pair times its sigma of the side means, 12 mV x sqrt(1/k+ + 1/k-), plus the
variance that the fit leaves, (1 - R^2) x sigma^2), the population sigma comes out
about the same for all four: 7.8 ps (8da85fd), 8.6 (mirror x4), 8.5 (input x2.25),
8.1 ps (both); the fits' standard errors are 0.13 to 0.39 ps/mV a pair, so these are
rough. The pairs' part falls where the area grew (input x2.25: the input pair
from 36 to 9 ps^2), but what the fit does not explain grows with the carry (8 ps^2 at
8da85fd, 13 to 21 ps^2 on the variants), and so does the method's own error.

A paired reading of the mirror x4 run. Its draw equals 8da85fd's for every instance
of 8da85fd but eight, which come after the mirror's first four instances in the
netlist (Npc, Npo_a1 to Npo_b2, Nsp1, Nsp2, Ndu): 12,760 of 12,920 offsets the same
(both runs' mismatch.csv). Seed by seed, over
its 19 seeds, the change of the static phase error follows the change of the mirror
pair's mean offset (Npr less Npo) by -0.75 ps/mV, -0.17 ps, with 2.3 ps of one sigma
left (the redrawn Npc, Nsp1, Nsp2, Ndu and the slower up path). The mirror pair's
spread over the 20 seeds fell from 6.59 to 4.63 mV, as the four times the instances
should give, and yet the sigma rose, 5.75 to 7.40 ps: in 8da85fd's draw the mirror's
offsets partly cancel the input pair's (correlation of the two pairs' values over the
seeds +0.17, against -0.18 in the new draw; e.g. seed 15, input pair +12.6 mV and
mirror +15.1 mV gave -1.17 ps, with the mirror at -0.07 mV +14.88 ps). 8da85fd's 5.75
ps at ff is a favourable draw, not the design's spread (a redraw in signoff/pending's
detpump-sigma row gave 8.49 ps).

The mirror x4 at tt and ss (the same command with --corner tt, --out
build/signoff/dp_tt_m4, and --corner ss, dp_ss_m4; the same paired draw), against the
CI run of 8da85fd: tt 20 seeds, worst 11.46 ps, one sigma 5.75 ps (8da85fd 11.65 and
5.00), carry 0.305 (0.215), method errors -4.61 / -5.92 ps (-2.40 / -1.57); ss 19
seeds (seed 14: the meter read 1.18 nA after pul, "ringing, not a leak"; mismatch_seeds
missed), worst 11.04 ps, one sigma 5.99 ps (12.26 and 5.30), carry 0.282 (0.209),
method errors -2.34 / -5.61 ps (+0.06 / -1.65). Paired slopes -0.50 (tt) and -0.39
ps/mV (ss) of the mirror pair, 1.8 ps of one sigma left at both. Bench model was not
run on any variant.

Cause. The extra area slows the pump's response to a change of its held inputs. The
up current's step response to a 10 mV step at vp (pump alone, pul high, vp from an
ideal source at the PAC's locked level of code 8, ff; hand decks build/mm/tau_i.py of
this branch's work tree, not committed, on benches/mmsens.py's deck code and kit header; fraction of the final step at 200 / 400 ps):
today 0.65 / 0.97, mirror x4 0.19 / 0.66, input x2.25 0.27 / 0.86, both 0.04 / 0.52
(tt: today 0.59 / 0.95, mirror x4 0.17 / 0.64). By hand, the mirror's gate node dref settles
with C/g_m, g_m fixed by the 0.5 uA in weak inversion, so four times the area is about
four times the time constant; the input's longer channel and stack node slow both
paths. The window is about 0.95 ns, so a cycle's change of the held level reaches the
pump's charge partly in the next cycle: bench detpump's carry rose from 0.244 to 0.31
to 0.40. The bench's three-cycle method (benches/detpump.py, the carry model) then
places the seeds' zeros less well: its check copies' errors reached -8.2 ps. The
vpi track itself is not the cause: the track-and-hold's transmission gates follow an
ideal vp step within 2 to 4 % at 25 ps with the input x2.25 (0.99 today), and wider
gates (nfin 4, 6) move that by under 3 %. The input's capacitance at vp with pul high
(hand decks build/mm/study.py, as above: the charge of a 10 mV step over 1.2 ns, t_rst
30 ps, code 8) rises
from 2.25 to 4.43 fF (input x2.25), 7.47 and 7.58 fF (x4 as chains of two l=700n or
four parallel l=1400n) and 28.8 fF (x16 as eight parallel l=2800n) at ff.

What did hold. The locked current and g_m x K_PAC by code stay within the gain trim's
2 % for the chains of two (same hand decks, codes 0 / 8 / 16 / 31, against today's):
input four chains of two l=700n +0.2 to +0.9 % (ff), three chains of two l=525n -1.24
to +0.05 % (ff), -0.65 to -0.30 % (tt); the mirror x4 within 0.24 % at tt, ss and ff.
Parallel longer devices (the device scaled in length, one fin each) move it more:
four of l=1400n +1.3 to +2.3 %, eight of l=2800n +2.0 to +3.5 % (tt, ss, ff) (the kit's length
dependence, as in pump-stacked-input-gain.md). By DC sensitivity decks
(benches/mmsens.py's decks with rshunt, ff, t_rst 31 ps, code 8) the mirror x4 takes
the pump's sigma from 9.95 to 8.94 ps (mirror pair 0.529 to 0.383 ps/mV). A mirror of
four chains of two l=100n (twice the W/L, x2 area) kept the up path's speed (0.56 /
0.94 at ff) but sits deeper in weak inversion, where each instance's figure rises: the
mirror pair went only from 0.366 to 0.339 ps/mV at tt; not run in the bench.

Fix. None landed: the pump and the PAC stay as they are. More gate area in the pair or
the mirror buys the DC figure only at the cost of the pump's speed after a step of its
held inputs, and in bench detpump that cost is as large as the gain. What remains is
what pump-pac-mismatch-budget.md lists: a higher K_PAC with a lower g_m (the lock and
reset levels, replica and G_t table re-chosen together), an offset trim of the main
path, or an input that samples its own threshold; any of them must keep the up path's
step response, which the carry and bench detpump's method error show.
Not run: bench detpump at tt and ss on the input variants, bench model on any variant.
