# ring (noise study): the check pulse's prediction at the wrong phase

Symptom. In the first whole run of the phase-noise study (`python3
studies/ring_noise.py --corner tt`, working tree after commit ea75d11, schematic, band
4), two of the three check pulses into n1 agreed with the ISF's prediction (+2.6 % and
+0.1 %), and the third, at 304 degrees, where n1's ISF slopes, read -11.73 mrad
against a prediction of -8.73 mrad (-34 %).

Cause. The prediction took the pulse's phase from the reference copy's crossings. The
pulsed copy was by then 2.5 ps late from the first two pulses (about 6 degrees), and
the ISF is a function of the pulsed ring's own phase; on the ISF's flat parts the
shift did not show. The kicks' own analysis (kick_response) already corrected each
kick's phase by the copy's delay before it.

Fix. The prediction (check_predictions) shifts the reference's phase to the pulsed
copy's own at each pulse. Recomputed from that run's data: +2.6 %, +0.2 %, -1.4 %.
