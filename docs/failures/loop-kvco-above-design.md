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

Fix. First the loop bench started at gain code 0 (G_t = 3.1 nA/ps at tt, bench
pacpump), which brought beta x K_VCO x R1 back near the filter's design at 7 GHz,
but left the trim's target below the lowest code. The filter was then re-chosen
from the measured K_VCO and G_t (R1 6 kohm, C1 28 pF, C2 0.6 pF, R2 4 kohm, C3
0.4 pF; analog/lpf.sp's header has the analysis and the trimmed codes, 8 to 21
over the corners), and the loop bench takes the gain code from the trim law
(model/loop_gain.py, trim_code) for the K_VCO that its preset measures
(docs/failures/lpf-designed-for-hand-kvco.md).
