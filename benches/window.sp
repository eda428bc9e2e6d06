Eclap window bench: reference buffer, window generator and APD timing, the first reference cycle
*
* Run: signoff sim signoff/eclap.toml window --corner tt --at temp=25 (ss, ff; temp=-40,
* 25, 125 for the row's temperatures; one ngspice run a point). Schematic: transistors
* with estimated wire loads ({cwire} on every local net).
*
* What is simulated. The 250 MHz reference, a 0-to-vdd square with 50 ps edges and a
* 50 % duty cycle (rising edges at 1 and 5 ns), enters refbuf through a 200 ohm
* source resistance and 10 fF of pad capacitance. ref_buf drives wingen and a 28 fF
* stand-in for the logic's clock tree (about 30 fF on ref_buf in all, with wingen's
* inputs). wingen's vc is vbn of the real bias reference (cell ibias, en tied to vdd,
* 20 fF on each output standing in for the mirror gates of the other blocks). Its
* outputs carry their real next stage or a stated stand-in: win and refd drive the APD
* (cell apd); refd also drives 1 fF standing in for the aid PFD's input; pul and pulb
* 4 fF each (the pump's steering switch gates), rst_pac 3 fF (the PAC's reset devices);
* the APD's up and dn 2 fF each (the PAC's charge switches). The APD's ring input is a
* real 7 GHz clock: an ideal 0-to-vdd square with 20 ps edges through 1 kohm into a kit
* inverter (INVx1). The run is 5.3 ns: the figures come from the first reference edge
* (1 ns) and its cycle; the second edge's window (5 ns, closed by about 5.2 ns at ss,
* 125 C) gives the start-up check. Each fall is measured after its own rise in the
* same cycle (rst_pac comes up high with vdl and falls only at about 0.95 ns at ss,
* 125 C: docs/failures/window-first-cycle-reset-power-up.md). The supply currents are
* averaged over 1.3 to 5.3 ns, one whole reference period that starts after the first
* window has closed; over the first cycle (0.9 to 4.9 ns) wingen's current read up to
* 6.0 % above the second cycle's (ss, 125 C), over 1.3 to 5.3 ns 0.2 %.
*
* Start-up: from a DC operating point, no uic. The bias reference has its own DC supply
* (vdd); the logic (refbuf, wingen, the ring's inverter, the APD) hangs on vdl, which is
* 0 V at the operating point and ramps to vdd in the first 100 ps. The operating point
* is therefore that of the running bias reference with the logic unpowered, and it
* converges at every corner and temperature (dynamic gmin stepping, under a second).
* It is the bias point of the whole circuit, because the logic takes no DC current from
* vbn (it only drives gates): at tt, 25 C, where the operating point of the whole deck
* on one supply also converges (by source stepping), vbn is 0.4412466 V both ways. It is
* the running state, not the zero-current one that ibias's start-up (Nss pulling pb
* down while vbn is low) is there to exclude: vbn_op_v is 0.420 to 0.473 V over the 9
* points. The logic starts from zero on its ramp as it did before (only now with the
* bias reference already running) and reaches its periodic state within the first
* cycle. Checks, over the 9 points: vbn at 0.9 and 4.9 ns is within 4 uV of its
* operating point (vbn_shift1_uv, vbn_shift2_uv), and the window of the first cycle
* equals that of the second within 0.003 ps (width_next_ps; the deck prints no width_ps,
* so that the row fails, if they differ by more than 0.01 ps or either is missing: a
* copy of this deck stopped at 5.12 ns, before the second window closes, left row
* window_width "not measured" at tt 25 C in signoff sim, exit 1). In the former deck, which
* ran both cycles (commit 3438c5d, 1 ps; first-cycle measurements added; tt 25 C, ff
* -40 C, ss 125 C), the first cycle's figures equal the second's: width_ps, win_rise_ps and win_fall_ps
* to the last digit, refd_ps within 0.001 ps, rst_fall_ns to the last digit at tt and
* ff (at ss the first-cycle measurement met rst_pac's power-up fall), td_ratio within
* 9e-5, pul_rise_ps and pul_fall_ps within 0.43 ps, rst_rise_ns within 0.4 ps,
* refbuf_duty_pct within 1e-4 %,
* refbuf_iavg_ua within 0.04 %; wingen_iavg_ua as said above. The operating point of
* the whole deck on one supply fails at -40 C (docs/failures/apd-no-operating-point.md);
* the former start from zero (uic) waited about 6 ns for the bias reference to charge
* its decoupling, and without abstol (below) the deck ran past 30 minutes at -40 C
* (docs/failures/window-cold-runtime.md). The first Newton attempt may print "singular
* matrix" on some device's internal node (tt at 25 and 125 C) before the dynamic gmin
* stepping converges; that is not an error.
*
* Time step. At most 1.25 ps, trap. The run's cost is its time points, nearly all of
* them set by the maximum step (the former 9.2 ns at 1 ps: 10005 points, about 30000
* Newton iterations; this deck: 4732 points, about 15000 iterations). Against the
* former deck (second cycle, 1 ps; commit 3438c5d), width_ps moved by +0.017 ps at tt,
* 25 C, +0.064 ps at ff, -40 C and +0.021 ps at ss, 125 C at 1.25 ps; by +0.064,
* +0.086 and +0.041 ps at 1.5 ps, by +0.156 ps at 2 ps (tt, 25 C), and by +0.317 ps at
* 2 ps with trtol=1 (ff, -40 C): the error follows the maximum step, not ngspice's
* truncation-error control, and is largest where the edges are fastest (ff, -40 C).
* 1.25 ps keeps it below 0.07 ps; the same deck at 1 ps gave the former deck's first-
* cycle figures to every digit (tt, 25 C). (The 1.5 and 2 ps runs: ngspice on this deck
* with the corner's header, outside signoff, same commit.) The 1 ps step had been
* chosen against 0.5 ps, which moved width_ps by +0.03 ps (tt at 25 and -40 C, on the
* window cells of that time).
*
* Figures (times from the rising half-swing crossing of ref_buf; half swing = vdd/2):
*   width_ps         win's width at half swing (row window_width, at most 142.85 ps)
*   width_next_ps    the same one cycle later (start-up check: equal to width_ps)
*   win_rise_ps, win_fall_ps, refd_ps   the edges of win and the rising edge of refd
*   refd_off_ps      refd minus the middle of win (positive: refd late)
*   td_ratio         pul's width at half swing over T_ref = 4 ns (the pump's T_d)
*   pul_rise_ps, pul_fall_ps            pul's edges
*   pul_skew_rise_ps, pul_skew_fall_ps  pulb's falling (rising) crossing minus pul's
*                    rising (falling) crossing: zero when the pair crosses together
*   rst_rise_ns, rst_fall_ns            rst_pac's edges
*   rst_gap_ns       rst_pac's rise minus pul's fall (positive: the reset follows pul)
*   rst_end_margin_ns  the next window's opening (4 ns + win_rise) minus rst_pac's fall
*   refbuf_delay_ps  ref_in to ref_buf, rising half-swing crossings
*   refbuf_rise_ps, refbuf_fall_ps      ref_buf 20-80 % edge times
*   refbuf_duty_pct  ref_buf high time over the period
*   wingen_iavg_ua, refbuf_iavg_ua      average supply current over 1.3 to 5.3 ns
*   vbn_op_v         vbn at the operating point
*   vbn_shift1_uv, vbn_shift2_uv        vbn at 0.9 ns and 4.9 ns (just before the first
*                    and the second reference edge) minus vbn_op_v (start-up check)
*   time_points      the transient's time points (for the run's cost)
*
* Figures of `signoff sim signoff/eclap.toml window --corner C --at temp=T -j 1` on
* commit 0fc2945 (schematic; the start-up check's present form gives the same figures,
* tt 25 C), and CPU time of each run (GNU time; one thread, 8 cores
* loaded by other simulations) against the former deck (9.2 ns at 1 ps, second cycle,
* commit 3438c5d, run in the same hour; at ss 125 C and ff -40 C ngspice on the former deck
* with the corner's header and measurements of both cycles added, outside signoff):
*                      tt                      ss                      ff
*   temp (C)     -40     25     125     -40     25     125     -40     25     125
*   width_ps    87.499 92.854 98.297 106.645 113.377 119.347 75.215 79.518 84.365
*     former    87.468 92.837 98.276 106.618 113.358 119.326 75.151 79.454 84.335
*   width_next_ps equal to width_ps at every point (to 0.001 ps)
*   td_ratio    0.2593 0.2565 0.2548  0.2992 0.2978 0.2949  0.2372 0.2335 0.2321
*   refd_off_ps  1.94   2.07   2.22    2.79   3.02   3.20    1.34   1.42   1.53
*   rst_end_margin_ns
*                1.444  1.396  1.335   1.261  1.206  1.142   1.506  1.514  1.471
*   CPU (s)      44     35     47      46     62     30      35     55     41
*     former     82     115    106     92     86     117     88     106    81
* In all 395 s against 874 s (45 %; the time points 4732 against 10005 a run). Against
* the former deck, width_ps moved by +0.017 to +0.064 ps, td_ratio by at most 9e-5,
* rst_end_margin_ns by at most 0.1 ps, wingen_iavg_ua by up to +0.22 % (ss, 125 C) and
* refbuf_iavg_ua by up to 0.17 %. The CPU time of one run varied by up to two times with the
* machine's load (ss at 25 and 125 C).

.param cwire=0.15f

* the supply as a number for the measurements (a node is also called vdd)
.csparam vsup={vdd}

* ---------------------------------------------------------------- supplies and bias
* vdd (DC) feeds the bias reference; vdl feeds the logic (refbuf, wingen, the ring
* input inverter, the APD) and is 0 V at the operating point, then ramps to vdd
vdd vdd 0 {vdd}
vdl vdl 0 pwl(0 0 100p {vdd})
xib vdd vbn vbp vdd 0 ibias
cbn vbn 0 20f
cbp vbp 0 20f

* ---------------------------------------------------------------- reference and refbuf
vref refs 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rref refs ref_in 200
cpad ref_in 0 10f
vmr vdl vdd_rb 0
xrb ref_in ref_buf vdd_rb 0 refbuf
* the logic's clock tree (stand-in)
clog ref_buf 0 28f

* ---------------------------------------------------------------- window generator
vmw vdl vdd_wg 0
xwg ref_buf vbn win refd pul pulb rst_pac vdd_wg vdd_wg 0 wingen
cpfd refd 0 1f
cpul pul 0 4f
cpulb pulb 0 4f
crst rst_pac 0 3f

* ---------------------------------------------------------------- APD as the load
vring rings 0 pulse(0 {vdd} 0 20p 20p 51.43p 142.857p)
rring rings ringi 1k
xri 0 vdl ringi ring INVx1_ASAP7_75t_R
xapd refd ring win up dn vdl 0 apd
cup up 0 2f
cdn dn 0 2f

* abstol: at -40 C the kit's models cannot meet the default 1 pA current tolerance and
* the time step collapses (docs/failures/refbuf-cold-timestep.md); 0.1 nA is 1e-5 of
* the microamps that set these timings. KLU gave the figures of Sparse (tt, 25 C: equal
* but for the last digit of the currents) in about the same time (92 s against 87 s).
* .save: only the vectors read below.
.options method=trap abstol=1e-10 klu
.save v(vbn) v(ref_in) v(ref_buf) v(win) v(refd) v(pul) v(pulb) v(rst_pac) i(vmw) i(vmr)
* no uic: the transient starts from the operating point (see the header)
.tran 1.25p 5.3n 0 1.25p

.control
run
let half = vsup/2
let lo = 0.2*vsup
let hi = 0.8*vsup
* first reference edge (1 ns) and its cycle for the figures; the second (5 ns) for the
* start-up check (its window only)
meas tran t_ref when v(ref_buf)=half rise=1 from=0.5n
meas tran t_in when v(ref_in)=half rise=1 from=0.5n
meas tran t_wr when v(win)=half rise=1 from=0.9n
meas tran t_wf when v(win)=half fall=1 from=$&t_wr
meas tran t_rd when v(refd)=half rise=1 from=0.9n
meas tran t_pr when v(pul)=half rise=1 from=0.9n
meas tran t_pf when v(pul)=half fall=1 from=$&t_pr
meas tran t_pbf when v(pulb)=half fall=1 from=0.9n
meas tran t_pbr when v(pulb)=half rise=1 from=$&t_pbf
meas tran t_sr when v(rst_pac)=half rise=1 from=$&t_pr
meas tran t_sf when v(rst_pac)=half fall=1 from=$&t_sr
meas tran t_rf when v(ref_buf)=half fall=1 from=$&t_ref
meas tran t_ref2 when v(ref_buf)=half rise=1 from=4.5n
meas tran t_wr2 when v(win)=half rise=1 from=4.9n
meas tran t_wf2 when v(win)=half fall=1 from=$&t_wr2
meas tran t_r20 when v(ref_buf)=lo rise=1 from=0.5n
meas tran t_r80 when v(ref_buf)=hi rise=1 from=0.5n
meas tran t_f80 when v(ref_buf)=hi fall=1 from=$&t_ref
meas tran t_f20 when v(ref_buf)=lo fall=1 from=$&t_ref
meas tran q_wg integ i(vmw) from=1.3n to=5.3n
meas tran q_rb integ i(vmr) from=1.3n to=5.3n
meas tran vbn_c1 find v(vbn) at=0.9n
meas tran vbn_c2 find v(vbn) at=4.9n
let vbn_op_v = v(vbn)[0]
let vbn_shift1_uv = (vbn_c1 - vbn_op_v)*1e6
let vbn_shift2_uv = (vbn_c2 - vbn_op_v)*1e6
let width_ps = (t_wf - t_wr)*1e12
let width_next_ps = (t_wf2 - t_wr2)*1e12
let win_rise_ps = (t_wr - t_ref)*1e12
let win_fall_ps = (t_wf - t_ref)*1e12
let refd_ps = (t_rd - t_ref)*1e12
let refd_off_ps = (t_rd - (t_wr + t_wf)/2)*1e12
let td_ratio = (t_pf - t_pr)/4e-9
let pul_rise_ps = (t_pr - t_ref)*1e12
let pul_fall_ps = (t_pf - t_ref)*1e12
let pul_skew_rise_ps = (t_pbf - t_pr)*1e12
let pul_skew_fall_ps = (t_pbr - t_pf)*1e12
let rst_rise_ns = (t_sr - t_ref)*1e9
let rst_fall_ns = (t_sf - t_ref)*1e9
let rst_gap_ns = (t_sr - t_pf)*1e9
let rst_end_margin_ns = (4e-9 + t_wr - t_sf)*1e9
let refbuf_delay_ps = (t_ref - t_in)*1e12
let refbuf_rise_ps = (t_r80 - t_r20)*1e12
let refbuf_fall_ps = (t_f20 - t_f80)*1e12
let refbuf_duty_pct = 100*(t_rf - t_ref)/(t_ref2 - t_ref)
let wingen_iavg_ua = q_wg/4e-9*1e6
let refbuf_iavg_ua = q_rb/4e-9*1e6
let time_points = length(time)
* start-up check: the first window must equal the second; else, or if either is missing,
* no width_ps (the row fails). startup_ok stays 0 if a vector is missing.
let startup_ok = 0
let startup_diff_ps = width_next_ps - width_ps
let startup_ok = abs(startup_diff_ps) le 0.01
if startup_ok
  echo "width_ps = $&width_ps"
else
  echo "start-up check failed: the second window differs from the first by $&startup_diff_ps ps"
end
echo "width_next_ps = $&width_next_ps"
echo "win_rise_ps = $&win_rise_ps"
echo "win_fall_ps = $&win_fall_ps"
echo "refd_ps = $&refd_ps"
echo "refd_off_ps = $&refd_off_ps"
echo "td_ratio = $&td_ratio"
echo "pul_rise_ps = $&pul_rise_ps"
echo "pul_fall_ps = $&pul_fall_ps"
echo "pul_skew_rise_ps = $&pul_skew_rise_ps"
echo "pul_skew_fall_ps = $&pul_skew_fall_ps"
echo "rst_rise_ns = $&rst_rise_ns"
echo "rst_fall_ns = $&rst_fall_ns"
echo "rst_gap_ns = $&rst_gap_ns"
echo "rst_end_margin_ns = $&rst_end_margin_ns"
echo "refbuf_delay_ps = $&refbuf_delay_ps"
echo "refbuf_rise_ps = $&refbuf_rise_ps"
echo "refbuf_fall_ps = $&refbuf_fall_ps"
echo "refbuf_duty_pct = $&refbuf_duty_pct"
echo "wingen_iavg_ua = $&wingen_iavg_ua"
echo "refbuf_iavg_ua = $&refbuf_iavg_ua"
echo "vbn_op_v = $&vbn_op_v"
echo "vbn_shift1_uv = $&vbn_shift1_uv"
echo "vbn_shift2_uv = $&vbn_shift2_uv"
echo "time_points = $&time_points"
.endc
.end
