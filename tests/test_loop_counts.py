"""Bench loop's counts from the sampled loop model (benches/loop_counts.py): the
hand-over, its frequency error, the judge's windows, the worst over the cases in
either order, a garbled parameter, and the run's estimate against the time-out."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

import loop
import loop_counts as lc
import spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_gain  # noqa: E402

T_REF = 4e-9


@pytest.fixture
def tt28():
    """The sampled model with the parameters of a tt, N = 28 run of bench loop."""
    return loop_gain.Loop(loop_gain.read_filter(), 7.159e3, 5.312e9, 28, 0.734e-9, td=1.023e-9, carry=0.279)


def test_the_hand_over_lies_at_the_dead_zones_edge_on_the_starts_side():
    assert lc.handover(62.5e-12, 9.8e-12, 33e-12) == 9.8e-12
    assert lc.handover(-62.5e-12, 9.8e-12, 33e-12) == -33e-12
    # inside the dead zone the aid path never acts: the start is its own hand-over
    assert lc.handover(-20e-12, 9.8e-12, 33e-12) == -20e-12
    assert lc.handover(5e-12, 9.8e-12, 33e-12) == 5e-12


def test_the_frequency_error_at_hand_over_is_the_aid_charges_bound():
    f = loop_gain.Filter(6e3, 28e-12, 0.6e-12, 4e3, 0.4e-12)
    tau = 6e3 * 28e-12 ** 2 / 29e-12                       # R1 C1^2 / C: 162.2 ns
    # dE / tau: 50 ps / 162.2 ns = 3.0825e-4, either way
    assert lc.handover_freq_err(f, 50e-12) == pytest.approx(50e-12 / tau, rel=1e-12)
    assert lc.handover_freq_err(f, -50e-12) == pytest.approx(3.0825e-4, rel=1e-4)
    # a preset error towards the lock point adds whole (the hand-over at once)
    assert lc.handover_freq_err(f, 50e-12, 1e-4) == pytest.approx(4.0825e-4, rel=1e-4)
    assert lc.handover_freq_err(f, -50e-12, -1e-4) == pytest.approx(4.0825e-4, rel=1e-4)
    # one away from it takes (1 - 40 ns / tau) off: the aid's extra charge undoes the rest
    away = 3.0825e-4 - 1e-4 * (1 - 40e-9 / tau)
    assert lc.handover_freq_err(f, 50e-12, -1e-4) == pytest.approx(away, rel=1e-4)
    assert lc.handover_freq_err(f, -50e-12, 1e-4) == pytest.approx(2.329e-4, rel=1e-3)
    # never below 0 after a move; with no move the preset's own error, signed
    assert lc.handover_freq_err(f, 1e-12, -1e-3) == 0.0
    assert lc.handover_freq_err(f, 0.0, -1e-4) == -1e-4


def test_the_response_with_settled_nodes_is_the_projects_sampled_model(tt28):
    kicks = {20: -30e-12}
    assert lc.response(tt28, 40e-12, 0.0, 60, kicks) == pytest.approx(
        loop_gain.sampled_response(tt28, 40e-12, 60, kicks), abs=1e-18)


def test_a_fast_ring_moves_its_edges_earlier(tt28):
    # every node 1 mV high: the ring K_VCO x 1 mV fast, its edge earlier by about that
    # share of a reference period in the first cycle (the pump's own charge is 0 at e 0)
    e = lc.response(tt28, 0.0, 1e-3, 1)
    drift = -5.312e9 * 1e-3 / (28 * 250e6) * T_REF
    assert e[1] == pytest.approx(drift, rel=0.05)
    assert e[1] < 0 and lc.response(tt28, 0.0, -1e-3, 1)[1] == pytest.approx(-e[1], rel=1e-9)


def test_the_judges_windows_on_a_known_decay():
    # 80 ps halving each cycle: the first 4-cycle window within 10 ps and 0.4 ps a cycle
    # (1e-4 of the channel) starts at cycle 6 (1.25, 0.625, 0.3125, 0.156 ps: -0.359 ps a
    # cycle by least squares); the one from cycle 5 drifts 0.72 ps a cycle
    e = 80e-12 * 0.5 ** np.arange(40)
    ok = lc.windows_pass(e, 28, 4)
    assert not ok[5] and ok[6] and ok[6:].all() and not ok[:6].any()
    assert lc.settled_from(ok, "test") == 6
    # a ring held 10.5 ps off never passes, one 9.5 ps off and still always does
    assert not lc.windows_pass(np.full(20, 10.5e-12), 28, 4).any()
    assert lc.windows_pass(np.full(20, -9.5e-12), 28, 4).all()


def test_the_window_from_which_every_later_one_passes():
    assert lc.settled_from([False, True, False, True, True, True, True, True], "test") == 3
    assert lc.settled_from([True] * 8, "test") == 0
    with pytest.raises(spice.SimulationError):
        lc.settled_from([True] * 7 + [False], "test")          # fails at the horizon
    with pytest.raises(spice.SimulationError):
        lc.settled_from([False] * 7 + [True], "test")          # too near the horizon to trust


def halving(e0, dv, cycles, kicks=None):
    """A stand-in response: e0 and each kick halving every cycle (dv unused)."""
    k = np.arange(cycles + 1)
    e = e0 * 0.5 ** k
    for at, de in (kicks or {}).items():
        e = e + np.where(k >= at, de * 0.5 ** (k - at), 0.0)
    return e


def test_the_counts_of_a_known_loop(tt28, monkeypatch):
    monkeypatch.setattr(lc, "response", lambda loop, e0, dv, cycles, kicks=None: halving(e0, dv, cycles, kicks))
    # the stand-in ignores the filter's offset, so the floor can't be matched through it
    monkeypatch.setattr(lc, "floor_share", lambda loop, e_h, toward: 0.0)
    monkeypatch.setattr(lc, "judged_freq_err", lambda loop, e_h, dv: 0.0)
    # a start 62.5 ps late, the dead zone's edge 81 ps late of the lock point (-1 ps):
    # the hand-over 80 ps from the lock point, the judge from cycle 6 (above); with the
    # 25 % margin 8 cycles, the step at 8 + 4 after the hand-over; after the 30 ps step
    # (the hand-over's tail 80 / 2^12 = 0.02 ps) every 8-cycle window passes from the
    # step's cycle 4 (1.875 .. 0.015 ps: -0.225 ps a cycle by least squares, 5.6e-5),
    # not from 3 (-0.45 ps a cycle, 1.1e-4); with the margin 5 cycles
    c = lc.counts(tt28, 100e-12, -1e-12, 79e-12, 30e-12, 0.0, 30e-12)
    assert c["handover"] == 79e-12 and c["handover_from_lock"] == pytest.approx(80e-12)
    assert c["main_settle_model"] == 6 and c["main_settle_cycles"] == 8
    e = halving(0, 0, 40, {0: -30e-12})
    assert c["post_settle_model"] == lc.settled_from(lc.windows_pass(e, 28, 8), "test") == 4
    assert c["post_settle_cycles"] == 5
    assert c["step_cycle"] == lc.AID_ACQ_CYCLES + 8 + lc.PRE_SPAN
    assert c["cycles"] == c["step_cycle"] + 5 + lc.SPAN


def test_the_counts_from_the_model_itself(tt28):
    """The real sampled model: the counts are the first windows that pass, found
    independently here by the judge's rule, with the margin."""
    c = lc.counts(tt28, 62.5e-12, 1.33e-12, 9.8e-12, 33e-12, 1e-5, 30e-12)
    assert c["handover_from_lock"] == pytest.approx(8.47e-12)
    err = c["handover_freq_err"]
    bound = 52.7e-12 * (tt28.filt.ca + tt28.filt.cb + tt28.filt.cc) / (tt28.filt.r1 * tt28.filt.ca ** 2) + 1e-5
    assert c["handover_freq_bound"] == pytest.approx(bound)
    assert err == pytest.approx(max(bound, lc.floor_share(tt28, 8.47e-12, 1.0)))

    def first_ok(e, count):
        # by hand: every later window within 10 ps, its least-squares drift within 1e-4
        good = []
        for k in range(e.size - count + 1):
            w = e[k:k + count]
            x = np.arange(count) * T_REF + w
            y = np.arange(count) * 28.0
            freq = np.sum((x - x.mean()) * (y - y.mean())) / np.sum((x - x.mean()) ** 2)
            good.append(np.max(np.abs(w)) <= 10e-12 and abs(freq / 7e9 - 1) <= 1e-4)
        bad = [k for k, g in enumerate(good) if not g]
        return bad[-1] + 1 if bad else 0

    mains = []
    for share in lc.ERR_SHARES:
        dv = share * err * tt28.f_vco / tt28.kvco          # a late start: the ring fast
        mains.append(first_ok(lc.response(tt28, 8.47e-12, dv, 200), 4))
    assert c["main_settle_model"] == max(mains)
    assert c["main_settle_cycles"] == math.ceil(max(mains) * 1.25)
    at = c["main_settle_cycles"] + 4
    posts = [first_ok(lc.response(tt28, 8.47e-12, s * err * tt28.f_vco / tt28.kvco, at + 200,
                                  {at: -30e-12})[at:], 8) for s in lc.ERR_SHARES]
    assert c["post_settle_model"] == max(posts)
    # a start the other way: the ring slow, the hand-over at the early edge
    c2 = lc.counts(tt28, -62.5e-12, 1.33e-12, 9.8e-12, 33e-12, 1e-5, 30e-12)
    assert c2["handover"] == -33e-12 and c2["aid_move"] == pytest.approx(-29.5e-12)


@pytest.mark.parametrize("slow_first", [True, False])
def test_the_worst_case_is_taken_in_either_order(tt28, monkeypatch, slow_first):
    # one share of the frequency error settles in 3 cycles, the other in 9: the count is
    # 9's, whichever comes first; the same after the step
    shares = (0.0, 1.0)
    monkeypatch.setattr(lc, "ERR_SHARES", shares)
    slow = 0.0 if slow_first else 1.0

    def stand_in(loop, e0, dv, cycles, kicks=None):
        share = 0.0 if dv == 0 else 1.0
        base = np.where(np.arange(cycles + 1) < (9 if share == slow else 3), 50e-12, 1e-12)
        if kicks:
            (at, _), = kicks.items()
            k = np.arange(cycles + 1)
            base = np.where((k >= at) & (k < at + (7 if share == slow else 2)), -25e-12, base)
        return base
    monkeypatch.setattr(lc, "response", stand_in)
    c = lc.counts(tt28, 62.5e-12, 1.33e-12, 9.8e-12, 33e-12, 0.0, 30e-12)
    assert c["main_settle_model"] == 9 and c["post_settle_model"] == 7
    assert sorted(c["main_settle_each"]) == [3, 9] and sorted(c["post_settle_each"]) == [2, 7]


def test_without_a_dead_zone_the_hand_over_is_the_start(tt28):
    c = lc.counts(tt28, 62.5e-12, 1.33e-12, None, None, 0.0, 30e-12)
    assert c["handover"] == 62.5e-12 and c["dead_zone"] is False
    assert c["aid_move"] == pytest.approx(61.17e-12)
    assert "no dead zone" in lc.describe(c)


@pytest.mark.parametrize("args", [
    (62.5e-12, 1.33e-12, float("nan"), 33e-12),
    (62.5e-12, 1.33e-12, -9.8e-12, 33e-12),
    (62.5e-12, 1.33e-12, 9.8e-12, None),
    ("late", 1.33e-12, 9.8e-12, 33e-12),
    (62.5e-12, float("inf"), 9.8e-12, 33e-12)])
def test_a_garbled_parameter_fails(tt28, args):
    with pytest.raises(spice.SimulationError):
        lc.counts(tt28, *args, 0.0, 30e-12)


def test_no_loop_or_no_step_fails(tt28):
    with pytest.raises(spice.SimulationError):
        lc.counts(None, 62.5e-12, 1.33e-12, 9.8e-12, 33e-12)
    with pytest.raises(spice.SimulationError):
        lc.counts(tt28, 62.5e-12, 1.33e-12, 9.8e-12, 33e-12, 0.0, 0.0)
    with pytest.raises(spice.SimulationError):
        lc.counts(tt28, 62.5e-12, 1.33e-12, 9.8e-12, 33e-12, float("nan"))


def test_a_loop_that_never_passes_fails(tt28, monkeypatch):
    monkeypatch.setattr(lc, "response", lambda loop, e0, dv, cycles, kicks=None: np.full(cycles + 1, 20e-12))
    with pytest.raises(spice.SimulationError):
        lc.counts(tt28, 62.5e-12, 1.33e-12, 9.8e-12, 33e-12)


def test_the_bench_checks_that_the_models_counts_add_up(tt28):
    c = lc.counts(tt28, 62.5e-12, 1.33e-12, 9.8e-12, 33e-12, 0.0, loop.STEP)
    loop.check_counts(c)
    with pytest.raises(spice.SimulationError):
        loop.check_counts(dict(c, cycles=c["cycles"] - 1))
    with pytest.raises(spice.SimulationError):
        loop.check_counts(dict(c, step_cycle=c["step_cycle"] + 1))


def test_the_bench_takes_the_driven_runs_step_and_length(monkeypatch):
    for name in ("STEP_CYCLE", "CYCLES"):
        monkeypatch.setattr(loop, name, None)
    loop.set_run({"step_cycle": 40, "cycles": 62})
    assert (loop.STEP_CYCLE, loop.CYCLES) == (40, 62)
    # a step inside the judged span before it, a run too short to judge after it, or
    # counts that are not whole numbers are refused
    for step, cycles in ((loop.PRE_SPAN - 1, 62), (40, 40 + loop.SPAN), (40.0, 62), (40, "62")):
        with pytest.raises(spice.SimulationError):
            loop.set_run({"step_cycle": step, "cycles": cycles})


def test_the_hand_overs_measured_error_against_the_counts(tt28):
    c = lc.counts(tt28, 62.5e-12, 1.33e-12, 9.8e-12, 33e-12, 0.0, 30e-12)
    # a late start: a ring fast by less than the bound is within the assumption
    text = lc.check_handover(c, 0.5 * c["handover_judged"])
    assert "finding" not in text and "towards the lock point" in text
    assert "finding" in lc.check_handover(c, 1.5 * c["handover_judged"])
    assert "finding" in lc.check_handover(c, -0.5 * c["handover_judged"])
    with pytest.raises(spice.SimulationError):
        lc.check_handover(dict(c, handover_judged="x"), 1e-4)
    with pytest.raises(spice.SimulationError):
        lc.check_handover(c, float("nan"))


@pytest.mark.parametrize("floor", [1e-4, 1e-3])
def test_the_error_used_is_the_bound_or_the_measured_floor_whichever_is_larger(tt28, monkeypatch, floor):
    monkeypatch.setattr(lc, "HANDOVER_ERR_FLOOR", floor)
    c = lc.counts(tt28, 62.5e-12, 1.33e-12, 9.8e-12, 33e-12, 0.0, 30e-12)
    assert c["handover_freq_bound"] == pytest.approx(3.25e-4, rel=0.02)
    assert c["handover_freq_err"] == max(c["handover_freq_bound"], c["handover_freq_floor"])
    assert c["handover_freq_floor"] == lc.floor_share(tt28, c["handover_from_lock"], 1.0)
    # a start inside the dead zone: the preset's error, either sign, or the floor's share
    c = lc.counts(tt28, 5e-12, 1.33e-12, 9.8e-12, 33e-12, -2e-4, 30e-12)
    assert c["aid_move"] == 0 and c["handover_freq_err"] == max(2e-4, c["handover_freq_floor"])


@pytest.mark.parametrize("toward", [1.0, -1.0])
def test_the_floors_share_brings_the_models_judged_error_to_the_floor(tt28, toward):
    """Late (toward +1, the ring fast) and early (-1, slow) hand-overs 22 ps from the lock
    point: at the share found the model's own judged error over the hand-over's cycles is
    the floor, with the hand-over's sign; the share is less than the floor itself, since
    the main path's own pull is in the judged error already (here about 300 ppm)."""
    e_h = toward * 22e-12
    share = lc.floor_share(tt28, e_h, toward)
    assert 0 < share < lc.HANDOVER_ERR_FLOOR
    judged = lc.judged_freq_err(tt28, e_h, toward * share * tt28.f_vco / tt28.kvco)
    assert judged == pytest.approx(toward * lc.HANDOVER_ERR_FLOOR, rel=1e-3)   # the judge: nearly linear
    # the model's own pull with no offset: the same sign, a large part of the floor
    own = lc.judged_freq_err(tt28, e_h, 0.0)
    assert np.sign(own) == toward and 1e-4 < abs(own) < lc.HANDOVER_ERR_FLOOR


def test_a_floor_below_the_models_own_pull_asks_no_offset(tt28, monkeypatch):
    monkeypatch.setattr(lc, "HANDOVER_ERR_FLOOR", 1e-5)
    assert lc.floor_share(tt28, 22e-12, 1.0) == 0.0


def test_a_judge_that_gives_no_number_fails(tt28, monkeypatch):
    monkeypatch.setattr(lc.loop_measure, "judge", lambda *a, **k: {"freq_err": float("nan"), "locked": False})
    with pytest.raises(spice.SimulationError):
        lc.floor_share(tt28, 22e-12, 1.0)
