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

Fix (model/aid_model.sv, commit 7d95209; the bench keeps the measured dead zone and
widens no figure). The cause was in the model, not in the dead zone's size: an edge on
an aid PFD side already set restarted the reset's delay, and the first creator's
delay of dead_zone_s + pfd_rst_s on up2 then ran out before the restarted reset
(docs/failures/model-aid-reset-restarted.md). The model's creator is now dzc.sp's
exclusive-pulse creator (ue = up2 AND NOT dn2, upd = ue AND ue delayed; dnd alike),
with delays dead_zone_s - pfd_offset_s (up) and dead_zone_s + pfd_offset_s (down), so
that upd and dnd pass beyond +-dead_zone_s about refd, as bench model measures the
dead zone (pfd_rst_s no longer enters); a set side ignores its input's edge; the
assertion both_sides stays. The same parameter file then gave no assertion at N = 20
(model only), and `signoff sim signoff/eclap.toml model --corner tt -j 1 --out
build/signoff/model_tt_pre` (started on d75b822; its model step built from the model
files of dbd0151, with benches, analog and signoff unchanged between the two) passed
its model step at every channel N = 20 to 28, as did the same command with `--out
build/signoff/model_tt` on commit acdadde (model figures in benches/model.py's header).
