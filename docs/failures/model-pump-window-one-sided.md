# model: the pump's window failed on a current that holds to the rail

Symptom. The first form of bench model's window stage, which required each of the main
pump's two currents to leave its 10 % band on both sides of 0.35 V, stopped: "the
current stays within 10 % of its value at 0.350 V to the sweep's bottom (0.000 V): the
window is not bracketed" (the stage driven alone outside signoff, tt, the PAC levels
held at 0.39 V, the working tree after commit efc4f2f; schematic).

Cause. The up current comes from the PMOS mirror at vdd (analog/pump.sp), so a low
filter node only gives it more room: 0.956 uA at 0 V against 0.947 uA at 0.35 V. It
falls only at the top (0.818 uA at 0.60 V), and the down current, from its NMOS stack,
only at the bottom (0.853 uA at 0.12 V) and holds up to vdd. Each current bounds the
window on one side only.

Fix. mm.current_window marks an end that the sweep does not reach as held (the sweep's
end) instead of failing; mm.pump_window takes the narrower end on each side and fails
only if that end is held for the current that sets it, i.e. if neither current bounds
the window there. At tt: 0.120 V (the down current) to 0.588 V (the up current). Tests:
tests/test_model_window.py.
