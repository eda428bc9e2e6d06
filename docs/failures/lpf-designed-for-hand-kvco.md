# lpf: the filter and the gain range were set for a hand K_VCO; the trim target fell below code 0

Symptom. The loop filter (R1 = 16.5 kohm, C1 = 16 pF, C2 = 0.3 pF, R2 = 13 kohm,
C3 = 0.2 pF) was designed for K_VCO = 1.6 GHz/V and G_t = 8 nA/ps at gain code 16.
The vco bench measures a local K_VCO of 3.9 to 5.3 GHz/V at the control voltages
where the loop's preset locks the channels at tt (`signoff sim signoff/eclap.toml vco
--corner tt --at temp=25`, schematic with estimated wire loads; model/loop_gain.py's
lock_point). With K_VCO = 4.4 GHz/V at N = 28, the delay model of model/loop_gain.py
(pulse centre 0.8 ns, track-and-hold carry 0.09) gives 10.7 MHz and 44 degrees at
code 16 (G_t = 8.0 nA/ps, bench pacpump at tt) and 4.8 MHz and 62 degrees at code 0
(3.1 nA/ps). A crossover of 4.5 MHz, the middle of the specification's 3 to 6 MHz,
asks for 2.3 to 2.5 nA/ps at tt (N = 20 to 28, each channel's band and local K_VCO,
the loop's T_d), below code 0 (3.06 nA/ps with the loop's T_d).

Cause. The ring's bands must span 17 to 24 % of their frequency for the overlap row
at the fast corner, so K_VCO is about 2.8 times the early hand estimate
(docs/failures/loop-kvco-above-design.md). Two slips in the filter's own analysis
hid part of it: its pole positions ignored that C3 loads icp through R2 (the real
poles were 16.5 and 112 MHz, not 33 and 61 MHz, so the phase peak sat near 2.9 MHz,
not at the crossover), and it took a sampling delay of T_ref/2 + 0.8 ns, where a
narrow pump pulse has only the delay of its centre after refd (0.74 ns at tt, bench
window).

Fix. R1 and C1 re-chosen, not the PAC's currents: a PAC range centred 3.6 times lower
would have cut K_PAC (or the pump's locked current, in a block that is not the PAC's),
and with K_PAC every millivolt of pump input offset costs more picoseconds of static
phase error. The new values and the table of trimmed codes, bandwidths and margins at
every corner and channel are in analog/lpf.sp's header; the trim law and the table of
relative gain by code are in model/loop_gain.py.
