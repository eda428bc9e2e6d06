Eclap aid-path bench: aid PFD from refd, its enable, the dead zone, the hand-over gate, the aid pump's current and leakage
* Blocks: div, pfd, dzc, aidgate and pump2 as at the top, biased by the real ibias cell
* (en high); the PFD's reference is refd from refbuf and wingen, as at the top, and the
* hand-over gate's pg drives wingen's pump gate input, as at the top.
* Sources: the ring clock, den, the PFD's enable and aen enter from ideal sources through
* kit inverters (INVx1_ASAP7_75t_R: real edges and source impedance), the codes m0..m4
* through 1 kohm, the reference as at the top (below). Loads: div drives the aid PFD and
* 5 fF (the logic's input); upd, dnd drive the aid pump, the hand-over gate and 3 fF
* each (the logic's inputs); the ring node carries 1 fF besides the divider (a stand-in
* for the output buffer and the APD input, which the ring itself drives with fast
* edges); icp is held by ideal sources (the loop filter's stand-in, whose node moves by
* millivolts a cycle).
*
* Runs (alterparam, then a transient from zero each time, the supplies ramped in
* 50 ps: uic, no operating point; see the end of this header):
* 1. The divider's start: ring at 7 GHz, N = 28, den rising at tden; the first div
*    edge and the ring edge that causes it (tcal; the same start gives the same
*    edges in run 2), div_n28 (the ratio over two periods), div_delay_ps (D_div) and
*    ref_to_refd_ps (ref_in to refd at vdd/2, the delay that run 2 places its
*    reference edges by). The divider's ratios, standby and current are bench aid's.
* 2. Enable, dead zone and hand-over gate, ring at 7 GHz, N = 28. The aid PFD's enable
*    pfen (den at the top; here apart from den so that the PFD starts in step with the
*    divider's first counted edge) and aen (the aid pump's and the gate's) are low
*    when reference cycle -1's refd edge rises; that edge has no divider edge (the
*    divider is not yet counted out): it must leave nothing set. pfen rises 3 ns
*    before the first paired edges, while refd(-1) is high, so that the PFD's release
*    (analog/pfd.sp: at the first falling edge of refd after its enable) comes at
*    refd(-1)'s fall, about 2 ns before them, as den's release at the top comes half a
*    reference period before its first pairing; aen rises 1.5 ns before the first
*    paired edges. Cycles 0 and 1 are the enable test: the divider started in step with
*    the reference, errors of +5 and -10 ps (inside the dead zone at every corner): no
*    aid pulse may pass and the PFD must pair refd with the divider edge of the same
*    cycle. Cycles 2 to 20 step the offset (0, +-10, +-15, +-20, +-25, +-30, +-35, +-40,
*    +-60, +-100 ps) for the PFD's reset width and balance and the dead zone. aen falls
*    1.5 ns before the paired edges of cycle 21 (pfen stays high): cycles 21 and 22
*    (+60 and -60 ps) pass upd and dnd with aen low, where the gate must leave pg high.
*    Offset = t(causing ring edge) - t(refd edge), positive when div lags (up2, the
*    ring must speed up). The deck prints one line a cycle, "aid_point k off up2 dn2
*    upd dnd q2 pul peak" (widths at vdd/2, 0 for no crossing; q2 the charge that pump2,
*    driven by the dead-zone creator, puts into icp at 0.35 V in that cycle, positive
*    = sourced; pul the width of wingen's pump pulse in that cycle, 0 when the gate held
*    it; peak the higher of the peaks of upd and dnd), and aen_lead_ns (aen's rise
*    before the first paired refd edge); benches/aid_measure.py, the post script,
*    computes the figures and says what each means (en_*, trst_ps, aid_offset_ps,
*    dz_ps, dz_dn_ps, gate_*, and per offset).
* 3. Aid pump, in run 2, on a second pump2 (the same cell) driven by its own
*    sources: i2_up_ua_VV, i2_dn_ua_VV: average current into (up) or out of (down)
*    icp with upd (dnd) high and aen high, icp at 0.VV V (0.20, 0.35, 0.50 V);
*    i2_ua the mean of up and down at 0.35 V. Then aen low, with upd and dnd both
*    high: i2_leak_na_VV, the average current into icp at 0.10, 0.35, 0.60 V over
*    the last 8 ns of 24 ns at each level (positive: into icp).
* Figures come from the schematic (transistors with estimated wire loads).
* No operating point: with this kit's models the divider's operating point fails at
* and below 20 C unless every node gets a shunt conductance (rshunt), and a shunt
* would in turn falsify the aid pump's leakage by giving the inner nodes of its off
* stacks a path (docs/failures/div-cold-operating-point.md). So every run starts
* from zero with the supplies ramped, and the circuit settles (the divider's
* standby state, the bias) for 1.3 ns or more before anything is measured; the first
* reference edge comes at about 2.3 ns.
.param cwire=0.15f
.param fr=7g nd=28 tc=6n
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
xpfd refd div pfen up2 dn2 vdd 0 pfd
xdzc up2 dn2 vbn upd dnd vdd 0 dzc
cupd upd 0 3f
cdnd dnd 0 3f
xp2 upd dnd aen icp vbn vbp vdd 0 pump2
vicp icp 0 0.35
xag upd dnd aen ref_buf refd pg vdd 0 aidgate
* ---- pfen (the aid PFD's enable): low (the PFD held in reset) until 3 ns before the
*      first paired edge (tc - 3 ns, in refd(-1)'s high half: the release then comes at
*      refd(-1)'s fall), then high; aen: low until 1.5 ns before the first paired edge,
*      and a fall 1.5 ns before the paired edges of cycle 21; ideal steps through kit
*      inverters
vpe pes 0 pwl(0 {vdd} {tc-3n-5p} {vdd} {tc-3n+5p} 0)
xpe 0 vdd pes pfen INVx1_ASAP7_75t_R
vae aes 0 pwl(0 {vdd} {tc-1.5n-5p} {vdd} {tc-1.5n+5p} 0 {tc+21*4n-1.5n-5p} 0 {tc+21*4n-1.5n+5p} {vdd})
xae 0 vdd aes aen INVx1_ASAP7_75t_R
* ---- reference, as at the top: an ideal 0-to-vdd source (50 ps edges, 2 ns high)
*      through 200 ohm and a 10 fF pad into refbuf; ref_buf drives wingen and 5 fF
*      (the logic's clock input); wingen's refd is the aid PFD's reference input, as at
*      the top, and carries 0.5 fF for the APD's reference inputs (its 8 fins of gate:
*      the reference side, the decision latch's clock inverter and the early side);
*      win carries 0.6 fF for the APD's window inputs (10 fins), pul and pulb 4 fF
*      (the pump's switches), rst_pac 3 fF (the PAC's reset).
*      Edge k (k = -1 .. 22) of ref_in crosses vdd/2 at tc + k 4 ns - off_k - tdrw,
*      tdrw the ref_in-to-refd delay (measured in run 1), so that refd's edge k lies
*      off_k before the ring edge that causes div's edge k. Edge -1 comes while pfen
*      and aen are low (the PFD must stay cleared); offsets k = 0 .. 22 in order:
*      +5, -10, 0, +10, -10, +15, -15, +20, -20, +25, -25, +30, -30, +35, -35, +40, -40,
*      +60, -60, +100, -100 ps, then +60 and -60 ps with aen low.
.param tdrw=0
.param r0={tc-4n-(0p)-tdrw} r1={tc+0*4n-(5p)-tdrw} r2={tc+1*4n-(-10p)-tdrw} r3={tc+2*4n-(0p)-tdrw}
.param r4={tc+3*4n-(10p)-tdrw} r5={tc+4*4n-(-10p)-tdrw} r6={tc+5*4n-(15p)-tdrw}
.param r7={tc+6*4n-(-15p)-tdrw} r8={tc+7*4n-(20p)-tdrw} r9={tc+8*4n-(-20p)-tdrw}
.param r10={tc+9*4n-(25p)-tdrw} r11={tc+10*4n-(-25p)-tdrw} r12={tc+11*4n-(30p)-tdrw}
.param r13={tc+12*4n-(-30p)-tdrw} r14={tc+13*4n-(35p)-tdrw} r15={tc+14*4n-(-35p)-tdrw}
.param r16={tc+15*4n-(40p)-tdrw} r17={tc+16*4n-(-40p)-tdrw} r18={tc+17*4n-(60p)-tdrw}
.param r19={tc+18*4n-(-60p)-tdrw} r20={tc+19*4n-(100p)-tdrw} r21={tc+20*4n-(-100p)-tdrw}
.param r22={tc+21*4n-(60p)-tdrw} r23={tc+22*4n-(-60p)-tdrw}
vrf refs 0 pwl(0 0
+ {r0-25p} 0 {r0+25p} {vdd} {r0+2n-25p} {vdd} {r0+2n+25p} 0
+ {r1-25p} 0 {r1+25p} {vdd} {r1+2n-25p} {vdd} {r1+2n+25p} 0
+ {r2-25p} 0 {r2+25p} {vdd} {r2+2n-25p} {vdd} {r2+2n+25p} 0
+ {r3-25p} 0 {r3+25p} {vdd} {r3+2n-25p} {vdd} {r3+2n+25p} 0
+ {r4-25p} 0 {r4+25p} {vdd} {r4+2n-25p} {vdd} {r4+2n+25p} 0
+ {r5-25p} 0 {r5+25p} {vdd} {r5+2n-25p} {vdd} {r5+2n+25p} 0
+ {r6-25p} 0 {r6+25p} {vdd} {r6+2n-25p} {vdd} {r6+2n+25p} 0
+ {r7-25p} 0 {r7+25p} {vdd} {r7+2n-25p} {vdd} {r7+2n+25p} 0
+ {r8-25p} 0 {r8+25p} {vdd} {r8+2n-25p} {vdd} {r8+2n+25p} 0
+ {r9-25p} 0 {r9+25p} {vdd} {r9+2n-25p} {vdd} {r9+2n+25p} 0
+ {r10-25p} 0 {r10+25p} {vdd} {r10+2n-25p} {vdd} {r10+2n+25p} 0
+ {r11-25p} 0 {r11+25p} {vdd} {r11+2n-25p} {vdd} {r11+2n+25p} 0
+ {r12-25p} 0 {r12+25p} {vdd} {r12+2n-25p} {vdd} {r12+2n+25p} 0
+ {r13-25p} 0 {r13+25p} {vdd} {r13+2n-25p} {vdd} {r13+2n+25p} 0
+ {r14-25p} 0 {r14+25p} {vdd} {r14+2n-25p} {vdd} {r14+2n+25p} 0
+ {r15-25p} 0 {r15+25p} {vdd} {r15+2n-25p} {vdd} {r15+2n+25p} 0
+ {r16-25p} 0 {r16+25p} {vdd} {r16+2n-25p} {vdd} {r16+2n+25p} 0
+ {r17-25p} 0 {r17+25p} {vdd} {r17+2n-25p} {vdd} {r17+2n+25p} 0
+ {r18-25p} 0 {r18+25p} {vdd} {r18+2n-25p} {vdd} {r18+2n+25p} 0
+ {r19-25p} 0 {r19+25p} {vdd} {r19+2n-25p} {vdd} {r19+2n+25p} 0
+ {r20-25p} 0 {r20+25p} {vdd} {r20+2n-25p} {vdd} {r20+2n+25p} 0
+ {r21-25p} 0 {r21+25p} {vdd} {r21+2n-25p} {vdd} {r21+2n+25p} 0
+ {r22-25p} 0 {r22+25p} {vdd} {r22+2n-25p} {vdd} {r22+2n+25p} 0
+ {r23-25p} 0 {r23+25p} {vdd} {r23+2n-25p} {vdd} {r23+2n+25p} 0)
rref refs ref_in 200
cpad ref_in 0 10f
xrb ref_in ref_buf vdd 0 refbuf
clog ref_buf 0 5f
xwg ref_buf vbn win refd pul pulb rst_pac pg vdd 0 wingen
capd refd 0 0.5f
cwin win 0 0.6f
cpul pul 0 4f
cpulb pulb 0 4f
crst rst_pac 0 3f

* ---- a second pump2 for its current and leakage (measured in run 2):
*      upd held 8-14 ns, dnd 14-20 ns, icp2 at 0.20/0.35/0.50 V for 2 ns each;
*      aen low from 21.5 ns with upd and dnd both held high again from 22 ns,
*      icp2 at 0.10/0.35/0.60 V for 24 ns each from 24 ns.
vub ubs 0 pwl(0 {vdd} 7.99n {vdd} 8n 0 13.99n 0 14n {vdd} 21.99n {vdd} 22n 0)
vdb dbs 0 pwl(0 {vdd} 13.99n {vdd} 14n 0 19.99n 0 20n {vdd} 21.99n {vdd} 22n 0)
vab abs 0 pwl(0 0 21.49n 0 21.5n {vdd})
xub 0 vdd ubs upb INVx1_ASAP7_75t_R
xdb 0 vdd dbs dnb INVx1_ASAP7_75t_R
xab 0 vdd abs aenb2 INVx1_ASAP7_75t_R
xp3 upb dnb aenb2 icp2 vbn vbp vdd 0 pump2
vicp2 icp2 0 pwl(0 0.35 7.99n 0.35 8n 0.2 9.99n 0.2 10n 0.35 11.99n 0.35 12n 0.5
+ 13.99n 0.5 14n 0.2 15.99n 0.2 16n 0.35 17.99n 0.35 18n 0.5 23.99n 0.5 24n 0.1
+ 47.99n 0.1 48n 0.35 71.99n 0.35 72n 0.6)
* ---- wire loads of the bench's own nets
cw1 ring 0 {cwire}
cw2 den 0 {cwire}
cw3 ref_buf 0 {cwire}
cw7 aen 0 {cwire}
cw9 pfen 0 {cwire}
cw8 ref_in 0 {cwire}
cw4 upb 0 {cwire}
cw5 dnb 0 {cwire}
cw6 aenb2 0 {cwire}
.options method=trap
.control
* keep only the waveforms that are measured (memory and time of the long runs)
save v(vdd) v(ring) v(div) v(ref_buf) v(ref_in) v(refd) v(aen) v(up2) v(dn2) v(upd) v(dnd) v(pul) v(xdiv.c0) i(vdiv) i(vicp) i(vicp2)
* every vector that outlives one analysis is made here, before the first one
let vh = 0
let tcal = 0
let ddiv = 0
let tdrw = 0
let k = 0
let x = 0
* one case: the ring at 7 GHz, N = 28
* ==== run 1: the divider's first edge and the reference path's delay =================================================
let k = 0
foreach tag n28
  let f = 7e9
  let nn = 28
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
*   the reference path's delay, ref_in to refd, at the edge near 6 ns
    let trin = 0
    let trd = 0
    meas tran trin when v(ref_in)=$&vh rise=1 from=5.5n
    meas tran trd when v(refd)=$&vh rise=1 from=$&trin
    let tdrw = trd - trin
    let tdrwp = tdrw*1e12
    echo "ref_to_refd_ps = $&tdrwp"
  end
  let k = k + 1
end
* ==== run 2: enable and dead zone (7 GHz, N = 28) =====================
alterparam fr=7e9
alterparam nd=28
alterparam tc=$&tcal
alterparam tdrw=$&tdrw
reset
let tstop = tcal + 22*4e-9 + 2.0e-9
tran 1p $&tstop 0 1p uic
let vh = vecmax(v(vdd))/2
* each cycle k = -1 .. 22: the refd edge, the div edge, the widths at vdd/2 of up2,
* dn2, upd, dnd (0 when the pulse does not reach vdd/2) and pump2's charge into icp,
* from 0.45 ns before the causing ring edge for 1.2 ns; the width of wingen's pump
* pulse pul from 0.05 ns before the refd edge for 1.8 ns (0 when held); the higher
* peak of upd and dnd; printed as "aid_point k off up2 dn2 upd dnd q2 pul peak" (ps,
* fC, ps, V; for k = -1, before pfen rises, off is 0 and no div edge is looked for)
* and read by benches/aid_measure.py
let k = -1
while k le 22
  let ts = tcal + k*4e-9 - 0.45e-9
  let te = ts + 1.2e-9
  let tref = 0
  meas tran tref when v(refd)=$&vh rise=1 from=$&ts
  let offm = 0
  if k ge 0
    let tdv = 0
    meas tran tdv when v(div)=$&vh rise=1 from=$&ts
    if tdv < ts
      echo "aid_point_missing $&k div"
    end
    let offm = (tdv - ddiv - tref)*1e12
  end
  if tref < ts
    echo "aid_point_missing $&k refd"
  end
  let wu = 0
  meas tran pk max v(up2) from=$&ts to=$&te
  if pk > vh
    meas tran wa when v(up2)=$&vh rise=1 from=$&ts
    meas tran wb when v(up2)=$&vh fall=1 from=$&wa
    let wu = (wb - wa)*1e12
  end
  let wd = 0
  meas tran pk max v(dn2) from=$&ts to=$&te
  if pk > vh
    meas tran wa when v(dn2)=$&vh rise=1 from=$&ts
    meas tran wb when v(dn2)=$&vh fall=1 from=$&wa
    let wd = (wb - wa)*1e12
  end
  let wud = 0
  meas tran pk max v(upd) from=$&ts to=$&te
  let pku = pk
  if pk > vh
    meas tran wa when v(upd)=$&vh rise=1 from=$&ts
    meas tran wb when v(upd)=$&vh fall=1 from=$&wa
    let wud = (wb - wa)*1e12
  end
  let wdd = 0
  meas tran pk max v(dnd) from=$&ts to=$&te
  let pkud = pk
  if pku > pkud
    let pkud = pku
  end
  if pk > vh
    meas tran wa when v(dnd)=$&vh rise=1 from=$&ts
    meas tran wb when v(dnd)=$&vh fall=1 from=$&wa
    let wdd = (wb - wa)*1e12
  end
  meas tran qc integ i(vicp) from=$&ts to=$&te
  let qf = qc*1e15
  let wp = 0
  let tps = tref - 0.05e-9
  let tpe = tref + 1.75e-9
  meas tran pk max v(pul) from=$&tps to=$&tpe
  if pk > vh
    meas tran wa when v(pul)=$&vh rise=1 from=$&tps
    meas tran wb when v(pul)=$&vh fall=1 from=$&wa
    let wp = (wb - wa)*1e12
  end
  echo "aid_point $&k $&offm $&wu $&wd $&wud $&wdd $&qf $&wp $&pkud"
  let k = k + 1
end
* the supply, for the post script's runt threshold
let vddv = 2*vh
echo "vdd_v = $&vddv"
* the edge of aen (its half-swing crossing) against the first paired refd edge
meas tran tae when v(aen)=$&vh rise=1 from=0.5n
meas tran tr0 when v(refd)=$&vh rise=1 from=$&tae
let aen_lead_ns = (tr0 - tae)*1e9
echo "aen_lead_ns = $&aen_lead_ns"
* ---- the second pump: currents with aen high, leakage with aen low (run 2)
meas tran iu20 avg i(vicp2) from=9.0n to=9.99n
meas tran iu35 avg i(vicp2) from=11.0n to=11.99n
meas tran iu50 avg i(vicp2) from=13.0n to=13.99n
meas tran id20 avg i(vicp2) from=15.0n to=15.99n
meas tran id35 avg i(vicp2) from=17.0n to=17.99n
meas tran id50 avg i(vicp2) from=19.0n to=19.99n
meas tran il10 avg i(vicp2) from=40n to=47.99n
meas tran il35 avg i(vicp2) from=64n to=71.99n
meas tran il60 avg i(vicp2) from=88n to=95.99n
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
