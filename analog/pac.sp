* pac: phase-to-analog converter of Eclap (two identical halves, VP from up, VN from dn)
*
* Technique: "A Dividerless PLL With Low Power and Low Reference Spur by
* Aperture-Phase Detector and Phase-to-Analog Converter", sections III-B and III-F.
* While up is high a trimmable current I_PAC charges the MOS capacitor Cp on vp, so
* vp rises by I_PAC x (pulse width) / Cp; when up falls vp holds until rst_pac. The
* dn half does the same on vn. Lock is VP = VN (equal pulses of t_rst); the pump
* turns VP and VN into its up and down currents.
*
* Ports: up, dn (APD pulses, high = charge), rst_pac (high = reset vp and vn),
* g0..g4 (gain code, LSB first, high = 1), vbp (unit PMOS bias of ibias), vp, vn
* (held outputs to the pump's input gates), vdd, vss.
*
* Reset level. The reference resets VP/VN to 0 and lets t_rst lift V_lock above the
* CP input threshold (its eq. 19). With t_rst of about 30 ps that would need
* K_PAC > 12 mV/ps and put the largest pulse (80 ps) near 1 V, above the supply.
* Here vp and vn are reset to vr, the gate voltage of Nrep, a diode-connected
* replica of the pump's input device (nmos_lvt l=400n nfin=2, m=22 copies) carrying
* 10 uA, i.e. about 0.45 uA a copy: vr sits about 75 mV below the pump's locked
* input level, in the input's subthreshold region, and the 30 ps lock pulse lifts
* vp by K_PAC x 30 ps into the region where the pump carries about 1 uA. Since vr
* is a diode voltage of the same kind of device as the pump input, fed from the
* bias current, the locked pump current follows the bias over corners instead of
* the absolute threshold. Both halves reset to the same node at the same time, so
* whatever vr carries over from the previous cycle is common to VP and VN.
* Ncv (l=1u, about 60 fF) holds vr against the charge that the reset returns.
*
* Current. A local PMOS bias pl (Nlb1-Nlb4: 10 uA from vbp into an NMOS diode,
* 20 uA back into the PMOS diode Nlb4, nfin=8, so 2.5 uA a fin) keeps the switching
* nodes of the PAC away from the shared vbp line and sets the LSB leg to
* pmos_rvt l=40n nfin=1 = I0/4 = 2.5 uA. Each half has a base leg of nfin=16
* (40 uA) and binary legs nfin=1,2,4,8,16 (g0..g4): I_PAC = 2.5 uA x (16 + g),
* 40 uA at g=0, 80 uA at g=16, 117.5 uA at g=31 (x0.5 .. x1.47 of mid-code). The
* pump's locked transconductance rises with the locked level, which rises with
* K_PAC, so the loop gain spreads wider than I_PAC does (see the pacpump bench).
* All legs of bit k of both halves share one gate node gk, switched between pl
* (through a transmission gate) and vdd; the halves' legs are identical. I_PAC
* tracks I0, which moves as 1/rscale, so K_PAC = I_PAC/Cp tracks R1 of the filter.
*
* Steering. The legs' drain su (sd) is steered by two pmos_slvt l=20n nfin=8
* switches: to vp while up is high (gate upb), else to the dummy diode dmu (gate
* upd), so the source never collapses. upb and upd come from two kit inverters in
* series on up (INVx2, the APD's load). The dummy diodes (nmos_slvt l=40n nfin=10)
* sit near the locked level so su moves little when the current is steered. The
* two halves are the same circuit with the same loads, so the switch charge that
* reaches vp equals that reaching vn; it depends on neither pulse width.
*
* Cp. An nmos_slvt (gate vp, channel to vss) and a pmos_slvt (gate vp, channel to
* vdd), each l=500n nfin=14, about 24 fF together with the pump's input gate. The
* NMOS gate capacitance rises with vp while the PMOS one falls, so their sum stays
* within about 5 % from 0.25 V to 0.45 V, where vp lives; K_PAC = 80 uA / 27 fF is
* about 3 mV/ps at mid-code (the bench gives the measured value).
*
* Reset switches: transmission gates (nmos_slvt/pmos_slvt l=20n nfin=4) from vp and
* vn to vr; with about 2 kOhm they settle Cp in well under the 1 ns of rst_pac.

.subckt pac up dn rst_pac g0 g1 g2 g3 g4 vbp vp vn vdd vss
* ---- local bias: pl carries 2.5 uA a fin of pmos_rvt l=40n
Nlb1 nb1 vbp vdd vdd pmos_rvt l=40n nfin=2
Nlb2 nb1 nb1 vss vss nmos_rvt l=40n nfin=2
Nlb3 pl nb1 vss vss nmos_rvt l=40n nfin=4
Nlb4 pl pl vdd vdd pmos_rvt l=40n nfin=8
Ncpl vdd pl vdd vdd pmos_rvt l=500n nfin=20
* ---- gain code: gate node gk = pl when g_k is high, vdd when low
Xgi0 vss vdd g0 g0b INVx1_ASAP7_75t_R
Xgi1 vss vdd g1 g1b INVx1_ASAP7_75t_R
Xgi2 vss vdd g2 g2b INVx1_ASAP7_75t_R
Xgi3 vss vdd g3 g3b INVx1_ASAP7_75t_R
Xgi4 vss vdd g4 g4b INVx1_ASAP7_75t_R
Ngn0 gk0 g0 pl vss nmos_rvt l=20n nfin=2
Ngp0 gk0 g0b pl vdd pmos_rvt l=20n nfin=2
Ngu0 gk0 g0 vdd vdd pmos_rvt l=20n nfin=2
Ngn1 gk1 g1 pl vss nmos_rvt l=20n nfin=2
Ngp1 gk1 g1b pl vdd pmos_rvt l=20n nfin=2
Ngu1 gk1 g1 vdd vdd pmos_rvt l=20n nfin=2
Ngn2 gk2 g2 pl vss nmos_rvt l=20n nfin=2
Ngp2 gk2 g2b pl vdd pmos_rvt l=20n nfin=2
Ngu2 gk2 g2 vdd vdd pmos_rvt l=20n nfin=2
Ngn3 gk3 g3 pl vss nmos_rvt l=20n nfin=2
Ngp3 gk3 g3b pl vdd pmos_rvt l=20n nfin=2
Ngu3 gk3 g3 vdd vdd pmos_rvt l=20n nfin=2
Ngn4 gk4 g4 pl vss nmos_rvt l=20n nfin=2
Ngp4 gk4 g4b pl vdd pmos_rvt l=20n nfin=2
Ngu4 gk4 g4 vdd vdd pmos_rvt l=20n nfin=2
* ---- up half: legs into su
Nub  su pl  vdd vdd pmos_rvt l=40n nfin=16
Nu0  su gk0 vdd vdd pmos_rvt l=40n nfin=1
Nu1  su gk1 vdd vdd pmos_rvt l=40n nfin=2
Nu2  su gk2 vdd vdd pmos_rvt l=40n nfin=4
Nu3  su gk3 vdd vdd pmos_rvt l=40n nfin=8
Nu4  su gk4 vdd vdd pmos_rvt l=40n nfin=16
Xui1 vss vdd up upb INVx2_ASAP7_75t_R
Xui2 vss vdd upb upd INVx2_ASAP7_75t_R
Nus1 vp  upb su vdd pmos_slvt l=20n nfin=8
Nus2 dmu upd su vdd pmos_slvt l=20n nfin=8
Nud  dmu dmu vss vss nmos_slvt l=40n nfin=10
* ---- dn half: the same circuit into sd
Ndb  sd pl  vdd vdd pmos_rvt l=40n nfin=16
Nd0  sd gk0 vdd vdd pmos_rvt l=40n nfin=1
Nd1  sd gk1 vdd vdd pmos_rvt l=40n nfin=2
Nd2  sd gk2 vdd vdd pmos_rvt l=40n nfin=4
Nd3  sd gk3 vdd vdd pmos_rvt l=40n nfin=8
Nd4  sd gk4 vdd vdd pmos_rvt l=40n nfin=16
Xdi1 vss vdd dn dnb INVx2_ASAP7_75t_R
Xdi2 vss vdd dnb dnd INVx2_ASAP7_75t_R
Nds1 vn  dnb sd vdd pmos_slvt l=20n nfin=8
Nds2 dmd dnd sd vdd pmos_slvt l=20n nfin=8
Ndd  dmd dmd vss vss nmos_slvt l=40n nfin=10
* ---- Cp: complementary MOS capacitors on vp and vn
Ncpn vss vp vss vss nmos_slvt l=500n nfin=14
Ncpp vdd vp vdd vdd pmos_slvt l=500n nfin=14
Ncnn vss vn vss vss nmos_slvt l=500n nfin=14
Ncnp vdd vn vdd vdd pmos_slvt l=500n nfin=14
* ---- reset to the replica level vr
Xri  vss vdd rst_pac rstb INVx1_ASAP7_75t_R
Nrpn vp rst_pac vr vss nmos_slvt l=20n nfin=4
Nrpp vp rstb    vr vdd pmos_slvt l=20n nfin=4
Nrnn vn rst_pac vr vss nmos_slvt l=20n nfin=4
Nrnp vn rstb    vr vdd pmos_slvt l=20n nfin=4
Nrl  vr pl vdd vdd pmos_rvt l=40n nfin=4
Nrep vr vr vss vss nmos_lvt l=400n nfin=2 m=22
Ncv  vss vr vss vss nmos_slvt l=1u nfin=40
* ---- estimated wire loads
Cw1  nb1 vss {cwire}
Cw2  pl vss {cwire}
Cw3  g0b vss {cwire}
Cw4  g1b vss {cwire}
Cw5  g2b vss {cwire}
Cw6  g3b vss {cwire}
Cw7  g4b vss {cwire}
Cw8  gk0 vss {cwire}
Cw9  gk1 vss {cwire}
Cw10 gk2 vss {cwire}
Cw11 gk3 vss {cwire}
Cw12 gk4 vss {cwire}
Cw13 su vss {cwire}
Cw14 sd vss {cwire}
Cw15 upb vss {cwire}
Cw16 upd vss {cwire}
Cw17 dnb vss {cwire}
Cw18 dnd vss {cwire}
Cw19 dmu vss {cwire}
Cw20 dmd vss {cwire}
Cw21 rstb vss {cwire}
Cw22 vr vss {cwire}
Cw23 vp vss {cwire}
Cw24 vn vss {cwire}
.ends pac
