Eclap APD bench: up and dn widths against the offset of the ring edge from refd
*
* Run: signoff sim signoff/eclap.toml apd --corner tt. Schematic: transistors with
* estimated wire loads ({cwire} on every local net).
*
* What is simulated. As in the window bench: the 250 MHz reference (0-to-vdd square,
* 50 ps edges) through 200 ohm and 10 fF into refbuf; ref_buf drives wingen and a 28 fF
* stand-in for the logic's clock tree; wingen's vc is vbn of the real bias reference
* (cell ibias, 20 fF on each output for the other blocks' mirror gates); refd carries
* 1 fF standing in for the aid PFD, pul and pulb 4 fF each, rst_pac 3 fF. The APD under
* test takes refd and win from wingen, as at the top, and its up and dn carry 2 fF each
* (the PAC's charge switches). The ring input is a real clock: an ideal square (20 ps
* edges) through 1 kohm into a kit inverter (INVx1), whose output drives the APD through
* the 0 V meter vci. Its period is (4 ns + 10 ps) / 28 = 143.21 ps (6.98 GHz), so that
* the ring edge moves 10 ps later against refd at each reference cycle: 13 cycles give
* offsets of -60 to +60 ps in 10 ps steps.
*
* Two runs. The first (to 10.5 ns) finds refd's edge at 10 ns and the next ring edge;
* the ring source is then shifted so that its edge lies 60 ps before refd at 10 ns,
* and the second run (to 58.5 ns) takes the 13 cycles. The supply ramps from 0 in 100
* ps and both runs start from zero (uic): with the kit's models the DC operating point
* of the APD does not converge at -40 C. The bias reference starts within about 6 ns.
*
* Figures, for each nominal offset TAG (m60 .. m10, 0, p10 .. p60, m = ring early):
*   dt_ps_TAG     the measured offset: the ring's rising half-swing crossing at the APD's
*                 input minus refd's (positive: ring late, up is the longer pulse)
*   up_ps_TAG, dn_ps_TAG   the pulse widths: the pulse's area over vdd, from 100 ps
*                 before refd to 300 ps after it (for these trapezoids the width at
*                 half swing; 0 when there is no pulse)
* and
*   t_rst_ps      (up + dn) / 2 at offset 0: the common width at lock
*   lock_diff_ps  up - dn - dt at offset 0 (zero for a perfect detector)
*   lin_err_ps    the largest |up - dn - dt| over the offsets -30 to +30 ps
*   apd_gain      the least-squares slope of up - dn against dt over -30 to +30 ps
*   ring_cin_ff   the ring input's load: the charge through vci over one rising ring
*                 edge, over vdd

.param cwire=0.15f
* the supply as a number for the measurements (a node is also called vdd)
.csparam vsup={vdd}
.param tdr=0

* ---------------------------------------------------------------- supplies and bias
vdd vdd 0 pwl(0 0 100p {vdd})
xib vdd vbn vbp vdd 0 ibias
cbn vbn 0 20f
cbp vbp 0 20f

* ---------------------------------------------------------------- reference, refbuf, wingen
vref refs 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
rref refs ref_in 200
cpad ref_in 0 10f
xrb ref_in ref_buf vdd 0 refbuf
clog ref_buf 0 28f
xwg ref_buf vbn win refd pul pulb rst_pac vdd 0 wingen
cpfd refd 0 1f
cpul pul 0 4f
cpulb pulb 0 4f
crst rst_pac 0 3f

* ---------------------------------------------------------------- ring clock and APD
* the source falls at tdr + k * 143.214 ps; the inverter's output rises on that edge
vring rings 0 pulse({vdd} 0 {tdr} 20p 20p 51.6p 143.2143p)
rring rings ringi 1k
xri 0 vdd ringi ring INVx1_ASAP7_75t_R
vci ring ring_a 0
xapd refd ring_a win up dn vdd 0 apd
cup up 0 2f
cdn dn 0 2f

* abstol: at -40 C the kit's models cannot meet the default 1 pA current tolerance and
* the time step collapses; 0.1 nA is 1e-5 of the microamps that set these timings.
.options method=trap abstol=1e-10
.tran 0.5p 10.5n 0 0.5p uic

.control
let per = 143.2143e-12
* ---- first run: where refd and the ring sit at the 10 ns reference edge
run
let half = vsup/2
meas tran e_rd when v(refd)=half rise=1 from=9.9n
let e_from = e_rd - 75p
meas tran e_rv when v(ring)=half rise=1 from=$&e_from
* shift the ring so that its edge comes 60 ps before refd; keep the delay in [0, per)
let shift = e_rd - 60p - e_rv
let k = floor(shift/per)
let newtd = shift - k*per
alterparam tdr = $&newtd
reset
* ---- second run: 13 cycles, offsets -60 .. +60 ps
tran 0.5p 58.5n 0 0.5p uic
let half = vsup/2
let n = 13
let dtv = vector(13)*0
let upv = vector(13)*0
let dnv = vector(13)*0
let j = 0
while j lt n
  let tfrom = 9.9n + j*4n
  meas tran t_rd when v(refd)=half rise=1 from=$&tfrom
  let t_v = t_rd - 75p
  meas tran t_rv when v(ring_a)=half rise=1 from=$&t_v
  let t_a = t_rd - 100p
  let t_b = t_rd + 300p
  meas tran a_up integ v(up) from=$&t_a to=$&t_b
  meas tran a_dn integ v(dn) from=$&t_a to=$&t_b
  let dtv[j] = (t_rv - t_rd)*1e12
  let upv[j] = a_up/vsup*1e12
  let dnv[j] = a_dn/vsup*1e12
  let j = j + 1
end
* ---- figures
let j = 0
while j lt n
  let off = -60 + 10*j
  let d = dtv[j]
  let u = upv[j]
  let w = dnv[j]
  if off lt 0
    let o = -off
    echo "dt_ps_m$&o = $&d"
    echo "up_ps_m$&o = $&u"
    echo "dn_ps_m$&o = $&w"
  end
  if off eq 0
    echo "dt_ps_0 = $&d"
    echo "up_ps_0 = $&u"
    echo "dn_ps_0 = $&w"
  end
  if off gt 0
    echo "dt_ps_p$&off = $&d"
    echo "up_ps_p$&off = $&u"
    echo "dn_ps_p$&off = $&w"
  end
  let j = j + 1
end
* offsets -30 .. +30 are entries 3 .. 9; offset 0 is entry 6
let t_rst_ps = (upv[6] + dnv[6])/2
let lock_diff_ps = upv[6] - dnv[6] - dtv[6]
let lin_err_ps = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let j = 3
while j lt 10
  let x = dtv[j]
  let y = upv[j] - dnv[j]
  let e = abs(y - x)
  if e gt lin_err_ps
    let lin_err_ps = e
  end
  let sx = sx + x
  let sy = sy + y
  let sxx = sxx + x*x
  let sxy = sxy + x*y
  let j = j + 1
end
let apd_gain = (7*sxy - sx*sy)/(7*sxx - sx*sx)
* ring input load over the rising ring edge of the 10 ns cycle
meas tran t_rd0 when v(refd)=half rise=1 from=9.9n
let t_c0 = t_rd0 - 75p
meas tran t_rv0 when v(ring_a)=half rise=1 from=$&t_c0
let t_c1 = t_rv0 - 30p
let t_c2 = t_rv0 + 40p
meas tran q_ring integ i(vci) from=$&t_c1 to=$&t_c2
let ring_cin_ff = q_ring/vsup*1e15
echo "t_rst_ps = $&t_rst_ps"
echo "lock_diff_ps = $&lock_diff_ps"
echo "lin_err_ps = $&lin_err_ps"
echo "apd_gain = $&apd_gain"
echo "ring_cin_ff = $&ring_cin_ff"
.endc
.end
