# detpump: mismatch moved T_d past the end of the run

Symptom. The first whole runs of bench detpump (`signoff sim signoff/eclap.toml
detpump --corner tt -j 1 --out build/signoff/detpump`, and `--corner ss`) failed
after their 20-seed run B: "the charge span 6.543e-09 to 6.643e-09 s lies outside
the run (0 to 6.56e-09 s)" at tt, the same at ss (schematic).

Cause. The run ended 30 ps after the nominal copy's charge span (pul's fall plus
0.3 ns), but mismatch moves T_d a long way: over the 20 seeds pul was 0.95 to
1.32 ns wide at tt (nominal 1.03 ns; T_d / T_ref 0.238 to 0.330) and 1.13 to 1.27 ns
at ss (nominal 1.18 ns). T_d is four starved cells of wingen, each starved by one
unit mirror device whose current a 12 mV offset moves by tens of per cent.

Fix. The runs go on 0.6 ns past the nominal charge span (STOP_MARGIN), which
covers T_d up to about 1.6 ns at tt; a seed whose pul still ends later fails the
bench rather than being measured short. The spread itself bears on the stretch row
pulse_width (T_d / T_ref within 0.247 to 0.273), which the bench prints one seed a
line.

Second occurrence. At ff (`signoff sim signoff/eclap.toml detpump --corner ff -j 1
--out build/signoff/detpump_ff`, bench code of commit 382797e) run C failed the same
way for seed 8, whose refd lay 168 ps after the nominal copy's and whose pul ended
later still: "the charge span 7.194e-09 to 7.294e-09 s lies outside the run (0 to
7.189e-09 s)"; seeds 1 to 7 had been measured (|spe| 6.1 to 23.6 ps, and 161 ps
extrapolated for seed 6). Fix: run C now ends 50 ps past the latest of the seeds'
own charge spans, from each seed's pul fall measured in run B (7.344 ns for that
ff run, checked by writing run C's deck from that run's data; the bench has not
been run whole since).

Since then. The rewritten bench ends each seed's run 0.5 ns past the nominal charge
span of its third cycle (STOP_MARGIN) and no earlier than 2.27 ns after that cycle's
reference edge; a seed whose pul still ends later gets no figure (its reason in its log
line), and the other seeds are measured. In its tt and ss runs (header of
benches/detpump.py) no seed failed this way; pul was 0.2385 to 0.3300 of T_ref.

Third occurrence. In the rewritten bench's first ff run (`ECLAP_JOBS=3 signoff sim
signoff/eclap.toml detpump --corner ff -j 1 --out build/signoff/detpump_ff`, bench code
of commit 3b17993, schematic) seed 8 got no figure: "the charge span 1.062e-08 to
1.072e-08 s lies outside the run (0 to 1.057e-08 s)", and so printed no T_d either.
Fix: STOP_MARGIN 0.8 ns (from 0.5 ns), which lengthens each run by 0.3 ns (about 3 %).
The same command then measured seed 8 (refd 168.2 ps late, window 379.9 ps, T_d/T_ref
0.3007; its zero lay beyond the 30 ps reach, so still no static phase error), and every
other seed's figures came out as in the first run to the printed digit.
