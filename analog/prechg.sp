* prechg: preset of the loop-filter node from a 4-bit code (resistor ladder,
* transmission-gate tree, strong output switch), and the gain trim's current steps
* at code 7
*
* Ports: p0..p3 (code, p0 the least significant bit, high = 1), pen (high = drive
* the node), tsu and tsd (high = the gain trim's current step up or down on, with pen),
* vbp and vbn (the unit PMOS and NMOS bias of ibias, for the steps' copies), vctl (the
* node driven; the top joins it to icp, the node of C1 and C2 of the loop filter), vdd,
* vss.
*
* Levels. A ladder from vdd to vss, switched at both ends by pen: Rb = 2.83k at the
* bottom, fifteen 300-ohm steps between the taps t0..t15, Rt = 2.73k at the top
* (about 10.5k in all, 67 uA while pen is high, none while it is low). The end
* resistors are 0.17k and 0.27k short of ten steps to make up for the on-resistance
* of the end switches, so that at typical the taps sit at 0.20 V + 20 mV x code:
* a fixed fraction of the supply, (9.57 + k)/35 of vdd less the switches. Level
* reached at each code (bench bias, `signoff sim signoff/eclap.toml bias --corner
* tt|ss|ff`, pen high, settled; schematic with estimated wire loads):
*   code     0     1     2     3     4     5     6     7     8     9    10    11    12    13    14    15
*   tt     201   221   241   261   281   301   321   341   361   381   401   421   441   461   481   501   mV
*   ss     191   210   229   247   266   285   304   322   341   360   379   397   416   435   454   472   mV
*   ff     211   232   253   274   295   317   338   359   380   401   422   444   465   486   507   528   mV
*   tt (0.70 V, 25 C): 20.0 mV a step; ss (0.665 V, 125 C): 18.7 mV; ff (0.735 V,
*   -40 C): 21.2 mV.
* Since the levels are ratios of one ladder, the difference between two codes is
* free of amplifier offset and of device mismatch; it scales with vdd, which is why
* the gain trim no longer measures K_VCO between two codes (below).
*
* The gain trim's current steps (Ntu_1..5 with Nswu, Ntd_1..5 with Nswd, and their
* gates' logic). Both act on tap t7, the tap of code 7 (P_MID, the band search's
* level). While tsd and pen are high, five half-unit NMOS copies of I0 (gate vbn,
* nmos_rvt l=40n nfin=1 each: 2.5 x I0, about 25 uA) draw from t7 through Nswd
* (nmos_rvt l=20n nfin=16, gate tdw = AND(tsd, pena)); while tsu and pen are high, five
* half-unit PMOS copies of I0p (gate vbp, pmos_rvt l=40n nfin=1 each, about 24 uA) feed
* it through Nswu (pmos_rvt l=20n nfin=16, gate tuw = NAND(tsu, pena)). Code 7's level
* then moves by I x R_th, R_th the ladder's resistance seen at t7, (Rb + 7 x 300 ohm)
* in parallel with (Rt + 8 x 300 ohm) with the end switches, about 2.6 kohm x rscale:
* down by S_dn, up by S_up. The tree carries no DC current (the filter takes none once
* settled), so its gates' resistance does not enter the steps. The logic counts div at
* code 7 with tsd high, then with tsu high (rtl/eclap_seq.sv, S_TRIM_LO and S_TRIM_HI):
* dC = K_VCO x S x 256 / (N x 250 MHz), S = S_dn + S_up, the chord from 0.277 to 0.402 V
* at typical about the lock points (0.29 to 0.39 V), its middle at code 7's level
* within (S_up - S_dn) / 2, where the precharge scan anchors.
* Why a current into R: I0 and I0p are n UT ln(8) over ibias's resistor (analog/
* ibias.sp), so S = (2.5 I0 + 2.5 I0p) x R_th follows the bias current times a
* resistor of R1's kind, as beta x R1 does in part (the PAC's current is a copy of I0p,
* R1 is of the ladder's kind), and not the supply, as a difference of two ladder codes
* does: the trim, which holds dC x G_t(code) / G_t(16) at typical, then holds beta x
* K_VCO x R1 nearer over the corners. Figures (G_t of code 16 and of code 8 with the
* loop's T_d, bench model's gt_a_per_s_16 and _8 times R1 x rscale, runs
* build/signoff/trim30_model_a_C on commit 12d169d; S from bench bias below; the ladder's
* seven codes from the levels above), against typical's:
*          G_t x R1 (16, 8)   S       ladder 7 codes   loop gain left, G_t x R1 / step
*   tt     1, 1               1       1                1 (S)          1 (ladder)
*   ss     0.885, 1.062       1.211   0.935            0.73 to 0.88   0.95 to 1.14
*   ff     0.700, 0.640       0.811   1.060            0.79 to 0.86   0.60 to 0.66
* A replica of the PAC's own current was not taken: the PAC's current is itself a copy
* of I0p (its local bias, analog/pac.sp), so it would move as I0p does over the
* corners, through two more mirrors, and carry none of G_t's other factors (the pump's
* g_m at lock, Cp, T_d, whose part is what the last column leaves); the copies here are
* the fewest devices for the same tracking. A step down and a step up about code 7,
* not a step up from a lower code, so that the chord's middle is a known ladder level:
* the precharge scan then needs the ladder's slope only over the lock point's distance
* from code 7 (docs/failures/trim-step-tracking.md). The copies are half units so that
* S, about 125 mV at typical, gives dC of 25 to 28 (one count 4 % of gain) and a chord
* that brackets the lock points without leaving their side of the window.
* Bench bias (`signoff sim signoff/eclap.toml bias --corner tt|ss|ff -j 1 --out
* build/signoff/trim30_bias2_C`, commit abc1c9a, schematic with estimated wire loads):
* prechg_ts_v7 / prechg_ts_dn_mv / prechg_ts_up_mv / prechg_ts_settle_ns (the whole
* chord up into the loop filter, judged on vctl, to within 1 mV):
*   tt   0.3410 V   63.55 mV   60.64 mV   1878 ns   (S 124.19 mV: 0.2775 to 0.4016 V)
*   ss   0.3225 V   79.66 mV   70.74 mV   2370 ns   (S 150.41 mV: 0.2428 to 0.3932 V)
*   ff   0.3589 V   50.71 mV   49.99 mV   1189 ns   (S 100.69 mV: 0.3082 to 0.4089 V)
* The block's supply current rises by 11.8 / 12.6 / 11.2 uA with tsd high and by 11.9 /
* 11.9 / 11.6 uA with tsu high (tt / ss / ff; prechg_ts_dn_ua, prechg_ts_up_ua: the
* copies' current less the ladder's change), during the trim's two counts only.
* The copies' currents fall short of I0 x rscale and I0p x rscale by the drains'
* headroom: S moves x1.211 at ss and x0.811 at ff against (I0 + I0p) x rscale's
* x1.255 and x0.803 (ibias's figures).
* With tsu and tsd low the copies' currents go nowhere (the switches off, the copies'
* drains at their rails); the switches' leakage joins Rpu's current into the floating
* ladder while pen is low.
* Selection. A tree of transmission gates, four in series from a tap to m: p0
* chooses within each pair of taps, then p1, p2, p3. The gates are rvt with nfin=16
* each side, about 1.4k each at mid-rail at the slow corner; the worst-case source
* resistance of ladder and tree is then about 8.5k there. (slvt and lvt gates,
* three times stronger, made the operating point fail at the fast corner, -40 C:
* their models returned NaN at the bias that the pen-low state gives.)
*
* Output switch Non/Nop (rvt, the kit's highest threshold): NMOS nfin=12 for the
* low codes, PMOS nfin=4 for the high ones (a PMOS held off with its gate at vdd
* leaks with the node near 0.6 V, which is only 65 mV below the slow corner's
* supply, so it is kept small). Into 11 pF x cscale, from pen rising until the node
* stays within 5 mV of its level (bench bias): code 0 from 0.5 V 265 / 411 / 162 ns,
* code 15 from 0.2 V 399 / 614 / 241 ns at tt / ss / ff. Into the loop filter (cell
* lpf at icp, judged on vctl) the same steps took 932 / 1360 / 616 ns and
* 1258 / 1799 / 830 ns with the earlier filter (R1 16.5 kohm, C1 16 pF: R1 x C1 =
* 264 ns at typical), where R1-C1 dominated. lpf's present values, R1 = 6 kohm and
* C1 = 28 pF (analog/lpf.sp), give R1 x C1 = 168 ns at typical, 222 ns at ss and
* 121 ns at ff (rscale x cscale 1.3225 / 0.7225); with this block's own 4 to 8.5 kohm
* in series, about (6 + 6) kohm x 28 pF = 336 ns at typical, and the larger C1 makes
* the preset slower than before: bench bias at tt with this filter (`signoff sim
* signoff/eclap.toml bias --corner tt -j 1 --out build/signoff/bias_tt`, commit
* 6a6cc96's circuits, run on this branch) gave prechg_lpf_settle0_ns 1082 and
* prechg_lpf_settle15_ns 1536 ns. ss and ff not re-run with this filter (the earlier
* filter's ss figures were 1.43 times its tt figures).
*
* Leakage with pen low. The ladder floats, and Nld (a diode-connected NMOS, nfin=1)
* holds it, and with it the tree and m, at about 0.2 V, carrying the current that
* Rpu (10 Mohm from vdd, always connected) feeds it (40 to 63 nA by hand, below); that
* keeps the floating state defined at every temperature (with leakage alone it sat
* anywhere from 0.1 V to 0.63 V), costs about 70 nA with pen high (a few microvolts at
* lb), and is most of what the block draws with pen low (48 / 98 / 56 nA at tt / ss /
* ff, bench bias, run build/signoff/trim30_bias2_C on commit abc1c9a; 47 / 81 / 55 before
* the trim's steps, whose off switches leak the difference at ss).
* The NMOS of the output switch then has its gate at least 0.1 V below its source
* for any node voltage of 0.1 V or more, and the PMOS sees its gate at vdd. Current
* into the node held at 0.1 / 0.35 / 0.6 V (bench bias; negative: drawn from it):
*   tt  +0.002 / -0.007 / -0.049 nA;  ss  +0.14 / -0.016 / -0.60 nA;
*   ff  0.000 / -0.009 / -0.065 nA;  tt at 125 C (--at temp=125)  +0.22 / -0.028 /
*   -0.34 nA, with 108 nA drawn from the supply.
*   With the trim's steps' devices (copies biased, switches off; runs
*   build/signoff/trim30_bias2_C, commit abc1c9a): tt +0.002 / -0.007 / -0.049 nA, ss
*   +0.14 / -0.015 / -0.59 nA, ff 0.000 / -0.009 / -0.065 nA (tt at 125 C not re-run).
*
* Rpu (10 Mohm x rscale, vdd to lb) is part of the circuit, not a simulator aid: it
* models the weak pull-up current, tens of nA, that holds the idle ladder at Nld's
* level. Two things rest on it. The pen-low leakage figures above: with leakage alone
* the ladder sat anywhere from 0.1 V to 0.63 V, and at 0.63 V (slow corner) the output
* PMOS was only 30 mV from on (failure note "prechg: leakage into the filter node with
* pen low"). And the operating point: held by leakage alone (conductances of 1e-15 S
* and less at -40 C), decks with several of these blocks wandered into NaN at ff,
* -40 C (failure note "prechg: operating point of the bias bench failed at the fast
* corner"). Why an ideal resistor: the kit's models hold transistors only (no resistor
* device), and the project writes every resistor as an ideal one spread by rscale
* (docs/design.md), as the ladder's are. Its current, (vdd - V(lb)) / (10 Mohm x
* rscale), is 50 / 40 / 63 nA at tt / ss / ff by hand with V(lb) at 0.2 V; with pen
* low the block draws 47 / 81 / 55 nA in all (bench bias), at ss half of it leakage. A kit transistor would set that current by its off or weak-inversion
* current, which moves by orders of magnitude between -40 C and 125 C, and the level
* that the figures rest on with it; no such leaker was sized or run. A layout of
* this block needs a 10 Mohm resistor (or a current of the same order from a drawn
* source) at this place. Cost: about 70 nA from vdd while pen is high (a few
* microvolts at lb).
*
* Control. p0..p3 each drive one half of their gates directly and the other half
* through a local inverter (the code is static while pen is high); pen goes
* through two inverters (penb, pena) so that the pin loads one small gate.
*
* Estimated wire loads: {cwire} on every local net and on vctl.

.subckt prechg p0 p1 p2 p3 pen tsu tsd vbp vbn vctl vdd vss
* code inverters (static lines) and the two-stage pen buffer
Nip0 p0b p0 vss vss nmos_rvt l=20n nfin=2
Npp0 p0b p0 vdd vdd pmos_rvt l=20n nfin=2
Nip1 p1b p1 vss vss nmos_rvt l=20n nfin=2
Npp1 p1b p1 vdd vdd pmos_rvt l=20n nfin=2
Nip2 p2b p2 vss vss nmos_rvt l=20n nfin=2
Npp2 p2b p2 vdd vdd pmos_rvt l=20n nfin=2
Nip3 p3b p3 vss vss nmos_rvt l=20n nfin=2
Npp3 p3b p3 vdd vdd pmos_rvt l=20n nfin=2
Nipen penb pen vss vss nmos_rvt l=20n nfin=4
Nppen penb pen vdd vdd pmos_rvt l=20n nfin=4
Nipa pena penb vss vss nmos_rvt l=20n nfin=4
Nppa pena penb vdd vdd pmos_rvt l=20n nfin=4
* ladder, switched at both ends; Nld (fed by Rpu) holds it near 0.2 V while pen is low
Nlt lt penb vdd vdd pmos_rvt l=20n nfin=32
Nlb lb pena vss vss nmos_rvt l=20n nfin=32
Nld lb lb vss vss nmos_rvt l=20n nfin=1
Rpu vdd lb {10Meg*rscale}
Rb lb t0 {2.83k*rscale}
R1 t0 t1 {300*rscale}
R2 t1 t2 {300*rscale}
R3 t2 t3 {300*rscale}
R4 t3 t4 {300*rscale}
R5 t4 t5 {300*rscale}
R6 t5 t6 {300*rscale}
R7 t6 t7 {300*rscale}
R8 t7 t8 {300*rscale}
R9 t8 t9 {300*rscale}
R10 t9 t10 {300*rscale}
R11 t10 t11 {300*rscale}
R12 t11 t12 {300*rscale}
R13 t12 t13 {300*rscale}
R14 t13 t14 {300*rscale}
R15 t14 t15 {300*rscale}
Rt t15 lt {2.73k*rscale}
* transmission-gate tree: p0 picks within pairs of taps, p3 last
Na00n t0 p0b a0 vss nmos_rvt l=20n nfin=16
Na00p t0 p0 a0 vdd pmos_rvt l=20n nfin=16
Na01n t1 p0 a0 vss nmos_rvt l=20n nfin=16
Na01p t1 p0b a0 vdd pmos_rvt l=20n nfin=16
Na10n t2 p0b a1 vss nmos_rvt l=20n nfin=16
Na10p t2 p0 a1 vdd pmos_rvt l=20n nfin=16
Na11n t3 p0 a1 vss nmos_rvt l=20n nfin=16
Na11p t3 p0b a1 vdd pmos_rvt l=20n nfin=16
Na20n t4 p0b a2 vss nmos_rvt l=20n nfin=16
Na20p t4 p0 a2 vdd pmos_rvt l=20n nfin=16
Na21n t5 p0 a2 vss nmos_rvt l=20n nfin=16
Na21p t5 p0b a2 vdd pmos_rvt l=20n nfin=16
Na30n t6 p0b a3 vss nmos_rvt l=20n nfin=16
Na30p t6 p0 a3 vdd pmos_rvt l=20n nfin=16
Na31n t7 p0 a3 vss nmos_rvt l=20n nfin=16
Na31p t7 p0b a3 vdd pmos_rvt l=20n nfin=16
Na40n t8 p0b a4 vss nmos_rvt l=20n nfin=16
Na40p t8 p0 a4 vdd pmos_rvt l=20n nfin=16
Na41n t9 p0 a4 vss nmos_rvt l=20n nfin=16
Na41p t9 p0b a4 vdd pmos_rvt l=20n nfin=16
Na50n t10 p0b a5 vss nmos_rvt l=20n nfin=16
Na50p t10 p0 a5 vdd pmos_rvt l=20n nfin=16
Na51n t11 p0 a5 vss nmos_rvt l=20n nfin=16
Na51p t11 p0b a5 vdd pmos_rvt l=20n nfin=16
Na60n t12 p0b a6 vss nmos_rvt l=20n nfin=16
Na60p t12 p0 a6 vdd pmos_rvt l=20n nfin=16
Na61n t13 p0 a6 vss nmos_rvt l=20n nfin=16
Na61p t13 p0b a6 vdd pmos_rvt l=20n nfin=16
Na70n t14 p0b a7 vss nmos_rvt l=20n nfin=16
Na70p t14 p0 a7 vdd pmos_rvt l=20n nfin=16
Na71n t15 p0 a7 vss nmos_rvt l=20n nfin=16
Na71p t15 p0b a7 vdd pmos_rvt l=20n nfin=16
Nb00n a0 p1b b0 vss nmos_rvt l=20n nfin=16
Nb00p a0 p1 b0 vdd pmos_rvt l=20n nfin=16
Nb01n a1 p1 b0 vss nmos_rvt l=20n nfin=16
Nb01p a1 p1b b0 vdd pmos_rvt l=20n nfin=16
Nb10n a2 p1b b1 vss nmos_rvt l=20n nfin=16
Nb10p a2 p1 b1 vdd pmos_rvt l=20n nfin=16
Nb11n a3 p1 b1 vss nmos_rvt l=20n nfin=16
Nb11p a3 p1b b1 vdd pmos_rvt l=20n nfin=16
Nb20n a4 p1b b2 vss nmos_rvt l=20n nfin=16
Nb20p a4 p1 b2 vdd pmos_rvt l=20n nfin=16
Nb21n a5 p1 b2 vss nmos_rvt l=20n nfin=16
Nb21p a5 p1b b2 vdd pmos_rvt l=20n nfin=16
Nb30n a6 p1b b3 vss nmos_rvt l=20n nfin=16
Nb30p a6 p1 b3 vdd pmos_rvt l=20n nfin=16
Nb31n a7 p1 b3 vss nmos_rvt l=20n nfin=16
Nb31p a7 p1b b3 vdd pmos_rvt l=20n nfin=16
Nc00n b0 p2b c0 vss nmos_rvt l=20n nfin=16
Nc00p b0 p2 c0 vdd pmos_rvt l=20n nfin=16
Nc01n b1 p2 c0 vss nmos_rvt l=20n nfin=16
Nc01p b1 p2b c0 vdd pmos_rvt l=20n nfin=16
Nc10n b2 p2b c1 vss nmos_rvt l=20n nfin=16
Nc10p b2 p2 c1 vdd pmos_rvt l=20n nfin=16
Nc11n b3 p2 c1 vss nmos_rvt l=20n nfin=16
Nc11p b3 p2b c1 vdd pmos_rvt l=20n nfin=16
Nm00n c0 p3b m vss nmos_rvt l=20n nfin=16
Nm00p c0 p3 m vdd pmos_rvt l=20n nfin=16
Nm01n c1 p3 m vss nmos_rvt l=20n nfin=16
Nm01p c1 p3b m vdd pmos_rvt l=20n nfin=16
* the trim's current steps at tap t7 (the band search's code P_MID): while tsu and pen
* are high, five half-unit PMOS copies of I0p (gate vbp) source into t7 through Nswu
* (gate tuw = NAND(tsu, pena) low); while tsd and pen are high, five half-unit NMOS copies
* of I0 (gate vbn) sink from t7 through Nswd (gate tdw = NOT NAND(tsd, pena) high)
Ntu_1 su vbp vdd vdd pmos_rvt l=40n nfin=1
Ntu_2 su vbp vdd vdd pmos_rvt l=40n nfin=1
Ntu_3 su vbp vdd vdd pmos_rvt l=40n nfin=1
Ntu_4 su vbp vdd vdd pmos_rvt l=40n nfin=1
Ntu_5 su vbp vdd vdd pmos_rvt l=40n nfin=1
Nswu su tuw t7 vdd pmos_rvt l=20n nfin=16
Nua1 tuw tsu nux vss nmos_rvt l=20n nfin=2
Nua2 nux pena vss vss nmos_rvt l=20n nfin=2
Nup1 tuw tsu vdd vdd pmos_rvt l=20n nfin=2
Nup2 tuw pena vdd vdd pmos_rvt l=20n nfin=2
Ntd_1 sdn vbn vss vss nmos_rvt l=40n nfin=1
Ntd_2 sdn vbn vss vss nmos_rvt l=40n nfin=1
Ntd_3 sdn vbn vss vss nmos_rvt l=40n nfin=1
Ntd_4 sdn vbn vss vss nmos_rvt l=40n nfin=1
Ntd_5 sdn vbn vss vss nmos_rvt l=40n nfin=1
Nswd sdn tdw t7 vss nmos_rvt l=20n nfin=16
Nda1 tdn tsd ndx vss nmos_rvt l=20n nfin=2
Nda2 ndx pena vss vss nmos_rvt l=20n nfin=2
Ndp1 tdn tsd vdd vdd pmos_rvt l=20n nfin=2
Ndp2 tdn pena vdd vdd pmos_rvt l=20n nfin=2
Nid tdw tdn vss vss nmos_rvt l=20n nfin=2
Nidp tdw tdn vdd vdd pmos_rvt l=20n nfin=2
* output switch onto the filter node
Non m pena vctl vss nmos_rvt l=20n nfin=12
Nop m penb vctl vdd pmos_rvt l=20n nfin=4
* estimated wire loads
Cw1 p0b vss {cwire}
Cw2 p1b vss {cwire}
Cw3 p2b vss {cwire}
Cw4 p3b vss {cwire}
Cw5 penb vss {cwire}
Cw6 pena vss {cwire}
Cw7 lt vss {cwire}
Cw8 lb vss {cwire}
Cw9 t0 vss {cwire}
Cw10 t1 vss {cwire}
Cw11 t2 vss {cwire}
Cw12 t3 vss {cwire}
Cw13 t4 vss {cwire}
Cw14 t5 vss {cwire}
Cw15 t6 vss {cwire}
Cw16 t7 vss {cwire}
Cw17 t8 vss {cwire}
Cw18 t9 vss {cwire}
Cw19 t10 vss {cwire}
Cw20 t11 vss {cwire}
Cw21 t12 vss {cwire}
Cw22 t13 vss {cwire}
Cw23 t14 vss {cwire}
Cw24 t15 vss {cwire}
Cw25 a0 vss {cwire}
Cw26 a1 vss {cwire}
Cw27 a2 vss {cwire}
Cw28 a3 vss {cwire}
Cw29 a4 vss {cwire}
Cw30 a5 vss {cwire}
Cw31 a6 vss {cwire}
Cw32 a7 vss {cwire}
Cw33 b0 vss {cwire}
Cw34 b1 vss {cwire}
Cw35 b2 vss {cwire}
Cw36 b3 vss {cwire}
Cw37 c0 vss {cwire}
Cw38 c1 vss {cwire}
Cw39 m vss {cwire}
Cw40 vctl vss {cwire}
Cw41 su vss {cwire}
Cw42 tuw vss {cwire}
Cw43 nux vss {cwire}
Cw44 sdn vss {cwire}
Cw45 tdn vss {cwire}
Cw46 tdw vss {cwire}
Cw47 ndx vss {cwire}
.ends prechg
