# model: an edge on an aid PFD side already set restarted the reset's delay

Symptom. The model's assertion both_sides (upd and dnd high at once) at tt, as in
docs/failures/model-aid-dead-zone-below-reset.md. The parameter file of `signoff sim
signoff/eclap.toml model --corner tt -j 1 --out build/signoff/model_tt_pre` (tt;
schematic with estimated wire loads; dead_zone_s 39.7 ps, pfd_rst_s 46.7 ps,
pfd_offset_s +1.19 ps) run through the model of commit d75b822 by hand (a scratch build
of model/ and rtl/, scenario basic, N = 20) asserted six times, at the same moments as
that note's run (1504.219 to 5284.219 ns). tests/cases/tt_nominal.params with
dead_zone_s 39.7 ps and pfd_rst_s 46.7 ps asserted 8, 5 and 6 times at N = 20, 24 and
28 (model only).

Cause (the model's own trace, +dbg_from_ns, N = 20, the measured set). During the band
search the divider runs about twice as fast as the reference, so dn2 is often set
before the reference edge. At 1504132.16 ps up2 set with dn2 already set: the reset was
due 46.7 ps later, at 1504178.9 ps. At 1504176.71 ps a div edge came on the side that
was already set; the first model set that side again, which cancelled the pending reset
and started a new one (due at 1504223.45 ps), and the up side's dead-zone delay (39.7 +
46.7 ps from up2's rise) ran out first, at 1504218.59 ps, with dnd still high. The
circuit does neither: a set side of analog/pfd.sp ignores its input (y is already low),
and its dead-zone creator (analog/dzc.sp) passes only the exclusive part of a pulse,
so upd and dnd can't be high together. With a dead zone wider than the time from up2's
rise to the second edge (46, 48, 60 ps in the earlier note) the reset still came first,
which is why the assertion depended on the dead zone.

The first creator also placed the dead zone off by the PFD's balance point: it passed
up2's part beyond dead_zone_s + pfd_rst_s, so upd came for offsets above dead_zone_s +
pfd_offset_s (and dnd below pfd_offset_s - dead_zone_s), while bench model measures
dead_zone_s as the offset from refd at which upd (dnd) first passes.

Fix (commit 7d95209, model/aid_model.sv). The exclusive-pulse creator of dzc.sp: ue =
up2 AND NOT dn2, upd = ue AND (ue delayed by dead_zone_s - pfd_offset_s), de and dnd
alike with dead_zone_s + pfd_offset_s, so that upd passes for offsets above
dead_zone_s and dnd below -dead_zone_s, as the bench measures them; pfd_rst_s does not
enter the creator. A rising edge on a PFD side already set does nothing. The
parameter check refuses dead_zone_s <= |pfd_offset_s|. Known answers in
tests/test_aid_model.py (tests/aid_tb.sv under Verilator; the model of d75b822 fails four
of its six tests). After it: the measured tt set at N = 20 and the modified
tt_nominal set at N = 20, 24, 28 gave no assertion (model only, commit dbd0151), and
the bench run above passed its model step at every channel N = 20 to 28, and so did
`signoff sim signoff/eclap.toml model --corner tt -j 1 --out build/signoff/model_tt`
on commit acdadde, with the same figures (model: bw_mhz 4.578 to 5.265, pm_deg 61.67 to
62.50, relock_us 0.332 to 0.908, coldstart_us 7.590 to 8.014; benches/model.py's
header).
