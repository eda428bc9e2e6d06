# ring: a ring node high for 52 to 64 % of its period turns the APD's late decisions

Symptom. The aperture phase detector (analog/apd.sp) decides whether a ring edge
outside its capture is early or late from whether the ring node is still high at the
reference edge refd, which holds only if the ring falls half a period after it rises.
On the ring starved in its pull-downs alone (analog/ring.sp before this change), the
ring node was high for 0.523 (band 0, vctl = 0.50 V) to 0.641 (band 15, 0.20 V) of its
period at tt, 25 C (the waveforms of `signoff sim signoff/eclap.toml vco --corner tt
--at temp=25 -j 1` on commit ea75d11, read with the oscillator bench's high-fraction
measure; schematic), 0.556 to 0.637 at ff, -40 C (bands 4 and 15, a deck of the same
rings and loads run with ngspice outside signoff), and 0.58 to 0.61 at 5 GHz in bench
loop at tt and ss (signoff/pending, apd-late-side-duty): a late ring edge whose previous
fall came within about 11 ps before refd was read as early, the wrong sign (at +41 and
+61 ps at ss and +52.5 ps at tt in bench model's capture runs, at +90 ps in bench apd at
ss, N = 20, as that row records).

Cause. Only the pull-downs were starved, so every falling edge of n1, n2 and ring was
slower than the rising one, and the slow, band-loaded falls of n1 and n2 move the
switching instant of the next stage (its input crosses the next stage's switching
level early on a slow fall). In a three-stage ring the ring node's high time is the
sum of the delays of n1's fall, n2's rise and ring's fall; with one-sided starving
the edge shapes of the two inner nodes differ and the sum does not cancel. Removing
stage 3's starving footer alone made it worse (0.61 in band 4, a scratch probe), as
the asymmetry comes from the inner nodes' slow falls; it grew with the band's
capacitance (0.54 in band 0 to 0.63 in band 15 at vctl = 0.35 V).

Fix. Every stage is now starved on both sides with the same structure: a fixed NMOS
footer in parallel with the vctl NMOS, and a fixed PMOS header in parallel with a PMOS
whose bias vbp is mirrored from a replica of the vctl NMOS, sized so that the header's
current copies the footer's (analog/ring.sp's header gives the sizes and reasons).
Each node then rises as it falls, in every band; a remaining mismatch of pull-up and
pull-down strength moves the ring node's high time only by about a twelfth of the
stage's relative mismatch, as the three stages' asymmetries alternate in sign around
the ring. The oscillator bench now prints the ring node's high fraction (duty_min,
duty_max over every band and control point, and the two ends decks' with the real
loads). `signoff sim signoff/eclap.toml vco --corner C -j 2` on commit 2b80c91
(schematic): 0.499 to 0.506 at tt 25 C, 0.486 (ss 125 C, band 15 at 0.50 V) to 0.516
(ff -40 C, band 15 at 0.20 V with the real loads) over tt, ss and ff at -40, 25 and
125 C; every row of the bench met (range_low 4.498 GHz at ff -40 C, range_high
7.687 GHz at ss 125 C, band_overlap 40.0 % at ss -40 C). Bench model on the same
commit met its rows at tt, ss and ff (bandwidth 4.616 to 5.564, 4.627 to 5.212 and
3.346 to 3.702 MHz; phase margin 59.69 deg or more). Not run: bench loop, and the
APD's bench with this ring's edges (the ring node's 20-80 % edges at 7 GHz are
20.1 / 18.8 ps at tt 25 C, 13.2 / 14.8 ps on the former ring).

Tried and not kept (scratch decks of the ring with the oscillator bench's loads run
with ngspice outside signoff, and, where named, signoff sim runs of bench vco and model
on the working tree after commit ea75d11; tt 25 C unless named; schematic):
- Both sides starved with the P header mirrored from a replica through a diode of the
  replica's own size: the replica's NMOS left saturation at the top of the window
  (vbp down to 0.18 V), the header's current fell to 0.68 of the footer's at
  vctl = 0.50 V and the tuning curve flattened above 0.35 V. A diode of twice the
  replica's fins keeps the replica saturated: the header tracks the footer within
  0.91 to 1.14 over the window at tt, ss and ff and -40 to 125 C (DC sweep).
- A plain inverter branch in parallel with a separately starved branch on each side
  (the starving device in saturation): duty 0.48 to 0.52, but the tuning curve was
  convex at the bottom of the window (K_VCO at a lock point of 0.27 V only 0.67 of the
  trim's chord from 0.34 to 0.48 V in bench vco; bench model at tt gave a bandwidth of
  3.63 MHz at N = 21 and 5.65 MHz at N = 20), and at ff, -40 C nearly flat below 0.25 V.
- A shared footer with a large fixed part (footer about as strong as the main device):
  the curve peaked at 0.27 V and flattened above (K_local / K_chord 1.05 to 1.59 for
  lock points from 0.40 to 0.27 V).
- lvt starving devices: the replica's current at 0.20 V was too small to settle vbp
  within the bench's 1.5 ns points, and the curve bent at 0.30 V.
The kept form keeps the footer and header weaker than the main devices (0.4 to 0.5 of
their fins), as the former ring's footer was, which gives a curve whose local slope
at the lock points is 0.98 to 1.14 times the trim's chord at tt 25 C (the former ring
0.97 to 1.12), 1.05 to 1.11 at ff -40 C and 1.08 to 1.19 at ss 125 C
(`python3 rtl/make_trim_pkg.py --chord` on the tuning curves of the runs above).
