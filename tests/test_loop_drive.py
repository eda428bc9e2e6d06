"""The driven loop run's decisions (benches/loop_drive.py): the cycles' offsets, the step's
and the end's tests, the run's end and its KCNT_HI edge, the start-up file."""

import numpy as np
import pytest

import loop_drive as D
import spice

T = 4e-9
N = 28
VDD = 0.7
PS = 1e-12
CENTRE = 60 * PS          # refd after ref_buf
LOCK = -2 * PS            # the lock point from refd
T0 = 10e-9                # the first paired ref_buf edge


def square(time, rises, width):
    """0-to-VDD pulses of `width` from each rise, 4 ps linear edges."""
    v = np.zeros_like(time)
    edge = 4 * PS
    for r in rises:
        up = np.clip((time - r) / edge + 0.5, 0, 1)
        down = np.clip((time - r - width) / edge + 0.5, 0, 1)
        v += VDD * (up - down)
    return v


def waves(devs, stopped=()):
    """A run whose ring edge nearest each ref_buf edge + CENTRE lies LOCK + devs[k] later
    (the ring at N x 250 MHz about it); the ring has no edge in the cycles `stopped`."""
    cycles = len(devs)
    time = np.arange(T0 - 2e-9, T0 + cycles * T, 1 * PS)
    rb = T0 + T * np.arange(cycles)
    period = T / N
    ring = []
    for k, d in enumerate(devs):
        if k in stopped:
            continue
        aim = rb[k] + CENTRE + LOCK + d
        ring += [aim + j * period for j in range(-N // 2, N // 2)]
    ring = np.array(sorted(ring))
    return (time, square(time, ring, period / 2), square(time, rb, T / 2), square(time, rb + CENTRE, T / 2),
            T0 + CENTRE)


def judged(devs, last, count, stopped=()):
    time, ring, rb, refd, t_refd1 = waves(devs, stopped)
    ring_e, centre, edges, offs = D.cycle_offsets(time, ring, rb, refd, VDD, t_refd1, T, len(devs))
    return centre, offs, D.window_judged(ring_e, edges, offs, centre + LOCK, N, last, count)


def test_the_offsets_are_the_rings_lag_from_the_lock_point_with_its_sign():
    devs = [3 * PS] * 8
    devs[5] = -4 * PS
    centre, offs, j = judged(devs, 7, 6)
    assert centre == pytest.approx(CENTRE, abs=0.01 * PS)
    assert offs - centre - LOCK == pytest.approx(np.array(devs), abs=0.05 * PS)
    assert j["locked"] and j["worst_ps"] == pytest.approx(4.0, abs=0.05)


@pytest.mark.parametrize("dev_ps, step, end", [(3.0, True, True), (6.9, True, True), (7.2, False, True),
                                               (8.5, False, True), (-8.5, False, True), (11.0, False, False),
                                               (-11.0, False, False)])
def test_the_step_waits_for_seven_ps_and_the_end_for_the_lock_window(dev_ps, step, end):
    _, _, j = judged([dev_ps * PS] * 8, 7, 6)
    assert D.step_ready(j, True, False) is step
    assert D.end_ready(j) is end


@pytest.mark.parametrize("devs", [[2.0, 2.0, 2.0, 2.0, 2.0, 7.6], [7.6, 2.0, 2.0, 2.0, 2.0, 2.0]])
def test_one_cycle_past_the_steps_bound_holds_the_step_in_either_place(devs):
    _, _, j = judged([d * PS for d in devs], 5, 6)
    assert j["worst_ps"] == pytest.approx(7.6, abs=0.05)
    assert not D.step_ready(j, True, False)


def test_the_step_needs_the_logics_lock_and_the_aid_pump_off():
    _, _, j = judged([1 * PS] * 8, 7, 6)
    assert D.step_ready(j, True, False)
    assert not D.step_ready(j, False, False)
    assert not D.step_ready(j, True, True)
    assert not D.step_ready(None, True, False)


def test_a_cycle_with_the_ring_stopped_about_it_holds_both_tests():
    # its nearest ring edge is a cycle away: far outside the window
    _, offs, j = judged([1 * PS] * 8, 7, 6, stopped=(4,))
    assert abs(offs[4]) > 1e-9
    assert not D.step_ready(j, True, False) and not D.end_ready(j)


def test_a_window_before_the_first_cycle_or_past_the_last_is_none():
    assert judged([1 * PS] * 8, 4, 6)[2] is None
    assert judged([1 * PS] * 8, 8, 6)[2] is None


def test_a_cycle_that_the_ring_has_not_reached_has_no_offset():
    time, ring, rb, refd, t_refd1 = waves([1 * PS] * 8)
    ring[time > T0 + 5.5 * T] = 0.0                     # the ring stops in cycle 5
    ring_e, centre, edges, offs = D.cycle_offsets(time, ring, rb, refd, VDD, t_refd1, T, 8)
    assert np.all(np.isfinite(offs[:5])) and np.all(np.isnan(offs[6:]))
    assert D.window_judged(ring_e, edges, offs, centre + LOCK, N, 7, 4) is None


def test_garbled_or_missing_waves_fail():
    time, ring, rb, refd, t_refd1 = waves([1 * PS] * 8)
    bad = ring.copy()
    bad[100] = np.nan
    with pytest.raises(spice.SimulationError):
        D.cycle_offsets(time, bad, rb, refd, VDD, t_refd1, T, 8)
    with pytest.raises(D.DriveError):
        D.cycle_offsets(time, ring, rb, np.zeros_like(refd), VDD, t_refd1, T, 8)   # no refd edge
    with pytest.raises(D.DriveError):
        D.cycle_offsets(time, ring, rb, refd, VDD, t_refd1 + 0.4 * T, T, 8)   # not a paired refd edge


def test_the_runs_end_and_its_kcnt_hi_edge_are_the_static_decks():
    t_refd1, step = 60e-9, 30 * PS
    assert D.run_end(t_refd1, 50, T, step) == pytest.approx(t_refd1 + 50 * T + step + 0.5e-9)
    ref_in = 1e-9 + T * np.arange(80)
    t_stop = D.run_end(t_refd1, 50, T, step)
    k = D.tail_edge(ref_in, t_stop, T)
    assert ref_in[k - 1] < t_stop - 1.5 * T <= ref_in[k]


def test_the_start_up_file(tmp_path):
    (tmp_path / "init").mkdir()
    (tmp_path / "init" / ".spiceinit").write_text("* kit\nset num_threads=1\n\nosdi /x/bsimcmg.osdi\n")
    assert D.startup_lines(tmp_path, {"SPICE_USERINIT_DIR": str(tmp_path / "init")}) == [
        "set num_threads=1", "osdi /x/bsimcmg.osdi"]
    with pytest.raises(D.DriveError):
        D.startup_lines(tmp_path, {})
    with pytest.raises(D.DriveError):
        D.startup_lines(tmp_path, {"SPICE_USERINIT_DIR": str(tmp_path / "none")})
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    assert D.startup_lines(tmp_path, {}) == []          # the library reads the folder's own


def test_probe_names_map_to_the_plots_vectors():
    assert D.vector_name("v(xdut.ring)") == "xdut.ring"
    assert D.vector_name("i(vdd)") == "vdd#branch"
    with pytest.raises(D.DriveError):
        D.vector_name("xdut.ring")


def test_the_lock_points_file(tmp_path):
    import json
    import os
    path = tmp_path / "lock.json"
    path.write_text(json.dumps({"lock_offset": -2e-12}))
    assert D.wait_lock_point(path, os.getppid()) == -2e-12
    for bad in ({"error": "the chain failed"}, {"lock_offset": float("nan")}, {"lock_offset": "-2e-12"},
                {"lock_offset": True}, {"lock_offset": None}, {}):
        path.write_text(json.dumps(bad))
        with pytest.raises(D.DriveError):
            D.wait_lock_point(path, os.getppid())
    # no file and a parent that has gone: no wait without end
    path.unlink()
    with pytest.raises(D.DriveError):
        D.wait_lock_point(path, -1)
