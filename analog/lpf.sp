* lpf: the main loop's third-order passive filter.
*
* Topology (A Dividerless PLL With Low Power and Low Reference Spur by
* Aperture-Phase Detector and Phase-to-Analog Converter, section III-A):
*   icp --R1-- n1 --C1-- vss     the integrating branch and its stabilising zero
*   icp --C2-- vss               smooths the pump's pulses on icp
*   icp --R2-- vctl --C3-- vss   the ripple pole in front of the ring
* The pump, the aid pump and the precharge all drive icp; the ring's control
* input hangs on vctl.
*
* Loop gain. Take the loop's variable to be dt, the time of the ring's rising
* edge minus the reference edge (at the window's centre), in seconds. The pump's
* phase gain is G_t = d(average pump current)/d(dt), in A/s; its target is
* 8 nA/ps = 8e3 A/s at the mid gain code. The average current into icp is
* G_t x dt; the filter turns it into vctl = Z(s) x i, where Z is the
* transimpedance from icp to vctl; the ring's frequency moves by
* df = K_VCO x vctl (K_VCO in Hz/V). A ring that runs fast by df moves its edges
* earlier by d(dt)/dt = -df / f_vco per second, so the loop around dt is
*     G(s) = G_t x Z(s) x K_VCO[Hz/V] / (f_vco x s),     f_vco = N x 250 MHz.
* In the terms of the project's loop gain (phase in radians of the ring,
* dphi = 2 pi f_vco x dt): beta = G_t / (2 pi f_vco) = K_APD x K_PAC x g_m x
* T_d/T_ref in A/rad, and G(s) = beta x Z(s) x K_VCO[rad/s/V] / s, the same
* function. Well below the R2-C3 pole and above the zero, Z is about R1 x
* C1/(C1+C2+C3), so the unity-gain frequency is about
*     omega_c = G_t x K_VCO[Hz/V] x R1 / f_vco = beta x K_VCO[rad/s/V] x R1
* (less by C1/(C1+C2+C3), 0.97 here). The sampled pump (one charge packet a
* reference cycle, its pulse centred about 0.8 ns after the edge) is modelled by
* a delay of T_ref/2 + 0.8 ns = 2.8 ns, which costs about 4.5 degrees at 4.5 MHz.
*
* Design point: G_t = 8 nA/ps, K_VCO = 1.6 GHz/V (the vco bench will measure it;
* the gain trim then holds beta x K_VCO x R1 constant), N = 28.
* Values, and the reason for each:
*   R1 = 16.5 kohm  sets omega_c: 8e3 A/s x 1.6e9 Hz/V x 16.5 kohm / 7 GHz x 0.97
*                   = 2 pi x 4.5 MHz, the middle of the specification's 3 to 6 MHz.
*   C1 = 16 pF      zero at 1/(2 pi R1 C1) = 0.60 MHz, 7.5 times below omega_c, so
*                   that with C2 the phase margin is about 60 degrees; at the limit
*                   of a few tens of pF.
*   C2 = 0.3 pF     pole (C1+C2)/(2 pi R1 C1 C2) = 32.8 MHz: the phase peak of the
*                   zero and this pole sits at omega_c; C2 takes each pump packet
*                   (at most about 1 fC near lock: 1.9 mV across C2 and C3) so that
*                   the current pulse does not reach the ring through R1 alone.
*   R2 = 13 kohm,
*   C3 = 0.2 pF     the ripple pole 1/(2 pi R2 C3) = 61 MHz: 12.5 dB less ripple at
*                   the 250 MHz reference for about 4 degrees of margin; C3 is many
*                   times the ring's control-input capacitance, so the ring's load
*                   does not move the pole.
* Open loop from these values (delay of 2.8 ns included, with 20 fF of drain
* capacitance assumed on icp and 10 fF of gate capacitance on vctl; a hand
* analysis, not a simulation):
*   N = 28, G_t = 8 nA/ps, K_VCO = 1.6 GHz/V:   4.52 MHz, 60.1 degrees
*   N = 20, G_t trimmed to 5.71 nA/ps:          4.52 MHz, 60.1 degrees
*   N = 20, G_t untrimmed at 8 nA/ps:           6.12 MHz, 54.5 degrees
*   N = 28, K_VCO = 1.0 / 2.5 GHz/V, untrimmed: 2.92 MHz, 63.8 / 6.75 MHz, 52.2
* With R1 and the bias resistor that sets I_PAC both scaling with rscale, and
* C1 to C3 with cscale, the zero and poles move by rscale x cscale over corners.
*
* Wire loads: {cwire} on n1 and on vctl, the net this block drives.

.subckt lpf icp vctl vss
R1 icp n1 {16.5k*rscale}
C1 n1 vss {16p*cscale}
C2 icp vss {0.3p*cscale}
R2 icp vctl {13k*rscale}
C3 vctl vss {0.2p*cscale}
Cw1 n1 vss {cwire}
Cw2 vctl vss {cwire}
.ends lpf
