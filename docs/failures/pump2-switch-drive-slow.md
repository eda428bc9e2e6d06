# pump2: the wider switches swallowed the first 10 to 15 ps of each aid pulse

Symptom. With eight current units and 12-fin switches driven as before (upsb from a
2-fin NAND, dns from a 2-fin inverter), bench aidzone at tt (`signoff sim
signoff/eclap.toml aidzone --corner tt`, schematic, run build/signoff/aidzone_tt):
an upd pulse 23.6 ps wide (offset +58 ps) moved 0.22 fC into icp, where 67 uA for
23.6 ps is 1.6 fC, while a dnd pulse 35.5 ps wide moved 2.40 fC. In a scratch deck
(the cell alone, the real ibias, pulses of 15 to 75 ps on upd and dnd from kit
inverters, icp at 0.35 V, tt) the charge against the pulse width ran through zero
at about 15 ps (up) and 9 ps (down).

Cause. The 12-fin l=40n switch gates behind a 2-fin NAND (two NMOS in series on the
up side) rise and fall over some 20 ps: a short pulse is over before the switch is
fully on. The aid loop's effective dead zone, in charge, was that much wider than
the dead-zone creator's.

Fix. upsb through the NAND and two inverters of 2 and 4 fins, dns from a 4-fin
inverter: in the same scratch deck the zero-charge widths came to about 9 ps (up)
and 4 ps (down), and a 35 ps pulse moved 1.82 fC up and 2.25 fC down (1.43 and 1.88
fC before).
