"""Bench model: the blocks characterised at this corner, the model's parameter file, the model.

Run by signoff (bench `model`, every leaf block in `cell`) at one corner, from the
project's root, with $SIGNOFF_HEADER (models, corner, temperature, vdd, rscale,
cscale), $SIGNOFF_NETLIST (the cells), $SIGNOFF_DIR (the run folder), $SIGNOFF_VDD,
$SIGNOFF_TEMP, $SIGNOFF_RSCALE and $SIGNOFF_CSCALE. Benches share no results: every
parameter is measured here, at this corner, by its own ngspice runs (one process at a
time, one thread each: signoff's .spiceinit), and none is read from another bench or
an earlier run. Every figure comes from the schematic (the kit's transistors with
estimated wire loads, {cwire} = 0.15 fF a local net). Simulator aids the bench adds
to the blocks' own: .options rshunt (a resistance from every node to ground) of 1 Tohm
in its decks at and above 0 C and 10 Gohm below 0 C and in the aid deck (OPTIONS,
OPTIONS_COLD, AID_OPTIONS), for the operating point.

Every deck reads the cells from cells_merged.spice in $SIGNOFF_DIR: $SIGNOFF_NETLIST
with each set of identical parallel transistors inside a cell drawn as one instance
with m = their number (spice.merge_parallel; Bench.merge_cells). The blocks draw such
sets for bench detpump's mismatch, one offset an instance; this bench draws none, and
without mismatch k instances in parallel are exactly one of m = k (BSIM-CMG scales
currents and charges by m): ibias 113 -> 21 transistors, refbuf 11 -> 8, wingen
180 -> 176, pac 94 -> 81, pump 38 -> 36 (the cells of commit 4ba3ed3). The bench
prints the counts. At tt (`signoff sim signoff/eclap.toml model --corner tt -j 1`,
schematic): on commit e6af1d9 (run build/signoff/model_tt_merge) the 400 figures
other than the run times agreed with those of commit 4ba3ed3 within 6.4e-4 of their
value (the worst, lock_offset_ps_g0: 1.12573 ps against 1.12645), and bands, codes,
relock_us and coldstart_us were the same. The bench took 379 s of CPU, against 474 s
on 4ba3ed3 (at another time, under other load). The chain deck of the two runs, side
by side (ngspice -b, one thread each), took 101.4 s merged and 115.7 s as drawn.

Stages, each a deck written and run in $SIGNOFF_DIR:
  ring     the ring's frequency against vctl in every band at VCTL (four control
           voltages over the window 0.20 to 0.50 V), with the loads of the vco bench's
           bands deck (benches/vco.py, ring_with_loads: outbuf into 20 fF, kit-inverter
           stand-ins for the APD's and the divider's inputs), from a probe of the
           fastest ring that sets the step (50 steps a cycle, as the vco bench)
  timing   one reference cycle of the main path: ibias, refbuf (ref_in a 0-to-vdd
           square with 50 ps edges through 200 ohm and a 10 fF pad, ref_buf loaded by
           wingen and 5 fF), wingen, apd, pac at code 16, pump into icp held at 0.35 V,
           the aid PFD on refd; the ring node driven by a source through two
           inverters of the ring's sizes, loaded by the APD, outbuf into 20 fF and a
           stand-in for the divider's input (ring_driver). It gives refd's delay, win
           about refd (printed, win_open_ps and win_close_ps, and used to place the
           offsets below; not a parameter: the model reads no window), the pump pulse
           (T_d, its centre), the PAC reset.
  capture  the APD's capture edges about refd, on the loop's own ring (benches/loopring.py):
           the ring cell at 7.0 GHz (TOP_CHANNEL; again at 5.0 GHz below) in the band that
           bench loop's rule picks from the ring stage's curves, started from the state that
           a power-up and 20 ns
           of running leave (a settling run), at the control voltage where it runs within
           0.02 % of 7.0 GHz with the capture deck's loads (secant steps on short runs,
           the APD idle), with the vco bench's loads but the APD's (outbuf into 20 fF, a
           kit INVxp67 into an INVx1 for the divider's input); each run one reference
           cycle of capture_deck (ibias, refbuf, wingen, the APD with the aid PFD on refd
           and the PAC's input cells on up and dn: the PAC and pump, which the APD does not
           drive beyond those cells, left out) with ren placed so that the ring's third
           rising edge after ren (the second for the earliest offsets, where ren would
           come before 50 ps) lies at the asked offset, at a maximum step of 2.836 ps (50
           steps a 7.0 GHz cycle) or the bench's below 0 C; the width difference up - dn
           fitted at 0 and +-GT_OFFSET, then a bisection, one reference cycle a run, on
           whether the output still follows that line (within CAPTURE_LINEARITY, both
           outputs pulsed): outside its capture the APD's output has the error's sign,
           one-sided or, for an early edge that raced the window's opening, both sides
           pulsed with the reference side's pulse cut short
           (docs/failures/model-capture-new-apd.md). The bisection's outer end on each
           side is the first of 5, 15, 25, 35 ps past win's edge (within half a 7.0 GHz
           period less 10 ps) that the APD no longer follows (first_lost): its aperture
           runs a few gates past win's fall. Printed with it: the ring's band, control
           voltage, frequency and duty (capture_ring_*). Writes capture_early_s and
           capture_late_s (and _ch28), and ring_start_s (and _ch28; _ch20 from the
           N = 20 ring): the ring's first rising edge
           after ren in the last check run (from the settled state, ren a 20 ps edge
           through 1 kohm), with ren REN_AFTER_REF_BUF (31 ps) after its ref_buf edge as
           bench loop's logic raises it (benches/loop_logic.py), less refd's delay after
           ref_buf (mm.ring_start)
  chain    the main path on the loop's own ring (stage_ring_chain): the capture's ring cell
           at 7.0 GHz running free in its band, at its control voltage, from its settled
           state, with loopring's loads; ibias, refbuf (the reference through 200 ohm and
           10 fF, its edges placed on the ring's edges: loopring.reference_times, from
           the line of the capture's last check run, RING_LINE_END long), wingen, the
           APD, the PAC at code 16 and the pump into icp held at the ring's control
           voltage; one reference cycle at each offset of the ring edge from refd, as
           measured in the cycle (a miss beyond PLACE_TOL of the ring period fails): a
           settling cycle, 0, +GT_OFFSET, -GT_OFFSET, and both saturated sides (halfway
           from the capture edge to win's edge, or 5 ps past win where the two lie closer
           than 3 ps), then one cycle with the ring stopped as the logic stops it (ren low
           from STOP_AFTER_PULSE after the last offset's pump pulse, about 2.5 ns before
           that cycle's refd: the ring cell holds its node; a crossing of vdd/2 from
           STOP_STILL after ren's fall fails); the PAC's held levels, sampled between the
           APD's pulses and the pump pulse. The stopped cycle's settled charge at code 16
           with icp at the ring's control voltage (deck pump_ch) gives q_stopped_c (and
           _ch28; q_stopped_code 16), signed as measured: the charge of every reference
           cycle without a ring edge (S_RESTART, S_REALIGN, standby). The saturated cycles'
           settled charges at code 16 with icp at the
           ring's control voltage (deck pump_ch) give q_sat_c (sat_hi's magnitude) and
           q_sat_dn_c (sat_lo's), their signs printed (q_sat_late_sign,
           q_sat_early_sign; apd_outside_up from the early one's): a late charge of the
           down side's sign, which the model can't take (it gives +q_sat_c there), is
           printed and counted (q_sat_signs_untaken), not a failure
           (mm.saturated_charges)
  pac      the PAC at PAC_CODES fed pulses of the chain's widths (stand-in drivers),
           calibrated on the chain at code 16 (scale_bank)
  pump     the pump fed each code's held levels from DC sources: the charge of one
           settled reference cycle into icp (then G_t, the lock offset and the
           saturated charge by code: gain_table, interpolate_codes); writes
           gt_a_per_s_<c> and lock_offset_s_<c> (the offset at which code c's settled
           charge is zero), c = 0..31. The bias reference's nodes are set (.nodeset) to
           its own operating point (bias_state: ibias alone), so that the copies'
           operating point starts from a running bias (docs/failures/
           loop-pump-deck-singular-ff.md)
  filter   lpf's elements at this corner, as the simulator holds them
  prechg   the precharge level of every code and its source resistance (operating
           points, pen high; three copies a code: unloaded, PRECHG_LOAD (2 uA) drawn
           from the node and fed into it): prechg_v_<p>, and prechg_r_ohm, the largest
           of the codes' resistances (the level's change between the two loads over
           their difference; each printed, prechg_r_kohm_<p>); two more copies at code
           7 with the trim's current step up (tsu) and down (tsd) on: prechg_step_up_v
           and prechg_step_dn_v (printed prechg_step_up_mv, prechg_step_dn_mv)
  div      the divider's delay from the ring edge that causes its output, and its
           ratio, at 7.0 GHz and N = 28 (driven by the ring-sized source, its falls
           half a ring period after its rises, loaded by the aid PFD and 5 fF):
           div_delay_s (and _ch28)
  aid      aid PFD, dead-zone creator and aid pump, upd and dnd with the top's loads
           (the hand-over gate's inputs and the two pulse stretchers, each into 5 fF),
           the gate on a clock of its own so that pg tells after each cycle whether it
           held; one offset a cycle, at a 1 ps step: coarse offsets, then 1 ps offsets
           on each side from its largest quiet offset to its first that moves clear
           charge and holds the gate, then offsets that bring the aid pump's onset and
           the gate's catch to about 1 ps of pulse width (stage_aid): the dead zone on
           each side (both written: dead_zone_s up, dead_zone_dn_s down), each side's
           first width (aid_w0_s, aid_w0_dn_s), lost width (aid_wp_s, aid_wp_dn_s) and
           catch width (gate_w_s, gate_w_dn_s; aid_side), the PFD's reset width and
           balance point, the aid pump's current (a second and third pump with upd,
           dnd held high); with the capture, the margin by which the dead zone ends
           inside it on each side (dead_zone_margin_early_ps: -capture_early - the down
           side's dead zone; dead_zone_margin_late_ps: capture_late - the up side's;
           positive: inside)
Then, after the rest (so that the run folder's file times show what they add):
  window   the control window that the pump can hold (vctl_min_v, vctl_max_v): two
           copies of the main pump on the bias reference, each with its pulse held open
           (pul at vdd, pulb at 0 through 1 kohm), one with vp at the chain's held level
           at offset 0 (code 16) and vn at 0 (the up current alone), one with vn at its
           level and vp at 0 (the down current alone); their outputs on one node swept by
           a .dc of a DC source from 0 to vdd in 5 mV steps, each current read by a 0 V
           source; the window is where both currents stay within PUMP_SHARE (10 %) of
           their values at 0.35 V, where G_t is measured (mm.pump_window; the reason for
           10 % at PUMP_SHARE). Printed: pump_window_lo_v, pump_window_hi_v, each
           current's own ends (pump_window_up_*, _dn_*) and the currents at 0.35 V
  channels the capture, G_t and the divider's delay at N = 20 (5.0 GHz), the other end of
           CHANNEL_ENDS: the capture stage again on the loop's ring in its band at 5.0
           GHz (capture_ring, stage_capture; the capture deck's first reference edge moved
           later by capture_t0 where the slower ring's second edge after ren needs it);
           the chain's settling cycle, offsets 0 and +-GT_OFFSET and the stopped ring's
           cycle on that ring, icp held at its control voltage (stage_chain_channel:
           q_stopped_c_ch20); the pump fed the held
           levels of both channels, icp at each channel's control voltage (deck pump_ch:
           G_t and the main path's lock point at each channel, lock_point_ps_chN, with
           each aid dead-zone edge's margin from it, dead_zone_lock_margin_early_ps_chN
           = lock point + the down side's dead zone, _late_ps_chN = the up side's less the
           lock point, positive outside it, mm.lock_margins; at 7.0 GHz the saturated
           cycles too); the divider at N = 20. After the model step the same margins
           from the lock point that the model holds at each channel's chosen gain code
           (lock_offset_s_<code>: lock_point_ps_nN, dead_zone_lock_margin_*_ps_nN). Writes
           capture_early_s_chN, capture_late_s_chN, div_delay_s_chN and gt_scale_chN
           (G_t at channel N over gt_a_per_s_16, the table's at the chain's code) for
           N = 20 and 28; prints T_d and its centre at both (td_ps_chN,
           pump_delay_ps_chN: the chain's pulses, made by wingen from the reference
           alone) and the ring's start at both (ring_start_ps_chN)
Then the parameter file ($SIGNOFF_DIR/model_params.txt: parameters, the one place
that names them) and the model step (run_model_step).

Why the main path is measured in parts. The pump's track-and-hold mixes the
previous cycle's held level into each pump pulse, so the charge of one reference
cycle depends on the cycles before it: after a step of the offset the first cycle
gives 70 % of the settled charge, the third 99.5 % (docs/failures/model-pump-memory.md).
Measured whole, every offset would need three cycles of the whole path. The PAC
resets every cycle and its held levels carry no memory; in a settled cycle the pump
sees those levels for its whole pulse. So the chain gives the held levels (one cycle
an offset) and the pump fed the same levels gives the settled charge; at tt this
reproduced the whole path's settled charge within 1.3 % (the failure note). The
printed chain_q_first_cycle_fc_* (the chain's own charge, its first cycle at the
offset) and pump_q_settled_fc_* show the two side by side.

What the model takes is written by `parameters`, in the names of the model's
parameter file (model/README.md, "Parameter file"); what it does not take is printed
as figures only: G_t in nA/ps and the lock offset of every code (gt_na_ps_gK,
lock_offset_ps_gK, "_interpolated" for codes not simulated; the offsets are also
written, lock_offset_s_<c>), both saturated charges in fC,
the chain's offsets, pulse widths and held levels, the aid path's widths and charges
at each offset, and each stage's run time (seconds_*, wall time of its ngspice runs).
Every figure is `name = value`. Any failed simulation or measurement, and a missing
model step, fails the bench (exit 1).

The model step: model/run_model.py at every channel N = 20 to 28 (the logic's band
search and gain trim, cold start, standby and wake on the real-number model) gives
the chosen band, gain and precharge codes, coldstart_us and relock_us;
model/loop_gain.py's delay model gives bw_mhz and pm_deg at the chosen band and code
(K_VCO at the lock point of that band's tuning curve), its sampled model
bw_sampled_mhz_nN and pm_sampled_deg_nN for comparison; one line a channel, `after
trim: N = ...`, gives the band, the gain code the logic took (and its dC), the kept
precharge code, K_VCO at lock, the bandwidth and the phase margin. The loop model takes the
track-and-hold carry measured here (pump_carry: 0.260 at tt, run build/signoff/model_tt4)
in place of its default.

Figures on the APD with a third side and a decision latch, the 42 ps dead-zone creator,
the 8-unit aid pump and the aid PFD with its en port (schematic: the kit's transistors
with estimated wire loads), on a shared, loaded machine. The model step's figures are
from the model (model/run_model.py with the RTL, model/loop_gain.py), on the blocks'
parameters measured in the same run; its APD gives q_sat_c with the error's sign
outside the capture and reads no window (model/README.md, "The main path").
  tt  `signoff sim signoff/eclap.toml model --corner tt -j 1 --out build/signoff/model_tt4`
      on commit 61e36d9: capture -39.0 to +32.0 ps about refd (up - dn = 0.998 dt - 1.24 ps
      inside it; the late side compresses from about +26 ps: up held near 65 ps, dn at 40
      ps), the bisection's outer runs 5 ps past win's edges, win -45.8 to +48.0 ps
      (win_open_ps, win_close_ps; figures only); capture_wrong_sign_runs 1: up 105.9 ps
      alone at -49.87 ps (docs/failures/apd-opening-race-up-alone-tt.md); T_d 1.027 ns,
      its centre 0.732 ns after refd; G_t 3.69 nA/ps at code 0, 8.38 at 15, 8.33 at 16,
      12.87 at 31; saturated charge +0.78 fC at +40.1 ps, -1.20 fC at -41.8 ps (dn on the
      early side: apd_outside_up = 0); dead zone 39.7 ps up, 44.5 ps down (the model takes
      39.7 ps on both sides); aid PFD t_rst 46.7 ps, balance +1.19 ps; aid pump 67.2 / 75.6
      uA; divider delay 61.9 ps; refd 69.1 ps after ref_buf; precharge 0.2010 to 0.5011 V;
      pump carry 0.260; characterisation 557 s (ring 125, capture 129 in 15 runs, chain
      132, pac 52, aid 40, div 36, the rest 43), the model step 81 s. Model step, N = 20 to
      28: band 8, 7, 7, 6, 5, 5, 4, 4, 4; gain code 11, 10, 10, 10, 11, 10, 10, 11, 13;
      precharge code 10, 5, 8, 7, 4, 7, 5, 8, 10; K_VCO at the lock point 4.01 to 5.28
      GHz/V; bw_mhz 4.616 (N = 26) to 5.265 (N = 20); pm_deg 61.67 (N = 20) to 62.46
      (N = 26); relock_us 0.332 (N = 21, 22, 25) to 0.748 (N = 27); coldstart_us 7.598 to
      7.854 (N = 24). Run build/signoff/model_tt2 (commit 08d44e1: the same model, without
      capture_wrong_sign_runs) gave the same figures. The model before (an edge before win's
      opening +q_sat_c, run build/signoff/model_tt on acdadde, same characterisation) gave
      gain code 10 at N = 24 and 11 at N = 25, bw_mhz 4.578 to 5.265, relock_us 0.332 to
      0.908 and coldstart_us 7.590 to 8.014 (the model's one change: a ring edge before
      win's opening gives -q_sat_c in place of +q_sat_c).
  ss  failed in the capture stage (commit acae108, run build/signoff/mfix_model_ss): from a
      ring edge about -10 ps on, up rises a fixed time after the ring edge, not after refd
      (up - dn near -8 ps from -10 to +30 ps; the line's slope 0.28):
      docs/failures/model-apd-reference-side-late-ss.md. Not re-run (the APD's fix is
      being made).
  ff  (-40 C, 10 Gohm rshunt: OPTIONS_COLD) `signoff sim signoff/eclap.toml model --corner
      ff -j 1 --out build/signoff/model_ff4` on commit 61e36d9: capture -34.2 to +44.3 ps
      (up - dn = 1.092 dt - 0.77 ps), its late edge 0.6 ps past win's fall (win -41.9 to
      +43.7 ps, figures only; the APD's aperture runs four gates past win, so this is no
      fault), the outer runs 5 ps past win's edges; capture_wrong_sign_runs 0; T_d 0.950 ns,
      centre 0.681 ns; G_t 2.69 nA/ps at code 0, 6.79 at 15, 6.81 at 16, 14.32 at 31;
      saturated charge +1.69 fC at +48.7 ps, -0.96 fC at -37.9 ps (apd_outside_up = 0);
      dead zone 30.3 ps up, 26.5 ps down; aid PFD t_rst 33.7 ps, balance +3.89 ps; aid pump
      70.2 / 72.5 uA; divider delay 45.4 ps; refd 59.0 ps after ref_buf; precharge 0.2108
      to 0.5282 V; pump carry 0.190; characterisation 867 s (ring 177, capture 186 in 14
      runs, chain 229, pac 95, aid 61, div 46, the rest 73), the model step 84 s. Model
      step, N = 20 to 28: band 15, 15, 13, 12, 12, 11, 10, 9, 8; gain code 7, 8, 7, 8, 9, 9,
      8, 8, 9; precharge code 5, 8, 6, 6, 8, 8, 7, 7, 5; K_VCO at the lock point 4.35 to
      5.99 GHz/V; bw_mhz 3.283 (N = 20) to 3.710 (N = 25); pm_deg 59.88 (N = 20) to 61.10
      (N = 25); relock_us 0.620 to 0.748; coldstart_us 7.590 (N = 28) to 7.598. Run build/signoff/model_ff2 (commit 08d44e1)
      gave the same figures. Before, the model step stopped at N = 20 on the window check
      (run build/signoff/model_ff, docs/failures/model-capture-past-window-ff.md).
The aid stage on the unequal dead-zone creator and the hand-over gate (`signoff sim
signoff/eclap.toml model --corner C -j 1 --out build/signoff/model_C`, commit 1668275,
schematic): dead zone 17.07 / 26.93 ps (up / down) at tt, 15.26 / 31.74 at ss, 19.83 /
23.57 at ff; dead_zone_margin_early_ps 14.35, 27.64, 7.00 and dead_zone_margin_late_ps
28.16, 7.20, 17.19 against captures of -41.28 to +45.23, -59.37 to +22.46 and -30.57 to
+37.02 ps; the aid stage 346, 345 and 371 s of ngspice (two decks); bw_mhz 4.560 to 5.316,
3.225 to 4.573, 3.234 to 3.651; pm_deg 61.23 to 62.20, 61.29 to 63.40, 59.59 to 60.83;
relock_us 0.476 to 0.948, 0.476 to 1.248, 0.648 to 0.948; coldstart_us 7.930 to 7.938,
7.938 to 8.514, 7.630 to 7.938 (the model, with its hand-over gate, on those parameters).
The same bench with the capture on the loop's own ring and the symmetric-edge ring
(commit 913baef, runs build/signoff/model_C in a clone of it, schematic; 16.4, 17.9 and
22.8 minutes at tt, ss and ff): the same dead zones; captures -42.29 to +41.67, -55.40 to
+53.31 and -34.45 to +34.39 ps (capture_wrong_sign_runs 0, the ring's duty 0.504, 0.506,
0.510); dead_zone_margin_early_ps 15.36, 23.66, 10.88 and dead_zone_margin_late_ps 24.60,
38.05, 14.57; bw_mhz 4.601 to 5.538, 4.555 to 5.231, 3.371 to 3.646; pm_deg 60.91 to
62.20, 59.66 to 61.34, 60.06 to 60.83; relock_us 0.648 to 0.948, 0.380 to 1.248, 0.476 to
0.948; coldstart_us 7.930 to 7.938, 7.938 to 8.514, 7.630 to 7.938.
The first runs of this APD and aid path (commit acae108 at tt, f779859 at ff) stopped on
the model's aid assertion both_sides at tt and on the window at ff
(docs/failures/model-aid-dead-zone-below-reset.md). Runs of commit 35ab984 at tt and ff
(build/signoff/model_tt3, model_ff3) stopped in the capture stage on a slip of the bench
(a list and the bisection's outer offset shared a name), fixed in 61e36d9. Earlier
figures (the first APD and aid path, commits 717eec4 and f3761b7) are in the history of
this file.

The measured window, precharge resistance, start, both saturated charges, lock offsets
and the figures at N = 20 and 28: `signoff sim signoff/eclap.toml model --corner tt -j 1
--out build/signoff/bm15_tt` on commit 1000efc (schematic; the model step: the model of
that commit, merged with its optional names), on a shared machine. Window 0.1239 to
0.5860 V (the down current leaves 10 % at the bottom, the up current at the top; 1.034 and
1.095 uA at 0.35 V, code 16's held levels); precharge 5.07 (code 0) to 10.33 kohm (code
11), 8.26 and 9.29 at the trim's codes 7 and 14, prechg_r_ohm 10325; ring_start_s 129.5
ps at 7.0 GHz (band 3 at 0.2923 V; its first rising edge 168.0 ps after ren, refd 69.5
ps after ref_buf), 201.4 ps at 5.0 GHz (band 7 at 0.2805 V; 239.9 ps after ren): 0.906
and 1.007 of a ring period, so one value can't hold both channels (the bench now writes
ring_start_s_ch20 and _ch28 as well); q_sat_c 1.219 fC, q_sat_dn_c 1.242 fC; lock_offset_s_<c> +1.62 (code 5)
to +2.23 ps (code 31); capture -41.50 to +41.42 ps at
N = 28 and -42.78 to +41.15 ps at N = 20 (15 runs each, up - dn = 1.036 and 1.031 x dt
+4.94 and +5.37 ps, no wrong-sign run; the N = 20 decks' reference 0.1 ns later,
capture_t0); G_t at code 16 8.225 nA/ps in the table (0.35 V), 8.207 at N = 28 (icp at
0.2923 V) and 8.392 at N = 20 (0.2805 V): gt_scale_ch28 0.9977, gt_scale_ch20 1.0203;
divider 68.34 ps at N = 28 and 68.43 ps at N = 20; T_d 1023.85 and 1023.70 ps and its
centre 741.10 and 741.00 ps in the chains' cycles at N = 28 and 20 (wingen's pulse
from the reference alone: they do not move with the ring, and the bench writes no
td_s_chN or pump_delay_s_chN; the timing stage's first cycle, which td_s and
pump_delay_s take, gave 1022.78 and 733.98 ps); dead_zone_margin 13.25 / 25.67 ps at
N = 28 and 14.54 / 25.39 at N = 20 (early / late). Run-folder file times: cells at
20:26:14, the stages before the added ones ended at 20:42:36 (16.4 minutes), the added
stages (window, the ring, capture, chain and divider at N = 20, pump_ch) ran to 20:46:15
(3.6 minutes: 219 s of their decks' ngspice time, of 1199 s in all). The model step
then stopped at N = 20 on the logic's cal_err (no lock after the wake): the merged
model's divider counts N first, which the logic's realign can't yet follow
(docs/failures/logic-realign-first-count.md); with every new name taken out of the file
the merged model gives the same verdicts (cal_err at every channel but N = 27, there
7.770 / 0.780 us), so no row figure came from this run
(docs/failures/model-bench-merged-model-cal-err.md; mended since by the logic's realign,
a restart of ring and divider, and ring_start_s_chN: on this run's file with both
channels' starts the model gives cold start 7.946 to 7.950 us and relock 0.656 to 0.960
us at N = 20, 24 and 28, `python3 model/run_model.py`, model; bench model not re-run on
them before CI's run). The model step of the former model
(commit efc4f2f's model/, bench model's run_model_step outside signoff on this run's
file less the names that model does not know: the window, q_sat_c of the up side,
prechg_r_ohm and ring_start_s as measured; model) gave bw_mhz 4.514 to 5.380, pm_deg
61.34 to 62.43, relock_us 0.476 to 0.948, coldstart_us 7.934 to 7.938; with the typed
window, the larger saturated charge and the defaults of prechg_r_ohm and ring_start_s
in their place, 4.822 to 5.384, 61.34 to 62.11, 0.648 to 0.948 and 7.934 to 7.938.
This form of the bench was not run at ss or ff.

The chains on the loop's own ring (stage_ring_chain): `signoff sim signoff/eclap.toml
model --corner C -j 1 --out build/signoff/model24_C` on commit 79d1b68 (schematic; the
model step: model; three at once on a shared machine). Lock point at code 16 on the
loop's ring (lock_point_ps_ch28 / _ch20): -5.05 / -5.30 ps at tt, -6.62 / -7.33 at ss,
-2.41 / -2.81 at ff; saturated charges at 7.0 GHz's control voltage +2.583 / -1.087 fC
(tt), +2.403 / -1.012 (ss), +1.739 / -0.902 (ff), signs as the model takes them;
G_t at code 16 8.449, 6.504 and 6.963 nA/ps; the aid dead zone's edges from the lock
point at the model's chosen codes: late 20.6, 20.1 to 20.4 and 20.7 to 20.8 ps, early
23.4, 26.6 to 26.9 and 22.5 to 22.6 ps (tt, ss, ff); each chain cycle within 0.92 ps of
its asked offset. Characterisation 1229, 1224 and 1621 s of ngspice (the chain 220, 200
and 305 s, at N = 20 109, 97 and 151 s). Runs model25_C on commit 4fca725 (the chain's
deck ending after its last pump pulse) gave all 647 figures but the run times the same;
characterisation 1179, 1157 and 1570 s (the chain 179, 161 and 242 s). Model step: bandwidth 4.776 to 5.558, 4.696 to
5.456 and 3.499 to 3.764 MHz, phase margin 60.64 to 61.80, 59.43 to 61.35 and 60.32 to
60.97 deg, relock 0.352 to 1.568, 1.088 to 2.000 and 0.352 to 0.960 us, cold start
7.950 to 8.682, 8.658 to 9.294 and 7.646 to 7.650 us.

With the stopped ring's cycle in both chains: `signoff sim signoff/eclap.toml model
--corner C -j 1 --out build/signoff/model24b_C` on commit 2ca2a8b (schematic; the model
step: model, with the logic's loss-of-lock RTL; three at once on a shared machine, 25.5,
25.0 and 32.2 minutes). q_stopped_c at code 16, N = 28 / N = 20: -1.537 / -1.531 fC
(tt), -2.000 / -1.997 (ss), -0.907 / -0.884 (ff): dn alone, 58.2, 79.3 and 45.1 ps, the
ring node at the supply; 1.41, 1.98 and 1.01 times the early saturated cycle's charge.
The chain decks took 205, 228 and 345 s at N = 28 and 125, 124 and 195 s at N = 20.
Model step: bandwidth 4.776 to 5.558, 4.696 to 5.456 and 3.654 to 3.764 MHz, phase
margin 60.64 to 61.81, 59.43 to 61.35 and 60.72 to 60.97 deg, relock 0.658 to 0.962,
0.658 to 1.266 and 0.658 to 0.962 us, cold start 7.948 to 7.956, 7.994 to 8.532 and
7.648 to 7.652 us (docs/failures/model-relock-stopped-ring-charge.md).
"""

import math
import os
import re
import subprocess
import sys
import time as clock
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
import vco  # noqa: E402
import loopring  # noqa: E402
import apd_measure  # noqa: E402  (the ring node's high share, as bench apd reads it)
import model_measure as mm  # noqa: E402
import loop_logic  # noqa: E402  (the logic's output timing in bench loop: ren after ref_buf)

T_REF = 4e-9               # s, the reference period
F_REF = 1 / T_REF
CHANNELS = range(20, 29)
TOP_CHANNEL = 28           # the ring edges of the chain are those of 7.0 GHz
# The channels at which the capture, G_t and the divider's delay are measured at the
# channel's own ring frequency (the model's NAME_chN names): the band's two ends.
CHANNEL_ENDS = (20, TOP_CHANNEL)
# rshunt: 1 Tohm from every node to ground, for the operating point at ff (-40 C), which
# failed without it (docs/failures/model-cold-operating-point.md); it draws 0.7 pA at
# most a node, which moves a held PAC level (27 fF) by 34 nV over its 1.3 ns hold.
OPTIONS = "method=trap abstol=1e-10 klu rshunt=1e12"
# Below 0 C (ff runs at -40 C) the main-path decks' operating point failed with 1 Tohm
# once the APD had its third side and decision latch (singular at the pump's xp; gmin
# and source stepping failed: docs/failures/model-ff-main-path-operating-point.md);
# 10 Gohm, as the aid deck below, let gmin stepping complete. 70 pA at most a node moves
# a held PAC level (27 fF) by 3.4 uV over its 1.3 ns hold.
OPTIONS_COLD = "method=trap abstol=1e-10 klu rshunt=1e10"
# The aid deck's operating point failed at ff (-40 C) with 1 Tohm too (singular at the aid
# pump's switch, n.xp2.nd3#t); 10 Gohm (70 pA at most a node, beside the pump's 18 uA and
# the dead-zone creator's 5 uA ramp) let it converge.
AID_OPTIONS = "method=trap abstol=1e-10 klu rshunt=1e10"
# Maximum time step: 4 ns / 1017.5 (3.931 ps) at and above 0 C, 4 ns / 1999.5 below.
# A step that divides the reference period exactly stops ngspice on a source breakpoint
# (docs/failures/loop-step-breakpoint.md); steps of 4.93 to 9.73 ps stopped the chain
# deck at tt ("timestep too small"); at -40 C the loop needs about 2 ps
# (docs/failures/loop-cold-timestep.md).
STEP_WARM = T_REF / 1017.5
STEP_COLD = T_REF / 1999.5
VCTL = [0.20, 0.30, 0.40, 0.50]        # control voltages of the ring stage (V)
# The control window that the pump can hold (stage_window): where the main pump's up and
# down currents, with their PAC levels held and the pulse held open, both stay within
# PUMP_SHARE of their values at ICP_LEVEL (where G_t is measured). 10 %: a current 10 %
# off moves G_t, and so the loop gain, by about as much (ln 0.105), inside the 0.12 (ln)
# that the model's check of the gain trim allows for what the trim can't see
# (TRIM_ALLOW, model/eclap_model_top.sv). WINDOW_STEP: the DC sweep's step over 0 to vdd.
PUMP_SHARE = 0.10
WINDOW_STEP = 5e-3
# The precharge's source resistance (stage_prechg): each code's level at DC loads of
# +-PRECHG_LOAD drawn from its node. 2 uA moves the level by about 10 to 17 mV at 5 to
# 8.5 kohm: the small-signal resistance at the level, which sets the settling's tail
# (analog/prechg.sp judges the settling within 5 mV of the level).
PRECHG_LOAD = 2e-6
# ren's rise (50 % point at the ring's port's source) after the ref_buf edge that raises it,
# as bench loop's logic raises it: the bridges' ADC_DELAY + COSIM_DELAY + DAC_EDGE / 2
# (benches/loop_logic.py), then the same 20 ps edge through 1 kohm as the capture's ring decks
REN_AFTER_REF_BUF = loop_logic.ADC_DELAY + loop_logic.COSIM_DELAY + loop_logic.DAC_EDGE / 2
# Each control voltage: the window measured (two periods of the slowest ring, band 15 at
# 0.20 V, 2.17 GHz at ss, fit in 1 ns; 0.8 ns held one rising edge at ss), after 0.45 ns
# for the ring to settle from the step (the vco bench: within 0.5 ns), the first point
# after the start (ren at 0.3 ns).
RING_FIRST, RING_POINT, RING_WINDOW = 1.7e-9, 1.45e-9, 1.0e-9
GT_OFFSET = 10e-12         # s, the offsets +-GT_OFFSET about refd give G_t
ICP_LEVEL = 0.35           # V, the filter node held in the chain and pump decks
T0 = 0.4e-9                # first reference edge (50 % of the ref_in source) after the start
CAPTURE_RESOLUTION = 2e-12   # s, the asked bracket at the end of the bisection
# s: a ring edge is inside the capture while the APD's width difference up - dn lies
# within this of its line about refd (at 45 ps, 11 % of the offset)
CAPTURE_LINEARITY = 5e-12
PAC_PERIOD = 1.6e-9        # the PAC bank's cycle: pulses, hold, 1 ns of reset
AID_PERIOD = 1.6e-9        # the aid deck's cycle
# The gain codes whose PAC is simulated (the PAC bank), and the runs of codes between
# which G_t is interpolated linearly in the code: the PAC's current is
# 2.5 uA x (1 + g4) x (16 + g[3:0]) (analog/pac.sp), linear in the code from 0 to 15
# and from 16 to 31. A bank of all 32 codes took more than 2.5 minutes at tt
# (32 copies of the PAC with their kit inverters), past the bench's budget.
PAC_CODES = [0, 5, 10, 15, 16, 21, 26, 31]
PAC_SEGMENTS = [(0, 15), (16, 31)]
# The aid stage's coarse offsets (each + and -), then fine ones AID_FINE_STEP apart inside
# each side's bracket (stage_aid), at a maximum step of AID_STEP.
AID_OFFSETS = [0, 10e-12, 20e-12, 30e-12, 40e-12, 50e-12, 60e-12, 80e-12, 100e-12, 130e-12, 160e-12, 200e-12]
AID_FINE_STEP = 1e-12
AID_STEP = 1e-12
# The hand-over gate's clock in the aid deck (aid_run): its ref_buf rises AID_GATE_LEAD
# before each cycle's reference edge (the clear window, as at the top, where ref_buf leads
# refd by 55 to 90 ps: here longer, so that the catcher is surely cleared) and falls
# AID_GATE_FALL after it, past the latest aid pulse's end (upd ends at the div edge, at
# most 200 ps of offset plus the divider's delay and the creator's first width after the
# reference edge); pg is read AID_GATE_READ after the reference edge, with the latch
# transparent, 100 ps before the next rise.
AID_GATE_LEAD = 300e-12
AID_GATE_FALL = 650e-12
AID_GATE_READ = 1.2e-9
# Each side's widths (aid_side). AID_Q_CLEAR: a cycle's aid charge from which a pulse
# moves clear charge (the pulse stretcher's w_q, analog/pstretch.sp: below it the loop
# moves by less than 19 kHz; the aid pump's leakage with aen high is 0.0001 to 0.005 fC
# a cycle). AID_WP_SPAN: the onset line (the lost width) runs through the clear rows
# within this of the narrowest. AID_W0_PAST: the first width from the offsets this far
# or more past the dead zone, where the pulses grow as fast as the offset. AID_BRACKET:
# the onset and catch brackets are refined to about this much pulse width, with at most
# AID_REFINE_MOST offsets a bracket (AID_EDGE_MOST where it reaches down to the dead
# zone's edge), none within AID_REFINE_NEAR of a row (their figure names take the offset
# in tenths of a ps).
AID_Q_CLEAR = 0.1e-15
AID_WP_SPAN = 3e-12
AID_W0_PAST = 20e-12
AID_BRACKET = 1e-12
AID_REFINE_MOST = 6
AID_EDGE_MOST = 3
# far_offsets: offsets added 20 ps past the smallest passing one and then this far apart,
# where a coarse pass has fewer than two rows that far out on a side
AID_FAR_STEP = 10e-12
AID_REFINE_NEAR = 0.15e-12


class Bench:
    """The corner's inputs and the run folder; runs decks one at a time."""

    def __init__(self, netlist=None):
        """netlist: the cells' path, $SIGNOFF_NETLIST if None (bench loop gives its merged cells)."""
        self.header, self.netlist, self.folder = spice.sign_off_inputs()
        if netlist is not None:
            self.netlist = Path(netlist)
        self.vdd = environment_number("SIGNOFF_VDD")
        self.temp = environment_number("SIGNOFF_TEMP")
        self.rscale = environment_number("SIGNOFF_RSCALE")
        self.cscale = environment_number("SIGNOFF_CSCALE")
        self.step = STEP_COLD if self.temp < 0 else STEP_WARM
        self.options = OPTIONS_COLD if self.temp < 0 else OPTIONS
        self.cells = read_ports(self.netlist.read_text())
        self.seconds = {}
        self.bias = None       # the bias reference's operating point (bias_state), once measured

    def merge_cells(self):
        """Read the cells from now on from cells_merged.spice in the run folder: the
        netlist with identical parallel transistors merged (spice.merge_parallel)."""
        path = self.folder / "cells_merged.spice"
        counts = spice.write_merged_cells(self.netlist, path, "model")
        self.netlist = path
        self.cells = read_ports(path.read_text())
        merged = ", ".join(f"{cell} {b} -> {a}" for cell, (b, a) in counts.items() if a != b)
        print(f"cells: parallel duplicates merged ({merged})", flush=True)

    def head(self, title, options=None):
        return spice.deck_head(title, self.header, self.netlist) + f".options {options or self.options}\n"

    def run(self, name, text, columns, t_end=None, op_stepping=True):
        """Write deck NAME.sp, run it, read NAME.txt's columns (if any).

        op_stepping: the operating point may warn of a singular matrix on its first
        Newton attempt if gmin or source stepping then completes (see run_ngspice).
        """
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        began = clock.time()
        log = run_ngspice(deck, self.folder / f"{name}.log", op_stepping)
        self.seconds[name] = self.seconds.get(name, 0.0) + clock.time() - began
        if not columns:
            return log
        return spice.read_wrdata(self.folder / f"{name}.txt", columns, t_end=t_end)

    def x(self, name, cell, **nets):
        """An instance line of cell, its ports joined by name (every port must be given)."""
        return instance(self.cells, name, cell, nets)


STEPPING_DONE = re.compile(r"(?im)^note: (dynamic gmin|gmin|source) stepping completed")
SINGULAR = re.compile(r"(?im)^warning: singular matrix:.*$")


def run_ngspice(deck, log, op_stepping=False):
    """ngspice in batch on deck (spice.run), or, with op_stepping, the same with one allowance.

    With op_stepping, "Warning: singular matrix" lines that come before a completed
    gmin or source stepping of the operating point are the first Newton attempt's,
    which the stepping then resolved (the window bench meets the same, benches/
    window.sp); every other sign of failure still fails the run.
    """
    if not op_stepping:
        return spice.run(deck, log)
    deck, log = Path(deck), Path(log)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise spice.SimulationError("ngspice is not installed") from None
    text = done.stdout.decode(errors="replace")
    log.write_text(text)
    check_stepping_log(text, f"{log}")
    if done.returncode != 0:
        raise spice.SimulationError(f"ngspice exited with code {done.returncode}; see {log}")
    return text


def check_stepping_log(text, where="the log"):
    """spice.check_log, less the singular-matrix warnings that a completed op stepping resolved."""
    stepping = STEPPING_DONE.search(text)
    checked = text
    if stepping:
        head, tail = text[:stepping.start()], text[stepping.start():]
        checked = SINGULAR.sub("", head) + tail
    spice.check_log(checked, where)


def environment_number(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise spice.SimulationError(f"${name} is not set to a number") from None


def read_ports(netlist_text):
    """{cell: [ports]} of every .subckt in the netlist (lower case)."""
    cells = {}
    lines = netlist_text.replace("\n+", " ").split("\n")
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1].lower()] = [w.lower() for w in words[2:] if "=" not in w]
    return cells


def instance(cells, name, cell, nets):
    """'x<name> <nets in port order> <cell>'; a port not given, or a net for no port, is an error."""
    ports = cells.get(cell.lower())
    if ports is None:
        raise spice.SimulationError(f"the netlist has no cell {cell}")
    given = {k.lower(): v for k, v in nets.items()}
    missing = [p for p in ports if p not in given]
    extra = [k for k in given if k not in ports]
    if missing or extra:
        raise spice.SimulationError(f"cell {cell} has ports {ports}: the model bench does not drive "
                                    f"{missing} and drives no port {extra}")
    return f"x{name} " + " ".join(given[p] for p in ports) + f" {cell}"


def tran(step, t_stop, data, columns, uic=False):
    """Deck lines: save the columns, run the transient, write them, end."""
    return "\n".join([
        f".save {' '.join(columns)}",
        f".tran {step:.6e} {t_stop:.6e} 0 {step:.6e}" + (" uic" if uic else ""),
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
        f"wrdata {data} {' '.join(columns)}", "quit", ".endc", ".end"]) + "\n"


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def code_sources(prefix, values):
    """Nodes prefix0.. held at vdd (1) or 0 through 1 kohm (deck lines)."""
    lines = []
    for i, bit in enumerate(values):
        lines += [f"V{prefix}{i} {prefix}{i}s 0 {'{vdd}' if bit else '0'}", f"R{prefix}{i} {prefix}{i}s {prefix}{i} 1k"]
    return lines


def inverter(name, inp, out, supply, p_fins, n_fins, flavour="rvt", length="20n"):
    """An inverter of the kit's devices (deck lines), with {cwire} on its output."""
    return [f"Np{name} {out} {inp} {supply} {supply} pmos_{flavour} l={length} nfin={p_fins}",
            f"Nn{name} {out} {inp} 0 0 nmos_{flavour} l={length} nfin={n_fins}",
            f"Cw{name} {out} 0 {{cwire}}"]


def driven(name, node, points, supply, fins=(2, 4)):
    """node driven through two inverters (fins of the first and the second) from an ideal PWL.

    points: [(t, level 0/1)] of the source; the node follows them, delayed by two
    gates: a real edge through a real source impedance.
    """
    pwl = " ".join(f"{t:.6e} {'{vdd}' if v else '0'}" for t, v in points)
    return ([f"V{name} {name}_s 0 pwl({pwl})", f"R{name} {name}_s {name}_i 1k"]
            + inverter(f"{name}a", f"{name}_i", f"{name}_b", supply, fins[0], fins[0])
            + inverter(f"{name}b", f"{name}_b", node, supply, fins[1], fins[1]))


def pulse_points(rise, fall, t_first=0.0, edge=10e-12):
    """PWL points of a 0-1-0 pulse with 50 % points at rise and fall."""
    return [(t_first, 0), (rise - edge / 2, 0), (rise + edge / 2, 1), (fall - edge / 2, 1), (fall + edge / 2, 0)]


# ---------------------------------------------------------------- stage ring

def stage_ring(bench):
    """{band: [f (Hz) at each of VCTL]} with the vco bench's bands-deck loads."""
    bands = vco.BANDS
    ends = [RING_FIRST + k * RING_POINT for k in range(len(VCTL))]
    stairs = [f"0 {VCTL[0]}"]
    for k in range(1, len(VCTL)):
        stairs.append(f"{ends[k - 1]:.6g} {VCTL[k - 1]} {ends[k - 1] + 5e-12:.6g} {VCTL[k]}")
    # the fastest ring (band 0 at the top of the window) sets the step: 50 steps a cycle
    # at about 11 GHz (tt) to 16 GHz (ff), as the vco bench does
    lines = vco.head("Eclap model bench: the ring's frequency in every band", bench.header, bench.netlist)
    lines.append(f"Vctl vctl 0 pwl({' '.join(stairs)})")
    for code in range(bands):
        lines += vco.ring_with_loads(str(code), code, "vctl", real=False)
    columns = [f"v(ring{code})" for code in range(bands)]
    step = ring_step(bench)
    data = bench.run("ring", "\n".join(lines) + "\n" + tran(step, ends[-1], "ring.txt", columns, uic=True),
                     columns, t_end=ends[-1])
    curves = {}
    for code in range(bands):
        freqs = []
        for vctl, end in zip(VCTL, ends):
            try:
                freqs.append(mm.steady_frequency(data["time"], data[f"v(ring{code})"], bench.vdd, end - RING_WINDOW, end))
            except mm.MeasurementError as error:
                raise mm.MeasurementError(f"ring, band {code} at vctl = {vctl:.2f} V: {error}") from None
        if np.any(np.diff(freqs) <= 0):
            raise mm.MeasurementError(f"ring, band {code}: the frequency does not rise with vctl: {freqs}")
        curves[code] = freqs
    return curves, step


def ring_step(bench):
    """The ring stage's maximum step: the vco bench's probe (band 0 at 0.50 V), 50 steps a cycle."""
    text = vco.deck_probe(bench.header, bench.netlist).replace("vco_probe.txt", "ring_probe.txt")
    data = bench.run("ring_probe", text, vco.probe_columns(), t_end=vco.PROBE)
    f = mm.steady_frequency(data["time"], data["v(ring0)"], bench.vdd, vco.PROBE - vco.PROBE_WINDOW, vco.PROBE)
    return vco.step_for(f)


# ---------------------------------------------------------------- the main path (chain)

def chain_deck(bench, title, data, cycles, code, t_stop, ring_at, columns, icp_level=ICP_LEVEL, period=None):
    """The main path: ibias, refbuf, wingen, apd (refd also into the aid PFD), pac, pump into icp held
    at icp_level (V; ICP_LEVEL unless a bench holds it at its own control voltage).

    cycles: the number of reference edges (50 % of the ref_in source at T0 + k T_REF).
    ring_at: the times (s) of the 50 % points of the ideal source's rising edges that
    drive the ring node (through two inverters of the ring's own sizes), each falling
    half a ring period later (period, s: the 7.0 GHz period unless given). The bias
    reference, the PAC and the pump hang on the DC supply vdd and start from their
    operating point; refbuf, wingen, the APD, the aid PFD and the ring driver hang on
    vdl, 0 V at the operating point, ramped to vdd in the first 100 ps (the window
    bench's start, benches/window.sp).
    """
    lines = [bench.head(title).rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Vdl vdl 0 pwl(0 0 100p {vdd})",
             bench.x("ib", "ibias", en="vdd", vbn="vbn", vbp="vbp", vdd="vdd", vss="0"),
             *reference_front(bench),
             bench.x("apd", "apd", ref_buf="refd", ring="ring", win="win", up="up", dn="dn", vdd="vdl", vss="0"),
             *aid_pfd_load(bench),
             *code_sources("g", bits(code, pac_bits(bench))),
             bench.x("pac", "pac", up="up", dn="dn", rst_pac="rst_pac", vbp="vbp", vp="vp", vn="vn", vdd="vdd",
                     vss="0", **{f"g{i}": f"g{i}" for i in range(pac_bits(bench))}),
             bench.x("pmp", "pump", vp="vp", vn="vn", pul="pul", pulb="pulb", icp="icp", vbn="vbn", vdd="vdd", vss="0"),
             f"Vicp icp 0 {icp_level}"]
    lines += ring_driver(ring_at, period)
    return "\n".join(lines) + "\n" + tran(bench.step, t_stop, data, columns)


def pac_bits(bench):
    bits_ = [p for p in bench.cells.get("pac", []) if re.fullmatch(r"g\d+", p)]
    if not bits_:
        raise spice.SimulationError("the pac cell has no gain-code ports g0..")
    return len(bits_)


def aid_pfd_load(bench):
    """The aid PFD on refd, as at the top; its divider input held low, its outputs on 1 fF."""
    nets = {"ref_buf": "refd", "div": "divq", "up2": "up2q", "dn2": "dn2q", "vdd": "vdl", "vss": "0"}
    ports = bench.cells.get("pfd", [])
    extra = [p for p in ports if p not in nets]
    # a reset or enable port (the aid path may add one): held in its idle state, low
    for p in extra:
        nets[p] = "0"
    return [bench.x("pfdq", "pfd", **nets), "Vdivq divq 0 0", "Cu2q up2q 0 1f", "Cd2q dn2q 0 1f"]


def ring_driver(rises, period=None):
    """The ring node: an ideal 0/1 source (10 ps edges) through 1 kohm and two inverters.

    The second inverter has the sizes of the ring's stages (slvt, l = 40n, 80 fins a
    side), the first drives it through an added 40 fF, about the band bank's load on
    the ring's inner node, so that the ring node's edges are about as fast as the ring's.
    The ring node carries the APD's ring input, the output buffer into 20 fF, a 2 + 2 fin
    inverter in place of the divider's clock input, and {cwire}. Each rising edge comes
    with the falling edge half a ring period later (period, s: the 7.0 GHz period unless
    given).
    """
    half = 0.5 * (1 / (TOP_CHANNEL * F_REF) if period is None else period)
    points = [(0.0, 0)]
    for t in sorted(rises):
        points += [(t - 5e-12, 0), (t + 5e-12, 1), (t + half - 5e-12, 1), (t + half + 5e-12, 0)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise spice.SimulationError("the ring's edges overlap")
    pwl = " ".join(f"{t:.6e} {'{vdd}' if v else '0'}" for t, v in points)
    # the source is inverted twice: ring follows it
    return [f"Vrg rgs 0 pwl({pwl})", "Rrg rgs rgi 1k",
            "Nd1p rg1 rgi vdl vdl pmos_slvt l=40n nfin=8 m=3", "Nd1n rg1 rgi 0 0 nmos_slvt l=40n nfin=8 m=3",
            "Cd1 rg1 0 40f",
            "Nd2p ring rg1 vdl vdl pmos_slvt l=40n nfin=8 m=10", "Nd2n ring rg1 0 0 nmos_slvt l=40n nfin=8 m=10",
            "Cwring ring 0 {cwire}",
            "xob ring clk vdl 0 outbuf", "Cclk clk 0 20f",
            "Ndvp dvb ring vdl vdl pmos_rvt l=20n nfin=2", "Ndvn dvb ring 0 0 nmos_rvt l=20n nfin=2",
            "Cdvb dvb 0 {cwire}"]


def ring_times(offsets, timing, period=None):
    """Source edge times for one ring edge at each offset (s, ring minus refd) per cycle.

    Each cycle's edge comes with the ring edges one ring period (period, s; the 7.0 GHz
    period unless given) before and after it (and one more before), as a running ring
    has them.
    """
    period = 1 / (TOP_CHANNEL * F_REF) if period is None else period
    times = []
    for k, dt in enumerate(offsets):
        centre = T0 + k * T_REF + timing["refd_delay"] + dt - timing["drive_delay"]
        times += [centre + j * period for j in (-2, -1, 0, 1)]
    return times


CHAIN_COLUMNS = ["v(ring)", "v(refd)", "v(win)", "v(up)", "v(dn)", "v(pul)", "v(rst_pac)", "v(vp)", "v(vn)",
                 "i(vicp)", "v(ref_in)", "v(ref_buf)"]


def cycle_figures(data, vdd, k, sample_after_pul=False, t0=T0, t_ref=None, ring_edge=True):
    """One reference cycle k of a chain run: edges about refd, the pulses, the held levels.

    t0: the deck's first reference edge (T0 unless the deck placed it later); t_ref: this
    cycle's own reference edge (the source's 50 % point, s), for a deck whose reference
    periods differ (the ring chain), in place of t0 + k T_REF. ring_edge False: a cycle
    with the ring stopped (dt None, not captured; with neither APD pulse the held levels
    are sampled halfway from win's close to the pump pulse)."""
    time = data["time"]
    t_nom = t0 + k * T_REF if t_ref is None else t_ref
    refd = mm.first_crossing(time, data["v(refd)"], vdd / 2, True, t_nom, t_nom + 0.5e-9)
    dt = None
    if ring_edge:
        ring = spice.crossings(time, data["v(ring)"], vdd / 2, rising=True)
        if ring.size == 0:
            raise mm.MeasurementError(f"cycle {k}: the ring node has no rising edge")
        dt = float(ring[np.argmin(np.abs(ring - refd))]) - refd
    win = mm.pulse(time, data["v(win)"], vdd, refd - 0.3e-9, refd + 0.1e-9)
    if win is None:
        raise mm.MeasurementError(f"cycle {k}: the window did not open")
    up = mm.pulse(time, data["v(up)"], vdd, win[0] - 20e-12, win[1] + 0.2e-9)
    dn = mm.pulse(time, data["v(dn)"], vdd, win[0] - 20e-12, win[1] + 0.2e-9)
    out = {"refd": refd, "dt": dt, "win": (win[0] - refd, win[1] - refd), "up": up, "dn": dn,
           "captured": ring_edge and mm.captured(up, dn)}
    t_end = time[-1]
    if t_end > refd + 0.5e-9:
        pul = mm.pulse(time, data["v(pul)"], vdd, refd, refd + 1e-9)
        if pul is None:
            raise mm.MeasurementError(f"cycle {k}: no pump pulse")
        ends = [x[1] for x in (up, dn) if x is not None]
        if not ends and ring_edge:
            raise mm.MeasurementError(f"cycle {k}: the APD gave neither pulse")
        done = max(ends) if ends else win[1]
        if not done < pul[0]:
            raise mm.MeasurementError(f"cycle {k}: the APD's pulses end {1e12 * (done - pul[0]):.1f} ps "
                                      "after the pump pulse opens")
        t_sample = (done + pul[0]) / 2
        out.update(pul=(pul[0] - refd, pul[1] - refd), t_sample=t_sample - refd,
                   vp=mm.value_at(time, data["v(vp)"], t_sample), vn=mm.value_at(time, data["v(vn)"], t_sample))
        if t_end >= t_nom + T_REF - 0.2e-9:
            rst = mm.pulse(time, data["v(rst_pac)"], vdd, pul[1], refd + T_REF - 0.2e-9)
            if rst is None:
                raise mm.MeasurementError(f"cycle {k}: no PAC reset")
            out["rst"] = (rst[0] - refd, rst[1] - refd)
            out["vr"] = mm.value_at(time, data["v(vp)"], rst[1] - 50e-12)
        if t_end >= refd - 0.1e-9 + T_REF:
            out["q_cycle"] = mm.charge(time, data["i(vicp)"], refd - 0.1e-9, refd - 0.1e-9 + T_REF)
    return out


def stage_timing(bench):
    """One cycle with the ring edge at the estimated lock point: delays, window, pump pulse."""
    # First a guess of refd's delay (the loop bench measured 87 ps at tt); the run
    # itself gives the real one, and the ring source's own delay.
    guess = {"refd_delay": 87e-12, "drive_delay": 20e-12}
    t_stop = T0 + T_REF - 0.1e-9
    data = bench.run("timing", chain_deck(bench, "Eclap model bench: main path timing, one cycle", "timing.txt",
                                          1, 16 % 2 ** pac_bits(bench), t_stop,
                                          ring_times([0.0], guess), CHAIN_COLUMNS),
                     CHAIN_COLUMNS, t_end=t_stop)
    time = data["time"]
    ref_in = mm.first_crossing(time, data["v(ref_in)"], bench.vdd / 2, True, T0 - 0.2e-9, T0 + 0.3e-9)
    ref_buf = mm.first_crossing(time, data["v(ref_buf)"], bench.vdd / 2, True, ref_in, ref_in + 0.3e-9)
    c = cycle_figures(data, bench.vdd, 0)
    source_edge = ring_times([0.0], guess)[2]
    ring = spice.crossings(time, data["v(ring)"], bench.vdd / 2, rising=True)
    drive = float(ring[np.argmin(np.abs(ring - source_edge))]) - source_edge
    pul = mm.pulse(time, data["v(pul)"], bench.vdd, c["refd"], c["refd"] + 1e-9)
    rst = mm.pulse(time, data["v(rst_pac)"], bench.vdd, pul[1], time[-1])
    if rst is None:
        raise mm.MeasurementError("timing: no PAC reset in the cycle")
    return {"refd_delay": c["refd"] - T0, "ref_in_delay": c["refd"] - ref_in, "drive_delay": drive,
            "refd_after_ref_buf": c["refd"] - ref_buf,
            "win": c["win"], "pul": (pul[0] - c["refd"], pul[1] - c["refd"]),
            "rst": (rst[0] - c["refd"], rst[1] - c["refd"]), "dt": c["dt"]}


# The capture's ring: the loop's own ring cell at N x 250 MHz (TOP_CHANNEL, 7.0 GHz, and
# the other of CHANNEL_ENDS, 5.0 GHz), in the band that bench loop's rule picks from this
# bench's ring stage and at the control voltage where it runs at N x 250 MHz with the
# capture deck's loads (benches/loopring.py); a maximum step of 50.37 steps a ring cycle
# (2.836 ps at 7.0 GHz), or the bench's step where that is smaller (below 0 C, and at
# 5.0 GHz); the ring edge placed near refd is the K-th rising edge after ren,
# K = CAPTURE_EDGE, or one fewer where ren would come before CAPTURE_REN_MIN.
CAPTURE_STEPS_A_CYCLE = 50.37
CAPTURE_STEP = 1 / (CAPTURE_STEPS_A_CYCLE * TOP_CHANNEL * F_REF)
CAPTURE_EDGE = 3
CAPTURE_REN_MIN = 50e-12


def channel_tag(n):
    """The suffix of a channel's deck names and figures: none at TOP_CHANNEL (the names the
    bench has always used there), _chN at any other."""
    return "" if n == TOP_CHANNEL else f"_ch{n}"


def capture_ring(bench, curves, n=TOP_CHANNEL):
    """The loop's ring for the capture at channel n: {band, vctl, f, ic, rises (s after ren), duty,
    step, settle, runs, period, start, line}.

    curves: the ring stage's {band: [f at VCTL]} (stand-in loads), read at the ends of
    bench loop's window for the band (loopring.pick_band); then the settling run and the
    secant on the control voltage (loop_ring).
    """
    lo, hi = loopring.BAND_VCTL
    f_lo = {b: float(np.interp(lo, VCTL, f)) for b, f in curves.items()}
    f_hi = {b: float(np.interp(hi, VCTL, f)) for b, f in curves.items()}
    band, v, slope = loopring.pick_band(f_lo, f_hi, n * F_REF)
    return loop_ring(bench, band, v, n, slope)


# The check runs of the loop's ring run to RING_LINE_END: their rising edges from
# loopring.CHECK_FROM on give the straight line (loopring.edge_line) on which the ring
# chain places its reference edges, up to some 45 ns out.
RING_LINE_END = 6e-9


def loop_ring(bench, band, v, n, slope=None, prefix="capture"):
    """The loop's ring at channel n in `band`: {band, vctl, f, ic, rises (s after ren), duty, step,
    settle, runs, period, n, start_after_ren, line}.

    The settling run, then check runs with the ring, the APD idle and the PAC's input cells
    (loopring), to RING_LINE_END: with slope (Hz/V), the secant on the control voltage from
    v until the ring runs within loopring.PRESET_TOL of N x 250 MHz (the capture's ring);
    without, one run at v as given (bench loop's preset control voltage). The last run
    gives the ring's rising edges after ren, its duty, and line: its edges from
    loopring.CHECK_FROM as a straight line in the deck's time (loopring.edge_line);
    start_after_ren: the model's ring_start_s from its first edge (mm.ring_start, ren
    REN_AFTER_REF_BUF after its ref_buf edge; refd's delay after ref_buf is added by the
    caller). prefix: the decks' and the printed lines' name (capture_settle, capture_check1, ...).
    """
    target = n * F_REF
    tag = channel_tag(n)
    step = min(bench.step, 1 / (CAPTURE_STEPS_A_CYCLE * target))
    nodes = loopring.inner_nodes(bench.netlist.read_text(), "ring")
    text, cols = loopring.settle_deck(bench.head(f"Eclap model bench: the loop's ring, band {band}, from power-up"),
                                      bench.x, band, v, nodes, step, f"{prefix}_settle{tag}.txt")
    ic, settle = loopring.settled_state(bench.run(f"{prefix}_settle{tag}", text, cols, t_end=loopring.SETTLE_END),
                                        bench.vdd, nodes)
    last = {"k": 0}

    def measure(vctl):
        last["k"] += 1
        name = f"{prefix}_check{tag}{last['k']}" if tag else f"{prefix}_check{last['k']}"
        deck = loopring.check_deck_long(bench.head(f"Eclap model bench: the loop's ring at {vctl:.5f} V, APD idle"),
                                        bench.x, band, vctl, ic, step, f"{name}.txt", RING_LINE_END)
        last["data"] = bench.run(name, deck, ["v(ring)"], t_end=RING_LINE_END)
        f = loopring.check_frequency(last["data"], bench.vdd)
        print(f"{prefix}: N = {n}: ring band {band} at {vctl:.5f} V: {f / 1e9:.5f} GHz", flush=True)
        return f
    if slope is None:
        vctl, f = v, measure(v)
    else:
        vctl, f = loopring.secant(measure, v, slope, target)
    data = last["data"]
    rises = spice.crossings(data["time"], data["v(ring)"], bench.vdd / 2)
    falls = spice.crossings(data["time"], data["v(ring)"], bench.vdd / 2, rising=False)
    duty = apd_measure.duty(rises[rises > loopring.CHECK_FROM], falls)
    after = rises - loopring.T_REN
    return {"band": band, "vctl": vctl, "f": f, "ic": ic, "rises": after, "duty": duty,
            "step": step, "settle": settle, "runs": last["k"] + 1, "period": 1 / target, "n": n,
            "start_after_ren": mm.ring_start(after, 0.0, 0.0),
            "line": loopring.edge_line(rises, loopring.CHECK_FROM)}


def capture_ren(dt, timing, ring):
    """ren's moment (s) that puts the ring's CAPTURE_EDGE-th rising edge after ren (or one
    before it, where ren would come too early) dt after refd (the deck's first reference
    edge at ring["t0"], T0 unless given: capture_t0)."""
    t_refd = ring.get("t0", T0) + timing["refd_delay"]
    for k in (CAPTURE_EDGE, CAPTURE_EDGE - 1):
        if k <= len(ring["rises"]):
            t_ren = t_refd + dt - ring["rises"][k - 1]
            if t_ren >= CAPTURE_REN_MIN:
                return t_ren
    raise mm.MeasurementError(f"no ring start puts a settled ring edge {dt * 1e12:+.1f} ps from refd")


def reference_front(bench, t0=T0, source=None):
    """ref_in (a 250 MHz square through 200 ohm and a 10 fF pad, its first edge's 50 % point at
    t0, or the source line `source` on node refs), refbuf and wingen on vdl (deck lines)."""
    return [source or f"Vref refs 0 pulse(0 {{vdd}} {t0 - 25e-12:.6e} 50p 50p 1.95n 4n)",
            "Rref refs ref_in 200", "Cpad ref_in 0 10f",
            bench.x("rb", "refbuf", ref_in="ref_in", ref_buf="ref_buf", vdd="vdl", vss="0"),
            "Crb ref_buf 0 5f",
            bench.x("wg", "wingen", ref_buf="ref_buf", vc="vbn", win="win", refd="refd", pul="pul",
                    pulb="pulb", rst_pac="rst_pac", pg="vdl", vdd="vdl", vss="0")]


def capture_deck(bench, title, data, t_stop, t_ren, ring, columns):
    """The capture's deck: ibias, refbuf, wingen, the APD (refd also into the aid PFD), the PAC's
    input cells on up and dn, the loop's ring started at t_ren from its settled state.

    As chain_deck but for the ring and the APD's load: the PAC and pump are left out (the
    APD drives only the PAC's input cells, two kit INVx2 in series a side, which stay),
    with 20 fF on vbn and vbp for their bias gates. The first reference edge comes at
    ring["t0"] (T0 unless given: capture_t0).
    """
    lines = [bench.head(title).rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Vdl vdl 0 pwl(0 0 100p {vdd})",
             bench.x("ib", "ibias", en="vdd", vbn="vbn", vbp="vbp", vdd="vdd", vss="0"),
             "Cbn vbn 0 20f", "Cbp vbp 0 20f",
             *reference_front(bench, ring.get("t0", T0)),
             "Cpul pul 0 4f", "Cpulb pulb 0 4f", "Crst rst_pac 0 3f",
             bench.x("apd", "apd", ref_buf="refd", ring="ring", win="win", up="up", dn="dn", vdd="vdl", vss="0"),
             *aid_pfd_load(bench),
             *loopring.pac_inputs("vdd")]
    lines += loopring.ring_lines(bench.x, ring["band"], ring["vctl"], ring["ic"], t_ren=t_ren)
    return "\n".join(lines) + "\n" + tran(ring["step"], t_stop, data, columns)


def stage_capture(bench, timing, ring):
    """(capture_lo, capture_hi, runs, line, wrong): the outermost offsets about refd at which the APD's
    output follows the ring edge linearly; wrong: the runs outside the capture whose output had
    the wrong sign (wrong_sign_runs).

    The ring edge is the loop's own ring's (capture_ring, at its channel: ring["n"],
    TOP_CHANNEL if not given), each run one reference cycle with the ring started so
    that its edge lies the asked offset from refd (capture_ren); the offset used is the
    one measured. The APD's output outside its
    capture has the error's sign (analog/apd.sp): one-sided (up for a late ring edge, dn
    for an early one), or, for an early edge that raced the window's opening, both
    sides pulsed with side x ending the reference side's pulse. So "taken" is not "both
    pulsed" but "the width difference up - dn lies within CAPTURE_LINEARITY of the line
    fitted at 0 and +-GT_OFFSET" (mm.follows_line); the bisection finds where that stops
    on each side.
    """
    runs = {"count": 0}
    n = ring.get("n", TOP_CHANNEL)
    name = f"capture{channel_tag(n)}"
    limit = outer_limit(1 / (n * F_REF))
    t0 = capture_t0(timing, ring, limit)
    ring = dict(ring, t0=t0)

    def cycle(dt):
        runs["count"] += 1
        # the APD has decided once the window has closed and its hold has begun
        t_stop = t0 + timing["refd_delay"] + timing["win"][1] + 0.2e-9
        cols = ["v(ring)", "v(refd)", "v(win)", "v(up)", "v(dn)"]
        data = bench.run(name, capture_deck(bench, f"Eclap model bench: APD capture on the loop's ring, N = {n}, one cycle",
                                            f"{name}.txt", t_stop, capture_ren(dt, timing, ring), ring, cols),
                         cols, t_end=t_stop)
        return cycle_figures(data, bench.vdd, 0, t0=t0)

    def width(p):
        return 0.0 if p is None else p[1] - p[0]

    inner = []
    for dt in (0.0, GT_OFFSET, -GT_OFFSET):
        c = cycle(dt)
        if not c["captured"]:
            raise mm.MeasurementError(f"the APD gave a one-sided output at {c['dt'] * 1e12:+.1f} ps from refd")
        inner.append((c["dt"], width(c["up"]) - width(c["dn"])))
    line = mm.line_fit([r[0] for r in inner], [r[1] for r in inner])
    if not 0.5 < line[0] < 2.0:
        raise mm.MeasurementError(f"the APD's width difference up - dn rises {line[0]:.2f} ps a ps of offset "
                                  "about refd, not about 1: " + ", ".join(
                                      f"{d * 1e12:+.1f} ps: {w * 1e12:+.1f} ps" for d, w in inner))

    lost = []      # (dt, up width, dn width) of every run not taken

    def taken(dt):
        c = cycle(dt)
        flag = mm.follows_line(c["up"], c["dn"], c["dt"], line, CAPTURE_LINEARITY)
        if not flag:
            lost.append((c["dt"], width(c["up"]), width(c["dn"])))
        print(f"capture: N = {n}: ring {c['dt'] * 1e12:+.2f} ps from refd: up {width(c['up']) * 1e12:.1f} ps, "
              f"dn {width(c['dn']) * 1e12:.1f} ps: {'taken' if flag else 'not taken'}", flush=True)
        return flag, c["dt"]

    lo_win, hi_win = timing["win"]
    edges = []
    for win_edge, sign in ((hi_win, 1), (lo_win, -1)):
        outer = first_lost(win_edge, sign, taken, limit)
        # The bracket's inner end, a third of the way out to the outer offset, is taken
        # (checked at the end: the chain stage's offsets 0 and +-GT_OFFSET lie inside it)
        inside, outside = mm.bisect_edge(outer / 3, outer, taken, CAPTURE_RESOLUTION)
        if inside == outer / 3:
            flag, inside = taken(outer / 3)
            if not flag:
                raise mm.MeasurementError(f"the APD's output does not follow a ring edge {inside * 1e12:+.1f} ps "
                                          "from refd: the capture is narrower than the bisection assumes")
        edges.append((inside + outside) / 2)
    return min(edges), max(edges), runs["count"], line, wrong_sign_runs(lost)


CAPTURE_T0_GRID = 50e-12


def capture_t0(timing, ring, limit):
    """The capture deck's first reference edge (s): T0, or later by whole CAPTURE_T0_GRID steps
    where the ring's second rising edge after ren (ring["rises"]) could not otherwise lie at
    the earliest offset the bisection may ask (-limit) with ren at CAPTURE_REN_MIN or later.

    A slower ring's edges lie further apart after ren (at 5.0 GHz, tt: 240 and 442 ps,
    against about 172 and 317 ps at 7.0 GHz), so the second edge needs an earlier ren than
    a deck that starts at 0 allows.
    """
    rises = ring["rises"]
    if len(rises) < CAPTURE_EDGE - 1:
        raise mm.MeasurementError(f"the capture's ring gave {len(rises)} rising edges after ren")
    need = CAPTURE_REN_MIN - (T0 + timing["refd_delay"] - limit - rises[CAPTURE_EDGE - 2])
    if need <= 0:
        return T0
    return T0 + math.ceil(need / CAPTURE_T0_GRID - 1e-9) * CAPTURE_T0_GRID


def wrong_sign_runs(rows):
    """The rows (dt, up width, dn width; s) whose width difference up - dn has not the sign of dt.

    The model gives q_sat_c with the error's sign outside the capture (apd_outside_up = 0),
    as today's APD is designed to; a run outside the capture that gave the other sign (or
    no difference) is printed by the bench (capture_wrong_sign_runs), not hidden.
    """
    wrong = []
    for dt, up, dn in rows:
        if not (math.isfinite(dt) and math.isfinite(up) and math.isfinite(dn)):
            raise mm.MeasurementError("a capture run gave a value that is not finite")
        if dt == 0 or (up - dn) * dt <= 0:
            wrong.append((dt, up, dn))
    return wrong


# The outer end of the capture's bisection: the first of these offsets past win's edge
# (each side) at which the APD no longer follows its line. The APD's aperture runs a few
# gates past win's fall (wc, analog/apd.sp), so the capture may end just past win; the
# offsets stay within half a ring period less 10 ps (outer_limit; OUTER_LIMIT at 7.0
# GHz), where the ring edge nearest refd is still the one placed.
OUTER_PAST_WIN = (5e-12, 15e-12, 25e-12, 35e-12)


def outer_limit(period):
    """The largest offset magnitude (s) the capture's bisection asks on a ring of this period."""
    return 0.5 * period - 10e-12


OUTER_LIMIT = outer_limit(1 / (TOP_CHANNEL * F_REF))


def first_lost(win_edge, sign, taken, limit=OUTER_LIMIT):
    """The first offset win_edge + sign x OUTER_PAST_WIN[k] (asked, s) at which taken(offset) is False.

    taken(offset) -> (flag, measured offset), one run each: at most len(OUTER_PAST_WIN)
    runs. An offset beyond limit (OUTER_LIMIT, that of 7.0 GHz, unless given) is asked
    at limit instead, once (at ss and 7.0 GHz win's fall lies within 5 ps of it). Fails
    if the APD still follows its line at every offset asked (its capture would then
    reach half a ring period).
    """
    last = None
    for past in OUTER_PAST_WIN:
        outer = win_edge + sign * past
        clipped = abs(outer) > limit
        if clipped:
            outer = sign * limit
        flag, last = taken(outer)
        if not flag:
            return outer
        if clipped:
            break
    where = "no offset" if last is None else f"{last * 1e12:+.1f} ps"
    raise mm.MeasurementError(f"the APD's output still follows a ring edge at {where} from refd, "
                              f"{1e12 * max(OUTER_PAST_WIN):.0f} ps past win's edge or near half a ring period")


def saturated_offsets(capture, window, gap=3e-12, beyond=5e-12):
    """(early, late) offsets of the saturated cycles: a ring edge outside the capture.

    window: win's edges about refd (wingen's window, not read by the model). Halfway
    between the capture edge and win's edge on each side; where the two lie closer than
    gap, beyond win's edge by `beyond`. Either way the APD's output has the error's
    sign there (analog/apd.sp), as the model's saturated charge has.
    """
    out = []
    for edge, win, sign in ((capture[0], window[0], -1), (capture[1], window[1], 1)):
        if sign * (win - edge) >= gap:
            out.append((edge + win) / 2)
        else:
            out.append(win + sign * beyond)
    return tuple(out)


CHAIN_NAMES = ["settle", "zero", "plus", "minus", "sat_hi", "sat_lo"]
STOPPED = "stopped"        # the chains' cycle with the ring stopped (stage_ring_chain)


def stage_chain(bench, timing, capture, ring):
    """The main path on the loop's ring at TOP_CHANNEL (ring: capture_ring's), code 16, icp held
    at the ring's control voltage: one reference cycle at each of the offsets settle (0, not
    measured: it settles the PAC), 0, +-GT_OFFSET and both saturated sides
    (saturated_offsets: a ring edge outside the capture), then one with the ring stopped
    (STOPPED), by stage_ring_chain."""
    sat_lo, sat_hi = saturated_offsets(capture, timing["win"])
    offsets = [0.0, 0.0, GT_OFFSET, -GT_OFFSET, sat_hi, sat_lo]
    code = 16 % 2 ** pac_bits(bench)
    cycles, _, placed = stage_ring_chain(bench, timing, ring, code, offsets, CHAIN_NAMES, ring["vctl"], "chain",
                                         stopped=STOPPED)
    for name in ("zero", "plus", "minus"):
        if not cycles[name]["captured"]:
            raise mm.MeasurementError(f"chain: the ring edge at {cycles[name]['dt'] * 1e12:+.1f} ps was not captured")
    # the saturated cycles lie outside the capture (stage_capture: up - dn off its line);
    # the APD may still pulse on both sides there (an early edge that raced the window's
    # opening), so both pulses are not a failure
    cycles["code"] = code
    cycles["placed"] = placed
    return cycles


CHANNEL_CHAIN_NAMES = ["settle", "zero", "plus", "minus"]


def stage_chain_channel(bench, timing, ring):
    """The main path on the loop's ring at its channel (ring: capture_ring's at ring["n"]): its
    settling cycle, then offsets 0, +GT_OFFSET, -GT_OFFSET (code 16, the chain's code) and a
    cycle with the ring stopped (STOPPED), icp held at the ring's control voltage, by
    stage_ring_chain: the held levels of that channel, which the pump bank turns into G_t,
    the lock point and the stopped ring's charge there (channel_gt, channel_lock). The
    cycles' pump pulses give T_d and its centre at the channel.
    """
    offsets = [0.0, 0.0, GT_OFFSET, -GT_OFFSET]
    code = 16 % 2 ** pac_bits(bench)
    n = ring["n"]
    cycles, _, placed = stage_ring_chain(bench, timing, ring, code, offsets, CHANNEL_CHAIN_NAMES, ring["vctl"],
                                         f"chain{channel_tag(n)}", stopped=STOPPED)
    for key in CHANNEL_CHAIN_NAMES[1:]:
        if not cycles[key]["captured"]:
            raise mm.MeasurementError(f"chain at N = {n}: the ring edge at {cycles[key]['dt'] * 1e12:+.1f} ps "
                                      "was not captured")
    cycles["code"] = code
    cycles["placed"] = placed
    return cycles


def channel_gt(cycles, charges, key):
    """G_t (A/s) of a channel's chain: the settled charges charges[(key, name)] at its offsets
    'zero', 'plus', 'minus' against the offsets measured (the slope over T_REF)."""
    names = ("zero", "plus", "minus")
    slope, _ = mm.line_fit([cycles[name]["dt"] for name in names], [charges[(key, name)] for name in names])
    if not slope > 0:
        raise mm.MeasurementError(f"{key}: the charge does not rise with the ring's lag (slope {slope})")
    return slope / T_REF


def channel_lock(cycles, charges, key):
    """The lock point (s, ring minus refd) of a channel's chain: where the line through the
    settled charges charges[(key, name)] at 'zero', 'plus', 'minus' crosses zero."""
    names = ("zero", "plus", "minus")
    return mm.zero_crossing([cycles[name]["dt"] for name in names], [charges[(key, name)] for name in names])


def pulse_timing(cycles):
    """(T_d, its centre after refd), s: the mean over a chain's measured cycles' pump pulses."""
    pulses = [cycles[name]["pul"] for name in ("zero", "plus", "minus")]
    return (float(np.mean([b - a for a, b in pulses])), float(np.mean([(a + b) / 2 for a, b in pulses])))


# ---------------------------------------------------------------- the main path on the loop's ring

# The ring chain: the main path as chain_deck has it, its ring node the loop's own ring cell
# running free (loop_ring: its band, control voltage, settled state and loads), one
# reference cycle an offset, the reference's edges placed on the ring's edges
# (loopring.reference_times) from the line of the ring's check run; cycle k's reference
# edge lies within half a ring period of RING_CHAIN_T0 + k T_REF (ren at loopring.T_REN:
# the ring has run some five periods by the first).
RING_CHAIN_T0 = 1.0e-9
# A cycle's measured offset may lie this share of the ring period from the one asked (the
# APD's pull on the ring at each reference edge, the line's error); beyond it the
# placement failed and the bench stops (the ring edge nearest refd may be another).
PLACE_TOL = 0.05
RING_CHAIN_TAIL = 0.3e-9
# The stopped ring's cycle (stage_ring_chain, stopped): the ring cell's ren falls
# STOP_AFTER_PULSE after the last running cycle's pump pulse (the logic's ren low, as in
# S_RESTART, S_REALIGN and standby: stage 1, NAND(ring, ren), holds the node), about 2.5
# ns before the next refd; that cycle has no ring edge. The ring node must not cross
# vdd/2 from STOP_STILL after ren's fall to the deck's end.
STOP_AFTER_PULSE = 0.2e-9
STOP_STILL = 0.5e-9


def ring_chain_deck(bench, title, data, ring, code, ref_times, t_stop, icp_level, columns, t_ren_off=None):
    """The main path on the loop's ring: ibias, refbuf (ref_in from a PWL source with a rising
    50 % point at each of ref_times, through 200 ohm and 10 fF), wingen, the APD (refd also
    into the aid PFD), the PAC at `code`, the pump into icp held at icp_level (V), the ring
    cell in ring["band"] at ring["vctl"] from its settled state with the loads of
    loopring.ring_lines, at ring["step"]; ren falls at t_ren_off (s) if given. Supplies as
    chain_deck's."""
    lines = [bench.head(title).rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Vdl vdl 0 pwl(0 0 100p {vdd})",
             bench.x("ib", "ibias", en="vdd", vbn="vbn", vbp="vbp", vdd="vdd", vss="0"),
             *reference_front(bench, source=loopring.reference_source(ref_times, T_REF)),
             bench.x("apd", "apd", ref_buf="refd", ring="ring", win="win", up="up", dn="dn", vdd="vdl", vss="0"),
             *aid_pfd_load(bench),
             *code_sources("g", bits(code, pac_bits(bench))),
             bench.x("pac", "pac", up="up", dn="dn", rst_pac="rst_pac", vbp="vbp", vp="vp", vn="vn", vdd="vdd",
                     vss="0", **{f"g{i}": f"g{i}" for i in range(pac_bits(bench))}),
             bench.x("pmp", "pump", vp="vp", vn="vn", pul="pul", pulb="pulb", icp="icp", vbn="vbn", vdd="vdd", vss="0"),
             f"Vicp icp 0 {icp_level:.6f}"]
    lines += loopring.ring_lines(bench.x, ring["band"], ring["vctl"], ring["ic"], t_stop=t_ren_off)
    return "\n".join(lines) + "\n" + tran(ring["step"], t_stop, data, columns)


def stage_ring_chain(bench, timing, ring, code, offsets, names, icp_level, name, stopped=None):
    """The main path on the loop's ring, one reference cycle at each of offsets (s, ring minus
    refd; names: their keys, in order), at gain code `code`, icp held at icp_level (V).

    Returns ({name: the cycle's figures (cycle_figures)}, errors, placement): a cycle that
    can't be measured is left out with its reason in errors, if its name starts with
    "sweep" (a point of the real-number model's table only), else it fails the stage;
    placement: [(name, asked, measured)] (s). A measured offset more than PLACE_TOL of the
    ring period from the one asked fails the stage (mm.check_placement). The deck ends
    RING_CHAIN_TAIL after the last cycle's pump pulse: that cycle has its held levels and
    its pulse but no PAC reset and no charge of its own (q_cycle).

    stopped: a name, or None. Given, one cycle more, one reference period after the last
    offset's, with the ring stopped as the logic stops it (ren low from STOP_AFTER_PULSE
    after the last offset's pump pulse): its figures under that name (cycle_figures with
    no ring edge; "ring_v": the ring node's (mean, lowest, highest) level over that span,
    mm.ring_still, which fails if the node crossed vdd/2 from STOP_STILL after ren's fall
    on; "ren_off_before_refd": s).
    """
    times = loopring.reference_times(ring["line"], offsets, timing["refd_delay"], RING_CHAIN_T0)
    t_ren_off = None
    if stopped is not None:
        t_ren_off = times[-1] + timing["refd_delay"] + timing["pul"][1] + STOP_AFTER_PULSE
        times = times + [times[-1] + T_REF]
    # the last cycle's held levels and pump pulse, not its PAC reset: RING_CHAIN_TAIL after its pulse
    t_stop = times[-1] + timing["refd_delay"] + timing["pul"][1] + RING_CHAIN_TAIL
    data = bench.run(name, ring_chain_deck(bench, f"Eclap model bench: the main path on the loop's ring, "
                                                  f"N = {ring['n']}, one cycle an offset", f"{name}.txt", ring,
                                           code, times, t_stop, icp_level, CHAIN_COLUMNS, t_ren_off),
                     CHAIN_COLUMNS, t_end=t_stop)
    cycles, errors, placed = {}, [], []
    for k, (key, dt) in enumerate(zip(names, offsets)):
        try:
            c = cycle_figures(data, bench.vdd, k, t_ref=times[k])
        except mm.MeasurementError as error:
            if not key.startswith("sweep"):
                raise
            errors.append(f"the main path's cycle at {dt * 1e12:+.1f} ps: {error}")
            continue
        placed.append((key, dt, c["dt"]))
        cycles[key] = c
    mm.check_placement(placed, ring["line"][1], PLACE_TOL)
    if stopped is not None:
        k = len(offsets)
        c = cycle_figures(data, bench.vdd, k, t_ref=times[k], ring_edge=False)
        # to the data's end: the deck's .tran line rounds t_stop to 7 digits, which may lie below it
        t_to = min(t_stop, float(data["time"][-1]))
        c["ring_v"] = mm.ring_still(data["time"], data["v(ring)"], bench.vdd, t_ren_off + STOP_STILL, t_to)
        c["ren_off_before_refd"] = c["refd"] - t_ren_off
        cycles[stopped] = c
    return cycles, errors, placed


# ---------------------------------------------------------------- the pump's window

def stage_window(bench, levels):
    """The control window that the pump can hold: {"lo", "hi", "up", "dn", "i_up", "i_dn"} (V, A).

    levels: (vp, vn), the PAC's held levels at the chain's code (the chain's cycle at
    offset 0). Two copies of the main pump (analog/pump.sp) on the bias reference, each
    with its pulse held open (pul at vdd, pulb at 0, through 1 kohm): one with vp held at
    its level and vn at 0 (the up current alone), one with vn at its level and vp at 0
    (the down current alone). Their outputs join the swept node through 0 V sources that
    read each current; a .dc sweep of the node from 0 to vdd in WINDOW_STEP. The window
    is where both currents stay within PUMP_SHARE of their values at ICP_LEVEL
    (mm.pump_window); i_up, i_dn: the currents there.
    """
    vp, vn = levels
    lines = [bench.head("Eclap model bench: the pump's compliance, its pulse held open").rstrip("\n"),
             "Vdd vdd 0 {vdd}",
             bench.x("ib", "ibias", en="vdd", vbn="vbn", vbp="vbp", vdd="vdd", vss="0"),
             "Vpl pls 0 {vdd}", "Rpl pls pl 1k", "Vpb pbs 0 0", "Rpb pbs pb 1k",
             f"Vvpu vpu 0 {vp:.6f}", "Vvnu vnu 0 0", "Vvpd vpd 0 0", f"Vvnd vnd 0 {vn:.6f}",
             bench.x("pu", "pump", vp="vpu", vn="vnu", pul="pl", pulb="pb", icp="icpu", vbn="vbn", vdd="vdd", vss="0"),
             bench.x("pd", "pump", vp="vpd", vn="vnd", pul="pl", pulb="pb", icp="icpd", vbn="vbn", vdd="vdd", vss="0"),
             "Vamu icpu sw 0", "Vamd icpd sw 0", f"Vsw sw 0 {ICP_LEVEL}",
             f".dc Vsw 0 {bench.vdd:.6f} {WINDOW_STEP:.6e}",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
             "wrdata window.txt i(vamu) i(vamd)", "quit", ".endc", ".end"]
    bench.run("window", "\n".join(lines) + "\n", None, op_stepping=True)
    data = mm.read_sweep(bench.folder / "window.txt", ["i(vamu)", "i(vamd)"])
    if data["sweep"][-1] < bench.vdd * (1 - 1e-6):
        raise mm.MeasurementError(f"the pump's sweep ended at {data['sweep'][-1]:.4f} V, before vdd")
    # i(vamu): the current from icpu through the meter into the swept node, the up copy's
    # sourced current; the down copy sinks, so its current through its meter is negative
    i_up, i_dn = data["i(vamu)"], -data["i(vamd)"]
    window = mm.pump_window(data["sweep"], i_up, i_dn, ICP_LEVEL, PUMP_SHARE)
    window["i_up"] = float(np.interp(ICP_LEVEL, data["sweep"], i_up))
    window["i_dn"] = float(np.interp(ICP_LEVEL, data["sweep"], i_dn))
    return window


# ---------------------------------------------------------------- PAC bank: every code

def stage_pac(bench, chain, timing):
    """{code: {offset name: (vp, vn, reset level)}}: the PAC at PAC_CODES fed the APD's pulses of the chain.

    Each copy has its own drivers: up and dn from ideal PWL sources through two inverters
    (2 + 2 and 4 + 4 fins, the APD's output stage), rst_pac through two (2 + 2, 3 + 3, the
    window generator's reset driver), with the pulses' 50 % widths of the chain run, and
    the pump's two track-and-hold gates on vp and vn (held off, as before the pump pulse),
    each into 2.5 fF, the pump's input gate. The cycle is PAC_PERIOD: the pulses, the
    held levels sampled where the chain sampled them, then 1 ns of reset as in the loop.
    """
    # the chain's cycles in the chain's order, its settling cycle first: the PAC's first
    # cycle from the operating point holds far less than the later ones, and its reset
    # level carries a few mV from cycle to cycle (the chain run, tt)
    names = ["settle", "zero", "plus", "minus"]
    nbits = pac_bits(bench)
    codes = [c for c in PAC_CODES if c < 2 ** nbits]
    t_start = 0.3e-9
    rst_len = timing["rst"][1] - timing["rst"][0]
    up_pts, dn_pts, rst_pts, samples, resets = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)], [], []
    for k, name in enumerate(names):
        c = chain[name]
        base = t_start + k * PAC_PERIOD
        for pts, p in ((up_pts, c["up"]), (dn_pts, c["dn"])):
            if p is not None:
                pts += pulse_points(base + p[0] - c["refd"], base + p[1] - c["refd"])[1:]
        samples.append(base + c["t_sample"])
        r0 = base + c["t_sample"] + 0.15e-9
        rst_pts += pulse_points(r0, r0 + rst_len)[1:]
        resets.append(r0 + rst_len - 50e-12)
    t_stop = t_start + len(names) * PAC_PERIOD
    lines = [bench.head("Eclap model bench: the PAC at every gain code").rstrip("\n"),
             "Vdd vdd 0 {vdd}",
             bench.x("ib", "ibias", en="vdd", vbn="vbn", vbp="vbp", vdd="vdd", vss="0")]
    columns = []
    for code in codes:
        tag = f"c{code}"
        lines += driven(f"up{tag}", f"up{tag}", up_pts, "vdd", (2, 4))
        lines += driven(f"dn{tag}", f"dn{tag}", dn_pts, "vdd", (2, 4))
        lines += driven(f"rs{tag}", f"rs{tag}", rst_pts, "vdd", (2, 3))
        lines += code_sources(f"g{tag}_", bits(code, nbits))
        lines.append(bench.x(f"pac{tag}", "pac", up=f"up{tag}", dn=f"dn{tag}", rst_pac=f"rs{tag}", vbp="vbp",
                             vp=f"vp{tag}", vn=f"vn{tag}", vdd="vdd", vss="0",
                             **{f"g{i}": f"g{tag}_{i}" for i in range(nbits)}))
        for side in ("vp", "vn"):
            lines += [f"Nth{side}{tag} {side}h{tag} 0 {side}{tag} 0 nmos_slvt l=20n nfin=2",
                      f"Ntp{side}{tag} {side}h{tag} vdd {side}{tag} vdd pmos_slvt l=20n nfin=2",
                      f"Cth{side}{tag} {side}h{tag} 0 2.5f", f"Rth{side}{tag} {side}h{tag} {side}{tag} 100meg"]
        columns += [f"v(vp{tag})", f"v(vn{tag})"]
    data = bench.run("pac", "\n".join(lines) + "\n" + tran(bench.step, t_stop, "pac.txt", columns),
                     columns, t_end=t_stop)
    levels = {}
    for code in codes:
        levels[code] = {name: (mm.value_at(data["time"], data[f"v(vpc{code})"], t),
                               mm.value_at(data["time"], data[f"v(vnc{code})"], t),
                               mm.value_at(data["time"], data[f"v(vpc{code})"], r))
                        for name, t, r in zip(names, samples, resets) if name != "settle"}
    return levels


def scale_bank(bank, chain, ref):
    """Each code's held levels (vp, vn) at the chain's offsets, the bank calibrated on the chain.

    The bank's stand-in drivers give the PAC pulses of the chain's widths but not the
    APD's own edges, and its held levels come out a few mV off the chain's at the
    same code (tt: 5 to 9 mV above). What the bank gives each code is its rise above
    the reset level; it is scaled, at each offset and side, by the chain's rise over
    the bank's at the reference code, and put on the chain's reset level. Returns
    ({code: {name: (vp, vn)}}, the scale factors): factors that differ by more than
    10 % between offsets and sides fail the bench (the bank is then not a scaled
    copy of the chain).
    """
    scales = []
    factor = {}
    for name, (vp, vn, vr) in bank[ref].items():
        c = chain[name]
        for side, value in (("vp", vp), ("vn", vn)):
            rise = value - vr
            if not rise > 0:
                raise mm.MeasurementError(f"the PAC bank at code {ref} held {side} below its reset level at '{name}'")
            factor[(name, side)] = (c[side] - c["vr"]) / rise
            scales.append(factor[(name, side)])
    if max(scales) / min(scales) > 1.10 or min(scales) <= 0:
        raise mm.MeasurementError(f"the PAC bank's scale onto the chain varies too much: {scales}")
    levels = {}
    for code, rows in bank.items():
        levels[code] = {}
        for name, (vp, vn, vr) in rows.items():
            base = chain[name]["vr"]
            levels[code][name] = (base + factor[(name, "vp")] * (vp - vr), base + factor[(name, "vn")] * (vn - vr))
    return levels, scales


# ---------------------------------------------------------------- pump bank

def bias_state(bench):
    """{node: V} of the bias reference at its operating point, ibias alone (en high, instance
    xib as in the benches' decks): vbn, vbp and the cell's inner nodes (xib.<node>). Run
    once a bench (deck bias_op) and kept on it."""
    known = getattr(bench, "bias", None)
    if known:
        return known
    inner = loopring.inner_nodes(bench.netlist.read_text(), "ibias")
    names = ["vbn", "vbp"] + [f"xib.{node}" for node in inner]
    lines = [bench.head("Eclap model bench: the bias reference's operating point").rstrip("\n"),
             "Vdd vdd 0 {vdd}", bench.x("ib", "ibias", en="vdd", vbn="vbn", vbp="vbp", vdd="vdd", vss="0"),
             ".control", "op"]
    for k, node in enumerate(names):
        lines += [f"let b{k} = v({node})", f"echo \"bias {node} = $&b{k}\""]
    lines += ["quit", ".endc", ".end"]
    state = read_bias(bench.run("bias_op", "\n".join(lines) + "\n", None, op_stepping=True), names, bench.vdd)
    bench.bias = state
    return state


def read_bias(log, names, vdd):
    """{node: V} from the bias deck's log lines `bias NODE = V`; fails on a node not printed, a
    value that is not a finite number, or vbn outside (0.1 V, vdd - 0.1 V) (a bias that is
    not running)."""
    state = {}
    for node in names:
        found = re.findall(rf"(?m)^bias {re.escape(node)} = (\S+)\s*$", log)
        try:
            state[node] = float(found[-1])
        except (IndexError, ValueError):
            raise mm.MeasurementError(f"the bias reference's operating point printed no value of {node}") from None
        if not math.isfinite(state[node]):
            raise mm.MeasurementError(f"the bias reference's operating point gave {node} = {state[node]}")
    if not 0.1 < state["vbn"] < vdd - 0.1:
        raise mm.MeasurementError(f"the bias reference is not running at its operating point: vbn {state['vbn']} V")
    return state


def stage_pump(bench, pairs, timing, icp_levels=None, name="pump", icp_level=ICP_LEVEL):
    """{key: charge (C) into icp in one settled reference cycle} for the pump fed DC levels (vp, vn).

    pairs: {key: (vp, vn)}. Each copy: vp and vn from DC sources (the held levels of a
    settled cycle), pul and pulb each through two inverters (2 + 2 and 6 + 6 fins, the
    window generator's pulse drivers) from ideal sources with the chain's pulse width,
    icp held at icp_level (V; ICP_LEVEL unless a bench holds it at its own control
    voltage), or at icp_levels[key] (V) for a key that it names; the deck is written
    and run as NAME.sp. One pulse from the operating point; the charge is that of
    the pulse and its edges (to 0.4 ns after pul falls) plus the current at the
    operating point over the rest of the reference period. The bias reference's nodes are
    set (.nodeset) to its own operating point (bias_state): at ff, -40 C, the operating
    point of ten copies from a cold start once ran into values that are not numbers and
    failed (docs/failures/loop-pump-deck-singular-ff.md).
    """
    bias = bias_state(bench)
    rise = 0.2e-9
    fall = rise + (timing["pul"][1] - timing["pul"][0])
    t_stop = fall + 0.45e-9
    lines = [bench.head("Eclap model bench: the pump fed held levels").rstrip("\n"),
             "Vdd vdd 0 {vdd}",
             bench.x("ib", "ibias", en="vdd", vbn="vbn", vbp="vbp", vdd="vdd", vss="0"),
             ".nodeset " + " ".join(f"v({node})={v:.6f}" for node, v in bias.items())]
    columns = []
    keys = list(pairs)
    for n, key in enumerate(keys):
        vp, vn = pairs[key]
        tag = f"k{n}"
        lines += [f"Vvp{tag} vp{tag} 0 {vp:.6f}", f"Vvn{tag} vn{tag} 0 {vn:.6f}"]
        lines += driven(f"pl{tag}", f"pl{tag}", pulse_points(rise, fall), "vdd", (2, 6))
        lines += driven(f"pb{tag}", f"pb{tag}", [(0.0, 1), (rise - 5e-12, 1), (rise + 5e-12, 0),
                                                  (fall - 5e-12, 0), (fall + 5e-12, 1)], "vdd", (2, 6))
        lines += [bench.x(f"pm{tag}", "pump", vp=f"vp{tag}", vn=f"vn{tag}", pul=f"pl{tag}", pulb=f"pb{tag}",
                          icp=f"icp{tag}", vbn="vbn", vdd="vdd", vss="0"),
                  f"Vicp{tag} icp{tag} 0 {(icp_levels or {}).get(key, icp_level):.6f}"]
        columns.append(f"i(vicp{tag})")
    data = bench.run(name, "\n".join(lines) + "\n" + tran(bench.step, t_stop, f"{name}.txt", columns),
                     columns, t_end=t_stop)
    out = {}
    for n, key in enumerate(keys):
        i = data[f"i(vicp{tag_of(n)})"]
        # ngspice gives the current into the source's + node: current the pump sends into icp
        t_end = float(data["time"][-1])      # t_stop, as the data file rounds it
        pulse_q = mm.charge(data["time"], i, 0.05e-9, t_end)
        rest = float(i[0]) * (T_REF - (t_end - 0.05e-9))
        out[key] = pulse_q + rest
    return out


def tag_of(n):
    return f"k{n}"


# ---------------------------------------------------------------- filter, precharge

LPF_ELEMENTS = ("r1", "c1", "c2", "r2", "c3")


def stage_filter(bench):
    """{r1, c1, c2, r2, c3}: lpf's elements at this corner, as the simulator holds them."""
    body = lpf_elements(bench.netlist.read_text())
    missing = [e for e in LPF_ELEMENTS if e not in body]
    if missing:
        raise mm.MeasurementError(f"lpf has no element {missing}: the model bench reads R1, C1, C2, R2 and C3")
    lines = [bench.head("Eclap model bench: filter elements").rstrip("\n"),
             bench.x("f", "lpf", icp="icp", vctl="vctl", vss="0"), "Vi icp 0 0.35",
             ".control", "op"]
    for name in body:
        kind = "resistance" if name.startswith("r") else "capacitance"
        lines += [f"let v_{name} = @{name[0]}.xf.{name}[{kind}]", f"echo \"lpf_{name} = $&v_{name}\""]
    lines += ["quit", ".endc", ".end"]
    log = bench.run("filter", "\n".join(lines) + "\n", None)
    values = {}
    for name in body:
        match = re.search(rf"(?m)^lpf_{name} = (\S+)\s*$", log)
        if not match:
            raise mm.MeasurementError(f"the filter run printed no value of {name}")
        values[name] = float(match.group(1))
        if not values[name] > 0:
            raise mm.MeasurementError(f"lpf element {name} is {values[name]}")
    return values


def lpf_wire_loads(netlist_text, values):
    """{node: F} of lpf's capacitors other than C1, C2, C3 (its wire loads), by the node they load."""
    match = re.search(r"(?ims)^\.subckt\s+lpf\b.*?^\.ends", netlist_text)
    if not match:
        raise mm.MeasurementError("the netlist has no lpf subcircuit")
    loads = {}
    for line in match.group(0).split("\n")[1:]:
        words = line.split()
        if len(words) < 3 or not words[0].lower().startswith("c") or words[0].lower() in LPF_ELEMENTS:
            continue
        nodes = [w.lower() for w in words[1:3] if w.lower() not in ("vss", "0")]
        if len(nodes) != 1:
            raise mm.MeasurementError(f"lpf's capacitor {words[0]} is not a load to vss")
        loads[nodes[0]] = loads.get(nodes[0], 0.0) + values[words[0].lower()]
    return loads


def lpf_elements(netlist_text):
    """Names (lower case) of the R and C elements of the lpf subcircuit in the netlist."""
    match = re.search(r"(?ims)^\.subckt\s+lpf\b.*?^\.ends", netlist_text)
    if not match:
        raise mm.MeasurementError("the netlist has no lpf subcircuit")
    names = []
    for line in match.group(0).split("\n")[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word[:1] in ("r", "c") and not word.startswith(".") :
            names.append(word)
    return names


# The precharge stage's loads: none (the level), then PRECHG_LOAD drawn from the node and
# PRECHG_LOAD fed into it (the source resistance)
PRECHG_LOADS = (("", 0.0), ("d", PRECHG_LOAD), ("f", -PRECHG_LOAD))
# The precharge code whose tap takes the trim's current steps (analog/prechg.sp; the
# model's PRE_STEP_CODE, rtl/eclap_pkg.sv's TRIM_P)
PRECHG_STEP_CODE = 7
# The steps' copies of the precharge stage: (tag, tsu, tsd)
PRECHG_STEPS = (("u", "tson", "0"), ("w", "0", "tson"))


def stage_prechg(bench):
    """([level (V) of each code], [source resistance (ohm) of each code], the trim's steps
    (up, down) (V, both positive)): prechg with pen high.

    Three copies a code, each into its own node, at the operating point: unloaded (the
    level), with PRECHG_LOAD drawn from its node, and with PRECHG_LOAD fed into it (DC
    current sources); the source resistance is the level's change between the two loads
    over their difference (mm.source_resistance). The copies have tsu and tsd low; two
    more copies at the trim's code (PRECHG_STEP_CODE), unloaded, have tsu high (tag u)
    and tsd high (tag w): the trim's current steps are their levels less the code's
    (prechg_step_up_v, and prechg_step_dn_v the code's less tag w's). The bias reference
    (xib, en high) gives vbp and vbn to every copy, its nodes set (.nodeset) to its own
    operating point (bias_state).
    """
    pbits = [p for p in bench.cells.get("prechg", []) if re.fullmatch(r"p\d+", p)]
    if not pbits:
        raise mm.MeasurementError("the prechg cell has no code ports p0..")
    ports = set(bench.cells.get("prechg", []))
    if not {"tsu", "tsd", "vbp", "vbn"} <= ports:
        raise mm.MeasurementError("the prechg cell has no ports tsu, tsd, vbp and vbn (the trim's current steps)")
    n = len(pbits)
    bias = bias_state(bench)
    lines = [bench.head("Eclap model bench: precharge levels, source resistance and the trim's step").rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Vpen pen 0 {vdd}", "Vts tson 0 {vdd}",
             bench.x("ib", "ibias", en="vdd", vbn="vbn", vbp="vbp", vdd="vdd", vss="0"),
             ".nodeset " + " ".join(f"v({node})={v:.6f}" for node, v in bias.items())]
    copies = [(tag, code, load, "0", "0") for code in range(2 ** n) for tag, load in PRECHG_LOADS]
    copies += [(tag, PRECHG_STEP_CODE, 0.0, up, dn) for tag, up, dn in PRECHG_STEPS]
    for code in range(2 ** n):
        lines += [f"Vp{code}_{i} p{code}_{i} 0 {'{vdd}' if b else '0'}" for i, b in enumerate(bits(code, n))]
    for tag, code, load, up, dn in copies:
        node = f"lv{tag}{code}"
        lines.append(bench.x(f"pc{tag}{code}", "prechg", pen="pen", tsu=up, tsd=dn, vbp="vbp", vbn="vbn",
                             vctl=node, vdd="vdd", vss="0", **{f"p{i}": f"p{code}_{i}" for i in range(n)}))
        lines.append(f"Cl{tag}{code} {node} 0 1p")
        if load:
            # a current source from node to ground draws its current from the node
            lines.append(f"Il{tag}{code} {node} 0 dc {load:.6e}")
    lines += [".control", "op"]
    lines += [f"echo \"prechg{tag}_{code} = $&v(lv{tag}{code})\"" for tag, code, _, _, _ in copies]
    lines += ["quit", ".endc", ".end"]
    log = bench.run("prechg", "\n".join(lines) + "\n", None, op_stepping=True)
    return read_prechg(log, n, bench.vdd)


def stage_prechg_step(bench):
    """(level (V) at PRECHG_STEP_CODE, (up, down) (V)): the trim's current steps by a short
    deck, three copies of prechg at the trim's code with pen high (tsu and tsd low, tsu
    high, tsd high), unloaded, and the bias reference (xib) for vbp and vbn, its nodes set
    to its own operating point (bias_state)."""
    pbits = [p for p in bench.cells.get("prechg", []) if re.fullmatch(r"p\d+", p)]
    ports = set(bench.cells.get("prechg", []))
    if not pbits or not {"tsu", "tsd", "vbp", "vbn"} <= ports:
        raise mm.MeasurementError("the prechg cell has no code ports p0.. or no ports tsu, tsd, vbp and vbn")
    n = len(pbits)
    bias = bias_state(bench)
    lines = [bench.head("Eclap model bench: the trim's current steps").rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Vpen pen 0 {vdd}", "Vts tson 0 {vdd}",
             bench.x("ib", "ibias", en="vdd", vbn="vbn", vbp="vbp", vdd="vdd", vss="0"),
             ".nodeset " + " ".join(f"v({node})={v:.6f}" for node, v in bias.items())]
    lines += [f"Vq{i} q{i} 0 {'{vdd}' if b else '0'}" for i, b in enumerate(bits(PRECHG_STEP_CODE, n))]
    for tag, up, dn in (("o", "0", "0"),) + PRECHG_STEPS:
        lines += [bench.x(f"pc{tag}", "prechg", pen="pen", tsu=up, tsd=dn, vbp="vbp", vbn="vbn", vctl=f"lv{tag}",
                          vdd="vdd", vss="0", **{f"p{i}": f"q{i}" for i in range(n)}), f"Cl{tag} lv{tag} 0 1p"]
    lines += [".control", "op", "echo \"step_mid = $&v(lvo)\"", "echo \"step_up = $&v(lvu)\"",
              "echo \"step_dn = $&v(lvw)\"", "quit", ".endc", ".end"]
    log = bench.run("prechg_step", "\n".join(lines) + "\n", None, op_stepping=True)
    return read_step(log, bench.vdd)


def read_step(log, vdd):
    """(level, (up, down)) from stage_prechg_step's log: fails on a value not printed or not
    a number, and on a step that is not positive or exceeds a quarter of the supply."""
    values = []
    for name in ("step_mid", "step_up", "step_dn"):
        match = re.search(rf"(?m)^{name} = (\S+)\s*$", log)
        try:
            value = float(match.group(1)) if match else float("nan")
        except ValueError:
            value = float("nan")
        if not math.isfinite(value):
            raise mm.MeasurementError(f"the trim's step run printed no {name}")
        values.append(value)
    return values[0], check_steps(values[1] - values[0], values[0] - values[2], vdd)


def read_prechg(log, n, vdd):
    """(levels, resistances, (up, down)) from the precharge deck's log (stage_prechg):
    fails on a level not printed or not a number, levels that do not rise with the code,
    or a step that is not positive or exceeds a quarter of the supply."""
    def level(tag, code):
        match = re.search(rf"(?m)^prechg{tag}_{code} = (\S+)\s*$", log)
        try:
            value = float(match.group(1)) if match else float("nan")
        except ValueError:
            value = float("nan")
        if not math.isfinite(value):
            raise mm.MeasurementError(f"the precharge run printed no level for code {code} (load '{tag}')")
        return value
    levels = [level("", code) for code in range(2 ** n)]
    if np.any(np.diff(levels) <= 0):
        raise mm.MeasurementError(f"the precharge levels do not rise with the code: {levels}")
    resistances = [mm.source_resistance([load for _, load in PRECHG_LOADS[1:]],
                                        [level(tag, code) for tag, _ in PRECHG_LOADS[1:]])
                   for code in range(2 ** n)]
    steps = check_steps(level("u", PRECHG_STEP_CODE) - levels[PRECHG_STEP_CODE],
                        levels[PRECHG_STEP_CODE] - level("w", PRECHG_STEP_CODE), vdd)
    return levels, resistances, steps


def check_steps(up, down, vdd):
    """(up, down): the trim's steps, each positive and below a quarter of the supply, or fails."""
    for name, step in (("up", up), ("down", down)):
        if not 0 < step < vdd / 4:
            raise mm.MeasurementError(f"the trim's current step {name} at code {PRECHG_STEP_CODE} is "
                                      f"{step * 1e3:.2f} mV (not between 0 and a quarter of the supply)")
    return up, down


# ---------------------------------------------------------------- divider and aid path

def stage_div(bench, n=TOP_CHANNEL):
    """(delay (s) from the causing ring edge to div's rising edge, the ratio counted) at N x 250 MHz,
    divide ratio N (TOP_CHANNEL, 7.0 GHz, unless given)."""
    period = 1 / (n * F_REF)
    t_den = 0.3e-9 + 0.5 * period
    t_stop = t_den + 2.3 * n * period
    rises = [0.1e-9 + k * period for k in range(int((t_stop - 0.1e-9) / period) + 1)]
    lines = [bench.head(f"Eclap model bench: divider delay, N = {n}").rstrip("\n"),
             "Vdd vdd 0 pwl(0 0 50p {vdd})", "Vdl vdl 0 pwl(0 0 50p {vdd})"]
    lines += ring_driver(rises, period)
    lines += [f"Vden dens 0 pwl(0 0 {t_den - 10e-12:.6e} 0 {t_den + 10e-12:.6e} {{vdd}})", "Rden dens den 1k"]
    lines += code_sources("m", bits(n, 5))
    lines += [bench.x("dv", "div", ring="ring", den="den", div="div", vdd="vdd", vss="0",
                      **{f"m{i}": f"m{i}" for i in range(5)}),
              "Cdiv div 0 5f"]
    nets = {"ref_buf": "refq", "div": "div", "up2": "u2", "dn2": "d2", "vdd": "vdd", "vss": "0"}
    for p in bench.cells.get("pfd", []):
        nets.setdefault(p, "0")
    lines += [bench.x("pf", "pfd", **nets), "Vrq refq 0 0", "Cu2 u2 0 1f", "Cd2 d2 0 1f"]
    cols = ["v(ring)", "v(div)"]
    step = min(bench.step, period / 50.37)
    name = f"div{channel_tag(n)}"
    data = bench.run(name, "\n".join(lines) + "\n" + tran(step, t_stop, f"{name}.txt", cols, uic=True), cols,
                     t_end=t_stop)
    ring = spice.crossings(data["time"], data["v(ring)"], bench.vdd / 2, rising=True)
    divs = spice.crossings(data["time"], data["v(div)"], bench.vdd / 2, rising=True)
    divs = divs[divs > t_den]
    if divs.size < 2:
        raise mm.MeasurementError(f"the divider gave {divs.size} rising edges after den")
    delays = [t - mm.ring_edge_after(ring, t) for t in divs[1:]]
    ratio = int(np.sum((ring > divs[0]) & (ring <= divs[1])))
    if ratio != n:
        raise mm.MeasurementError(f"the divider counted {ratio} ring edges, not {n}")
    return float(delays[0]), ratio


# One row of the aid deck (aid_run): the measured offset (s), upd's and dnd's widths at
# vdd/2 (s, 0 for no pulse), the charge into icp over the cycle (C), whether the hand-over
# gate held (1: its pg low after the cycle; 0: high), and the start of the cycle's pulse
# (upd's or dnd's rise) after the reference input's edge (s; nan for no pulse).
AidRow = namedtuple("AidRow", "offset upd dnd q held start")


def aid_run(bench, div_delay, offsets, name, currents=False):
    """One deck of the aid path, one nominal offset (s) a cycle of AID_PERIOD: rows.

    The aid PFD's reference input is driven as refd is (through two inverters, 2 + 2 and
    4 + 4 fins), its divider input as div is (a pulse one 7.0 GHz period wide through
    2 + 2 and 4 + 4 fins, the divider's output buffer, plus the logic's 5 fF). The offset
    of a cycle is the ring edge that causes div minus refd: the div input's edge less
    div_delay, minus the reference input's edge, as measured (the 5 fF on div delays its
    edge by some ps against the nominal offset). The dead-zone creator takes vbn; the aid
    pump drives icp held at ICP_LEVEL, aen high. upd and dnd carry the top's loads
    (analog/eclap.sp): the hand-over gate's inputs and a pulse stretcher each (pstretch,
    its output into 5 fF, the logic's input). The gate has clocks of its own: its refd is
    the PFD's reference input, its ref_buf a clock through two inverters (1 + 1 and 2 + 2
    fins) that rises AID_GATE_LEAD before each cycle's reference edge (its clear window
    then runs to that edge, as at the top) and falls AID_GATE_FALL after it, past the
    latest aid pulse's end; the latch then follows the catcher, and pg, read
    AID_GATE_READ after the reference edge, says whether the gate held (pg low: the main
    pump's next pulse would be held off). Every block is cleared within the cycle (the
    PFD resets once both edges are in; the gate's catcher in the next clear window).
    With currents, a second aid pump with upd held high and a third with dnd held high
    give the pump's current.
    Returns (rows, pfd_rows, nominal-to-measured rows, (i_up, i_dn) or None): rows, one
    AidRow a cycle (measured offset, upd width, dnd width, charge into icp, held, the
    pulse's start after the reference edge), pfd_rows (measured offset, up2 width, dn2
    width).
    """
    period = 1 / (TOP_CHANNEL * F_REF)
    # A first cycle before the measured ones, its reference and divider edges together
    # (offset 0, inside the dead zone), not measured: the aid PFD is released at the
    # first falling edge of its reference input after en (analog/pfd.sp; en is held high
    # here), so whether the PFD's release latch comes out of the supply's ramp released
    # or not, the first measured cycle pairs its own edges, as every later one does; its
    # clear window clears the gate's catcher, whatever state the ramp left it in.
    ref_pts, div_pts, clk_pts = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]
    t_first = 0.5e-9
    ref_pts += pulse_points(t_first, t_first + AID_PERIOD / 2)[1:]
    div_pts += pulse_points(t_first + div_delay, t_first + div_delay + period)[1:]
    clk_pts += pulse_points(t_first - AID_GATE_LEAD, t_first + AID_GATE_FALL)[1:]
    t_start = t_first + AID_PERIOD
    for k, off in enumerate(offsets):
        t_ref = t_start + k * AID_PERIOD
        t_div = t_ref + off + div_delay
        ref_pts += pulse_points(t_ref, t_ref + AID_PERIOD / 2)[1:]
        div_pts += pulse_points(t_div, t_div + period)[1:]
        clk_pts += pulse_points(t_ref - AID_GATE_LEAD, t_ref + AID_GATE_FALL)[1:]
    t_stop = t_start + len(offsets) * AID_PERIOD
    lines = [bench.head("Eclap model bench: aid path dead zone and pump", AID_OPTIONS).rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Vdl vdl 0 pwl(0 0 100p {vdd})",
             bench.x("ib", "ibias", en="vdd", vbn="vbn", vbp="vbp", vdd="vdd", vss="0")]
    lines += driven("rq", "refq", ref_pts, "vdl", (2, 4))
    lines += driven("dq", "divq", div_pts, "vdl", (2, 4))
    lines += driven("gq", "rbq", clk_pts, "vdl", (1, 2))
    lines.append("Cdivq divq 0 5f")
    nets = {"ref_buf": "refq", "div": "divq", "up2": "up2", "dn2": "dn2", "vdd": "vdl", "vss": "0"}
    for p in bench.cells.get("pfd", []):
        nets.setdefault(p, "vdl")   # an enable or reset port: the enabled state (aen high)
    lines += [bench.x("pf", "pfd", **nets),
              bench.x("dz", "dzc", up2="up2", dn2="dn2", vdz="vbn", upd="upd", dnd="dnd", vdd="vdl", vss="0"),
              # the top's loads on upd and dnd besides the pump and the gate: a pulse
              # stretcher each (analog/eclap.sp's xpsu and xpsd), its output into 5 fF; on
              # the ramped supply, so that the operating point (vdl at 0) finds their state
              # loops at rest (docs/failures/pstretch-operating-point.md)
              bench.x("psu", "pstretch", **{"in": "upd", "out": "upl", "vdd": "vdl", "vss": "0"}), "Cupl upl 0 5f",
              bench.x("psd", "pstretch", **{"in": "dnd", "out": "dnl", "vdd": "vdl", "vss": "0"}), "Cdnl dnl 0 5f",
              bench.x("p2", "pump2", upd="upd", dnd="dnd", aen="vdd", icp="icp", vbn="vbn", vbp="vbp",
                      vdd="vdd", vss="0"),
              f"Vicp icp 0 {ICP_LEVEL}",
              # the hand-over gate as at the top, on its own clocks (above); pg on its own wire load
              bench.x("ag", "aidgate", upd="upd", dnd="dnd", aen="vdd", ref_buf="rbq", refd="refq",
                      pg="pgq", vdd="vdl", vss="0")]
    cols = ["v(refq)", "v(divq)", "v(upd)", "v(dnd)", "v(up2)", "v(dn2)", "v(pgq)", "i(vicp)"]
    if currents:
        # the DC current: a second aid pump, upd high (source), then a third, dnd high (sink)
        lines += [bench.x("p2u", "pump2", upd="vdd", dnd="0", aen="vdd", icp="icu", vbn="vbn", vbp="vbp",
                          vdd="vdd", vss="0"), f"Vicu icu 0 {ICP_LEVEL}",
                  bench.x("p2d", "pump2", upd="0", dnd="vdd", aen="vdd", icp="icd", vbn="vbn", vbp="vbp",
                          vdd="vdd", vss="0"), f"Vicd icd 0 {ICP_LEVEL}"]
        cols += ["i(vicu)", "i(vicd)"]
    step = min(bench.step, AID_STEP)
    data = bench.run(name, "\n".join(lines) + "\n" + tran(step, t_stop, f"{name}.txt", cols), cols, t_end=t_stop)
    time = data["time"]
    rows, pfd_rows, placed = [], [], []
    for k, off in enumerate(offsets):
        t0 = t_start + k * AID_PERIOD
        tr = mm.first_crossing(time, data["v(refq)"], bench.vdd / 2, True, t0 - 0.1e-9, t0 + 0.2e-9)
        td = mm.first_crossing(time, data["v(divq)"], bench.vdd / 2, True, t0 + off + div_delay - 0.1e-9,
                               t0 + off + div_delay + 0.2e-9)
        measured = td - div_delay - tr
        span = (t0 - 0.35e-9, t0 + 0.9e-9)
        widths, starts = {}, []
        for net in ("upd", "dnd", "up2", "dn2"):
            p = mm.pulse(time, data[f"v({net})"], bench.vdd, *span)
            widths[net] = 0.0 if p is None else p[1] - p[0]
            if p is not None and net in ("upd", "dnd"):
                starts.append(p[0] - tr)
        q = mm.charge(time, data["i(vicp)"], t0 - 0.35e-9, t0 - 0.35e-9 + AID_PERIOD)
        held = mm.held(time, data["v(pgq)"], bench.vdd, t0 + AID_GATE_READ)
        start = min(starts) if starts else float("nan")
        rows.append(AidRow(measured, widths["upd"], widths["dnd"], q, held, start))
        pfd_rows.append((measured, widths["up2"], widths["dn2"]))
        placed.append((off, measured))
    amps = (float(data["i(vicu)"][0]), -float(data["i(vicd)"][0])) if currents else None
    return rows, pfd_rows, placed, amps


def side_offsets(rows, placed, side):
    """(skew, quiet, passing) of one side of a coarse pass, for fine_offsets and beyond_offsets.

    skew: the drive's, the mean of measured less nominal over placed; quiet and passing:
    the |measured offset| of that side's rows that passed no pulse (0 counted on both
    sides) and that passed one (upd for side +1, dnd for -1).
    """
    skew = float(np.mean([m - n for n, m in placed]))
    col = 1 if side > 0 else 2
    quiet = [abs(r[0]) for r in rows if r[0] * side >= 0 and r[col] <= 0]
    passing = [abs(r[0]) for r in rows if r[0] * side > 0 and r[col] > 0]
    return skew, quiet, passing


def fine_offsets(rows, placed, side, step=None):
    """Nominal offsets (s) that fill the bracket of one side's dead zone at AID_FINE_STEP.

    rows: (measured offset, upd width, dnd width, q) of the coarse pass; placed: its
    (nominal, measured) pairs, whose mean difference is the drive's skew; side: +1 (upd,
    late ring) or -1 (dnd). The bracket runs from the largest |offset| of that side that
    passed nothing to the smallest that passed a pulse; the fine offsets lie inside it.
    """
    step = AID_FINE_STEP if step is None else step
    skew, quiet, active = side_offsets(rows, placed, side)
    if not quiet or not active:
        raise mm.MeasurementError(f"aid path: the coarse offsets do not bracket the {'up' if side > 0 else 'down'} "
                                  "side's dead zone")
    lo, hi = max(quiet), min(active)
    if not lo < hi:
        raise mm.MeasurementError("aid path: a pulse at a smaller offset than one without: not monotonic")
    # the ends themselves are measured already: the last fine offset lies at least half a
    # step inside the bracket
    count = int(np.floor((hi - lo) / step - 0.5))
    return [side * (lo + j * step) - skew for j in range(1, count + 1)]


def beyond_offsets(rows, placed, side, step, need=2):
    """Nominal offsets (s) past the smallest passing |offset| of one side, `step` apart.

    The dead zone (model_measure.dead_zone) is the line through the widths at the two
    smallest offsets that pass a pulse; where the coarse pass (rows and placed as for
    fine_offsets) has fewer than `need` passing offsets on a side (the drive's skew took
    the rest inside the dead zone), the fill cannot add one, since it lies inside the
    bracket: these offsets lie beyond it, in measured terms the smallest passing one
    plus 1, 2, .. steps, less the skew. None where the side has `need` already.
    """
    skew, _, active = side_offsets(rows, placed, side)
    if not active or len(active) >= need:
        return []
    return [side * (min(active) + j * step) - skew for j in range(1, need - len(active) + 1)]


def side_rows(rows, side):
    """The rows of one side (AidRow): offset >= 0 for the up side (+1), <= 0 for the down
    side (-1), the offset 0 on both."""
    return [r for r in rows if side * r[0] > -1e-15]


def side_done(row, side, q_clear=None):
    """True where the row's pulse on `side` passed, moved a clear charge of the side's sign
    and set the hand-over gate: the side's three edges (dead zone, lost width, catch
    width) all lie below its offset."""
    q_clear = AID_Q_CLEAR if q_clear is None else q_clear
    col = 1 if side > 0 else 2
    return row[col] > 0 and side * row[3] >= q_clear and row[4] == 1


def fill_offsets(rows, placed, side, step=None, q_clear=None):
    """Nominal offsets (s) `step` apart (AID_FINE_STEP) from the largest |offset| of one side
    that passed nothing to the smallest that passed a pulse, moved a clear charge and set
    the gate (side_done): they fill the dead zone's bracket, the aid pump's onset and the
    gate's catch in one pass. rows (AidRow), placed: the coarse pass's (nominal, measured)
    pairs (side_offsets: the skew); offsets already measured are not repeated (none
    within half a step of a row of that side).
    """
    step = AID_FINE_STEP if step is None else step
    name = "up" if side > 0 else "down"
    skew, quiet, active = side_offsets(rows, placed, side)
    if not quiet or not active:
        raise mm.MeasurementError(f"aid path: the coarse offsets do not bracket the {name} side's dead zone")
    done = [abs(r[0]) for r in rows if side * r[0] > 0 and side_done(r, side, q_clear)]
    if not done:
        raise mm.MeasurementError(f"aid path: no offset on the {name} side passed a pulse that moved "
                                  f"{(AID_Q_CLEAR if q_clear is None else q_clear) * 1e15:.2f} fC and set the gate")
    lo, hi = max(quiet), min(done)
    if not lo < hi:
        raise mm.MeasurementError("aid path: a pulse at a smaller offset than one without: not monotonic")
    have = [abs(r[0]) for r in side_rows(rows, side)]
    out, j = [], 1
    while lo + j * step <= hi - step / 2:
        x = lo + j * step
        if all(abs(x - m) >= step / 2 for m in have):
            out.append(side * x - skew)
        j += 1
    return out


def far_offsets(rows, placed, side, past=None, need=2, step=None):
    """Nominal offsets (s) at least `past` (AID_W0_PAST) beyond the smallest passing |offset|
    of one side, where the coarse pass (rows, placed as for fill_offsets) has fewer than
    `need` there: the first width (aid_side) takes the rows that far past the dead zone,
    and a drive's skew can pull a short coarse pass's far offsets inside (24 ps at ss,
    N = 28 in bench loop: docs/failures/loop-aid-grid-ss28.md). In measured terms the
    smallest passing offset plus `past`, then `step` (AID_FAR_STEP) apart, less the skew;
    none where the side has `need` already or passes nothing (fill_offsets fails there).
    The aid deck's divider input is a source, so these may lie past half a ring period.
    """
    past = AID_W0_PAST if past is None else past
    step = AID_FAR_STEP if step is None else step
    skew, _, active = side_offsets(rows, placed, side)
    if not active:
        return []
    edge = min(active)
    have = sum(1 for x in active if x >= edge + past)
    return [side * (edge + past + j * step) - skew for j in range(need - have)]


def refine_offsets(rows, placed, side, target=None, most=None, q_clear=None):
    """Nominal offsets (s) inside the aid pump's onset bracket and the gate's catch bracket of
    one side where they span more than `target` (AID_BRACKET) of pulse width.

    Each bracket is a pair of rows with pulses on that side: the widest that moved less
    than q_clear and the narrowest that moved more (onset), the widest that did not set the
    gate and the narrowest that did (catch). Near the dead zone's edge the pulses grow 2 to
    4 ps a ps of offset, so a 1 ps fill leaves brackets of 2 to 4 ps; the offsets added lie
    evenly between the pair's offsets, one more than gaps of `target` would need (at most
    `most`, AID_REFINE_MOST). Where no passing pulse lies below the bracket (every one moved clear
    charge, or set the gate), its low end is the largest offset that passed nothing, and at
    most AID_EDGE_MOST offsets go between the two (the creator's first pulses jump from
    nothing to some ps: the gap may not close). No offset within AID_REFINE_NEAR of a row
    or of another added one.
    """
    target = AID_BRACKET if target is None else target
    most = AID_REFINE_MOST if most is None else most
    q_clear = AID_Q_CLEAR if q_clear is None else q_clear
    skew, _, _ = side_offsets(rows, placed, side)
    col = 1 if side > 0 else 2
    mine = side_rows(rows, side)
    pulsed = [r for r in mine if r[col] > 0]
    have = [abs(r[0]) for r in mine]
    out = []
    for good in (lambda r: side * r[3] >= q_clear, lambda r: r[4] == 1):
        yes = [r for r in pulsed if good(r)]
        no = [r for r in pulsed if not good(r)]
        if not yes:
            continue
        b = min(yes, key=lambda r: r[col])
        cap = most
        if no:
            a = max(no, key=lambda r: r[col])
        else:
            quiet = [r for r in mine if r[col] <= 0 and abs(r[0]) < abs(b[0])]
            if not quiet:
                continue
            a = max(quiet, key=lambda r: abs(r[0]))
            cap = min(most, AID_EDGE_MOST)
        gap = b[col] - a[col]
        if not gap > target:
            continue
        # one offset more than an even spacing asks (the width is not linear in the offset
        # near the edge, and a bracket just over `target` would stay over it), and no more
        # than keep them AID_REFINE_NEAR apart
        oa, ob = abs(a[0]), abs(b[0])
        n = min(cap, int(math.ceil(gap / target - 1e-9)), int(abs(ob - oa) / AID_REFINE_NEAR + 1e-9) - 1)
        for j in range(1, n + 1):
            x = oa + (ob - oa) * j / (n + 1)
            if all(abs(x - m) >= AID_REFINE_NEAR for m in have + [abs(o + skew) for o in out]):
                out.append(side * x - skew)
    return out


def aid_side(rows, side, zone, current):
    """The aid path's widths on one side from the rows (AidRow), its dead zone (s) and the
    model's aid pump current (A, aid_i_a).

    {"w0": the creator's first width (mm.aid_first_width over offsets AID_W0_PAST or more
    past the dead zone), "w0_spread", "w0_rows", "wp": the aid pump's lost width
    (mm.aid_lost_width: the onset line's zero, the rows moving AID_Q_CLEAR within
    AID_WP_SPAN of the narrowest), "wp_lo", "wp_hi" (its bracket: widest pulse below
    AID_Q_CLEAR, narrowest above), "wp_slope", "wp_rows", "wp_all_zero", "wp_far_zero",
    "gw": the gate's catch width (mm.gate_catch_width), "gw_lo", "gw_hi", "runt_holds":
    cycles with no pulse on that side at vdd/2 after which the gate held}. The rows that
    bracket the catch width must have started after the reference edge (outside the
    gate's clear window), else the bracket would measure the window, not the gate.
    """
    col = 1 if side > 0 else 2
    mine = side_rows(rows, side)
    offsets = [max(side * r[0], 0.0) for r in mine]
    widths = [r[col] for r in mine]
    w0, spread, count = mm.aid_first_width(offsets, widths, zone, AID_W0_PAST)
    lost = mm.aid_lost_width(widths, [r[3] for r in mine], side, AID_Q_CLEAR, AID_WP_SPAN)
    gw, lo, hi = mm.gate_catch_width(widths, [r[4] for r in mine])
    for edge in (lo, hi):
        for r in mine:
            if edge > 0 and r[col] == edge and not r[5] > 0:
                raise mm.MeasurementError(f"aid path: the gate's catch bracket lies on a pulse that started "
                                          f"{r[5] * 1e12:+.2f} ps from the reference edge, inside the clear window")
    runts = sum(1 for r in mine if r[col] <= 0 and r[4] == 1)
    # where each edge lies in offset: the circuit's (the narrowest pulse that moved clear
    # charge, the narrowest that set the gate) and the model's on these parameters (its
    # pulses are aid_w0 + excess wide from the dead zone on; it moves AID_Q_CLEAR from a
    # width of aid_wp + AID_Q_CLEAR / aid_i_a)
    if not (isinstance(current, float) and current > 0):
        raise mm.MeasurementError(f"aid path: the model's aid current {current!r} is not a positive number")
    at = {w: o for o, w in zip(offsets, widths) if w > 0}
    return {"w0": w0, "w0_spread": spread, "w0_rows": count, "wp": lost["wp"], "wp_lo": lost["lo"],
            "wp_hi": lost["hi"], "wp_slope": lost["slope"], "wp_rows": lost["rows"], "wp_all_zero": lost["all_zero"],
            "wp_far_zero": lost["far_zero"], "gw": gw, "gw_lo": lo, "gw_hi": hi, "runt_holds": runts,
            "wp_offset": at[lost["hi"]], "wp_model_offset": zone + max(lost["wp"] + AID_Q_CLEAR / current - w0, 0.0),
            "gw_offset": at[hi], "gw_model_offset": zone + max(gw - w0, 0.0)}


def check_aid_widths(sides):
    """The per-side widths that the model's parameter file takes, each from 0 to 1 ns (the
    model's check), or an error naming the one out of range."""
    for name, side in sides.items():
        for key in ("w0", "wp", "gw"):
            v = side[key]
            if not (isinstance(v, float) and math.isfinite(v) and 0 <= v < 1e-9):
                raise mm.MeasurementError(f"aid path: the {name} side's {key} is {v!r} s, not a width from 0 to 1 ns")
    return sides


def stage_aid(bench, div_delay):
    """Dead zone (up and down, s), the aid pump's current (A) and charge slope, and each
    side's first width, lost width and catch width (aid_side).

    Three decks (aid_run): the coarse offsets AID_OFFSETS (+ and -) with the aid pump's
    current; the fill AID_FINE_STEP apart on each side from its largest quiet offset to
    its first that passes, moves clear charge and sets the gate (fill_offsets), so that
    the dead zone, the offset at which upd (dnd) first passes, is bracketed to
    AID_FINE_STEP (with far_offsets, which AID_OFFSETS's reach to 200 ps leaves empty);
    then the offsets inside the onset and catch brackets that still span
    more than AID_BRACKET of width (refine_offsets), none if none do. The rows of all
    decks make the figures. All at AID_STEP, the narrow pulses near the dead zone's edge
    (a few ps) needing finer steps than the bench's STEP_WARM (at 3.93 ps the dead-zone
    creator's pulses near its edge came out up to 5 ps narrower than at 0.5 ps, and the
    dead zone 3.5 ps wider: scratch runs of the stage's own deck, tt, schematic).
    """
    offsets = []
    for o in AID_OFFSETS:
        offsets += [o, -o] if o else [0.0]
    rows, pfd_rows, placed, amps = aid_run(bench, div_delay, offsets, "aid", currents=True)
    fine = [o for side in (1, -1) for o in fill_offsets(rows, placed, side) + far_offsets(rows, placed, side)]
    if fine:
        rows2, pfd2, _, _ = aid_run(bench, div_delay, fine, "aid_fine")
        rows, pfd_rows = rows + rows2, pfd_rows + pfd2
    more = refine_offsets(rows, placed, 1) + refine_offsets(rows, placed, -1)
    if more:
        rows3, pfd3, _, _ = aid_run(bench, div_delay, more, "aid_refine")
        rows, pfd_rows = rows + rows3, pfd_rows + pfd3
    rows = sorted(rows)
    pfd_rows = sorted(pfd_rows)
    up_rows = [(r[0], r[1]) for r in rows if r[0] > -1e-12]
    dn_rows = [(-r[0], r[2]) for r in rows if r[0] < 1e-12]
    wrong = [r[:3] for r in rows if (r[0] > 0 and r[2] > 0) or (r[0] < 0 and r[1] > 0)]
    if wrong:
        o, wu, wd = wrong[0]
        raise mm.MeasurementError(f"aid path: at an offset of {o * 1e12:+.1f} ps the wrong side pulsed "
                                  f"(upd {wu * 1e12:.1f} ps, dnd {wd * 1e12:.1f} ps)")
    dz_up = mm.dead_zone([max(r[0], 0.0) for r in up_rows], [r[1] for r in up_rows])
    dz_dn = mm.dead_zone([max(r[0], 0.0) for r in dn_rows], [r[1] for r in dn_rows])
    i_up, i_dn = amps
    current = (i_up + i_dn) / 2
    sides = check_aid_widths({"up": aid_side(rows, 1, dz_up, current), "dn": aid_side(rows, -1, dz_dn, current)})
    # charge slope past the dead zone: the two largest offsets on each side
    far_up = sorted([(r[0], r[3]) for r in rows if r[0] > 0])[-2:]
    far_dn = sorted([(r[0], r[3]) for r in rows if r[0] < 0])[:2]
    slope_up, _ = mm.line_fit([r[0] for r in far_up], [r[1] for r in far_up])
    slope_dn, _ = mm.line_fit([r[0] for r in far_dn], [r[1] for r in far_dn])
    # the PFD's own reset width and balance point: its pulses at the four offsets nearest 0
    # (up2 - dn2 follows the offset on both sides of the balance point)
    near = sorted(pfd_rows, key=lambda r: abs(r[0]))[:4]
    if len(near) < 3 or any(u <= 0 or d <= 0 for _, u, d in near):
        raise mm.MeasurementError("aid path: the PFD did not give both pulses near zero offset: "
                                  + ", ".join(f"{o * 1e12:+.1f} ps: up2 {u * 1e12:.1f}, dn2 {d * 1e12:.1f} ps"
                                              for o, u, d in pfd_rows))
    pfd_offset = mm.zero_crossing([r[0] for r in near], [u - d for _, u, d in near])
    zero = min(near, key=lambda r: abs(r[0]))
    pfd_rst = min(zero[1], zero[2])
    return {"dz_up": dz_up, "dz_dn": dz_dn, "i_up": i_up, "i_dn": i_dn, "slope_up": slope_up,
            "slope_dn": slope_dn, "rows": rows, "pfd_offset": pfd_offset, "pfd_rst": pfd_rst, "sides": sides,
            "decks": 1 + bool(fine) + bool(more), "cycles": len(rows)}


# ---------------------------------------------------------------- derived: G_t by code

def gain_table(levels, charges, chain):
    """{code: (G_t in A/s, lock offset in s, q_sat_hi, q_sat_lo in C)} from the PAC levels and pump charges."""
    dts = [chain[name]["dt"] for name in ("zero", "plus", "minus")]
    table = {}
    for code in levels:
        q = [charges[(code, name)] for name in ("zero", "plus", "minus")]
        slope, _ = mm.line_fit(dts, q)
        if not slope > 0:
            raise mm.MeasurementError(f"code {code}: the charge does not rise with the ring's lag (slope {slope})")
        offset = mm.zero_crossing(dts, q)
        table[code] = (slope / T_REF, offset, charges.get((code, "sat_hi")), charges.get((code, "sat_lo")))
    return table


def interpolate_codes(measured, count):
    """{code: (G_t, offset, q_sat_hi, q_sat_lo)} for every code 0..count-1.

    Codes not simulated take G_t and the lock offset by straight lines in the code
    between the simulated codes of their segment (PAC_SEGMENTS); their saturated
    charges are not known (None).
    """
    table = {}
    for code in range(count):
        if code in measured:
            table[code] = measured[code]
            continue
        segment = [s for s in PAC_SEGMENTS if s[0] <= code <= s[1]]
        if not segment:
            raise mm.MeasurementError(f"gain code {code} lies in no segment of PAC_SEGMENTS")
        lo_end, hi_end = segment[0]
        known = sorted(c for c in measured if lo_end <= c <= hi_end)
        below = [c for c in known if c < code]
        above = [c for c in known if c > code]
        if not below or not above:
            raise mm.MeasurementError(f"gain code {code} has no simulated code on both sides in its segment")
        a, b = below[-1], above[0]
        w = (code - a) / (b - a)
        table[code] = tuple((1 - w) * measured[a][i] + w * measured[b][i] for i in (0, 1)) + (None, None)
    return table


# ---------------------------------------------------------------- the parameter file

def prechg_resistance(resistances):
    """The precharge's source resistance for the model (ohm): the largest of the codes' (the
    slowest settling that the logic can meet; the model takes one value for every code)."""
    values = [float(r) for r in resistances]
    if not values or not all(math.isfinite(r) and r > 0 for r in values):
        raise mm.MeasurementError(f"the precharge's source resistances are not positive numbers: {values}")
    return max(values)


def parameters(curves, timing, capture, chain, table, filt, prechg, div_delay, aid, measured):
    """The model's parameters as {name: SI value}: the one place that names them.

    The names, units and meanings are those of the model's parameter file (model/
    README.md, "Parameter file"); the file accepts no other name, so what the model
    does not read (the saturated charges of other codes, the aid pump's charge slope,
    the chain's own figures) is printed as figures only. capture, div_delay: those of
    TOP_CHANNEL. measured: {"window": the pump's window (stage_window), "prechg_r":
    [source resistance of each code], "ring_start": s, "channels": {N: {"capture":
    (early, late), "div_delay": s, "gt_scale": G_t at N over the table's, at the
    chain's code}}} for each of CHANNEL_ENDS, "saturation": mm.saturated_charges's answer
    for the chain's saturated cycles (their magnitudes and the early side's sign),
    "stopped": {N: the settled charge (C) of the chain's cycle with the ring stopped at
    channel N's control voltage}, "chain_code": the chains' gain code.
    """
    p = {"ring_points": len(VCTL)}
    for k, v in enumerate(VCTL):
        p[f"ring_vctl_v_{k}"] = v
    for band, freqs in curves.items():
        for k, f in enumerate(freqs):
            p[f"ring_f_hz_{band}_{k}"] = f
    window = measured["window"]
    if not window["lo"] < ICP_LEVEL < window["hi"]:
        raise mm.MeasurementError(f"the pump's window {window['lo']:.3f} to {window['hi']:.3f} V does not hold "
                                  f"{ICP_LEVEL} V, where G_t is measured")
    p["vctl_min_v"], p["vctl_max_v"] = window["lo"], window["hi"]
    for code, (gt, offset, q_hi, q_lo) in table.items():
        p[f"gt_a_per_s_{code}"] = gt
    # the saturated charges of the chain's code at the loop's control voltage at TOP_CHANNEL:
    # a late ring edge (q_sat_c) and an early one (q_sat_dn_c), their magnitudes
    sat = measured["saturation"]
    p["q_sat_c"], p["q_sat_dn_c"] = sat["q_sat_c"], sat["q_sat_dn_c"]
    # the stopped ring's cycle at the chain's code, at each channel's control voltage
    # (q_stopped_c_chN; q_stopped_c: TOP_CHANNEL's, for a tool that runs the model without
    # a channel), signed as the circuit gave it
    stopped = mm.stopped_charges(measured["stopped"])
    missing = [n for n in CHANNEL_ENDS if n not in stopped]
    if missing:
        raise mm.MeasurementError(f"no stopped ring's charge at N = {missing}")
    p["q_stopped_code"] = measured["chain_code"]
    p["q_stopped_c"] = stopped[TOP_CHANNEL]
    for n in CHANNEL_ENDS:
        p[f"q_stopped_c_ch{n}"] = stopped[n]
    p["capture_early_s"], p["capture_late_s"] = capture
    # no window_early_s, window_late_s: the model reads no window (model/README.md); win's
    # edges are printed as figures only (win_open_ps, win_close_ps)
    p["pump_delay_s"] = (timing["pul"][0] + timing["pul"][1]) / 2
    p["td_s"] = timing["pul"][1] - timing["pul"][0]
    # the model's dead zone on each side (dead_zone_s: upd, the late side; dead_zone_dn_s:
    # dnd, the early side), and one aid current, the mean of the two (both printed:
    # aid_i_up_ua, aid_i_dn_ua)
    p["dead_zone_s"] = aid["dz_up"]
    p["dead_zone_dn_s"] = aid["dz_dn"]
    p["aid_i_a"] = (aid["i_up"] + aid["i_dn"]) / 2
    p.update(aid_width_parameters(aid["sides"]))
    for code, level in enumerate(prechg):
        p[f"prechg_v_{code}"] = level
    p["div_delay_s"] = div_delay
    p["r1_ohm"], p["c1_f"], p["c2_f"], p["r2_ohm"], p["c3_f"] = (filt[e] for e in LPF_ELEMENTS)
    # optional names, measured here. apd_outside_up: 1 if an early ring edge outside the
    # capture (the sat_lo cycle) gave a positive (up) charge
    p["apd_outside_up"] = sat["apd_outside_up"]
    p["pfd_offset_s"] = aid["pfd_offset"]
    p["pfd_rst_s"] = aid["pfd_rst"]
    p["refd_delay_s"] = timing["refd_after_ref_buf"]
    p["prechg_r_ohm"] = prechg_resistance(measured["prechg_r"])
    p["prechg_step_up_v"], p["prechg_step_dn_v"] = measured["prechg_steps"]
    p["ring_start_s"] = measured["ring_start"]
    # each code's lock offset: where the main path's settled charge at that code is zero
    for code in sorted(table):
        p[f"lock_offset_s_{code}"] = table[code][1]
    # the capture, the divider's delay and G_t at each channel's own ring frequency
    channels = measured["channels"]
    missing = [n for n in CHANNEL_ENDS if n not in channels]
    if missing:
        raise mm.MeasurementError(f"no per-channel figures for N = {missing}")
    for n in CHANNEL_ENDS:
        c = channels[n]
        if not c["capture"][0] < 0 < c["capture"][1]:
            raise mm.MeasurementError(f"the capture at N = {n} does not hold refd: {c['capture']}")
        if not c["gt_scale"] > 0:
            raise mm.MeasurementError(f"G_t's scale at N = {n} is {c['gt_scale']}")
        p[f"capture_early_s_ch{n}"], p[f"capture_late_s_ch{n}"] = c["capture"]
        p[f"div_delay_s_ch{n}"] = c["div_delay"]
        p[f"gt_scale_ch{n}"] = c["gt_scale"]
        # the ring's start after ren on the band that holds the channel: the divider's
        # first count of N ends N - 1 ring periods after it, so a 7.0 GHz start at
        # 5.0 GHz would put the first pairing some 70 ps early (model/README.md)
        if "ring_start" in c:
            p[f"ring_start_s_ch{n}"] = c["ring_start"]
    return p


def aid_width_parameters(sides):
    """The model's names for each side's widths (aid_side): the creator's first width
    (aid_w0_s up, aid_w0_dn_s down), the aid pump's lost width (aid_wp_s, aid_wp_dn_s)
    and the hand-over gate's catch width (gate_w_s, gate_w_dn_s), in s."""
    up, dn = sides["up"], sides["dn"]
    return {"aid_w0_s": up["w0"], "aid_w0_dn_s": dn["w0"], "aid_wp_s": up["wp"], "aid_wp_dn_s": dn["wp"],
            "gate_w_s": up["gw"], "gate_w_dn_s": dn["gw"]}


def aid_width_figures(sides):
    """{figure name: value} of each side's widths and their brackets, in ps (and counts)."""
    out = {}
    for name in ("up", "dn"):
        d = sides[name]
        out.update({f"aid_w0_{name}_ps": d["w0"] * 1e12, f"aid_w0_{name}_spread_ps": d["w0_spread"] * 1e12,
                    f"aid_w0_{name}_rows": d["w0_rows"],
                    f"aid_wp_{name}_ps": d["wp"] * 1e12, f"aid_wp_{name}_below_ps": d["wp_lo"] * 1e12,
                    f"aid_wp_{name}_above_ps": d["wp_hi"] * 1e12,
                    f"aid_wp_{name}_bracket_ps": (d["wp_hi"] - d["wp_lo"]) * 1e12,
                    f"aid_wp_{name}_slope_ua": d["wp_slope"] * 1e6, f"aid_wp_{name}_rows": d["wp_rows"],
                    f"gate_w_{name}_ps": d["gw"] * 1e12, f"gate_w_{name}_below_ps": d["gw_lo"] * 1e12,
                    f"gate_w_{name}_above_ps": d["gw_hi"] * 1e12,
                    f"gate_w_{name}_bracket_ps": (d["gw_hi"] - d["gw_lo"]) * 1e12,
                    f"gate_runt_holds_{name}_n": d["runt_holds"],
                    # the offsets (magnitudes) of the first clear charge and the first hold:
                    # the circuit's rows, and the model's on these parameters
                    f"aid_onset_{name}_ps": d["wp_offset"] * 1e12,
                    f"aid_onset_model_{name}_ps": d["wp_model_offset"] * 1e12,
                    f"gate_onset_{name}_ps": d["gw_offset"] * 1e12,
                    f"gate_onset_model_{name}_ps": d["gw_model_offset"] * 1e12})
        # the line of charge against width through every clear row, and through those wider
        # than 40 ps: where each meets zero (beside the onset line's aid_wp)
        if d["wp_all_zero"] is not None:
            out[f"aid_q_zero_all_{name}_ps"] = d["wp_all_zero"] * 1e12
        if d["wp_far_zero"] is not None:
            out[f"aid_q_zero_far_{name}_ps"] = d["wp_far_zero"] * 1e12
    return out


def write_parameter_file(path, params):
    mm.write_params(path, params)


# ---------------------------------------------------------------- figures

def report(params, chain, measured, table, aid, timing, capture_runs, bench, q_chain, bank_check, wrong=(),
           extra=None):
    """Every parameter of the file as a figure line (SI units, as in the file), then the
    measurements behind them in the units their names give; extra: {name: value} of the
    further figures (channel_figures), printed before the run times."""
    for name, value in params.items():
        spice.print_figure(name, value)
    for code, (gt, offset, q_hi, q_lo) in table.items():
        tag = "" if code in measured else "_interpolated"
        spice.print_figure(f"gt_na_ps_g{code}{tag}", gt * 1e-3)
        spice.print_figure(f"lock_offset_ps_g{code}{tag}", offset * 1e12)
    ref = chain["code"]
    spice.print_figure("sat_code", ref)
    spice.print_figure("q_sat_hi_fc", table[ref][2] * 1e15)
    spice.print_figure("q_sat_lo_fc", table[ref][3] * 1e15)
    for name in ("zero", "plus", "minus", "sat_hi", "sat_lo"):
        c = chain[name]
        spice.print_figure(f"chain_dt_ps_{name}", c["dt"] * 1e12)
        spice.print_figure(f"chain_vp_v_{name}", c["vp"])
        spice.print_figure(f"chain_vn_v_{name}", c["vn"])
        for side in ("up", "dn"):
            p = c[side]
            spice.print_figure(f"chain_{side}_ps_{name}", 0.0 if p is None else (p[1] - p[0]) * 1e12)
    for name, (first, settled) in q_chain.items():
        if math.isfinite(first):
            spice.print_figure(f"chain_q_first_cycle_fc_{name}", first * 1e15)
        spice.print_figure(f"pump_q_settled_fc_{name}", settled * 1e15)
    spice.print_figure("pac_bank_scale_spread_pct", bank_check * 100)
    spice.print_figure("capture_runs", capture_runs)
    # runs outside the capture whose output had the wrong sign (the model assumes none)
    spice.print_figure("capture_wrong_sign_runs", len(wrong))
    for dt, up, dn in wrong:
        print(f"capture: wrong sign at {dt * 1e12:+.2f} ps from refd: up {up * 1e12:.1f} ps, dn {dn * 1e12:.1f} ps",
              flush=True)
    # wingen's win about refd (50 % points), where the chain and the capture place their
    # outer offsets; not the APD's aperture, not a parameter of the model
    spice.print_figure("win_open_ps", timing["win"][0] * 1e12)
    spice.print_figure("win_close_ps", timing["win"][1] * 1e12)
    spice.print_figure("refd_after_ref_in_ps", timing["ref_in_delay"] * 1e12)
    spice.print_figure("rst_pac_rise_ps", timing["rst"][0] * 1e12)
    spice.print_figure("rst_pac_fall_ps", timing["rst"][1] * 1e12)
    spice.print_figure("td_ratio", params["td_s"] / T_REF)
    for off, wu, wd, q, held, start in aid["rows"]:
        # the offset in tenths of a ps: p16_3 is +16.3 ps (the fine offsets lie 1 ps apart,
        # the refined ones at least AID_REFINE_NEAR from any other)
        tenths = round(abs(off) * 1e13)
        tag = f"{'p' if off >= 0 else 'm'}{tenths // 10}_{tenths % 10}"
        spice.print_figure(f"aid_upd_ps_{tag}", wu * 1e12)
        spice.print_figure(f"aid_dnd_ps_{tag}", wd * 1e12)
        spice.print_figure(f"aid_q_fc_{tag}", q * 1e15)
        spice.print_figure(f"aid_held_{tag}", held)
    spice.print_figure("dead_zone_up_ps", aid["dz_up"] * 1e12)
    spice.print_figure("dead_zone_dn_ps", aid["dz_dn"] * 1e12)
    for name, value in aid_width_figures(aid["sides"]).items():
        spice.print_figure(name, value)
    spice.print_figure("aid_cycles", aid["cycles"])
    # the aid loop must fall silent inside the main path's capture on both sides
    early, late = mm.capture_margins(params["capture_early_s"], params["capture_late_s"], aid["dz_up"], aid["dz_dn"])
    spice.print_figure("dead_zone_margin_early_ps", early * 1e12)
    spice.print_figure("dead_zone_margin_late_ps", late * 1e12)
    spice.print_figure("aid_i_up_ua", aid["i_up"] * 1e6)
    spice.print_figure("aid_i_dn_ua", aid["i_dn"] * 1e6)
    spice.print_figure("aid_q_slope_up_ua", aid["slope_up"] * 1e6)
    spice.print_figure("aid_q_slope_dn_ua", aid["slope_dn"] * 1e6)
    for name, value in (extra or {}).items():
        spice.print_figure(name, value)
    total = 0.0
    for name, seconds in bench.seconds.items():
        spice.print_figure(f"seconds_{name}", seconds)
        total += seconds
    spice.print_figure("seconds_characterisation", total)


# ---------------------------------------------------------------- the model step

MODEL_FILES = (Path("model/loop_gain.py"), Path("model/run_model.py"))
def run_model_step(params_path, folder, extra):
    """The model on the parameter file: per channel the codes, bw_mhz, pm_deg, relock_us, coldstart_us.

    model/run_model.py (the real-number model with the RTL, built with Verilator in
    $SIGNOFF_DIR/model_build: built once in this run, then run once a channel) gives
    the logic's chosen band, gain and precharge codes, relock_us and coldstart_us;
    model/loop_gain.py gives the bandwidth and phase margin at the chosen codes
    (loop_figures). A missing program fails the bench.
    """
    missing = [str(p) for p in MODEL_FILES if not p.is_file()]
    if missing:
        raise spice.SimulationError(f"the model step is missing: {', '.join(missing)} not in the project; "
                                    "bandwidth, phase margin, relock and cold start are not computed")
    sys.path.insert(0, str(MODEL_FILES[0].resolve().parent))
    import run_model  # noqa: E402
    import loop_gain  # noqa: E402
    params = dict(mm.read_params(params_path), **extra)
    folder = Path(folder).resolve()
    build = folder / "model_build"
    rows = []
    for n in CHANNELS:
        began = clock.time()
        try:
            text, trace = run_model.run(params_path, n, build_dir=build, trace=Path(folder) / f"model_trace_{n}.txt")
            (Path(folder) / f"model_{n}.log").write_text(text)
            figures = run_model.figures_of(text, trace)
        except run_model.ModelError as error:
            raise spice.SimulationError(f"the model at N = {n}: {error}") from None
        bw, pm, bw_s, pm_s, kvco = loop_figures(loop_gain, params, n, figures, params["pump_carry"])
        rows.append((n, figures, (bw, pm, bw_s, pm_s, kvco), clock.time() - began))
    spice.print_figure("pump_carry", params["pump_carry"])
    # one line a channel: the codes that the logic's band search and trim took, and the
    # loop's bandwidth and phase margin there (the delay model; the same figures below)
    for n, figures, loop, seconds in rows:
        print(f"after trim: N = {n}: band {int(figures['band'])}, gain code {int(figures['gain'])} "
              f"(dC {int(figures['kvco_count'])}), precharge code {int(figures['prechg'])}; "
              f"K_VCO {loop[4] / 1e9:.3f} GHz/V at lock, bandwidth {loop[0]:.3f} MHz, "
              f"phase margin {loop[1]:.1f} deg", flush=True)
    for name in ("bw_mhz", "pm_deg", "relock_us", "coldstart_us"):
        for n, figures, loop, seconds in rows:
            value = {"bw_mhz": loop[0], "pm_deg": loop[1]}.get(name, figures.get(name))
            spice.print_figure(name, value)
    for n, figures, loop, seconds in rows:
        for name in ("band", "gain", "prechg"):
            spice.print_figure(f"{name}_n{n}", figures[name])
        spice.print_figure(f"kvco_ghz_v_n{n}", loop[4] / 1e9)
        spice.print_figure(f"bw_mhz_n{n}", loop[0])
        spice.print_figure(f"pm_deg_n{n}", loop[1])
        spice.print_figure(f"bw_sampled_mhz_n{n}", loop[2])
        spice.print_figure(f"pm_sampled_deg_n{n}", loop[3])
        spice.print_figure(f"relock_us_n{n}", figures["relock_us"])
        spice.print_figure(f"coldstart_us_n{n}", figures["coldstart_us"])
        # the aid loop's dead-zone edges from the lock point that the model's main path
        # holds at this channel's chosen gain code (lock_offset_s_<code>, positive: outside it)
        lock = params[f"lock_offset_s_{int(figures['gain'])}"]
        early, late = mm.lock_margins(lock, params["dead_zone_s"], params["dead_zone_dn_s"])
        spice.print_figure(f"lock_point_ps_n{n}", lock * 1e12)
        spice.print_figure(f"dead_zone_lock_margin_early_ps_n{n}", early * 1e12)
        spice.print_figure(f"dead_zone_lock_margin_late_ps_n{n}", late * 1e12)
        spice.print_figure(f"seconds_model_n{n}", seconds)


def loop_figures(loop_gain, params, n, figures, carry):
    """(bw_mhz, pm_deg, sampled bw_mhz, sampled pm_deg) of channel n at the logic's chosen band and gain code.

    model/loop_gain.py's delay model (margins) and sampled model (sampled_margins) of
    the loop built from this corner's parameters: lpf's elements with its wire loads
    and loop_gain's estimates of the capacitance outside lpf (C_ICP_EXTRA on icp,
    C_VCTL_EXTRA on vctl), G_t of the chosen code, K_VCO at the lock point of the
    chosen band's tuning curve (loop_gain.lock_point), the pump pulse's centre and
    width, and the track-and-hold carry measured in the chain (pump_carry).
    """
    try:
        filt = loop_gain.Filter(params["r1_ohm"], params["c1_f"], params["c2_f"], params["r2_ohm"], params["c3_f"],
                                c_n1=params["lpf_cw_n1_f"], c_icp=loop_gain.C_ICP_EXTRA + params["lpf_cw_icp_f"],
                                c_vctl=loop_gain.C_VCTL_EXTRA + params["lpf_cw_vctl_f"])
        band, code = int(figures["band"]), int(figures["gain"])
        k = int(params["ring_points"])
        vctl = [params[f"ring_vctl_v_{i}"] for i in range(k)]
        freq = [params[f"ring_f_hz_{band}_{i}"] for i in range(k)]
        _, kvco = loop_gain.lock_point(vctl, freq, n * F_REF)
        loop = loop_gain.Loop(filt, params[f"gt_a_per_s_{code}"], kvco, n, params["pump_delay_s"],
                              td=params["td_s"], carry=carry)
        f_c, pm = loop_gain.margins(loop)
        f_s, pm_s = loop_gain.sampled_margins(loop)
    except (loop_gain.LoopModelError, KeyError) as error:
        raise spice.SimulationError(f"the loop model at N = {n}: {error}") from None
    return f_c / 1e6, pm, f_s / 1e6, pm_s, kvco


def pump_carry(chain, charges, key="chain"):
    """The pump's track-and-hold carry from the chain: 1 - (first cycle's step) / (settled step).

    The chain's cycle 'plus' follows 'zero': its own charge (the first cycle at +GT_OFFSET)
    rose from the settled charge at zero by 1 - carry of the settled step (loop_gain's
    hold model H = (1 - carry) / (1 - carry z^-1)). charges[(key, name)]: the settled
    charges with icp where the chain held it.
    """
    first = chain["plus"].get("q_cycle")
    if first is None:
        raise mm.MeasurementError("the chain has no charge for its cycle 'plus'")
    step = charges[(key, "plus")] - charges[(key, "zero")]
    if not step > 0:
        raise mm.MeasurementError("the settled charge does not rise from the offset 0 to +GT_OFFSET")
    carry = 1 - (first - charges[(key, "zero")]) / step
    if not 0 <= carry < 1:
        raise mm.MeasurementError(f"the pump's track-and-hold carry {carry:.3f} is not in [0, 1)")
    return carry


# ---------------------------------------------------------------- the channels' figures

def channel_figures(window, prechg_r, rings, captures, chains, gt_ch, gt_ref, divs, aid, timing, lock_ch, sat,
                    stopped=None):
    """{name: value} of the figures behind the new parameters, in the units their names give.

    window: stage_window's; prechg_r: each code's source resistance; rings, captures,
    chains, divs: by channel (capture_ring, stage_capture's (early, late, runs, line,
    wrong), the chain's cycles, stage_div's (delay, ratio)); gt_ch: G_t at each channel
    (A/s); gt_ref: the table's G_t at the chain's code; lock_ch: the main path's lock
    point at each channel (s, channel_lock); sat: (late charge, early charge, C, at
    TOP_CHANNEL's control voltage, and mm.saturated_charges's answer); stopped: {N: the
    stopped ring's settled charge (C)}, its cycle chains[N][STOPPED].
    """
    out = {"pump_window_lo_v": window["lo"], "pump_window_hi_v": window["hi"],
           "pump_window_share_pct": PUMP_SHARE * 100,
           "pump_i_up_mid_ua": window["i_up"] * 1e6, "pump_i_dn_mid_ua": window["i_dn"] * 1e6}
    # each current's own ends, where the sweep bounds them (an up current sourced from vdd
    # holds down to 0 V: no lower end of its own)
    for side in ("up", "dn"):
        for end in ("lo", "hi"):
            if not window[side][f"{end}_held"]:
                out[f"pump_window_{side}_{end}_v"] = window[side][end]
    for code, r in enumerate(prechg_r):
        out[f"prechg_r_kohm_{code}"] = r * 1e-3
    out["gt_na_ps_ref"] = gt_ref * 1e-3
    for n in CHANNEL_ENDS:
        ring, (lo, hi, runs, line, wrong) = rings[n], captures[n]
        start = mm.ring_start(ring["rises"], REN_AFTER_REF_BUF, timing["refd_after_ref_buf"])
        early, late = mm.capture_margins(lo, hi, aid["dz_up"], aid["dz_dn"])
        td, centre = pulse_timing(chains[n])
        out.update({f"ring_start_ps_ch{n}": start * 1e12,
                    f"capture_ring_first_rise_ps_ch{n}": ring["start_after_ren"] * 1e12,
                    f"capture_ring_band_ch{n}": ring["band"], f"capture_ring_vctl_v_ch{n}": ring["vctl"],
                    f"capture_ring_ghz_ch{n}": ring["f"] / 1e9, f"capture_ring_duty_ch{n}": ring["duty"],
                    f"capture_early_ps_ch{n}": lo * 1e12, f"capture_late_ps_ch{n}": hi * 1e12,
                    f"capture_runs_ch{n}": runs, f"capture_slope_ch{n}": line[0],
                    f"capture_intercept_ps_ch{n}": line[1] * 1e12, f"capture_wrong_sign_runs_ch{n}": len(wrong),
                    f"dead_zone_margin_early_ps_ch{n}": early * 1e12, f"dead_zone_margin_late_ps_ch{n}": late * 1e12,
                    f"gt_na_ps_ch{n}": gt_ch[n] * 1e-3, f"gt_scale_pct_ch{n}": (gt_ch[n] / gt_ref - 1) * 100,
                    f"td_ps_ch{n}": td * 1e12, f"pump_delay_ps_ch{n}": centre * 1e12,
                    f"div_delay_ps_ch{n}": divs[n][0] * 1e12, f"div_ratio_ch{n}": divs[n][1]})
        # the main path's lock point on the loop's ring at the chain's code, and each edge of
        # the aid loop's dead zone from it (positive: outside it)
        lock_early, lock_late = mm.lock_margins(lock_ch[n], aid["dz_up"], aid["dz_dn"])
        placed = chains[n]["placed"]
        out.update({f"lock_point_ps_ch{n}": lock_ch[n] * 1e12,
                    f"dead_zone_lock_margin_early_ps_ch{n}": lock_early * 1e12,
                    f"dead_zone_lock_margin_late_ps_ch{n}": lock_late * 1e12,
                    f"chain_place_worst_ps_ch{n}": max((m - a for _, a, m in placed), key=abs) * 1e12})
        for name in ("zero", "plus", "minus"):
            c = chains[n][name]
            out[f"chain_dt_ps_{name}_ch{n}"] = c["dt"] * 1e12
            out[f"chain_vp_v_{name}_ch{n}"] = c["vp"]
            out[f"chain_vn_v_{name}_ch{n}"] = c["vn"]
        for dt, up, dn in wrong:
            print(f"capture: N = {n}: wrong sign at {dt * 1e12:+.2f} ps from refd: up {up * 1e12:.1f} ps, "
                  f"dn {dn * 1e12:.1f} ps", flush=True)
    # the saturated cycles at TOP_CHANNEL's control voltage, signed, with their signs
    q_late, q_early, answer = sat
    out.update({"q_sat_late_fc": q_late * 1e15, "q_sat_early_fc": q_early * 1e15,
                "q_sat_late_sign": answer["late_sign"], "q_sat_early_sign": answer["early_sign"],
                "q_sat_signs_untaken": len(answer["untaken"])})
    # the cycle with the ring stopped (ren low, the node where the cell holds it) at each
    # channel: its charge, the APD's pulses, the held levels, the ring node's level
    for n, q in (stopped or {}).items():
        c = chains[n][STOPPED]
        mean, lo, hi = c["ring_v"]
        out.update({f"q_stopped_fc_ch{n}": q * 1e15,
                    f"chain_stopped_up_ps_ch{n}": 0.0 if c["up"] is None else (c["up"][1] - c["up"][0]) * 1e12,
                    f"chain_stopped_dn_ps_ch{n}": 0.0 if c["dn"] is None else (c["dn"][1] - c["dn"][0]) * 1e12,
                    f"chain_stopped_vp_v_ch{n}": c["vp"], f"chain_stopped_vn_v_ch{n}": c["vn"],
                    f"chain_stopped_ring_v_ch{n}": mean, f"chain_stopped_ring_lo_v_ch{n}": lo,
                    f"chain_stopped_ring_hi_v_ch{n}": hi,
                    f"chain_stopped_ren_off_ps_ch{n}": c["ren_off_before_refd"] * 1e12})
        if n == TOP_CHANNEL:
            # against the early saturated cycle (side x's dn) at the same control voltage
            out["q_stopped_over_early"] = q / q_early
    return out


# ---------------------------------------------------------------- main

LOW_CHANNEL = CHANNEL_ENDS[0]


def main():
    bench = Bench()
    bench.merge_cells()
    curves, ring_dt = stage_ring(bench)
    print(f"ring: max step {ring_dt * 1e12:.3f} ps", flush=True)
    timing = stage_timing(bench)
    print(f"timing: refd {timing['refd_delay'] * 1e12:.1f} ps after the ref_in source, window "
          f"{timing['win'][0] * 1e12:+.1f} to {timing['win'][1] * 1e12:+.1f} ps about refd", flush=True)
    rings, captures = {}, {}
    ring = rings[TOP_CHANNEL] = capture_ring(bench, curves)
    print(f"capture: the loop's ring in band {ring['band']} at {ring['vctl']:.5f} V, {ring['f'] / 1e9:.5f} GHz, "
          f"duty {ring['duty']:.4f}", flush=True)
    lo, hi, runs, line, wrong = captures[TOP_CHANNEL] = stage_capture(bench, timing, ring)
    print(f"capture: {lo * 1e12:+.1f} to {hi * 1e12:+.1f} ps about refd; up - dn = {line[0]:.3f} x dt "
          f"{line[1] * 1e12:+.2f} ps inside it", flush=True)
    chain = stage_chain(bench, timing, (lo, hi), ring)
    bank = stage_pac(bench, chain, timing)
    ref = chain["code"]
    levels, scales = scale_bank(bank, chain, ref)
    names = ["zero", "plus", "minus", "sat_hi", "sat_lo"]
    pairs = {(code, name): levels[code][name] for code in levels for name in names[:3]}
    for name in names:
        pairs[("chain", name)] = (chain[name]["vp"], chain[name]["vn"])
    charges = stage_pump(bench, pairs, timing)
    for name in names:
        charges[(ref, name)] = charges[("chain", name)]
    measured = gain_table(levels, charges, chain)
    table = interpolate_codes(measured, 2 ** pac_bits(bench))
    q_chain = {name: (chain[name].get("q_cycle", float("nan")), charges[("chain", name)]) for name in names}
    bank_check = max(scales) / min(scales) - 1
    filt = stage_filter(bench)
    prechg, prechg_r, prechg_steps = stage_prechg(bench)
    divs = {TOP_CHANNEL: stage_div(bench)}
    aid = stage_aid(bench, divs[TOP_CHANNEL][0])
    # The stages added for the model's window and its per-channel names, after the rest, so
    # that the run folder's file times show what they add: the pump's window, the ring,
    # the capture, the chain and the divider at the other channel, the pump bank at both
    # channels' control voltages.
    window = stage_window(bench, (chain["zero"]["vp"], chain["zero"]["vn"]))
    print(f"window: the pump holds {window['lo']:.3f} to {window['hi']:.3f} V (up and down within "
          f"{PUMP_SHARE * 100:.0f} % of their values at {ICP_LEVEL} V)", flush=True)
    ring = rings[LOW_CHANNEL] = capture_ring(bench, curves, LOW_CHANNEL)
    print(f"capture: N = {LOW_CHANNEL}: the loop's ring in band {ring['band']} at {ring['vctl']:.5f} V, "
          f"{ring['f'] / 1e9:.5f} GHz, duty {ring['duty']:.4f}", flush=True)
    captures[LOW_CHANNEL] = stage_capture(bench, timing, ring)
    chains = {TOP_CHANNEL: chain, LOW_CHANNEL: stage_chain_channel(bench, timing, rings[LOW_CHANNEL])}
    # the pump fed each channel's held levels with icp at that channel's control voltage:
    # G_t and the lock point there, and at TOP_CHANNEL the saturated cycles and the carry
    ch_pairs, ch_icp = {}, {}
    for n in CHANNEL_ENDS:
        for name in ("zero", "plus", "minus", STOPPED) + (("sat_hi", "sat_lo") if n == TOP_CHANNEL else ()):
            ch_pairs[(f"ch{n}", name)] = (chains[n][name]["vp"], chains[n][name]["vn"])
            ch_icp[(f"ch{n}", name)] = rings[n]["vctl"]
    ch_charges = stage_pump(bench, ch_pairs, timing, ch_icp, name="pump_ch")
    gt_ch = {n: channel_gt(chains[n], ch_charges, f"ch{n}") for n in CHANNEL_ENDS}
    lock_ch = {n: channel_lock(chains[n], ch_charges, f"ch{n}") for n in CHANNEL_ENDS}
    top = f"ch{TOP_CHANNEL}"
    saturation = mm.saturated_charges(ch_charges[(top, "sat_hi")], ch_charges[(top, "sat_lo")])
    for note in saturation["untaken"]:
        print(f"model: a sign the model cannot take: {note}", flush=True)
    divs[LOW_CHANNEL] = stage_div(bench, LOW_CHANNEL)
    channels = {n: {"capture": captures[n][:2], "div_delay": divs[n][0], "gt_scale": gt_ch[n] / table[ref][0],
                    "ring_start": mm.ring_start(rings[n]["rises"], REN_AFTER_REF_BUF, timing["refd_after_ref_buf"])}
                for n in CHANNEL_ENDS}
    stopped = {n: ch_charges[(f"ch{n}", STOPPED)] for n in CHANNEL_ENDS}
    more = {"window": window, "prechg_r": prechg_r, "prechg_steps": prechg_steps, "channels": channels, "saturation": saturation,
            "stopped": stopped, "chain_code": ref,
            "ring_start": mm.ring_start(rings[TOP_CHANNEL]["rises"], REN_AFTER_REF_BUF, timing["refd_after_ref_buf"])}
    params = parameters(curves, timing, (lo, hi), chain, table, filt, prechg, divs[TOP_CHANNEL][0], aid, more)
    path = bench.folder / "model_params.txt"
    write_parameter_file(path, params)
    extra = channel_figures(window, prechg_r, rings, captures, chains, gt_ch, table[ref][0], divs, aid, timing,
                            lock_ch, (ch_charges[(top, "sat_hi")], ch_charges[(top, "sat_lo")], saturation), stopped)
    report(params, chain, measured, table, aid, timing, runs, bench, q_chain, bank_check, wrong, extra)
    ring = rings[TOP_CHANNEL]
    for name, value in (("capture_ring_band", ring["band"]), ("capture_ring_vctl_v", ring["vctl"]),
                        ("capture_ring_ghz", ring["f"] / 1e9), ("capture_ring_duty", ring["duty"]),
                        ("capture_ring_runs", ring["runs"]),
                        ("capture_ring_settle_period_early_ps", ring["settle"][0] * 1e12),
                        ("capture_ring_settle_period_late_ps", ring["settle"][1] * 1e12)):
        spice.print_figure(name, value)
    spice.print_figure("prechg_step_up_mv", prechg_steps[0] * 1e3)
    spice.print_figure("prechg_step_dn_mv", prechg_steps[1] * 1e3)
    print(f"model: parameters written to {path}", flush=True)
    wires = lpf_wire_loads(bench.netlist.read_text(), filt)
    extra = {"pump_carry": pump_carry(chain, ch_charges, top), "lpf_cw_n1_f": wires.get("n1", 0.0),
             "lpf_cw_vctl_f": wires.get("vctl", 0.0), "lpf_cw_icp_f": wires.get("icp", 0.0)}
    run_model_step(path, bench.folder, extra)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
