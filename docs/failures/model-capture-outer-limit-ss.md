# model: at ss the capture search asked no offset past win's fall

Symptom. `signoff sim signoff/eclap.toml model --corner ss -j 1 --out
build/signoff/M_ss` (the merge of the APD's reference-side gate and the model's
window change, schematic with estimated wire loads) stopped in the capture stage: "the
APD's output still follows a ring edge at no offset from refd, 35 ps past win's edge or
near half a ring period".

Cause. The capture bisection's outer offset steps 5, 15, 25 and 35 ps past win's edge
and stops at OUTER_LIMIT (half a 7.0 GHz period less 10 ps, 61.4 ps). At ss win's fall
lies at +58.8 ps, so even the first step (+63.8 ps) was beyond the limit: the search
broke off before any run and reported a capture reaching half a period.

Fix. benches/model.py, first_lost: an offset beyond OUTER_LIMIT is asked at the limit
itself, once; the search fails only if the APD follows its line at every offset asked.
A test covers win's edge within 5 ps of the limit on both sides.
