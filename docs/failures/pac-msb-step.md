# pac: code 16 gives less loop gain than code 15

Symptom. Bench pacpump at tt (`signoff sim signoff/eclap.toml pacpump --corner tt`,
schematic with estimated wire loads) gives G_t = 8.075 nA/ps at gain code 15 and
7.989 nA/ps at code 16, where the code mapping I_PAC = I_u x (1 + g4) x (16 + g[3:0])
asks for 32 units against 31, 3 % more. The table of gain by code is not monotonic at
the MSB.

Cause. At code 15 all 31 fins of the base and binary legs drive su directly. At code
16 the base leg drives su and its copy drives su2, which reaches su only through the
series switch Nug (pmos_slvt l=20n nfin=16, gate g4b). Nug's drop takes headroom
from the copy legs while vp rises during the up pulse, so the copy delivers less than
the base leg and K_PAC at code 16 falls short of 32/31 of code 15's. Every code from
16 to 31 has the same shortfall, which grows with the code as the legs run out of
headroom.

Fix, for now. The trim's table (model/loop_gain.py, RELATIVE_GAIN and usable_codes)
interpolates the two halves of the code range apart and leaves code 15 out, so the
usable codes rise in gain (14, 16, 17, ...); the gain step from 14 to 16 is the
largest of the table. Not done: a circuit fix, for instance an always-on copy of Nug
in series with the base and binary legs of the lower half, so that both halves see
the same drop; it needs pacpump re-run at every corner.
