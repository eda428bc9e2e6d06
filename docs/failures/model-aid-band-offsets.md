# model: the band where the gate holds and the aid pump moves nothing is narrower in the model

Symptom. With the creator's first width, the aid pump's lost width and the gate's catch
width measured (bench model, `signoff sim signoff/eclap.toml model --corner C -j 1 --out
build/signoff/m36_C`, commit 871f73b; schematic), the offsets at which each side first
holds the gate and first moves 0.1 fC are, in the circuit (the aid deck's rows) and in
the model on the parameters written (aid_side's figures):

                 gate holds from (ps)          0.1 fC from (ps)
                 circuit      model            circuit      model
    tt  up       18.87        17.46            22.74        20.59
    tt  down     25.60        24.64            28.93        26.75
    ss  up       20.87        19.27            25.94        23.06
    ss  down     27.57        26.54            32.40        28.65
    ff  up       19.82        18.97            22.81        21.12
    ff  down     23.99        22.83            26.84        24.87

so the band between them is 2.9 to 5.1 ps of offset in the circuit and 2.0 to 3.8 ps in
the model, the model's starts at its dead zone (0.9 to 1.6 ps before the circuit's),
and the model's charge starts 1.7 to 3.8 ps of offset before the circuit's.

Cause. aid_w0 is measured 20 ps and more past the dead zone, where the creator's pulses
grow as fast as the offset (8.0 to 15.6 ps wider than the excess over the corners); the
first pulses past the edge are 0.7 to 5.3 ps wide and grow 2 to 5 ps a ps of offset until
they reach that. The model's pulses are aid_w0 wide at the edge, wider than the gate's
catch width (3.9 to 7.0 ps today), so the model's gate holds from the dead zone on, and
they reach aid_wp + 0.1 fC / aid_i_a sooner than the circuit's.

Fix. None made: the parameters are the ones asked (widths, not offsets). The figures
above are printed each run (aid_onset_*, aid_onset_model_*, gate_onset_*,
gate_onset_model_*), so that a change of the gate (the width filter planned at 20 to
36 ps) shows what the model gives against the circuit. A creator whose first width
grows over the first ps past the edge (a second parameter) would close most of the gap.
