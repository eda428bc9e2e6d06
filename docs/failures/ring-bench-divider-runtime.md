# ring: the oscillator bench ran past 15 minutes with the real divider on every ring

Symptom. With analog/div.sp as the clock-input load of each of the sixteen rings of
the oscillator bench's deck (enabled, m = 28), one run at tt, 25 C did not finish
within the bench's 15-minute limit for ngspice (signoff sim signoff/eclap.toml vco
--corner tt --at temp=25); the same deck with kit-inverter stand-ins runs in about
3 minutes. CI runs the bench at 3 corners x 3 temperatures.

Cause. The divider has 144 transistors, about three times the ring with its buffer;
sixteen of them quadruple the devices that every time step evaluates.

Fix. benches/vco.py runs two decks. The sixteen-band deck stands in for the
divider's clock input and for the APD's ring input with a kit INVxp67 each (the same
2 + 2-fin, l = 20n gate as the divider's clock-gate input and the APD's input gate,
driving an INVx1). A second, short deck loads the two rings that the range rows
judge (band 15 at 0.20 V, band 0 at 0.50 V) with the real divider (enabled, m = 28)
and the real APD (window and reference low), and gives fmin_ghz and fmax_ghz. With
the divider alone real, at tt, 25 C, its matched stand-in read within 0.4 % of it at
both ends, where an INVx2 stand-in had read 1.2 to 1.8 % low; with both real, the
stand-ins read 0.5 to 0.8 % low (presumably as the idle APD's input gate does not
switch), which the bench prints as fmin_stand_in_loads_ghz and
fmax_stand_in_loads_ghz beside the row figures. The sixteen-band deck's overlaps carry that small error.
