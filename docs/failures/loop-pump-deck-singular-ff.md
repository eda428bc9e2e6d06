# loop: the pump deck's singular-matrix warning at ff, N = 20

Symptom. CI's run of commit c111066 (`.ci/run`, schematic): bench loop at ff, N = 20
stopped before its transient, "ngspice failed: Warning: singular matrix: check node
xpmk7.dmu" in pump.log (model_bench.stage_pump: the pump fed each chain cycle's held
levels, since this commit ten copies, the filter node held at the preset's control
voltage instead of 0.35 V). lock_corners and model_agreement have no value there.

Reproduced. A scratch driver on the working tree after commit d06b474 (bench loop's
preset at ff, N = 20: band 15, 0.35533 V, gain code 7, then the former chain and
stage_pump; the cells of `signoff sim signoff/eclap.toml model --corner ff`; schematic)
stopped on the same node. The log shows more than the warning: dynamic gmin stepping,
true gmin stepping and source stepping all failed, the transient's own operating point
failed ("timestep too small; initial timepoint: trouble with node xib.enb"), and every
node but the sources was NaN. The operating point itself failed; the log check read
the first line of it.

Cause. Not the copy's levels: copy 7 (the +90.5 ps cycle, vp 0.408764 V, vn 0.296696 V,
an up pulse alone, the PAC's reset level on vn) failed alone in a deck of its own, but
the same copy with vn at 0.2967 V (4 uV away), 0.2980, 0.3000 or 0.3100 V, or vp at
0.35, 0.38 or 0.44 V, completed (dynamic gmin stepping); the other copies with the same
kind of levels (0.4126 / 0.3004 V) completed too. At ff, -40 C every pump deck's first
Newton attempt is singular (at the bias reference's or the copies' BSIM-CMG internal
nodes of devices that carry almost no current), and gmin stepping then completes, which
the bench's log check allows; now and then the Newton path from the cold start (the
bias reference from zero: a beta multiplier with its start-up) reaches a point where
the device models give NaN, from which no stepping recovers. Over 94 random variants
of the failing deck (every copy's levels moved by up to 2 mV, uniform, two seeds), 3
failed so. The deck's options only move the Newton path: with rshunt at 1 Gohm or
1 Tohm in place of 10 Gohm, or Sparse in place of KLU, the failing deck completed, as
it did with vn moved by 4 uV; with itl1 500 or 1000, gminsteps 1, 50 or 100, itl6 50,
noopiter or gmin 1e-15 it still failed (scratch decks made from its pump deck). No
option was found that removes the cold start's hazard rather than moving it.

Fix. stage_pump sets the bias reference's nodes (vbn, vbp and every inner node of
ibias) by .nodeset to the bias reference's own operating point, measured once a bench
in a deck of ibias alone (model_bench.bias_state, deck bias_op; the loop bench's own
bias point does the same for its loop run). The failing deck then completes through
the bench's own stage_pump, and all 94 of the random variants above completed with a
.nodeset of the same nodes (there taken from a completed operating point of a one-copy
deck; dynamic gmin stepping completed in each; the singular warnings before it are
still there and still allowed, and any other failure still stops the bench: the log check is unchanged). The same
ten copies through the bench's stage_pump: zero -0.019, +10 +0.157, -10 -0.193, +30
+0.563, -30 -0.526, +45 +1.247, -45 -0.597, +90 +1.213, -90 +1.150 fC. The main path's
table on the loop's ring at ff, N = 20 (its own held levels) ran through the same
mended deck: docs/failures/loop-lock-point-fixture.md.
