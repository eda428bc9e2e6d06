# loop: the tail after the aid path's hand-over is the main loop's own overshoot; the aid charge near the dead zone's edges is no lever

Symptom. After the aid path hands over, the ring overshoots the lock point and comes
back at the pace of the filter's zero. CI's run of commit f9b764a (bench loop, step.csv,
offsets from the bench's lock point; schematic; read from that run's records, not
re-run here): -10.9 ps at tt, N = 28 (start +62.5 ps), +11.2 ps at ss, 28, -11.6 ps at
ff, 28 (start +44.6 ps; outside the 10 ps window for cycles 26 to 45), +9.7 ps at tt, 20;
bench loop from starts that CI does not use (ECLAP_LOOP_START, the same commit): -15.5 ps
(ff, 28) and -21.6 ps (ff, 20) from late starts. The aim was every tail within 8 ps of
the lock point, by less frequency error at the hand-over.

Where the frequency error comes from. A charge Q into icp moves the ring's phase at once
by K_VCO Q R1 (C1 / C)^2 / f_vco through the filter's zero and leaves it K_VCO Q /
(C f_vco) off the channel (C every capacitance of the filter; benches/loop_counts.py).
With analog/lpf.sp's elements and bench loop's own loop parameters (tt, N = 28: G_t
7.159 nA/ps, K_VCO 5.312 GHz/V, the parameters of tests/test_loop_counts.py; ff, N = 28:
K_VCO 6.07 GHz/V of analog/lpf.sp's table and G_t 4.957 nA/ps, chosen so that the
sampled model's crossover is the 3.56 MHz of bench loop's model stage at ff, 28 in that
CI run; rscale = cscale = 0.85 at ff), model/loop_gain.py:
  tt: C 29.03 pF, R1 C1 168.0 ns, tau = R1 C1^2 / C 162.1 ns; 1 fC: 4.24 ps of phase, 26.1 ppm
  ff: C 24.68 pF, R1 C1 121.4 ns, tau 117.1 ns;               1 fC: 4.11 ps of phase, 35.1 ppm
A move dE of the phase made by charge given t_w (charge-weighted) before the hand-over
leaves dE / (tau + t_w) of frequency error, whatever the charge's size a pulse. The aid
path moves the ring 30 to 50 ps in 3 to 6 pulses (below), so t_w is a few cycles against
tau's 29 to 41 cycles: the error is close to dE / tau, set by how far the ring was moved,
not by the last pulses' charge.

The aid pump's charge a cycle past each edge, the top's context (`python3
studies/aid_zone.py C ring --n 28 --band B --vctl V --offsets ...`, the working tree of
commit f9b764a, no circuit changed; schematic; runs build/aid_zone/tt_ring_28_tail with
band 4, 0.398 V, and ff_ring_28_tail with band 8, 0.334 V, the ring then found at 0.4257
and 0.3912 V): edges tt +15.95 / -25.79 ps from refd (analog/dzc.sp's Figures: +16.0 /
-26.3), ff +16.58 / -22.77 ps (+17.7 / -24.2 there; this run's down edge extrapolated
from its nearest passing cycle at -26.49 ps, with no quiet cycle between -0.03 and
-26.49 ps); ps past the edge, fC:
  tt up    0 to 4.2: 0;  5.3: 0.033;  6.4: 0.39;  8.4: 0.77; 10.5: 1.01; 14.5: 1.38; 19.5: 1.76; 29.5: 2.46
  tt down  0 to 3.8: 0;  4.8: 0.22;   5.8: 0.62;  7.8: 1.09;  9.8: 1.42; 13.8: 1.95; 18.8: 2.49; 28.8: 3.44
  ff up    0 to 4.2: 0;  5.1: 0.095;  5.9: 0.51;  6.8: 0.71;  8.7: 1.01; 10.5: 1.25; 14.4: 1.64; 29.1: 2.83
  ff down  0 to 3.7: 0;  4.8: 0.047;  5.8: 0.53;  6.9: 0.84;  7.9: 1.06; 11.0: 1.58; 17.1: 2.32; 32.2: 3.75
  ss up    0 to 6.9: 0;  7.9: 0.027;  9.0: 0.25; 11.0: 0.70; 13.1: 0.94; 17.1: 1.29; 22.2: 1.65; 32.3: 2.28
  ss down  0 to 4.2: 0;  5.3: 0.054;  7.3: 0.60;  9.4: 1.02; 13.4: 1.57; 18.4: 2.11; 28.5: 3.00
(ss: run build/aid_zone/ss_ring_28_tail, band 0, 0.333 V, the ring found at 0.3207 V;
edges +14.25 / -30.43 ps, analog/dzc.sp's +16.0 / -30.1; its up edge extrapolated, the
first offset asked, +17.99 ps, already passing 8.6 ps of upd; each row less the 0.008 fC
that the pump put into icp in every cycle's window there, pulse or none.) So everything
that the aid pump gives within about 8 ps of an edge is at most about 1 fC a cycle (0.03
to 1.09 fC at 7.3 to 8.4 ps past): 26 ppm at tt and 35 ppm at ff, against the 311 and
353 ppm that bench loop's counts used.

The tail against the error, bench loop's own counts model (benches/loop_counts.py,
response, windows_pass, settled_from and counts with the error forced and the judged
floor left out; hand-over 21 ps (tt) and 20 ps (ff) from the lock point; a scratch
calculation, not committed; model):
  tt, 28  311 ppm: peak -10.76 ps, 10 cycles outside 10 ps; counts 78 cycles
          156 ppm: peak  -6.83 ps, none outside;           counts 64
  ff, 28  353 ppm: peak -14.45 ps, 29 cycles outside;      counts 109
          176 ppm: peak  -9.01 ps, none outside 10 ps;     counts 82
  no error: -3.10 ps (tt), -4.18 ps (ff). Within 8 ps asks for about 199 ppm at tt and
  131 ppm at ff. At tt, N = 28 the counts take the error from the judged floor (641.1
  ppm, measured once on transistors), not from the aid charge's bound (193 ppm): a
  smaller aid charge would not shorten tt's run until that floor is measured again.
From dE / (tau + t_w), 131 ppm at ff from the +44.6 ps start (dE about 31 ps, the cycle
model below) needs t_w of about 120 ns (30 cycles) and 199 ppm at tt from +62.5 ps (dE
about 47 ps) about 75 ns (19 cycles): charge given on average 19 to 30 cycles before the
hand-over, a pull-in of some 40 to 60 cycles, against about 10 on transistors.

Attempts (all in the cycle model of studies/aid_handover.py: the sampled main loop,
saturated outside the capture, the hand-over gate, and the aid charge table of the two
runs above; `python3 studies/aid_handover.py OUTPUT --lock -5.10 --gt 7.159 --kvco
5.312 --carry 0.279 --delay 0.734 --td 1.023 --capture=-41.5,41.42 --qsat 1.20,0.78` at
tt and `--lock -2.25 --gt 4.957 --kvco 6.07 --corner ff --carry 0.19 --delay 0.684 --td
0.949 --capture=-34.67,34.13 --qsat 0.96,1.69` at ff; for attempts 1 and 2 the rows'
charges scaled by their distance past the run's own edge;
model; no circuit changed). Peak past the lock point after the hand-over, by start from
the lock point:
                                    tt +67.6   tt -57.4   ff +46.9   ff +64.8   ff -64.8
  today's table                      -9.74      +9.05     -10.30     -14.64     +15.33
  the linear main loop alone         -10.00     +8.49      -9.80     -13.54     +13.54
  1. charge halved within 10.6 (tt) / 8.8 ps (ff) of each edge
                                     -9.73      +8.81     -10.19     -14.64     +15.00
  2. no charge within those spans    -9.71      +8.62     -10.09     -14.64     +14.71
  3. all aid charge halved           -8.97      +7.97      -9.28     -13.14     +13.34
     (pull-in: the last aid pulse in cycles 10, 6, 7, 8, 7, against 5, 3, 3, 4, 3 today)
At ss (`--lock=-6.82 --gt 8.88 --kvco 4.15 --corner ss --carry 0.25 --delay 0.853 --td
1.180 --capture=-55.41,53.30 --qsat 1.2,1.2`, G_t and K_VCO of analog/lpf.sp's table at
N = 28, 5.37 MHz; the saturated charge not measured there, 1.2 fC taken), from +55.7 /
-55.7 ps: today -6.53 / +6.96, 1 (within 10.0 ps) -6.53 / +6.93, 2 -6.53 / +6.91, 3
-6.11 / +6.49 (last aid pulse in cycles 14 and 8 against 6 and 4); the linear loop alone
-7.69 / +7.69. With G_t 6.70 nA/ps and K_VCO 3.95 GHz/V (3.96 MHz, the parameters of
bench loop at ss, N = 28 in docs/failures/loop-model-agreement-ss28.md): today -7.49 /
+7.86, 2 -7.49 / +7.83, 3 -6.83 / +7.23; the linear loop alone -7.82 / +7.82. The
transistors' +11.2 ps at ss, 28 lies 3 to 4 ps beyond every one of these: there the
transistor loop has been slower than its sampled model before (that note: a loop gain
about 0.75 of the model's would match), and no aid variant moves the model's tail by
more than 0.7 ps.
(At tt and ff the cycle model's today is within 1.3 ps of the transistors' -10.9 ps at
tt, 28 and -11.6 ps at ff, 28 from +46.9 ps; its +64.8 ps start stands in for the late
held-out starts; the tables end at +-45 to +-55 ps, and the model holds the last row's
charge beyond.) Today's pull-ins in that model: the last pulses that move charge come
5.4 to 14.4 ps past the edge, 0.07 to 1.56 fC (tt +67.6: ... 24.3 ps past 2.09 fC, 14.4
ps 1.36 fC, 5.4 ps 0.07 fC; tt -57.4: 18.7 ps 2.48 fC, 6.8 ps 0.86 fC; ff +46.9: 19.7 ps
2.10 fC, 9.6 ps 1.13 fC; ff +64.8: 25.7 ps 2.56 fC, 13.6 ps 1.56 fC; ff -64.8: 20.8 ps
2.70 fC, 7.1 ps 0.90 fC); the hand-over's first cycle then lies 0.6 to 2.7 ps inside the
edge. 1 and 2 move the tail by at most 0.6 ps: the small pulses are few, and where they
are, the charge that they no longer give is given by the main path after the hand-over
instead (the move is the same; 1 fC less at the hand-over is 4.2 ps more to move and 26
ppm less error, which cancel). 3 lowers the tail by 0.8 to 2.0 ps and doubles the pull-
in. No variant brings the five starts within 8 ps (only tt -57.4 under 3, +7.97 ps);
every one stays within 1.8 ps of the linear main loop's own overshoot from the same
start, which is 14.8 % of the start at tt and 20.9 % at ff: the tail is the main loop's
step response, and the aid path adds little to it. The creator's smallest pulses (3 to 7
ps wide at the first passing offsets of these runs) are no lever either: the aid pump
moves nothing for upd and dnd below about 9 to 12 ps.

What does move it (cycle model, the same tables; out of this work's blocks, not
changed): C1 x 1.5 gives -6.91 / +6.35 ps at tt and -7.56 / -10.67 / +11.08 ps at ff
(phase margin 65.3 and 67.0 degrees); C1 x 2 gives -5.37 / +4.91 and -6.02 / -8.46 /
+8.74 ps (zero at 0.47 MHz); G_t x 1.5 at ff (the trim at ff, 5.13 MHz) gives -7.91 /
-11.07 / +11.56 ps. Only a lower zero (a larger C1, the largest element already, or R1
C1 with the trim) brings the late starts near 8 ps.

Found on the way (cycle model, tt, today's table): a start 3 to 7 ps past an edge (+24
to +28 ps or -23.5 to -25.5 ps from the lock point) crawls for 18 to 47 cycles before
the hand-over, where the creator passes pulses (so the hand-over gate holds the main
pump off every next cycle) but the aid pump moves nearly nothing. The model's gate
holds from the creator's edge, where the gate (analog/aidgate.sp) catches from about 7
ps of pulse, 1 to 3 ps past it, so the model's band is wider than the circuit's; a ring
that arrives in that band slowly would wait there on transistors too. Lowering the
charge near the edges widens that band (attempt 2 from +-30 ps: 99 and 104 cycles at
tt) and is one more reason not to.

Fix. None in the aid path: its charge near the dead zone's edges sets neither the
frequency error at the hand-over nor the tail. The levers are the main loop's: the
filter's zero against the crossover (analog/lpf.sp) and the trim at ff. The dead zone's
edges and their margins to the capture are unchanged.
