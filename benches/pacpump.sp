Eclap PAC and pump bench: charge per cycle into icp against the up/dn pulse-width difference, gain per code, offsets over the control window
* Blocks: ibias (vbn, vbp), pac, pump, as transistors with estimated wire loads.
* Drive, as in the loop: up and dn as the APD makes them (the later edge at
* refd, 55 ps after the reference edge, both ending t_rst = 30 ps after it, so the
* wider pulse is t_rst + |dt|, dt = up width - dn width); pul high 0.3 ns to 1.34 ns
* and rst_pac high 1.5 ns to 2.5 ns after each reference edge; period 4 ns. Every
* input comes from an ideal pulse source through two kit inverters (real edges and
* source impedance); the gain code through two kit inverters too. vp and vn are
* loaded by the pump (its track-and-hold gates). icp is held by an ideal source,
* the stand-in for the loop filter (whose node moves by well under a millivolt a
* cycle at lock), at 0.35 V and at the ends of the ring's control window, 0.20 V
* and 0.50 V.
* Each case runs four cycles and is measured on the fourth; q_prev, the charge of
* the third, shows how far a case still is from its periodic state (the pump's
* track and hold carries about 9 % of one cycle's input level into the next).
* A second pump, xprb, with DC inputs and pul held high, gives the pump's DC up
* current and transconductance at the measured V_lock, with its other input at
* 0.15 V (where it passes under 0.5 % of the locked current; at 0 V its idle paths
* float and the operating point fails at ff). Between cases both inputs sit at 0.3 V.
* Figures (schematic, estimated wire loads):
*   vlock_v, vlock_v_gK      vp at equal 30 ps pulses (held value), code K
*   vp_max_v, vp_max_v_gK    vp at dt = +50 ps
*   qcyc_fc_dtX              charge into icp in one cycle at dt = X ps (code 16)
*   gt_na_ps_gK              G_t = d(average pump current)/d(dt), dt = -10..+10 ps,
*                            codes 0, 8, 12, 15, 16, 20, 24 and 31 (the table of gain
*                            by code that the gain trim holds, model/loop_gain.py)
*   kpac_mv_ps_gK            K_PAC = d(vp)/d(up width), 30 to 40 ps
*   ilock_ua_gK, gm_us_gK    DC up current and dI/dV of the pump at V_lock
*   gt_calc_na_ps_gK         g_m x K_PAC x T_d/T_ref, from the three above
*   gt_na_ps_g16_vNN         G_t at code 16 with icp = 0.NN V (0.20, 0.50)
*   offset_ps_vNN            net charge at dt = 0 over G_t T_ref, icp = 0.NN V;
*                            positive: the loop settles at dt = -offset
*   pac_uw, pump_uw          average power from the blocks' own supplies, code 16
.param cwire=0.15f
.param trst=30p tlate=0.155n tper=4n dtp=0 vic=0.35
.param gv0=0 gv1=0 gv2=0 gv3=0 gv4=1
.param tr=15p vpr=0.3 vnr=0.3
.param wu={trst+max(dtp,0)} wd={trst+max(-dtp,0)}
vsup vdd 0 {vdd}
vpac vddp 0 {vdd}
vpmp vddq 0 {vdd}
vprs vddr 0 {vdd}
xib vdd vbn vbp vdd 0 ibias
* ---- up and dn: both fall t_rst after the later rising edge
vsu su0 0 pulse(0 {vdd} {tlate+trst-wu-tr/2} {tr} {tr} {wu-tr} {tper})
vsd sd0 0 pulse(0 {vdd} {tlate+trst-wd-tr/2} {tr} {tr} {wd-tr} {tper})
xbu1 0 vdd su0 su1 INVx2_ASAP7_75t_R
xbu2 0 vdd su1 up INVx2_ASAP7_75t_R
xbd1 0 vdd sd0 sd1 INVx2_ASAP7_75t_R
xbd2 0 vdd sd1 dn INVx2_ASAP7_75t_R
* ---- pump window pul / pulb (0.4 ns to 1.44 ns), PAC reset (1.6 ns to 2.6 ns)
vsp sp0 0 pulse(0 {vdd} {0.4n-tr/2} {tr} {tr} {1.04n-tr} {tper})
vspb spb0 0 pulse({vdd} 0 {0.4n-tr/2} {tr} {tr} {1.04n-tr} {tper})
vsr sr0 0 pulse(0 {vdd} {1.6n-tr/2} {tr} {tr} {1n-tr} {tper})
xbp1 0 vdd sp0 sp1 INVx2_ASAP7_75t_R
xbp2 0 vdd sp1 pul INVx2_ASAP7_75t_R
xbq1 0 vdd spb0 spb1 INVx2_ASAP7_75t_R
xbq2 0 vdd spb1 pulb INVx2_ASAP7_75t_R
xbr1 0 vdd sr0 sr1 INVx1_ASAP7_75t_R
xbr2 0 vdd sr1 rstp INVx1_ASAP7_75t_R
* ---- gain code, static, through kit inverters
vg0 c0 0 {gv0*vdd}
vg1 c1 0 {gv1*vdd}
vg2 c2 0 {gv2*vdd}
vg3 c3 0 {gv3*vdd}
vg4 c4 0 {gv4*vdd}
xc0 0 vdd c0 c0b INVx1_ASAP7_75t_R
xc1 0 vdd c1 c1b INVx1_ASAP7_75t_R
xc2 0 vdd c2 c2b INVx1_ASAP7_75t_R
xc3 0 vdd c3 c3b INVx1_ASAP7_75t_R
xc4 0 vdd c4 c4b INVx1_ASAP7_75t_R
xd0 0 vdd c0b g0 INVx1_ASAP7_75t_R
xd1 0 vdd c1b g1 INVx1_ASAP7_75t_R
xd2 0 vdd c2b g2 INVx1_ASAP7_75t_R
xd3 0 vdd c3b g3 INVx1_ASAP7_75t_R
xd4 0 vdd c4b g4 INVx1_ASAP7_75t_R
* ---- the blocks under test
xpac up dn rstp g0 g1 g2 g3 g4 vbp vp vn vddp 0 pac
xpmp vp vn pul pulb icp vbn vddq 0 pump
vicp icp 0 {vic}
* ---- DC probe pump
vpr0 pr 0 {vpr}
vnr0 nr 0 {vnr}
xprb pr nr vddr 0 icpr vbn vddr 0 pump
vicr icpr 0 0.35
* wire loads of the bench's own nets
cw1 up 0 {cwire}
cw2 dn 0 {cwire}
cw3 pul 0 {cwire}
cw4 pulb 0 {cwire}
cw5 rstp 0 {cwire}
.options method=trap
.control
* keep only what the figures use (34 transients)
save v(vp) v(vn) i(vicp) i(vpac) i(vpmp) v(vddp) i(vicr)
* ---- G_t by code first (dt -10 and +10 ps, icp 0.35 V), each code's figure as soon as it is measured
* ---- code 0, icp 0.35 V, dt -10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=0
alterparam vic=0.35
alterparam dtp=-10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g0_v35_m10 = $&q_c
set vp_g0_v35_m10 = $&vp_h
set vn_g0_v35_m10 = $&vn_h
set pp_g0_v35_m10 = $&ppac
set pq_g0_v35_m10 = $&ppmp
echo "case g0_v35_m10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 0, icp 0.35 V, dt 10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=0
alterparam vic=0.35
alterparam dtp=10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g0_v35_p10 = $&q_c
set vp_g0_v35_p10 = $&vp_h
set vn_g0_v35_p10 = $&vn_h
set pp_g0_v35_p10 = $&ppac
set pq_g0_v35_p10 = $&ppmp
echo "case g0_v35_p10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
let gt0 = ($q_g0_v35_p10 - ($q_g0_v35_m10))/20e-12/4e-09*1e-3
echo "gt_na_ps_g0 = $&gt0"
* ---- code 8, icp 0.35 V, dt -10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=1
alterparam gv4=0
alterparam vic=0.35
alterparam dtp=-10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
set q_g8_v35_m10 = $&q_c
echo "case g8_v35_m10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 8, icp 0.35 V, dt 10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=1
alterparam gv4=0
alterparam vic=0.35
alterparam dtp=10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
set q_g8_v35_p10 = $&q_c
echo "case g8_v35_p10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
let gt8 = ($q_g8_v35_p10 - ($q_g8_v35_m10))/20e-12/4e-09*1e-3
echo "gt_na_ps_g8 = $&gt8"
* ---- code 12, icp 0.35 V, dt -10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=1
alterparam gv3=1
alterparam gv4=0
alterparam vic=0.35
alterparam dtp=-10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
set q_g12_v35_m10 = $&q_c
echo "case g12_v35_m10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 12, icp 0.35 V, dt 10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=1
alterparam gv3=1
alterparam gv4=0
alterparam vic=0.35
alterparam dtp=10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
set q_g12_v35_p10 = $&q_c
echo "case g12_v35_p10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
let gt12 = ($q_g12_v35_p10 - ($q_g12_v35_m10))/20e-12/4e-09*1e-3
echo "gt_na_ps_g12 = $&gt12"
* ---- code 15, icp 0.35 V, dt -10 ps
alterparam gv0=1
alterparam gv1=1
alterparam gv2=1
alterparam gv3=1
alterparam gv4=0
alterparam vic=0.35
alterparam dtp=-10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
set q_g15_v35_m10 = $&q_c
echo "case g15_v35_m10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 15, icp 0.35 V, dt 10 ps
alterparam gv0=1
alterparam gv1=1
alterparam gv2=1
alterparam gv3=1
alterparam gv4=0
alterparam vic=0.35
alterparam dtp=10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
set q_g15_v35_p10 = $&q_c
echo "case g15_v35_p10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
let gt15 = ($q_g15_v35_p10 - ($q_g15_v35_m10))/20e-12/4e-09*1e-3
echo "gt_na_ps_g15 = $&gt15"
* ---- code 16, icp 0.35 V, dt -10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=-10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v35_m10 = $&q_c
set vp_g16_v35_m10 = $&vp_h
set vn_g16_v35_m10 = $&vn_h
set pp_g16_v35_m10 = $&ppac
set pq_g16_v35_m10 = $&ppmp
echo "case g16_v35_m10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 16, icp 0.35 V, dt 10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v35_p10 = $&q_c
set vp_g16_v35_p10 = $&vp_h
set vn_g16_v35_p10 = $&vn_h
set pp_g16_v35_p10 = $&ppac
set pq_g16_v35_p10 = $&ppmp
echo "case g16_v35_p10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
let gt16 = ($q_g16_v35_p10 - ($q_g16_v35_m10))/20e-12/4e-09*1e-3
echo "gt_na_ps_g16 = $&gt16"
* ---- code 20, icp 0.35 V, dt -10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=1
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=-10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
set q_g20_v35_m10 = $&q_c
echo "case g20_v35_m10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 20, icp 0.35 V, dt 10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=1
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
set q_g20_v35_p10 = $&q_c
echo "case g20_v35_p10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
let gt20 = ($q_g20_v35_p10 - ($q_g20_v35_m10))/20e-12/4e-09*1e-3
echo "gt_na_ps_g20 = $&gt20"
* ---- code 24, icp 0.35 V, dt -10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=1
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=-10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
set q_g24_v35_m10 = $&q_c
echo "case g24_v35_m10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 24, icp 0.35 V, dt 10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=1
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
set q_g24_v35_p10 = $&q_c
echo "case g24_v35_p10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
let gt24 = ($q_g24_v35_p10 - ($q_g24_v35_m10))/20e-12/4e-09*1e-3
echo "gt_na_ps_g24 = $&gt24"
* ---- code 31, icp 0.35 V, dt -10 ps
alterparam gv0=1
alterparam gv1=1
alterparam gv2=1
alterparam gv3=1
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=-10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g31_v35_m10 = $&q_c
set vp_g31_v35_m10 = $&vp_h
set vn_g31_v35_m10 = $&vn_h
set pp_g31_v35_m10 = $&ppac
set pq_g31_v35_m10 = $&ppmp
echo "case g31_v35_m10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 31, icp 0.35 V, dt 10 ps
alterparam gv0=1
alterparam gv1=1
alterparam gv2=1
alterparam gv3=1
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g31_v35_p10 = $&q_c
set vp_g31_v35_p10 = $&vp_h
set vn_g31_v35_p10 = $&vn_h
set pp_g31_v35_p10 = $&ppac
set pq_g31_v35_p10 = $&ppmp
echo "case g31_v35_p10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
let gt31 = ($q_g31_v35_p10 - ($q_g31_v35_m10))/20e-12/4e-09*1e-3
echo "gt_na_ps_g31 = $&gt31"
* ---- the transfer curve at code 16, the locked levels and offsets
* ---- code 16, icp 0.35 V, dt -40 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=-40e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v35_m40 = $&q_c
set vp_g16_v35_m40 = $&vp_h
set vn_g16_v35_m40 = $&vn_h
set pp_g16_v35_m40 = $&ppac
set pq_g16_v35_m40 = $&ppmp
echo "case g16_v35_m40: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 16, icp 0.35 V, dt -30 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=-30e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v35_m30 = $&q_c
set vp_g16_v35_m30 = $&vp_h
set vn_g16_v35_m30 = $&vn_h
set pp_g16_v35_m30 = $&ppac
set pq_g16_v35_m30 = $&ppmp
echo "case g16_v35_m30: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 16, icp 0.35 V, dt -20 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=-20e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v35_m20 = $&q_c
set vp_g16_v35_m20 = $&vp_h
set vn_g16_v35_m20 = $&vn_h
set pp_g16_v35_m20 = $&ppac
set pq_g16_v35_m20 = $&ppmp
echo "case g16_v35_m20: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 16, icp 0.35 V, dt 0 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=0e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v35_p0 = $&q_c
set vp_g16_v35_p0 = $&vp_h
set vn_g16_v35_p0 = $&vn_h
set pp_g16_v35_p0 = $&ppac
set pq_g16_v35_p0 = $&ppmp
echo "case g16_v35_p0: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
set vlk = $&vp_h
alterparam vpr=$vlk
alterparam vnr=0.15
reset
op
let ir = i(vicr)
set iu_g16_v35_p0 = $&ir
let vpx = $vlk + 5m
alterparam vpr=$&vpx
alterparam vnr=0.15
reset
op
let ir = i(vicr)
set iu5_g16_v35_p0 = $&ir
alterparam vpr=0.15
alterparam vnr=$vlk
reset
op
let ir = i(vicr)
set id_g16_v35_p0 = $&ir
alterparam vpr=0.3
alterparam vnr=0.3
* ---- code 16, icp 0.35 V, dt 20 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=20e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v35_p20 = $&q_c
set vp_g16_v35_p20 = $&vp_h
set vn_g16_v35_p20 = $&vn_h
set pp_g16_v35_p20 = $&ppac
set pq_g16_v35_p20 = $&ppmp
echo "case g16_v35_p20: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 16, icp 0.35 V, dt 30 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=30e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v35_p30 = $&q_c
set vp_g16_v35_p30 = $&vp_h
set vn_g16_v35_p30 = $&vn_h
set pp_g16_v35_p30 = $&ppac
set pq_g16_v35_p30 = $&ppmp
echo "case g16_v35_p30: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 16, icp 0.35 V, dt 40 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=40e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v35_p40 = $&q_c
set vp_g16_v35_p40 = $&vp_h
set vn_g16_v35_p40 = $&vn_h
set pp_g16_v35_p40 = $&ppac
set pq_g16_v35_p40 = $&ppmp
echo "case g16_v35_p40: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 16, icp 0.35 V, dt 50 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=50e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v35_p50 = $&q_c
set vp_g16_v35_p50 = $&vp_h
set vn_g16_v35_p50 = $&vn_h
set pp_g16_v35_p50 = $&ppac
set pq_g16_v35_p50 = $&ppmp
echo "case g16_v35_p50: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 0, icp 0.35 V, dt 0 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=0
alterparam vic=0.35
alterparam dtp=0e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g0_v35_p0 = $&q_c
set vp_g0_v35_p0 = $&vp_h
set vn_g0_v35_p0 = $&vn_h
set pp_g0_v35_p0 = $&ppac
set pq_g0_v35_p0 = $&ppmp
echo "case g0_v35_p0: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
set vlk = $&vp_h
alterparam vpr=$vlk
alterparam vnr=0.15
reset
op
let ir = i(vicr)
set iu_g0_v35_p0 = $&ir
let vpx = $vlk + 5m
alterparam vpr=$&vpx
alterparam vnr=0.15
reset
op
let ir = i(vicr)
set iu5_g0_v35_p0 = $&ir
alterparam vpr=0.15
alterparam vnr=$vlk
reset
op
let ir = i(vicr)
set id_g0_v35_p0 = $&ir
alterparam vpr=0.3
alterparam vnr=0.3
* ---- code 0, icp 0.35 V, dt 50 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=0
alterparam vic=0.35
alterparam dtp=50e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g0_v35_p50 = $&q_c
set vp_g0_v35_p50 = $&vp_h
set vn_g0_v35_p50 = $&vn_h
set pp_g0_v35_p50 = $&ppac
set pq_g0_v35_p50 = $&ppmp
echo "case g0_v35_p50: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 31, icp 0.35 V, dt 0 ps
alterparam gv0=1
alterparam gv1=1
alterparam gv2=1
alterparam gv3=1
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=0e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g31_v35_p0 = $&q_c
set vp_g31_v35_p0 = $&vp_h
set vn_g31_v35_p0 = $&vn_h
set pp_g31_v35_p0 = $&ppac
set pq_g31_v35_p0 = $&ppmp
echo "case g31_v35_p0: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
set vlk = $&vp_h
alterparam vpr=$vlk
alterparam vnr=0.15
reset
op
let ir = i(vicr)
set iu_g31_v35_p0 = $&ir
let vpx = $vlk + 5m
alterparam vpr=$&vpx
alterparam vnr=0.15
reset
op
let ir = i(vicr)
set iu5_g31_v35_p0 = $&ir
alterparam vpr=0.15
alterparam vnr=$vlk
reset
op
let ir = i(vicr)
set id_g31_v35_p0 = $&ir
alterparam vpr=0.3
alterparam vnr=0.3
* ---- code 31, icp 0.35 V, dt 50 ps
alterparam gv0=1
alterparam gv1=1
alterparam gv2=1
alterparam gv3=1
alterparam gv4=1
alterparam vic=0.35
alterparam dtp=50e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g31_v35_p50 = $&q_c
set vp_g31_v35_p50 = $&vp_h
set vn_g31_v35_p50 = $&vn_h
set pp_g31_v35_p50 = $&ppac
set pq_g31_v35_p50 = $&ppmp
echo "case g31_v35_p50: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 16, icp 0.2 V, dt -10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.2
alterparam dtp=-10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v20_m10 = $&q_c
set vp_g16_v20_m10 = $&vp_h
set vn_g16_v20_m10 = $&vn_h
set pp_g16_v20_m10 = $&ppac
set pq_g16_v20_m10 = $&ppmp
echo "case g16_v20_m10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 16, icp 0.2 V, dt 0 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.2
alterparam dtp=0e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v20_p0 = $&q_c
set vp_g16_v20_p0 = $&vp_h
set vn_g16_v20_p0 = $&vn_h
set pp_g16_v20_p0 = $&ppac
set pq_g16_v20_p0 = $&ppmp
echo "case g16_v20_p0: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 16, icp 0.2 V, dt 10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.2
alterparam dtp=10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v20_p10 = $&q_c
set vp_g16_v20_p10 = $&vp_h
set vn_g16_v20_p10 = $&vn_h
set pp_g16_v20_p10 = $&ppac
set pq_g16_v20_p10 = $&ppmp
echo "case g16_v20_p10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 16, icp 0.5 V, dt -10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.5
alterparam dtp=-10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v50_m10 = $&q_c
set vp_g16_v50_m10 = $&vp_h
set vn_g16_v50_m10 = $&vn_h
set pp_g16_v50_m10 = $&ppac
set pq_g16_v50_m10 = $&ppmp
echo "case g16_v50_m10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 16, icp 0.5 V, dt 0 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.5
alterparam dtp=0e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v50_p0 = $&q_c
set vp_g16_v50_p0 = $&vp_h
set vn_g16_v50_p0 = $&vn_h
set pp_g16_v50_p0 = $&ppac
set pq_g16_v50_p0 = $&ppmp
echo "case g16_v50_p0: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- code 16, icp 0.5 V, dt 10 ps
alterparam gv0=0
alterparam gv1=0
alterparam gv2=0
alterparam gv3=0
alterparam gv4=1
alterparam vic=0.5
alterparam dtp=10e-12
reset
tran 1p 16.2n 0 1p
meas tran q_c integ i(vicp) from=12n to=16n
meas tran q_c3 integ i(vicp) from=8n to=12n
meas tran vp_h find v(vp) at=13.2n
meas tran vn_h find v(vn) at=13.2n
meas tran ep integ i(vpac) from=12n to=16n
meas tran eqp integ i(vpmp) from=12n to=16n
meas tran vs find v(vddp) at=12n
let ppac = -ep*vs/4n
let ppmp = -eqp*vs/4n
set q_g16_v50_p10 = $&q_c
set vp_g16_v50_p10 = $&vp_h
set vn_g16_v50_p10 = $&vn_h
set pp_g16_v50_p10 = $&ppac
set pq_g16_v50_p10 = $&ppmp
echo "case g16_v50_p10: q = $&q_c, q_prev = $&q_c3, vp = $&vp_h, vn = $&vn_h"
* ---- figures
let x = $q_g16_v35_m40*1e15
echo "qcyc_fc_dtm40 = $&x"
let x = $q_g16_v35_m30*1e15
echo "qcyc_fc_dtm30 = $&x"
let x = $q_g16_v35_m20*1e15
echo "qcyc_fc_dtm20 = $&x"
let x = $q_g16_v35_m10*1e15
echo "qcyc_fc_dtm10 = $&x"
let x = $q_g16_v35_p0*1e15
echo "qcyc_fc_dtp0 = $&x"
let x = $q_g16_v35_p10*1e15
echo "qcyc_fc_dtp10 = $&x"
let x = $q_g16_v35_p20*1e15
echo "qcyc_fc_dtp20 = $&x"
let x = $q_g16_v35_p30*1e15
echo "qcyc_fc_dtp30 = $&x"
let x = $q_g16_v35_p40*1e15
echo "qcyc_fc_dtp40 = $&x"
let kp0 = ($vp_g0_v35_p10 - $vp_g0_v35_p0)/10e-12
let x = kp0*1e-9
echo "kpac_mv_ps_g0 = $&x"
let gm0 = ($iu5_g0_v35_p0 - $iu_g0_v35_p0)/5m
let x = gm0*1e6
echo "gm_us_g0 = $&x"
let x = $iu_g0_v35_p0*1e6
echo "ilock_ua_g0 = $&x"
let x = -$id_g0_v35_p0*1e6
echo "idn_lock_ua_g0 = $&x"
let x = gm0*kp0*1.04n/4e-09*1e-3
echo "gt_calc_na_ps_g0 = $&x"
let x = $vp_g0_v35_p0
echo "vlock_v_g0 = $&x"
let x = $vp_g0_v35_p50
echo "vp_max_v_g0 = $&x"
let kp16 = ($vp_g16_v35_p10 - $vp_g16_v35_p0)/10e-12
let x = kp16*1e-9
echo "kpac_mv_ps_g16 = $&x"
let gm16 = ($iu5_g16_v35_p0 - $iu_g16_v35_p0)/5m
let x = gm16*1e6
echo "gm_us_g16 = $&x"
let x = $iu_g16_v35_p0*1e6
echo "ilock_ua_g16 = $&x"
let x = -$id_g16_v35_p0*1e6
echo "idn_lock_ua_g16 = $&x"
let x = gm16*kp16*1.04n/4e-09*1e-3
echo "gt_calc_na_ps_g16 = $&x"
let x = $vp_g16_v35_p0
echo "vlock_v_g16 = $&x"
let x = $vp_g16_v35_p50
echo "vp_max_v_g16 = $&x"
let kp31 = ($vp_g31_v35_p10 - $vp_g31_v35_p0)/10e-12
let x = kp31*1e-9
echo "kpac_mv_ps_g31 = $&x"
let gm31 = ($iu5_g31_v35_p0 - $iu_g31_v35_p0)/5m
let x = gm31*1e6
echo "gm_us_g31 = $&x"
let x = $iu_g31_v35_p0*1e6
echo "ilock_ua_g31 = $&x"
let x = -$id_g31_v35_p0*1e6
echo "idn_lock_ua_g31 = $&x"
let x = gm31*kp31*1.04n/4e-09*1e-3
echo "gt_calc_na_ps_g31 = $&x"
let x = $vp_g31_v35_p0
echo "vlock_v_g31 = $&x"
let x = $vp_g31_v35_p50
echo "vp_max_v_g31 = $&x"
let x = $vp_g16_v35_p0
echo "vlock_v = $&x"
let x = $vp_g16_v35_p50
echo "vp_max_v = $&x"
let gtv = ($q_g16_v20_p10 - ($q_g16_v20_m10))/20e-12/4e-09
let x = $q_g16_v20_p0/gtv/4e-09*1e12
echo "offset_ps_v20 = $&x"
let gtv = ($q_g16_v35_p10 - ($q_g16_v35_m10))/20e-12/4e-09
let x = $q_g16_v35_p0/gtv/4e-09*1e12
echo "offset_ps_v35 = $&x"
let gtv = ($q_g16_v50_p10 - ($q_g16_v50_m10))/20e-12/4e-09
let x = $q_g16_v50_p0/gtv/4e-09*1e12
echo "offset_ps_v50 = $&x"
let x = ($q_g16_v20_p10 - ($q_g16_v20_m10))/20e-12/4e-09*1e-3
echo "gt_na_ps_g16_v20 = $&x"
let x = ($q_g16_v50_p10 - ($q_g16_v50_m10))/20e-12/4e-09*1e-3
echo "gt_na_ps_g16_v50 = $&x"
let x = $pp_g16_v35_p0*1e6
echo "pac_uw = $&x"
let x = $pq_g16_v35_p0*1e6
echo "pump_uw = $&x"
let x = $pp_g31_v35_p0*1e6
echo "pac_uw_g31 = $&x"
.endc
.end
