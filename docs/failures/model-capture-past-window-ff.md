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
