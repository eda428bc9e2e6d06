# Eclap's real-number model

Real-number SystemVerilog models of Eclap's analog blocks (model/*.sv), one model a
block, run with the logic's own RTL (rtl/eclap_ctrl.sv) under Verilator. The models
are event-driven: the reference edges, the divider's output edges and the aid
path's pulses come at their modelled times (1 fs resolution); the loop filter, the
ring's phase and the pumps' charge are advanced on a fixed grid of TICK = 50 ps
(80 points a reference cycle). The 7 GHz ring is not toggled: its phase is a real
number of cycles, and the blocks that need its edges (divider, APD) compute them
from it.

| File | Block | What it computes |
|---|---|---|
| model/eclap_model_pkg.sv | (parameters) | reads the parameter file, holds the values, table look-up |
| model/ring_model.sv | ring | phase in cycles, d(phase)/dt = f_band(vctl); stopped (held high) while ren is low; its first rising edge after ren one ring period after refd, or ring_start_s after it |
| model/div_model.sv | div | counts ring edges from den's rise: the first trigger edge is the ring's N-th rising edge after den (the state at a div edge as standby, analog/div.sp), then every N-th; div rises div_delay_s after each, one ring period wide |
| model/apd_pump_model.sv | apd + pac + pump | the main path's net charge a reference cycle against the ring's offset from refd: G_t(code) x dt x T_ref inside the capture, saturated at q_sat_c (outside the capture q_sat_c with the error's sign; with the ring stopped q_stopped_c), delivered as a current pulse of td_s centred pump_delay_s after refd ("The main path" below); no charge in a cycle whose refd edge finds the hand-over gate's pg low |
| model/aid_model.sv | pfd + dzc + pump2 | a tri-state PFD (div against refd delayed by the divider's replica), held in reset while den is low and released at refd's first fall after den (analog/pfd.sp); the exclusive-pulse dead-zone creator (ue = up2 AND NOT dn2, upd = ue AND ue delayed; dnd alike), with a dead zone of its own on each side and a first width (the output ends aid_w0_s after the lagging edge); aid pump of aid_i_a while aen is high, its switch on from aid_wp_s after its input's rise |
| model/aidgate_model.sv | aidgate | the hand-over gate: an aid pulse (upd or dnd) that lasts gate_w_s in a reference cycle with aen high holds the main pump's pulse of the next cycle (pg low); "The hand-over gate" below |
| model/lpf_model.sv | lpf and prechg's drive | R1-C1, C2, R2-C3 as an exact state update over each tick (matrix exponential), the precharge as a source of prechg_v(code) behind prechg_r_ohm while pen is high; a bench's hand-over of its nodes (scenario bench) |
| model/eclap_model_top.sv | the loop | the blocks and eclap_ctrl joined as analog/eclap.sp joins them; reference source (periodic, or the transistor bench's edges in scenario bench); per-cycle phase error |
| model/run_model.py | | builds and runs the model with the RTL for one parameter file and one channel |

Assertions (each prints `ASSERT name: ...` and counts as a failure): `vctl_window`
(the control voltage outside [vctl_min_v, vctl_max_v] while the ring runs and the
precharge is off), `code_range` (m outside 20..28 while the divider runs; a table
look-up outside its code range; with ring_band_only or gt_code_only, a band asked while
the ring runs or a gain code in use whose values the set does not give), `both_sides`
(upd rising while dnd is high or dnd while upd is, which the exclusive-pulse creator of
analog/dzc.sp never gives: the model computes each side from up2 and dn2 on its own, as
the circuit's two sides do, so that a wrong side can trip it; or a main pump pulse still
running at the next refd edge, which a pulse placed wrong or a bench's reference period
shorter than the pulse's end gives; tests/test_faults.py applies a planted bug of each
kind, tests/faults/*.patch, to a copy of model/ and shows the assertion fire),
`param` (a parameter missing,
repeated, unknown or out of its range; a garbled input file of scenario bench),
`handover` (scenario bench: a hand-over that the ring can't take, below).

## Parameter file: format (stable)

Plain text, one parameter a line: `name value`, the value a number in SI units
(seconds, volts, hertz, amperes, ohms, farads, coulombs, A/s), as read by C's
`strtod`. `#` starts a comment; blank lines are ignored. Names are lower case; an
index is part of the name (`ring_f_hz_3_2`). Every name below marked "required"
must appear exactly once; an unknown or repeated name, a missing required name or a
value that is not a number is an error, and the model does not run. Another
bench writes this file from block simulations at each corner: the names, units and
meanings below are the interface, and they change only by adding optional names or
by making a required name optional (window_early_s and window_late_s, once required,
are now optional and not read: "The main path" below; q_sat_c, capture_early_s and
capture_late_s are required only without the main path's charge table, and
prechg_v_<p> only for a code in use while pen is high).

| Name | Unit | Required | Meaning |
|---|---|---|---|
| `ring_points` | - | yes | K, the number of control voltages in the ring's table (2 to 9) |
| `ring_vctl_v_<k>` | V | yes, k = 0..K-1 | the table's control voltages, strictly increasing |
| `ring_f_hz_<b>_<k>` | Hz | yes, b = 0..15, k = 0..K-1 (with ring_band_only B: b = B only, every other band absent) | ring frequency in band b at ring_vctl_v_k (with its real loads); linear between points, extended by the end segments' slopes outside |
| `ring_band_only` | - | no | B (0 to 15, whole): only band B's ring_f_hz_B_k are given, the others absent (a set measured in the one band a bench runs); another band asked while the ring runs is an assertion (code_range) |
| `vctl_min_v`, `vctl_max_v` | V | yes | the control window that the pump can hold |
| `gt_a_per_s_<c>` | A/s | yes, c = 0..31 (with gt_code_only C: c = C only, every other code absent) | G_t at gain code c: d(average pump current)/d(dt), dt = ring edge minus refd |
| `gt_code_only` | - | no | C (0 to 31, whole): only gt_a_per_s_C is given, the others absent; another gain code in use (at a refd edge with the ring running) is an assertion (code_range) |
| `gt_scale`, `gt_scale_ch<N>` | - | no (1) | multiplies every G_t (and the charge table's charge); per channel (below) |
| `q_sat_c` | C | yes without the charge table (with it: not read) | the largest net charge of the main pump in one reference cycle, up (and down, unless q_sat_dn_c is given) |
| `q_sat_dn_c` | C | no (q_sat_c) | the down side's saturated charge (its magnitude), for sets without the charge table |
| `capture_early_s`, `capture_late_s` (and `_ch<N>`) | s | yes without the charge table (with it: not read) | the capture edges: ring edges from capture_early_s (negative, before refd) to capture_late_s after refd give the linear response; per channel (below) |
| `lock_offset_s` | s | no (0) | without the charge table: the main path's charge inside the capture is G_t(c) x (dt - lock_offset) x T_ref, the static offset that the transistors hold (at every code unless lock_offset_s_<c> is given); must lie inside the capture |
| `lock_offset_s_<c>` | s | no (lock_offset_s) | the same at gain code c = 0..31 |
| `qmain_code` | - | no (with the table: yes) | C (0 to 31): the gain code at which the charge table was measured |
| `qmain_points` | - | no (with the table: yes) | K (2 to 64): the table's points |
| `qmain_dt_s_<k>` | s | with the table, k = 0..K-1 | the offsets (ring edge minus refd), strictly increasing |
| `qmain_c_<k>` | C | with the table, k = 0..K-1 | the main pump's net charge into icp in one reference cycle at that offset (+ sourcing); qmain_c_0 < 0 < qmain_c_<K-1> (the ends with the error's sign) |
| `q_stopped_c` (and `_ch<N>`) | C | no (the former rule: +q_sat_c, or the charge table's late end) | the main path's net charge into icp in one reference cycle with the ring stopped (ren low: no ring edge, the ring node where the ring cell holds it, high), measured at gain code q_stopped_code and at the channel's control voltage, either sign (+ sourcing); its magnitude below 100 fC; per channel (below); "The main path" below |
| `q_stopped_code` | - | with q_stopped_c (and only with it) | C (0 to 31): the gain code at which q_stopped_c was measured; with gt_code_only the same code |
| `window_early_s`, `window_late_s` | s | no (not read) | accepted so that sets written while they were required stay valid; the model reads neither and checks only that each is a number ("The main path") |
| `pump_delay_s` (and `_ch<N>`) | s | yes | the pump pulse's centre after refd; per channel (below) |
| `td_s` (and `_ch<N>`) | s | yes | the pump pulse's width T_d; per channel (below) |
| `dead_zone_s` | s | yes | the aid path's dead zone as an offset (the divider's trigger ring edge minus refd): upd passes for offsets above +dead_zone_s, each as wide as the offset's excess; dnd below -dead_zone_s too unless dead_zone_dn_s is given; must exceed pfd_offset_s (see "The aid path") |
| `dead_zone_dn_s` | s | no (dead_zone_s) | the down side's dead zone: dnd passes for offsets below -dead_zone_dn_s, as wide as the excess; must exceed -pfd_offset_s |
| `aid_i_a` | A | yes | the aid pump's current, sourced on upd, sunk on dnd, while aen is high |
| `aid_w0_s` | s | no (0) | the dead-zone creator's first width, up side: a passing upd is aid_w0_s + (o - dead_zone_s) wide, ending aid_w0_s after dn2's rise (the lag path), or at the PFD's reset if that comes first; the dead zone does not move; 0 to 1 ns. Bench model: the mean of width less excess over the rows 20 ps or more past the dead zone ("The aid path") |
| `aid_w0_dn_s` | s | no (aid_w0_s) | the same for dnd, ending after up2's rise |
| `aid_wp_s` | s | no (0) | the aid pump's lost width, up side: its switch goes on aid_wp_s after upd's rise if upd is still high, off at its fall, so a pulse w wide sources aid_i_a x max(0, w - aid_wp_s); 0 to 1 ns. Bench model: the zero of the charge-against-width line through the rows that move 0.1 fC or more within 3 ps of the narrowest such ("The aid path") |
| `aid_wp_dn_s` | s | no (aid_wp_s) | the same for dnd (sinking) |
| `gate_w_s` | s | no (0) | the hand-over gate's catch width for upd: the catcher is set only by an upd that has stayed high gate_w_s, with aen high and outside the clear window; 0 to 1 ns. Bench model: midway between the widest upd that did not set the gate and the narrowest that did ("The hand-over gate") |
| `gate_w_dn_s` | s | no (gate_w_s) | the same for dnd |
| `prechg_v_<p>` | V | no, p = 0..15 | the precharge level at code p; a code without one while pen is high (its rise or a change of code) is an assertion (param) |
| `div_delay_s` (and `_ch<N>`) | s | yes | the divider's delay from its trigger ring edge to div's rise (the aid PFD's replica delays refd as much); per channel (below) |
| `<name>_ch<N>` | as name | no | a per-channel value, N = 20..28, of div_delay_s, capture_early_s, capture_late_s, td_s, pump_delay_s, gt_scale, ring_start_s and q_stopped_c: the model takes name_chN at its channel (+chan) if given, else the linear interpolation in N between the nearest given channels on each side, else the end one given (the nearest on the one side that has one), else name; each must meet name's own bounds |
| `r1_ohm`, `c1_f`, `c2_f`, `r2_ohm`, `c3_f` | ohm, F | yes | the loop filter: icp -R1- C1 to vss, C2 from icp to vss, icp -R2- vctl, C3 from vctl to vss |
| `prechg_r_ohm` | ohm | no (6.0e3) | the precharge's source resistance into icp while pen is high |
| `ring_start_s` | s | no (one ring period) | the ring's first rising edge after ren rises on a ref_buf edge, measured from refd; without it, one ring period at the frequency the ring starts at |
| `apd_outside_up` | - | no (0; with the charge table: not read) | 0: a ring edge outside the capture, on either side and as far as half a ring period, gives the saturated charge with the error's sign (today's APD); 1: +q_sat_c whichever side it is on (the first APD) |
| `pfd_offset_s` | s | no (1.7e-12) | the offset (trigger ring edge minus refd) at which the aid PFD's up2 and dn2 are equally wide |
| `pfd_rst_s` | s | no (46.4e-12) | the aid PFD's reset width t_rst (the width of up2 and dn2 when their edges coincide) |
| `vctl_init_v` | V | no (0) | every filter node's voltage at the start (power-up) |
| `refd_delay_s` | s | no (55e-12) | refd's delay after ref_buf (the window generator's first cell); the logic is clocked by ref_buf, the detectors compare with refd |
| `pfd_reset_by_aen` | - | no (0) | 0: the aid PFD is held in reset while den is low (analog/pfd.sp's en port, joined to den at the top); 1: also while aen is low, so that in lock (aen low) upd and dnd stay low and only the div count watches for a loss of lock |

Defaults of the optional names: prechg_r_ohm from the settling of the precharge
given in analog/prechg.sp's header (code 0 from 0.5 V into 11 pF in 265 ns at tt,
schematic, bench bias): a source resistance of about 6 kohm; ring_start_s one
ring period, the circuit's own start: analog/ring.sp holds the stopped ring high, so
after ren it falls once and then rises, about a period later, and with the divider's
first count of N (analog/div.sp) its N-th edge comes near refd(k+1) (bench loop's
natural_start_ps, the divider's trigger edge against that refd edge with the ring
within 0.02 % of N x 250 MHz: -43.8 to +25.5 ps over CI's six runs of commit 9b69b28,
schematic; the model's default gives 0 at that frequency); until commit efc4f2f the
default was 30 ps, the start of a former transistor loop bench, which with a first
count of N puts the trigger edge a ring period less 30 ps before refd(k+1)
(docs/failures/model-div-first-count.md); refd_delay_s the
window generator's timing plan (about 55 ps, docs/design.md); pfd_rst_s and
pfd_offset_s the aid PFD's t_rst and balance point at tt in analog/pfd.sp's header
(bench aidzone, schematic: 46.4 ps and +1.7 ps); apd_outside_up the behaviour of
today's APD (analog/apd.sp: for a ring edge outside the capture its output has the
error's sign). Bench model measures and writes each of them at each corner
(benches/model.py): prechg_r_ohm the largest over the codes of the level's change
between DC loads of 2 uA drawn from and fed into the node, over their difference;
ring_start_s the first rising edge after ren of the loop's ring at 7.0 GHz in its
capture stage (from its settled state, ren 31 ps after its ref_buf edge as bench loop's
logic raises it), less refd's delay after ref_buf; refd_delay_s, pfd_rst_s,
pfd_offset_s and apd_outside_up from its timing, aid and chain stages. So the defaults
serve hand-written sets only. aid_w0_s, aid_wp_s and gate_w_s (and their _dn_ names)
default to 0, the model before them: a passing pulse as wide as the offset's excess, the
aid pump on for the whole pulse, the gate set by any pulse; the sets of tests/cases carry
none of them and run as before. The synthetic sets of tests/cases write out
the first APD's and PFD's values (apd_outside_up 1, pfd_rst_s 45 ps, pfd_offset_s 0)
that they were made for, except repaired_apd (apd_outside_up 0) and bench_tt28 (today's
APD and aid path at tt as bench model's run m3 measured them, rounded, and vctl_init_v at
the control voltage of N = 28 in band 6, for scenario bench), bench_ss28 and bench_ff28
(today's aid path at ss and ff from analog/dzc.sp's and pump2.sp's Figures, apd_outside_up
0, the other parameters from ss_slow and ff_fast: tests/cases/make_cases.py names each
source); they still carry the window lines, which the model does not read.

Conventions: dt > 0 means the ring is late (the APD's up, the frequency must
rise); the pump sources current into icp for dt > 0; the ring's frequency rises
with vctl; band 0 is the fastest. The logic is clocked by ref_buf; the APD and the
aid PFD compare with refd, refd_delay_s later; den and ren rise on ref_buf edges, and
the divider's first trigger edge is the ring's N-th rising edge after den. The reference is
250 MHz (T_ref = 4 ns).

Test sets that the project writes itself lie in tests/cases/*.params; they are
synthetic (written from the blocks' header figures to span the corners' spread),
not the output of a block bench.

## Timing inside the model

Each block reads the others' values as they stood at the last edge of the grid:
the ring takes vctl from the filter's last step (half a tick, 25 ps, earlier), the
filter takes the pumps' charge up to the instant of its step (exact, since each
pump publishes the charge it has delivered as a function of time). The pump pulse's
position inside a tick is lost (a smear of at most 50 ps against its 1.04 ns width
and the 0.8 ns delay); the lags of one tick (50 ps) and half a tick (25 ps) cost
0.14 degree of phase at 5 MHz.

The aid PFD is held in reset while den is low (the divider is stopped) and released at
the first falling edge of refd after den rose, as analog/pfd.sp's release latches do at
the top (en joined to den); with pfd_reset_by_aen = 1 also while aen is low (not the
circuit's wiring). The divider starts from its standby state, the state at a div edge
(analog/div.sp): its first trigger edge is the ring's N-th rising edge after den, then
every N-th. The logic raises ren and den together on ref_buf edge k (the end of
S_RESTART, rtl/eclap_seq.sv); the ring's first rising edge comes one ring period after
refd(k) (ring_start_s's default), so the N-th comes near refd(k+1), which the released
PFD pairs with it; refd(k) passes unpaired. The logic raises aen only once it has
counted that edge (state S_ARM), which the scenarios other than basic check
(aen_after_div). In the model den rises on the ref_buf edge itself, in the circuit 10 to
30 ps after it through the logic's flop and bridges: a ring edge in between is the first
count in the model and not in the circuit. Two consequences of the first count of N show
in the model's runs (docs/failures/logic-realign-first-count.md): the trigger edge lies
N x T_start - T_ref after refd(k+1), 40 ps for each percent the starting ring is slow of
N x 250 MHz, so a start more than about 1.8 % off at 7 GHz (half a ring period in 4 ns)
puts it on another ring edge than the one nearest refd(k+1); and a divider restarted
alone while the ring runs (S_REALIGN, a loss of lock in S_LOCK) counts first the ring
edge that refd(k) meets, so that near lock its trigger edge is the ring edge one period
before the one nearest refd(k+1): the realign sets up the slip it is meant to remove.
Until commit efc4f2f the model's divider gave its first edge on the first ring edge
after den (a first count of one) and its PFD was released at den
(docs/failures/model-div-first-count.md).
The default keeps upd and dnd watching in lock (figures from
the model with the first dead-zone creator, not re-run since): with
pfd_reset_by_aen = 1 (tests/cases/tt_nominal.params with that line added, N = 20,
scenario full, model) the 2 % step of the ring's frequency was found by the div count
alone, 1.84 us after the step, and vctl had left the control window (0.5004 V, an
assertion) before the relock; with the default (bench logic, the same set) it was
found in 0.05 us.

The grid's size does not show in the figures: with TICK_PS = 20 ps in place of 50 ps,
tests/cases/tt_nominal.params at N = 28, ss_slow.params and high_kvco.params at
N = 20 gave the same coldstart_us and relock_us to the reference cycle (model,
model/run_model.py on a copy of the tree with the one constant changed).

## The main path

model/apd_pump_model.sv takes, at each refd edge, dt = the ring's rising edge nearest
refd minus refd, so that -T/2 < dt <= T/2 with T the ring's period at that moment
(the charge itself is eclap_model_pkg's q_main). Without the charge table: inside the
capture (capture_early_s to capture_late_s) the charge is G_t(g) x (dt - lock_offset(g))
x T_ref, clamped at +q_sat_c and -q_sat_dn_c; outside it, with apd_outside_up = 0, the
saturated charge with the sign of dt on either side (+q_sat_c late, -q_sat_dn_c early);
with the ring stopped, the stopped ring's charge (below). G_t(g) is gt_a_per_s_<g> times
gt_scale at the channel.
With the charge table (qmain_code C, qmain_points K, qmain_dt_s_<k>, qmain_c_<k>, a
bench's measurement of the main path at one gain code): the charge is the table's at
the cycle's dt, linear between its points and its end values beyond its ends, times
G_t(g) / G_t(C) at another code g and times gt_scale at the channel, delivered as the
same pulse (td_s wide, centred pump_delay_s after refd); with the ring stopped, the
stopped ring's charge (below). The assumption at another code: the charge's shape over dt (its
capture, saturation and zero crossing) is the measured code's, and only its size
follows G_t, as the PAC's gain code scales the pump's amplitudes (analog/pac.sp); the
table's zero crossing is then the lock offset at every code. q_sat_c, q_sat_dn_c, the
capture, lock_offset_s* and apd_outside_up are not read with the table (each, if given,
must still be a number of its own sign). The per-channel values (div_delay_s, the
capture, td_s, pump_delay_s, gt_scale) are resolved at the channel when the file is
read; a tool that runs the model without a channel (the block benches of tests/) gets
each name itself.

The stopped ring. While ren is low (S_RESTART, S_REALIGN, standby, a bypass start's
S_PREACQ, S_ERR) analog/ring.sp holds its node high (stage 1 is NAND(ring, ren)), so the
APD finds the ring high at refd and no edge: it answers as for an early edge, from its
side x (dn), not with the table's late end. With q_stopped_c the model gives every
reference cycle without a ring edge Q = q_stopped_c at the channel (its per-channel value)
x G_t(g) / G_t(q_stopped_code), gt_scale not applied (the value is measured at the
channel's own control voltage); with gt_code_only, q_stopped_c at every code (as the
table, above). The scale by G_t is the assumption of the table at another code: the
PAC's code scales the pump's amplitudes. Without q_stopped_c (sets written before it) a
stopped cycle keeps the former rule, +q_sat_c or the table's late end. Bench model
writes q_stopped_c, q_stopped_c_ch20, q_stopped_c_ch28 and q_stopped_code 16 from one
cycle more at the end of its chains (benches/model.py, stage_ring_chain): the ring
cell's ren falls 0.2 ns after the last running cycle's pump pulse, some 2.5 ns before
that cycle's refd, the rest of the deck as in the chain, and the pump fed that cycle's
held levels gives its settled charge with icp at the channel's control voltage; bench
loop does the same at its gain code and control voltage (benches/loop.py,
main_path_chain; loop_realnum writes q_stopped_c and q_stopped_code). Measured (bench
model, runs build/signoff/model24b_C on commit 2ca2a8b, schematic): at code 16, N = 28
/ N = 20, -1.537 / -1.531 fC at tt, -2.000 / -1.997 at ss, -0.907 / -0.884 at ff, dn
alone (58, 79 and 45 ps), the ring node at the supply. Not modelled: the
model stops the ring at ren's fall on the ref_buf edge, so the refd edge of that same
cycle already finds no edge; in the circuit ren falls some 31 ps after ref_buf and a ring
that is low then completes its rising edge (stage 1's NAND is already high), so near
lock that refd edge can still meet a ring edge (one cycle a stop; not measured).

Why the model has no window. Today's APD (analog/apd.sp) follows ring edges inside its
aperture, which is win delayed by four gates (wc closes its inputs), so it runs a little
past win's fall; inside the aperture but outside the capture both PFD sides set and the
longer pulse is on the error's side; an early edge before the aperture gives dn through
side x, a late one after it up alone. Bench apd found no wrong-sign point over a whole
ring period at its 10 ps steps (analog/apd.sp's header: runs build/signoff/apd_tt28,
apd_ff28, apd_ss28, apd_tt20; schematic). So the sign outside the capture does not
depend on where the aperture ends, and with one saturated charge for every point outside
the capture the aperture changes nothing the model computes. The first model gave
+q_sat_c for a ring edge before win's opening (up, the wrong sign for today's APD: the
circuit gives dn, e.g. at -46.8 ps at ff dn 64.6 ps and no up, in the capture stage of
`signoff sim signoff/eclap.toml model --corner ff -j 1 --out build/signoff/model_ff`,
commit 7d95209, schematic) and checked that win held the capture, which is not a
property of today's APD: at ff the capture's late edge lay 0.6 ps past win's fall
(docs/failures/model-capture-past-window-ff.md). Both went. The one check on the capture
that states a property of the circuit stays: it holds refd (capture_early_s < 0 <
capture_late_s), where the loop locks. Bench model no longer writes the window; it
prints win's edges as figures only (win_open_ps, win_close_ps).

Not modelled. At tt, in bench model's own one-cycle capture deck (run
build/signoff/model_tt4 on commit 61e36d9 and diagnostic runs of its deck; schematic), a
ring edge in a band of at most 2.2 ps about -50 ps (4 ps before win opens) gave up
alone, 105.9 ps, the wrong sign, and from there to about -53 ps the right sign with only
10 to 14 ps of net width: a race of the ring side's arming with the window's opening
(docs/failures/apd-opening-race-up-alone-tt.md; none found at ff). The model gives
-q_sat_c there, the APD's designed output; bench model prints such runs
(capture_wrong_sign_runs). The circuit's sign turns where the ring's falling edge meets
refd, a few ps before T/2 (bench apd, tt, N = 28, run build/signoff/apd_tt28: between
+60 and +70 ps, T/2 = 71.6 ps), so for dt a few ps below +T/2 the circuit gives dn where
the model gives up; the charge outside the capture is one q_sat_c, while the circuit's
differs between the sides and between inside and outside the aperture (bench model
writes both sides' saturated charges at gain code 16, q_sat_c from a late ring edge and
q_sat_dn_c from an early one, and prints them as q_sat_hi_fc and q_sat_lo_fc). Known answers: tests/test_apd_model.py with tests/apd_tb.sv.

`edge_seen` (an output of the model) is high while the ring runs: dt_ps is then the
offset of its nearest edge; the top counts a cycle as within 10 ps only with it high.

## The aid path

model/aid_model.sv follows analog/pfd.sp and dzc.sp. With o the offset (the
divider's trigger ring edge minus refd): up2 rises div_delay_s + pfd_offset_s after
refd (the reference through the PFD's replica of the divider), dn2 at div's rise,
div_delay_s after the trigger edge; so the leading side rises o - pfd_offset_s (up2)
or pfd_offset_s - o (dn2) before the other, and both clear pfd_rst_s after the
lagging one. A rising edge on a side already set does nothing. The dead-zone creator
takes the exclusive parts ue = up2 AND NOT dn2 and de = dn2 AND NOT up2, which last
from the leading edge to the lagging one whatever pfd_rst_s is, and passes each
beyond a delay: upd = ue AND (ue delayed by d_up), dnd = de AND (de delayed by d_dn),
rising d_up (d_dn) after ue (de) and falling with it. Each side takes up2 and dn2 itself
and the two share no state, as in the circuit; a correct pair is never high together,
and both_sides watches every rise. The aid pump sources on upd and sinks on dnd (no net
current with both).

dead_zone_s and dead_zone_dn_s mean what bench model measures (benches/model.py,
stage_aid): the offset magnitude at which upd (dnd) first passes, about refd, not about
the PFD's balance point; the bench writes both sides (the creator of analog/dzc.sp
gives them unequal, the early side wider: the loop's lock point lies a few ps early).
So the delays are d_up = dead_zone_s - pfd_offset_s and d_dn = dead_zone_dn_s +
pfd_offset_s: upd passes for o > dead_zone_s, o - dead_zone_s wide, and dnd for
o < -dead_zone_dn_s, -o - dead_zone_dn_s wide, whatever pfd_offset_s and pfd_rst_s are
(known answers in tests/test_aid_model.py, with tests/aid_tb.sv).

The circuit's pulses are wider than that past the edge (docs/failures/
model-aid-creator-width.md): each side's exclusive part takes the lagging input through
its lag path (three inverters), and a pulse that passes reaches vdd/2 only some ps wide.
With aid_w0_s (aid_w0_dn_s) the model's output still rises d_up (d_dn) after the
exclusive part if that is still high, so the dead zone does not move, and falls aid_w0
after the lagging edge (dn2's rise for upd, up2's for dnd), at once if the PFD's reset
comes first: a passing pulse is aid_w0 + (|o| - dead zone) wide. The aid pump's switch
goes on aid_wp_s (aid_wp_dn_s) after its input's rise if the input is still high and off
at its fall, so a pulse w wide moves aid_i_a x max(0, w - aid_wp) (the circuit's switch
drive does not turn on for the narrowest pulses). Bench model measures each side from
its aid deck (benches/model.py, stage_aid: the aid PFD, the creator with the top's loads
on upd and dnd, the two pulse stretchers and the hand-over gate on a clock of its own,
the aid pump into icp held at 0.35 V): aid_w0 the mean of width less the excess over the
measured dead zone over the rows 20 ps or more past it; aid_wp the zero of the line of
charge against width through the rows that move 0.1 fC or more, from the narrowest such
to 3 ps wider. The circuit's charge rises faster than aid_i_a x width just past its
onset and joins the line of its current further out (docs/failures/
model-aid-pump-onset.md), so the model's aid_i_a x (w - aid_wp) has the circuit's onset
and less than its charge far out, by aid_i_a x (aid_wp - the far line's zero); bench
model prints both lines' zeros beside aid_wp (aid_q_zero_far_up_ps, aid_q_zero_all_up_ps
and the _dn_ ones). Near the edge the circuit's pulses are narrower than aid_w0 + excess
(aid_w0 is measured far out), so the model's pulses reach a given width at a smaller
offset than the circuit's: bench model prints the offset at which each side first moves
clear charge and first holds the gate, in the circuit (aid_onset_up_ps,
gate_onset_up_ps) and in the model on the parameters it wrote (aid_onset_model_up_ps,
gate_onset_model_up_ps). A set without
dead_zone_dn_s has one dead zone on both sides, as the sets of tests/cases do. The first creator ANDed up2 with itself delayed by dead_zone_s +
pfd_rst_s: its upd passed for o > dead_zone_s + pfd_offset_s (the balance point's
offset dropped), and an edge on a side already set restarted the reset's delay, which
let both outputs rise (docs/failures/model-aid-reset-restarted.md).

## The hand-over gate

model/aidgate_model.sv follows analog/aidgate.sp: a catcher is set by an upd (dnd)
that has stayed high for gate_w_s (gate_w_dn_s; default 0: at its rise) while aen is
high, outside the clear window (a pulse that has lasted its width by the window's end
sets it then), and cleared while aen is low and
in the clear window from each rise of ref_buf to the rise of refd (refd_delay_s later);
a latch, transparent while ref_buf is low and holding while it is high, gives
pg = NOT (caught AND aen). model/apd_pump_model.sv delivers no charge in a cycle whose
refd edge finds pg low (the circuit's wingen then starts no pump pulse: ps =
NAND3(k1, NOT k5, pg)). So an aid pulse between two rises of ref_buf holds the main
pump's pulse of the next reference cycle; a dnd that spans a clear window (div leading
refd by more than refd_delay_s plus the replica's delay) holds two; with aen low nothing
is held, from the next fall of ref_buf on. The model's aid pulses come at the times of
"The aid path" above, after refd, so a cycle's own pump pulse is never held by its own
aid pulse, as in the circuit. The circuit's catcher needs some ps of pulse (its set
devices against the keeper); the width filter at its inputs puts it at 20.8 to 35.2 ps
over the corners (bench pstretch, analog/aidgate.sp's Figures). Bench model measures each side's gate_w in its aid deck, the gate's
ref_buf a clock of its own rising 300 ps before each cycle's reference edge (the clear
window) and falling 650 ps after it, past every aid pulse, pg read 1.2 ns after the
edge: midway between the widest pulse after which pg stayed high and the narrowest
after which it was low, bracketed to about 1 ps of width by extra offsets where the
creator's pulses allow (gate_w_up_below_ps, gate_w_up_above_ps; where every pulse that
passes sets the gate, the low end is 0). Known answers: tests/test_aidgate_model.py with
tests/aidgate_tb.sv, and the hold in tests/test_apd_model.py. The pulses injected into
the logic's upd input (scenarios acqmax and realign) do not reach the gate, as they do
not reach the aid pump.

## Scenarios of model/eclap_model_top.sv

`+scenario=basic` (model/run_model.py): reset, cold start (band search, trim,
acquisition), lock held 3 us, standby 2 us, wake, lock held 3 us.
`+scenario=full` (benches/logic.py): the same, with the logic's checks, a 20 ps
reference phase step, then bench loop's 30 ps step, which the loop must track in lock
(no lol, no realign or re-arm, ren and den high throughout), a step 20 ps past the
aid path's dead zone (aid pulses, no restart, lock at the end), a register test (KCNT,
the realign count, LOCK_WIN and PRE_ACQ), a loss of lock (the ring's frequency stepped
by 2 %: lol and a re-arm, with no restart until the relock), a stopped divider in lock
(div held low until den falls: the count test's lol and restart before aen rises, then
the relock), a stopped divider in the ordinary acquisition after that restart (the
stall test's restart within DIV_STALL + 3 cycles), a start with CTRL.bypass and
short PRE_ACQ (8) and LOCK_WIN (16) (ring and divider stopped until S_RESTART ends, the
codes of the *_SET registers), a bypass start with CTRL.hold (pen low from the start
to lock; the filter's charge moved only by the main path's charge of the stopped
cycles), the band, gain and precharge overrides (b, g, p one ref_buf edge after the
OVR write), and a calibration started with PRE_TIME 16. `+scenario=calerr` (with
`+expect_err=reach` or `kcnt`, the cause the run must find): a calibration that can't
succeed, standby in S_ERR (pen low, S_ERR kept), then the way out of S_ERR by a CHAN
write. `+scenario=acqmax` and `+scenario=realign`: pulses injected into the logic's
upd input only (60 ps wide, 300 ps after refd; the aid pump does not see them) every
16 cycles, or every cycle, from the first acquisition on, so that the acquisition ends
in S_ERR by ACQ_MAX or by the realign bound; standby in S_ERR; then the way out by
CTRL.recal or a CHAN write, and a lock. `+scenario=lolcount`: after the cold start's
lock, the same pulses in lock until the logic sees a loss of lock, then none until it
relocks; then lock held until REALIGNS reads 0 (one less each 256-cycle window); then
losses again and again, each a re-arm with ring and divider running, until a loss finds
the events spent (S_ERR); standby in S_ERR; the way out by a CHAN write, and a lock. In
every scenario but basic and bench, REALIGNS is checked in every cycle against the
events (S_REALIGN entries and re-arms from S_LOCK) since the latest S_RESTART, less one
for each 256-cycle window of lock with the div count exact. The realigns_NAME figures are read at each lock.

`+scenario=bench` (model/run_model.py's run_bench): the model run as the transistor loop
bench (benches/loop.py with benches/loop_logic.py) runs the transistors, so that the two
can be compared cycle by cycle; it runs no check of its own beyond the assertions.
`+params=F +chan=N` as ever (the channel picks the per-channel values; the bench's own
CHAN write sets the logic's); `+refs=FILE`: one ref_buf rising edge a line, its time in
ps (the bench measures them on the transistors), increasing, 2 to 8 ns apart; ref_buf
falls half way to the next rise, refd follows each ref_buf edge by refd_delay_s, and the
run ends half a reference period after the last rise. `+writes=FILE`: a first line
`rst_ps X` (rst_n rises at X ps, before the rise ahead of the first write), then one
write a line, `EDGE ADDR DATA` (decimal; EDGE counted from 0, the first line of +refs,
at least 1 and increasing): reg_we = 1, reg_addr and reg_wdata stand from half way
between rises EDGE - 1 and EDGE to half way between EDGE and EDGE + 1 (half a reference
period after EDGE for the last rise), so that rise EDGE takes the write; between writes
reg_we is 0 and reg_addr STATUS, as benches/loop_logic.py's bus_sources drives the
logic on the transistors. `+handover=FILE` (optional): one line `t_ps T icp_v A n1_v B
vctl_v C next_edge_ps E`: at T (the bench picks a quiet instant half way between two
refd edges) the filter's nodes are set to icp = A, v1 (the R1-C1 node) = B and vctl =
C (lpf_model.sv: the model's own state at T is its last step advanced exactly to T),
and 1 fs later the ring's phase is moved by less than half a cycle so that its next
rising edge comes at E, at the frequency of the new vctl: the edge that comes at E is
the model's own edge nearest E and keeps its label, so the divider's count and the APD
see no edge added or lost (ring_model.sv; div_model.sv asserts `handover` if the move
crosses a trigger label, and ring_model.sv if E is not after T, is a period or more
after it, or the ring is not running). At N even, half way between refd edges lies a
whole number of ring periods from refd, so near lock the model's own edge there may be
just before T, and the edge moved to E the one that came just before it. Printed:
`FIG ren_edge = K` (the ref_buf rise, counted from 0, on which ren first rose; missing
if it never rose), `FIG ren_rises`, and with a hand-over `FIG handover_shift_ps` (how
far the moved edge came from its own time at the model's own frequency, positive later),
`FIG handover_state` (the sequencer's state code at T, as the trace prints it) and the
model's own filter voltages at T just before the overwrite (`handover_model_icp_v`,
`handover_model_n1_v`, `handover_model_vctl_v`); then the END line.

Output lines: `FIG name = value` (band, gain, prechg, kvco_count, vctl_locked_v,
cal_err, and realigns_NAME, the realigns of each acquisition read through register
KCNT_HI [7:4] at its lock: cold, wake, lol, divstop, bypass, hold, recal, exit, acqmax,
realign, lolcount), `EVENT name
t_ns` (release, lock, cold_end, step, step_end, wake, relock,
wake_end: the moments between which the settling times are taken), `CHECK name
PASS|FAIL detail`, `ASSERT name: ...`, and last `END assertions = N fails = M`.
`+trace=FILE` writes one line a reference cycle, 1 fs after refd's rise, 16 columns:
t_ns (that instant), dt_ps (the ring's rising edge nearest refd minus refd; 0 while ren
is low), vctl_v, state (u_ctrl.u_seq's state code, S_IDLE 0 to S_ARM 15 as
rtl/eclap_pkg.sv numbers them), lock, ren, b, g, p, f_ghz (the ring's frequency then),
updnd (two digits: upd and dnd at that instant), refd_ps (the cycle's refd rising edge,
ps), aen, edge_seen (1 if the ring was running at that refd edge, so that dt_ps is its
offset; 0 also in the cycle in which a started ring has not yet risen), icp_v and v1_v
(the filter's icp and R1-C1 nodes). The first six columns are those that
model/run_model.py's read_trace reads; read_bench_trace reads all of them. `+dbg_from_ns=A +dbg_to_ns=B` prints the aid
path's edges and the logic's count windows between A and B ns.

## run_model.py

    python3 model/run_model.py PARAMS CHANNEL [--build DIR] [--trace FILE] [--step PS]

builds the model and the RTL with Verilator in DIR (default: a new temporary
folder, removed afterwards; nothing is cached), runs scenario basic at channel
CHANNEL (20 to 28), and prints `name = value` lines. `python3 model/run_model.py
tests/cases/tt_nominal.params 24` took 55 s in all on a shared machine, nearly all of
it the build; a run of the built model takes about 1.5 s.

| Name | Meaning |
|---|---|
| `coldstart_us` | reset release to the later of the logic's lock and the moment from which the phase error stays within 10 ps in every reference cycle to the end of the 3 us watched after lock |
| `relock_us` | wake (the ref_buf edge of the register write that ends standby) to the later of the logic's lock after wake and the moment from which the phase error stays within 10 ps, likewise |
| `band`, `gain`, `prechg` | the band, gain and precharge codes that the logic chose (kept for wake) |
| `kvco_count` | the trim's count difference dC between its two precharge codes (K_VCO x 0.14 V x 256 / (N x 250 MHz) at typical: the chord from precharge code 7 to 14) |
| `cal_err`, `assertions` | the logic's cal_err and the number of failed model assertions: both 0 when figures are printed |
| `step_settle_ns` | with --step PS only: a reference phase step of PS ps (every later reference edge PS ps later) after the cold start's watched span; the time from the step after which the phase error stays within 10 % of PS of its final value (the mean over the last 1 us of a 3 us span) |

`run_bench(params, chan, refs_ps, writes, rst_ps, handover=None, folder=None, exe=None)`
runs scenario bench: refs_ps the ref_buf rises (ps), writes a list of (edge, address,
data), rst_ps rst_n's rise, handover None or a dict of t_ps, icp_v, n1_v, vctl_v and
next_edge_ps; it checks and writes the files into folder (a temporary one when None),
runs exe (build() once and pass it; built into the folder when None) and returns the
figures (a dict) and the trace's rows (read_bench_trace: one dict a reference cycle,
keyed by the columns above, updnd as upd and dnd). It raises ModelError on an input it
would not write, a non-zero exit, an ASSERT line, an END line missing or with
assertions, a missing figure or a garbled trace line. Known answers in
tests/test_model_bench.py (the set tests/cases/bench_tt28.params with bench loop's
preset writes: ren on rise 13, a locked trace, a hand-over that sets the filter and the
edge where asked, a 30 ps reference step that shows in dt within 1 ps).

The settling times are computed in Python from the trace and the EVENT lines
(run_model.settle_ns and settling, with tests in tests/test_run_model.py). The run
exits non-zero and prints no figure when the build or the run fails, when an
assertion failed (a parameter file that is garbled or incomplete among them), when
the logic set cal_err, when lock or relock was not reached, or when the phase error
is not within 10 ps at the end of a watched span. Every figure it prints comes from
the model, not from the schematic. Other scripts may import run(), figures_of() and
the functions above.

## Which model makes which row

| Row | Model | Bench that runs it, with its parameters |
|---|---|---|
| bandwidth, phase_margin | the sampled linear loop model (model/loop_gain.py) at the gain code that the trim picks | bench model (benches/model.py): its parameter file at the corner, every channel 20 to 28 |
| relock, cold_start | this real-number model with the logic's RTL (scenario basic) | bench model: its parameter file at the corner (model_params.txt), every channel |
| model_agreement | this real-number model with the logic's RTL (scenario bench), against the transistor loop | bench loop (benches/loop.py, benches/loop_realnum.py): a parameter set that bench loop measures at its own corner, channel and gain code (one band, one code, the main path's charge table, the aid path, the filter), the model started from the transistors' state half a reference period before the step (hand-over) and given the same 30 ps step; the sampled linear model's settling is printed beside it (settle_linear_ns, settle_linear_err_pct) |
| logic_bench | this real-number model with the logic's RTL (scenarios full, calerr, acqmax, realign, lolcount) | bench logic (benches/logic.py): the synthetic sets of tests/cases |
