# pump: the up path lagged the down path inside the pump window

Symptom. At equal pulses (dt = 0, icp = 0.35 V, tt, pacpump bench, schematic with
estimated wire loads, an earlier pump) the pump delivered -51 aC a cycle, -1.5 ps of
phase, although its DC up and down currents at the same VP = VN matched within
0.1 %. The icp current was about -30 nA early in the window and -13 nA at its end.

Cause. VP and VN are reset every cycle and step from the reset level to V_lock about
0.2 ns before pul rises. The down current follows VN at once; the up current goes
through the PMOS mirror, whose gate node dref had to move 80 mV and, with pmos
l=200n nfin=2 mirror devices, was still 10 mV off 0.5 ns into the window.

Fix. First tried: mirror devices of l=100n (a quarter of the gate area), which
settled dref within about 0.15 ns and brought the charge to about -9 aC; but small
mirror devices in weak inversion carry the most mismatch of the block. Kept: a
track and hold at the pump inputs (transmission gates on pul/pulb from vp, vn to
the input gates). The input gates hold the last window's level through the reset,
so at lock the input current does not step and the mirror has nothing to settle;
the mirror is back at l=200n. With it the DC probe's g_m x K_PAC x T_d/T_ref
agrees with the transient G_t within 1 % (8.01 against 7.99 nA/ps; signoff sim
signoff/eclap.toml pacpump --corner tt, schematic with estimated wire loads).
