# logic: the upd/dnd catcher clocked a flop with the dead-zone creator's pulses

Symptom. eclap_pulsecatch (commit 6a6cc96 and later) clocked a toggle register with
upd and dnd themselves (Review of the calibrated loop, section 6). Those pulses are as
wide as the divided edge's offset beyond the dead zone: a few ps near the dead zone's
edge, far below a flop's minimum clock pulse width (the kit's DFFHQNx1_ASAP7_75t_R: 35.4 ps
at TT for fast transitions, asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib, read), so the toggle's state after such a pulse was not defined. No bench had shown
it: the RTL simulators take a clock pulse of any width.

Cause. A toggle clocked by the asynchronous pulse was chosen so that each pulse
counted once; its minimum pulse was never stated.

Fix. rtl/eclap_pulsecatch.sv is a pulse-stretching catcher: the pulse sets a flag
through its asynchronous set (a level), ref_buf clears it at the first edge with the
pulse low and samples it into two registers. Its minimum pulse, 55 ps, is the kit's
SETN minimum pulse width at SS (the library's table, read, not simulated), stated in
the header with why a missed narrower pulse is safe. The strobe now counts reference
cycles with a pulse (tests/test_pulsecatch.py: known answers in Icarus). With it bench
reset gives unknown_outputs = 0 and bench logic fails only the listed
ff_fast/20/gain_code (`signoff sim signoff/eclap.toml logic|reset --corner tt -j 1`,
commit 6a332f8, model and Icarus).
