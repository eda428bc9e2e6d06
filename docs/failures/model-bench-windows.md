# model: two measurement windows of the bench did not fit the data

Symptom 1. The ss run of the model bench (commit 3484223) failed in the pump stage: "the
charge window 5e-11 to 1.76e-09 s is not inside the data (0 to 1.76e-09 s)".
Cause: the charge was integrated up to the transient's stop time, which the data file
holds rounded a little below it. Fix: the pump stage integrates to the data's last time
(benches/model.py, stage_pump).

Symptom 2. The aid stage at ff (the stage alone, its ngspice deck in a scratch folder,
commit 4bad48a) failed: "the PFD did not give both pulses near zero offset". Cause: the
PFD's balance point was fitted to the offsets within 25 ps of zero, and at ff the
offsets came out +10.3 and -9.7 ps, two points (the stand-in drivers' delays shift the
measured offsets by some 10 to 16 ps from the asked ones). Fix: the four offsets
nearest zero, which must all give both pulses.
