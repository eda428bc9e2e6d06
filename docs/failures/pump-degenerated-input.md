# pump: a degenerated input of more instances at the same g_m; the area came at ff, the gain by code and the step response did not hold

Symptom. The aim was the pump's input pair and mirror at about 3 ps each in bench
detpump's budget at ff (pump-pac-mismatch-budget.md, "The budget by block"): 3.3 and 2.2
times their instances, without the slower step response that more area at the same W/L
gave (pump-area-carry.md). A design that gets the instances at the same g_m, locked
current and G_t at ff was built and run in bench detpump at ff. Against CI's run of the
same tree without it (commit 2cd4cc3, `.ci/run`, build/signoff/eclap/spec/detpump/ff):

| ff, gain code 8              | 2cd4cc3 (CI) | this design   |
|------------------------------|--------------|---------------|
| transistors a seed           | 646          | 691           |
| seeds with a figure          | 20           | 20            |
| worst abs(spe), ps           | 11.76 (seed 8) | 19.56 (seed 14) |
| mean / one sigma, ps         | -0.10 / 5.76 | +2.50 / 5.41  |
| carry_ratio                  | 0.243        | 0.323         |
| method_error_ps (-15/+15 ps) | -3.24 / -0.84 | -4.01 / -1.68 |
| gt_na_ps (nominal, cycle 2)  | 4.865        | 4.874         |
| sens Nmp-Nmn, ps/mV (fit)    | +0.50 +- 0.10 | -0.11 +- 0.34 |
| sens Npr-Npo, ps/mV (fit)    | -0.45 +- 0.12 | -0.41 +- 0.20 |
| fit intercept, R^2           | +0.12 ps, 0.755 | +2.89 ps, 0.629 |

(this design: `ECLAP_JOBS=6 signoff sim signoff/eclap.toml detpump --corner ff -j 1
--out build/signoff/dp_ff`, the tree of commit 2cd4cc3 with the design's pump.sp and
pac.sp, not committed; schematic with estimated wire loads.) Row static_phase_error
missed at ff (seed 14, 19.56 ps; its three cycles all gave negative charge, -204, -187,
-126 aC, so its zero lies past the points, +17.45 ps from its own refd). Bench detpump
was not run at tt or ss on this design.

The design (uncommitted; each figure below from hand decks of the work tree,
build/deg/study.py and cin.py on benches/mmsens.py's deck code and header, not
committed, on the tree of commit 2cd4cc3 with the design's or today's pump.sp and
pac.sp; schematic with estimated wire loads; t_rst of the APD at each corner, 42.2,
58.9, 31.3 ps, as in pac.sp's header; gain code 8 unless named):
- Input: each side eight one-fin nmos_rvt l=700n instances (four times today's), each
  with its own source degeneration to vss: an ideal 156 kOhm x rscale in series with a
  triode nmos_rvt l=1150n nfin=1, gate on vdd (about 67 kOhm at ff), and an ideal
  1 fF x cscale from the source to vss. The triode part makes the degeneration grow
  at ss and tt more than rscale does (its resistance: 40.8 / 69.6 / 121.6 kOhm for
  l=700n at ff / tt / ss, 20 mV across, hand deck build/deg/r_ron; an ideal resistor alone that gave G_t at ff gave
  +7.9 % at tt and about +19 % at ss). The 1 fF makes the source node a compensated
  divider (the gate step reaches the source through C_gs as it does through g_m and R),
  without which the down current reached only 0.39 of its step at 100 ps at ff (0.98
  today). rvt, not lvt: four times the fins at the same current put an lvt input 20 to
  40 mV lower and moved vr and the PAC's lock levels with it.
- PAC replica: the same unit, nine instances of m = 31 (279 units; each a degenerated
  device with R/31, the triode device at m = 31 and 31 fF), so vr is the level where a
  unit carries the replica's current: 0.316 / 0.303 / 0.275 V at ff / tt / ss against
  0.290 / 0.287 / 0.273 V.
- Mirror: each side four chains of two pmos_lvt l=100n nfin=1 (eight instances a side
  in place of four), each chain with an ideal 100 kOhm x rscale from vdd to its source
  end and 10 fF x cscale across it.

What held, DC (pump alone, pul high, inputs at the PAC's locked level of the corner):
- g_m x K_PAC x 0.26 against today's, codes 0 / 8 / 16 / 31: ff +0.5 / +1.6 / +0.9 /
  -1.2 %; tt +1.7 / +1.6 / +2.0 / -24.3 %; ss -1.8 / -1.3 / -3.9 / -30.0 %. Codes 0 to 8
  within 2 % at every corner; code 16 at ss and code 31 at tt and ss are not: there the
  input's drain (xn 0.13 V at tt) less its degeneration drop (about 55 mV) leaves the
  input near triode, and the up path's mirror, with its drop, loses headroom (tt code
  31: up g_m 7.30 against down 7.74 uS).
- Locked current (down path), ff / tt / ss: 0.453 / 0.743 / 1.060 uA against 0.494 /
  0.777 / 1.114 uA.
- The lock point's shift per mV by benches/mmsens.py's method (12 mV x the RSS of the
  input, mirror, Ncp, Npc, Nsn1 and Nsp1 instances; the pump's others were under 0.002
  ps/mV each in pump.sp's header): the pump 5.56 / 3.91 / 3.41 ps at ff / tt / ss
  against 9.95 / 7.02 / 5.92 ps on the same decks of today's pump; the input
  pair 0.323 / 0.226 / 0.185 ps/mV against 0.637 / 0.451 / 0.369, the mirror pair
  0.331 / 0.233 / 0.205 against 0.532 / 0.366 / 0.303. The area the budget asked for
  is there in DC.
- Net current across icp 0.20 / 0.35 / 0.50 V as ps of lock point: ff -0.07 / -0.02 /
  +0.03 (today -0.12 / -0.03 / +0.05), tt -0.16 / -0.02 / +0.14 (-0.33 / -0.01 /
  +0.25), ss -1.19 / 0.00 / +3.36 (-2.03 / +0.19 / +4.78).

Cause. Two things, one of each kind.

Seed 14 is a headroom failure of the input. The bench with the offsets of the pump alone
and with those of every other block alone (benches/detpump_share.py on the run above:
`SPICE_USERINIT_DIR=build/signoff/dp_ff/spice ECLAP_JOBS=6 python3
benches/detpump_share.py build/signoff/dp_ff/spec/detpump/ff pump build/share/ff_pump`,
and the same with `ibias,refbuf,wingen,apd,pac` and build/share/ff_rest; ff, the same
20 seeds and draw) gave seed 14 +1.03 ps from the pump and +1.18 ps from the rest, against
+19.56 ps with both; over the other 19 seeds the two parts add to the whole within 0.91
ps rms. A DC deck of seed 14's own blocks (its netlist's ibias, PAC and pump with their
offsets; PAC in reset, the pump's inputs at vr + K_PAC x t_rst = vr + 47.5 mV, pul high;
hand deck build/deg/r_s14 of the work tree, not committed) gives vr 0.337 V (nominal
0.316 V), the pump's cascode bias vcn 0.250 V (0.287 V) and so the input drains xp, xn
at 0.061 and 0.069 V (0.134, 0.133 V): less the degeneration's 12 mV at the source, the
input has about 50 mV across it, in triode at -40 C, and both paths lose g_m unequally
(the seed's charge scale 0.386). With only the pump's offsets of seed 14 (ibias and PAC
nominal) vcn is 0.250 V and xp, xn 0.068 and 0.076 V: the pump's own bias devices
lower vcn; with only ibias's or only the PAC's, vr rises to 0.327 or 0.328 V and vcn stays
at 0.287 V. Together the higher input level (more current, a larger drop) and the lower
drain cross the margin that the degeneration's drop and the lower-density input left.
The pump's part is Nb3's, the single nmos_slvt diode that sets vcn: seed 14 drew -31.5 mV
of |Vth| on it (2.6 sigma; +12.3 mV in main's draw, mismatch.csv of both runs). With Nb3
at nfin = 1 (vcn about 45 mV higher, xn 0.182 V at ff against 0.136 V) seed 14's DC deck
gives vcn 0.295 V and xp, xn 0.103 and 0.111 V; but the input was partly drain-limited
already, and g_m x K_PAC at code 8 then rises by 3.1 % (ff) and 7.1 % (ss) over
today's, so the degeneration was fitted again at code 8 for a second run (below).

A second run: Nb3 at one fin. The same design with Nb3 nmos_slvt l=40n nfin=1 and the
degeneration fitted again at code 8 (ideal 158 kOhm x rscale, the triode device
l=1400n, the replica's R/31 and m = 31 likewise; the same instance count, so the same
draw). DC, same hand decks: g_m x K_PAC x 0.26 against today's, codes 0 / 8 / 16 / 31,
ff -0.4 / +0.2 / -0.5 / +12.2 %, tt -0.6 / -0.4 / +3.0 / +13.1 %, ss -5.4 / -0.3 /
+7.3 / -5.7 %: code 8 holds at every corner, the slope by code does not (the drain no
longer compresses g_m at the upper codes); xn 0.183 / 0.221 / 0.271 V at code 8 (ff /
tt / ss); the step response, up 0.42 / 0.59 / 0.62 at 200 ps (ff / tt / ss), down
1.08 / 1.25 / 1.49 at 200 ps (the 1 fF compensation too large where the triode part is
larger). Bench detpump at ff (`ECLAP_JOBS=6 signoff sim signoff/eclap.toml detpump
--corner ff -j 1 --out build/signoff/dp_ff_h2`, tree of commit 2cd4cc3 with this
variant's pump.sp and pac.sp, not committed; schematic): 20 seeds, worst +6.69 ps (seed
4), mean +1.38 ps, one sigma 3.46 ps; seed 14 +4.37 ps; carry_ratio 0.318,
method_error_ps -4.65 / -0.07, gt_na_ps 4.848, fit Nmp-Nmn +0.33 +- 0.19, Npr-Npo -0.52
+- 0.11 ps/mV, R^2 0.731; rows static_phase_error and mismatch_seeds met at ff (the
stretch row pulse_width missed as on main: 0.221 against 0.247, T_d/T_ref nominal
0.2376 in both). Not run at tt or ss, and not landed: G_t by code leaves the gain
trim's table (above), the down path overshoots at ss, and the carry and the method's
error (-4.65 ps) are larger than today's.

The up path is slower. A 10 mV step at vp (vn) with the other path off, fraction of the
final step at 100 / 200 / 400 ps, up path: ff -0.32 / 0.38 / 0.93 (today -0.02 / 0.66 /
0.97), tt -0.32 / 0.52 / 1.04 (0.03 / 0.67 / 0.97), ss -0.41 / 0.45 / 1.13 (-0.05 /
0.58 / 0.94); down path: ff 0.92 / 1.04 / 1.02 (0.98 / 1.00 / 1.00), tt 1.13 / 1.19 /
1.10, ss 1.12 / 1.36 / 1.22 (1.00 from 200 ps today). The input's four times larger
C_gd kicks the up path's mirror the wrong way first (-0.32 at 100 ps); the mirror's
sixteen instances (eight before) and its degeneration slow the dref node (the 10 fF
bypass does not give back the speed: 0.45 at 200 ps with two chains a side, 0.38 with
four); and the 1 fF compensation fits one g_m only, so the down path overshoots where
g_m x R differs (ss, 36 % at 200 ps). The input's capacitance at vp with pul high
(charge of a 10 mV step over 1.1 ns, ff) rose from 2.30 to 3.80 fF, which by itself
adds about 0.04 to the held level's carry. Bench detpump's carry rose from 0.243 to
0.323 and its method error grew.

The area itself worked. The pump's own part at ff (the first share run above): one sigma
3.44 ps, worst +8.93 ps (seed 10), mean +1.72 ps, fit R^2 0.890, against 6.38 ps, worst
+11.73 ps on main's design (pump-pac-mismatch-budget.md, "The budget by block"; a
different draw of the pump's instances, whose count changed);
the fitted ps a mV of the pairs' mean offsets stayed (Nmp-Nmn +0.535 +- 0.081, Npr-Npo
-0.621 +- 0.062), so the fall is the pairs' smaller spread of mean offsets, as the DC
decks gave (1.79 times). The rest's part: one sigma 1.63 ps, worst +3.54 ps (seed 4).
Without seed 14 the whole run's one sigma over 19 seeds is 3.73 ps, but a seed is
not left out: the row counts all 20, and seed 14 is a real operating point.

The first direction, and why it was left. The branches at three to four times the
current with source-degenerated inputs of more instances at today's density, the
mirror as more instances at that current: at a fixed g_m of the input, the mirror's
offset reaches the input (by hand) as delta_Vth x g_m(mirror) / g_m(input), and the mirror's g_m
(weak inversion) grows with its current, so four times the current needs sixteen
times the mirror's instances for the same figure, unless the mirror is degenerated by
far more than its 0.165 to 0.20 V of headroom allows. The input: the degeneration that
brings g_m back to today's at a higher current flattens g_m against the lock level, so
the G_t table by code does not hold. DC decks, ff, eight one-fin nmos_lvt l=700n a side
with R from each source to vss, at today's locked levels of codes 0 / 8 / 16 / 31
(today 8.49 / 10.45 / 12.10 / 15.04 uS): R = 250 kOhm 13.8 / 14.7 / 14.7 / 5.8 uS
(0.79 to 1.93 uA), 350 kOhm 11.4 / 12.0 / 12.0 / 6.5 uS, 450 kOhm 9.7 / 10.2 / 10.2 /
6.5 uS; with its replica (nine of m = 12, R 350 kOhm, the mirror degenerated by
100 kOhm) the locked current at code 8 was 0.775 uA (today 0.494) and g_m x K_PAC by code
+28.6 / +12.8 / +0.3 / -47 %. The design above kept the current and used the
instances' lower density for the area instead.

Fix. None landed: pump.sp and pac.sp stay as they are. What the attempt shows: the
instances at the same g_m bring the pump's own part down as the DC decks say (6.38 to
3.44 ps at ff in the bench's own method), and with the input drains' bias given margin
the whole bench at ff came to one sigma 3.46 ps, worst 6.69 ps (second run above); the costs are the input's drain headroom
against the bias's and the replica's spread (seed 14), the up path's step response (C_gd
of the input on the mirror's input node, the mirror's gate node), the compensation's
dependence on g_m, and G_t at the top codes at tt and ss. Left to try: more margin at
the input's drain (vcn a little higher, at the cost of the down switch's room at icp =
0.20 V, or the pump's bias devices split into instances so that vcn spreads less),
less degeneration drop with the same corner tracking, a neutralising capacitor for the input's C_gd into the up path,
the compensation from a device whose capacitance follows g_m, or the mirror's
degeneration without more instances (two chains a side with 100 kOhm gave 0.45 at
200 ps at ff but lost its headroom at ss, code 8: up g_m 8.62 against down 10.17 uS);
each must keep the up path's step response near today's 0.66 at 200 ps before it is
worth a run of bench detpump.
