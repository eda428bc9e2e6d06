# logic: with CTRL.hold the filter drifts while the ring is stopped

Symptom. The first version of the logic bench's check bypass_hold (a bypass start with
CTRL.hold from the locked control voltage, PRE_SET four codes away, PRE_ACQ 64) asked
that vctl be within 3 mV of its value at the start when S_ARM begins; it moved
+5.45 mV at tt_nominal/24 (model run of eclap_model_top, scenario full, working tree
after commit b9c7fc5), although pen stayed low throughout.

Cause. Not the precharge: the filter's charge (C1 v1 + C2 icp + C3 vctl over the three
capacitors) rose by 3.517 mV, exactly 68 stopped cycles of the main path's saturated
charge, 1.5 fC a cycle into 28.8 pF. With the ring stopped the APD sees no ring edge
and the main pump pushes up each cycle (apd_pump_model: "the ring stopped: Q =
+q_sat_c"); the rest of vctl's move is the charge shared between C1, C2 and C3 with
nothing driving them. Without hold the precharge holds the node and hides it.

Fix. The design keeps the ring stopped in a bypass start (nothing needs it without a
band search); the drift is stated in rtl/eclap_seq.sv's and rtl/eclap_regs.sv's
headers, and a bench that presets the voltage with hold loads a short PRE_ACQ. The
check compares the filter's charge with the main path's charge of the cycles counted
with the ring stopped, within 0.3 mV (the precharge, 4 codes and 336 ns away, would
have moved it by tens of mV): it passes in every full run of bench logic
(`signoff sim signoff/eclap.toml logic --corner tt -j 1 --out build/signoff/logic_w1`,
working tree after commit b9c7fc5; model).
