"""Bench loop: Eclap's closed loop on transistors at one corner and one channel, and the
real-number model's settling against it (benches/loop_realnum.py), the sampled linear
model's beside it.

Run by signoff (bench `loop`, every leaf block in `cell`); it starts in the
project's root, with $SIGNOFF_HEADER (models, corner, rscale, cscale),
$SIGNOFF_NETLIST (the cells), $SIGNOFF_DIR (the run folder), $SIGNOFF_VDD, $SIGNOFF_TEMP,
$SIGNOFF_RSCALE, $SIGNOFF_CSCALE and $SIGNOFF_CHAN (N, the channel: 5.0 GHz at 20 to
7.0 GHz at 28). Benches share no results: everything is measured here, at this corner.

Every deck of the bench (the bias point, the preset's runs, the model's stages and the
loop run) reads the cells from cells_merged.spice in $SIGNOFF_DIR: $SIGNOFF_NETLIST
with each set of identical parallel transistors inside a cell drawn as one instance
with m = their number (spice.merge_parallel). The blocks draw such sets so that bench
detpump's mismatch gives each instance its own offset; this bench draws no mismatch,
where k instances in parallel are exactly one of m = k (BSIM-CMG scales currents and
charges by m), and each merged instance is one device fewer to evaluate a time point:
the whole loop, eclap, holds 1008 transistor instances and 894 after the merge
(ibias 113 -> 21, refbuf 11 -> 8, wingen 180 -> 176, pac 94 -> 81, pump 38 -> 36;
the cells of commit 4ba3ed3; 1010 and 896 on commit 52d6ef2, wingen 182 -> 178). The bench prints both counts. The tt, N = 28 loop deck of
CI's run of commit 8da85fd, cut to 12 ns (ngspice -b, one thread, the two copies side
by side; schematic), took 92.1 s of CPU with the cells as drawn and 80.1 s merged,
over the same 4284 time points; the ring's and clk_out's edges agreed within 0.001
fs and vctl within 0.4 nV. The same pair of the model stage's chain deck
(loop_chain.sp) took 74.7 and 63.6 s. The whole bench (`signoff sim
signoff/eclap.toml loop --corner tt --at chan=28 -j 1`) printed CI's figures to five
or six digits on commit b6d30cf (settle_err_pct 14.3045 against 14.3043,
model_carry 0.261916 against 0.261924; run build/signoff/loop_tt28_merge), in 1321 s
of CPU. Commit 4ba3ed3, run on the same machine at another time, took 1424 s and
printed CI's figures exactly.

0. The bias reference's operating point (ibias alone, .op): vbn, vbp and its inner
   nodes, the start of the loop run (BIAS_NODES).
1. Preset, by short runs of the ring with its real loads (outbuf into the digitizer's
   20 fF, the APD's ring input, the divider with the aid PFD and 5 fF on div), its
   control voltage from a DC source:
   a. every band at two control voltages, the ring and its output buffer alone
      (the whole set of loads on 32 rings would take many minutes); then the two
      bands whose interpolated control voltage for N x 250 MHz lies nearest the
      middle of the control window again with every real load: of those, the one
      nearest the middle;
   b. that band's ring alone with every real load, at the control voltage
      interpolated from the loaded pair, then by secant steps until the ring runs
      within PRESET_TOL (0.02 %) of N x 250 MHz (at most PRESET_STEPS more runs; the
      preset fails beyond 0.5 %). In these runs ren and den rise together at T_SETTLE
   through 1 kohm with 20 ps edges, as the logic raises both on one ref_buf edge and
   its bridges drive them (benches/loop_logic.py)
 The last run gives the ring's
      edges after ren and the divider's trigger edge (the ring edge whose count
      makes div rise first), which the loop run uses, and K_VCO in the chosen band
      (the last secant slope, or the loaded pair's chord).
   Every ring copy has its own sources: copies that shared a code or enable line
   pulled one another's frequency.
   The gain code: the one that the logic's trim law picks for that K_VCO
   (model/loop_gain.py, trim_code), as the logic would load it through its register
   block; the bench stands in for the logic's own trim, which counts the divider.
2. The model's parameters at this corner and gain code, by the stages of bench model
   (benches/model.py; the main path ibias, refbuf, wingen, APD, PAC and pump into a
   held icp): the timing cycle (refd's delay from the ref_in source, which places the
   loop's reference and the chain's, and the pump pulse's centre and width; the ring
   node there from a ring-sized driver), the main path on the loop's own ring (the ring
   cell in the preset's band at the preset's control voltage, running free; each
   cycle's reference edge placed on its edges) at the ring offsets 0, +-10 ps about
   refd and the sweep, as measured in each cycle, then one cycle with the ring stopped
   (ren low; its settled charge, model_q_stopped_fc, the real-number model's
   q_stopped_c) (main_path_chain; the filter node held
   at the preset's control voltage; the ring's frequency and duty there and the largest
   miss of an offset against the one asked printed: model_ring_ghz, model_ring_duty,
   model_place_worst_ps) and the pump fed each cycle's held levels (G_t, the
   charge of a settled cycle against the offset, the real-number model's table; the
   lock point, where that charge is zero; the track-and-hold carry), lpf's elements
   with its wire loads, and the aid path (aid_path: dead zones, PFD, pump current,
   each side's first width, lost width and catch width; its decks run in a second
   ngspice process beside the main path's, so that the stage takes the longer of the
   two and not their sum).
   With K_VCO from 1b they make the sampled loop model (model/loop_gain.py, Loop and
   sampled_response), whose bandwidth and phase margin after trim are printed as
   figures (model_bw_mhz, model_pm_deg) with the gain code (gain_code) as soon as the
   stage ends, one line each, so that a run that fails or is cut after it has them
   too (report_trim), and with the preset's ring points the
   real-number model's parameter set (benches/loop_realnum.py; kept in
   model_stage.json). A table cycle or an aid-path deck that can't be measured leaves
   the real-number model without a run (the reason printed), not the bench.
3. The loop: xdut of eclap from analog/eclap.sp, and the logic, eclap_ctrl, built from
   rtl/ in the run folder and acting through d_cosim (benches/loop_logic.py: the build,
   the bridges and their delays and thresholds). ref_in a 250 MHz 0-to-vdd square with
   50 ps edges (PWL) through 200 ohm and a 10 fF pad, from REF_START; clk_out into
   20 fF; ref_buf, div, upd, dnd (the pulse stretchers' outputs) into 5 fF each and into
   the logic. Every node starts
   from zero (uic) but the filter's (icp, the C1 node, vctl: the preset's control
   voltage) and the bias reference's (its operating point, step 0); the bench fails if
   vbn at the first paired reference edge is more than BIAS_TOL (2 mV) off its operating
   point. rst_n rises at RST_AT; the bench then writes its preset through the register
   bus as a user would (loop_logic.bus_program): CTRL with bypass and hold (a start
   with the forced codes, the ring, divider and precharge off until the logic starts
   them), BAND_SET (the band from 1), GAIN_SET (the gain code), PRE_SET (the
   precharge code nearest the preset's control voltage, kept for wake), LOCK_WIN and
   PRE_ACQ shortened (LOCK_WIN_LOADED, PRE_ACQ_LOADED; the product's values are the
   reset values), and CHAN = N, whose write starts it. The logic then drives every
   code and enable of the IP through its bridges and 1 kohm: b, g, p, m, pen (low
   throughout: hold), ren and den (raised together on one ref_buf edge, which a run of
   the logic alone on the same reference and writes finds first, logic_probe), and aen
   (raised once the divider's first edge after den has been counted, S_ARM, and
   dropped on its own lock decision, S_LOCK). The bench drives no enable. The start:
   from the reference edge after ren on, every reference edge comes a fixed jump later
   so that the divider's trigger edge (the ring edge that the aid PFD pairs with refd,
   which it delays by a replica of the divider's delay; the preset's last check gives
   its place after ren) comes the run's start after that refd edge: a fraction of the
   ring period 1 / (N x 250 MHz), positive when the ring is late, from the table
   START_FRAC by corner and channel (six phases over both halves of the period, each
   corner one start more than a quarter period out; tt, N = 28 at +7/16) or from
   $ECLAP_LOOP_START (a sweep's own start, -0.5 to 0.5: make capture,
   benches/capture.py), with the ring at the preset's frequency. Without the jump the
   ring would start natural_start_ps from that refd edge: the design's own start at
   this corner and channel, printed with the jump (start_jump_ps). The bench states
   the start in its log before it runs the loop and prints it as figures (start_frac,
   start_ps: the start asked) with the start it got (start_got_frac, start_got_ps:
   the ring edge nearest the place set for the trigger edge, from the first paired
   refd edge, start_got; the bench fails if that lies more than START_CHECK, a tenth
   of the ring period, from the start asked: a wrong edge, sign or jump) and
   phase_err0_ps, the ring edge nearest that refd edge, minus it (the same edge
   unless the start got lies past half a ring period: the ring in the loop run is not
   the preset's to the ps, and a start asked near half a period may land past it,
   where the nearest edge is the one before or after, on the other side; the run
   goes on from the start it got, docs/failures/loop-start-past-half-period.md), and
   fails if the logic raised ren elsewhere than in its probe run. From refd edge
   STEP_CYCLE (counted from the first paired one, 0) on, every reference edge comes STEP (30 ps) later:
   the reference phase step, with the aid pump off if the logic has locked by then.
   The run ends CYCLES reference cycles after the first paired edge. The run itself
   chooses STEP_CYCLE and CYCLES (benches/loop_drive.py, in a process of its own with
   ngspice's shared library, stopped once a reference cycle): the step from the cycle
   after the last PRE_SPAN cycles have all lain within 7 ps of the lock point with
   the ring within 1e-4 of the channel (loop_measure.judge) and the logic's lock up
   and aen low; and the end 3 cycles after the last SPAN cycles from the step on have
   passed the judge; at the latest the step from cycle STEP_LAST + 1 and the end
   POST_LAST + 3 cycles after the step (printed as step_cycle and cycles). The model
   stage (step 2) runs beside the run, which needs its lock point only from cycle
   AID_ACQ_CYCLES + PRE_SPAN - 1 on and waits for it there. The sampled loop model's
   counts for the same run (benches/loop_counts.py: the step's cycle from the aid
   path's hand-over at its dead zone's edge on the start's side until every later
   PRE_SPAN-cycle window would pass the judge, with a margin, and the run's length)
   are printed with their inputs (count_*), as figures, beside the run's own. Below
   0 C the whole bench runs at niceness COLD_NICE. The logic's figures: ren_edge,
   aen_on_cycle, aen_off_cycle, aen_rises, aen_falls, logic_lock_cycle (lock's rise),
   logic_locked_end, lol, cal_err (STATUS, read once a cycle after the writes; the
   sequencer's states by cycle are printed), realigns (KCNT_HI's event count, read
   over the last cycles: restarts and re-arms from lock) and realign_states (visits of
   S_REALIGN seen in STATUS; a re-arm from lock shows as S_LOCK then S_ACQ).
   Transient: .options method=trap, klu and abstol=1e-10 (as the window and APD
   benches, for -40 C); a maximum step of one 50.37th of the N = 20 ring period at
   every channel (3.971 ps: 36 steps a ring period at N = 28), and below 0 C one
   50.37th of the 7.0 GHz period over sqrt(2) (2.005 ps) at every channel, where larger
   steps let ngspice's step collapse (docs/failures/loop-cold-timestep.md); the preset
   runs use the same step, since the step's own period error (the lone ring's period
   +0.17 % at 3.971 ps against 2.836 ps at N = 28) would otherwise offset the preset,
   and the loop, locked to the reference, takes the rest out through vctl; one ngspice
   (the shared library in loop_drive's process, one thread), only the probes saved
   (docs/failures/loop-step-n28.md).
4. Figures (benches/loop_measure.py). Lock is judged at the lock point that the
   design holds, model_lock_offset_ps from refd (step 2: where the main path's settled
   charge is zero at this gain code), printed again as lock_point_ps: over a judged
   span every ring edge within 10 ps of it and the ring's frequency within 1e-4 of
   N x 250 MHz (loop_measure.judge); a loop held at another offset (a false lock, the
   next ring edge) is not locked. locked (1 only if locked over the last SPAN (8)
   cycles, locked_after_step, and over the PRE_SPAN (4) cycles before the step,
   locked_before_step); for each span the mean and the
   largest offset from the lock point and the frequency error
   (lock_offset_before_ps, lock_worst_before_ps, freq_err_before_ppm; the same
   _after_); lock_ns and lock_cycle (from the first reference edge, the first edge
   from which every offset up to the step stays within 10 ps of the lock point);
   slips_before_step and slips (reference cycles in which the ring edge nearest the
   reference moved by a ring period, loop_measure.slips; slips_net their sum, signed);
   aid_pulses, aid_pulses_after_aen and aid_last_cycle (upd and dnd pulses by
   reference cycle, and those after the logic let aen fall; the last is where the logic's lock
   detector starts its quiet windows before it lets aen fall); phase_offset_ps (ring minus ref_buf, mean over
   the last SPAN cycles, the nearest ring edge taken to ref_buf plus the refd delay of
   this run, so that it does not wrap near half a ring period), refd_offset_ps (the
   same mean less the refd delay of this run, refd_delay_ps: positive when the ring
   is late), fout_ghz, power_mw (from the supply source vdd alone, the whole IP, aid
   pump off), spur_dbc (the reference spur of the ring's edge times over the span's
   whole reference periods, loop_measure.spur); step_ps (the offset's jump
   at the step). The settling: the offset of every reference cycle from the lock
   point that the main path holds (model_lock_offset_ps, step 2), in the transistors
   and in the real-number model with the logic's RTL, run on the transistors' own
   reference edges and register writes and set to their state half a reference
   period before the step (benches/loop_realnum.py: the hand-over, its figures
   offset_handover_ps, model_handover_*); settle_ns and settle_model_ns, the time
   from the step's first edge after which the offset stays within 10 ps of the lock
   point (loop_measure.settle_time, interpolated between cycles); settle_err_pct =
   |model - transistors| / transistors; offset_end_ps and model_offset_end_ps at
   the last edge; the sampled linear model started where the transistors were at the
   first reference edge beside it, as figures only (settle_linear_ns,
   settle_linear_err_pct, linear_offset_end_ps). In $SIGNOFF_DIR: lock_vctl.csv
   (offset, offset from the lock point and vctl of every reference cycle),
   model_params.txt and model/ (the real-number model's set, inputs, trace) and
   step.csv (every cycle's offset from the lock point in the transistors, and in the
   real-number model where it ran, else marked absent), written whenever the run
   reaches its analysis, for the plots (benches/plot_lock.py, benches/plot_step.py).
Any ngspice error, an aborted run, a logic that can't be built or does not start the
ring where its probe run did, or missing or garbled data fails the bench. A loop that
did not settle after the step, or slipped at it, has no settling time: the bench prints
every other figure and, in place of settle_ns, settle_model_ns and settle_err_pct, the
reason (`settling: not measured: ...`), and exits 0, so that the rows of the figures
it did measure (lock, power, spur) are judged on them and model_agreement, which reads
settle_err_pct, has no value at that run and fails there (a row with no figure fails).
"""

import concurrent.futures
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import spice
import loop_logic
import loop_counts
import loop_drive
import loop_measure
import loop_realnum
import model_measure as mm
import model as model_bench   # benches/model.py: its stages measure the main path for the model

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_gain  # noqa: E402  (the trim law and the sampled loop model, in model/)
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))
import make_trim_pkg  # noqa: E402  (the logic's gain trim law, in rtl/)
import run_model  # noqa: E402  (the real-number model with the logic's RTL, in model/)

T_REF = 4e-9
F_REF = 250e6
# The start: the divider's trigger edge against the first refd edge, as a fraction of
# the channel's ring period 1 / (N x 250 MHz), positive when the ring is late. A run
# started only near its lock point never shows the acquisition, so each of CI's six
# runs starts from its own phase, by this rule: the phases are those of the capture
# sweep's grid ((k + 0.5) / 8 - 0.5 of the period, k = 0 .. 7, benches/capture.py) less
# the two nearest refd (+-1/16, where the former start of 30 ps lay near: 0.21 of the
# period at 7.0 GHz, 0.15 at 5.0 GHz); each corner takes one start in the late half and
# one in the early half, and the three magnitudes 3/16, 5/16 and 7/16 rotate over the
# corners so that each appears once in each half. So the six cover both halves, and
# every corner has a start more than a quarter period from its lock point (which lies
# within a few ps of refd); tt, N = 28 (the row lock_typical) starts 7/16 late, the
# late half where the wrong-sign band of a ring high for 58 to 61 % of its period lay.
START_FRAC = {("tt", 28): +7 / 16, ("tt", 20): -5 / 16,
              ("ss", 28): -7 / 16, ("ss", 20): +3 / 16,
              ("ff", 28): +5 / 16, ("ff", 20): -3 / 16}
# A start of its own, for a sweep (make capture, benches/capture.py): the fraction of
# the ring period in this environment variable, from -0.5 to 0.5, replaces the table's
# (CI's runs do not set it). The start is set as the table's: from the preset's
# frequency and the divider's trigger edge.
START_VARIABLE = "ECLAP_LOOP_START"
START_LIMIT = 0.5          # |fraction| below this: the trigger edge is the ring edge nearest refd
START_CHECK = 0.1          # the start got (start_got) lies within this share of the period of the start asked
# The run, by counts of reference cycles from the first paired refd edge (0): the aid
# loop's pull-in from the start and the main path's settling from the hand-over, the
# lock judged over PRE_SPAN cycles, a reference phase step at STEP_CYCLE (from that refd
# edge on every ref_in edge comes STEP later, so the ring is STEP early, inside the APD's
# capture on its early side), its settling and the lock judged over the last SPAN cycles
# (CYCLES in all). The run chooses STEP_CYCLE and CYCLES itself while it runs
# (benches/loop_drive.py): the step from the cycle after the loop has locked by the
# bench's own judge, every judged cycle within 7 ps, and the end once it has settled
# again; STEP_LAST and POST_LAST bound them (a loop
# that does not lock gets the step after cycle STEP_LAST, and a run that does not settle
# again ends POST_LAST cycles after the step, plus the driver's END_EXTRA). The run
# holds the logic's start before cycle 0: the register block's reset, the preset's
# writes, S_PREACQ and S_RESTART, then ren and den (about 14 reference cycles with the
# ring stopped, logic_probe).
AID_ACQ_CYCLES = loop_counts.AID_ACQ_CYCLES
PRE_SPAN = loop_counts.PRE_SPAN
SPAN = loop_counts.SPAN
STEP_CYCLE = None          # set by set_run (or by bench wake, whose run has no step)
CYCLES = None
# The bounds: the largest step cycle of the sampled model's counts in CI's runs of
# commits fa3ba87 and a3929cd was 67 (AID_ACQ_CYCLES + MAIN_SETTLE + PRE_SPAN), and the
# driven runs ended 25 to 29 cycles after the step in CI's run of commit 9a7de8c (tt and
# ss, N = 20 and 28).
STEP_LAST = 100
POST_LAST = 40
STEP_SELECT = "Vstepsel"   # the driven deck's DC source that moves the reference to ref_b
DRIVE_RESULT = "loop_drive.json"
DRIVE_LOCK = "lock_point.json"
# The logic's start (loop_logic): the reference from REF_START, rst_n at RST_AT (before
# the first edge, so the register block leaves reset on edge 1 and takes the first
# write on edge FIRST_WRITE), the preset's writes with the lock detector's window and
# the pre-acquisition wait shortened (the product's reset values 32 and 64 cycles,
# rtl/eclap_pkg.sv, LOCK_WIN and PRE_ACQ_CYCLES; the bench loads LOCK_WIN_LOADED and
# PRE_ACQ_LOADED, so that lock can be declared within the run: LOCK_GOOD = 2 windows of
# 4 cycles without aid pulses); the logic's probe run covers PROBE_EDGES edges. The
# start's jump of the reference stays within MAX_JUMP.
REF_START = 1.0e-9
RST_AT = 0.5e-9
FIRST_WRITE = 2
LOCK_WIN_LOADED = 4
PRE_ACQ_LOADED = 0
PROBE_EDGES = 16
MAX_JUMP = 1.5e-9
STEP = 30e-12
# The maximum time step: this share of the channel's ring period, a little over 50
# (at least 50 steps a cycle for frequency and timing runs) so that no whole count of
# steps fills a reference period (N x 50.37 is never a whole number for N = 20 to 28):
# at exactly 4 ps (N = 20, 1000 steps a reference period) the steps met the reference
# source's breakpoints within rounding and ngspice stopped, "timestep too small", on
# the fifth reference edge at every corner (docs/failures/loop-step-breakpoint.md).
STEPS_A_CYCLE = 50.37
TOP_CHANNEL = 28           # below 0 C the step is that of the top channel's ring period at every channel
STEP_CHANNEL = 20          # above 0 C the step is that of this channel's ring period at every channel
COLD_STEP_DIVIDER = 2 ** 0.5   # below 0 C (a reference period is then 1994.6 steps, not a whole count)
# Below 0 C the whole bench (its stages and the closed-loop run, every process it
# starts) runs at this niceness. With the step of 2.005 ps its transient costs about
# twice as much a ns as with 3.971 ps (19.3 s a ns at ff, N = 28 against 9.1 for ff,
# N = 20's deck at 3.971 ps, each alone on the machine of CI's run of commit 9a7de8c:
# docs/failures/loop-cold-timestep.md, sixth look), and on that machine neither ff run
# can end within the bench's time-out at any priority (CI's runs of 9a7de8c and
# 2ea7115 cut them at cycles 48 to 53; signoff/pending, lock_corners). At niceness 0
# they took two of the eight cores from the other rows' runs, and with only their
# closed-loop runs at niceness 10 (2ea7115, e537c97) still about one; at 19 they take
# what the other runs leave.
COLD_NICE = 19
VCTL_LO, VCTL_HI = 0.25, 0.45   # the control window that the preset keeps to (V)
BANDS = 16
PRESET_TOL = 2e-4          # the preset ring's frequency error aimed at
PRESET_STEPS = 4           # secant runs allowed to reach it
TOP = Path("analog/eclap.sp")
# The logic's trim window and smallest dC (rtl/eclap_pkg.sv's TRIM_WIN and KCNT_MIN), for gain_code
TRIM_WIN = 256
TRIM_KCNT_MIN = 4
PORTS = ("ref_in clk_out ref_buf div upd dnd b0 b1 b2 b3 g0 g1 g2 g3 g4 p0 p1 p2 p3 pen tsu tsd "
         "m0 m1 m2 m3 m4 ren den aen vdd vss")
# The gain code: the one that the logic's trim would take at this corner (gain_code:
# the count difference of its two windows from the K_VCO that the preset measured in
# the chosen band, its last secant slope or the loaded pair's chord, and the
# precharge's current step measured at the corner by a short deck, through the logic's
# own law, rtl/make_trim_pkg.py's pick), as the logic would load it through its
# register block; the bench stands in for the logic's own trim, which counts the
# divider instead.
# Every run starts from zero on every node (uic) but the filter's and, in the loop run,
# the bias reference's: its nodes start at their operating point (bias_point), so the
# logic has only its own power-up (well under a nanosecond) before ren rises at T_SETTLE.
# From zero the bias reference needs about 5.5 ns to start (bench bias), which the
# runs used to wait for (T_SETTLE 12 ns); the loop run checks that vbn at the first
# reference edge lies within BIAS_TOL of the operating point.
T_SETTLE = 3e-9
BIAS_TOL = 2e-3
BIAS_NODES = ("vbn", "vbp", "xibias.nb", "xibias.pb", "xibias.ns")
BIAS_DECK = "loop_bias_op"   # bias_point's deck and log in the run folder (not the model stage's bias_op)


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def ring_copy(k, vctl, band, n, t_ren, t_den=None, light=False):
    """One ring with its loop loads, its control from a DC source (deck lines).

    Every copy has sources of its own (control voltage, band, ren, den, channel code,
    the idle inputs): copies that shared a code or enable line through its 1 kohm
    source resistance pulled one another's frequency (docs/failures/
    loop-preset-copies-coupled.md).
    t_ren, t_den: the moments ren and den rise (s); t_den None holds the divider
    stopped.
    light: the ring and its output buffer alone, for the coarse choice of band; its
    frequency then differs from the loaded ring's by a few per cent, which the
    loaded runs that follow measure.
    """
    b = " ".join(f"k{k}b{i}" for i in range(4))
    lines = [f"Vctl{k} vc{k} 0 {vctl:.6f}",
             *edge_source(f"ren{k}", f"ren{k}", t_ren),
             f"xr{k} vc{k} {b} ren{k} ring{k} vdd vss ring",
             f"xo{k} ring{k} clk{k} vdd vss outbuf",
             f"Cclk{k} clk{k} 0 20f"]
    lines += code_sources(f"k{k}b", bits(band, 4))
    if light:
        return lines
    m = " ".join(f"k{k}m{i}" for i in range(5))
    lines += code_sources(f"k{k}m", bits(n, 5))
    lines += code_sources(f"k{k}idle", [0])
    lines += edge_source(f"den{k}", f"den{k}", t_den) if t_den else [f"Vden{k} den{k} 0 0"]
    lines += [f"xa{k} k{k}idle0 ring{k} k{k}idle0 up{k} dn{k} vdd vss apd",
              f"Cup{k} up{k} 0 1f",
              f"Cdn{k} dn{k} 0 1f",
              f"xd{k} ring{k} den{k} {m} div{k} vdd vss div",
              f"Cdv{k} div{k} 0 5f",
              f"xp{k} k{k}idle0 div{k} den{k} u2{k} d2{k} vdd vss pfd",
              f"Cu2{k} u2{k} 0 1f",
              f"Cd2{k} d2{k} 0 1f"]
    return lines


def code_sources(prefix, values):
    """Nodes prefix0, prefix1, ... held at vdd (1) or 0 by DC sources through 1 kohm."""
    lines = []
    for i, bit in enumerate(values):
        lines += [f"V{prefix}{i} {prefix}{i}s 0 {'{vdd}' if bit else '0'}", f"R{prefix}{i} {prefix}{i}s {prefix}{i} 1k"]
    return lines


def edge_source(name, node, t_edge):
    """A low-to-high step at t_edge (50 % point), 20 ps edge, through 1 kohm."""
    return [f"V{name} {node}_s 0 PWL(0 0 {t_edge - 10e-12:.6e} 0 {t_edge + 10e-12:.6e} {{vdd}})",
            f"R{name} {node}_s {node} 1k"]


T_REN = 0.2e-9             # ren's rising edge in the preset's band runs (no divider)


def max_step(n):
    """The maximum time step (s): one STEPS_A_CYCLE-th of the N = STEP_CHANNEL ring
    period at every channel (3.971 ps; the channel n is checked, not used); below 0 C
    one STEPS_A_CYCLE-th of the 7.0 GHz period divided by COLD_STEP_DIVIDER (2.005 ps)
    at every channel.

    At N = 28 the step was one STEPS_A_CYCLE-th of that channel's period (2.836 ps); the
    run's cost is its points, so 3.971 ps makes it 1.4 times cheaper, and the step's own
    period error (+0.17 % on the lone ring) is the preset's (docs/failures/loop-step-n28.md).

    At -40 C a step of 3.971 ps let ngspice's step collapse after a reference edge in
    every run tried, and 2.836 ps in one run of several; the runs at 2 ps went through
    (docs/failures/loop-cold-timestep.md). 2.836 ps also moves the preset's divider
    delay, and with it the aid stage of the bench's model stage failed its lost width
    at ff, N = 20 (docs/failures/ci-slow-machine.md).
    """
    if isinstance(n, bool) or not (isinstance(n, (int, np.integer)) and 20 <= n <= TOP_CHANNEL):
        raise spice.SimulationError(f"max_step: channel {n!r} is not one of N = 20 to {TOP_CHANNEL}")
    if TEMP < 0:
        return 1 / (STEPS_A_CYCLE * TOP_CHANNEL * F_REF) / COLD_STEP_DIVIDER
    return 1 / (STEPS_A_CYCLE * STEP_CHANNEL * F_REF)


def write_deck(path, head, body, t_stop, probes, data_name, n, run=True):
    """The deck; run False leaves the run, the data and the quit out of its control block
    (the driven loop run: benches/loop_drive.py runs it and writes the data)."""
    step = max_step(n)
    commands = f"run\nwrdata {data_name} {' '.join(probes)}\nquit\n" if run else ""
    text = head + "\n".join(body) + f"""
.options method=trap klu abstol=1e-10
.save {' '.join(probes)}
.tran {step:.6e} {t_stop:.6e} 0 {step:.6e} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
{commands}.endc
.end
"""
    Path(path).write_text(text)


def run_copies(folder, head, stage, copies, n, t_stop, t_ren=None, den_time=None, light=False):
    """Run ring copies [(vctl, band)]; per copy its ring edges and div's edges, both in s after ren.

    t_ren: ren's rising edge (default T_REN).
    """
    t_ren = T_REN if t_ren is None else t_ren
    body = ["Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    for k, (vctl, band) in enumerate(copies):
        body += ring_copy(k, vctl, band, n, t_ren, den_time, light)
    probes = [f"v(ring{k})" for k in range(len(copies))] + [f"v(div{k})" for k in range(len(copies)) if not light]
    deck = folder / f"preset_{stage}.sp"
    write_deck(deck, head, body, t_stop, probes, f"preset_{stage}.txt", n)
    spice.run(deck, folder / f"preset_{stage}.log")
    data = spice.read_wrdata(folder / f"preset_{stage}.txt", probes, t_end=t_stop)
    out = []
    for k in range(len(copies)):
        edges = loop_measure.rising_edges(data["time"], data[f"v(ring{k})"], VDD) - t_ren
        divs = np.array([]) if light else loop_measure.rising_edges(data["time"], data[f"v(div{k})"], VDD) - t_ren
        out.append((edges, divs))
    return out


BAND_RUN = 2.5e-9           # s: the preset's band runs last this long after ren
STEADY_SKIP = 4             # rising edges after ren left out of a frequency
SLOW_BAND_HZ = 2.8e9        # a band run with too few edges lies below this (7 edges in BAND_RUN)


def too_slow_to_measure(edges, span, skip=STEADY_SKIP):
    """True if a run of span after ren holds too few rising edges for steady_frequency,
    and so few that the ring runs below SLOW_BAND_HZ (a ring at f gives about f x span
    edges); a ring that gives none at all does not run, which raises."""
    if edges.size == 0:
        raise spice.SimulationError("the ring gave no edge in the preset run: it does not run")
    if edges.size >= skip + 3:
        return False
    if edges.size / span > SLOW_BAND_HZ:
        raise spice.SimulationError(f"the ring gave {edges.size} edges in {span * 1e9:.1f} ns: too few to "
                                    "measure, too many for a band below every channel")
    return True


def steady_frequency(edges, skip=STEADY_SKIP):
    if edges.size < skip + 3:
        raise spice.SimulationError(f"the ring gave {edges.size} edges in the preset run: it does not run")
    e = edges[skip:]
    return (e.size - 1) / (e[-1] - e[0])



def bias_point(folder, head):
    """{node: V} of the bias reference at its operating point (ibias alone, en high).

    Its outputs drive only gates at the top, so this is also its point in the whole
    IP (the window bench found vbn the same both ways at tt, benches/window.sp).
    The deck is BIAS_DECK.sp: the model stage's own bias deck (model_bench.bias_state,
    for its pump deck's .nodeset, with its options and every inner node) is bias_op.sp
    in the same folder, which wrote over this one's deck and log while both had that name.
    """
    body = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "xibias vdd vbn vbp vdd vss ibias",
            ".options rshunt=1e12", ".control", "op"]
    nodes = list(BIAS_NODES)
    for k, name in enumerate(nodes):
        body += [f"let bias{k} = v({name})", f"echo \"bias {name} = $&bias{k}\""]
    body += ["quit", ".endc", ".end"]
    deck = folder / f"{BIAS_DECK}.sp"
    deck.write_text(head + "\n".join(body) + "\n")
    text = spice.run(deck, folder / f"{BIAS_DECK}.log")
    values = {}
    for name in nodes:
        found = [line.split("=", 1)[1].strip() for line in text.splitlines()
                 if line.startswith(f"bias {name} = ")]
        try:
            values[name] = float(found[-1])
        except (IndexError, ValueError):
            raise spice.SimulationError(f"the bias operating point printed no value of {name}") from None
    if not 0.2 < values["vbn"] < VDD - 0.1:
        raise spice.SimulationError(f"the bias reference is not running at its operating point: vbn {values['vbn']} V")
    print("bias: " + ", ".join(f"{k} {v:.5f} V" for k, v in values.items()), flush=True)
    return values


# The main path's charge against the ring's offset at the loop's gain code, for the
# real-number model (model/apd_pump_model.sv, its table qmain_*): one chain cycle at each
# offset, both sides, over the span that the start and the step cover (the start lies up
# to 7/16 of the ring period from refd, START_FRAC; the step takes the ring STEP early):
# the offsets of SWEEP_PS and SWEEP_FRAC of the channel's ring period, each side, beside
# the chain's 0 and +-GT_OFFSET. Each cycle's charge is that of a settled cycle at its
# held levels (model_bench.stage_pump), so that the table holds no carry from the cycle
# before it.
SWEEP_PS = (30.0, 45.0)
SWEEP_FRAC = 0.45


def sweep_offsets(n):
    """The chain's offsets (s) beyond +-GT_OFFSET for the main path's table at channel n, in order."""
    far = SWEEP_FRAC / (n * F_REF)
    out = []
    for o in [x * 1e-12 for x in SWEEP_PS] + [far]:
        if not o > model_bench.GT_OFFSET:
            raise spice.SimulationError(f"the sweep's offset {o * 1e12:.1f} ps lies inside +-GT_OFFSET")
        out += [o, -o]
    return out


def main_path_chain(bench, timing, code, n, icp_level, band):
    """The main path at the loop's gain code on the loop's own ring, the filter node held at
    icp_level (the loop's control voltage): one reference cycle at each of the ring offsets
    0 (twice: the first settles the PAC), +-GT_OFFSET about refd and sweep_offsets(n), then
    one with the ring stopped (ren low, the node where the cell holds it: the cycles of
    S_RESTART, S_REALIGN and standby, named model_bench.STOPPED).

    The ring: the ring cell in the preset's band at icp_level, running free from the state
    that a power-up and 20 ns of running leave, with loopring's loads
    (model_bench.loop_ring: the settling run and one check run, whose edges place the
    reference); the deck: ibias, refbuf (the reference through 200 ohm and 10 fF),
    wingen, apd, pac, pump into icp held, the aid PFD on refd
    (model_bench.stage_ring_chain), each cycle's reference edge placed so that refd lies
    its offset before a ring edge, the offset measured in the cycle. Returns ({name: the
    cycle's figures}, errors, the ring, [(name, asked, measured)]); the sweep's cycles are
    named sweep0, sweep1, ..."""
    sweep = sweep_offsets(n)
    offsets = [0.0, 0.0, model_bench.GT_OFFSET, -model_bench.GT_OFFSET] + sweep
    names = ["settle", "zero", "plus", "minus"] + [f"sweep{k}" for k in range(len(sweep))]
    ring = model_bench.loop_ring(bench, band, icp_level, n, prefix="loop_ring")
    print(f"model: the loop's ring in band {band} at {icp_level:.5f} V: {ring['f'] / 1e9:.5f} GHz "
          f"({(ring['f'] / (n * F_REF) - 1) * 100:+.3f} % off the channel with loopring's loads), duty "
          f"{ring['duty']:.4f}, max step {ring['step'] * 1e12:.3f} ps", flush=True)
    chain, errors, placed = model_bench.stage_ring_chain(bench, timing, ring, code, offsets, names, icp_level,
                                                         "loop_chain", stopped=model_bench.STOPPED)
    for name in ("zero", "plus", "minus"):
        if not chain[name]["captured"]:
            raise spice.SimulationError(f"the main path did not capture the ring edge at "
                                        f"{chain[name]['dt'] * 1e12:+.1f} ps")
    return chain, errors, ring, placed


# The aid path (pfd, dzc, pump2, the hand-over gate on its own clocks and the two pulse
# stretchers on upd and dnd; model_bench.aid_run's deck at its 1 ps step, the divider's
# delay that the preset measured on the loop's own ring) for the real-number model: a
# coarse pass at AID_PS (and their negatives) and AID_FAR_FRACS of the ring period about
# refd, with the aid pump's current from its two DC copies, then a fill AID_FILL_STEP
# apart on each side from the largest offset that passed nothing to the smallest that
# passed a pulse, moved clear charge and set the gate (model_bench.fill_offsets), and
# where a side's coarse pass has one passing offset only (the drive's skew, which the
# cycles' own edges measure, took the rest inside the dead zone: 24 ps at ss, N = 28 in
# CI's run of commit 71787ab, docs/failures/loop-aid-grid-ss28.md) one more
# AID_FILL_STEP past it (model_bench.beyond_offsets), so that the dead zone has its two
# passing offsets; then the offsets that bring the aid pump's onset and the gate's catch
# to about 1 ps of pulse width (model_bench.refine_offsets), as the model bench does.
# Each side's dead zone by the model bench's rule (model_measure.dead_zone: the offset
# at which the dead-zone creator first passes a pulse, bracketed to the fill's step),
# its first width, lost width and catch width by model_bench.aid_side (the model's
# aid_w0_s, aid_wp_s, gate_w_s and the _dn_ names); the aid PFD's reset width and
# balance point from the three cycles nearest 0. The fill also takes, where a side has
# fewer than two coarse offsets 20 ps or more past its first passing one (the first
# width's rows), offsets there (model_bench.far_offsets). Offset less width at each
# passing offset is printed (dz_up_each, dz_dn_each): past the dead zone the creator's
# pulses are some ps wider than the offset's excess, the first width.
AID_PS = (0.0, 5.0, 12.0, 20.0, 28.0, 36.0)
# the aid path's widths that bench loop prints as figures (the model's parameter set takes
# them through model_stage.json)
AID_WIDTH_FIGURES = ("aid_w0_up_ps", "aid_w0_dn_ps", "aid_wp_up_ps", "aid_wp_dn_ps", "gate_w_up_ps", "gate_w_dn_ps")
# The far offsets: 0.45 and 0.7 of the ring period. The second holds the hand-over gate's
# catch on each side at every corner: its width filter passes pulses from 35.2 ps at ss
# (analog/aidgate.sp), which needs an offset some 45 ps past the dead zone's edge, and the
# drive's skew took the first far offset 24 ps inside at ss, N = 28 (the down side's
# -64 ps measured -40 ps, its pulse too narrow to hold: run build/signoff/loop_g2_ss28,
# the working tree of commit 9f9e5b2, 'no offset on the down side ... set the gate').
AID_FAR_FRACS = (0.45, 0.7)
AID_FILL_STEP = 2e-12


def aid_path(bench, n, div_delay):
    """{dz_up, dz_dn, i_up, i_dn, pfd_offset, pfd_rst, sides, ...} of the aid path (s, A)."""
    far = [frac / (n * F_REF) for frac in AID_FAR_FRACS]
    offsets = []
    for o in [x * 1e-12 for x in AID_PS] + far:
        offsets += [o, -o] if o else [0.0]
    rows, pfd_rows, placed, amps = model_bench.aid_run(bench, div_delay, offsets, "loop_aid", currents=True)
    try:
        fine = []
        for side in (1, -1):
            fill = model_bench.fill_offsets(rows, placed, side, AID_FILL_STEP)
            fine += fill + [o for o in model_bench.beyond_offsets(rows, placed, side, AID_FILL_STEP)
                            if all(abs(o - f) >= AID_FILL_STEP / 2 for f in fill)]
            fine += model_bench.far_offsets(rows, placed, side)
    except mm.MeasurementError as error:
        raise spice.SimulationError(str(error)) from None
    if fine:
        rows2, pfd2, _, _ = model_bench.aid_run(bench, div_delay, fine, "loop_aid_fine")
        rows, pfd_rows = rows + rows2, pfd_rows + pfd2
    more = model_bench.refine_offsets(rows, placed, 1) + model_bench.refine_offsets(rows, placed, -1)
    if more:
        rows3, pfd3, _, _ = model_bench.aid_run(bench, div_delay, more, "loop_aid_refine")
        rows, pfd_rows = rows + rows3, pfd_rows + pfd3
    return aid_figures(sorted(rows), sorted(pfd_rows), amps)


def aid_figures(rows, pfd_rows, amps):
    """The aid path's figures from aid_run's rows (model_bench.AidRow: measured offset, upd
    width, dnd width, charge, held, start), pfd_rows (offset, up2 width, dn2 width) and
    amps (i_up, i_dn)."""
    try:
        rows = [model_bench.AidRow(*r) for r in rows]
    except TypeError as error:
        raise spice.SimulationError(f"aid path: a row is not (offset, upd, dnd, q, held, start): {error}") from None
    wrong = [(o, wu, wd) for o, wu, wd, *_ in rows if (o > 0 and wd > 0) or (o < 0 and wu > 0)]
    if wrong:
        o, wu, wd = wrong[0]
        raise spice.SimulationError(f"aid path: at {o * 1e12:+.1f} ps the wrong side pulsed "
                                    f"(upd {wu * 1e12:.1f} ps, dnd {wd * 1e12:.1f} ps)")
    up_rows = [(max(r[0], 0.0), r[1]) for r in rows if r[0] > -1e-12]
    dn_rows = [(max(-r[0], 0.0), r[2]) for r in rows if r[0] < 1e-12]
    try:
        dz_up = mm.dead_zone([r[0] for r in up_rows], [r[1] for r in up_rows])
        dz_dn = mm.dead_zone([r[0] for r in dn_rows], [r[1] for r in dn_rows])
    except mm.MeasurementError as error:
        raise spice.SimulationError(f"aid path: {error}") from None
    if amps is None or not (amps[0] > 0 and amps[1] > 0):
        raise spice.SimulationError(f"aid path: the aid pump's currents {amps} are not both positive")
    current = (float(amps[0]) + float(amps[1])) / 2
    try:
        sides = model_bench.check_aid_widths({"up": model_bench.aid_side(rows, 1, dz_up, current),
                                              "dn": model_bench.aid_side(rows, -1, dz_dn, current)})
    except mm.MeasurementError as error:
        raise spice.SimulationError(f"aid path: {error}") from None
    near = sorted(pfd_rows, key=lambda r: abs(r[0]))[:3]
    if len(near) < 3 or any(u <= 0 or d <= 0 for _, u, d in near):
        raise spice.SimulationError("aid path: the PFD did not give both pulses at the offsets nearest 0")
    pfd_offset = mm.zero_crossing([r[0] for r in near], [u - d for _, u, d in near])
    zero = min(near, key=lambda r: abs(r[0]))
    if amps is None or not (amps[0] > 0 and amps[1] > 0):
        raise spice.SimulationError(f"aid path: the aid pump's currents {amps} are not both positive")
    return {"dz_up": dz_up, "dz_dn": dz_dn,
            "dz_up_each": [o - w for o, w in up_rows if w > 0], "dz_dn_each": [o - w for o, w in dn_rows if w > 0],
            "i_up": amps[0], "i_dn": amps[1], "pfd_offset": pfd_offset, "pfd_rst": min(zero[1], zero[2]),
            "sides": sides}


def loop_model(n, code, kvco, netlist, v0, div_delay, band, timing=None):
    """The sampled loop model (model/loop_gain.py) at this corner, channel and gain code,
    and the measurements that the real-number model's parameter set takes from here.

    Its parameters are measured here by the model bench's stages (benches/model.py):
    the main path's timing (refd, the pump pulse's centre and width), the charge of a
    settled cycle against the ring's offset at this gain code (the chain on the loop's
    own ring in the preset's band at 0, +-GT_OFFSET and the sweep, main_path_chain, then
    the pump fed each cycle's held levels, both with the filter node at the preset's
    control voltage v0), the charge of a cycle with the ring stopped (the chain's last
    cycle, the same way: q_stopped), the pump's track-and-hold carry,
    lpf's elements with its wire loads as the simulator holds them, and the aid path
    (aid_path, at the divider's delay div_delay that the preset measured; its decks run
    in one ngspice process beside the main path's, from a bench of their own on the same
    cells and folder, since neither reads the other's figures); K_VCO is the preset's
    slope in the chosen band. Returns (the model, the timing, the lock offset,
    the parameters as figures, the stages' measurements). netlist: the cells' path (the
    bench's merged cells). timing: the timing stage's figures, where the caller has
    measured them already (model_bench.stage_timing on the same cells).
    """
    bench = model_bench.Bench(netlist)
    if timing is None:
        timing = model_bench.stage_timing(bench)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as beside:
        aid_run = beside.submit(aid_path, model_bench.Bench(netlist), n, div_delay)
        loop, lock_offset, figures, stage = main_path_model(bench, timing, n, code, kvco, v0, band)
        try:
            aid = aid_run.result()
        except (spice.SimulationError, mm.MeasurementError) as error:
            # the real-number model's aid path only: that model can't run (loop_realnum
            # reports it), the rest of the bench goes on
            stage["errors"].append(f"the aid path: {error}")
            aid = None
    stage.update(aid=aid, div_delay=div_delay)
    return report_model(loop, timing, lock_offset, figures, stage)


def main_path_model(bench, timing, n, code, kvco, v0, band):
    """loop_model's main path: the chain, the pump, the filter and the sampled loop model.
    Returns (the model, the lock offset, the figures, the stage's measurements)."""
    chain, errors, ring, placed = main_path_chain(bench, timing, code, n, v0, band)
    names = [k for k in chain if k not in ("settle", model_bench.STOPPED)]
    pairs = {("chain", name): (chain[name]["vp"], chain[name]["vn"]) for name in names + [model_bench.STOPPED]}
    charges = model_bench.stage_pump(bench, pairs, timing, icp_level=v0)
    # the cycle with the ring stopped, at this code and control voltage (the model's q_stopped_c)
    q_stopped = mm.stopped_charges({n: charges[("chain", model_bench.STOPPED)]})[n]
    dts = [chain[name]["dt"] for name in ("zero", "plus", "minus")]
    slope, _ = mm.line_fit(dts, [charges[("chain", name)] for name in ("zero", "plus", "minus")])
    if not slope > 0:
        raise spice.SimulationError(f"the main path's charge does not rise with the ring's lag ({slope} C/s)")
    carry = model_bench.pump_carry(chain, charges)
    # the lock point that the main path holds: the ring's offset from refd at which a
    # settled cycle's charge is zero (the chain's offsets 0 and +-GT_OFFSET)
    lock_offset = mm.zero_crossing(dts, [charges[("chain", name)] for name in ("zero", "plus", "minus")])
    filt = model_bench.stage_filter(bench)
    wires = model_bench.lpf_wire_loads(bench.netlist.read_text(), filt)
    r1, c1, c2, r2, c3 = (filt[e] for e in model_bench.LPF_ELEMENTS)
    pul = timing["pul"]
    try:
        loop = loop_gain.Loop(loop_gain.Filter(r1, c1, c2, r2, c3, c_n1=wires.get("n1", 0.0),
                                               c_icp=loop_gain.C_ICP_EXTRA + wires.get("icp", 0.0),
                                               c_vctl=loop_gain.C_VCTL_EXTRA + wires.get("vctl", 0.0)),
                              slope / T_REF, kvco, n, (pul[0] + pul[1]) / 2, td=pul[1] - pul[0], carry=carry)
        f_c, pm = loop_gain.sampled_margins(loop)
    except loop_gain.LoopModelError as error:
        raise spice.SimulationError(f"the loop model: {error}") from None
    figures = {"model_gt_na_ps": slope / T_REF * 1e-3, "model_kvco_ghz_v": kvco / 1e9,
               "model_td_ns": (pul[1] - pul[0]) * 1e9, "model_pump_delay_ns": (pul[0] + pul[1]) / 2 * 1e9,
               "model_carry": carry, "model_bw_mhz": f_c / 1e6, "model_pm_deg": pm,
               "model_lock_offset_ps": lock_offset * 1e12, "model_q_stopped_fc": q_stopped * 1e15,
               "model_ring_ghz": ring["f"] / 1e9,
               "model_ring_duty": ring["duty"],
               "model_place_worst_ps": max((m - a for _, a, m in placed), key=abs) * 1e12}
    table = sorted((chain[name]["dt"], charges[("chain", name)]) for name in names)
    stage = {"timing": {k: (list(v) if isinstance(v, tuple) else v) for k, v in timing.items()
                        if isinstance(v, (int, float, tuple))},
             "qmain": table, "code": code, "filter": {e: filt[e] for e in model_bench.LPF_ELEMENTS},
             "wires": wires, "errors": errors, "carry": carry, "lock_offset": lock_offset,
             "q_stopped": q_stopped,
             "gt_a_per_s": slope / T_REF, "v0": v0,
             "c_icp_extra": loop_gain.C_ICP_EXTRA, "c_vctl_extra": loop_gain.C_VCTL_EXTRA}
    return loop, lock_offset, figures, stage


def report_model(loop, timing, lock_offset, figures, stage):
    """loop_model's figures and prints, the aid path's (stage["aid"], None: not measured)
    with the main path's; returns loop_model's tuple."""
    aid = stage["aid"]
    if aid is not None:
        figures.update({"aid_dead_zone_up_ps": aid["dz_up"] * 1e12, "aid_dead_zone_dn_ps": aid["dz_dn"] * 1e12,
                        "aid_i_up_ua": aid["i_up"] * 1e6, "aid_i_dn_ua": aid["i_dn"] * 1e6,
                        "aid_pfd_offset_ps": aid["pfd_offset"] * 1e12, "aid_pfd_rst_ps": aid["pfd_rst"] * 1e12})
        figures.update({k: v for k, v in model_bench.aid_width_figures(aid["sides"]).items() if k in AID_WIDTH_FIGURES})
    print("model: " + ", ".join(f"{k} {v:.4g}" for k, v in figures.items()), flush=True)
    # the loop's ring in the main path's chain: its frequency and duty there, and the largest
    # miss of a cycle's measured offset against the one asked
    for name in ("model_ring_ghz", "model_ring_duty", "model_place_worst_ps", "model_q_stopped_fc"):
        spice.print_figure(name, figures[name])
    for error in stage["errors"]:
        print(f"model: the real-number model's parameters: {error}", flush=True)
    print("model: the main path's settled charge a cycle at gain code "
          f"{stage['code']}: " + ", ".join(f"{dt * 1e12:+.1f} ps {q * 1e15:+.2f} fC" for dt, q in stage["qmain"]),
          flush=True)
    if aid is not None:
        print("model: the aid path's offset less width past the dead zone: up "
              + ", ".join(f"{x * 1e12:.2f}" for x in aid["dz_up_each"])
              + " ps, down " + ", ".join(f"{x * 1e12:.2f}" for x in aid["dz_dn_each"]) + " ps", flush=True)
    return loop, timing, lock_offset, figures, stage


def model_run(loop, e0, cycles):
    """The sampled model's offset from its lock point at reference edges 0 .. cycles (s):
    started e0 off it at the first edge, every node settled, and given the bench's
    reference step (every reference edge STEP later from edge STEP_CYCLE on)."""
    try:
        return loop_gain.sampled_response(loop, e0, cycles, kicks={STEP_CYCLE: -STEP})
    except loop_gain.LoopModelError as error:
        raise spice.SimulationError(f"the loop model: {error}") from None


def preset(folder, head, n, t_ren, record=None):
    """(band, vctl, ring edges after ren, index of the divider's trigger edge, den after ren) for N x 250 MHz.

    t_ren: the moment ren rises in the checks of stage b, the loop run's own (s from
    the start of a run from zero): the divider's first count after den depends on
    the state in which the power-up left its dynamic nodes, so the checks give it
    the loop's history, and den rises after ren as it will in the loop.
    record: a dict, if given, that takes the chosen band's measured points with every
    real load ("ring_points": [(vctl, frequency)], the loaded pair and each check run)
    and the divider's delay after its trigger edge ("div_delay", s).
    """
    target = n * F_REF
    # a: every band, the ring and its output buffer alone, at two control voltages
    copies = [(v, b) for b in range(BANDS) for v in (VCTL_LO, VCTL_HI)]
    result = run_copies(folder, head, "bands", copies, n, T_REN + BAND_RUN, light=True)
    ranked = []
    slow_from = None
    for b in range(BANDS):
        edges_lo, edges_hi = result[2 * b][0], result[2 * b + 1][0]
        if too_slow_to_measure(edges_lo, BAND_RUN) or too_slow_to_measure(edges_hi, BAND_RUN):
            # a band too slow for the short run lies far below every channel (a run of
            # BAND_RUN that ends before skip + 3 rising edges holds a ring below
            # about 2.8 GHz); the bands are ordered, so every later one is slower still
            print(f"preset: band {b} (ring and outbuf alone): {edges_lo.size} and {edges_hi.size} edges in "
                  f"{BAND_RUN * 1e9:.1f} ns, below {SLOW_BAND_HZ / 1e9:.2f} GHz: too slow for N = {n}")
            if slow_from is None:
                slow_from = b
            continue
        if slow_from is not None:
            raise spice.SimulationError(f"band {b} runs but the faster band {slow_from} did not: "
                                        "the bands are not ordered")
        f_lo = steady_frequency(edges_lo)
        f_hi = steady_frequency(edges_hi)
        print(f"preset: band {b} (ring and outbuf alone): {f_lo / 1e9:.4f} GHz at {VCTL_LO} V, "
              f"{f_hi / 1e9:.4f} GHz at {VCTL_HI} V")
        if f_hi > f_lo:
            v = VCTL_LO + (target - f_lo) * (VCTL_HI - VCTL_LO) / (f_hi - f_lo)
            ranked.append((abs(v - (VCTL_LO + VCTL_HI) / 2), b))
    # a2: the two bands nearest the middle of the window, with every real load
    best = None
    candidates = [b for _, b in sorted(ranked)[:2]]
    if candidates:
        copies = [(v, b) for b in candidates for v in (VCTL_LO, VCTL_HI)]
        loaded = run_copies(folder, head, "loaded", copies, n, T_REN + 2.5e-9)
        for index, b in enumerate(candidates):
            f_lo = steady_frequency(loaded[2 * index][0])
            f_hi = steady_frequency(loaded[2 * index + 1][0])
            print(f"preset: band {b} (loaded): {f_lo / 1e9:.4f} GHz at {VCTL_LO} V, {f_hi / 1e9:.4f} GHz at {VCTL_HI} V")
            if f_hi <= f_lo:
                continue
            v = VCTL_LO + (target - f_lo) * (VCTL_HI - VCTL_LO) / (f_hi - f_lo)
            if VCTL_LO - 0.05 <= v <= VCTL_HI + 0.05:
                score = abs(v - (VCTL_LO + VCTL_HI) / 2)
                if best is None or score < best[0]:
                    best = (score, b, v)
    if best is None:
        raise spice.SimulationError(f"no band reaches {target / 1e9:.3f} GHz inside the control window")
    _, band, v_est = best
    # b: the band's ring alone with every real load, started by ren and its divider
    # by den, at the estimate and then by secant steps (the first from the loaded
    # pair's slope) until it runs within PRESET_TOL of the channel, at most
    # PRESET_STEPS runs more: a preset error is a frequency step that the loop's
    # integrator must take up through the slow tail of R1-C1. The last run's edges
    # and divider start are what the loop uses.
    index = candidates.index(band)
    f_lo, f_hi = steady_frequency(loaded[2 * index][0]), steady_frequency(loaded[2 * index + 1][0])
    slope = (f_hi - f_lo) / (VCTL_HI - VCTL_LO)
    # den rises with ren, as the logic raises both on one ref_buf edge (S_ARM)
    den_rel = 0.0
    den_at = t_ren + den_rel
    t_stop = den_at + (2 * n + 24) / target
    v0 = v_est
    (edges, divs), = run_copies(folder, head, "check", [(v0, band)], n, t_stop, t_ren, den_at)
    f0 = steady_frequency(edges)
    print(f"preset: band {band} at {v0:.5f} V: {f0 / 1e9:.5f} GHz", flush=True)
    points = [(VCTL_LO, f_lo), (VCTL_HI, f_hi), (v0, f0)]
    for step in range(PRESET_STEPS):
        if abs(f0 / target - 1) <= PRESET_TOL:
            break
        v_prev, f_prev = v0, f0
        v0 = min(max(v0 - (f0 - target) / slope, VCTL_LO - 0.05), VCTL_HI + 0.05)
        (edges, divs), = run_copies(folder, head, f"check{step + 2}", [(v0, band)], n, t_stop, t_ren, den_at)
        f0 = steady_frequency(edges)
        print(f"preset: band {band} at {v0:.5f} V: {f0 / 1e9:.5f} GHz", flush=True)
        points.append((v0, f0))
        if (f0 - f_prev) * (v0 - v_prev) > 0:
            slope = (f0 - f_prev) / (v0 - v_prev)
    # The preset only has to start the loop near lock: the loop pulls in the rest.
    # 0.5 % at 7 GHz is about 7 mV of control voltage.
    if abs(f0 / target - 1) > 5e-3:
        raise spice.SimulationError(f"the preset ring runs at {f0 / 1e9:.4f} GHz, not {target / 1e9:.4f}")
    print(f"preset: the ring runs {(f0 / target - 1) * 100:+.3f} % off the channel at the preset", flush=True)
    div_first = divs[divs > den_rel]
    if edges.size == 0 or div_first.size == 0:
        raise spice.SimulationError("the divider gave no rising edge after den in the preset run")
    trigger = np.nonzero(edges < div_first[0])[0][-1]  # the ring edge that makes div rise
    after = edges[edges > 0]
    count = int(np.count_nonzero(after <= edges[trigger]))   # ring rising edges from den (with ren) to it
    delay = div_first[0] - edges[trigger]
    print(f"preset: band {band}, vctl {v0:.5f} V, ring {f0 / 1e9:.5f} GHz; ren and den together, the ring's "
          f"first rising edge {after[0] * 1e12:.1f} ps after them; divider rises on ring edge {count} after den, "
          f"{delay * 1e12:.1f} ps after the edge", flush=True)
    if record is not None:
        record["ring_points"] = sorted(points)
        record["div_delay"] = delay
        record["ring_start_after_ren"] = after[0]
    return band, v0, edges, trigger, den_rel, slope


def gain_code(kvco, n, netlist=None, step=None):
    """The gain code that the logic's trim takes at this corner for the preset's K_VCO (Hz/V,
    the local slope near lock) at channel n: the count difference that its two windows
    would give, dC = K_chord x S x TRIM_WIN / (N x 250 MHz) with K_chord = K_VCO / RHO
    and S the precharge's current steps at this corner, down and up together (step, V;
    None: measured here by the model bench's short deck, stage_prechg_step, on the cells
    of netlist), rounded to
    the nearest count, then the logic's own law (rtl/make_trim_pkg.py's pick). Printed
    with the bandwidth that the trim law predicts for it (loop_gain.trim_estimate:
    typical G_t and the design's R1)."""
    if not (kvco > 0 and n > 0 and math.isfinite(kvco)):
        raise spice.SimulationError(f"the gain trim has no code for K_VCO {kvco / 1e9:.3f} GHz/V at N = {n}")
    if step is None:
        try:
            _, (up, down) = model_bench.stage_prechg_step(model_bench.Bench(netlist))
            step = up + down
        except mm.MeasurementError as error:
            raise spice.SimulationError(f"the trim's step: {error}") from None
    if not 0 < step < 1:
        raise spice.SimulationError(f"the trim's step {step} V is not a step")
    nums = make_trim_pkg.trim_numbers()
    dc = round(kvco / make_trim_pkg.RHO * step * TRIM_WIN / (n * F_REF))
    usable = nums["usable"]
    table = loop_gain.RELATIVE_GAIN
    wanted = make_trim_pkg.product(nums["per_v"], TRIM_WIN, nums["step_uv"]) / max(dc, 1) / (1 << make_trim_pkg.TRIM_Q)
    lo = table[usable[0]] * (table[usable[0]] / table[usable[1]]) ** 0.5
    hi = table[usable[-1]] * (table[usable[-1]] / table[usable[-2]]) ** 0.5
    if dc < TRIM_KCNT_MIN or dc >= 1 << 12 or not lo <= wanted <= hi:
        raise spice.SimulationError(f"the gain trim has no code for K_VCO {kvco / 1e9:.3f} GHz/V at N = {n}: "
                                    f"dC {dc}, wanted relative gain {wanted:.3f} outside {lo:.3f} to {hi:.3f}")
    code = make_trim_pkg.pick(dc, nums, TRIM_WIN)
    bw = loop_gain.trim_estimate(code, kvco, n) / (2 * math.pi)
    print(f"preset: K_VCO {kvco / 1e9:.3f} GHz/V in the chosen band, trim step {step * 1e3:.2f} mV at this "
          f"corner, dC {dc}: gain code {code} (the logic's trim law), predicted bandwidth {bw / 1e6:.2f} MHz "
          f"(trim estimate, typical G_t and R1)", flush=True)
    return code


def reference_edges(count, jump_at, jump, step_at, step):
    """ref_in's rising edges (50 % points, s): REF_START + k T_REF for k = 0 .. count - 1,
    `jump` later from edge jump_at on (the start's phase error, set once the logic has
    started the ring) and `step` later again from edge step_at on (the phase step)."""
    edges = REF_START + T_REF * np.arange(count)
    edges[jump_at:] += jump
    edges[step_at:] += step
    return edges


def reference_points(edges):
    """ref_in's source as PWL points: a 0-to-vdd square, 50 ps edges, high 1.95 ns from
    the start of each rise, rising through its 50 % point at each of `edges`."""
    points = [(0.0, 0)]
    for e in edges:
        t = e - 25e-12
        points += [(t, 0), (t + 50e-12, 1), (t + 2.0e-9, 1), (t + 2.05e-9, 0)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise spice.SimulationError("the reference's points do not rise in time")
    return points


def precharge_code(v0):
    """The precharge code whose level lies nearest v0 (V): the levels of analog/prechg.sp's
    table, 201 mV + 20.0 mV x code at tt and the same fractions of the supply at ss and ff
    (191 + 18.7 k and 211 + 21.2 k mV there), vdd x (10.05 + k) / 35; the code the bench
    loads as PRE_SET, kept by the logic for wake (the run itself starts with the
    precharge off, CTRL.hold)."""
    levels = VDD * (10.05 + np.arange(16)) / 35
    return int(np.argmin(np.abs(levels - v0)))


def start_fraction(corner, n, environ=os.environ):
    """(the start as a fraction of the ring period, where it came from) for this run.

    The table START_FRAC by corner and channel, unless the environment variable
    START_VARIABLE holds a fraction of its own (-START_LIMIT < value < START_LIMIT).
    An unknown corner or channel, or a value that is not such a number, fails.
    """
    text = environ.get(START_VARIABLE)
    if text is not None and text.strip() != "":
        try:
            frac = float(text)
        except ValueError:
            raise spice.SimulationError(f"${START_VARIABLE} is {text!r}, not a fraction of the ring period") from None
        if not (np.isfinite(frac) and -START_LIMIT < frac < START_LIMIT):
            raise spice.SimulationError(f"${START_VARIABLE} is {frac}: the start must lie within "
                                        f"+-{START_LIMIT} of the ring period")
        return frac, f"${START_VARIABLE}"
    if (corner, n) not in START_FRAC:
        raise spice.SimulationError(f"the start table has no entry for corner {corner!r}, N = {n}")
    return START_FRAC[(corner, n)], "the bench's table"


def logic_probe(folder, head, library, writes, d_rb, pen_early=False):
    """The logic alone on the loop run's reference and register writes (no IP): the
    ref_buf edge on which it raises ren, and ren's 50 % point after that edge (s).

    ref_buf here is a square rising through vdd / 2 at the loop run's ref_buf edges
    (REF_START + k T_REF + d_rb, before any jump: ren rises before it); div, upd and
    dnd are held low, as the stopped divider and the aid PFD in reset hold them before
    ren. The logic must raise ren once, and keep den with it, and raise neither aen nor,
    unless pen_early (a start without CTRL.hold: the precharge drives the filter in
    S_PREACQ and S_RESTART), pen before it."""
    count = PROBE_EDGES
    edges = REF_START + T_REF * np.arange(count) + d_rb
    points = [(0.0, 0)]
    for e in edges:
        points += [(e - 10e-12, 0), (e + 10e-12, 1), (e + T_REF / 2 - 10e-12, 1), (e + T_REF / 2 + 10e-12, 0)]
    pwl = " ".join(f"{t:.6e} {'{vdd}' if v else '0'}" for t, v in points)
    body = [f"Vrb ref_buf 0 PWL({pwl})", "Vdiv div 0 0", "Vupd upd 0 0", "Vdnd dnd 0 0"]
    body += loop_logic.bridge_lines(library)
    body += loop_logic.bus_sources(edges, writes, FIRST_WRITE, RST_AT, count - loop_logic.READ_TAIL)
    body += [f"Cl{b} {b} 0 1f" for b in loop_logic.TO_PORTS]
    t_stop = edges[-1] + T_REF / 4
    probes = ["v(ref_buf)", "v(lg_d_ren)", "v(lg_d_den)", "v(lg_d_aen)", "v(lg_d_pen)"]
    deck = folder / "logic_probe.sp"
    text = head + "\n".join(body) + f"""
.save {' '.join(probes)}
.tran 1e-12 {t_stop:.6e} 0 2e-12
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata logic_probe.txt {' '.join(probes)}
quit
.endc
.end
"""
    deck.write_text(text)
    spice.run(deck, folder / "logic_probe.log")
    data = spice.read_wrdata(folder / "logic_probe.txt", probes, t_end=t_stop)
    time = data["time"]
    ren = spice.crossings(time, data["v(lg_d_ren)"], VDD / 2, rising=True)
    den = spice.crossings(time, data["v(lg_d_den)"], VDD / 2, rising=True)
    if ren.size != 1 or den.size != 1 or abs(ren[0] - den[0]) > 1e-13:
        raise loop_logic.LogicError(f"the logic raised ren {ren.size} and den {den.size} times in its probe run, "
                                    "not once together")
    for name in ("v(lg_d_aen)",) + (() if pen_early else ("v(lg_d_pen)",)):
        if np.max(data[name]) > VDD / 2:
            raise loop_logic.LogicError(f"the logic raised {name[5:-1]} before ren in its probe run")
    k = int(np.searchsorted(edges, ren[0]) - 1)
    latency = float(ren[0] - edges[k])
    if not 0 < latency < T_REF / 4:
        raise loop_logic.LogicError(f"ren rose {latency * 1e12:.1f} ps after a ref_buf edge in the probe run")
    print(f"logic: ren and den rise on ref_buf edge {k} (counted from 0), {latency * 1e12:.1f} ps after it "
          f"(the logic alone, {count} reference edges)", flush=True)
    return k, latency


def start_placement(e_ren, latency, d_rb, d_refd, trigger_after_ren, phase_err0):
    """Where the start puts the reference: (t_ren, first, natural, t_refd1, jump), s.

    e_ren and latency: the ref_buf edge (from 0) on which the logic raises ren and ren's
    50 % point after it (logic_probe); d_rb and d_refd: ref_buf's and refd's delays after
    ref_in's 50 % point (the model stage's timing); trigger_after_ren: the divider's
    trigger edge after ren in the preset's last check; phase_err0: the start asked (the
    trigger edge after the first paired refd edge, positive late). t_ren: ren's rise in
    the run; first: the reference edge paired with the trigger edge (e_ren + 1);
    natural: the trigger edge after that refd edge without a jump; t_refd1: the first
    paired refd edge that the start asks; jump: what every reference edge from `first`
    on comes later by. The same place for every start asked (-START_LIMIT to
    START_LIMIT of the ring period): the run then judges the start it got (start_got).
    """
    t_ren = REF_START + e_ren * T_REF + d_rb + latency
    t_trigger = t_ren + trigger_after_ren
    first = e_ren + 1                           # the reference edge paired with the trigger edge
    natural = t_trigger - (REF_START + first * T_REF + d_refd)
    t_refd1 = t_trigger - phase_err0
    jump = t_refd1 - d_refd - (REF_START + first * T_REF)
    return t_ren, first, natural, t_refd1, jump


def loop_deck(folder, head, n, band, v0, edges, trigger, timing, code, pre, bias, phase_err0, library,
              writes=None, filter_v=None, driven=False):
    """The closed-loop deck with the logic acting; returns (deck, t_stop, t of the first
    paired refd edge, probes, the start's figures).

    writes: the register writes (default: bus_program's, a bypass start with hold, the
    bench's lock window and pre-acquisition wait); a list without CTRL.hold lets the
    logic raise pen before ren (logic_probe's pen_early). phase_err0 None: no jump, the
    design's own start (the wake's, bench wake). filter_v: the filter's three nodes'
    start (default v0, the preset's control voltage). The run holds CYCLES reference
    cycles from the first paired refd edge, the reference step at STEP_CYCLE when that
    lies inside them. driven: the deck for benches/loop_drive.py, which chooses the
    step's cycle and the run's length while it runs (STEP_LAST, POST_LAST bound them):
    the reference ref_s is then ref_a + sel x (ref_b - ref_a), ref_b every edge of
    ref_a STEP later and sel the DC source STEP_SELECT at 0 V, the .tran reaches the
    longest run those bounds allow, the bus's KCNT_HI tail comes from DC sources that
    the driver sets (loop_logic.bus_sources), and the control block runs nothing; the
    driver's configuration is returned as a sixth item.

    The reference runs from REF_START; rst_n rises at RST_AT; the bench writes its
    preset through the register bus (loop_logic.bus_program), and the logic raises ren
    and den on the ref_buf edge that its probe run found (logic_probe). The ring's
    edges after ren and the divider's trigger edge are those of the preset's last
    check, where ren and den rose together through the same 1 kohm; from the next
    reference edge on, every edge comes `jump` later, so that the first refd edge that
    the aid PFD pairs with the trigger edge comes phase_err0 (s, the start) before it:
    the start's phase error. Without the jump the ring would start natural_ps from
    that refd edge (the design's own start at this corner and channel, printed).
    """
    if trigger >= edges.size:
        raise spice.SimulationError("the preset run holds too few ring edges")
    d_refd, d_rb = timing["refd_delay"], timing["refd_delay"] - timing["refd_after_ref_buf"]
    if writes is None:
        writes = loop_logic.bus_program(n, band, code, pre, LOCK_WIN_LOADED, PRE_ACQ_LOADED)
    hold = any(a == loop_logic.A_CTRL and d & loop_logic.CTRL_HOLD for a, d in writes)
    filter_v = v0 if filter_v is None else filter_v
    e_ren, latency = logic_probe(folder, head, library, writes, d_rb, pen_early=not hold)
    if phase_err0 is None:
        # the design's own start: the reference without a jump
        phase_err0 = start_placement(e_ren, latency, d_rb, d_refd, edges[trigger], 0.0)[2]
    t_ren, first, natural, t_refd1, jump = start_placement(e_ren, latency, d_rb, d_refd, edges[trigger], phase_err0)
    if abs(jump) > MAX_JUMP:
        raise spice.SimulationError(f"the start needs the reference {jump * 1e12:+.1f} ps off its period, "
                                    f"beyond {MAX_JUMP * 1e9:.1f} ns")
    cycles = (STEP_LAST + 1 + POST_LAST + loop_drive.END_EXTRA) if driven else CYCLES
    count = first + cycles + 3
    if driven:
        ref = reference_edges(count, first, jump, count, 0.0)
        sources = [f"Vrefa ref_a 0 PWL({pwl_text(ref)})", f"Vrefb ref_b 0 PWL({pwl_text(ref + STEP)})",
                   f"{STEP_SELECT} ref_sel 0 dc 0", "Bref ref_s 0 V = v(ref_a) + v(ref_sel) * (v(ref_b) - v(ref_a))"]
    else:
        ref = reference_edges(count, first, jump, first + STEP_CYCLE, STEP)
        sources = [f"Vref ref_s 0 PWL({pwl_text(ref)})"]
    t_stop = t_refd1 + cycles * T_REF + STEP + 0.5e-9
    # tsu and tsd, the gain trim's current steps, tied low: the run starts bypassed (no
    # trim), and the logic's are not in the co-simulation's output vector
    # (rtl/eclap_ctrl_cosim.sv)
    body = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vtsu tsu 0 0", "Vtsd tsd 0 0", *sources,
            "Rref ref_s ref_in 200", "Cpad ref_in 0 10f",
            f".include {(Path.cwd() / TOP).resolve()}",
            f"xdut {PORTS} eclap",
            "Cclk clk_out 0 20f", "Crb ref_buf 0 5f", "Cdiv div 0 5f", "Cupd upd 0 5f", "Cdnd dnd 0 5f"]
    body += loop_logic.bridge_lines(library)
    if driven:
        tail_from = None
        bus, tail = loop_logic.bus_sources(ref + d_rb, writes, FIRST_WRITE, RST_AT, None, vdd=VDD)
        body += bus
    else:
        tail_from = int(np.searchsorted(ref, t_stop - 1.5 * T_REF))
        body += loop_logic.bus_sources(ref + d_rb, writes, FIRST_WRITE, RST_AT, tail_from)
    body.append(f".ic v(xdut.icp)={filter_v:.6f} v(xdut.vctl)={filter_v:.6f} v(xdut.xlpf.n1)={filter_v:.6f} "
                + " ".join(f"v(xdut.{name})={value:.6f}" for name, value in bias.items()))
    probes = ["v(xdut.ring)", "v(ref_buf)", "v(xdut.refd)", "v(xdut.vctl)", "v(xdut.vbn)", *AID_NODES,
              *FILTER_NODES,
              "i(vdd)", "v(ren)", "v(den)", "v(aen)", "v(pen)", "v(lg_d_ren)", "v(lg_lock)"]
    probes += [f"v(lg_rd{i})" for i in range(8)]
    deck = folder / "loop.sp"
    write_deck(deck, head, body, t_stop, probes, "loop.txt", n, run=not driven)
    start = {"natural_ps": natural * 1e12, "natural_frac": natural * n * F_REF, "jump_ps": jump * 1e12,
             "ren_edge": e_ren, "pre_code": pre, "t_ren": t_ren, "first": first, "v0": filter_v,
             "status_from": FIRST_WRITE + len(writes), "tail_from": tail_from, "t_refd1": t_refd1}
    said = (f"loop: the logic raises ren and den on reference edge {e_ren} ({t_ren * 1e9:.4f} ns); the ring would "
            f"start {natural * 1e12:+.1f} ps from the refd edge it pairs with ({natural * n * F_REF:+.3f} of its "
            f"period); the reference comes {jump * 1e12:+.1f} ps later from edge {first} on, for the start "
            f"{phase_err0 * 1e12:+.1f} ps")
    if not driven:
        print(said + f"; {CYCLES} reference cycles from there to {t_stop * 1e9:.1f} ns"
              + (f", the reference {STEP * 1e12:.0f} ps later from refd edge {STEP_CYCLE}" if STEP_CYCLE < CYCLES
                 else ", no reference step"), flush=True)
        return deck, t_stop, t_refd1, probes, start
    print(said + f"; the reference {STEP * 1e12:.0f} ps later from the cycle after the loop has locked (at the "
          f"latest from refd edge {STEP_LAST + 1}), the run's end once it has settled again (at the latest "
          f"{POST_LAST + loop_drive.END_EXTRA} cycles after the step, {t_stop * 1e9:.1f} ns)", flush=True)
    config = {"folder": str(folder.resolve()), "deck": deck.name, "log": "loop.log", "data": "loop.txt",
              "result": DRIVE_RESULT, "lock": DRIVE_LOCK, "probes": probes, "ring": "v(xdut.ring)",
              "ref_buf": "v(ref_buf)", "refd": "v(xdut.refd)", "lock_flag": "v(lg_lock)", "aen": "v(aen)",
              "select": STEP_SELECT, "tail": tail, "t_ref": T_REF, "vdd": VDD, "n": int(n), "step": STEP,
              "t_refd1": float(t_refd1), "first": int(first), "ref_in": [float(x) for x in ref],
              "ref_buf_delay": float(d_rb), "bus_edge": 20e-12, "pre_span": PRE_SPAN, "span": SPAN,
              "step_last": STEP_LAST, "post_last": POST_LAST, "first_check": AID_ACQ_CYCLES + PRE_SPAN - 1}
    return deck, t_stop, t_refd1, probes, start, config


def pwl_text(edges):
    """ref_in's PWL points (reference_points) as a source's text, the high level {vdd}."""
    return " ".join(f"{t:.6e} {'{vdd}' if v else '0'}" for t, v in reference_points(edges))


# The aid pulses counted: the dead-zone creator's own outputs (the top's nets upda and
# dnda, into the aid pump and the hand-over gate), not the ports upd and dnd, which the
# pulse stretchers drive for the logic (analog/pstretch.sp).
AID_NODES = ("v(xdut.upda)", "v(xdut.dnda)")
# The loop filter's other two nodes (lpf.sp: icp, and n1 between R1 and C1), beside
# vctl: the state from which the real-number model is started (handover).
FILTER_NODES = ("v(xdut.icp)", "v(xdut.xlpf.n1)")


def write_stage(path, stage):
    """The measurements that the real-number model's parameter set is written from, as
    JSON (plain numbers, lists and dicts), so that the set can be rebuilt from a run."""
    import json

    def plain(x):
        if isinstance(x, dict):
            return {str(k): plain(v) for k, v in x.items()}
        if isinstance(x, (list, tuple)):
            return [plain(v) for v in x]
        if isinstance(x, (np.integer,)):
            return int(x)
        if isinstance(x, (np.floating,)):
            return float(x)
        return x
    path.write_text(json.dumps(plain(stage), indent=1) + "\n")
MODEL_CYCLES = 120         # reference cycles of the model's run (it must settle within them)


def start_got(ring_edges, refd1, phase_err0, n):
    """The start that the run got (s, positive late): the ring edge nearest the place
    where the bench set the divider's trigger edge (refd1 + phase_err0: refd1 the run's
    first paired refd edge, phase_err0 the start asked), less refd1.

    The ring edge nearest refd1 itself (phase_err0_ps) is that edge only while the start
    lies within half a ring period of refd1: a start asked near half a period that lands
    past it has the ring edge before (or after) it nearest, on the other side. This is
    the trigger edge's own place, on the side asked, so a start that lands a little past
    half a period is judged as the start it got. The run fails if that edge lies more
    than START_CHECK of the ring period from the start asked (a wrong edge, sign or
    jump), or if the ring has no edge on one side of that place, or an input is not a
    finite number."""
    ring = np.asarray(ring_edges, float)
    if not (np.isfinite(refd1) and np.isfinite(phase_err0)) or not np.all(np.isfinite(ring)):
        raise spice.SimulationError("the start: the ring's edges, the first refd edge or the start asked "
                                    "is not a number")
    if ring.size < 2 or np.any(np.diff(ring) <= 0):
        raise spice.SimulationError(f"the start: the ring gave {ring.size} rising edges, not two or more in order")
    period = 1 / (n * F_REF)
    aim = refd1 + phase_err0
    if not ring[0] < aim < ring[-1]:
        raise spice.SimulationError(f"the start: no ring edge on each side of the place set for the trigger edge "
                                    f"({aim * 1e9:.4f} ns)")
    after = int(np.searchsorted(ring, aim))
    late, early = ring[after], ring[after - 1]
    got = float((late if late - aim < aim - early else early) - refd1)
    if abs(got - phase_err0) > START_CHECK * period:
        raise spice.SimulationError(f"the start: the ring edge nearest the place set for the trigger edge lies "
                                    f"{got * 1e12:+.1f} ps from the first refd edge, not within "
                                    f"{START_CHECK * period * 1e12:.1f} ps of the {phase_err0 * 1e12:+.1f} ps "
                                    "that the bench set (a wrong edge, sign or jump)")
    return got


def start_line(phase_err0, got, nearest, n):
    """The log's line on the start: asked and got (s and fractions of the ring period),
    and where the ring edge nearest the first refd edge (nearest, s) lies when the start
    got lies past half a ring period (the other side)."""
    f = n * F_REF
    text = (f"start: asked {phase_err0 * f:+.4f} of the ring period ({phase_err0 * 1e12:+.2f} ps), got "
            f"{got * f:+.4f} ({got * 1e12:+.2f} ps, {(got - phase_err0) * 1e12:+.2f} ps off the one asked)")
    if abs(nearest - got) > 0.5 / f:
        text += (f"; past half a ring period: the ring edge nearest the first refd edge lies "
                 f"{nearest * 1e12:+.2f} ps from it, on the other side (phase_err0_ps); once the ring "
                 "moves back inside half a period, the count of slips (by the nearest edge) holds that "
                 "move as one slip")
    return text


def analyse(folder, data, n, t_refd1, bias, loop, lock_offset, phase_err0, aid_off_cycle=None):
    """The loop's figures: the start, the acquisition and the lock before the step at the
    lock point, lock, offset, power and spur over the last SPAN cycles, and the settling
    after the step in the transistors and in the model.

    Returns (figures, error): error is None, or the reason (text) why the step's
    settling could not be measured (a loop that did not settle, or slipped at the
    step); the other figures stand, and the bench prints them before it fails.
    aid_off_cycle: the reference cycle (from the first paired refd edge, 0) after which
    the aid pump is off (the logic's aen fell), or None if it stayed on."""
    time = data["time"]
    # Edges before the first reference edge come from the power-up of a run that
    # starts from zero on every node (uic); they are not reference edges.
    ref_buf = loop_measure.rising_edges(time, data["v(ref_buf)"], VDD)
    ref_buf = ref_buf[ref_buf > t_refd1 - 0.5 * T_REF]
    refd_at = loop_measure.rising_edges(time, data["v(xdut.refd)"], VDD)
    refd_at = refd_at[refd_at > t_refd1 - 0.5 * T_REF]
    if ref_buf.size < 2 or refd_at.size < 2:
        raise spice.SimulationError("ref_buf or refd has fewer than two rising edges")
    # the bias reference started at its operating point and stayed there
    vbn = float(np.interp(t_refd1, time, loop_measure._finite("vbn", data["v(xdut.vbn)"])))
    if abs(vbn - bias["vbn"]) > BIAS_TOL:
        raise spice.SimulationError(f"vbn is {vbn:.5f} V at the first reference edge, not the operating "
                                    f"point's {bias['vbn']:.5f} V: the bias reference had not settled")
    # refd's delay from ref_buf in this run (before the step), the centre of the
    # nearest-edge search; the lock point that the design holds lies lock_offset from it
    centre = loop_measure.refd_centre(ref_buf, refd_at)
    lock_point = centre + lock_offset        # from ref_buf
    figures = loop_measure.measure(data, "v(xdut.ring)", "v(ref_buf)", "i(vdd)",
                                   VDD, n, SPAN, lock_point, centre, start=t_refd1 - 0.5 * T_REF)
    ring = loop_measure.rising_edges(time, data["v(xdut.ring)"], VDD)
    used, off = loop_measure.offsets(ring, refd_at)
    if used.size == 0 or abs(used[0] - t_refd1) > 0.5 * T_REF:
        raise spice.SimulationError("the first refd edge is not where the bench placed it")
    figures["phase_err0_ps"] = off[0] * 1e12
    got = start_got(ring, used[0], phase_err0, n)
    figures["start_got_ps"] = got * 1e12
    figures["start_got_frac"] = got * n * F_REF
    print(start_line(phase_err0, got, off[0], n), flush=True)
    figures["lock_point_ps"] = lock_offset * 1e12
    figures["locked_after_step"] = figures["locked"]
    figures["lock_offset_after_ps"] = figures["lock_offset_ps"]
    figures["lock_worst_after_ps"] = figures["lock_worst_ps"]
    figures["freq_err_after_ppm"] = figures["freq_err"] * 1e6
    # the offset from refd over the last SPAN cycles, signed (positive: the ring is late on refd)
    figures["refd_offset_ps"] = figures["centre_offset_ps"]
    figures["refd_delay_ps"] = centre * 1e12
    edges, offsets = figures["edges"], figures["offsets"]
    first = edges[0]
    if abs(first - (t_refd1 - centre)) > 0.5 * T_REF:
        raise spice.SimulationError("the first reference edge of the offsets is not the run's first")
    if edges.size < CYCLES + 1:
        raise spice.SimulationError(f"the run holds {edges.size} reference cycles, not {CYCLES + 1}")
    # The acquisition: cycle slips and the aid path's pulses (upd, dnd), by reference
    # cycle from the first (0); the last cycle with an aid pulse is where the logic's
    # lock detector would start counting its quiet windows before it lets aen fall.
    slip = loop_measure.slips(ring, edges, offsets, n)
    figures["slips_before_step"] = int(np.count_nonzero(slip[:STEP_CYCLE - 1]))
    figures["slips"] = int(np.count_nonzero(slip))
    figures["slips_net"] = int(slip.sum())
    ref_cycles = edges + centre                # refd's edges, one a reference cycle
    pulses = np.concatenate([loop_measure.pulse_cycles(time, data[name], VDD, ref_cycles)
                             for name in AID_NODES])
    figures["aid_pulses"] = int(pulses.size)
    figures["aid_pulses_after_aen"] = (int(np.count_nonzero(pulses > aid_off_cycle))
                                       if aid_off_cycle is not None else 0)
    if pulses.size:
        figures["aid_last_cycle"] = int(pulses.max())
    # the lock before the step at the lock point, and its time from the first reference edge
    until = first + (STEP_CYCLE - 0.5) * T_REF
    pre = loop_measure.acquisition(ring, edges, offsets, first, until, PRE_SPAN, lock_point, n)
    figures["locked_before_step"] = pre["locked"]
    figures["lock_offset_before_ps"] = pre["mean_ps"]
    figures["lock_worst_before_ps"] = pre["worst_ps"]
    figures["freq_err_before_ppm"] = pre["freq_err"] * 1e6
    figures["lock_ns"] = pre["lock_ns"]
    if pre["lock_ns"] is not None:
        figures["lock_cycle"] = int(round(pre["lock_ns"] * 1e-9 / T_REF))
    figures["locked"] = int(figures["locked"] and pre["locked"])
    # the ring's frequency error at the counts' hand-over (the judge's slope over the
    # PRE_SPAN cycles from AID_ACQ_CYCLES), against the one that the counts assumed
    hand = loop_measure.judge(ring, edges, offsets, lock_point, n, AID_ACQ_CYCLES, PRE_SPAN)
    figures["handover_freq_err_measured_ppm"] = hand["freq_err"] * 1e6
    loop_measure.write_lock_csv(folder / "lock_vctl.csv", figures["edges"], figures["offsets"],
                                time, data["v(xdut.vctl)"], lock_point)
    # The step. The transistors' offsets and the model's, both from the lock point that
    # the main path holds (lock_offset, measured on the chain at this gain code): the
    # model starts where the transistors were at the first reference edge and is given
    # the same step, so the start's own slow tail (R1-C1) is in both. The settling time
    # of each: from the step's first edge until the offset stays within +-10 ps of the
    # lock point (loop_measure.settle_time).
    dev = offsets - lock_point               # offsets are ring minus ref_buf
    # the record for the step's plot, the transistors alone (the real-number model's
    # stage writes it again with the model's column where the model ran)
    loop_measure.write_step_csv(folder / "step.csv", edges, dev, None, STEP_CYCLE)
    if abs(edges[STEP_CYCLE] - edges[STEP_CYCLE - 1] - T_REF - STEP) > 2e-12:
        raise spice.SimulationError("the reference edge of the step is not where the bench placed it")
    figures["step_ps"] = (offsets[STEP_CYCLE] - offsets[STEP_CYCLE - 1]) * 1e12
    figures["offset_end_ps"] = dev[-1] * 1e12
    try:
        if abs(figures["step_ps"] * 1e-12 + STEP) > 0.5 * STEP:
            raise spice.SimulationError(f"the step moved the ring's offset by {figures['step_ps']:+.1f} ps, "
                                        f"not about {-STEP * 1e12:.0f} ps")
        settle_t = loop_measure.settle_time(edges[STEP_CYCLE:], dev[STEP_CYCLE:])
    except spice.SimulationError as error:
        return figures, f"the step's settling: {error}"
    figures["settle_ns"] = settle_t * 1e9
    # the sampled linear model beside it, as a figure only (model_agreement reads the
    # real-number model's, loop_realnum)
    try:
        linear = model_run(loop, dev[0], max(MODEL_CYCLES, edges.size - 1))
        figures["linear_offset_end_ps"] = linear[edges.size - 1] * 1e12
        settle_l = loop_measure.settle_time(np.arange(linear.size - STEP_CYCLE) * T_REF, linear[STEP_CYCLE:])
        figures["settle_linear_ns"] = settle_l * 1e9
        figures["settle_linear_err_pct"] = loop_realnum.settle_error_pct(settle_l, settle_t)
    except spice.SimulationError as error:
        print(f"settling: the sampled linear model's not measured: {error}", flush=True)
    figures["_edges"], figures["_dev"], figures["_centre"] = edges, dev, centre
    return figures, None


FIGURES = ("start_frac", "start_ps", "start_got_frac", "start_got_ps", "natural_start_ps", "natural_start_frac",
           "start_jump_ps", "ren_edge", "phase_err0_ps", "lock_point_ps", "aen_on_cycle", "aen_off_cycle",
           "aen_rises", "aen_falls",
           "vctl_drift_ren_mv", "logic_lock_cycle", "logic_locked_end", "realigns", "realign_states", "lol",
           "cal_err",
           "locked_before_step", "lock_cycle", "lock_offset_before_ps", "lock_worst_before_ps",
           "freq_err_before_ppm", "locked_after_step", "lock_offset_after_ps", "lock_worst_after_ps",
           "freq_err_after_ppm", "slips_before_step", "slips", "slips_net", "aid_pulses",
           "aid_pulses_after_aen", "aid_last_cycle",
           "phase_offset_ps", "refd_offset_ps", "refd_delay_ps", "fout_ghz", "power_mw", "spur_dbc",
           "step_ps", "settle_ns", "settle_model_ns", "settle_err_pct", "settle_linear_ns", "settle_linear_err_pct",
           "offset_end_ps", "model_offset_end_ps", "linear_offset_end_ps", "model_lock_offset_ps",
           "model_step_ps", "offset_handover_ps", "model_offset_handover_ps", "handover_freq_err_ppm",
           "model_handover_freq_err_ppm", "model_handover_shift_ps", "model_handover_state", "handover_model_vctl_v",
           "model_ren_edge", "model_ring_start_ps",
           "aid_dead_zone_up_ps", "aid_dead_zone_dn_ps", "aid_i_up_ua", "aid_i_dn_ua", "aid_pfd_offset_ps",
           "aid_pfd_rst_ps", "aid_w0_up_ps", "aid_w0_dn_ps", "aid_wp_up_ps", "aid_wp_dn_ps", "gate_w_up_ps",
           "gate_w_dn_ps",
           "step_cycle", "cycles",
           "count_aid_acq_cycles", "count_main_settle_cycles", "count_post_settle_cycles", "count_main_settle_model",
           "count_post_settle_model", "count_step_cycle", "count_cycles", "count_handover_ps",
           "count_handover_from_lock_ps", "count_aid_move_ps", "count_handover_freq_err_ppm", "count_handover_freq_bound_ppm",
           "count_handover_freq_floor_ppm", "count_handover_judged_ppm", "count_preset_err_ppm",
           "count_margin", "handover_freq_err_measured_ppm",
           "band", "gain_code", "pre_code", "model_gt_na_ps", "model_kvco_ghz_v", "model_td_ns", "model_pump_delay_ns",
           "model_carry", "model_bw_mhz", "model_pm_deg")


# The gain code and the sampled loop model's bandwidth and phase margin at it (the loop
# after trim): printed as figures as soon as the model stage has them (report_trim),
# before the counts and while the closed-loop run goes on, so that every run that gets
# past its model stage has them once, one line each, a run that fails or is cut later
# (its transient, its analysis, the time-out) too; report() leaves them out.
TRIM_FIGURES = ("gain_code", "model_bw_mhz", "model_pm_deg")


def report_trim(code, model_figures):
    """Print the gain code and the loop model's model_bw_mhz and model_pm_deg at it, one
    line each; a figure missing or not a finite number fails."""
    values = {"gain_code": code, **{k: model_figures.get(k) for k in TRIM_FIGURES[1:]}}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not np.isfinite(value):
            raise spice.SimulationError(f"the loop model after trim: {name} is {value!r}, not a number")
    print(f"model: after trim, gain code {code}: the sampled loop model's bandwidth "
          f"{values['model_bw_mhz']:.4g} MHz, phase margin {values['model_pm_deg']:.4g} degrees", flush=True)
    for name, value in values.items():
        spice.print_figure(name, value)


def report(figures):
    """Print the run's figures (FIGURES but TRIM_FIGURES, which report_trim printed)."""
    spice.print_figure("locked", figures["locked"])
    if figures["lock_ns"] is not None:
        spice.print_figure("lock_ns", figures["lock_ns"])
    else:
        print("lock_ns: not locked before the step", flush=True)
    for name in FIGURES:
        if name in TRIM_FIGURES:
            continue
        if name in figures:
            spice.print_figure(name, figures[name])
        else:
            print(f"{name}: not measured", flush=True)


def channel():
    text = os.environ.get("SIGNOFF_CHAN", "")
    try:
        n = int(float(text))
    except ValueError:
        raise spice.SimulationError(f"$SIGNOFF_CHAN is {text!r}, not a channel 20 to 28") from None
    if not 20 <= n <= 28:
        raise spice.SimulationError(f"channel {n} is outside 20 to 28")
    return n


def environment_number(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise spice.SimulationError(f"${name} is not set to a number") from None


VDD = 0.7
TEMP = 25.0


def logic_figures(data, t_refd1, start):
    """The logic's part of the run: where it raised ren (against its probe run), aen's
    rise and fall and lock's rise (reference cycles from the first paired refd edge, 0,
    rounded down), the sequencer's states read in STATUS once a cycle (midway between
    ref_buf edges), lol and cal_err at the end, and the realign count read in KCNT_HI
    over the last cycles. Returns (figures, aid_off_cycle)."""
    time = data["time"]
    ren = loop_measure.rising_edges(time, data["v(lg_d_ren)"], VDD)
    if ren.size == 0 or abs(ren[0] - start["t_ren"]) > 2e-12:
        raise loop_logic.LogicError("the logic raised ren elsewhere than in its probe run"
                                    + (f" ({(ren[0] - start['t_ren']) * 1e12:+.2f} ps)" if ren.size else ""))

    def cycles_of(name, rising):
        t = spice.crossings(time, data[name], VDD / 2, rising=rising)
        return [int(np.floor((x - t_refd1) / T_REF)) for x in t]

    # the control voltage when the logic starts the ring, against the preset's: before
    # ren the main path sees no ring edge and its pump charges the filter (the precharge
    # is off, CTRL.hold)
    figures = {"vctl_drift_ren_mv": (float(np.interp(ren[0], time, data["v(xdut.vctl)"])) - start["v0"]) * 1e3}
    aen_on, aen_off = cycles_of("v(aen)", True), cycles_of("v(aen)", False)
    lock_on = cycles_of("v(lg_lock)", True)
    figures["aen_rises"], figures["aen_falls"] = len(aen_on), len(aen_off)
    if aen_on:
        figures["aen_on_cycle"] = aen_on[0]
    if aen_off:
        figures["aen_off_cycle"] = aen_off[-1]
    if lock_on:
        figures["logic_lock_cycle"] = lock_on[0]
    aid_off = aen_off[-1] if aen_off and (not aen_on or aen_off[-1] >= aen_on[-1]) else None
    bits = [data[f"v(lg_rd{i})"] for i in range(8)]
    # STATUS read a quarter period after each ref_buf edge from the first after the
    # writes to the last before the address moves to KCNT_HI (the bus moves midway)
    ref_buf = loop_measure.rising_edges(time, data["v(ref_buf)"], VDD)
    ref_buf = ref_buf[ref_buf > REF_START - 0.5 * T_REF]
    edges = np.arange(start["status_from"], start["tail_from"])
    if ref_buf.size < edges[-1] + 1:
        raise loop_logic.LogicError(f"the run holds {ref_buf.size} ref_buf edges, not {edges[-1] + 1}")
    status = loop_logic.read_bits(time, bits, VDD, ref_buf[edges] + 0.25 * T_REF)
    cycles = edges - start["first"]
    lock, lol, cal_err, stopped, state = loop_logic.status_fields(status)
    runs = loop_logic.state_runs(cycles, state)
    print("logic: states by reference cycle (from the first paired refd edge, 0): "
          + ", ".join(f"{name} from {c}" for c, name in runs), flush=True)
    figures["lol"] = int(lol[-1])
    figures["cal_err"] = int(cal_err[-1])
    figures["logic_locked_end"] = int(lock[-1])
    kcnt_hi = loop_logic.read_bits(time, bits, VDD, np.array([time[-1] - 0.25 * T_REF]))
    figures["realigns"] = int(kcnt_hi[0] >> 4)
    figures["realign_states"] = sum(1 for _, name in runs if name == "S_REALIGN")
    return figures, aid_off


def check_counts(counts):
    """The sampled loop model's counts (loop_counts.counts) checked for sums that add up."""
    if counts["step_cycle"] != AID_ACQ_CYCLES + counts["main_settle_cycles"] + PRE_SPAN \
            or counts["cycles"] != counts["step_cycle"] + counts["post_settle_cycles"] + SPAN:
        raise spice.SimulationError("counts: the step's cycle or the run's length does not add up")


def run_counts(loop, n, phase_err0, lock_offset, aid, preset_edges):
    """The counts that the sampled loop model of this run asks for (loop_counts.counts),
    printed as figures beside the driven run's own (count_*): the start, the lock point,
    the aid stage's dead zone (aid None: not measured) and the preset's frequency error
    from its last run's ring edges. Returns them."""
    error = steady_frequency(preset_edges) / (n * F_REF) - 1
    try:
        counts = loop_counts.counts(loop, phase_err0, lock_offset, aid["dz_up"] if aid else None,
                                    aid["dz_dn"] if aid else None, error, STEP)
    except loop_gain.LoopModelError as problem:
        raise spice.SimulationError(f"counts: the loop model: {problem}") from None
    print(loop_counts.describe(counts), flush=True)
    check_counts(counts)
    return counts


def run_loop(head, folder, n, netlist, corner):
    """The whole bench from a deck head (corner and cells) and the cells' path (the same
    cells, for the model's stages); returns the figures.

    After the preset and the timing stage, the closed-loop run (benches/loop_drive.py,
    a process of its own) and the model stage (loop_model) run side by side: the run
    needs the lock point only once the loop may have locked, and waits for it there
    (DRIVE_LOCK, written here when the stage ends, or its error)."""
    began_run = time.time()
    frac, source = start_fraction(corner, n)
    phase_err0 = frac / (n * F_REF)
    print(f"start: the divider's trigger edge {frac:+.4f} of the ring period ({phase_err0 * 1e12:+.2f} ps) "
          f"from the first refd edge, positive late ({source}; corner {corner}, N = {n})", flush=True)
    library = loop_logic.build(folder)
    print(f"logic: built {library} from rtl/ (ngspice vlnggen, Verilator)", flush=True)
    t_ren = T_SETTLE           # ren and den in the preset's checks
    bias = bias_point(folder, head)
    record = {}
    band, v0, edges, trigger, den_rel, kvco = preset(folder, head, n, t_ren, record)
    code = gain_code(kvco, n, netlist)
    pre = precharge_code(v0)
    timing = model_bench.stage_timing(model_bench.Bench(netlist))
    deck, t_max, t_refd1, probes, start, config = loop_deck(folder, head, n, band, v0, edges, trigger, timing,
                                                            code, pre, bias, phase_err0, library, driven=True)
    print(f"loop: the longest run that the bounds allow is {t_max * 1e9:.1f} ns, {t_max / max_step(n):.0f} "
          f"maximum steps of {max_step(n) * 1e12:.3f} ps ({(time.time() - began_run) / 60:.1f} minutes so far)",
          flush=True)
    (folder / DRIVE_LOCK).unlink(missing_ok=True)
    (folder / DRIVE_RESULT).unlink(missing_ok=True)
    config_path = folder / "loop_drive_config.json"
    config_path.write_text(json.dumps(config))
    began = time.time()
    with open(folder / "loop_drive.log", "w") as drive_log:
        child = subprocess.Popen([sys.executable, str(Path(loop_drive.__file__).resolve()), str(config_path)],
                                 stdin=subprocess.DEVNULL, stdout=drive_log, stderr=subprocess.STDOUT)
    try:
        began_model = time.time()
        try:
            loop, timing, lock_offset, model_figures, stage = loop_model(n, code, kvco, netlist, v0,
                                                                         record["div_delay"], band, timing)
            print(f"model: its parameters took {time.time() - began_model:.0f} s of ngspice and Python, beside "
                  f"the closed-loop run", flush=True)
            report_trim(code, model_figures)
            counts = run_counts(loop, n, phase_err0, lock_offset, stage["aid"], edges)
        except (spice.SimulationError, mm.MeasurementError) as error:
            write_lock(folder, {"error": str(error)})
            raise
        write_lock(folder, {"lock_offset": float(lock_offset)})
        stage.update(band=band, ring_points=record["ring_points"],
                     ring_start_after_ren=record["ring_start_after_ren"],
                     start={k: (float(v) if isinstance(v, (float, np.floating)) else v) for k, v in start.items()},
                     n=n, corner=corner)
        write_stage(folder / "model_stage.json", stage)
        status = child.wait()
    finally:
        if child.poll() is None:
            child.kill()
            child.wait()
    driven = drive_result(folder, status)
    seconds = time.time() - began
    t_stop = driven["t_stop"]
    set_run(driven)
    start["tail_from"] = driven["tail_from"]
    print(f"loop: the closed-loop run took {seconds:.0f} s for {t_stop * 1e9:.0f} ns, "
          f"{seconds / (t_stop * 1e9):.2f} s a ns; the step from cycle {STEP_CYCLE} ({driven['step_reason']}), "
          f"{CYCLES} cycles ({driven['end_reason']})", flush=True)
    data = spice.read_wrdata(folder / "loop.txt", probes, t_end=t_stop)
    logic, aid_off = logic_figures(data, t_refd1, start)
    figures, error = analyse(folder, data, n, t_refd1, bias, loop, lock_offset, phase_err0, aid_off)
    edges, dev, centre = (figures.pop(k, None) for k in ("_edges", "_dev", "_centre"))
    if error is None:
        error = real_number_model(folder, data, n, stage, edges, dev, centre, lock_offset, start, band, code, pre,
                                  figures, counts)
    figures.update(model_figures)
    figures.update(loop_counts.figures(counts))
    if "handover_freq_err_measured_ppm" in figures:
        print(loop_counts.check_handover(counts, figures["handover_freq_err_measured_ppm"] * 1e-6), flush=True)
    figures.update(logic)
    figures["gain_code"] = code
    figures["band"] = band
    figures["pre_code"] = pre
    figures["start_frac"] = frac
    figures["start_ps"] = phase_err0 * 1e12
    figures["natural_start_ps"] = start["natural_ps"]
    figures["natural_start_frac"] = start["natural_frac"]
    figures["start_jump_ps"] = start["jump_ps"]
    figures["ren_edge"] = start["ren_edge"]
    figures["step_cycle"] = STEP_CYCLE
    figures["cycles"] = CYCLES
    return figures, error


def bench_niceness(temp):
    """The bench's niceness at temp (C): COLD_NICE below 0 C, where the step is 2.005 ps,
    else 0."""
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise spice.SimulationError(f"bench_niceness: the temperature {temp!r} is not a number")
    return COLD_NICE if temp < 0 else 0


def lower_priority(temp, renice=os.nice):
    """Gives this process (and so every process it starts later) bench_niceness(temp)
    more niceness through renice, printed; returns the niceness added."""
    nice = bench_niceness(temp)
    if nice:
        renice(nice)
        print(f"loop: the bench runs at niceness {nice} (below 0 C)", flush=True)
    return nice


def write_lock(folder, content):
    """The lock point's file for the driven run (DRIVE_LOCK), written whole or not at all."""
    part = folder / (DRIVE_LOCK + ".part")
    part.write_text(json.dumps(content))
    part.replace(folder / DRIVE_LOCK)


def drive_result(folder, status):
    """The driven run's result (DRIVE_RESULT) once its process has ended with status; its
    ngspice log is checked as spice.run checks one. Anything amiss raises."""
    log = folder / "loop.log"
    if log.is_file():
        spice.check_log(log.read_text(errors="replace"), str(log))
    path = folder / DRIVE_RESULT
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"the closed-loop run (exit {status}) left no result: {error}; "
                                    f"see {folder / 'loop_drive.log'}") from None
    if "error" in result or status != 0:
        raise spice.SimulationError(f"the closed-loop run (exit {status}): {result.get('error', 'no reason given')}")
    for key in ("step_cycle", "cycles", "t_stop", "tail_from", "step_reason", "end_reason"):
        if key not in result:
            raise spice.SimulationError(f"the closed-loop run's result has no {key}")
    return result


def set_run(driven):
    """The step's cycle and the run's cycles that the driven run chose, for the analysis."""
    global STEP_CYCLE, CYCLES
    step, cycles = driven["step_cycle"], driven["cycles"]
    if not (isinstance(step, int) and isinstance(cycles, int) and PRE_SPAN <= step < cycles - SPAN):
        raise spice.SimulationError(f"the closed-loop run chose the step at {step!r} and {cycles!r} cycles")
    STEP_CYCLE, CYCLES = step, cycles


def real_number_model(folder, data, n, stage, edges, dev, centre, lock_offset, start, band, code, pre, figures,
                      counts=None):
    """The real-number model's run beside the transistors (benches/loop_realnum.py): its
    figures go into figures; returns None, or the reason why the model gave no
    settling (printed by the bench in place of settle_model_ns and settle_err_pct).
    counts: the sampled loop model's (loop_counts.counts): the model runs their cycles
    after the step (cycles less step_cycle) past the run's step, at least."""
    writes = loop_logic.bus_program(n, band, code, pre, LOCK_WIN_LOADED, PRE_ACQ_LOADED)
    began = time.time()
    last = None if counts is None else STEP_CYCLE + counts["cycles"] - counts["step_cycle"]
    try:
        out = loop_realnum.compare(folder, data, VDD, n, stage, edges, dev, centre, lock_offset, STEP_CYCLE,
                                 start["ren_edge"], writes, FIRST_WRITE, RST_AT, REF_START - 0.5 * T_REF,
                                 model_runner, model_last=last)
    except (spice.SimulationError, run_model.ModelError) as error:
        return f"the real-number model: {error}"
    figures.update(out)
    print(f"model: the real-number model's run took {time.time() - began:.0f} s (build and run)", flush=True)
    return None


def model_runner(params_path, n, refs_ps, writes, rst_ps, handover, folder):
    """model/run_model.py's run_bench, the model built in folder."""
    return run_model.run_bench(params_path, n, refs_ps, writes, rst_ps, handover=handover, folder=folder)


def merged_cells(netlist, folder):
    """The cells of netlist with identical parallel transistors merged (spice.merge_parallel),
    written to cells_merged.spice in folder; returns its path."""
    path = folder / "cells_merged.spice"
    counts = spice.write_merged_cells(netlist, path, "loop")
    top = TOP.read_text()
    before = spice.flat_count(netlist.read_text() + "\n" + top, "eclap")
    after = spice.flat_count(path.read_text() + "\n" + top, "eclap")
    cells = ", ".join(f"{cell} {b} -> {a}" for cell, (b, a) in counts.items() if a != b)
    print(f"cells: eclap holds {before} transistor instances, {after} with parallel duplicates merged "
          f"({cells})", flush=True)
    return path


def main():
    global VDD, TEMP
    try:
        header, netlist, folder = spice.sign_off_inputs()
        VDD = environment_number("SIGNOFF_VDD")
        TEMP = environment_number("SIGNOFF_TEMP")
        lower_priority(TEMP)
        n = channel()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not TOP.is_file():
            raise spice.SimulationError(f"{TOP} is missing; the bench starts in the project's root")
        netlist = merged_cells(netlist, folder)
        head = spice.deck_head("Eclap closed loop", header, netlist)
        figures, error = run_loop(head, folder, n, netlist, corner)
        report(figures)
        if error is not None:
            print(f"settling: not measured: {error}", flush=True)
    except spice.SimulationError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
