# loop: the ring's K_VCO is about 2.8 times the filter's design value

Symptom. The loop filter (analog/lpf.sp) was designed for K_VCO = 1.6 GHz/V and
G_t = 8 nA/ps (gain code 16), a unity-gain frequency of 4.5 MHz and 60 degrees of
margin. Bench vco measures about 4.2 to 4.6 GHz/V in the bands near 7 GHz at
typical (2.5 to 5.3 GHz/V over all bands), so at code 16 the loop would cross
near 12 MHz with about 45 degrees (hand analysis of the filter's header).

Cause. The ring's bands must each span 17 to 24 % of their frequency so that
adjacent bands still overlap by 20 % at the fast corner, where the frequency is
about 1.5 times that at typical, and the slow corner needs 0.7 times (the ring's
header and docs/failures/ring-corner-spread.md).

Fix. For now the loop bench starts at gain code 0 (G_t = 3.1 nA/ps at tt, bench
pacpump), which brings beta x K_VCO x R1 back to the filter's design near 7 GHz.
The gain trim of the logic, not built yet, is meant to choose the code per band
and corner.
