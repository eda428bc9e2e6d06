"""Bench loop's analysis (benches/loop.py, analyse) on synthetic waveforms with known answers:
the lock point's sign and place, the lock before and after the step, slips and aid pulses."""

import sys
from pathlib import Path

import numpy as np
import pytest

import loop
import spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_gain  # noqa: E402

T_REF = 4e-9
VDD = 0.7
N = 28
T_O = T_REF / N
REFD_DELAY = 60e-12          # refd after ref_buf
LOCK_OFFSET = -5e-12         # the design's lock point from refd
T1 = 10e-9                   # the first refd edge
COUNTS = dict(CYCLES=14, STEP_CYCLE=6, SPAN=4, PRE_SPAN=3)
AID_OFF_CYCLE = 5            # the logic's aen fell in this cycle


def square(edges, t, high, rise=4e-12):
    """A 0-to-VDD wave rising through VDD/2 at each edge, high for `high` (s)."""
    points = [(t[0], 0.0)]
    for e in edges:
        points += [(e - rise / 2, 0.0), (e + rise / 2, VDD), (e + high - rise / 2, VDD), (e + high + rise / 2, 0.0)]
    points.append((t[-1], 0.0))
    x, y = zip(*points)
    return np.interp(t, x, y)


def waveforms(dev_of_cycle, pulses=(), slip_at=None):
    """Waveforms of a run whose ring edge lies dev_of_cycle(k) (s) from the lock point in
    reference cycle k; the reference steps STEP later from COUNTS['STEP_CYCLE'].
    pulses: reference cycles with an upd pulse. slip_at: a cycle from which the ring
    runs one period late (a lost edge)."""
    cycles = COUNTS["CYCLES"] + 2
    ref_buf = T1 - REFD_DELAY + np.arange(cycles) * T_REF
    ref_buf[COUNTS["STEP_CYCLE"]:] += loop.STEP
    k = np.arange(-3 * N, (cycles + 1) * N)
    ideal = T1 - REFD_DELAY + k * T_O
    cycle_of = np.clip(np.floor((ideal - ref_buf[0] + T_REF / 2) / T_REF).astype(int), 0, cycles - 1)
    # the ring edge in cycle c: the (stepped) reference edge plus the lock point plus dev
    shift = np.array([(loop.STEP if c >= COUNTS["STEP_CYCLE"] else 0.0) + dev_of_cycle(c) for c in cycle_of])
    if slip_at is not None:
        shift = shift + np.where(cycle_of >= slip_at, T_O, 0.0)
    ring = ideal + REFD_DELAY + LOCK_OFFSET + shift
    t = np.arange(0, ref_buf[-1] + 1e-9, 1e-12)
    refd = ref_buf + REFD_DELAY
    upd = [refd[c] + 20e-12 for c in pulses]
    return {"time": t, "v(xdut.ring)": square(ring, t, 0.5 * T_O), "v(ref_buf)": square(ref_buf, t, 2e-9),
            "v(xdut.refd)": square(refd, t, 1e-9), "v(xdut.vctl)": np.full(t.size, 0.38),
            "v(xdut.vbn)": np.full(t.size, 0.44), loop.AID_NODES[0]: square(upd, t, 8e-12),
            loop.AID_NODES[1]: np.zeros(t.size), "i(vdd)": np.full(t.size, -1e-3)}


@pytest.fixture
def bench(monkeypatch):
    for name, value in COUNTS.items():
        monkeypatch.setattr(loop, name, value)
    monkeypatch.setattr(loop, "VDD", VDD)
    return loop_gain.Loop(loop_gain.read_filter(), 7.2e3, 5.3e9, N, 0.734e-9, td=1.02e-9, carry=0.28)


def settled(start_ps):
    """The ring's deviation from the lock point: start_ps decaying to a fifth each cycle
    (settled to 1e-4 by the judged cycles before the step), then the step's -30 ps
    halving each cycle."""
    step = COUNTS["STEP_CYCLE"]
    return lambda c: (start_ps * 0.2 ** c + (-loop.STEP / 1e-12 * 0.5 ** (c - step) if c >= step else 0)) * 1e-12


def analyse(tmp_path, bench, data, start_ps):
    return loop.analyse(tmp_path, data, N, T1, {"vbn": 0.44}, bench, LOCK_OFFSET,
                        (LOCK_OFFSET / 1e-12 + start_ps) * 1e-12, AID_OFF_CYCLE)


def test_a_run_that_settles_at_the_lock_point_is_locked(tmp_path, bench):
    figures, error = analyse(tmp_path, bench, waveforms(settled(20.0), pulses=(0, 2)), 20.0)
    assert error is None
    assert figures["locked"] == 1 and figures["locked_before_step"] == 1 and figures["locked_after_step"] == 1
    assert figures["lock_point_ps"] == pytest.approx(-5.0)
    assert figures["phase_err0_ps"] == pytest.approx(15.0, abs=0.2)       # lock point + 20 ps, from refd
    assert figures["refd_delay_ps"] == pytest.approx(60.0, abs=0.2)
    assert abs(figures["lock_offset_after_ps"]) < 0.5
    assert figures["step_ps"] == pytest.approx(-30.0, abs=0.3)
    # 20 ps, then 4 ps: within 10 ps from cycle 1
    assert figures["lock_cycle"] == 1
    assert figures["aid_pulses"] == 2 and figures["aid_last_cycle"] == 2 and figures["aid_pulses_after_aen"] == 0
    assert figures["slips"] == 0
    # after the step -30, -15, -7.5 ps: the last sample outside 10 ps is the step's next
    # one, and the band is crossed 2/3 of the way to the one after it: 1 2/3 cycles
    assert figures["settle_ns"] == pytest.approx(4.0 * (1 + 2 / 3), abs=1e-3)
    assert figures["settle_linear_ns"] > 0 and figures["settle_linear_err_pct"] >= 0
    # the transistors' edges and offsets are handed on to the real-number model's stage
    assert figures["_edges"].size >= COUNTS["CYCLES"] + 1
    assert figures["_dev"][COUNTS["STEP_CYCLE"]] == pytest.approx(-30e-12, abs=0.3e-12)
    assert (tmp_path / "lock_vctl.csv").is_file()


@pytest.mark.parametrize("away_ps", [40.0, -40.0])
def test_a_run_held_40_ps_from_the_lock_point_is_not_locked(tmp_path, bench, away_ps):
    # the ring settles steadily, but at 40 ps from the design's lock point
    base = settled(0.0)
    data = waveforms(lambda c: base(c) + away_ps * 1e-12)
    figures, error = analyse(tmp_path, bench, data, away_ps)
    assert figures["locked"] == 0 and figures["locked_before_step"] == 0
    assert figures["lock_offset_before_ps"] == pytest.approx(away_ps, abs=0.5)
    assert figures["lock_ns"] is None
    assert error is not None         # the step's settling never enters +-10 ps of the lock point


def test_a_run_still_drifting_before_the_step_is_not_locked(tmp_path, bench):
    # within 10 ps of the lock point before the step, but still closing in by about
    # 1 ps a cycle (2.3e-4 of the channel)
    step = COUNTS["STEP_CYCLE"]
    data = waveforms(lambda c: (20.0 * 0.5 ** c + (-30.0 * 0.5 ** (c - step) if c >= step else 0)) * 1e-12)
    figures, _ = analyse(tmp_path, bench, data, 20.0)
    assert figures["lock_worst_before_ps"] < 10
    assert figures["freq_err_before_ppm"] > 100
    assert figures["locked_before_step"] == 0 and figures["locked"] == 0


def test_a_late_aid_pulse_and_a_slip_are_counted(tmp_path, bench):
    data = waveforms(settled(20.0), pulses=(1, 8), slip_at=3)
    figures, _ = analyse(tmp_path, bench, data, 20.0)
    assert figures["slips_before_step"] == 1 and figures["slips_net"] == -1
    assert figures["aid_last_cycle"] == 8 and figures["aid_pulses_after_aen"] == 1


def test_aid_pulses_after_aen_need_aen_to_have_fallen(tmp_path, bench):
    data = waveforms(settled(20.0), pulses=(1, 8))
    figures, _ = loop.analyse(tmp_path, data, N, T1, {"vbn": 0.44}, bench, LOCK_OFFSET,
                              (LOCK_OFFSET / 1e-12 + 20.0) * 1e-12, None)
    assert figures["aid_pulses"] == 2 and figures["aid_pulses_after_aen"] == 0
    figures, _ = loop.analyse(tmp_path, data, N, T1, {"vbn": 0.44}, bench, LOCK_OFFSET,
                              (LOCK_OFFSET / 1e-12 + 20.0) * 1e-12, 0)
    assert figures["aid_pulses_after_aen"] == 2


def test_a_start_elsewhere_than_the_bench_set_fails(tmp_path, bench):
    with pytest.raises(spice.SimulationError):
        loop.analyse(tmp_path, waveforms(settled(20.0)), N, T1, {"vbn": 0.44}, bench, LOCK_OFFSET, -40e-12)


@pytest.mark.parametrize("asked_frac, got_frac", [(+0.47, +0.528), (-0.47, -0.528), (+0.4375, +0.4585)])
def test_a_start_that_lands_past_half_a_period_is_judged_as_the_start_it_got(tmp_path, bench, asked_frac, got_frac):
    # the ring's edge lies got_frac of its period from the first refd edge; the bench asked asked_frac
    got = got_frac * T_O
    data = waveforms(settled(got / 1e-12 - LOCK_OFFSET / 1e-12))
    figures, error = loop.analyse(tmp_path, data, N, T1, {"vbn": 0.44}, bench, LOCK_OFFSET, asked_frac * T_O,
                                  AID_OFF_CYCLE)
    assert error is None and figures["locked"] == 1
    assert figures["start_got_ps"] == pytest.approx(got / 1e-12, abs=0.2)
    assert figures["start_got_frac"] == pytest.approx(got_frac, abs=0.002)
    if abs(got_frac) > 0.5:
        # the ring edge nearest refd is the other side's, and the ring's move back inside
        # half a period is counted as one slip by the nearest edge
        assert figures["phase_err0_ps"] == pytest.approx((got - np.sign(got) * T_O) / 1e-12, abs=0.2)
        assert figures["slips_before_step"] == 1 and figures["slips_net"] == np.sign(got)
    else:
        assert figures["phase_err0_ps"] == figures["start_got_ps"]
        assert figures["slips"] == 0


def test_a_run_cut_short_fails(tmp_path, bench):
    data = waveforms(settled(20.0))
    keep = data["time"] < T1 + 9 * T_REF
    with pytest.raises(spice.SimulationError):
        analyse(tmp_path, bench, {k: v[keep] for k, v in data.items()}, 20.0)


def test_preset_band_too_slow_to_measure():
    """The preset's band runs: enough edges is a band to measure; too few at a low rate is
    a band below every channel; too few at a high rate, or none, fails."""
    span = loop.BAND_RUN
    assert not loop.too_slow_to_measure(np.arange(8) * 0.3e-9, span)      # 3.3 GHz, 8 edges
    assert loop.too_slow_to_measure(np.arange(6) * 0.45e-9, span)          # 6 edges in 2.5 ns
    with pytest.raises(spice.SimulationError):
        loop.too_slow_to_measure(np.array([]), span)                        # the ring does not run
    with pytest.raises(spice.SimulationError):
        loop.too_slow_to_measure(np.arange(6) * 0.1e-9, 1.0e-9)             # 6 in 1 ns: 6 GHz, not slow
