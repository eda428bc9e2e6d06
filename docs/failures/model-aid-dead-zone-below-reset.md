# model: the model's aid path asserted both_sides with the narrow dead zone

Symptom. `signoff sim signoff/eclap.toml model --corner tt -j 1 --out
build/signoff/mfix_model_tt` (commit acae108) characterised every block (398 s of
ngspice runs; schematic with estimated wire loads) and wrote its parameter file, then
its model step failed at N = 20: "6 model assertions failed", model/aid_model.sv's
both_sides ("upd and dnd high at once", at 1504.219, 2040.219, 2448.219, 4004.219,
4380.219 and 5284.219 ns). The parameters: dead_zone_s 39.7 ps (the narrower side; 44.5 ps
down), pfd_rst_s 46.7 ps.

Cause (narrowed, not found). The same parameter file run through model/run_model.py at
N = 20 by hand (a scratch folder, the model only) asserted the same six times with
dead_zone_s = 39.7 ps, and not at all with dead_zone_s = 46, 48, 60 or 80 ps, nor with
pfd_rst_s = 35 ps and the measured dead zone. The bench's aid deck itself saw no cycle
with both upd and dnd (it fails on a wrong-side pulse). So the model's aid path, a
dead-zone delay of dead_zone_s + pfd_rst_s on each side, lets both outputs rise when the
dead zone is narrower than the PFD's reset width, which the circuit (exclusive pulses,
analog/dzc.sp) does not.

Fix. Not in the model bench's files: for the model (model/aid_model.sv). The bench
keeps the measured dead zone; it does not widen a figure to pass the model.
