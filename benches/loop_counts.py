"""Bench loop's counts of reference cycles, from the sampled loop model of the same run:
printed as figures (count_*) beside the counts that the driven run takes itself
(benches/loop_drive.py), which set the run.

The run, from the first paired refd edge (cycle 0): the aid loop's pull-in
(AID_ACQ_CYCLES), the main path's settling from the hand-over (main_settle), the
judged span before the step (PRE_SPAN), the step (30 ps), its settling (post_settle)
and the judged span at the end (SPAN). main_settle and post_settle come from the
sampled loop model (model/loop_gain.py, Loop, cycle_map) with the parameters that the
bench's model stage measured, judged by the bench's own judge (loop_measure.judge:
every ring edge within 10 ps of the lock point, the ring within 1e-4 of N x 250 MHz):

- The hand-over: the aid path falls silent at its dead zone's edge on the start's
  side (dz_up for a late start, -dz_dn for an early one, from refd, as the aid stage
  measures them); a start inside the dead zone is its own hand-over. The model starts
  there, e_h from the lock point, with the ring off the channel towards the lock point
  by the frequency error at hand-over (every filter node off by the same voltage), at
  most the one that the charge which moved the ring can leave. A charge Q into icp
  moves the ring's phase by K_VCO Q R1 (C1 / C)^2 / f_vco through the filter's zero
  (C: every capacitance of the filter) and leaves the ring K_VCO Q / (C f_vco) off the
  channel; with the ring p off the channel at the start (the preset's measured error,
  positive towards the lock point) and the hand-over t_h after it, a move dE leaves
  at most dE / tau + p (1 - t_h / tau), tau = R1 C1^2 / C (all the charge at the
  hand-over; charge given earlier moves the phase further by the integral path and
  leaves less), taken at t_h = 0 for p > 0 and at AID_ACQ_CYCLES for p < 0. The
  stopped ring's drift before ren is a start error of the same kind that the bench
  measures only in the transient (vctl_drift_ren_mv), so the error used is at least
  the one that makes the model's own judged frequency error over the PRE_SPAN cycles
  from the hand-over (the judge's least-squares slope, which holds the main path's
  own pull as well as the filter's offset) HANDOVER_ERR_FLOOR, the largest that the
  judge measured at a hand-over (floor_share); the bench prints each run's own
  against the model's judged one at the error used (check_handover). The model is run
  at ERR_SHARES of that error and the worst count is taken. Where the aid stage gave no dead zone, the hand-over is the
  start itself and the move that of a move from the start to the lock point.
- main_settle: from the hand-over, cycles until every later PRE_SPAN-cycle window
  passes the judge, times 1 + MARGIN, rounded up.
- post_settle: the same response with the step at the cycle before the judged span
  ends, from the step until every later SPAN-cycle window passes, times 1 + MARGIN.
MARGIN: the transistors settled 18.2 % slower than the sampled model after the step
at tt, N = 28 (settle_ns 53.4 against 43.6; bench loop, docs/failures/loop-late-start.md).

Any parameter that is not a number, a loop that never passes within HORIZON cycles, or
a judge that can't run raises spice.SimulationError.
"""

import math
import sys
from pathlib import Path

import numpy as np

import loop_measure
import spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_gain  # noqa: E402

T_REF = 4e-9
F_REF = 250e6
# The aid loop's pull-in from the farthest start (7/16 of the ring period from refd,
# 62.5 ps at N = 28; every start of START_FRAC lies within 62.5 ps of refd) to the
# capture's edge, measured on transistors: a probe of bench loop's deck at tt, N = 28,
# started 62.2 ps early (20 cycles; schematic, the blocks of commit ea75d11,
# docs/failures/loop-late-start.md) reached -38.0 ps, the capture's edge, at cycle 10,
# the aid path silent from cycle 4 (-53.8 ps). The hand-over is placed at cycle 10.
AID_ACQ_CYCLES = 10
# The judged frequency error at hand-over that the model's start must reach at least,
# a share of the channel towards the lock point, the largest that the judge measured
# at a hand-over: bench loop at tt, N = 28 from the start 62.5 ps late (`signoff sim
# build/probe/eclap_probe.toml loop --corner tt -j 2`, signoff/eclap.toml with a longer
# time-out, run build/signoff/l24d_tt on commit 30c5099, 97 cycles at 2.836 ps;
# schematic) gave +641.1 ppm over cycles 10 to 13 (the judge's least-squares slope),
# after the stopped ring's drift of -1.67 mV (vctl_drift_ren_mv) that the aid path had to
# take out first; at N = 20 from 62.5 ps early -471.5 ppm; on the former aid path (run
# build/signoff/tt28_full, d06b474) +602.9 ppm. It is a judged slope, so the model's
# start is matched to it by its own judged slope (floor_share), not taken as the
# filter's offset alone: from the same hand-over the model with no offset at all
# already gives a judged slope of some 340 ppm at tt, N = 28 (the main path's pull at
# 22 ps from the lock point), which the former use counted twice
# (docs/failures/loop-step-n28.md).
HANDOVER_ERR_FLOOR = 641.1e-6
PRE_SPAN = 4               # judged cycles before the step
SPAN = 8                   # judged cycles at the run's end
MARGIN = 0.25              # on the model's cycles (see above)
ERR_SHARES = (0.0, 0.25, 0.5, 0.75, 1.0)   # of the frequency error at hand-over
HORIZON = 400              # cycles of the model's response that are judged


def _number(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise spice.SimulationError(f"counts: {name} is {value!r}, not a number") from None
    if not math.isfinite(value) or (positive and not value > 0):
        raise spice.SimulationError(f"counts: {name} is {value}, not a {'positive ' if positive else ''}number")
    return value


def handover(start, dz_up, dz_dn):
    """The offset from refd (s) at which the aid path falls silent for a start (s from
    refd, positive late): the dead zone's edge on the start's side (dz_up late, -dz_dn
    early, both positive), or the start itself inside the dead zone."""
    start = _number("the start", start)
    dz_up, dz_dn = _number("the dead zone's late edge", dz_up, True), _number("the dead zone's early edge", dz_dn, True)
    if start > dz_up:
        return dz_up
    if start < -dz_dn:
        return -dz_dn
    return start


def handover_freq_err(filt, moved, preset_err=0.0, t_max=AID_ACQ_CYCLES * T_REF):
    """The frequency error at hand-over, a share of the channel towards the lock point,
    at most (see above): |moved| / tau + p (1 - t_h / tau), p the preset's error
    (positive: the ring fast) towards the lock point, t_h 0 for p > 0 and t_max for
    p < 0; not below 0 after a move (a ring moving away would not have come in). With
    no move (a start inside the dead zone) p itself, either sign (towards the lock point
    from e_h's side)."""
    moved, preset_err = _number("the aid path's move", moved), _number("the preset's error", preset_err)
    t_max = _number("the hand-over's latest time", t_max)
    tau = filt.r1 * filt.ca ** 2 / (filt.ca + filt.cb + filt.cc)
    if moved == 0:
        return preset_err
    p = preset_err * np.sign(moved)
    return max(0.0, abs(moved) / tau + (p if p >= 0 else p * max(0.0, 1 - t_max / tau)))


def response(loop, e0, dv, cycles, kicks=None):
    """e (s, from the lock point) at sampling instants 0 .. cycles: the sampled model
    (loop_gain.cycle_map, the held level as in loop_gain.sampled_response) started e0
    off with every filter node dv (V) off its lock value. kicks: {cycle: de}."""
    kicks = dict(kicks or {})
    phi, gamma = loop_gain.cycle_map(loop)
    x = np.array([dv, dv, dv, e0], dtype=float)
    held = 0.0
    out = [x[3]]
    for k in range(1, int(cycles) + 1):
        held = (1 - loop.carry) * x[3] + loop.carry * held
        x = phi @ x + gamma * loop.gt * T_REF * held
        x[3] += kicks.get(k, 0.0)
        out.append(x[3])
    e = np.array(out)
    if not np.all(np.isfinite(e)):
        raise spice.SimulationError("counts: the loop model's response is not finite")
    return e


def model_ring(e, n):
    """The model's ring edges (reference edge k's nearest ring edge e_k after it, n ring
    edges a reference cycle between them) and the reference edges used (s)."""
    k = np.arange(np.asarray(e).size)
    nearest = k * T_REF + np.asarray(e, float)
    if np.any(np.diff(nearest) <= 0):
        raise spice.SimulationError("counts: the model's ring edges do not rise in time")
    frac = np.arange(n) / n
    ring = np.concatenate([(nearest[:-1, None] + np.diff(nearest)[:, None] * frac).ravel(), nearest[-1:]])
    return ring, k * T_REF


def filter_offset(loop, share):
    """The filter's offset (V, every node) that puts the ring a share of the channel off it."""
    return share * loop.f_vco / loop.kvco


def judged_freq_err(loop, e_h, dv):
    """The judge's frequency error (a share of the channel, signed as loop_measure.judge
    gives it) over the PRE_SPAN cycles from the hand-over of the model started e_h from
    the lock point with every filter node dv off."""
    e = response(loop, e_h, dv, PRE_SPAN)
    ring, used = model_ring(e, loop.n)
    value = loop_measure.judge(ring, used, e, 0.0, loop.n, 0, PRE_SPAN)["freq_err"]
    return _number("the model's judged frequency error", value)


def floor_share(loop, e_h, toward):
    """The filter's offset at hand-over (a share of the channel towards the lock point,
    not below 0) at which the model's judged frequency error over the PRE_SPAN cycles
    from the hand-over reaches HANDOVER_ERR_FLOOR towards the lock point. The judged
    error is nearly linear in the offset (the judge's least-squares slope of the ring's
    edges; within about 1e-4 of the floor here): from the model with none and with the
    floor itself as the offset, the share that reaches the floor."""
    unit = filter_offset(loop, toward * HANDOVER_ERR_FLOOR)
    f0 = judged_freq_err(loop, e_h, 0.0)
    f1 = judged_freq_err(loop, e_h, unit)
    if f1 == f0:
        raise spice.SimulationError("counts: the model's judged frequency error does not move with the filter's offset")
    s = np.sign(f1 - f0)
    return max(0.0, (s * HANDOVER_ERR_FLOOR - f0) / (f1 - f0) * HANDOVER_ERR_FLOOR)


def windows_pass(e, n, count):
    """For each window of `count` cycles starting at 0 .. len(e) - count: True if
    loop_measure.judge passes it, the model's ring edges placed e_k after reference
    edge k (e from the lock point) with n ring edges a reference cycle between them."""
    e = np.asarray(e, float)
    ring, used = model_ring(e, n)
    out = []
    for first in range(e.size - count + 1):
        out.append(bool(loop_measure.judge(ring, used, e, 0.0, n, first, count)["locked"]))
    return np.array(out)


def settled_from(ok, what):
    """The first window from which every later one passes; none within the horizon raises."""
    ok = np.asarray(ok, bool)
    if ok.size == 0 or not ok[-1]:
        raise spice.SimulationError(f"counts: the loop model does not pass the judge {what} within "
                                    f"{ok.size} cycles")
    bad = np.nonzero(~ok)[0]
    first = int(bad[-1] + 1) if bad.size else 0
    if first > ok.size - ok.size // 4:
        raise spice.SimulationError(f"counts: the loop model passes the judge {what} only from cycle {first} "
                                    f"of {ok.size}: too near the horizon to trust")
    return first


def with_margin(cycles):
    return int(math.ceil(cycles * (1 + MARGIN) - 1e-9))


def counts(loop, start, lock_offset, dz_up, dz_dn, preset_err=0.0, step=30e-12):
    """The run's counts and their inputs (a dict, cycles and s) for a start (s from
    refd), the lock point (s from refd), the aid dead zone's edges and the preset's
    frequency error (a share of the channel)."""
    if not isinstance(loop, loop_gain.Loop):
        raise spice.SimulationError("counts: no loop model")
    lock_offset, step = _number("the lock point", lock_offset), _number("the step", step, True)
    start = _number("the start", start)
    if dz_up is None and dz_dn is None:
        # no dead zone measured: the hand-over at the start, the error of a whole move
        h, moved = start, start - lock_offset
    else:
        h = handover(start, dz_up, dz_dn)
        moved = start - h
    e_h = h - lock_offset
    # towards the lock point: a ring moving from a late start is fast (its edges come
    # earlier, vctl above its lock value: de/dt = -K_VCO vctl / f_vco)
    toward = np.sign(moved) if moved != 0 else (np.sign(e_h) if e_h != 0 else 1.0)
    bound = handover_freq_err(loop.filt, moved, preset_err * (toward if moved == 0 else 1.0))
    floor = floor_share(loop, e_h, toward)
    err = max(abs(bound) if moved == 0 else bound, floor)
    judged = judged_freq_err(loop, e_h, filter_offset(loop, toward * err))
    cases = []
    for share in ERR_SHARES:
        dv = filter_offset(loop, toward * share * err)
        e = response(loop, e_h, dv, HORIZON)
        main = settled_from(windows_pass(e, loop.n, PRE_SPAN), f"over {PRE_SPAN} cycles from the hand-over")
        cases.append((share, dv, main))
    main_model = max(c[2] for c in cases)
    main_settle = with_margin(main_model)
    step_at = main_settle + PRE_SPAN              # the step's cycle, from the hand-over
    posts = []
    for share, dv, _ in cases:
        e = response(loop, e_h, dv, step_at + HORIZON, kicks={step_at: -step})
        posts.append(settled_from(windows_pass(e[step_at:], loop.n, SPAN), f"over {SPAN} cycles after the step"))
    post_model = max(posts)
    post_settle = with_margin(post_model)
    step_cycle = AID_ACQ_CYCLES + main_settle + PRE_SPAN
    return {"aid_acq_cycles": AID_ACQ_CYCLES, "main_settle_cycles": main_settle, "post_settle_cycles": post_settle,
            "pre_span": PRE_SPAN, "span": SPAN, "step_cycle": step_cycle,
            "cycles": step_cycle + post_settle + SPAN,
            "main_settle_model": main_model, "post_settle_model": post_model,
            "main_settle_each": [c[2] for c in cases], "post_settle_each": posts,
            "handover": h, "handover_from_lock": e_h, "aid_move": moved, "handover_freq_err": err,
            "handover_freq_bound": bound, "handover_freq_floor": floor, "handover_judged": judged,
            "preset_err": float(preset_err), "dead_zone": dz_up is not None or dz_dn is not None,
            "toward": float(toward)}


def figures(c):
    """The counts and their inputs as the bench's figures."""
    return {"count_aid_acq_cycles": c["aid_acq_cycles"], "count_main_settle_cycles": c["main_settle_cycles"],
            "count_post_settle_cycles": c["post_settle_cycles"], "count_main_settle_model": c["main_settle_model"],
            "count_post_settle_model": c["post_settle_model"], "count_step_cycle": c["step_cycle"],
            "count_cycles": c["cycles"], "count_handover_ps": c["handover"] * 1e12,
            "count_handover_from_lock_ps": c["handover_from_lock"] * 1e12,
            "count_aid_move_ps": c["aid_move"] * 1e12, "count_handover_freq_err_ppm": c["handover_freq_err"] * 1e6,
            "count_handover_freq_bound_ppm": c["handover_freq_bound"] * 1e6,
            "count_handover_freq_floor_ppm": c["handover_freq_floor"] * 1e6,
            "count_handover_judged_ppm": c["handover_judged"] * 1e6,
            "count_preset_err_ppm": c["preset_err"] * 1e6, "count_margin": MARGIN}


def describe(c):
    """One line for the bench's log."""
    shares = ", ".join(f"{s:g}: {m}" for s, m in zip(ERR_SHARES, c["main_settle_each"]))
    posts = ", ".join(f"{s:g}: {m}" for s, m in zip(ERR_SHARES, c["post_settle_each"]))
    where = "" if c["dead_zone"] else " (the aid stage gave no dead zone: the start itself, the error of a move to the lock point)"
    return (f"counts: hand-over{where} at {c['handover'] * 1e12:+.2f} ps from refd ({c['handover_from_lock'] * 1e12:+.2f} ps "
            f"from the lock point; the aid path moved the ring {c['aid_move'] * 1e12:+.2f} ps), frequency error at "
            f"hand-over {c['handover_freq_err'] * 1e6:+.0f} ppm towards the lock point (the aid charge's bound "
            f"{c['handover_freq_bound'] * 1e6:+.0f} ppm with the preset's {c['preset_err'] * 1e6:+.0f} ppm of the "
            f"channel in it; {c['handover_freq_floor'] * 1e6:.0f} ppm brings the model's judged error over the "
            f"hand-over's {PRE_SPAN} cycles to the floor of {HANDOVER_ERR_FLOOR * 1e6:.0f} ppm; judged at the error "
            f"used {c['handover_judged'] * 1e6:+.0f} ppm); the model passes every later {PRE_SPAN}-cycle window from "
            f"cycle {c['main_settle_model']} after the hand-over (by share of that error {shares}) and every later "
            f"{SPAN}-cycle window from cycle {c['post_settle_model']} after the step ({posts}); with the margin of "
            f"{MARGIN:.0%}: AID_ACQ {c['aid_acq_cycles']}, MAIN_SETTLE {c['main_settle_cycles']}, PRE_SPAN "
            f"{PRE_SPAN}, POST_SETTLE {c['post_settle_cycles']}, SPAN {SPAN}: the step at refd edge "
            f"{c['step_cycle']}, {c['cycles']} cycles from the first paired refd edge")


def check_handover(c, measured):
    """A line for the log: the transistors' judged frequency error at the hand-over (a
    share of the channel, signed as the judge gives it) against the model's own judged
    one over the same cycles at the error that the counts used (handover_judged)."""
    measured = _number("the measured frequency error", measured)
    judged = _number("the model's judged frequency error", c["handover_judged"])
    text = (f"counts: the transistors' judged frequency error over cycles {c['aid_acq_cycles']} to "
            f"{c['aid_acq_cycles'] + PRE_SPAN - 1} (the hand-over's) is {measured * 1e6:+.0f} ppm, against "
            f"{judged * 1e6:+.0f} ppm from the model at the error that the counts used "
            f"({c['handover_freq_err'] * 1e6:+.0f} ppm of filter offset towards the lock point)")
    if abs(measured) > abs(judged) or (measured != 0 and np.sign(measured) != np.sign(judged)):
        text += "\ncounts: finding: the transistors' frequency error at hand-over lies outside the counts' assumption"
    return text
