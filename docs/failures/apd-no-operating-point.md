# apd: ngspice finds no DC operating point

Symptom. An operating point of the APD alone (inputs held at 0 or vdd) failed at
-40 C ("Dynamic gmin stepping failed ... source stepping failed ... Transient op
failed, timestep too small") and needed source stepping at 25 C; with refbuf and
wingen around it the point failed at -40 C as well. A chain of three kit-model
inverters already needs gmin stepping at -40 C.

Cause. Not a state of the circuit (every node of the idle APD has one logic
value); the kit's BSIM-CMG models at these currents converge poorly from
ngspice's initial guess, and the larger the circuit the sooner it fails.

Fix. The window and APD benches ramp the supply from 0 in 100 ps and start the
transient from zero (uic); the blocks reach their states within the first cycle
and the figures are taken from the third reference cycle on. A block that
includes these cells (the loop) must start the same way or give the APD's nodes
a start state.
