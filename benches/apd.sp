Eclap APD bench: up and dn widths against the ring edge's offset from refd over a whole ring period
*
* Run: signoff sim signoff/eclap.toml apd --corner tt --at chan=28 (also chan=20, and
* --corner ss, ff). Schematic: transistors with estimated wire loads ({cwire} on every
* local net). The figures are computed from the points below by benches/apd_measure.py
* (the bench's post script), which says what each means.
*
* What is simulated. As in the window bench: the 250 MHz reference (0-to-vdd square,
* 50 ps edges) through 200 ohm and 10 fF into refbuf; ref_buf drives wingen and a 28 fF
* stand-in for the logic's clock tree; wingen's vc is vbn of the real bias reference
* (cell ibias, 20 fF on each output for the other blocks' mirror gates); refd carries
* 1 fF standing in for the aid PFD, pul and pulb 4 fF each, rst_pac 3 fF. The APD under
* test takes refd and win from wingen, as at the top, and its up and dn carry 2 fF each
* (the PAC's charge switches). The ring input is a real clock: an ideal square (20 ps
* edges, 50 % duty) through 1 kohm into a kit inverter (INVx1), whose output drives the
* APD through the 0 V meter vci. Its period is (4 ns + STEP) / chan, so that the ring
* edge moves STEP = 10 ps later against refd at each reference cycle: n = floor(T/STEP)
* + 1 cycles (15 at chan = 28, 21 at chan = 20) take offsets from -(n-1)/2 STEP to
* +(n-1)/2 STEP, the whole ring period T about refd (-70 to +70 ps at 7 GHz, -100 to
* +100 ps at 5 GHz). The run is bounded by that count of cycles, one more before them
* (the first reference edge, at 1 ns, is not measured: it starts the detector).
*
* Start-up: from a DC operating point, as in the window bench. The bias reference has
* its own DC supply (vdd); the logic (refbuf, wingen, the ring's inverter, the APD)
* hangs on vdl, 0 V at the operating point, ramped to vdd in the first 100 ps. The
* logic takes no DC current from vbn, so the operating point is the bias point of the
* running circuit; the logic reaches its periodic state within the first reference
* cycle (the window bench shows the window of its first cycle equal to that of its
* second within 0.003 ps at every corner).
*
* Two runs. The first (to 1.4 ns) finds refd's edge at 1 ns and the ring's next edge;
* the ring source is then shifted so that its edge lies (n-1)/2 STEP before refd at the
* first measured edge (5 ns), and the second run takes the n measured cycles.
*
* Printed for each measured cycle k (lines "apd_point k dt up dn", read by the post
* script): dt, the ring's rising half-swing crossing at the APD input minus refd's (ps,
* positive: ring late, up should be the longer pulse; the ring edge searched from half
* a ring period before refd); up, dn, the pulse widths: the pulse's area over vdd from
* 100 ps before refd to 400 ps after it (ps; for these trapezoids the width at half
* swing, 0 when there is no pulse). Also apd_period_ps (the ring period) and
* ring_cin_ff (the ring input's load: the charge through vci over one rising ring edge,
* over vdd).

.param cwire=0.15f
.param chan=28
* the supply as a number for the measurements (a node is also called vdd)
.csparam vsup={vdd}
.param nch={chan}
.param tstep=10p
.param tper={(4n + tstep)/nch}
.csparam per={(4n + tstep)/nch}
.csparam pstep={tstep}
.param tdr=0

* ---------------------------------------------------------------- supplies and bias
* vdd (DC) feeds the bias reference; vdl feeds the logic, 0 V at the operating point
vdd vdd 0 {vdd}
vdl vdl 0 pwl(0 0 100p {vdd})
xib vdd vbn vbp vdd 0 ibias
cbn vbn 0 20f
cbp vbp 0 20f

* ---------------------------------------------------------------- reference, refbuf, wingen
vref refs 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rref refs ref_in 200
cpad ref_in 0 10f
xrb ref_in ref_buf vdl 0 refbuf
clog ref_buf 0 28f
xwg ref_buf vbn win refd pul pulb rst_pac vdl vdl 0 wingen
cpfd refd 0 1f
cpul pul 0 4f
cpulb pulb 0 4f
crst rst_pac 0 3f

* ---------------------------------------------------------------- ring clock and APD
* the source falls at tdr + k * tper; the inverter's output rises on that edge
vring rings 0 pulse({vdd} 0 {tdr} 20p 20p {tper/2 - 20p} {tper})
rring rings ringi 1k
xri 0 vdl ringi ring INVx1_ASAP7_75t_R
vci ring ring_a 0
xapd refd ring_a win up dn vdl 0 apd
cup up 0 2f
cdn dn 0 2f

* abstol: at -40 C the kit's models cannot meet the default 1 pA current tolerance and
* the time step collapses; 0.1 nA is 1e-5 of the microamps that set these timings.
* Step at most 1 ps (the window bench: 1 ps against 0.5 ps moved its edges by 0.03 ps).
.options method=trap abstol=1e-10 klu
.save v(refd) v(ring_a) v(up) v(dn) i(vci)
.tran 1p 1.4n 0 1p

.control
set num_threads=1
let n = floor(per/pstep) + 1
let half = vsup/2
* ---- first run: where refd and the ring sit at the 1 ns reference edge
run
meas tran e_rd when v(refd)=half rise=1 from=0.9n
let e_from = e_rd - per/2
meas tran e_rv when v(ring_a)=half rise=1 from=$&e_from
* shift the ring so that at the 5 ns edge it comes (n-1)/2 steps before refd; the
* ring has then moved one step later at each of the reference cycles since 1 ns
let shift = e_rd - (n-1)/2*pstep - pstep - e_rv
let k = floor(shift/per)
let newtd = shift - k*per
alterparam tdr = $&newtd
reset
* ---- second run: n measured cycles after the first
let tstop = 1.6e-9 + n*4e-9
tran 1p $&tstop 0 1p
let half = vsup/2
let j = 0
while j lt n
  let tfrom = 4.9n + j*4n
  let t_rd = 0
  meas tran t_rd when v(refd)=half rise=1 from=$&tfrom
  let t_v = t_rd - per/2
  let t_rv = 0
  meas tran t_rv when v(ring_a)=half rise=1 from=$&t_v
  let jj = j + 1
  if t_rd < tfrom
    echo "apd_point_missing $&jj refd"
  end
  if t_rv < t_v
    echo "apd_point_missing $&jj ring"
  end
  let t_a = t_rd - 100p
  let t_b = t_rd + 400p
  meas tran a_up integ v(up) from=$&t_a to=$&t_b
  meas tran a_dn integ v(dn) from=$&t_a to=$&t_b
  let d = (t_rv - t_rd)*1e12
  let u = a_up/vsup*1e12
  let w = a_dn/vsup*1e12
  echo "apd_point $&jj $&d $&u $&w"
  let j = j + 1
end
let perps = per*1e12
echo "apd_period_ps = $&perps"
* ring input load over the rising ring edge of the 5 ns cycle
meas tran t_rd0 when v(refd)=half rise=1 from=4.9n
let t_c0 = t_rd0 - per/2
meas tran t_rv0 when v(ring_a)=half rise=1 from=$&t_c0
let t_c1 = t_rv0 - 30p
let t_c2 = t_rv0 + 40p
meas tran q_ring integ i(vci) from=$&t_c1 to=$&t_c2
let ring_cin_ff = q_ring/vsup*1e15
echo "ring_cin_ff = $&ring_cin_ff"
.endc
.end
