* Behavioural stand-ins of Eclap's blocks, for bringing the loop up only.
*
* Scaffolding: B sources, ideal delays (lossless lines) and ideal integrators,
* with the ports of docs/design.md, so that any set of blocks can run as
* transistors and the rest as these. They never enter analog/ or the signed-off
* bench (benches/loop.py). Each stand-in follows the timing plan of
* docs/design.md at typical; figures of a stand-in are targets, not measurements.
*
* Logic levels: sw(x, vd) is a smooth 0-to-1 threshold at vd/2.
* Delays: a B buffer drives a lossless line terminated in its own impedance, so
* the far end is the buffer's output delayed by TD with no reflection.
*
* Loop-gain targets (docs/design.md, Loop gain, and analog/lpf.sp):
*   PAC:  K_PAC = 5 mV/ps (VP, VN = 5 mV per ps of up/dn width, at g = 16)
*   pump: i_icp = Gm (VP - VN) while pul is high, Gm = 6.15 uS,
*   so G_t = Gm x K_PAC x T_d/T_ref = 6.15 uS x 5e9 V/s x 0.26 = 8.0 nA/ps.
*   ring: f = 7.40 GHz - 0.18 GHz x b + 1.6 GHz/V x (vctl - 0.35 V).

.func sw(x, vd) {0.5*(1+tanh(40*(x/vd-0.5)))}

* ---------------------------------------------------------------- ibias
.subckt ibias en vbn vbp vdd vss
Bn vbn vss V = 0.30
Bp vbp vss V = v(vdd,vss) - 0.30
.ends ibias

* ---------------------------------------------------------------- refbuf
.subckt refbuf ref_in ref_buf vdd vss
Cin ref_in vss 0.5f
Bo o vss V = v(vdd,vss)*sw(v(ref_in,vss), v(vdd,vss))
Ro o ref_buf 200
.ends refbuf

* ---------------------------------------------------------------- wingen
* win about +5 to +105 ps, refd +55 ps, pul +0.30 to +1.34 ns, rst_pac +1.5 to +2.5 ns.
.subckt wingen ref_buf vc win refd pul pulb rst_pac vdd vss
Cin ref_buf vss 0.5f
Cvc vc vss 0.1f
Bi i vss V = v(vdd,vss)*sw(v(ref_buf,vss), v(vdd,vss))
T1 i vss d5 vss Z0=1k TD=5p
R1 d5 vss 1k
T2 i vss d105 vss Z0=1k TD=105p
R2 d105 vss 1k
T3 i vss d55 vss Z0=1k TD=55p
R3 d55 vss 1k
T4 i vss d300 vss Z0=1k TD=300p
R4 d300 vss 1k
T5 i vss d1340 vss Z0=1k TD=1340p
R5 d1340 vss 1k
T6 i vss d1500 vss Z0=1k TD=1500p
R6 d1500 vss 1k
T7 i vss d2500 vss Z0=1k TD=2500p
R7 d2500 vss 1k
Bw ow vss V = v(vdd,vss)*sw(v(d5,vss),v(vdd,vss))*(1-sw(v(d105,vss),v(vdd,vss)))
Rw ow win 200
Br orf vss V = v(vdd,vss)*sw(v(d55,vss),v(vdd,vss))
Rr orf refd 200
Bp op vss V = v(vdd,vss)*sw(v(d300,vss),v(vdd,vss))*(1-sw(v(d1340,vss),v(vdd,vss)))
Rp op pul 200
Bpb opb vss V = v(vdd,vss)*(1-sw(v(d300,vss),v(vdd,vss))*(1-sw(v(d1340,vss),v(vdd,vss))))
Rpb opb pulb 200
Bs os vss V = v(vdd,vss)*sw(v(d1500,vss),v(vdd,vss))*(1-sw(v(d2500,vss),v(vdd,vss)))
Rs os rst_pac 200
.ends wingen

* ---------------------------------------------------------------- apd
* NAND-PFD behaviour: up set by a rising ref_buf edge inside the window, dn by a
* rising ring edge inside it; both reset about 30 ps after both are set, and held
* reset while win is low, so a missing ring edge ends at the window's close.
.subckt apd ref_buf ring win up dn vdd vss
Cr ref_buf vss 0.5f
Cg ring vss 0.5f
Cw win vss 0.5f
Bri ri vss V = v(vdd,vss)*sw(v(ref_buf,vss),v(vdd,vss))
Tr ri vss rd vss Z0=1k TD=20p
Rr rd vss 1k
Bgi gi vss V = v(vdd,vss)*sw(v(ring,vss),v(vdd,vss))
Tg gi vss gd vss Z0=1k TD=20p
Rg gd vss 1k
* set pulses: the rising edges, 20 ps long, inside the window
Bsu su vss V = sw(v(ri,vss),v(vdd,vss))*(1-sw(v(rd,vss),v(vdd,vss)))*sw(v(win,vss),v(vdd,vss))
Bsd sd vss V = sw(v(gi,vss),v(vdd,vss))*(1-sw(v(gd,vss),v(vdd,vss)))*sw(v(win,vss),v(vdd,vss))
* reset: both set, delayed by an RC of 40 ps (about 30 ps to mid-swing), or window closed
Bb b vss V = v(vdd,vss)*sw(v(u,vss),v(vdd,vss))*sw(v(d,vss),v(vdd,vss))
Rb b bf 10k
Cb bf vss 4f
Brs rs vss V = min(1, (1-sw(v(win,vss),v(vdd,vss))) + sw(v(bf,vss),v(vdd,vss)))
Cu u vss 10f
Bu vss u I = 2m*(v(su)*(v(vdd,vss)-v(u,vss)) - v(rs)*v(u,vss))
Cd d vss 10f
Bd vss d I = 2m*(v(sd)*(v(vdd,vss)-v(d,vss)) - v(rs)*v(d,vss))
Ru u vss 1g
Rd d vss 1g
Bou ou vss V = v(vdd,vss)*sw(v(u,vss),v(vdd,vss))
Rou ou up 200
Bod od vss V = v(vdd,vss)*sw(v(d,vss),v(vdd,vss))
Rod od dn 200
.ends apd

* ---------------------------------------------------------------- pac
* VP, VN ramp at K_PAC x (g/16) while up, dn are high, hold, and reset to 0 V
* while rst_pac is high.
.subckt pac up dn rst_pac g0 g1 g2 g3 g4 vbp vp vn vdd vss
Cu up vss 0.5f
Cd dn vss 0.5f
Bg g vss V = (sw(v(g0,vss),v(vdd,vss)) + 2*sw(v(g1,vss),v(vdd,vss)) + 4*sw(v(g2,vss),v(vdd,vss))
+ + 8*sw(v(g3,vss),v(vdd,vss)) + 16*sw(v(g4,vss),v(vdd,vss)))/16
Cp p vss 10f
Bp vss p I = 10f*5e9*v(g)*sw(v(up,vss),v(vdd,vss)) - 1m*sw(v(rst_pac,vss),v(vdd,vss))*v(p,vss)
Rp p vss 1g
Cn n vss 10f
Bn vss n I = 10f*5e9*v(g)*sw(v(dn,vss),v(vdd,vss)) - 1m*sw(v(rst_pac,vss),v(vdd,vss))*v(n,vss)
Rn n vss 1g
Bop op vss V = v(p,vss)
Rop op vp 200
Bon on vss V = v(n,vss)
Ron on vn 200
.ends pac

* ---------------------------------------------------------------- pump
.subckt pump vp vn pul pulb icp vbn vdd vss
Cp vp vss 0.5f
Cn vn vss 0.5f
Bi vss icp I = 6.15u*(v(vp,vss)-v(vn,vss))*sw(v(pul,vss),v(vdd,vss))
.ends pump

* ---------------------------------------------------------------- prechg
* pen high: drives its node to vdd x code/16 through 10 kohm; pen low: off.
.subckt prechg p0 p1 p2 p3 pen vctl vdd vss
Bc c vss V = v(vdd,vss)*(sw(v(p0,vss),v(vdd,vss)) + 2*sw(v(p1,vss),v(vdd,vss))
+ + 4*sw(v(p2,vss),v(vdd,vss)) + 8*sw(v(p3,vss),v(vdd,vss)))/16
Bi vss vctl I = 100u*sw(v(pen,vss),v(vdd,vss))*(v(c,vss)-v(vctl,vss))
.ends prechg

* ---------------------------------------------------------------- ring
* A phase accumulator (kilocycles on ph) and a fast edge: the first rising
* edge a quarter cycle after ren rises; ren low freezes it at a low output.
.subckt ring vctl b0 b1 b2 b3 ren ring vdd vss
Cv vctl vss 5f
Bb b vss V = sw(v(b0,vss),v(vdd,vss)) + 2*sw(v(b1,vss),v(vdd,vss)) + 4*sw(v(b2,vss),v(vdd,vss))
+ + 8*sw(v(b3,vss),v(vdd,vss))
Cph ph vss 1p
Rph ph vss 1t
Bph vss ph I = 1p*1e-3*(7.40e9 - 0.18e9*v(b) + 1.6e9*(v(vctl,vss)-0.35))*sw(v(ren,vss),v(vdd,vss))
Bo o vss V = v(vdd,vss)*0.5*(1-tanh(8*cos(6283.1853*v(ph,vss))))
Ro o ring 100
.ends ring

* ---------------------------------------------------------------- outbuf
.subckt outbuf ring clk_out vdd vss
Cin ring vss 0.5f
Bo o vss V = v(vdd,vss)*sw(v(ring,vss),v(vdd,vss))
Ro o clk_out 100
.ends outbuf

* ---------------------------------------------------------------- div
* Synchronous counter of ring rising edges, 0 .. N-1 (N from m[4:0]), from
* master-slave latches; div is high for counts >= ceil(N/2). den low holds 0.
.subckt div ring den m0 m1 m2 m3 m4 div vdd vss
Cin ring vss 0.5f
Bk k vss V = sw(v(ring,vss),v(vdd,vss))
Ben en vss V = sw(v(den,vss),v(vdd,vss))
Bn nn vss V = sw(v(m0,vss),v(vdd,vss)) + 2*sw(v(m1,vss),v(vdd,vss)) + 4*sw(v(m2,vss),v(vdd,vss))
+ + 8*sw(v(m3,vss),v(vdd,vss)) + 16*sw(v(m4,vss),v(vdd,vss))
Bc c vss V = u(v(q0)-0.5) + 2*u(v(q1)-0.5) + 4*u(v(q2)-0.5) + 8*u(v(q3)-0.5) + 16*u(v(q4)-0.5)
Bx x vss V = (v(c) + 1 - v(nn)*u(v(c) + 1.5 - v(nn)))*u(v(en) - 0.5)
* next-state bits, smoothed
Bd0 d0r vss V = v(x) - 2*floor(v(x)/2)
Bd1 d1r vss V = floor(v(x)/2) - 2*floor(v(x)/4)
Bd2 d2r vss V = floor(v(x)/4) - 2*floor(v(x)/8)
Bd3 d3r vss V = floor(v(x)/8) - 2*floor(v(x)/16)
Bd4 d4r vss V = floor(v(x)/16) - 2*floor(v(x)/32)
Rd0 d0r d0 10k
Cd0 d0 vss 2f
Rd1 d1r d1 10k
Cd1 d1 vss 2f
Rd2 d2r d2 10k
Cd2 d2 vss 2f
Rd3 d3r d3 10k
Cd3 d3 vss 2f
Rd4 d4r d4 10k
Cd4 d4 vss 2f
* master transparent while the ring is low, slave while it is high (levels 0..1)
Cm0 m0n vss 10f
Bm0 vss m0n I = 3m*(1-v(k))*(v(d0)-v(m0n))
Cs0 q0 vss 10f
Bs0 vss q0 I = 3m*v(k)*(v(m0n)-v(q0))
Cm1 m1n vss 10f
Bm1 vss m1n I = 3m*(1-v(k))*(v(d1)-v(m1n))
Cs1 q1 vss 10f
Bs1 vss q1 I = 3m*v(k)*(v(m1n)-v(q1))
Cm2 m2n vss 10f
Bm2 vss m2n I = 3m*(1-v(k))*(v(d2)-v(m2n))
Cs2 q2 vss 10f
Bs2 vss q2 I = 3m*v(k)*(v(m2n)-v(q2))
Cm3 m3n vss 10f
Bm3 vss m3n I = 3m*(1-v(k))*(v(d3)-v(m3n))
Cs3 q3 vss 10f
Bs3 vss q3 I = 3m*v(k)*(v(m3n)-v(q3))
Cm4 m4n vss 10f
Bm4 vss m4n I = 3m*(1-v(k))*(v(d4)-v(m4n))
Cs4 q4 vss 10f
Bs4 vss q4 I = 3m*v(k)*(v(m4n)-v(q4))
Rl0 q0 vss 1g
Rl1 q1 vss 1g
Rl2 q2 vss 1g
Rl3 q3 vss 1g
Rl4 q4 vss 1g
Rl5 m0n vss 1g
Rl6 m1n vss 1g
Rl7 m2n vss 1g
Rl8 m3n vss 1g
Rl9 m4n vss 1g
Bo o vss V = v(vdd,vss)*sw(v(c) - floor((v(nn)+1)/2) + 1, 1)
Ro o div 200
.ends div

* ---------------------------------------------------------------- pfd
* Tri-state PFD: up2 set by ref_buf rising, dn2 by div rising, both reset 30 ps after both.
.subckt pfd ref_buf div up2 dn2 vdd vss
Cr ref_buf vss 0.5f
Cg div vss 0.5f
Bri ri vss V = v(vdd,vss)*sw(v(ref_buf,vss),v(vdd,vss))
Tr ri vss rd vss Z0=1k TD=20p
Rr rd vss 1k
Bgi gi vss V = v(vdd,vss)*sw(v(div,vss),v(vdd,vss))
Tg gi vss gd vss Z0=1k TD=20p
Rg gd vss 1k
Bsu su vss V = sw(v(ri,vss),v(vdd,vss))*(1-sw(v(rd,vss),v(vdd,vss)))
Bsd sd vss V = sw(v(gi,vss),v(vdd,vss))*(1-sw(v(gd,vss),v(vdd,vss)))
Bb b vss V = v(vdd,vss)*sw(v(u,vss),v(vdd,vss))*sw(v(d,vss),v(vdd,vss))
Rb b bf 10k
Cb bf vss 4f
Brs rs vss V = sw(v(bf,vss),v(vdd,vss))
Cu u vss 10f
Bu vss u I = 2m*(v(su)*(v(vdd,vss)-v(u,vss)) - v(rs)*v(u,vss))
Cd d vss 10f
Bd vss d I = 2m*(v(sd)*(v(vdd,vss)-v(d,vss)) - v(rs)*v(d,vss))
Ru u vss 1g
Rd d vss 1g
Bou ou vss V = v(vdd,vss)*sw(v(u,vss),v(vdd,vss))
Rou ou up2 200
Bod od vss V = v(vdd,vss)*sw(v(d,vss),v(vdd,vss))
Rod od dn2 200
.ends pfd

* ---------------------------------------------------------------- dzc
* Passes the part of a pulse beyond 150 ps: the pulse AND its copy delayed 150 ps.
.subckt dzc up2 dn2 vdz upd dnd vdd vss
Cu up2 vss 0.5f
Cd dn2 vss 0.5f
Cz vdz vss 0.1f
Bui ui vss V = v(vdd,vss)*sw(v(up2,vss),v(vdd,vss))
Tu ui vss ud vss Z0=1k TD=150p
Ru ud vss 1k
Bdi di vss V = v(vdd,vss)*sw(v(dn2,vss),v(vdd,vss))
Td di vss dd vss Z0=1k TD=150p
Rd dd vss 1k
Bou ou vss V = v(vdd,vss)*sw(v(ui,vss),v(vdd,vss))*sw(v(ud,vss),v(vdd,vss))
Rou ou upd 200
Bod od vss V = v(vdd,vss)*sw(v(di,vss),v(vdd,vss))*sw(v(dd,vss),v(vdd,vss))
Rod od dnd 200
.ends dzc

* ---------------------------------------------------------------- pump2
* 20 uA up or down into icp while upd or dnd is high and aen is high.
.subckt pump2 upd dnd aen icp vbn vbp vdd vss
Cu upd vss 0.5f
Cd dnd vss 0.5f
Bi vss icp I = 20u*(sw(v(upd,vss),v(vdd,vss)) - sw(v(dnd,vss),v(vdd,vss)))*sw(v(aen,vss),v(vdd,vss))
.ends pump2
