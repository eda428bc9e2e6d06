* ring: three-stage single-ended inverter ring, lightly starved by vctl on both edges,
* with a switched-capacitor band bank of 16 bands.
*
* Ports: vctl (control, 0.20 V to 0.50 V; the frequency rises with it), b0..b3 (band
* code, LSB b0; a higher code switches in more capacitance and lowers the frequency,
* b = 0 is the fastest band), ren (high: run; low: stopped), ring (output of the third
* stage), vdd, vss.
*
* Topology
*   Stage 1 (n1): NAND of ring and ren. Stages 2 (n2) and 3 (ring): inverters built the
*   same way, with their enable inputs tied high, so the three stages match.
*   Each stage is its own mirror image, pull-up for pull-down:
*     pull-down: main NMOS Nn (gate: the stage input) in series with an enable NMOS Ne
*       into a footer node sK; the footer is a fixed NMOS Nf (gate vdd) in parallel with
*       the starving NMOS Nc (gate vctl);
*     pull-up: main PMOS Np (gate: the stage input) in series with a PMOS Nq (gate vss),
*       the counterpart of Ne, from a header node hK; the header is a fixed PMOS Ng
*       (gate vss) in parallel with the starving PMOS Nb (gate vbp).
*   Bias vbp: a replica of the starving NMOS, Nr (gate vctl, source vss), into a diode-
*   connected PMOS Nd (vbp). The replica has a tenth of one stage's starving fins and
*   the diode a tenth of one stage's starving header, so each header's starving PMOS
*   carries the current of its stage's starving NMOS; the diode has twice the replica's
*   fins, which keeps the replica saturated over the whole window (vbp 0.27 to 0.51 V at
*   tt) and makes the copy hold at the small drain voltages of the header and footer
*   while an edge passes: at 50 mV across both, the header's starving PMOS carries
*   0.91 to 1.14 times the footer's starving NMOS over 0.20 to 0.50 V at tt, ss and ff,
*   -40, 25 and 125 C (a DC sweep of the replica, the diode and one fin group of each,
*   ngspice with the kit's corner models outside signoff). With a diode of the replica's
*   own fins the replica left saturation (vbp down to 0.18 V) and the copy fell to 0.68
*   at 0.50 V. vbp has a DC path through the diode in every state and its own {cwire};
*   its pole (the diode's g_m into the three headers' gates) is at 0.95 GHz at
*   vctl = 0.20 V and 2.8 GHz at 0.35 V (tt; an AC run of the replica, the diode and the
*   headers' gates, ngspice outside signoff), far above the loop's bandwidth.
*   Only the part of each edge current that flows in Nc and Nb tunes: the fixed
*   devices carry most of it, a light starving.
*   Band bank on n1 and n2 (the same code on both): each bit is an ideal capacitor from
*   the node to a switch node dX_k and a kit NMOS from dX_k to vss, gate b_k. A switched-
*   off capacitor floats in series with the small drain capacitance of its switch. A
*   fixed capacitor on n1 and n2 sets the top band. The ring node carries no bank: the
*   third stage drives it with fast edges into the output buffer, the APD's ring input
*   and the divider's clock input.
*   ren low: the enable NMOS of stage 1 opens its pull-down and a small PMOS Nh pulls n1
*   high, so n1 = 1, n2 = 0, ring = 1. In stages 2 and 3 the same PMOS sits with its gate
*   at vdd (off), as a matched dummy load. Every node keeps a DC path when stopped (the
*   header and footer nodes through their fixed devices). The replica is not switched
*   off, so that vbp is settled when the ring starts: the stopped ring draws the
*   replica's current (figures below) besides leakage.
*
* Why the duty is 50 % by construction
*   The ring node is high from its rise to its fall, that is for the delays of n1's
*   fall, n2's rise and the ring's fall; it is low for n1's rise, n2's fall and the
*   ring's rise. With each stage a mirror image of itself (the same devices in the pull-
*   up as in the pull-down, the starving current of the header a copy of the footer's
*   through the replica), each node rises as it falls, whatever its band capacitance,
*   the control voltage or the slope of its input, so the two halves are equal. What is
*   left is the ratio of PMOS to NMOS strength of the fixed and main devices, which
*   moves with the corner (a PMOS carries 0.65 to 0.84 of an NMOS of the same fins in
*   the linear region, 0.70 to 0.89 saturated, over tt, ss and ff at -40 to 125 C: DC
*   runs of the kit's models outside signoff); the PMOS fins are sized for equal
*   strength at tt, 25 C. Such a mismatch of pull-up against pull-down alternates in
*   sign around an odd ring (n1's fall, n2's rise and ring's fall against their
*   opposites), so it moves the ring node's high fraction only by about a twelfth of the
*   stage's relative mismatch; most of what remains comes from the inner nodes' slow
*   edges meeting a switching level that is not quite half the supply, which is why the
*   high fraction drifts a little with the band's capacitance (figures below).
*   The former ring starved only its pull-downs and was high for 0.52 to 0.64 of its
*   period (docs/failures/ring-duty-apd-decision.md).
*
* Sizes and their reasons
*   Main PMOS / NMOS Np / Nn: slvt, l = 40n (twice the minimum, for lower flicker
*     noise), 176 / 128 fins (nfin = 8, m = 22 / 16). slvt has the most overdrive at
*     0.7 V, hence the smallest frequency spread over process, supply and temperature
*     (docs/failures/ring-corner-spread.md). The footer and header are weaker than the
*     main devices (0.4 to 0.5 of their fins), so that they, not the main devices, limit
*     each edge's current: the footer node then rises while an edge passes, the starving
*     device works near saturation and the tuning curve keeps its slope over the window
*     (a stronger footer, about as strong as the main device, gave a curve that peaked
*     at 0.27 V and flattened above it; the logic's gain trim reads K_VCO as a chord from
*     0.34 to 0.48 V and applies it at the lock point).
*   PMOS against NMOS, every pair: 1.33 to 1.5 times the fins (main 176 / 128, series
*     256 / 192, fixed 48 / 32), for equal pull-up and pull-down strength at tt, 25 C;
*     the ring node's high fraction is 0.499 to 0.506 there.
*   Enable NMOS Ne and series PMOS Nq: l = 20n, 192 / 256 fins: wide and short, so that
*     they add little resistance in series with the main devices (with 128 / 176 fins
*     the fastest band ran about 7 % slower: a deck of the ring with the oscillator
*     bench's loads, ngspice outside signoff, tt).
*   Fixed footer Nf / header Ng: slvt, l = 40n, 32 / 48 fins. Starving NMOS Nc: slvt,
*     l = 40n, 20 fins (nfin = 4, m = 5); starving PMOS Nb: slvt, l = 40n, 40 fins
*     (nfin = 8, m = 5), the mirror of Nc through the replica. The ratio of starving to
*     fixed fins sets the tuning span of a band over the window (19 % of its frequency in
*     band 0 to 25 % in band 15 at tt): wide enough that adjacent bands overlap by more
*     than 20 % of a band's span at every corner, the fastest pair included. slvt keeps
*     the starving devices conducting at vctl = 0.20 V.
*   Replica Nr: slvt, l = 40n, 2 fins (a tenth of Nc); diode Nd: slvt, l = 40n, 4 fins
*     (a tenth of Nb). Their current is 1.3 uA at vctl = 0.20 V, 16 uA at 0.35 V and
*     39 uA at 0.50 V (tt, 25 C, DC), 11 uW at the middle of the window, 1.6 % of the
*     ring's power at 7 GHz.
*   Stop PMOS Nh: slvt, l = 20n, nfin = 2: only holds n1 high when stopped.
*   Band bank, the same on n1 and n2: bit 0 12 fF, bit 1 25.5 fF, bit 2 52.5 fF, bit 3
*     115.5 fF, switched by nmos_rvt l = 20n of 19, 2 x 20, 4 x 21 and 8 x 23 fins
*     (about 1.6 fins a fF in every bit, so every bit has the same RC,
*     docs/failures/ring-bank-switch-rc.md). The weights are binary with bit 0 trimmed
*     and the upper bits raised a little: the step between codes then grows with the
*     code, so the relative step between the fastest bands (the smallest overlap)
*     shrinks, and the range grows, at little cost to the slower pairs. The bank's span
*     is set by the spread of the kit's corners: the fastest band at vctl = 0.50 V must
*     reach 7.0 GHz at ss (0.665 V, cscale 1.15) at 125 C, and the slowest band at
*     vctl = 0.20 V must reach down to 5.0 GHz at ff (0.735 V, cscale 0.85) at -40 C. The
*     devices' own capacitance on n1 and n2 is larger than on the former ring (the
*     pull-up now has its header), so the bank is 0.85 of the former one.
*   Fixed capacitor: 19 fF on n1 and on n2, which puts the top of the fastest band at
*     10.8 GHz at typical and 7.69 GHz at ss, 125 C (real loads). An ideal capacitor:
*     MOS capacitors made the operating point singular
*     (docs/failures/ring-moscap-singular.md). With
*     14 fF the fastest band reached 8.37 GHz at ss, 125 C, its step to band 1 was 12.9 %
*     and the logic's band search locked N = 28 there at 0.205 V, at the edge of the
*     window (docs/failures/ring-band-search-low-lock-ss.md); 19 fF makes that step 12.0 %
*     and keeps the margin of range_high near the former ring's (9 to 10 %).
*   Every local net carries {cwire}.
*
* Noise sources (for the phase-noise study): every transistor of the three stages
* (the main devices Np, Nn, the series devices Nq, Ne, the fixed and starving footer and
* header devices Nf, Nc, Ng, Nb) on the stage nodes n1, n2, ring and their inner nodes
* xK, yK, sK, hK; the replica Nr and diode Nd on vbp, whose noise reaches every stage's
* header at once, in phase (the three Nb share vbp); vctl's own noise through Nc and Nr.
* The bank switches are on (b = 1) or off and add only their channel's thermal noise in
* series with their capacitors. The node names n1, n2, ring are those of the former
* ring.
*
* Loads on the inputs (estimates from gate counts): vctl about 5 fF (three starving
* gates of 20 fins and the replica's 2); ren about 10 fF (192 enable fins and the stop
* PMOS); b3 about 2 x 184 switch fins, b0 2 x 19.
*
* Stopped (ren low, vctl = 0.35 V): 16.8 uA at tt 25 C (the replica's 16.4 uA and
* leakage), 19.5 uA at ss 125 C, 36.2 uA at ff 125 C (one ring on 2 fF, a transient of
* the schematic run with ngspice outside signoff on commit 2b80c91); n1 = 1, n2 = 0,
* ring = 1.
*
* Figures (from the schematic: transistors with estimated wire loads). Bench vco:
* `signoff sim signoff/eclap.toml vco --corner C -j 2` (C = tt, ss, ff; -40, 25 and
* 125 C each) on commit 2b80c91, loads as in the loop: the output buffer into 20 fF,
* the divider's clock input and the APD's ring input (kit-inverter stand-ins over all
* bands, the real divider and APD at the two ends of the range). High fraction of the
* ring node over every band and control point (duty_min .. duty_max; the two ends decks
* with the real loads, bottom / top), fmin / fmax (band 15 at 0.20 V / band 0 at 0.50 V,
* real loads), smallest overlap of adjacent bands, the ring's power at 7.0 GHz, the
* ring node's 20-80 % rise / fall there:
*   point     duty            ends           fmin   fmax    overlap P(7 GHz) edges (ps)
*   tt -40 C  0.502 .. 0.512  0.511 / 0.502  3.265 11.964 42.1 % 0.732 mW 15.9 / 15.3
*   tt  25 C  0.499 .. 0.506  0.504 / 0.504  3.023 10.808 42.1 % 0.686 mW 20.1 / 18.8
*   tt 125 C  0.495 .. 0.510  0.500 / 0.507  2.821  9.536 43.2 % 0.705 mW 26.8 / 24.4
*   ss -40 C  0.498 .. 0.506  0.506 / 0.501  2.325  9.534 40.0 % 0.517 mW 16.5 / 15.6
*   ss  25 C  0.491 .. 0.505  0.497 / 0.503  2.161  8.629 40.1 % 0.469 mW 20.7 / 18.8
*   ss 125 C  0.486 .. 0.508  0.492 / 0.505  2.048  7.687 41.6 % 0.459 mW 26.9 / 23.5
*   ff -40 C  0.503 .. 0.515  0.516 / 0.503  4.498 14.375 46.3 % 1.160 mW 15.2 / 14.6
*   ff  25 C  0.505 .. 0.511  0.511 / 0.505  4.156 12.979 46.2 % 1.081 mW 18.9 / 17.8
*   ff 125 C  0.504 .. 0.513  0.509 / 0.510  3.833 11.384 44.7 % 1.063 mW 25.2 / 23.1
*   At every point the lowest high fraction lies at vctl = 0.50 V, the highest at 0.20 to
*   0.25 V. The former ring (commit ea75d11, tt 25 C, the same bench): 0.523 ..
*   0.641, fmin 3.134, fmax 11.096 GHz, 35.2 %, 0.713 mW, 13.2 / 14.8 ps; its rows'
*   worst: fmin 4.704 GHz (ff -40 C), fmax 7.641 GHz (ss 125 C), overlap 28.4 % (ff 125 C).
*   Rows: range_low worst 4.498 GHz (ff -40 C), range_high worst 7.687 GHz (ss 125 C),
*   band_overlap worst 40.0 % (ss -40 C): met at all nine points.
*   Tuning at tt 25 C (stand-in loads): band 0 9.03 to 10.77 GHz (K_VCO over the window
*   5.78 GHz/V, a span of 19.2 %), band 15 3.01 to 3.75 GHz (2.47 GHz/V, 24.6 %); the
*   former ring 5.31 and 2.44 GHz/V. K_VCO at the lock point against the gain trim's
*   chord from 0.341 to 0.481 V (`python3 rtl/make_trim_pkg.py --chord` on each run's
*   tuning.csv, N = 20 to 28, the band nearest at 0.341 V, model/loop_gain.py's lock
*   point): 0.978 to 1.136, geometric mean 1.085, at tt 25 C (the trim assumes 1.0652;
*   the former ring 0.969 to 1.118); 1.080 to 1.189 at ss 125 C; 1.045 to 1.106 at
*   ff -40 C.
*   Bench model (`signoff sim signoff/eclap.toml model --corner C -j 1` on commit
*   2b80c91; the loop model with the logic's band search and gain trim, every block
*   characterised at the corner), N = 20 to 28:
*     tt: bandwidth 4.616 to 5.564 MHz, phase margin 60.82 to 62.15 deg, gain codes 8 to
*         10, lock at 0.287 to 0.393 V, relock 0.476 to 0.776 us, cold start 7.638 to
*         7.766 us (the former ring, CI run of commit 2cd4cc3: 4.617 to 5.339 MHz,
*         61.5 to 62.4 deg);
*     ss: 4.627 to 5.212 MHz, 59.69 to 61.16 deg, codes 11 to 14, lock at 0.260 to
*         0.393 V, relock 0.348 to 0.904 us, cold start 7.794 to 8.270 us (former:
*         3.245 to 4.601 MHz, 61.3 to 63.5 deg);
*     ff: 3.346 to 3.702 MHz, 59.97 to 60.96 deg, codes 7 to 10, lock at 0.332 to
*         0.401 V, relock 0.348 to 0.648 us, cold start 7.630 to 7.638 us (former:
*         3.244 to 3.664 MHz, 59.6 to 60.9 deg).
*   Phase noise, before and after (design study studies/ring_noise.py: the impulse
*   sensitivity function from 32 charge kicks of 0.5 % of each node's C x vdd in one
*   transient, checked at twice that size, and each device's noise by .noise at 32
*   held bias points of the cycle; L(f) of the free-running ring at vctl = 0.35 V in the
*   band nearest 7.0 GHz, loaded as in bench vco; an estimate from simulated
*   sensitivities and device noise, the kit's noise section empty so BSIM-CMG's
*   defaults give the flicker; schematic):
*                         former ring (of ea75d11)          this ring (of 97b0001)
*     tt  L(1 MHz)        -79.4 dBc/Hz (band 4, 6.755 GHz)  -80.55 dBc/Hz (band 3, 7.250 GHz)
*         L(10 MHz)       -99.8                             -100.8
*         Gamma_dc n1/n2  -1.330 / -0.064                   +0.018 / -0.113
*         1/f^3 corner    0.12 MHz                          0.075 MHz
*     ss  L(1 MHz)        -79.8 (band 0, 7.081 GHz)         -79.81 (band 0, 7.050 GHz)
*         L(10 MHz)       -100.2                            -100.0
*     ff  L(1 MHz)        -81.1 (band 8, 7.101 GHz)         -83.03 (band 8, 6.695 GHz)
*         L(10 MHz)       -101.7                            -103.4
*   (`python3 studies/ring_noise.py analog/ring.sp --corner C`, one ngspice process a
*   corner on a loaded machine, the study of commit ba0cc3c; 13 to 18 minutes of CPU a
*   corner on the former ring,
*   31 to 39 on this one, whose header, footer and replica nodes are kicked too.) The
*   symmetric edges take n1's Gamma_dc from about a third of its Gamma_rms to under 1 %
*   of it at tt, so the footers' flicker reaches the phase less (flicker part of
*   L(1 MHz) -92.1 against -89.1 dBc/Hz at tt); the white part is about the same. The
*   free-running figures differ by the bands' frequencies, so they compare only within
*   about 0.6 dB (20 log10 of the frequency ratio). The ISF's check against one
*   transient each with a stated current pulse into n1: within 1.3 % at two pulses a
*   corner, but 22 to 38 % at a third, at 278 to 290 degrees, where the phase shift is
*   only 0.9 to 2.3 mrad (the ISF there is small and steep; the former ring gave 0.9
*   to 2.8 % at all three).
*   Not run on this ring: the doubled-wire-load margin.

.subckt ring vctl b0 b1 b2 b3 ren ring vdd vss
* stage 1: NAND(ring, ren) -> n1
Np1  n1 ring y1  vdd pmos_slvt l=40n nfin=8 m=22
Nq1  y1 vss  h1  vdd pmos_slvt l=20n nfin=8 m=32
Ng1  h1 vss  vdd vdd pmos_slvt l=40n nfin=8 m=6
Nb1  h1 vbp  vdd vdd pmos_slvt l=40n nfin=8 m=5
Nn1  n1 ring x1  vss nmos_slvt l=40n nfin=8 m=16
Ne1  x1 ren  s1  vss nmos_slvt l=20n nfin=8 m=24
Nf1  s1 vdd  vss vss nmos_slvt l=40n nfin=8 m=4
Nc1  s1 vctl vss vss nmos_slvt l=40n nfin=4 m=5
Nh1  n1 ren  vdd vdd pmos_slvt l=20n nfin=2
* stage 2: n1 -> n2
Np2  n2 n1   y2  vdd pmos_slvt l=40n nfin=8 m=22
Nq2  y2 vss  h2  vdd pmos_slvt l=20n nfin=8 m=32
Ng2  h2 vss  vdd vdd pmos_slvt l=40n nfin=8 m=6
Nb2  h2 vbp  vdd vdd pmos_slvt l=40n nfin=8 m=5
Nn2  n2 n1   x2  vss nmos_slvt l=40n nfin=8 m=16
Ne2  x2 vdd  s2  vss nmos_slvt l=20n nfin=8 m=24
Nf2  s2 vdd  vss vss nmos_slvt l=40n nfin=8 m=4
Nc2  s2 vctl vss vss nmos_slvt l=40n nfin=4 m=5
Nh2  n2 vdd  vdd vdd pmos_slvt l=20n nfin=2
* stage 3: n2 -> ring
Np3  ring n2 y3  vdd pmos_slvt l=40n nfin=8 m=22
Nq3  y3 vss  h3  vdd pmos_slvt l=20n nfin=8 m=32
Ng3  h3 vss  vdd vdd pmos_slvt l=40n nfin=8 m=6
Nb3  h3 vbp  vdd vdd pmos_slvt l=40n nfin=8 m=5
Nn3  ring n2 x3  vss nmos_slvt l=40n nfin=8 m=16
Ne3  x3 vdd  s3  vss nmos_slvt l=20n nfin=8 m=24
Nf3  s3 vdd  vss vss nmos_slvt l=40n nfin=8 m=4
Nc3  s3 vctl vss vss nmos_slvt l=40n nfin=4 m=5
Nh3  ring vdd vdd vdd pmos_slvt l=20n nfin=2
* the header bias: replica of the starving NMOS into a diode
Nr   vbp vctl vss vss nmos_slvt l=40n nfin=2
Nd   vbp vbp  vdd vdd pmos_slvt l=40n nfin=4
* band bank on n1
Cb10 n1 d10 {12f*cscale}
Cb11 n1 d11 {25.5f*cscale}
Cb12 n1 d12 {52.5f*cscale}
Cb13 n1 d13 {115.5f*cscale}
Ns10 d10 b0 vss vss nmos_rvt l=20n nfin=19 m=1
Ns11 d11 b1 vss vss nmos_rvt l=20n nfin=20 m=2
Ns12 d12 b2 vss vss nmos_rvt l=20n nfin=21 m=4
Ns13 d13 b3 vss vss nmos_rvt l=20n nfin=23 m=8
Cf1  n1 vss {19f*cscale}
* band bank on n2
Cb20 n2 d20 {12f*cscale}
Cb21 n2 d21 {25.5f*cscale}
Cb22 n2 d22 {52.5f*cscale}
Cb23 n2 d23 {115.5f*cscale}
Ns20 d20 b0 vss vss nmos_rvt l=20n nfin=19 m=1
Ns21 d21 b1 vss vss nmos_rvt l=20n nfin=20 m=2
Ns22 d22 b2 vss vss nmos_rvt l=20n nfin=21 m=4
Ns23 d23 b3 vss vss nmos_rvt l=20n nfin=23 m=8
Cf2  n2 vss {19f*cscale}
* wire load on every local net
Cw1  n1   vss {cwire}
Cw2  n2   vss {cwire}
Cw3  ring vss {cwire}
Cw4  x1   vss {cwire}
Cw5  x2   vss {cwire}
Cw6  x3   vss {cwire}
Cw7  s1   vss {cwire}
Cw8  s2   vss {cwire}
Cw9  s3   vss {cwire}
Cw10 d10  vss {cwire}
Cw11 d11  vss {cwire}
Cw12 d12  vss {cwire}
Cw13 d13  vss {cwire}
Cw14 d20  vss {cwire}
Cw15 d21  vss {cwire}
Cw16 d22  vss {cwire}
Cw17 d23  vss {cwire}
Cw18 y1   vss {cwire}
Cw19 y2   vss {cwire}
Cw20 y3   vss {cwire}
Cw21 h1   vss {cwire}
Cw22 h2   vss {cwire}
Cw23 h3   vss {cwire}
Cw24 vbp  vss {cwire}
.ends ring
