# ring: a 4 to 9 GHz range at typical does not cover 5 to 7 GHz at the corners

Symptom. The first rings (rvt stages, l = 40n, binary band bank) were sized for a
range of about 4 to 9 GHz at typical. Run at the corners of the specification
(sixteen-band sweeps of the schematic, transistors with estimated wire loads, in
the oscillator bench's set-up), the fastest band at vctl = 0.50 V fell to 0.70 of its
typical frequency at ss, 125 C, and the slowest band at vctl = 0.20 V rose to 1.54
times its typical frequency at ff, -40 C: 4 to 9 GHz at typical would have been about
6.3 GHz at the top at ss and 6.2 GHz at the bottom at ff, covering neither end.

Cause. At each extreme corner everything moves the same way: process (about -15 % /
+16 % at 25 C), supply (0.665 V: -8 %), temperature (125 C: -6 %; -40 C: +8 %) and the
capacitor spread (cscale 1.15 / 0.85 on the bank and the fixed capacitor). The ring
must therefore span about 3.3 : 1 at typical with 16 bands, so the relative step
between the two fastest bands is about 11 %, and the bands must be wide enough that
this pair still overlaps by 20 % of a band at the hot fast corner, where the
tuning span per band is smallest.

Fix. The stages use slvt devices (the smallest spread of the three flavours tried:
0.73 / 1.40 against 0.72 / 1.46 for lvt and 0.70 / 1.54 for rvt, same set-up), the
range at typical is about 3.1 to 10.7 GHz, and the span per band is about 17 % (band
0) to 23 % (band 15) of its frequency over the window. The cost is K_VCO: 2.4 to
5.1 GHz/V per band at typical, above the 1 to 2.5 GHz/V first aimed at; the loop is
designed from the K_VCO that the oscillator bench measures in each band.
