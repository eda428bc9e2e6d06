# model: the main path's operating point failed at ff (-40 C) with the new APD

Symptom. `signoff sim signoff/eclap.toml model --corner ff -j 1` on the APD with a
third side and a decision latch failed in its first main-path run (timing.sp):
"singular matrix: check node xpmp.xp", then dynamic gmin, true gmin and source
stepping all failed and the transient's operating point stopped on "timestep too
small". The deck had .options rshunt=1e12, which was enough before the APD grew.

Cause. Not found in full. The nodes named are the pump's held gate (xpmp.xp), the
bias reference's and the PAC's inner nodes, reached only through off devices at
-40 C (as in the notes "model: the main path's operating point failed at ff (-40 C)"
and "pac: singular operating point"); 1 Tohm to ground was no longer enough for
gmin stepping to complete with the larger deck.

Fix. benches/model.py, OPTIONS_COLD: .options rshunt=1e10 for every deck of the bench
below 0 C (as the aid deck already had). The same timing deck (the ff run folder's,
with only rshunt changed, ngspice alone in a scratch folder) then completed dynamic gmin
stepping and its transient (2221 data rows, "ngspice-45 done"). 10 Gohm draws at most
70 pA from a node: 3.4 uV on a held PAC level (27 fF) over its 1.3 ns hold. tt and ss
keep 1 Tohm.
