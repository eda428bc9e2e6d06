# pump: the up path lagged the down path inside the pump window

Symptom. At equal pulses (dt = 0, icp = 0.35 V, tt) the pump delivered -51 aC a
cycle, -1.5 ps of phase, although its DC up and down currents at the same VP = VN
matched within 0.1 %. The icp current was about -30 nA early in the window and
-13 nA at its end.

Cause. VP and VN are reset every cycle and step from the reset level to V_lock about
0.2 ns before pul rises. The down current follows VN at once, but the up current
goes through the PMOS mirror, whose gate node dref had to move 80 mV and, with
pmos l=200n nfin=2 mirror devices (about 2 fF on dref at 1.7 uA), was still 10 mV
off 0.5 ns into the window.

Fix. Mirror devices of l=100n (a quarter of the gate area, same W/L ratio), which
settle dref within about 0.15 ns: the charge at dt = 0 fell to -24 aC; centring
dref in the window (pmos_lvt l=100n nfin=2) brought the DC part to 0.1 % and the
total to about -9 aC (-0.3 ps), the rest being the two pump edges.
