Eclap aid-path bench: divider ratios, aid PFD and dead-zone creator, aid pump current and leakage
* Blocks: div, pfd, dzc and pump2, biased by the real ibias cell (en high).
* Sources: every clock and control enters from an ideal source through a kit
* inverter (INVx1_ASAP7_75t_R: real edges and source impedance); the static codes
* m0..m4 through 1 kohm. Loads: div drives the aid PFD and 5 fF (the logic's input);
* upd, dnd drive the aid pump and 3 fF each (the logic's inputs); the ring node
* carries 1 fF besides the divider (a stand-in for the output buffer and the APD
* input, which the ring itself drives with fast edges); icp is held by ideal
* sources (the loop filter's stand-in, whose node moves by millivolts a cycle).
*
* Runs (alterparam, then a transient from zero each time, the supplies ramped in
* 50 ps: uic, no operating point; see the end of this header):
* 1. Division: ring at fr, ratio nd (m = nd), den rising at tden (the middle of a
*    low half of the ring); the divider's output is timed over two periods, after
*    its first edge. div_nNN = the measured ratio (period of div x fr) at 7 GHz,
*    one line a period; div_nNN_5g at 5 GHz and div_nNN_10g at 10 GHz (the fast
*    bands that band search counts). A missing edge prints the ratio 0.
*    At 7 GHz and N = 28 also: div_delay_ps (D_div, from the ring edge that causes
*    a div edge to that edge, both at vdd/2), div_on_ua (the divider's supply
*    current while running) and, with the ring running and den still low,
*    div_off_na (its supply current over seven whole ring periods: leakage, and the
*    simulator's shunt of at most 70 pA a node) and div_off_c0_mv (the largest
*    excursion of its inner clock c0: no switching in standby).
* 2. Dead zone: ring at 7 GHz, N = 28; the ref_buf edges are placed against the
*    ring edge that causes each div edge (found in run 1: the same start gives the
*    same edges), one offset a reference cycle: off = t(causing ring edge) -
*    t(ref_buf edge), positive when div lags (up2, the ring must speed up).
*    Per offset OO (p: positive, m: negative, in ps): off_ps_OO (the offset as
*    measured), up2_ps_OO, dn2_ps_OO, upd_ps_OO, dnd_ps_OO (widths at vdd/2; 0 for
*    no crossing), q2_fc_OO (charge that pump2, driven by the dead-zone creator,
*    puts into icp at 0.35 V in that cycle; positive = sourced).
*    trst_ps: the shorter of up2 and dn2 at offset 0 (the PFD's reset width:
*    the pulse set by the later edge lasts t_rst); aid_offset_ps: the
*    offset at which up2 and dn2 are equally wide (the aid path's own offset);
*    dz_ps: the offset at which upd first appears, from the straight line through
*    the upd widths at the two smallest offsets that pass a pulse, extrapolated to
*    zero width; dz_dn_ps the same for dnd (negative offsets, printed as a
*    magnitude).
* 3. Aid pump, in run 2, on a second pump2 (the same cell) driven by its own
*    sources: i2_up_ua_VV, i2_dn_ua_VV: average current into (up) or out of (down)
*    icp with upd (dnd) high and aen high, icp at 0.VV V (0.20, 0.35, 0.50 V);
*    i2_ua the mean of up and down at 0.35 V. Then aen low, with upd and dnd both
*    high: i2_leak_na_VV, the average current into icp at 0.10, 0.35, 0.60 V over
*    the last 4 ns of 8 ns at each level (positive: into icp).
* Figures come from the schematic (transistors with estimated wire loads).
* No operating point: with this kit's models the divider's operating point fails at
* and below 20 C unless every node gets a shunt conductance (rshunt), and a shunt
* would in turn falsify the aid pump's leakage by giving the inner nodes of its off
* stacks a path (docs/failures/div-cold-operating-point.md). So every run starts
* from zero with the supplies ramped, and the circuit settles (the divider's
* standby state, the bias) for 1.3 ns or more before anything is measured.
.param cwire=0.15f
.param fr=7g nd=28 tc=2n
.param tden={floor(2.5n*fr)/fr}
.param b0={nd-2*floor(nd/2)} b1={floor(nd/2)-2*floor(nd/4)} b2={floor(nd/4)-2*floor(nd/8)}
.param b3={floor(nd/8)-2*floor(nd/16)} b4={floor(nd/16)-2*floor(nd/32)}
* ---- supplies: the divider on its own source, for its current
vsup vdd 0 pwl(0 0 50p {vdd})
vdiv vddd 0 pwl(0 0 50p {vdd})
* ---- bias: the real reference
xib vdd vbn vbp vdd 0 ibias
* ---- ring clock: an ideal square through a kit inverter; the ring rises 0.25/fr
vrs rs 0 pulse({vdd} 0 {0.25/fr-5p} 10p 10p {0.5/fr-10p} {1/fr})
xri 0 vdd rs ring INVx1_ASAP7_75t_R
cring ring 0 1f
* ---- divider enable: rises at tden through a kit inverter
vdn dens 0 pwl(0 {vdd} {tden-5p} {vdd} {tden+5p} 0)
xden 0 vdd dens den INVx1_ASAP7_75t_R
* ---- ratio code through 1 kohm
vm0 m0s 0 {b0*vdd}
vm1 m1s 0 {b1*vdd}
vm2 m2s 0 {b2*vdd}
vm3 m3s 0 {b3*vdd}
vm4 m4s 0 {b4*vdd}
rm0 m0s m0 1k
rm1 m1s m1 1k
rm2 m2s m2 1k
rm3 m3s m3 1k
rm4 m4s m4 1k
* ---- the aid path
xdiv ring den m0 m1 m2 m3 m4 div vddd 0 div
cdiv div 0 5f
xpfd ref_buf div up2 dn2 vdd 0 pfd
xdzc up2 dn2 vbn upd dnd vdd 0 dzc
cupd upd 0 3f
cdnd dnd 0 3f
xp2 upd dnd aen icp vbn vbp vdd 0 pump2
vicp icp 0 0.35
vaen aen 0 {vdd}
* ---- reference: one edge a cycle at tc + k 4 ns - offset_k (k = 0..11), 2 ns high;
*      the source falls there, the kit inverter makes the rising ref_buf edge.
*      Offsets in order: 0 (k = 0, not measured: it starts the detector from a
*      coincidence), 0, +30, -30, +60, -60, +100, -100, +150, -150, +200, -200 ps.
.param e0={tc} e1={tc+4n} e2={tc+8n-30p} e3={tc+12n+30p} e4={tc+16n-60p} e5={tc+20n+60p}
.param e6={tc+24n-100p} e7={tc+28n+100p} e8={tc+32n-150p} e9={tc+36n+150p}
.param e10={tc+40n-200p} e11={tc+44n+200p}
vrf rfs 0 pwl(0 {vdd}
+ {e0-15p} {vdd} {e0-5p} 0 {e0+2n-15p} 0 {e0+2n-5p} {vdd}
+ {e1-15p} {vdd} {e1-5p} 0 {e1+2n-15p} 0 {e1+2n-5p} {vdd}
+ {e2-15p} {vdd} {e2-5p} 0 {e2+2n-15p} 0 {e2+2n-5p} {vdd}
+ {e3-15p} {vdd} {e3-5p} 0 {e3+2n-15p} 0 {e3+2n-5p} {vdd}
+ {e4-15p} {vdd} {e4-5p} 0 {e4+2n-15p} 0 {e4+2n-5p} {vdd}
+ {e5-15p} {vdd} {e5-5p} 0 {e5+2n-15p} 0 {e5+2n-5p} {vdd}
+ {e6-15p} {vdd} {e6-5p} 0 {e6+2n-15p} 0 {e6+2n-5p} {vdd}
+ {e7-15p} {vdd} {e7-5p} 0 {e7+2n-15p} 0 {e7+2n-5p} {vdd}
+ {e8-15p} {vdd} {e8-5p} 0 {e8+2n-15p} 0 {e8+2n-5p} {vdd}
+ {e9-15p} {vdd} {e9-5p} 0 {e9+2n-15p} 0 {e9+2n-5p} {vdd}
+ {e10-15p} {vdd} {e10-5p} 0 {e10+2n-15p} 0 {e10+2n-5p} {vdd}
+ {e11-15p} {vdd} {e11-5p} 0 {e11+2n-15p} 0 {e11+2n-5p} {vdd})
xrf 0 vdd rfs ref_buf INVx1_ASAP7_75t_R
* ---- a second pump2 for its current and leakage (measured in run 2):
*      upd held 8-14 ns, dnd 14-20 ns, icp2 at 0.20/0.35/0.50 V for 2 ns each;
*      aen low from 21.5 ns with upd and dnd both held high again from 22 ns,
*      icp2 at 0.10/0.35/0.60 V for 8 ns each from 24 ns.
vub ubs 0 pwl(0 {vdd} 7.99n {vdd} 8n 0 13.99n 0 14n {vdd} 21.99n {vdd} 22n 0)
vdb dbs 0 pwl(0 {vdd} 13.99n {vdd} 14n 0 19.99n 0 20n {vdd} 21.99n {vdd} 22n 0)
vab abs 0 pwl(0 0 21.49n 0 21.5n {vdd})
xub 0 vdd ubs upb INVx1_ASAP7_75t_R
xdb 0 vdd dbs dnb INVx1_ASAP7_75t_R
xab 0 vdd abs aenb2 INVx1_ASAP7_75t_R
xp3 upb dnb aenb2 icp2 vbn vbp vdd 0 pump2
vicp2 icp2 0 pwl(0 0.35 7.99n 0.35 8n 0.2 9.99n 0.2 10n 0.35 11.99n 0.35 12n 0.5
+ 13.99n 0.5 14n 0.2 15.99n 0.2 16n 0.35 17.99n 0.35 18n 0.5 23.99n 0.5 24n 0.1
+ 31.99n 0.1 32n 0.35 39.99n 0.35 40n 0.6)
* ---- wire loads of the bench's own nets
cw1 ring 0 {cwire}
cw2 den 0 {cwire}
cw3 ref_buf 0 {cwire}
cw4 upb 0 {cwire}
cw5 dnb 0 {cwire}
cw6 aenb2 0 {cwire}
.options method=trap
.control
* keep only the waveforms that are measured (memory and time of the long runs)
save v(vdd) v(ring) v(div) v(ref_buf) v(up2) v(dn2) v(upd) v(dnd) v(xdiv.c0) i(vdiv) i(vicp) i(vicp2)
* every vector that outlives one analysis is made here, before the first one
let vh = 0
let tcal = 0
let ddiv = 0
let k = 0
let x = 0
* ring frequency (GHz) and ratio of each case, in the order of the labels
compose cf values 7 7 7 7 7 5 5 10 10
compose cn values 28 20 21 24 27 20 28 21 28
* ==== run 1: division =================================================
let k = 0
foreach tag n28 n20 n21 n24 n27 n20_5g n28_5g n21_10g n28_10g
  let f = cf[k]*1e9
  let nn = cn[k]
  alterparam fr=$&f
  alterparam nd=$&nn
  reset
  let tden = floor(2.5e-9*f)/f
  let tstop = tden + 3.6*nn/f + 0.2e-9
  tran 1p $&tstop 0 1p uic
  let vh = vecmax(v(vdd))/2
  let t1 = 0
  let t2 = 0
  let t3 = 0
  meas tran t1 when v(div)=$&vh rise=1 from=$&tden
  meas tran t2 when v(div)=$&vh rise=2 from=$&tden
  meas tran t3 when v(div)=$&vh rise=3 from=$&tden
  let r1 = 0
  let r2 = 0
  if t3 > 0
    let r1 = (t2 - t1)*f
    let r2 = (t3 - t2)*f
  end
  echo "div_$tag = $&r1"
  echo "div_$tag = $&r2"
  if k = 0
*   the ring's first rising edge, and the ring edge that causes the first div edge
    meas tran tr0 when v(ring)=$&vh rise=1 from=1n
    let j = floor((t1 - tr0)*f)
    let tcal = tr0 + j/f
    let ddiv = t1 - tcal
    let ddivp = ddiv*1e12
    echo "div_delay_ps = $&ddivp"
*   standby: seven whole ring periods before den rises
    let tsb = tden - 8/f
    let teb = tden - 1/f
    meas tran ioff avg i(vdiv) from=$&tsb to=$&teb
    meas tran c0max max v(xdiv.c0) from=0.2n to=$&tden
    meas tran c0min min v(xdiv.c0) from=0.2n to=$&tden
    meas tran ion avg i(vdiv) from=$&t2 to=$&t3
    let ioffn = -ioff*1e9
    let ionu = -ion*1e6
    let c0mv = max(abs(c0max), abs(c0min))*1e3
    echo "div_off_na = $&ioffn"
    echo "div_off_c0_mv = $&c0mv"
    echo "div_on_ua = $&ionu"
  end
  let k = k + 1
end
* ==== run 2: dead zone (7 GHz, N = 28) =================================
alterparam fr=7e9
alterparam nd=28
alterparam tc=$&tcal
reset
let tstop = max(tcal + 46.5e-9, 48.2e-9)
tran 1p $&tstop 0 1p uic
let vh = vecmax(v(vdd))/2
let k = 1
let trst = 0
let op30 = 0
let um30 = 0
let dp30 = 0
let om30 = 0
let up30 = 0
let dm30 = 0
let o060 = 0
let o100 = 0
let o150 = 0
let o200 = 0
let u060 = 0
let u100 = 0
let u150 = 0
let u200 = 0
let n060 = 0
let n100 = 0
let n150 = 0
let n200 = 0
let d060 = 0
let d100 = 0
let d150 = 0
let d200 = 0
foreach oo p000 p030 m030 p060 m060 p100 m100 p150 m150 p200 m200
  let ts = tcal + k*4e-9 - 0.45e-9
  let te = ts + 1.2e-9
* this cycle's reference edge, divider edge, and the ring edge that caused it
  meas tran tref when v(ref_buf)=$&vh rise=1 from=$&ts
  meas tran tdv when v(div)=$&vh rise=1 from=$&ts
  let offm = (tdv - ddiv - tref)*1e12
  echo "off_ps_$oo = $&offm"
  meas tran pk max v(up2) from=$&ts to=$&te
  let wu = 0
  if pk > vh
    meas tran wa when v(up2)=$&vh rise=1 from=$&ts
    meas tran wb when v(up2)=$&vh fall=1 from=$&wa
    let wu = (wb - wa)*1e12
  end
  echo "up2_ps_$oo = $&wu"
  meas tran pk max v(dn2) from=$&ts to=$&te
  let wd = 0
  if pk > vh
    meas tran wa when v(dn2)=$&vh rise=1 from=$&ts
    meas tran wb when v(dn2)=$&vh fall=1 from=$&wa
    let wd = (wb - wa)*1e12
  end
  echo "dn2_ps_$oo = $&wd"
  meas tran pk max v(upd) from=$&ts to=$&te
  let wud = 0
  if pk > vh
    meas tran wa when v(upd)=$&vh rise=1 from=$&ts
    meas tran wb when v(upd)=$&vh fall=1 from=$&wa
    let wud = (wb - wa)*1e12
  end
  echo "upd_ps_$oo = $&wud"
  meas tran pk max v(dnd) from=$&ts to=$&te
  let wdd = 0
  if pk > vh
    meas tran wa when v(dnd)=$&vh rise=1 from=$&ts
    meas tran wb when v(dnd)=$&vh fall=1 from=$&wa
    let wdd = (wb - wa)*1e12
  end
  echo "dnd_ps_$oo = $&wdd"
  meas tran qc integ i(vicp) from=$&ts to=$&te
  let qf = qc*1e15
  echo "q2_fc_$oo = $&qf"
  if k = 1
*   the shorter pulse of a pair is the one set by the later edge: t_rst wide
    let trst = wu
    if wd < wu
      let trst = wd
    end
  end
  if k = 2
    let op30 = offm
    let up30 = wu
    let dp30 = wd
  end
  if k = 3
    let om30 = offm
    let um30 = wu
    let dm30 = wd
  end
  if k = 4
    let o060 = offm
    let u060 = wud
  end
  if k = 5
    let n060 = offm
    let d060 = wdd
  end
  if k = 6
    let o100 = offm
    let u100 = wud
  end
  if k = 7
    let n100 = offm
    let d100 = wdd
  end
  if k = 8
    let o150 = offm
    let u150 = wud
  end
  if k = 9
    let n150 = offm
    let d150 = wdd
  end
  if k = 10
    let o200 = offm
    let u200 = wud
  end
  if k = 11
    let n200 = offm
    let d200 = wdd
  end
  let k = k + 1
end
echo "trst_ps = $&trst"
* up2 - dn2 is linear in the offset between -30 and +30 ps: its zero
let aoff = 0
if op30 > om30
  let g30 = ((up30 - dp30) - (um30 - dm30))/(op30 - om30)
  if g30 > 0
    let aoff = om30 - (um30 - dm30)/g30
  end
end
echo "aid_offset_ps = $&aoff"
* the dead zone: the offset at which upd (dnd) first reaches vdd/2, from the
* straight line through the two smallest offsets that pass a pulse (near the edge
* of the dead zone the width grows faster than the offset, so the nearest pair is
* used; 0 when fewer than two pass)
let dzu = 0
let dzd = 0
if u200 > u150
  let dzu = o150 - u150*(o200 - o150)/(u200 - u150)
end
if u100 > 0
  let dzu = o100 - u100*(o150 - o100)/(u150 - u100)
end
if u060 > 0
  let dzu = o060 - u060*(o100 - o060)/(u100 - u060)
end
if d200 > d150
  let dzd = -(n150 - d150*(n200 - n150)/(d200 - d150))
end
if d100 > 0
  let dzd = -(n100 - d100*(n150 - n100)/(d150 - d100))
end
if d060 > 0
  let dzd = -(n060 - d060*(n100 - n060)/(d100 - d060))
end
echo "dz_ps = $&dzu"
echo "dz_dn_ps = $&dzd"
* ---- the second pump: currents with aen high, leakage with aen low (run 2)
meas tran iu20 avg i(vicp2) from=9.0n to=9.99n
meas tran iu35 avg i(vicp2) from=11.0n to=11.99n
meas tran iu50 avg i(vicp2) from=13.0n to=13.99n
meas tran id20 avg i(vicp2) from=15.0n to=15.99n
meas tran id35 avg i(vicp2) from=17.0n to=17.99n
meas tran id50 avg i(vicp2) from=19.0n to=19.99n
meas tran il10 avg i(vicp2) from=28n to=31.99n
meas tran il35 avg i(vicp2) from=36n to=39.99n
meas tran il60 avg i(vicp2) from=44n to=47.99n
let x = iu20*1e6
echo "i2_up_ua_20 = $&x"
let x = iu35*1e6
echo "i2_up_ua_35 = $&x"
let x = iu50*1e6
echo "i2_up_ua_50 = $&x"
let x = -id20*1e6
echo "i2_dn_ua_20 = $&x"
let x = -id35*1e6
echo "i2_dn_ua_35 = $&x"
let x = -id50*1e6
echo "i2_dn_ua_50 = $&x"
let x = (iu35 - id35)*0.5e6
echo "i2_ua = $&x"
let x = il10*1e9
echo "i2_leak_na_10 = $&x"
let x = il35*1e9
echo "i2_leak_na_35 = $&x"
let x = il60*1e9
echo "i2_leak_na_60 = $&x"
.endc
.end
