"""Bench wake (benches/wake.py): the logic's trim count and precharge scan in Python,
the wake's judge, and its analysis on synthetic waveforms with known answers."""

import numpy as np
import pytest

import loop
import loop_logic
import spice
import wake
from test_loop_analyse import square  # the same 0-to-VDD edges as bench loop's analysis tests

T_REF = 4e-9
VDD = 0.7
N = 28
T_O = T_REF / N
REFD_DELAY = 60e-12
LOCK_OFFSET = -5e-12
T1 = 10e-9


# ---------------------------------------------------------------- the trim's count

def test_trim_count_known_answers():
    # a ring at exactly N x 250 MHz counts the window; 1 % fast counts 1 % more
    assert wake.trim_count(7.0e9, 28) == 256
    assert wake.trim_count(5.0e9, 20) == 256
    assert wake.trim_count(7.07e9, 28) == 259          # 258.56, nearest
    assert wake.trim_count(6.93e9, 28) == 253          # 253.44
    # N in the divisor, not the multiplier: 7 GHz at N = 20 counts 1.4 times the window
    assert wake.trim_count(7.0e9, 20) == 358


@pytest.mark.parametrize("f", [float("nan"), -7e9, 0.0, "7e9", None])
def test_trim_count_refuses_garbage(f):
    with pytest.raises(spice.SimulationError):
        wake.trim_count(f, 28)


def test_trim_count_refuses_channel():
    with pytest.raises(spice.SimulationError):
        wake.trim_count(7e9, 29)


# ---------------------------------------------------------------- the precharge scan

def test_scan_integers_are_the_packages():
    # rtl/eclap_pkg.sv: TRIM_SCAN_Q = (4 x 124190 + 10000) / 20000 = 25, quarter steps
    assert wake.TRIM_SCAN_SC == 4
    assert wake.TRIM_SCAN_Q == 25
    assert wake.TRIM_P == 7


def test_pcode_centre():
    # cA + cB = 2 TRIM_WIN: the channel lies at the trim code's level
    assert wake.pcode(244, 268) == 7


def test_pcode_known_answers_both_ways():
    # residual 25 (cA + cB - 512) + 8 (p - 7) dC with dC = 24: a sum 16 low puts the
    # channel 400 / 192 = 2.08 codes up, 16 high 2.08 codes down
    assert wake.pcode(236, 260) == 9
    assert wake.pcode(252, 276) == 5
    # a larger dC (a steeper ring) needs fewer codes for the same count
    assert wake.pcode(224, 272) == 8             # 400 / 384 = 1.04


def test_pcode_first_of_equals():
    # sum 504 with dC 50: residual -200 at p = 7 and +200 at p = 8: the first, 7
    assert wake.pcode(227, 277) == 7
    # sum 504 with dC 24: -200 at 7, -8 at 8: the smaller, 8
    assert wake.pcode(240, 264) == 8


def test_pcode_ends():
    assert wake.pcode(300, 324) == 0               # far above: the lowest code
    assert wake.pcode(200, 224) == 15              # far below: the highest


@pytest.mark.parametrize("ca, cb", [(268, 244), (250, 252), (250.0, 274), (-1, 20), (True, 30), (None, 30)])
def test_pcode_refuses(ca, cb):
    # dC negative (swapped counts) or below KCNT_MIN, or counts that are not counts
    with pytest.raises(spice.SimulationError):
        wake.pcode(ca, cb)


# ---------------------------------------------------------------- the judge

@pytest.mark.parametrize("t, l, e, want", [(1, 1, 0, 1), (0, 1, 0, 0), (1, 0, 0, 0), (1, 1, 1, 0), (0, 0, 1, 0)])
def test_judge(t, l, e, want):
    assert wake.judge_wake(t, l, e) == want


@pytest.mark.parametrize("values", [(2, 1, 0), (1, None, 0), (1, 1, 0.5), (True, 1, 0)])
def test_judge_refuses(values):
    with pytest.raises(spice.SimulationError):
        wake.judge_wake(*values)


# ---------------------------------------------------------------- the writes

def test_wake_writes_leave_hold_out():
    writes = loop_logic.bus_program(28, 3, 8, 5, 8, 0, hold=False)
    ctrl = dict(writes)[loop_logic.A_CTRL]
    assert ctrl & loop_logic.CTRL_BYPASS and not ctrl & loop_logic.CTRL_HOLD
    assert dict(loop_logic.bus_program(28, 3, 8, 5, 8, 0))[loop_logic.A_CTRL] & loop_logic.CTRL_HOLD
    assert writes[-1] == (loop_logic.A_CHAN, 28)


# ---------------------------------------------------------------- the analysis

def waveforms(dev_of_cycle, cycles, pulses=()):
    """A run whose ring edge lies dev_of_cycle(k) (s) from the lock point in reference cycle k."""
    ref_buf = T1 - REFD_DELAY + np.arange(cycles + 2) * T_REF
    k = np.arange(-3 * N, (cycles + 3) * N)
    ideal = T1 - REFD_DELAY + k * T_O
    cycle_of = np.clip(np.floor((ideal - ref_buf[0] + T_REF / 2) / T_REF).astype(int), 0, cycles + 1)
    ring = ideal + REFD_DELAY + LOCK_OFFSET + np.array([dev_of_cycle(c) for c in cycle_of])
    t = np.arange(0, ref_buf[-1] + 1e-9, 1e-12)
    refd = ref_buf + REFD_DELAY
    upd = [refd[c] + 20e-12 for c in pulses]
    return {"time": t, "v(xdut.ring)": square(ring, t, 0.5 * T_O), "v(ref_buf)": square(ref_buf, t, 2e-9),
            "v(xdut.refd)": square(refd, t, 1e-9), "v(xdut.vctl)": np.full(t.size, 0.38),
            "v(xdut.vbn)": np.full(t.size, 0.44), loop.AID_NODES[0]: square(upd, t, 8e-12),
            loop.AID_NODES[1]: np.zeros(t.size), "i(vdd)": np.full(t.size, -1e-3), "v(ren)": np.full(t.size, VDD)}


@pytest.fixture
def short_run(monkeypatch, tmp_path):
    monkeypatch.setattr(wake, "WAKE_CYCLES", 20)
    monkeypatch.setattr(wake, "SPAN", 4)
    monkeypatch.setattr(loop, "VDD", VDD)
    return tmp_path


LOGIC = {"logic_locked_end": 1, "cal_err": 0, "logic_lock_cycle": 12}
START = {"t_ren": T1 - 3 * T_REF}


def test_analyse_locks_after_a_pull_in(short_run):
    # 30 ps late for 6 cycles, then within 2 ps: locked, the lock from cycle 6
    data = waveforms(lambda c: 30e-12 if c < 6 else 2e-12, 20, pulses=(1, 2, 3))
    fig = wake.analyse(short_run, data, N, T1, {"vbn": 0.44}, LOCK_OFFSET, START, LOGIC)
    assert fig["locked"] == 1 and fig["transistors_locked"] == 1
    assert fig["lock_cycle"] == 6
    assert fig["lock_offset_ps"] == pytest.approx(2.0, abs=0.2)
    assert fig["aid_pulses"] == 3 and fig["aid_last_cycle"] == 3
    assert fig["start_got_ps"] == pytest.approx(30 - 5, abs=0.5)      # from refd: the lock point is -5 ps
    assert fig["logic_relock_ns"] == pytest.approx(3 * 4 + 12 * 4, abs=1e-6)
    assert (short_run / "lock_vctl.csv").is_file()


def test_analyse_stall_outside_the_window(short_run):
    # held 23 ps late to the end (the stall): not locked, whatever the logic says
    data = waveforms(lambda c: 23e-12, 20)
    fig = wake.analyse(short_run, data, N, T1, {"vbn": 0.44}, LOCK_OFFSET, START, LOGIC)
    assert fig["locked"] == 0 and fig["transistors_locked"] == 0
    assert fig["lock_ns"] is None


def test_analyse_logic_not_locked(short_run):
    data = waveforms(lambda c: 1e-12, 20)
    fig = wake.analyse(short_run, data, N, T1, {"vbn": 0.44}, LOCK_OFFSET, START,
                       dict(LOGIC, logic_locked_end=0))
    assert fig["transistors_locked"] == 1 and fig["locked"] == 0


def test_analyse_early_is_negative(short_run):
    data = waveforms(lambda c: -8e-12, 20)
    fig = wake.analyse(short_run, data, N, T1, {"vbn": 0.44}, LOCK_OFFSET, START, LOGIC)
    assert fig["lock_offset_ps"] == pytest.approx(-8.0, abs=0.2)
    assert fig["refd_offset_ps"] == pytest.approx(-13.0, abs=0.2)


def test_analyse_too_short_fails(short_run):
    data = waveforms(lambda c: 0.0, 12)
    with pytest.raises(spice.SimulationError):
        wake.analyse(short_run, data, N, T1, {"vbn": 0.44}, LOCK_OFFSET, START, LOGIC)


def test_analyse_bias_off_fails(short_run):
    data = waveforms(lambda c: 0.0, 20)
    with pytest.raises(spice.SimulationError):
        wake.analyse(short_run, data, N, T1, {"vbn": 0.40}, LOCK_OFFSET, START, LOGIC)


def test_analyse_missing_column_fails(short_run):
    data = waveforms(lambda c: 0.0, 20)
    del data["v(xdut.refd)"]
    with pytest.raises((spice.SimulationError, KeyError)):
        wake.analyse(short_run, data, N, T1, {"vbn": 0.44}, LOCK_OFFSET, START, LOGIC)


def test_running_slips_leave_restarts_out():
    # pairs 0..4; ren low between edges 2 and 3 (a restart): its pair is not counted
    edges = np.arange(6) * T_REF
    time_ = np.linspace(0, 5 * T_REF, 5001)
    ren = np.where((time_ > 2.2 * T_REF) & (time_ < 2.6 * T_REF), 0.0, VDD)
    slip = np.array([0, 1, -30, 0, -1])
    assert wake.running_slips(slip, edges, time_, ren, VDD) == (2, 0)
    assert wake.running_slips(slip, edges, time_, np.full(time_.size, VDD), VDD) == (3, -30)


def test_running_slips_refuse_a_count_mismatch():
    with pytest.raises(spice.SimulationError):
        wake.running_slips(np.zeros(3), np.arange(6) * T_REF, np.zeros(3), np.zeros(3), VDD)


# ---------------------------------------------------------------- the count

def test_wake_cycles_default_and_own():
    assert wake.wake_cycles({}) == wake.WAKE_CYCLES
    assert wake.wake_cycles({"ECLAP_WAKE_CYCLES": " "}) == wake.WAKE_CYCLES
    assert wake.wake_cycles({"ECLAP_WAKE_CYCLES": "240"}) == 240


@pytest.mark.parametrize("text", ["2", "1001", "12.5", "many", "-40"])
def test_wake_cycles_refuse(text):
    with pytest.raises(spice.SimulationError):
        wake.wake_cycles({"ECLAP_WAKE_CYCLES": text})
