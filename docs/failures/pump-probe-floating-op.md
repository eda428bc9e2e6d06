# pump: operating point failed at ff with idle pump inputs

Symptom. In the pacpump bench at ff (-40 C) the operating points of several cases
failed ("Dynamic gmin stepping failed", "source stepping failed", "The operating
point could not be simulated successfully"), and the figures printed after them
were stale values of earlier cases (signoff sim signoff/eclap.toml pacpump --corner
tt,ff, schematic with estimated wire loads; the tt half ran clean).

Cause. The bench's DC probe copy of the pump had both inputs at 0 V between its
measurements. With no input current, the probe's mirror node, cascode nodes and
dummies have only leakage to define them, and at -40 C that was too little for
Newton's method; the main circuit converged alone.

Fix. The probe's inputs rest at 0.3 V between measurements, and the input that a
measurement turns off goes to 0.15 V, where it still passes a few nA (under 0.5 %
of the locked current) instead of nothing. The same holds for any use of the pump:
an input held at 0 V for a long time leaves its path undefined at the operating
point; in the loop the PAC's reset level keeps both inputs above 0.25 V.
