# model: at ff the APD's capture ends after the window closes

Symptom. `signoff sim signoff/eclap.toml model --corner ff -j 1 --out
build/signoff/mfix_model_ff` (commit f779859; schematic with estimated wire loads)
characterised every block (765 s of ngspice runs) and wrote its parameter file; its
model step failed at N = 20 on model assertion param: "the window must hold the
capture". The capture's late edge is +44.3 ps (linear up to +43.9 ps: up 71.1 ps, dn
24.9 ps), the window (wingen's win about refd) -41.9 to +43.7 ps.

Cause. The new APD closes its inputs with wc, win delayed by four gates (analog/apd.sp,
input gates), so it follows ring edges a little past win's fall; the bench writes win's
own edges as window_early_s and window_late_s. At +48.7 ps (5 ps past win) the APD gave
up alone (75.6 ps), so the edge the APD sees lies between +44.3 and +48.7 ps.

Again with the aid path's fix. `signoff sim signoff/eclap.toml model --corner ff -j 1
--out build/signoff/model_ff` (started on commit 7d95209; its model step built from
the model files of dbd0151; benches, analog and signoff the same in both; schematic
with estimated wire loads; characterisation 855 s) failed the same way at N = 20:
capture -34.2 to +44.3 ps (the late edge between +43.87 ps, up 71.1 and dn 24.9 ps, and
+44.79 ps, up 80.8 ps and dn 0), window -41.9 to +43.7 ps. The APD still saw the ring
edge at +43.87 ps, 0.2 ps after win's fall; its aperture's late edge lies in the same
bracket as the capture's, +43.87 to +44.79 ps. Diagnostic only, not a bench figure:
the same parameter file with window_late_s set by hand to capture_late_s (44.33 ps,
the bracket's middle), run through model/run_model.py's code at N = 20 to 28 (model,
scratch folder), gave no assertion (both_sides no longer fires at ff), lock at every
channel, gain code 8 (9 at N = 27), coldstart_us 7.72 to 7.85 and relock_us 0.46 to
0.88. So at ff the bench's one open stop is this window figure. (The Fix paragraph
below says what replaced it.)

Fix. The model no longer has a window. Today's APD gives the error's sign outside its
capture wherever the ring edge lies (inside its aperture both sides set with the longer
pulse on the error's side; before it side x gives dn, after it up alone; bench apd, no
wrong-sign point, analog/apd.sp's header), so where the aperture ends changes nothing
the model computes with its one saturated charge, and "the window must hold the
capture" (win's edges against the capture) is not a property of this circuit. Now
(model/apd_pump_model.sv, eclap_model_pkg.sv; model/README.md, "The main path"): with
apd_outside_up = 0 a ring edge outside the capture, on either side as far as half a
ring period, gives q_sat_c with the error's sign (before, an edge before win's opening
gave +q_sat_c, up, where the circuit gives dn: -46.84 ps at ff, dn 64.6 ps and no up,
in this note's runs); window_early_s and window_late_s are optional and not read, and
the window check is gone; the check that the capture holds refd stays. Bench model no
longer writes the window, prints win's edges as figures only (win_open_ps,
win_close_ps), and takes its capture bisection's outer offset as the first of 5 to 35
ps past win's edge that the APD no longer follows (at ff and tt the first, 5 ps, as
before). Known answers: tests/test_apd_model.py. Runs: `signoff sim signoff/eclap.toml
model --corner ff -j 1 --out build/signoff/model_ff4` (commit 61e36d9, schematic with
estimated wire loads; characterisation 867 s, the same figures as build/signoff/model_ff:
capture -34.2 to +44.3 ps, win -41.9 to +43.7 ps; capture_wrong_sign_runs 0), and
build/signoff/model_ff2 (commit 08d44e1) with the same figures, ran the model step at
every channel with no assertion: band 15, 15, 13, 12, 12, 11, 10, 9, 8 and gain code 7, 8, 7, 8, 9, 9,
8, 8, 9 at N = 20 to 28; bw_mhz 3.283 (N = 20) to 3.710 (N = 25); pm_deg 59.88 (N = 20)
to 61.10 (N = 25); relock_us 0.620 to 0.748; coldstart_us 7.590 to 7.598 (model). The
same sweep of the early side in the capture deck found at tt a band of at most 2.2 ps
near -50 ps where the circuit gives up alone (docs/failures/apd-opening-race-up-alone-tt.md),
which the model does not carry; none at ff.
