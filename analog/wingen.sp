* wingen (header to come)

.subckt wingen ref_buf vc win refd pul pulb rst_pac vdd vss
* window taps: t0 (ref_buf rebuffered like a cell output), t1, t2
Nn_t0a r0b ref_buf vss vss nmos_rvt l=20n nfin=2
Np_t0a r0b ref_buf vdd vdd pmos_rvt l=20n nfin=2
Nn_t0b t0 r0b vss vss nmos_rvt l=20n nfin=2
Np_t0b t0 r0b vdd vdd pmos_rvt l=20n nfin=2
Np_w1 x_w1 t0 vdd vdd pmos_rvt l=20n nfin=2
Nn_w1 x_w1 t0 s_w1 vss nmos_rvt l=20n nfin=2
Nn_w1_st s_w1 vc vss vss nmos_rvt l=40n nfin=2 m=4
Nn_w1_c cst x_w1 vss vss nmos_rvt l=20n nfin=4 m=3
Nn_w1_a x2_w1 x_w1 vss vss nmos_rvt l=20n nfin=3
Np_w1_a x2_w1 x_w1 vdd vdd pmos_rvt l=20n nfin=3
Np_w1_w y_w1 x2_w1 vdd vdd pmos_rvt l=20n nfin=3
Nn_w1_w y_w1 x2_w1 vss vss nmos_rvt l=20n nfin=3
Nn_w1_d cst y_w1 vss vss nmos_rvt l=20n nfin=4 m=14
Nn_w1_b t1 y_w1 vss vss nmos_rvt l=20n nfin=3
Np_w1_b t1 y_w1 vdd vdd pmos_rvt l=20n nfin=3
Np_w2 x_w2 t1 vdd vdd pmos_rvt l=20n nfin=2
Nn_w2 x_w2 t1 s_w2 vss nmos_rvt l=20n nfin=2
Nn_w2_st s_w2 vc vss vss nmos_rvt l=40n nfin=2 m=4
Nn_w2_c cst x_w2 vss vss nmos_rvt l=20n nfin=4 m=3
Nn_w2_a x2_w2 x_w2 vss vss nmos_rvt l=20n nfin=3
Np_w2_a x2_w2 x_w2 vdd vdd pmos_rvt l=20n nfin=3
Np_w2_w y_w2 x2_w2 vdd vdd pmos_rvt l=20n nfin=3
Nn_w2_w y_w2 x2_w2 vss vss nmos_rvt l=20n nfin=3
Nn_w2_d cst y_w2 vss vss nmos_rvt l=20n nfin=4 m=14
Nn_w2_b t2 y_w2 vss vss nmos_rvt l=20n nfin=3
Np_w2_b t2 y_w2 vdd vdd pmos_rvt l=20n nfin=3
* dummy load on t2, equal to the input of a cell
Np_dm dm t2 vdd vdd pmos_rvt l=20n nfin=2
Nn_dm dm t2 vss vss nmos_rvt l=20n nfin=2
Nn_t2i t2b t2 vss vss nmos_rvt l=20n nfin=3
Np_t2i t2b t2 vdd vdd pmos_rvt l=20n nfin=3
* win = t0 AND NOT t2; refd = t1 through the same NAND and driver
Nn_gw_0 gw t0 gw_s1 vss nmos_rvt l=20n nfin=3
Np_gw_0 gw t0 vdd vdd pmos_rvt l=20n nfin=3
Nn_gw_1 gw_s1 t2b vss vss nmos_rvt l=20n nfin=3
Np_gw_1 gw t2b vdd vdd pmos_rvt l=20n nfin=3
Nn_win win gw vss vss nmos_rvt l=20n nfin=4
Np_win win gw vdd vdd pmos_rvt l=20n nfin=4
Nn_gr_0 gr t1 gr_s1 vss nmos_rvt l=20n nfin=3
Np_gr_0 gr t1 vdd vdd pmos_rvt l=20n nfin=3
Nn_gr_1 gr_s1 vdd vss vss nmos_rvt l=20n nfin=3
Np_gr_1 gr vdd vdd vdd pmos_rvt l=20n nfin=3
Nn_refd refd gr vss vss nmos_rvt l=20n nfin=4
Np_refd refd gr vdd vdd pmos_rvt l=20n nfin=4
* pump pulse chain: six equal cells from ref_buf; pul from cell 1 to cell 5
Np_c1 x_c1 ref_buf vdd vdd pmos_rvt l=20n nfin=2
Nn_c1 x_c1 ref_buf s_c1 vss nmos_rvt l=20n nfin=2
Nn_c1_st s_c1 vc vss vss nmos_rvt l=40n nfin=2
Nn_c1_c cst x_c1 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_c1_a x2_c1 x_c1 vss vss nmos_rvt l=20n nfin=2
Np_c1_a x2_c1 x_c1 vdd vdd pmos_rvt l=20n nfin=2
Np_c1_w y_c1 x2_c1 vdd vdd pmos_rvt l=20n nfin=1
Nn_c1_w0 y_c1 x2_c1 c1_w0 vss nmos_rvt l=20n nfin=1
Nn_c1_w1 c1_w0 x2_c1 vss vss nmos_rvt l=20n nfin=1
Nn_c1_d cst y_c1 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_c1_b k1 y_c1 vss vss nmos_rvt l=20n nfin=2
Np_c1_b k1 y_c1 vdd vdd pmos_rvt l=20n nfin=2
Np_c2 x_c2 k1 vdd vdd pmos_rvt l=20n nfin=2
Nn_c2 x_c2 k1 s_c2 vss nmos_rvt l=20n nfin=2
Nn_c2_st s_c2 vc vss vss nmos_rvt l=40n nfin=2
Nn_c2_c cst x_c2 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_c2_a x2_c2 x_c2 vss vss nmos_rvt l=20n nfin=2
Np_c2_a x2_c2 x_c2 vdd vdd pmos_rvt l=20n nfin=2
Np_c2_w y_c2 x2_c2 vdd vdd pmos_rvt l=20n nfin=1
Nn_c2_w0 y_c2 x2_c2 c2_w0 vss nmos_rvt l=20n nfin=1
Nn_c2_w1 c2_w0 x2_c2 vss vss nmos_rvt l=20n nfin=1
Nn_c2_d cst y_c2 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_c2_b k2 y_c2 vss vss nmos_rvt l=20n nfin=2
Np_c2_b k2 y_c2 vdd vdd pmos_rvt l=20n nfin=2
Np_c3 x_c3 k2 vdd vdd pmos_rvt l=20n nfin=2
Nn_c3 x_c3 k2 s_c3 vss nmos_rvt l=20n nfin=2
Nn_c3_st s_c3 vc vss vss nmos_rvt l=40n nfin=2
Nn_c3_c cst x_c3 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_c3_a x2_c3 x_c3 vss vss nmos_rvt l=20n nfin=2
Np_c3_a x2_c3 x_c3 vdd vdd pmos_rvt l=20n nfin=2
Np_c3_w y_c3 x2_c3 vdd vdd pmos_rvt l=20n nfin=1
Nn_c3_w0 y_c3 x2_c3 c3_w0 vss nmos_rvt l=20n nfin=1
Nn_c3_w1 c3_w0 x2_c3 vss vss nmos_rvt l=20n nfin=1
Nn_c3_d cst y_c3 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_c3_b k3 y_c3 vss vss nmos_rvt l=20n nfin=2
Np_c3_b k3 y_c3 vdd vdd pmos_rvt l=20n nfin=2
Np_c4 x_c4 k3 vdd vdd pmos_rvt l=20n nfin=2
Nn_c4 x_c4 k3 s_c4 vss nmos_rvt l=20n nfin=2
Nn_c4_st s_c4 vc vss vss nmos_rvt l=40n nfin=2
Nn_c4_c cst x_c4 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_c4_a x2_c4 x_c4 vss vss nmos_rvt l=20n nfin=2
Np_c4_a x2_c4 x_c4 vdd vdd pmos_rvt l=20n nfin=2
Np_c4_w y_c4 x2_c4 vdd vdd pmos_rvt l=20n nfin=1
Nn_c4_w0 y_c4 x2_c4 c4_w0 vss nmos_rvt l=20n nfin=1
Nn_c4_w1 c4_w0 x2_c4 vss vss nmos_rvt l=20n nfin=1
Nn_c4_d cst y_c4 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_c4_b k4 y_c4 vss vss nmos_rvt l=20n nfin=2
Np_c4_b k4 y_c4 vdd vdd pmos_rvt l=20n nfin=2
Np_c5 x_c5 k4 vdd vdd pmos_rvt l=20n nfin=2
Nn_c5 x_c5 k4 s_c5 vss nmos_rvt l=20n nfin=2
Nn_c5_st s_c5 vc vss vss nmos_rvt l=40n nfin=2
Nn_c5_c cst x_c5 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_c5_a x2_c5 x_c5 vss vss nmos_rvt l=20n nfin=2
Np_c5_a x2_c5 x_c5 vdd vdd pmos_rvt l=20n nfin=2
Np_c5_w y_c5 x2_c5 vdd vdd pmos_rvt l=20n nfin=1
Nn_c5_w0 y_c5 x2_c5 c5_w0 vss nmos_rvt l=20n nfin=1
Nn_c5_w1 c5_w0 x2_c5 vss vss nmos_rvt l=20n nfin=1
Nn_c5_d cst y_c5 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_c5_b k5 y_c5 vss vss nmos_rvt l=20n nfin=2
Np_c5_b k5 y_c5 vdd vdd pmos_rvt l=20n nfin=2
Np_c6 x_c6 k5 vdd vdd pmos_rvt l=20n nfin=2
Nn_c6 x_c6 k5 s_c6 vss nmos_rvt l=20n nfin=2
Nn_c6_st s_c6 vc vss vss nmos_rvt l=40n nfin=2
Nn_c6_c cst x_c6 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_c6_a x2_c6 x_c6 vss vss nmos_rvt l=20n nfin=2
Np_c6_a x2_c6 x_c6 vdd vdd pmos_rvt l=20n nfin=2
Np_c6_w y_c6 x2_c6 vdd vdd pmos_rvt l=20n nfin=1
Nn_c6_w0 y_c6 x2_c6 c6_w0 vss nmos_rvt l=20n nfin=1
Nn_c6_w1 c6_w0 x2_c6 vss vss nmos_rvt l=20n nfin=1
Nn_c6_d cst y_c6 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_c6_b k6 y_c6 vss vss nmos_rvt l=20n nfin=2
Np_c6_b k6 y_c6 vdd vdd pmos_rvt l=20n nfin=2
Nn_k5i k5b k5 vss vss nmos_rvt l=20n nfin=2
Np_k5i k5b k5 vdd vdd pmos_rvt l=20n nfin=2
Nn_ps_0 ps k1 ps_s1 vss nmos_rvt l=20n nfin=2
Np_ps_0 ps k1 vdd vdd pmos_rvt l=20n nfin=2
Nn_ps_1 ps_s1 k5b vss vss nmos_rvt l=20n nfin=2
Np_ps_1 ps k5b vdd vdd pmos_rvt l=20n nfin=2
* complementary pair: three inversions to pul, two inversions and a transmission gate to pulb, a latch across
Nn_pt1 pt1 ps vss vss nmos_rvt l=20n nfin=2
Np_pt1 pt1 ps vdd vdd pmos_rvt l=20n nfin=2
Nn_pt2 yt pt1 vss vss nmos_rvt l=20n nfin=3
Np_pt2 yt pt1 vdd vdd pmos_rvt l=20n nfin=3
Nn_pc1 pc1 ps vss vss nmos_rvt l=20n nfin=4
Np_pc1 pc1 ps vdd vdd pmos_rvt l=20n nfin=4
Nn_tg pc1 vdd yc vss nmos_rvt l=20n nfin=4
Np_tg pc1 vss yc vdd pmos_rvt l=20n nfin=4
Nn_lx1 yc yt vss vss nmos_rvt l=20n nfin=1
Np_lx1 yc yt vdd vdd pmos_rvt l=20n nfin=1
Nn_lx2 yt yc vss vss nmos_rvt l=20n nfin=1
Np_lx2 yt yc vdd vdd pmos_rvt l=20n nfin=1
Nn_pul pul yt vss vss nmos_rvt l=20n nfin=6
Np_pul pul yt vdd vdd pmos_rvt l=20n nfin=6
Nn_pulb pulb yc vss vss nmos_rvt l=20n nfin=6
Np_pulb pulb yc vdd vdd pmos_rvt l=20n nfin=6
* PAC reset: rst_pac = k6 OR (NOT ref_buf AND NOT f), f two cells after the falling ref_buf edge
Nn_rfb rfb ref_buf vss vss nmos_rvt l=20n nfin=2
Np_rfb rfb ref_buf vdd vdd pmos_rvt l=20n nfin=2
Np_f1 x_f1 rfb vdd vdd pmos_rvt l=20n nfin=2
Nn_f1 x_f1 rfb s_f1 vss nmos_rvt l=20n nfin=2
Nn_f1_st s_f1 vc vss vss nmos_rvt l=40n nfin=2
Nn_f1_c cst x_f1 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_f1_a x2_f1 x_f1 vss vss nmos_rvt l=20n nfin=2
Np_f1_a x2_f1 x_f1 vdd vdd pmos_rvt l=20n nfin=2
Np_f1_w y_f1 x2_f1 vdd vdd pmos_rvt l=20n nfin=1
Nn_f1_w0 y_f1 x2_f1 f1_w0 vss nmos_rvt l=20n nfin=1
Nn_f1_w1 f1_w0 x2_f1 vss vss nmos_rvt l=20n nfin=1
Nn_f1_d cst y_f1 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_f1_b f1 y_f1 vss vss nmos_rvt l=20n nfin=2
Np_f1_b f1 y_f1 vdd vdd pmos_rvt l=20n nfin=2
Np_f2 x_f2 f1 vdd vdd pmos_rvt l=20n nfin=2
Nn_f2 x_f2 f1 s_f2 vss nmos_rvt l=20n nfin=2
Nn_f2_st s_f2 vc vss vss nmos_rvt l=40n nfin=2
Nn_f2_c cst x_f2 vss vss nmos_rvt l=20n nfin=4 m=2
Nn_f2_a x2_f2 x_f2 vss vss nmos_rvt l=20n nfin=2
Np_f2_a x2_f2 x_f2 vdd vdd pmos_rvt l=20n nfin=2
Np_f2_w y_f2 x2_f2 vdd vdd pmos_rvt l=20n nfin=1
Nn_f2_w0 y_f2 x2_f2 f2_w0 vss nmos_rvt l=20n nfin=1
Nn_f2_w1 f2_w0 x2_f2 vss vss nmos_rvt l=20n nfin=1
Nn_f2_d cst y_f2 vss vss nmos_rvt l=20n nfin=4 m=42
Nn_f2_b f2 y_f2 vss vss nmos_rvt l=20n nfin=2
Np_f2_b f2 y_f2 vdd vdd pmos_rvt l=20n nfin=2
Nn_f2i f2b f2 vss vss nmos_rvt l=20n nfin=2
Np_f2i f2b f2 vdd vdd pmos_rvt l=20n nfin=2
Nn_rq_0 rq rfb rq_s1 vss nmos_rvt l=20n nfin=2
Np_rq_0 rq rfb vdd vdd pmos_rvt l=20n nfin=2
Nn_rq_1 rq_s1 f2b vss vss nmos_rvt l=20n nfin=2
Np_rq_1 rq f2b vdd vdd pmos_rvt l=20n nfin=2
Nn_k6i k6b k6 vss vss nmos_rvt l=20n nfin=2
Np_k6i k6b k6 vdd vdd pmos_rvt l=20n nfin=2
Nn_rr_0 rr k6b rr_s1 vss nmos_rvt l=20n nfin=2
Np_rr_0 rr k6b vdd vdd pmos_rvt l=20n nfin=2
Nn_rr_1 rr_s1 rq vss vss nmos_rvt l=20n nfin=2
Np_rr_1 rr rq vdd vdd pmos_rvt l=20n nfin=2
Nn_rst1 rrb rr vss vss nmos_rvt l=20n nfin=2
Np_rst1 rrb rr vdd vdd pmos_rvt l=20n nfin=2
Nn_rst2 rst_pac rrb vss vss nmos_rvt l=20n nfin=3
Np_rst2 rst_pac rrb vdd vdd pmos_rvt l=20n nfin=3
Rst cst vss {1*rscale}
* estimated wire load on every local net
Cw0 r0b vss {cwire}
Cw1 t0 vss {cwire}
Cw2 x_w1 vss {cwire}
Cw3 s_w1 vss {cwire}
Cw4 cst vss {cwire}
Cw5 x2_w1 vss {cwire}
Cw6 y_w1 vss {cwire}
Cw7 t1 vss {cwire}
Cw8 x_w2 vss {cwire}
Cw9 s_w2 vss {cwire}
Cw10 x2_w2 vss {cwire}
Cw11 y_w2 vss {cwire}
Cw12 t2 vss {cwire}
Cw13 dm vss {cwire}
Cw14 t2b vss {cwire}
Cw15 gw vss {cwire}
Cw16 gw_s1 vss {cwire}
Cw17 gr vss {cwire}
Cw18 gr_s1 vss {cwire}
Cw19 x_c1 vss {cwire}
Cw20 s_c1 vss {cwire}
Cw21 x2_c1 vss {cwire}
Cw22 y_c1 vss {cwire}
Cw23 c1_w0 vss {cwire}
Cw24 k1 vss {cwire}
Cw25 x_c2 vss {cwire}
Cw26 s_c2 vss {cwire}
Cw27 x2_c2 vss {cwire}
Cw28 y_c2 vss {cwire}
Cw29 c2_w0 vss {cwire}
Cw30 k2 vss {cwire}
Cw31 x_c3 vss {cwire}
Cw32 s_c3 vss {cwire}
Cw33 x2_c3 vss {cwire}
Cw34 y_c3 vss {cwire}
Cw35 c3_w0 vss {cwire}
Cw36 k3 vss {cwire}
Cw37 x_c4 vss {cwire}
Cw38 s_c4 vss {cwire}
Cw39 x2_c4 vss {cwire}
Cw40 y_c4 vss {cwire}
Cw41 c4_w0 vss {cwire}
Cw42 k4 vss {cwire}
Cw43 x_c5 vss {cwire}
Cw44 s_c5 vss {cwire}
Cw45 x2_c5 vss {cwire}
Cw46 y_c5 vss {cwire}
Cw47 c5_w0 vss {cwire}
Cw48 k5 vss {cwire}
Cw49 x_c6 vss {cwire}
Cw50 s_c6 vss {cwire}
Cw51 x2_c6 vss {cwire}
Cw52 y_c6 vss {cwire}
Cw53 c6_w0 vss {cwire}
Cw54 k6 vss {cwire}
Cw55 k5b vss {cwire}
Cw56 ps vss {cwire}
Cw57 ps_s1 vss {cwire}
Cw58 pt1 vss {cwire}
Cw59 yt vss {cwire}
Cw60 pc1 vss {cwire}
Cw61 yc vss {cwire}
Cw62 rfb vss {cwire}
Cw63 x_f1 vss {cwire}
Cw64 s_f1 vss {cwire}
Cw65 x2_f1 vss {cwire}
Cw66 y_f1 vss {cwire}
Cw67 f1_w0 vss {cwire}
Cw68 f1 vss {cwire}
Cw69 x_f2 vss {cwire}
Cw70 s_f2 vss {cwire}
Cw71 x2_f2 vss {cwire}
Cw72 y_f2 vss {cwire}
Cw73 f2_w0 vss {cwire}
Cw74 f2 vss {cwire}
Cw75 f2b vss {cwire}
Cw76 rq vss {cwire}
Cw77 rq_s1 vss {cwire}
Cw78 k6b vss {cwire}
Cw79 rr vss {cwire}
Cw80 rr_s1 vss {cwire}
Cw81 rrb vss {cwire}
Cwwin win vss {cwire}
Cwrefd refd vss {cwire}
Cwpul pul vss {cwire}
Cwpulb pulb vss {cwire}
Cwrst_pac rst_pac vss {cwire}
.ends wingen
