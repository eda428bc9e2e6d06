# pump: up and down currents parted across the control window

Symptom. A first pump with plain full-swing steering switches and the NMOS cascode
of the input at 0.1 V matched I_up = I_dn only near one icp voltage: from icp = 0.20 V
to 0.50 V the difference ran from +1.1 % to -5.5 % (DC, tt, inputs at 0.33 V), and up
to -12 % at 0.55 V.

Cause. The kit's devices saturate softly at the 0.1 V that a 0.7 V supply leaves each
device of a stack: an nmos_slvt l=400n at 0.1 V drain voltage changes its current by
about 2 % per 10 mV, and the kit's output conductance hardly falls with length. The
up path (PMOS output, current falling as icp rises) and the down path (NMOS input,
current rising) err in opposite senses, so their errors add. The mirror's reference
side also saw a drain voltage (0.25 V) far from the middle of the window.

Fix. The steering switches are the cascodes of their paths: their gates swing to bias
levels (vcn, vcp) instead of the rails, so the stack is two devices and each keeps
about 0.1 V or more. The reference side of the PMOS mirror is a low-voltage cascode
whose cascode is a copy of an on switch, and the mirror devices (pmos_slvt l=200n)
put its drain near 0.38 V, the middle of the window, so the error is balanced about
mid-window. Switches of 16 fins (weak inversion, more cascode gain) gave the smallest
spread: +1.5 % to -1.3 % over 0.20 V to 0.50 V in the DC sweep.
