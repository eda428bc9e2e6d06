Eclap bias bench: ibias unit currents, start-up and shutdown; prechg levels, settling and leakage
*
* Run: signoff sim signoff/eclap.toml bias --corner tt (ss, ff; --at temp=... for
* other temperatures). Figures (schematic, estimated wire loads):
*   i0_ua, i0p_ua      current of a unit NMOS mirror (nmos_rvt l=40n nfin=2, gate vbn)
*                      and of a unit PMOS mirror (gate vbp), each into a 0.35 V node
*   vbn, vbp           the bias nodes
*   i0_ua_lo, i0_ua_hi i0_ua at vdd -5 % and +5 %; i0_supply_pct = (hi - lo) / i0 in %
*   ibias_idd_ua       the reference's own supply current
*   ibias_start_ns     from the start of a 1 ns supply ramp (0 to vdd) until the unit
*                      NMOS mirror is within 2 % of its settled current
*   ibias_en_start_ns  from en rising (after the supply came up with en low) to 2 %
*   ibias_off_vbn, ibias_off_vbp, ibias_off_na   with en low (before it first rises,
*                      and after it falls): worst node voltages and supply current
*   prechg_v0 .. prechg_v15   preset level of each code (pen high, settled)
*   prechg_settle0_ns  code 0 from 0.5 V, prechg_settle15_ns code 15 from 0.2 V, into
*                      {11p*cscale}: from pen rising to the last time the node is
*                      5 mV or more from its final level; prechg_settle_ns the larger
*   prechg_lpf_settle0_ns, prechg_lpf_settle15_ns   the same into the loop filter (cell
*                      lpf, its vctl loaded by 10 fF for the ring's input), judged on
*                      vctl, the ring's node
*   prechg_leak_035_na, _01_na, _06_na   current pushed into the node (negative: drawn
*                      from it) with pen low, the node held at 0.35, 0.1 and 0.6 V;
*                      prechg_leak_na the largest magnitude; prechg_off_na the block's
*                      supply current with pen low (ts low, the step's copies biased)
*   prechg_ts_v7       code 7's level with tsu and tsd low (100 fF, settled)
*   prechg_ts_dn_mv, prechg_ts_up_mv  code 7's level less its level with tsd high, and
*                      its level with tsu high less code 7's (the trim's current steps);
*                      prechg_ts_step_mv their sum, the chord
*   prechg_ts_dn_ua, prechg_ts_up_ua  the block's supply current with tsd (tsu) high
*                      less that with both low
*   prechg_ts_settle_ns  into the loop filter (as prechg_lpf_settle*), from tsu rising
*                      (and tsd falling, the whole chord up) to the last time vctl is
*                      1 mV or more from its final level
* Everything is one transient from rest (uic): with this many high-impedance nodes
* (ladders that float while pen is low) the kit's models made the operating point
* fail at the fast corner, so settled values are read at the end of each interval.
* Ideal sources drive and bias what is tested; control pins enter through 1 kohm
* with 20 ps edges. Each ibias output carries 20 fF standing in for the mirror gates
* of the blocks.
*
* Timeline: supplies ramp 0 to vdd over the first 1 ns.
*   ibias xib: vdd to 1.0 us, 0.95 vdd to 1.5 us, 1.05 vdd to 2.0 us, then vdd.
*   ibias xibe: en low to 200 ns, high to 600 ns, low after.
*   prechg xpl (levels, 100 fF): pen high from 5 ns, code k over 100 + 60k ns.
*   prechg xpk (leakage): pen high 5-100 ns (sets its floating ladder near rest),
*     then low; node at 0.35 V, 0.1 V from 1.2 us, 0.6 V from 2.2 us.
*   prechg xp0, xp15, xf0, xf15 (settling): pen rises at 10 ns.
*   prechg xpt, xft (the trim's current steps at code 7): pen high from 5 ns (xpt) and
*     10 ns (xft), tsd high from 1.0 to 2.2 us, tsu high from 2.2 us. Every prechg gets
*     vbp and vbn (its steps' bias): xpl, xpk and xpt from ibias copies on supplies of
*     their own (xpk's and xpt's apart from the block's, so that the supply currents
*     read are the block's), the settling copies vbp tied to their supply and vbn to
*     ground (the steps' copies off).

.param cwire=0.15f

* ---------------------------------------------------------------- ibias: supply steps
vsi vdi 0 pwl(0 0 1n {vdd} 1u {vdd} 1.0001u {vdd*0.95} 1.5u {vdd*0.95} 1.5001u {vdd*1.05} 2u {vdd*1.05} 2.0001u {vdd})
xib vdi vbn vbp vdi 0 ibias
cln vbn 0 20f
clp vbp 0 20f
vmn mn 0 0.35
Nmn mn vbn 0 0 nmos_rvt l=40n nfin=2
vmp mp 0 0.35
Nmp mp vbp vdi vdi pmos_rvt l=40n nfin=2

* ---------------------------------------------------------------- ibias: enable
vse vde 0 pwl(0 0 1n {vdd})
ven ens 0 pwl(0 0 200n 0 200.02n {vdd} 600n {vdd} 600.02n 0)
ren ens en 1k
xibe en vbne vbpe vde 0 ibias
clne vbne 0 20f
clpe vbpe 0 20f
vme me 0 0.35
Nme me vbne 0 0 nmos_rvt l=40n nfin=2

* ---------------------------------------------------------------- prechg: levels
vsp vdp 0 pwl(0 0 1n {vdd})
vq0 q0s 0 pwl(0 0 160n {0*vdd} 160.02n {1*vdd} 220n {1*vdd} 220.02n {0*vdd} 280n {0*vdd} 280.02n {1*vdd} 340n {1*vdd} 340.02n {0*vdd} 400n {0*vdd} 400.02n {1*vdd} 460n {1*vdd} 460.02n {0*vdd} 520n {0*vdd} 520.02n {1*vdd} 580n {1*vdd} 580.02n {0*vdd} 640n {0*vdd} 640.02n {1*vdd} 700n {1*vdd} 700.02n {0*vdd} 760n {0*vdd} 760.02n {1*vdd} 820n {1*vdd} 820.02n {0*vdd} 880n {0*vdd} 880.02n {1*vdd} 940n {1*vdd} 940.02n {0*vdd} 1000n {0*vdd} 1000.02n {1*vdd})
vq1 q1s 0 pwl(0 0 220n {0*vdd} 220.02n {1*vdd} 340n {1*vdd} 340.02n {0*vdd} 460n {0*vdd} 460.02n {1*vdd} 580n {1*vdd} 580.02n {0*vdd} 700n {0*vdd} 700.02n {1*vdd} 820n {1*vdd} 820.02n {0*vdd} 940n {0*vdd} 940.02n {1*vdd})
vq2 q2s 0 pwl(0 0 340n {0*vdd} 340.02n {1*vdd} 580n {1*vdd} 580.02n {0*vdd} 820n {0*vdd} 820.02n {1*vdd})
vq3 q3s 0 pwl(0 0 580n {0*vdd} 580.02n {1*vdd})
rq0 q0s q0 1k
rq1 q1s q1 1k
rq2 q2s q2 1k
rq3 q3s q3 1k
vqe qes 0 pwl(0 0 5n 0 5.02n {vdd})
rqe qes qe 1k
xpl q0 q1 q2 q3 qe 0 0 vbpl vbnl lvl vdp 0 prechg
xibl vdp vbnl vbpl vdp 0 ibias
cll lvl 0 100f

* ---------------------------------------------------------------- prechg: leakage
vsk vdk 0 pwl(0 0 1n {vdd})
vkl kls 0 0
rkl kls kl 1k
vkh khs 0 pwl(0 0 1n {vdd})
rkh khs kh 1k
vke kes 0 pwl(0 0 5n 0 5.02n {vdd} 100n {vdd} 100.02n 0)
rke kes ke 1k
xpk kl kh kh kl ke kl kl vbpk vbnk nk vdk 0 prechg
vskb vdkb 0 pwl(0 0 1n {vdd})
xibk vdkb vbnk vbpk vdkb 0 ibias
vnk nk 0 pwl(0 0.35 1.2u 0.35 1.2001u 0.1 2.2u 0.1 2.2001u 0.6)

* ---------------------------------------------------------------- prechg: settling
vpen pens 0 pwl(0 0 10n 0 10.02n {vdd})
rpen pens pen 1k
vhi his 0 pwl(0 0 1n {vdd})
rhi his hi 1k
vlo los 0 0
rlo los lo 1k
vst vds 0 pwl(0 0 1n {vdd})
* code 0 from 0.5 V, code 15 from 0.2 V, into 11 pF
xp0 lo lo lo lo pen lo lo vds 0 n0 vds 0 prechg
c0 n0 0 {11p*cscale}
xp15 hi hi hi hi pen lo lo vds 0 n15 vds 0 prechg
c15 n15 0 {11p*cscale}
* the same into the loop filter
xf0 lo lo lo lo pen lo lo vds 0 f0 vds 0 prechg
xlf0 f0 g0 0 lpf
cg0 g0 0 10f
xf15 hi hi hi hi pen lo lo vds 0 f15 vds 0 prechg
xlf15 f15 g15 0 lpf
cg15 g15 0 10f

* ---------------------------------------------------------------- prechg: the trim's steps
* code 7, pen high from 5 ns (qe), tsd high from 1.0 to 2.2 us, tsu high from 2.2 us;
* into 100 fF (the levels and the supply current) and into the loop filter (the step
* up's settling); vbp and vbn from an ibias on its own supply, so that vdt carries
* xpt's current alone
vdt vdt 0 pwl(0 0 1n {vdd})
vtd tds 0 pwl(0 0 1u 0 1.00002u {vdd} 2.2u {vdd} 2.20002u 0)
rtd tds tsd 1k
vtu tus 0 pwl(0 0 2.2u 0 2.20002u {vdd})
rtu tus tsu 1k
vstb vdtb 0 pwl(0 0 1n {vdd})
xibt vdtb vbnt vbpt vdtb 0 ibias
vstf vdtf 0 pwl(0 0 1n {vdd})
xpt hi hi hi lo qe tsu tsd vbpt vbnt lvt vdt 0 prechg
clt lvt 0 100f
xft hi hi hi lo pen tsu tsd vbpt vbnt ft vdtf 0 prechg
xlft ft gt 0 lpf
cgt gt 0 10f
.ic v(ft)=0.341 v(xlft.n1)=0.341 v(gt)=0.341 v(n0)=0.5 v(n15)=0.2 v(f0)=0.5 v(xlf0.n1)=0.5 v(g0)=0.5 v(f15)=0.2 v(xlf15.n1)=0.2 v(g15)=0.2

* reltol=1e-4 and chgtol=1e-16: at the defaults (and at reltol=1e-4 alone, at some
* corners and temperatures) the step control gave up just after pen's rising edge
* ("timestep too small", trouble with node pen or p0b); with both, the runs at tt
* (25, -40 and 125 C), ss and ff go through.
.options method=trap reltol=1e-4 chgtol=1e-16

.control
tran 0.1n 5u uic
* ---- ibias: settled at vdd, at 0.95 vdd and at 1.05 vdd
meas tran i0_a find i(vmn) at=0.95u
meas tran i0p_a find i(vmp) at=0.95u
meas tran vbn_a find v(vbn) at=0.95u
meas tran vbp_a find v(vbp) at=0.95u
meas tran isi_a find i(vsi) at=0.95u
meas tran i0_lo find i(vmn) at=1.45u
meas tran i0_hi find i(vmn) at=1.95u
let i0_ua = -i0_a*1e6
let i0p_ua = i0p_a*1e6
let ibias_idd_ua = (-isi_a - i0p_a)*1e6
let i0_ua_lo = -i0_lo*1e6
let i0_ua_hi = -i0_hi*1e6
let i0_supply_pct = (i0_ua_hi - i0_ua_lo)/i0_ua*100
echo "i0_ua = $&i0_ua"
echo "i0p_ua = $&i0p_ua"
echo "vbn = $&vbn_a"
echo "vbp = $&vbp_a"
echo "ibias_idd_ua = $&ibias_idd_ua"
echo "i0_ua_lo = $&i0_ua_lo"
echo "i0_ua_hi = $&i0_ua_hi"
echo "i0_supply_pct = $&i0_supply_pct"
* ---- ibias: start-up from the supply ramp, and from en
let thr = i0_a*0.98
meas tran tr_last when i(vmn)=$&thr cross=last from=0 to=0.99u
let ibias_start_ns = tr_last*1e9
echo "ibias_start_ns = $&ibias_start_ns"
meas tran i0e_end find i(vme) at=590n
let thr = i0e_end*0.98
meas tran te_last when i(vme)=$&thr cross=last from=200n to=590n
let ibias_en_start_ns = (te_last - 200n)*1e9
echo "ibias_en_start_ns = $&ibias_en_start_ns"
meas tran vbne_off1 find v(vbne) at=190n
meas tran vbpe_off1 find v(vbpe) at=190n
meas tran vbne_off2 find v(vbne) at=990n
meas tran vbpe_off2 find v(vbpe) at=990n
meas tran ise_off avg i(vse) from=900n to=990n
let ibias_off_vbn = vbne_off1
if vbne_off2 > ibias_off_vbn
  let ibias_off_vbn = vbne_off2
end
let ibias_off_vbp = vbpe_off1
if vbpe_off2 < ibias_off_vbp
  let ibias_off_vbp = vbpe_off2
end
let ibias_off_na = -ise_off*1e9
echo "ibias_off_vbn = $&ibias_off_vbn"
echo "ibias_off_vbp = $&ibias_off_vbp"
echo "ibias_off_na = $&ibias_off_na"
* ---- prechg: level of every code
meas tran lev0 find v(lvl) at=155n
echo "prechg_v0 = $&lev0"
meas tran lev1 find v(lvl) at=215n
echo "prechg_v1 = $&lev1"
meas tran lev2 find v(lvl) at=275n
echo "prechg_v2 = $&lev2"
meas tran lev3 find v(lvl) at=335n
echo "prechg_v3 = $&lev3"
meas tran lev4 find v(lvl) at=395n
echo "prechg_v4 = $&lev4"
meas tran lev5 find v(lvl) at=455n
echo "prechg_v5 = $&lev5"
meas tran lev6 find v(lvl) at=515n
echo "prechg_v6 = $&lev6"
meas tran lev7 find v(lvl) at=575n
echo "prechg_v7 = $&lev7"
meas tran lev8 find v(lvl) at=635n
echo "prechg_v8 = $&lev8"
meas tran lev9 find v(lvl) at=695n
echo "prechg_v9 = $&lev9"
meas tran lev10 find v(lvl) at=755n
echo "prechg_v10 = $&lev10"
meas tran lev11 find v(lvl) at=815n
echo "prechg_v11 = $&lev11"
meas tran lev12 find v(lvl) at=875n
echo "prechg_v12 = $&lev12"
meas tran lev13 find v(lvl) at=935n
echo "prechg_v13 = $&lev13"
meas tran lev14 find v(lvl) at=995n
echo "prechg_v14 = $&lev14"
meas tran lev15 find v(lvl) at=1055n
echo "prechg_v15 = $&lev15"
* ---- prechg: leakage with pen low
meas tran ik1 avg i(vnk) from=1.1u to=1.2u
meas tran ik2 avg i(vnk) from=2.1u to=2.2u
meas tran ik3 avg i(vnk) from=3.1u to=3.2u
meas tran isk avg i(vsk) from=1.1u to=1.2u
let prechg_leak_035_na = ik1*1e9
let prechg_leak_01_na = ik2*1e9
let prechg_leak_06_na = ik3*1e9
let prechg_off_na = -isk*1e9
echo "prechg_leak_035_na = $&prechg_leak_035_na"
echo "prechg_leak_01_na = $&prechg_leak_01_na"
echo "prechg_leak_06_na = $&prechg_leak_06_na"
let prechg_leak_na = abs(prechg_leak_035_na)
if abs(prechg_leak_01_na) > prechg_leak_na
  let prechg_leak_na = abs(prechg_leak_01_na)
end
if abs(prechg_leak_06_na) > prechg_leak_na
  let prechg_leak_na = abs(prechg_leak_06_na)
end
echo "prechg_leak_na = $&prechg_leak_na"
echo "prechg_off_na = $&prechg_off_na"
* ---- prechg: settling into 11 pF and into the loop filter
meas tran n0_end find v(n0) at=3.99u
let thr = n0_end + 0.005
meas tran t0_last when v(n0)=$&thr cross=last
let prechg_settle0_ns = (t0_last - 10n)*1e9
meas tran n15_end find v(n15) at=3.99u
let thr = n15_end - 0.005
meas tran t15_last when v(n15)=$&thr cross=last
let prechg_settle15_ns = (t15_last - 10n)*1e9
let prechg_settle_ns = prechg_settle0_ns
if prechg_settle15_ns > prechg_settle_ns
  let prechg_settle_ns = prechg_settle15_ns
end
echo "prechg_settle0_ns = $&prechg_settle0_ns"
echo "prechg_settle15_ns = $&prechg_settle15_ns"
echo "prechg_settle_ns = $&prechg_settle_ns"
meas tran g0_end find v(g0) at=3.99u
let thr = g0_end + 0.005
meas tran tg0_last when v(g0)=$&thr cross=last
let prechg_lpf_settle0_ns = (tg0_last - 10n)*1e9
meas tran g15_end find v(g15) at=3.99u
let thr = g15_end - 0.005
meas tran tg15_last when v(g15)=$&thr cross=last
let prechg_lpf_settle15_ns = (tg15_last - 10n)*1e9
echo "prechg_lpf_settle0_ns = $&prechg_lpf_settle0_ns"
echo "prechg_lpf_settle15_ns = $&prechg_lpf_settle15_ns"
* ---- prechg: the trim's current steps at code 7 (tsd, tsu), levels and settling
meas tran lt_off find v(lvt) at=0.95u
meas tran lt_dn find v(lvt) at=2.15u
meas tran lt_up find v(lvt) at=4.95u
meas tran it_off find i(vdt) at=0.95u
meas tran it_dn find i(vdt) at=2.15u
meas tran it_up find i(vdt) at=4.95u
let prechg_ts_v7 = lt_off
let prechg_ts_dn_mv = (lt_off - lt_dn)*1e3
let prechg_ts_up_mv = (lt_up - lt_off)*1e3
let prechg_ts_step_mv = prechg_ts_dn_mv + prechg_ts_up_mv
let prechg_ts_dn_ua = (it_off - it_dn)*1e6
let prechg_ts_up_ua = (it_off - it_up)*1e6
echo "prechg_ts_v7 = $&prechg_ts_v7"
echo "prechg_ts_dn_mv = $&prechg_ts_dn_mv"
echo "prechg_ts_up_mv = $&prechg_ts_up_mv"
echo "prechg_ts_step_mv = $&prechg_ts_step_mv"
echo "prechg_ts_dn_ua = $&prechg_ts_dn_ua"
echo "prechg_ts_up_ua = $&prechg_ts_up_ua"
meas tran gt_end find v(gt) at=4.99u
let thr = gt_end - 0.001
meas tran tgt_last when v(gt)=$&thr cross=last
let prechg_ts_settle_ns = (tgt_last - 2.2u)*1e9
echo "prechg_ts_settle_ns = $&prechg_ts_settle_ns"
.endc
.end
