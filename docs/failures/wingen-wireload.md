# wingen: a window of inverter chains moved 26 % with the wire load doubled

Symptom. Window cells made of a starved stage and seven 3-fin inverters gave 115
ps at ss and 145 ps with every wire load doubled (cwire 0.30 fF), above the
specification's 142.85 ps (quick runs at ss, -40 and 25 C, own deck).

Cause. Every stage's node carried 0.15 fF of wire against about 0.5 fF of gate and
drain, so the wire was a quarter of the delay and doubling it added a fifth.

Fix. Fewer stages, each timed by a MOS capacitor several times the wire load: a
starved stage into 0.7 fF and a weak inverter into about 3 fF. The window then moved
from 96.9 to 108.8 ps (12 %) at tt with cwire doubled, and the slow corner keeps
room below the limit (see analog/wingen.sp for the final figures).
