# ring: a 4 to 9 GHz range at typical does not cover 5 to 7 GHz at the corners

Symptom. The first rings (rvt stages, l = 40n, binary band bank) were sized for a
range of about 4 to 9 GHz at typical. Run at the corners of the specification
(band sweeps of the schematic, transistors with estimated wire loads, in decks like
the oscillator bench's, run with ngspice and the kit's corner models outside
signoff while the ring was being sized), the fastest band at vctl = 0.50 V fell to 0.70 of its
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
range at typical is 3.13 to 11.11 GHz, and the span per band is 17 % (band 0) to
24 % (band 15) of its frequency over the window (signoff sim signoff/eclap.toml vco
--corner tt, 25 C, schematic); at ss, 125 C the top is 7.65 GHz and at ff, -40 C the
bottom 4.71 GHz (--corner ss and --corner ff), with every adjacent pair overlapping
by 28 % or more at every corner and temperature. The cost is K_VCO: 2.5 to 5.3 GHz/V
per band at typical, above the 1 to 2.5 GHz/V first aimed at; the loop is designed
from the K_VCO that the oscillator bench measures in each band.
