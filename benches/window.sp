Eclap window bench: reference buffer, window generator and APD timing over one reference cycle
*
* Run: signoff sim signoff/eclap.toml window --corner tt (ss, ff; --at temp=-40 or
* temp=125 for the row's temperatures). Schematic: transistors with estimated wire
* loads ({cwire} on every local net).
*
* What is simulated. The 250 MHz reference, a 0-to-vdd square with 50 ps edges and a
* 50 % duty cycle, enters refbuf through a 200 ohm source resistance and 10 fF of pad
* capacitance. ref_buf drives wingen and a 28 fF stand-in for the logic's clock tree
* (about 30 fF on ref_buf in all, with wingen's inputs). wingen's vc is vbn of the
* real bias reference (cell ibias, en tied to vdd, 20 fF on each output standing in for
* the mirror gates of the other blocks). Its outputs carry their real next stage or a
* stated stand-in: win and refd drive the APD (cell apd); refd also drives 1 fF
* standing in for the aid PFD's input; pul and pulb 4 fF each (the pump's steering
* switch gates), rst_pac 3 fF (the PAC's reset devices); the APD's up and dn 2 fF each
* (the PAC's charge switches). The APD's ring input is a real 7 GHz clock: an ideal
* 0-to-vdd square with 20 ps edges through 1 kohm into a kit inverter (INVx1).
*
* Start-up. The supply ramps from 0 in 100 ps and the transient starts from zero (uic),
* as the kit's models make the DC operating point of these blocks fail to converge at
* -40 C. The bias reference starts within about 6 ns; figures are taken on the
* reference edge at 14 ns (the fourth), with the third (10 ns) for a settling check.
*
* Figures (times from the rising half-swing crossing of ref_buf; half swing = vdd/2):
*   width_ps         win's width at half swing (row window_width, at most 142.85 ps)
*   width_prev_ps    the same one cycle earlier (start-up check: equal to width_ps)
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
*   wingen_iavg_ua, refbuf_iavg_ua      average supply current over the cycle

.param cwire=0.15f

* ---------------------------------------------------------------- supplies and bias
vdd vdd 0 pwl(0 0 100p {vdd})
xib vdd vbn vbp vdd 0 ibias
cbn vbn 0 20f
cbp vbp 0 20f

* ---------------------------------------------------------------- reference and refbuf
vref refs 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
rref refs ref_in 200
cpad ref_in 0 10f
vmr vdd vdd_rb 0
xrb ref_in ref_buf vdd_rb 0 refbuf
* the logic's clock tree (stand-in)
clog ref_buf 0 28f

* ---------------------------------------------------------------- window generator
vmw vdd vdd_wg 0
xwg ref_buf vbn win refd pul pulb rst_pac vdd_wg 0 wingen
cpfd refd 0 1f
cpul pul 0 4f
cpulb pulb 0 4f
crst rst_pac 0 3f

* ---------------------------------------------------------------- APD as the load
vring rings 0 pulse(0 {vdd} 0 20p 20p 51.43p 142.857p)
rring rings ringi 1k
xri 0 vdd ringi ring INVx1_ASAP7_75t_R
xapd refd ring win up dn vdd 0 apd
cup up 0 2f
cdn dn 0 2f

.options method=trap
.tran 0.5p 18.2n 0 0.5p uic

.control
run
let half = vdd/2
let lo = 0.2*vdd
let hi = 0.8*vdd
* fourth reference edge (14 ns) and the one before it (10 ns)
meas tran t_ref when v(ref_buf)=half rise=1 from=13.5n
meas tran t_in when v(ref_in)=half rise=1 from=13.5n
meas tran t_wr when v(win)=half rise=1 from=13.9n
meas tran t_wf when v(win)=half fall=1 from=13.9n
meas tran t_rd when v(refd)=half rise=1 from=13.9n
meas tran t_pr when v(pul)=half rise=1 from=13.9n
meas tran t_pf when v(pul)=half fall=1 from=13.9n
meas tran t_pbf when v(pulb)=half fall=1 from=13.9n
meas tran t_pbr when v(pulb)=half rise=1 from=13.9n
meas tran t_sr when v(rst_pac)=half rise=1 from=13.9n
meas tran t_sf when v(rst_pac)=half fall=1 from=13.9n
meas tran t_rf when v(ref_buf)=half fall=1 from=13.9n
meas tran t_ref2 when v(ref_buf)=half rise=1 from=16.5n
meas tran t_wr3 when v(win)=half rise=1 from=9.9n
meas tran t_wf3 when v(win)=half fall=1 from=9.9n
meas tran t_r20 when v(ref_buf)=lo rise=1 from=13.5n
meas tran t_r80 when v(ref_buf)=hi rise=1 from=13.5n
meas tran t_f80 when v(ref_buf)=hi fall=1 from=13.9n
meas tran t_f20 when v(ref_buf)=lo fall=1 from=13.9n
meas tran q_wg integ i(vmw) from=13.9n to=17.9n
meas tran q_rb integ i(vmr) from=13.9n to=17.9n
let width_ps = (t_wf - t_wr)*1e12
let width_prev_ps = (t_wf3 - t_wr3)*1e12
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
echo "width_ps = $&width_ps"
echo "width_prev_ps = $&width_prev_ps"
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
.endc
.end
