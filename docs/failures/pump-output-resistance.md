# pump: up and down currents parted across the control window

Symptom. A first pump with plain full-swing steering switches and the NMOS cascode
of the input at 0.1 V matched I_up = I_dn only near one icp voltage: from icp = 0.20 V
to 0.50 V the difference ran from +1.1 % to -5.5 % (DC sweep of the pump alone, tt,
inputs at 0.33 V), and -12 % at 0.55 V.

Cause. The kit's devices saturate softly at the 0.1 V that a 0.7 V supply leaves each
device of a stack (an nmos_slvt l=400n at 0.1 V drain voltage changes its current by
about 2 % per 10 mV), and the kit's output conductance hardly falls with length. The
up path (PMOS output, current falling as icp rises) and the down path (NMOS input,
current rising) err in opposite senses, so their errors add. The mirror's reference
side also saw a drain voltage (0.25 V) far from the middle of the window.

Fix. The steering switches are the cascodes of their paths: their gates swing to
bias levels (vcn, vcp) instead of the rails, so each stack is two devices with about
0.13 V to 0.14 V on the bottom one. The PMOS mirror is a low-voltage cascode whose
cascode is a copy of an on switch, and its devices put its gate node (the point
where both paths are the same circuit) near 0.37 V, mid-window. DC sweep of the
final pump alone (ideal VP = VN = 0.374 V, the locked level at tt, pul held high,
ibias for vbn; schematic with estimated wire loads): +1.0 % to -0.8 % at tt and
+1.0 % to -0.5 % at ff over 0.20 V to 0.50 V. At ss (0.665 V, 125 C) the ends stay
out of reach of 2 %: +3.0 % at 0.20 V and -7.5 % at 0.50 V (+1.1 % to -2.3 % from
0.25 V to 0.45 V), since two devices cannot both stay saturated in the 0.165 V
that the PMOS path has there.
