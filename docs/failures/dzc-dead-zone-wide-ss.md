# dzc: at ss the aid loop's dead zone is wider than the APD's capture

Symptom. `signoff sim signoff/eclap.toml aidzone --corner ss -j 1 --out
build/signoff/aidzone_ss` (ss: 0.665 V, 125 C; commit 6a6cc96's blocks; schematic,
transistors with estimated wire loads; the real divider, aid PFD, dead-zone creator
and aid pump, refd from refbuf and wingen, ibias; ring at 7 GHz, N = 28) passed no upd
and no dnd at any offset from -62.0 to +57.9 ps: the aid pump's charge in those
cycles stayed at 0.0039 fC, as in every cycle without a pulse (about 3 nA over the
1.2 ns window). The first pulses came at the sweep's outer offsets: upd 64.8 ps wide at +97.9 ps (3.13 fC),
dnd 65.8 ps at -102.1 ps (-4.47 fC). The post script stopped on "upd: fewer than two
offsets pass a pulse", so the bench printed no dz_ps: the dead zone lies between 57.9
and 97.9 ps (up) and between 62.0 and 102.1 ps (down). At tt the same bench gave 42.4
and 42.0 ps (run build/signoff/aidzone2_tt); the scratch deck of analog/dzc.sp, with
kit-inverter pulses in place of the PFD, 34 to 37 ps at ss.

Why it matters. The creator's own criterion (analog/dzc.sp, "Choice") is a dead zone
narrower than the APD's capture at every corner. At ss, chan = 28 bench apd's capture
runs from -65.0 to +55.0 ps (analog/apd.sp, run build/signoff/apd_ss28, commit
39c1808; its edges are midpoints of a 10 ps grid, the late one bracketed by +50 and
+60 ps): the up side's dead zone, at least 57.9 ps, lies at or beyond the capture's
late edge, and the down side's, at least 62.0 ps, within 3 ps of the early edge or
beyond it. And the aid pump's sizing (analog/pump2.sp) asks I2 x (T/2 - dz) above the main
path's saturated charge at an aid error of half the 7 GHz ring period (71.4 ps); at ss
the aid pump moved nothing at +57.9 and -62.0 ps, so at 71.4 ps upd comes from at
most 13.5 ps of offset past the dead zone; at tt, upd 9.4 ps and dnd 22.2 ps wide (and
15 and 25 ps in the scratch deck) moved no charge (analog/pump2.sp), so there the aid
pump moves little or nothing, against the main path's saturated charge of 0.78 to
1.69 fC a cycle at tt and ff (bench model, code 16, runs build/signoff/model_tt4 and
model_ff4, commit 61e36d9; not measured at ss). After a slip of one ring period at ss the aid loop can hand over with
the wrong ring edge (docs/failures/loop-aid-pairing-fight.md).

Cause (not found). The run saves only up2, dn2, upd and dnd of the aid path, not the
creator's inner nodes (ue, ua, ud). The PFD's outputs at ss are slow and wide (t_rst
68.6 ps against 46.4 ps at tt); at tt the bench's dead zone already lay 12 ps above the
scratch deck's, which analog/dzc.sp puts down to the PFD's own output edges shortening
ue. At ss that gap is 21 ps or more. Not run: the deck with ue, ua, ud saved at
offsets of 60 to 95 ps, which would place the dead zone and show which stage eats the
pulse.

Fix. None here: the aid path is being redesigned in other work. What a fix must meet
at ss: upd and dnd from an offset inside the capture (below +55 ps and -65 ps), and an
aid charge at 71.4 ps above the main path's saturated charge at that corner.

Fix (later). The cause found: the creator's 2-fin output inverter into the logic's 3 fF
ate some 20 ps of every pulse near the edge, and more at ss (docs/failures/
dzc-output-drive.md). The creator was rebuilt (analog/dzc.sp): a strong output, the
exclusive part widened by a gate-delay lag path and narrowed by a starved delay, with
unequal sides; its dead zone lies inside bench model's capture on both sides at tt, ss
and ff (its header).
