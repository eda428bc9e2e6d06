* apd (header to come)

.subckt apd ref_buf ring win up dn vdd vss
* input gates: a = NOT(in AND (win OR wd2b)), an OAI21; the input is blocked from the window's close until the hold has begun
Nn_ar_0 a_r ref_buf ar_s vss nmos_rvt l=20n nfin=2
Nn_ar_1 ar_s win vss vss nmos_rvt l=20n nfin=2
Nn_ar_2 ar_s wd2b vss vss nmos_rvt l=20n nfin=2
Np_ar_0 a_r ref_buf vdd vdd pmos_rvt l=20n nfin=2
Np_ar_1 a_r win ar_t vdd pmos_rvt l=20n nfin=2
Np_ar_2 ar_t wd2b vdd vdd pmos_rvt l=20n nfin=2
Nn_av_0 a_v ring av_s vss nmos_rvt l=20n nfin=2
Nn_av_1 av_s win vss vss nmos_rvt l=20n nfin=2
Nn_av_2 av_s wd2b vss vss nmos_rvt l=20n nfin=2
Np_av_0 a_v ring vdd vdd pmos_rvt l=20n nfin=2
Np_av_1 a_v win av_t vdd pmos_rvt l=20n nfin=2
Np_av_2 av_t wd2b vdd vdd pmos_rvt l=20n nfin=2
* PFD side r: b = NAND(a, q), q = NAND(b, c, rx) is the active-low output, c/e the arming latch
Nn_br_0 b_r a_r br_s1 vss nmos_rvt l=20n nfin=3
Np_br_0 b_r a_r vdd vdd pmos_rvt l=20n nfin=3
Nn_br_1 br_s1 q_r vss vss nmos_rvt l=20n nfin=3
Np_br_1 b_r q_r vdd vdd pmos_rvt l=20n nfin=3
Nn_qr_0 q_r b_r qr_s1 vss nmos_rvt l=20n nfin=4
Np_qr_0 q_r b_r vdd vdd pmos_rvt l=20n nfin=3
Nn_qr_1 qr_s1 c_r qr_s2 vss nmos_rvt l=20n nfin=4
Np_qr_1 q_r c_r vdd vdd pmos_rvt l=20n nfin=3
Nn_qr_2 qr_s2 rx vss vss nmos_rvt l=20n nfin=4
Np_qr_2 q_r rx vdd vdd pmos_rvt l=20n nfin=3
Nn_cr_0 c_r b_r cr_s1 vss nmos_rvt l=20n nfin=2
Np_cr_0 c_r b_r vdd vdd pmos_rvt l=20n nfin=2
Nn_cr_1 cr_s1 e_r vss vss nmos_rvt l=20n nfin=2
Np_cr_1 c_r e_r vdd vdd pmos_rvt l=20n nfin=2
Nn_er_0 e_r c_r er_s1 vss nmos_rvt l=20n nfin=2
Np_er_0 e_r c_r vdd vdd pmos_rvt l=20n nfin=2
Nn_er_1 er_s1 rx vss vss nmos_rvt l=20n nfin=2
Np_er_1 e_r rx vdd vdd pmos_rvt l=20n nfin=2
* PFD side v: b = NAND(a, q), q = NAND(b, c, rx) is the active-low output, c/e the arming latch
Nn_bv_0 b_v a_v bv_s1 vss nmos_rvt l=20n nfin=3
Np_bv_0 b_v a_v vdd vdd pmos_rvt l=20n nfin=3
Nn_bv_1 bv_s1 q_v vss vss nmos_rvt l=20n nfin=3
Np_bv_1 b_v q_v vdd vdd pmos_rvt l=20n nfin=3
Nn_qv_0 q_v b_v qv_s1 vss nmos_rvt l=20n nfin=4
Np_qv_0 q_v b_v vdd vdd pmos_rvt l=20n nfin=3
Nn_qv_1 qv_s1 c_v qv_s2 vss nmos_rvt l=20n nfin=4
Np_qv_1 q_v c_v vdd vdd pmos_rvt l=20n nfin=3
Nn_qv_2 qv_s2 rx vss vss nmos_rvt l=20n nfin=4
Np_qv_2 q_v rx vdd vdd pmos_rvt l=20n nfin=3
Nn_cv_0 c_v b_v cv_s1 vss nmos_rvt l=20n nfin=2
Np_cv_0 c_v b_v vdd vdd pmos_rvt l=20n nfin=2
Nn_cv_1 cv_s1 e_v vss vss nmos_rvt l=20n nfin=2
Np_cv_1 c_v e_v vdd vdd pmos_rvt l=20n nfin=2
Nn_ev_0 e_v c_v ev_s1 vss nmos_rvt l=20n nfin=2
Np_ev_0 e_v c_v vdd vdd pmos_rvt l=20n nfin=2
Nn_ev_1 ev_s1 rx vss vss nmos_rvt l=20n nfin=2
Np_ev_1 e_v rx vdd vdd pmos_rvt l=20n nfin=2
* reset: s = NAND(b, c) per side falls when that side has taken its edge; rst = NOR(s_r, s_v)
Nn_sr_0 s_r b_r sr_s1 vss nmos_rvt l=20n nfin=3
Np_sr_0 s_r b_r vdd vdd pmos_rvt l=20n nfin=3
Nn_sr_1 sr_s1 c_r vss vss nmos_rvt l=20n nfin=3
Np_sr_1 s_r c_r vdd vdd pmos_rvt l=20n nfin=3
Nn_sv_0 s_v b_v sv_s1 vss nmos_rvt l=20n nfin=3
Np_sv_0 s_v b_v vdd vdd pmos_rvt l=20n nfin=3
Nn_sv_1 sv_s1 c_v vss vss nmos_rvt l=20n nfin=3
Np_sv_1 s_v c_v vdd vdd pmos_rvt l=20n nfin=3
* rst = NOR(s_r, s_v), two series PMOS stacks in parallel with the order swapped, so that it is symmetric
Np_rs_0 rst s_r rs_s1 vdd pmos_rvt l=20n nfin=3
Np_rs_1 rs_s1 s_v vdd vdd pmos_rvt l=20n nfin=3
Np_rs_2 rst s_v rs_s2 vdd pmos_rvt l=20n nfin=3
Np_rs_3 rs_s2 s_r vdd vdd pmos_rvt l=20n nfin=3
Nn_rs_0 rst s_r vss vss nmos_rvt l=20n nfin=3
Nn_rs_1 rst s_v vss vss nmos_rvt l=20n nfin=3
Nn_rd0 rd0 rst vss vss nmos_rvt l=20n nfin=2
Np_rd0 rd0 rst vdd vdd pmos_rvt l=20n nfin=2
Nn_rd1 rd1 rd0 vss vss nmos_rvt l=20n nfin=2
Np_rd1 rd1 rd0 vdd vdd pmos_rvt l=20n nfin=2
Nn_rd2 rd2 rd1 vss vss nmos_rvt l=20n nfin=2
Np_rd2 rd2 rd1 vdd vdd pmos_rvt l=20n nfin=2
Nn_rd3 rd3 rd2 vss vss nmos_rvt l=20n nfin=2
Np_rd3 rd3 rd2 vdd vdd pmos_rvt l=20n nfin=2
* rx (active-low reset of both sides) = NOR(rst delayed, hold)
Np_rx_0 rx rd3 rx_s1 vdd pmos_rvt l=20n nfin=6
Nn_rx_0 rx rd3 vss vss nmos_rvt l=20n nfin=4
Np_rx_1 rx_s1 hold vdd vdd pmos_rvt l=20n nfin=6
Nn_rx_1 rx hold vss vss nmos_rvt l=20n nfin=4
* window timing: wd = win delayed by D_f, wd2 a little later
Nn_wd0 w0 win vss vss nmos_rvt l=20n nfin=1
Np_wd0 w0 win vdd vdd pmos_rvt l=20n nfin=1
Nn_wd1 w1 w0 vss vss nmos_rvt l=20n nfin=1
Np_wd1 w1 w0 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd2 w2 w1 vss vss nmos_rvt l=20n nfin=1
Np_wd2 w2 w1 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd3 w3 w2 vss vss nmos_rvt l=20n nfin=1
Np_wd3 w3 w2 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd4 w4 w3 vss vss nmos_rvt l=20n nfin=1
Np_wd4 w4 w3 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd5 w5 w4 vss vss nmos_rvt l=20n nfin=1
Np_wd5 w5 w4 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd6 w6 w5 vss vss nmos_rvt l=20n nfin=1
Np_wd6 w6 w5 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd7 w7 w6 vss vss nmos_rvt l=20n nfin=1
Np_wd7 w7 w6 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd2a wd2x w7 vss vss nmos_rvt l=20n nfin=1
Np_wd2a wd2x w7 vdd vdd pmos_rvt l=20n nfin=1
Nn_wd2c wd2y wd2x vss vss nmos_rvt l=20n nfin=1
Np_wd2c wd2y wd2x vdd vdd pmos_rvt l=20n nfin=1
Nn_wd2d wd2b wd2y vss vss nmos_rvt l=20n nfin=1
Np_wd2d wd2b wd2y vdd vdd pmos_rvt l=20n nfin=1
* hold = NOR(win, wd): forced reset from wd falling until win rises; holdb = NOT hold
Np_ho_0 hold win ho_s1 vdd pmos_rvt l=20n nfin=2
Nn_ho_0 hold win vss vss nmos_rvt l=20n nfin=2
Np_ho_1 ho_s1 w7 vdd vdd pmos_rvt l=20n nfin=2
Nn_ho_1 hold w7 vss vss nmos_rvt l=20n nfin=2
* outputs
Nn_ou up q_r vss vss nmos_rvt l=20n nfin=4
Np_ou up q_r vdd vdd pmos_rvt l=20n nfin=4
Nn_od dn q_v vss vss nmos_rvt l=20n nfin=4
Np_od dn q_v vdd vdd pmos_rvt l=20n nfin=4
* estimated wire load on every local net
Cw0 a_r vss {cwire}
Cw1 ar_s vss {cwire}
Cw2 wd2b vss {cwire}
Cw3 ar_t vss {cwire}
Cw4 a_v vss {cwire}
Cw5 av_s vss {cwire}
Cw6 av_t vss {cwire}
Cw7 b_r vss {cwire}
Cw8 br_s1 vss {cwire}
Cw9 q_r vss {cwire}
Cw10 qr_s1 vss {cwire}
Cw11 c_r vss {cwire}
Cw12 qr_s2 vss {cwire}
Cw13 rx vss {cwire}
Cw14 cr_s1 vss {cwire}
Cw15 e_r vss {cwire}
Cw16 er_s1 vss {cwire}
Cw17 b_v vss {cwire}
Cw18 bv_s1 vss {cwire}
Cw19 q_v vss {cwire}
Cw20 qv_s1 vss {cwire}
Cw21 c_v vss {cwire}
Cw22 qv_s2 vss {cwire}
Cw23 cv_s1 vss {cwire}
Cw24 e_v vss {cwire}
Cw25 ev_s1 vss {cwire}
Cw26 s_r vss {cwire}
Cw27 sr_s1 vss {cwire}
Cw28 s_v vss {cwire}
Cw29 sv_s1 vss {cwire}
Cw30 rst vss {cwire}
Cw31 rs_s1 vss {cwire}
Cw32 rs_s2 vss {cwire}
Cw33 rd0 vss {cwire}
Cw34 rd1 vss {cwire}
Cw35 rd2 vss {cwire}
Cw36 rd3 vss {cwire}
Cw37 rx_s1 vss {cwire}
Cw38 hold vss {cwire}
Cw39 w0 vss {cwire}
Cw40 w1 vss {cwire}
Cw41 w2 vss {cwire}
Cw42 w3 vss {cwire}
Cw43 w4 vss {cwire}
Cw44 w5 vss {cwire}
Cw45 w6 vss {cwire}
Cw46 w7 vss {cwire}
Cw47 wd2x vss {cwire}
Cw48 wd2y vss {cwire}
Cw49 ho_s1 vss {cwire}
Cwup up vss {cwire}
Cwdn dn vss {cwire}
.ends apd
