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
*                      NMOS mirror is within 2 % of its final current
*   ibias_en_start_ns  from en rising (after a shutdown) to within 2 % likewise
*   ibias_off_vbn, ibias_off_vbp, ibias_off_na   with en low: nodes and supply current
*   prechg_v0 .. prechg_v15   preset level of each code (pen high, DC)
*   prechg_settle0_ns  code 0 from 0.5 V, prechg_settle15_ns code 15 from 0.2 V, into
*                      {11p*cscale}: from pen rising to the last time the node is
*                      5 mV or more from its final level; prechg_settle_ns the larger
*   prechg_lpf_settle0_ns, prechg_lpf_settle15_ns   the same into the loop filter (cell
*                      lpf, its vctl loaded by 10 fF for the ring's input), judged on
*                      vctl, the ring's node
*   prechg_leak_na     worst current into (or out of) the node with pen low, node held
*                      at 0.1, 0.35 and 0.6 V (each also printed); prechg_off_na the
*                      block's supply current with pen low
* Ideal sources drive and bias what is tested; the control pins enter through 1 kohm.
* Each ibias output carries 20 fF standing in for the mirror gates of the blocks.

.param cwire=0.15f

* ---------------------------------------------------------------- ibias, DC
vsi vdi 0 {vdd}
xib vdi vbn vbp vdi 0 ibias
cln vbn 0 20f
clp vbp 0 20f
vmn mn 0 0.35
Nmn mn vbn 0 0 nmos_rvt l=40n nfin=2
vmp mp 0 0.35
Nmp mp vbp vdi vdi pmos_rvt l=40n nfin=2

* ---------------------------------------------------------------- ibias, supply ramp
vsr vdr 0 dc {vdd} pwl(0 0 1n {vdd})
xibr vdr vbnr vbpr vdr 0 ibias
clnr vbnr 0 20f
clpr vbpr 0 20f
vmr mr 0 0.35
Nmr mr vbnr 0 0 nmos_rvt l=40n nfin=2

* ---------------------------------------------------------------- ibias, enable
* en low to 200 ns (shut down from the start), high to 600 ns, low again after
vse vde 0 {vdd}
ven ens 0 dc {vdd} pwl(0 0 200n 0 200.02n {vdd} 600n {vdd} 600.02n 0)
ren ens en 1k
xibe en vbne vbpe vde 0 ibias
clne vbne 0 20f
clpe vbpe 0 20f
vme me 0 0.35
Nme me vbne 0 0 nmos_rvt l=40n nfin=2

* ---------------------------------------------------------------- prechg, levels (DC)
vsp vdp 0 {vdd}
vq0 q0s 0 0
vq1 q1s 0 0
vq2 q2s 0 0
vq3 q3s 0 0
rq0 q0s q0 1k
rq1 q1s q1 1k
rq2 q2s q2 1k
rq3 q3s q3 1k
vqe qes 0 {vdd}
rqe qes qe 1k
xpl q0 q1 q2 q3 qe lvl vdp 0 prechg
cll lvl 0 {11p*cscale}

* ---------------------------------------------------------------- prechg, leakage
vsk vdk 0 {vdd}
vkl kls 0 0
rkl kls kl 1k
vkh khs 0 {vdd}
rkh khs kh 1k
xpk kl kh kh kl kl nk vdk 0 prechg
vnk nk 0 0.35

* ---------------------------------------------------------------- prechg, settling
* pen rises at 10 ns through 1 kohm with a 20 ps edge
vpen pens 0 pwl(0 0 10n 0 10.02n {vdd})
rpen pens pen 1k
vhi his 0 {vdd}
rhi his hi 1k
vlo los 0 0
rlo los lo 1k
vst vds 0 {vdd}
* code 0 from 0.5 V, code 15 from 0.2 V, into 11 pF
xp0 lo lo lo lo pen n0 vds 0 prechg
c0 n0 0 {11p*cscale}
xp15 hi hi hi hi pen n15 vds 0 prechg
c15 n15 0 {11p*cscale}
* the same into the loop filter
xf0 lo lo lo lo pen f0 vds 0 prechg
xlf0 f0 g0 0 lpf
cg0 g0 0 10f
xf15 hi hi hi hi pen f15 vds 0 prechg
xlf15 f15 g15 0 lpf
cg15 g15 0 10f
.ic v(n0)=0.5 v(n15)=0.2 v(f0)=0.5 v(xlf0.n1)=0.5 v(g0)=0.5 v(f15)=0.2 v(xlf15.n1)=0.2 v(g15)=0.2

.options method=trap reltol=1e-4 rshunt=1e12 itl1=1000

.control
* Vectors made by let live in the plot of the analysis before them, so values that
* later analyses need are kept in shell variables (set).
* ---- DC: ibias at vdd
op
let vd = v(vdi)
let i0_ua = -i(vmn)*1e6
let i0p_ua = i(vmp)*1e6
let vbn = v(vbn)
let vbp = v(vbp)
let ibias_idd_ua = (-i(vsi) - i(vmp))*1e6
echo "i0_ua = $&i0_ua"
echo "i0p_ua = $&i0p_ua"
echo "vbn = $&vbn"
echo "vbp = $&vbp"
echo "ibias_idd_ua = $&ibias_idd_ua"
set s_vd = "$&vd"
set s_i0 = "$&i0_ua"
let vlo = vd*0.95
let vhi = vd*1.05
set s_vlo = "$&vlo"
set s_vhi = "$&vhi"
* ---- prechg with pen low: its supply current, and the node held at 0.35, 0.1, 0.6 V
let prechg_off_na = -i(vsk)*1e9
echo "prechg_off_na = $&prechg_off_na"
let ik = i(vnk)*1e9
echo "prechg_leak_035_na = $&ik"
set s_k1 = "$&ik"
alter vnk dc = 0.1
op
let ik = i(vnk)*1e9
echo "prechg_leak_01_na = $&ik"
set s_k2 = "$&ik"
alter vnk dc = 0.6
op
let ik = i(vnk)*1e9
echo "prechg_leak_06_na = $&ik"
set s_k3 = "$&ik"
let k = abs($s_k1)
let worst = k
let k = abs($s_k2)
if k > worst
  let worst = k
end
let k = abs($s_k3)
if k > worst
  let worst = k
end
echo "prechg_leak_na = $&worst"
alter vnk dc = 0.35
* ---- supply sensitivity of I0
alter vsi dc = $s_vlo
op
let i0_ua_lo = -i(vmn)*1e6
echo "i0_ua_lo = $&i0_ua_lo"
set s_lo = "$&i0_ua_lo"
alter vsi dc = $s_vhi
op
let i0_ua_hi = -i(vmn)*1e6
echo "i0_ua_hi = $&i0_ua_hi"
let i0_supply_pct = (i0_ua_hi - $s_lo)/$s_i0*100
echo "i0_supply_pct = $&i0_supply_pct"
alter vsi dc = $s_vd
* ---- prechg level of every code
set s_code = 0
repeat 16
  let code = $s_code
  let b0 = (code % 2)*$s_vd
  let b1 = (floor(code/2) % 2)*$s_vd
  let b2 = (floor(code/4) % 2)*$s_vd
  let b3 = (floor(code/8) % 2)*$s_vd
  alter vq0 dc = $&b0
  alter vq1 dc = $&b1
  alter vq2 dc = $&b2
  alter vq3 dc = $&b3
  op
  let lv = v(lvl)
  echo "prechg_v$s_code = $&lv"
  let code = $s_code + 1
  set s_code = "$&code"
end
* ---- transients: start-up, enable, preset settling
tran 0.1n 4u uic
meas tran i0r_end find i(vmr) at=190n
let thr = i0r_end*0.98
meas tran tr_last when i(vmr)=$&thr cross=last
let ibias_start_ns = tr_last*1e9
echo "ibias_start_ns = $&ibias_start_ns"
meas tran i0e_end find i(vme) at=590n
let thr = i0e_end*0.98
meas tran te_last when i(vme)=$&thr cross=last from=200n to=590n
let ibias_en_start_ns = (te_last - 200n)*1e9
echo "ibias_en_start_ns = $&ibias_en_start_ns"
meas tran vbne_off find v(vbne) at=190n
meas tran vbpe_off find v(vbpe) at=190n
meas tran idde_off avg i(vse) from=150n to=190n
meas tran vbne_off2 find v(vbne) at=990n
meas tran vbpe_off2 find v(vbpe) at=990n
let ibias_off_vbn = vbne_off
if vbne_off2 > ibias_off_vbn
  let ibias_off_vbn = vbne_off2
end
let ibias_off_vbp = vbpe_off
if vbpe_off2 < ibias_off_vbp
  let ibias_off_vbp = vbpe_off2
end
let ibias_off_na = -idde_off*1e9
echo "ibias_off_vbn = $&ibias_off_vbn"
echo "ibias_off_vbp = $&ibias_off_vbp"
echo "ibias_off_na = $&ibias_off_na"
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
.endc
.end
