# ring (noise study): a stop time rounded before the data's end

Symptom. A first kick run of the phase-noise study (`python3 studies/ring_noise.py
--band 4 --nodes n1 --kicks 20 --skip-check`, tt, schematic; 3 copies, 95 s) failed
after the simulation: "kicks.txt ends at 1.644e-08 s, before the end of the run at
1.644e-08 s".

Cause. The deck wrote .tran's stop time with six significant digits, which rounded
16.44045 ns down to 16.4404 ns; the data check then rightly found the file short of
the stop time that the script had asked for.

Fix. The stop time is written with ten digits (tran_tail). The figures of that run
were not used.
