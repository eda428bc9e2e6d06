"""Known answers for the model runner's measurement code (model/run_model.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import run_model as rm  # noqa: E402

T_REF_NS = 4.0

GOOD = """CHECK x PASS fine
FIG band = 5
FIG gain = 10
FIG prechg = 5
FIG kvco_count = 30
EVENT release 34.000
EVENT lock 8000.000
EVENT cold_end 11000.000
EVENT wake 16000.000
EVENT relock 16600.000
EVENT wake_end 19600.000
FIG cal_err = 0
END assertions = 0 fails = 0
"""


def trace_of(points):
    """A trace, one cycle every 4 ns from t = 4 ns: points is a list of (dt_ps, ren)."""
    return [((k + 1) * T_REF_NS, dt, ren) for k, (dt, ren) in enumerate(points)]


def decaying(n, start_ps, tau_cycles):
    return [(start_ps * 0.5 ** (k / tau_cycles), 1) for k in range(n)]


# ---------------------------------------------------------------- parse_output

def test_parse_output_reads_figures_and_end():
    figures, assertions, fails = rm.parse_output(GOOD)
    assert figures == {"band": 5, "gain": 10, "prechg": 5, "kvco_count": 30, "cal_err": 0}
    assert (assertions, fails) == (0, 0)


def test_parse_output_without_end_fails():
    with pytest.raises(rm.ModelError, match="END"):
        rm.parse_output(GOOD.replace("END assertions = 0 fails = 0\n", ""))


@pytest.mark.parametrize("bad", ["FIG band = five", "FIG band = nan", "FIG band 5",
                                 "END assertions = x"])
def test_parse_output_garbled_line_fails(bad):
    with pytest.raises(rm.ModelError):
        rm.parse_output(GOOD + bad + "\n")


def test_parse_output_disagreeing_repeat_fails():
    with pytest.raises(rm.ModelError, match="twice"):
        rm.parse_output(GOOD.replace("FIG gain = 10\n", "FIG gain = 10\nFIG gain = 11\n"))


def test_events_read_and_garbled():
    events = rm.parse_events(GOOD)
    assert events["release"] == 34.0 and events["wake_end"] == 19600.0
    with pytest.raises(rm.ModelError):
        rm.parse_events(GOOD + "EVENT lock 9000.000\n")      # twice
    with pytest.raises(rm.ModelError):
        rm.parse_events("EVENT wake soon\n")


# ---------------------------------------------------------------- settle_ns

def test_settle_known_answer_decay():
    # 40 ps halving every 10 cycles: 40 * 0.5^(k/10) <= 10 from k = 20 on
    trace = trace_of(decaying(200, 40.0, 10))
    assert rm.settle_ns(trace, 0.0, 800.0) == pytest.approx(21 * T_REF_NS)


def test_settle_is_sign_blind():
    trace = trace_of([(-dt, ren) for dt, ren in decaying(200, 40.0, 10)])
    assert rm.settle_ns(trace, 0.0, 800.0) == pytest.approx(21 * T_REF_NS)


def test_settle_bound_is_10_ps_not_20_or_5():
    # a plateau of 15 ps for 50 cycles, then 4 ps: settles at the 4 ps, not the 15 ps
    trace = trace_of([(15.0, 1)] * 50 + [(4.0, 1)] * 50)
    assert rm.settle_ns(trace, 0.0, 400.0) == pytest.approx(51 * T_REF_NS)
    trace = trace_of([(8.0, 1)] * 100)
    assert rm.settle_ns(trace, 0.0, 400.0) == pytest.approx(1 * T_REF_NS)


def test_settle_takes_the_last_excursion():
    points = [(2.0, 1)] * 30 + [(12.0, 1)] + [(2.0, 1)] * 30
    assert rm.settle_ns(trace_of(points), 0.0, 300.0) == pytest.approx(32 * T_REF_NS)


def test_settle_stopped_ring_is_not_within():
    points = [(0.0, 0)] * 10 + [(1.0, 1)] * 10
    assert rm.settle_ns(trace_of(points), 0.0, 100.0) == pytest.approx(11 * T_REF_NS)


def test_settle_not_within_at_the_end_is_none():
    points = [(1.0, 1)] * 20 + [(11.0, 1)]
    assert rm.settle_ns(trace_of(points), 0.0, 100.0) is None


def test_settle_respects_span():
    points = [(50.0, 1)] * 10 + [(1.0, 1)] * 10 + [(50.0, 1)] * 10
    # the span ends before the last excursion
    assert rm.settle_ns(trace_of(points), 0.0, 80.0) == pytest.approx(11 * T_REF_NS)
    with pytest.raises(rm.ModelError):
        rm.settle_ns(trace_of(points), 80.0, 80.0)


# ---------------------------------------------------------------- settling

def test_settling_takes_the_later_of_lock_and_phase():
    events = {"release": 0.0, "lock": 100.0, "cold_end": 400.0,
              "wake": 400.0, "relock": 420.0, "wake_end": 800.0}
    # cold: within from 60 ns (before lock at 100): 100 ns; wake: within from 480 ns: 80 ns
    points = [(30.0, 1)] * 14 + [(1.0, 1)] * 86 + [(0.0, 0)] * 5 + [(30.0, 1)] * 14 + \
             [(1.0, 1)] * 81
    out = rm.settling(events, trace_of(points))
    assert out["coldstart_us"] == pytest.approx(0.100)
    assert out["relock_us"] == pytest.approx((120 * T_REF_NS - 400.0) / 1000.0)


def test_settling_missing_event_fails():
    events = {"release": 0.0, "lock": 100.0, "cold_end": 400.0}
    with pytest.raises(rm.ModelError, match="missing"):
        rm.settling(events, trace_of([(1.0, 1)] * 100))


def test_settling_not_settled_fails():
    events = {"release": 0.0, "lock": 100.0, "cold_end": 400.0,
              "wake": 400.0, "relock": 420.0, "wake_end": 800.0}
    with pytest.raises(rm.ModelError, match="not within"):
        rm.settling(events, trace_of([(30.0, 1)] * 200))


# ---------------------------------------------------------------- figures_of, trace

def test_figures_of_known_answer():
    points = [(30.0, 1)] * 10 + [(1.0, 1)] * 5000
    out = rm.figures_of(GOOD, trace_of(points))
    assert out["coldstart_us"] == pytest.approx((8000.0 - 34.0) / 1000.0)
    assert out["relock_us"] == pytest.approx(0.6)
    assert (out["band"], out["gain"], out["prechg"], out["assertions"]) == (5, 10, 5, 0)


def test_figures_of_assertion_or_cal_err_fails():
    trace = trace_of([(1.0, 1)] * 5000)
    with pytest.raises(rm.ModelError, match="assertion"):
        rm.figures_of(GOOD.replace("END assertions = 0", "END assertions = 2"), trace)
    with pytest.raises(rm.ModelError, match="cal_err"):
        rm.figures_of(GOOD.replace("FIG cal_err = 0", "FIG cal_err = 1"), trace)


def test_figures_of_missing_figure_fails():
    with pytest.raises(rm.ModelError, match="gain"):
        rm.figures_of(GOOD.replace("FIG gain = 10\n", ""), trace_of([(1.0, 1)] * 5000))


def test_read_trace_garbled_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("4.000 1.0 0.35 9 1 1 5 10 5 7.0 00\n8.000 x 0.35 9 1 1 5 10 5 7.0 00\n")
    with pytest.raises(rm.ModelError, match="unreadable"):
        rm.read_trace(path)
    path.write_text("8.000 1.0 0.35 9 1 1\n4.000 1.0 0.35 9 1 1\n")
    with pytest.raises(rm.ModelError, match="increase"):
        rm.read_trace(path)
    path.write_text("")
    with pytest.raises(rm.ModelError, match="empty"):
        rm.read_trace(path)
    with pytest.raises(rm.ModelError):
        rm.read_trace(tmp_path / "missing.txt")


@pytest.mark.parametrize("text", ["19", "29", "x", "24.5"])
def test_channel_out_of_range_fails(text):
    with pytest.raises(rm.ModelError):
        rm.check_channel(text)


# ---------------------------------------------------------------- step_settle_ns

def step_trace(n, step_ps, tau_cycles, final_ps=2.0):
    """dt after a step at t = 0: final + step x 0.5^(k / tau), one cycle a 4 ns."""
    return trace_of([(final_ps + step_ps * 0.5 ** (k / tau_cycles), 1) for k in range(n)])


def test_step_settle_known_answer():
    # 20 ps halving every 5 cycles: within 2 ps (10 %) of the final value from k = 17
    trace = step_trace(1000, 20.0, 5.0)
    assert rm.step_settle_ns(trace, 0.0, 4000.0, 20.0) == pytest.approx(18 * T_REF_NS)


def test_step_settle_sign_and_tolerance():
    down = step_trace(1000, -20.0, 5.0)
    assert rm.step_settle_ns(down, 0.0, 4000.0, -20.0) == pytest.approx(18 * T_REF_NS)
    # a factor of 2 in the step (tolerance 4 ps): within from k = 13
    assert rm.step_settle_ns(step_trace(1000, 20.0, 5.0), 0.0, 4000.0, 40.0) == \
        pytest.approx(13 * T_REF_NS)


def test_step_settle_unsettled_or_short_span_fails():
    ringing = trace_of([(2.0 + (5.0 if k % 2 else -5.0), 1) for k in range(1000)])
    assert rm.step_settle_ns(ringing, 0.0, 4000.0, 20.0) is None
    with pytest.raises(rm.ModelError):
        rm.step_settle_ns(step_trace(1000, 20.0, 5.0), 0.0, 1500.0, 20.0)
    with pytest.raises(rm.ModelError):
        rm.step_settle_ns(step_trace(1000, 20.0, 5.0), 0.0, 4000.0, 0.0)


def test_figures_of_without_trace_fails():
    with pytest.raises(rm.ModelError, match="trace"):
        rm.figures_of(GOOD, None)
