* ring: three-stage single-ended inverter ring, lightly starved by vctl, with a
* switched-capacitor band bank of 16 bands.
*
* Ports: vctl (control, 0.20 V to 0.50 V; the frequency rises with it), b0..b3 (band
* code, LSB b0; a higher code switches in more capacitance and lowers the frequency,
* b = 0 is the fastest band), ren (high: run; low: stopped), ring (output of the third
* stage), vdd, vss.
*
* Topology
*   Stage 1 (n1): NAND of ring and ren. Stages 2 (n2) and 3 (ring): inverters built the
*   same way, with their enable inputs tied high, so the three stages match.
*   Each stage: PMOS pull-up from vdd; NMOS pull-down in series with an enable NMOS into
*   a footer node sK; the footer is a fixed NMOS (gate vdd) in parallel with the starving
*   NMOS (gate vctl). Only the pull-down is starved, and only in part: the fixed footer
*   always carries most of the current, so vctl tunes the ring lightly and the ring
*   keeps running at the bottom of the window.
*   Band bank on n1 and n2 (the same code on both): each bit is an ideal capacitor from
*   the node to a switch node dX_k and a kit NMOS from dX_k to vss, gate b_k. A switched-
*   off capacitor floats in series with the small drain capacitance of its switch. A
*   fixed capacitor on n1 and n2 sets the top band. The ring node carries no bank: the
*   third stage drives it with fast edges into the output buffer, the APD's ring input
*   and the divider's clock input.
*   ren low: the enable NMOS of stage 1 opens its pull-down and a small PMOS pulls n1
*   high, so n1 = 1, n2 = 0, ring = 1, with no static path (leakage only). In stages 2
*   and 3 the same PMOS sits with its gate at vdd (off), as a matched dummy load.
*
* Sizes and their reasons
*   Main PMOS / NMOS: slvt, l = 40n (twice the minimum, for lower flicker noise),
*     nfin = 8, m = 10 (80 fins each). slvt has the most overdrive at 0.7 V, hence the
*     smallest frequency spread over process, supply and temperature of the three
*     flavours tried (docs/failures/ring-corner-spread.md); 80 fins set the node
*     charge and the power (about 0.7 mW at 7 GHz at typical), since a larger node
*     charge gives lower phase noise.
*   Enable NMOS: slvt, l = 20n, nfin = 8, m = 20: wide and short, so that it adds little
*     resistance in series with the main NMOS.
*   Fixed footer: slvt, l = 40n, nfin = 8, m = 3. Starving NMOS: slvt, l = 40n, nfin = 4,
*     m = 5. Their ratio sets the tuning span of a band over the window (17 % of its
*     frequency in band 0 to 24 % in band 15 at typical): wide enough that adjacent
*     bands overlap by more than 20 % of a band's span at every corner, the fastest
*     pair (the largest relative step) included. slvt keeps the starving device
*     conducting at vctl = 0.20 V, which keeps the tuning curve close to linear.
*   Stop PMOS: slvt, l = 20n, nfin = 2: only holds n1 high when stopped.
*   Band bank, the same on n1 and n2: bit 0 14 fF, bit 1 30 fF, bit 2 61.5 fF, bit 3
*     136 fF, switched by nmos_rvt l = 20n of 22, 2 x 24, 4 x 25 and 8 x 27 fins (about
*     1.6 fins a fF in every bit, so every bit has the same RC, estimated at a few
*     ps). The
*     weights are binary with bit 0 trimmed and the upper bits raised a little: the
*     step between codes then grows with the code, so the relative step between the
*     fastest bands (the smallest overlap) shrinks, and the range grows, at little
*     cost to the slower pairs. Every higher code adds capacitance (steps of 14, 16,
*     14, 17.5, ..., 30.5 fF a node at code 7 to 8). The bank's span is set by the
*     spread of the kit's corners: the fastest band at vctl = 0.50 V must reach 7.0 GHz
*     at ss (0.665 V, cscale 1.15) at 125 C, and the slowest band at vctl = 0.20 V must
*     reach down to 5.0 GHz at ff (0.735 V, cscale 0.85) at -40 C.
*   Fixed capacitor: 40 fF on n1 and on n2, which puts the top of the fastest band at
*     about 11 GHz at typical (an ideal capacitor: MOS capacitors made the operating point
*     singular, docs/failures/ring-moscap-singular.md).
*   Every local net carries {cwire}.
*
* Loads on the inputs (estimates from gate counts): vctl about 6 fF (three starving
* gates of 20 fins); ren about 10 fF (160 enable fins and the stop PMOS); b3 about
* 2 x 216 switch fins, b0 2 x 22.
* Stopped (ren low): leakage only, 0.3 uA at tt 25 C, 8.7 uA at ff 125 C (one ring,
* vctl = 0.35 V: a transient of the schematic run with ngspice outside signoff).
*
* Figures (signoff sim signoff/eclap.toml vco --corner tt, ss, ff; from the schematic:
* transistors with estimated wire loads; loads: the output buffer into 20 fF, the
* divider's clock input (a matched kit-inverter stand-in over all bands, the real
* divider at the two ends of the range) and a kit-inverter stand-in for the APD's
* input). At tt, 25 C: band 0 spans 9.45 to 11.05 GHz (K_VCO 5.3 GHz/V over the
* window), band 15 spans 3.10 to 3.84 GHz (2.5 GHz/V); with the real loads the range
* is 3.13 to 11.11 GHz; the ring draws about 0.71 mW at 7.0 GHz; the ring node's
* 20-80 % rise and fall times there are 13 and 15 ps. At the corners: highest
* frequency 7.65 GHz at ss, 125 C; lowest 4.71 GHz at ff, -40 C; smallest overlap of
* adjacent bands 28.4 % (ff, 125 C, bands 1 and 2).

.subckt ring vctl b0 b1 b2 b3 ren ring vdd vss
* stage 1: NAND(ring, ren) -> n1
Np1  n1 ring vdd vdd pmos_slvt l=40n nfin=8 m=10
Nn1  n1 ring x1  vss nmos_slvt l=40n nfin=8 m=10
Ne1  x1 ren  s1  vss nmos_slvt l=20n nfin=8 m=20
Nf1  s1 vdd  vss vss nmos_slvt l=40n nfin=8 m=3
Nc1  s1 vctl vss vss nmos_slvt l=40n nfin=4 m=5
Nh1  n1 ren  vdd vdd pmos_slvt l=20n nfin=2
* stage 2: n1 -> n2
Np2  n2 n1   vdd vdd pmos_slvt l=40n nfin=8 m=10
Nn2  n2 n1   x2  vss nmos_slvt l=40n nfin=8 m=10
Ne2  x2 vdd  s2  vss nmos_slvt l=20n nfin=8 m=20
Nf2  s2 vdd  vss vss nmos_slvt l=40n nfin=8 m=3
Nc2  s2 vctl vss vss nmos_slvt l=40n nfin=4 m=5
Nh2  n2 vdd  vdd vdd pmos_slvt l=20n nfin=2
* stage 3: n2 -> ring
Np3  ring n2 vdd vdd pmos_slvt l=40n nfin=8 m=10
Nn3  ring n2 x3  vss nmos_slvt l=40n nfin=8 m=10
Ne3  x3 vdd  s3  vss nmos_slvt l=20n nfin=8 m=20
Nf3  s3 vdd  vss vss nmos_slvt l=40n nfin=8 m=3
Nc3  s3 vctl vss vss nmos_slvt l=40n nfin=4 m=5
Nh3  ring vdd vdd vdd pmos_slvt l=20n nfin=2
* band bank on n1
Cb10 n1 d10 {14f*cscale}
Cb11 n1 d11 {30f*cscale}
Cb12 n1 d12 {61.5f*cscale}
Cb13 n1 d13 {136f*cscale}
Ns10 d10 b0 vss vss nmos_rvt l=20n nfin=22 m=1
Ns11 d11 b1 vss vss nmos_rvt l=20n nfin=24 m=2
Ns12 d12 b2 vss vss nmos_rvt l=20n nfin=25 m=4
Ns13 d13 b3 vss vss nmos_rvt l=20n nfin=27 m=8
Cf1  n1 vss {40f*cscale}
* band bank on n2
Cb20 n2 d20 {14f*cscale}
Cb21 n2 d21 {30f*cscale}
Cb22 n2 d22 {61.5f*cscale}
Cb23 n2 d23 {136f*cscale}
Ns20 d20 b0 vss vss nmos_rvt l=20n nfin=22 m=1
Ns21 d21 b1 vss vss nmos_rvt l=20n nfin=24 m=2
Ns22 d22 b2 vss vss nmos_rvt l=20n nfin=25 m=4
Ns23 d23 b3 vss vss nmos_rvt l=20n nfin=27 m=8
Cf2  n2 vss {40f*cscale}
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
.ends ring
