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

Fix. Not done. The window the model needs is the APD's own aperture (where the ring
side stops seeing an edge: dn no longer pulses on the late side), which the capture
runs could bracket; not built or run. With window_late_s set by hand to 46.5 ps in a
scratch copy of the parameter file, the model at N = 20 then asserted both_sides once
(docs/failures/model-aid-dead-zone-below-reset.md): dead zone 26.5 ps beside
pfd_rst_s 33.7 ps at ff.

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
0.88. So at ff the bench's one open stop is this window figure. The bench still
writes win's own edges; whether window_late_s should be the APD's aperture (a
bisection on whether dn pulses on the late side, the same runs as the capture's) is a
change of what the bench measures, not made here.
