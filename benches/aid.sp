Eclap aid-path bench: divider ratios, its delay and its standby
* Blocks: div, loaded by the aid PFD (pfd, its reference input held low: a load only),
* biased by the real ibias cell (en high). The aid PFD's pairing, the dead-zone
* creator and the aid pump are measured by bench aidzone (benches/aidzone.sp), which
* drives the PFD from refd through refbuf and wingen, as at the top.
* Sources: every clock and control enters from an ideal source through a kit
* inverter (INVx1_ASAP7_75t_R: real edges and source impedance); the static codes
* m0..m4 through 1 kohm. Loads: div drives the aid PFD and 5 fF (the logic's input);
* the ring node carries 1 fF besides the divider (a stand-in for the output buffer
* and the APD input, which the ring itself drives with fast edges).
*
* Runs (alterparam, then a transient from zero each time, the supplies ramped in
* 50 ps: uic, no operating point; see the end of this header):
* Division: ring at fr, ratio nd (m = nd), den rising at tden (the middle of a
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
* Figures come from the schematic (transistors with estimated wire loads).
* No operating point: with this kit's models the divider's operating point fails at
* and below 20 C unless every node gets a shunt conductance (rshunt)
* (docs/failures/div-cold-operating-point.md). So every run starts from zero with the
* supplies ramped, and the circuit settles (the divider's standby state, the bias)
* for 1.3 ns or more before anything is measured.
.param cwire=0.15f
.param fr=7g nd=28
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
xpfd 0 div vdd up2 dn2 vdd 0 pfd
cu2 up2 0 1f
cd2 dn2 0 1f
* ---- wire loads of the bench's own nets
cw1 ring 0 {cwire}
cw2 den 0 {cwire}
.options method=trap
.control
* keep only the waveforms that are measured (memory and time of the long runs)
save v(vdd) v(ring) v(div) v(xdiv.c0) i(vdiv)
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
.endc
.end
