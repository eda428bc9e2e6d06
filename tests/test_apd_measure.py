"""Known answers for bench apd's measurements (benches/apd_measure.py) and its placement (benches/apd.py)."""

import math

import numpy as np
import pytest

import apd
import apd_measure as am
import spice

T = 142.86
STEP = 1.9
T_RST = 38.0
VDD = 0.7


def fall_of(dt, duty, period=T):
    """The ring's fall nearest refd for a rising edge at dt (ps), high for duty x period."""
    return min((dt + duty * period, dt - (1 - duty) * period), key=abs)


def detector(lo=-45.0, hi=45.0, duty=0.5, turn=0.0, period=T, early_out=(0.0, 75.0), late_out=(100.0, 0.0)):
    """A model APD: follows edges in [lo, hi]; beyond, dn alone if the ring is still high
    `turn` ps after refd (its rise before refd lies within duty x period of refd + turn), else up alone."""
    def respond(dt):
        fall = fall_of(dt, duty, period)
        if lo <= dt <= hi:
            return T_RST + max(dt, 0.0), T_RST + max(-dt, 0.0), fall
        before = dt if dt < 0 else dt - period
        up, dn = early_out if before + duty * period > turn else late_out
        return up, dn, fall
    return respond


def grid(period=T, step=STEP, phase=0.37):
    """The bench's offsets: from -T/2 - step by step until T/2 + step, wrapped into [-T/2, T/2)
    (`phase` off the exact half period, as a run's are)."""
    n = math.ceil((period + 2 * step) / step) + 1
    out = []
    for k in range(n):
        dt = -period / 2 - step + phase + k * step
        out.append((dt + period / 2) % period - period / 2)
    return out


def points(respond, period=T, step=STEP):
    return [(dt, *respond(dt)) for dt in grid(period, step)]


def log_text(period, pts):
    lines = ["Circuit: Eclap APD bench", "Doing analysis at TEMP = 25.000000"]
    lines += [am.format_point(k, p) for k, p in enumerate(pts, start=1)]
    lines.append(f"apd_period_ps = {period}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- capture figures

def test_capture_edges_and_centre_of_a_known_detector():
    # follows -40 .. +30 on a 1.9 ps grid: the edges lie within one step of -40 and +30
    pts = points(detector(-40, 30))
    f = am.figures(T, pts)
    assert f["capture_lo_ps"] == pytest.approx(-40.0, abs=STEP)
    assert f["capture_hi_ps"] == pytest.approx(30.0, abs=STEP)
    assert f["capture_lo_in_ps"] >= -40 > f["capture_lo_out_ps"]
    assert f["capture_hi_in_ps"] <= 30 < f["capture_hi_out_ps"]
    assert f["capture_centre_ps"] == pytest.approx(-5.0, abs=STEP)
    assert f["capture_half_ps"] == pytest.approx(35.0, abs=STEP)
    assert f["capture_complete"] == 1
    assert f["t_rst_ps"] == pytest.approx(T_RST, abs=STEP)
    assert f["lock_diff_ps"] == pytest.approx(0.0, abs=1e-9)
    assert f["apd_gain"] == pytest.approx(1.0)
    assert f["lin_err_ps"] == pytest.approx(0.0, abs=1e-9)
    assert f["max_gap_ps"] == pytest.approx(STEP)


def test_a_gain_of_two_is_seen():
    def double(dt):
        return T_RST + max(2 * dt, 0.0), T_RST + max(-2 * dt, 0.0), fall_of(dt, 0.5)
    f = am.figures(T, points(double))
    assert f["apd_gain"] == pytest.approx(2.0)
    # |2 dt - dt| <= 10 only for |dt| <= 10: the capture is -10 .. +10
    assert f["capture_lo_ps"] == pytest.approx(-10.0, abs=STEP)
    assert f["capture_hi_ps"] == pytest.approx(10.0, abs=STEP)


def test_a_swapped_detector_is_not_followed():
    # up and dn swapped: only the points within 5 ps of refd follow (|-2 dt| <= 10), and
    # every point outside the guards has the wrong sign
    def swapped(dt):
        up, dn, fall = detector()(dt)
        return dn, up, fall
    f = am.figures(T, points(swapped))
    assert f["capture_half_ps"] <= 5.0 + STEP
    judged = [dt for dt in grid() if am.ZERO_GUARD_PS < abs(dt) < T / 2 - am.WRAP_GUARD_PS]
    assert f["wrong_sign_n"] == len(judged)
    assert f["sign_turn_late_ps"] > 60 and f["sign_turn_early_ps"] > 60
    assert "decision_turn_ps" not in f


# ---------------------------------------------------------------- signs and turns

def test_a_centred_decision_on_a_50_percent_ring_turns_at_half_a_period():
    f = am.figures(T, points(detector(duty=0.5, turn=0.0)))
    assert f["wrong_sign_n"] == 0
    assert f["sign_turn_late_ps"] == 0.0 and f["sign_turn_early_ps"] == 0.0
    assert abs(f["decision_turn_ps"]) <= STEP
    assert f["out_early_ps"] == pytest.approx(-75.0)
    assert f["out_late_ps"] == pytest.approx(100.0)


@pytest.mark.parametrize("duty", [0.58, 0.63])
def test_a_long_high_ring_turns_inside_the_late_side(duty):
    # the decision reads the fall: a late edge from (1 - D) T on reads as early
    f = am.figures(T, points(detector(duty=duty)))
    turn = (1 - duty) * T
    assert f["sign_turn_late_ps"] == pytest.approx(T / 2 - turn, abs=STEP)
    assert f["sign_turn_early_ps"] == 0.0
    assert f["sign_turn_late_in_ps"] <= turn < f["sign_turn_late_out_ps"]
    assert abs(f["decision_turn_ps"]) <= STEP          # the decision itself is centred
    counted = [dt for dt in grid() if turn < dt < T / 2 - am.WRAP_GUARD_PS]
    assert f["wrong_sign_n"] == len(counted)
    assert f["out_late_ps"] == pytest.approx(-75.0)


def test_a_decision_turning_before_refd_shows_on_the_late_side():
    # a fall up to 10 ps before refd still reads as high: late edges within 10 ps of T/2 give dn
    f = am.figures(T, points(detector(turn=-10.0)))
    assert f["sign_turn_late_ps"] == pytest.approx(10.0, abs=STEP)
    assert f["decision_turn_ps"] == pytest.approx(-10.0, abs=STEP)
    assert f["sign_turn_early_ps"] == 0.0
    assert f["wrong_sign_n"] == len([dt for dt in grid() if T / 2 - 10 < dt < T / 2 - am.WRAP_GUARD_PS])


def test_a_decision_turning_after_refd_shows_on_the_early_side():
    # a short-high ring and a late decision: early edges near -T/2 read as late (up)
    duty, turn = 0.45, 5.0
    f = am.figures(T, points(detector(duty=duty, turn=turn)))
    edge = turn - duty * T                      # early edges before this read late
    assert f["sign_turn_early_ps"] == pytest.approx(edge + T / 2, abs=STEP)
    assert f["sign_turn_late_ps"] == 0.0
    assert f["sign_turn_early_in_ps"] >= edge > f["sign_turn_early_out_ps"]
    assert f["decision_turn_ps"] == pytest.approx(turn, abs=STEP)
    assert f["wrong_sign_n"] == len([dt for dt in grid() if -T / 2 + am.WRAP_GUARD_PS < dt < edge])


def test_a_race_band_inside_the_early_side_is_counted_but_is_no_turn():
    base = detector()

    def race(dt):
        if -51.5 < dt < -49.0:
            return 105.9, 0.0, fall_of(dt, 0.5)
        return base(dt)
    f = am.figures(T, points(race))
    band = [dt for dt in grid() if -51.5 < dt < -49.0]
    assert len(band) >= 1
    assert f["wrong_sign_n"] == len(band)
    assert f["sign_turn_early_ps"] == 0.0 and f["sign_turn_late_ps"] == 0.0
    assert f["out_early_ps"] == pytest.approx(105.9)


def test_the_guards_near_zero_and_near_half_a_period():
    base = detector()

    def offset(dt):
        up, dn, fall = base(dt)
        if 0 < dt < am.ZERO_GUARD_PS - 1:   # the lock point's own offset: up - dn < 0 just right of 0
            return up - 5.0, dn, fall
        return up, dn, fall
    assert am.figures(T, points(offset))["wrong_sign_n"] == 0
    # a wrong sign just inside the wrap guard is not counted, but it is the turn
    f = am.figures(T, points(detector(turn=-(am.WRAP_GUARD_PS - 1.5))))
    assert f["wrong_sign_n"] == 0
    assert f["sign_turn_late_ps"] > 0


def test_both_orders_give_the_same_figures():
    pts = points(detector(duty=0.6, turn=-4.0))
    f1 = am.figures(T, pts)
    f2 = am.figures(T, list(reversed(pts)))
    assert f1 == f2


def test_the_worst_outside_point_in_both_orders():
    base = points(detector())
    for index in (5, 12):                       # two early lost points, each made the worst in turn
        pts = [list(p) for p in base]
        pts[index][1:3] = [50.0, 60.0]          # up - dn = -10, nearest the wrong sign
        f = am.figures(T, [tuple(p) for p in pts])
        assert f["out_early_ps"] == pytest.approx(-10.0)
    for index in (-8, -15):
        pts = [list(p) for p in base]
        pts[index][1:3] = [20.0, 0.0]           # the smallest late output
        f = am.figures(T, [tuple(p) for p in pts])
        assert f["out_late_ps"] == pytest.approx(20.0)


# ---------------------------------------------------------------- the grid

def test_a_gap_wider_than_two_ps_fails_anywhere_on_the_circle():
    pts = points(detector())
    del pts[40]                                  # one point out: a gap of 3.8 ps
    with pytest.raises(spice.SimulationError, match="gap"):
        am.figures(T, pts)
    # the wrap: the points do not reach +T/2
    short = [p for p in points(detector()) if p[0] < T / 2 - 2.5]
    with pytest.raises(spice.SimulationError, match="gap"):
        am.figures(T, short)


def test_a_gap_of_two_ps_passes_and_the_widest_is_printed():
    pts = points(detector(), step=2.0)
    assert am.figures(T, pts)["max_gap_ps"] == pytest.approx(2.0)
    with pytest.raises(spice.SimulationError):
        am.figures(T, points(detector(), step=2.1))


def test_an_offset_beyond_half_a_period_fails():
    pts = points(detector())
    pts.append((T / 2 + 5.0, 100.0, 0.0, 0.0))
    with pytest.raises(spice.SimulationError):
        am.figures(T, pts)


def test_edge_nearest_refd_not_followed_fails():
    with pytest.raises(spice.SimulationError):
        am.figures(T, points(detector(10, 30)))


@pytest.mark.parametrize("bad", [
    [(0.0, 40.0, 40.0)],                                     # a point of three values
    [(0.0, 40.0, 40.0, float("nan"))],                       # not finite
    [(0.0, -3.0, 40.0, 0.0)],                                # a negative width
])
def test_garbled_points_fail(bad):
    pts = points(detector())
    pts[3] = bad[0]
    with pytest.raises(spice.SimulationError):
        am.figures(T, pts)


def test_tiny_negative_widths_are_zero():
    pts = [(dt, up, -0.002 if dn == 0 else dn, fall) for dt, up, dn, fall in points(detector())]
    assert am.figures(T, pts)["out_late_ps"] == pytest.approx(100.0)


# ---------------------------------------------------------------- the log

def test_parse_reads_the_log_in_order():
    pts = points(detector())
    period, got = am.parse(log_text(T, pts))
    assert period == pytest.approx(T)
    assert len(got) == len(pts)
    for g, p in zip(got, pts):
        assert g == pytest.approx(p, abs=1e-4)


@pytest.mark.parametrize("bad", [
    "",                                                     # no points
    "apd_point 1 x 40 50 3\napd_period_ps = 142.86\n",       # garbled number
    "apd_point 1 -10 40 50\napd_period_ps = 142.86\n",       # a missing column
    "apd_point 1 -10 40 50 3\n",                             # no period
    "apd_point 1 -10 40 50 3\napd_point 1 -8 40 48 3\napd_period_ps = 142.86\n",   # twice
    "apd_point 2 -10 40 50 3\napd_period_ps = 142.86\n",     # point 1 missing
])
def test_bad_logs_fail(bad):
    with pytest.raises(spice.SimulationError):
        am.parse(bad)


def test_main_reads_a_log_and_fails_without_one(tmp_path, capsys):
    log = tmp_path / "command.log"
    log.write_text(log_text(T, points(detector(duty=0.6))))
    am.main(["apd_measure.py", str(log)])
    out = capsys.readouterr().out
    assert "wrong_sign_n = " in out and "sign_turn_late_ps = " in out
    with pytest.raises(spice.SimulationError):
        am.main(["apd_measure.py", str(tmp_path / "none.log")])
    with pytest.raises(spice.SimulationError):
        am.main(["apd_measure.py"])


def test_report_lists_the_wrong_points(capsys):
    f = am.report(T, points(detector(duty=0.6)), duty_share=0.6)
    out = capsys.readouterr().out
    assert out.count("apd_wrong_sign: ") == f["wrong_sign_n"] > 0
    assert "ring_duty = 0.6" in out
    assert out.count("apd_point ") == len(grid())


# ---------------------------------------------------------------- waveforms

def square(time, rises, high, edge=10e-12):
    """0-VDD pulses of `high` (50 % points) from each rise, `edge` wide ramps."""
    v = np.zeros_like(time)
    for r in rises:
        up = np.clip((time - (r - edge / 2)) / edge, 0, 1)
        down = np.clip(((r + high + edge / 2) - time) / edge, 0, 1)
        v = np.maximum(v, np.minimum(up, down))
    return VDD * v


def test_ring_period_and_duty_of_a_known_ring():
    t = np.arange(0, 3e-9, 0.25e-12)
    rises = 0.1e-9 + np.arange(19) * 142.86e-12
    ring = square(t, rises, 0.6 * 142.86e-12)
    r = spice.crossings(t, ring, VDD / 2)
    f = spice.crossings(t, ring, VDD / 2, rising=False)
    assert am.ring_period(r) == pytest.approx(142.86e-12, rel=1e-6)
    assert am.duty(r, f) == pytest.approx(0.6, abs=1e-4)       # not 0.4: the edges are not swapped
    with pytest.raises(spice.SimulationError):
        am.ring_period(r[:2])
    with pytest.raises(spice.SimulationError):
        am.ring_period(np.delete(r, 5))                         # a missing edge: an uneven period


def test_points_from_waveforms():
    step = 0.25e-12
    t = np.arange(0, 2.6e-9, step)
    period = 142.86e-12
    refd_at = [0.5e-9, 1.5e-9]
    refd = square(t, refd_at, 0.5e-9)
    rises = 0.05e-9 + np.arange(17) * period
    ring = square(t, rises, 0.55 * period)
    # up 60 ps from refd, dn 30 ps: the pulses of a ring late by 30 ps with t_rst 30 ps
    up = square(t, refd_at, 60e-12)
    dn = square(t, [r + 30e-12 for r in refd_at], 30e-12)
    pts = am.points(t, refd, ring, up, dn, VDD, 0.2e-9)
    assert len(pts) == 2
    for (dt, u, d, fall), t_rd in zip(pts, refd_at):
        near = rises[np.argmin(np.abs(rises - t_rd))]
        assert dt == pytest.approx((near - t_rd) * 1e12, abs=0.01)
        assert u == pytest.approx(60.0, abs=0.05) and d == pytest.approx(30.0, abs=0.05)
        falls = rises + 0.55 * period
        assert fall == pytest.approx((falls[np.argmin(np.abs(falls - t_rd))] - t_rd) * 1e12, abs=0.01)
    # a run that ends inside the last pulse span fails
    with pytest.raises(spice.SimulationError):
        keep = t < 1.7e-9
        am.points(t[keep], refd[keep], ring[keep], up[keep], dn[keep], VDD, 0.2e-9)
    # a ring that stops fails
    dead = np.where(t > 1.0e-9, 0.0, ring)
    with pytest.raises(spice.SimulationError):
        am.points(t, refd, dead, up, dn, VDD, 0.2e-9)
    bad = up.copy()
    bad[100] = np.nan
    with pytest.raises(spice.SimulationError):
        am.points(t, refd, ring, bad, dn, VDD, 0.2e-9)


# ---------------------------------------------------------------- the bench's placement

@pytest.mark.parametrize("n,period", [(28, 142.4290e-12), (20, 199.37e-12)])
def test_placement_steps_the_ring_edge_over_the_period(n, period):
    rises = 0.31e-9 + 13e-12 + np.arange(20) * period
    d_refd = 110.3e-12
    step = apd.STEP_PS * 1e-12
    cycles = apd.sweep_cycles(period, step)
    t_first, p_ref = apd.placement(n, period, rises, d_refd, -period / 2 - step, step)
    assert t_first >= apd.T_FIRST
    assert p_ref == pytest.approx(n * period - step)
    dts = []
    for k in range(1, cycles + 1):
        refd = t_first + d_refd + k * p_ref
        j = round((refd - rises[0]) / period)
        dts.append((rises[0] + j * period - refd) * 1e12)
    # cycle 1's nearest edge one step inside +T/2, then one step later each cycle
    assert dts[0] == pytest.approx(period * 1e12 / 2 - apd.STEP_PS, abs=1e-6)
    steps = np.diff(dts)
    assert np.all((np.abs(steps - apd.STEP_PS) < 1e-6) | (np.abs(steps - apd.STEP_PS + period * 1e12) < 1e-6))
    assert am.check_grid(period * 1e12, dts) == pytest.approx(apd.STEP_PS, abs=1e-6)
    # the sweep overlaps itself at the wrap: its last two points may go; two neighbours in
    # the middle may not
    am.check_grid(period * 1e12, dts[:-2])
    with pytest.raises(spice.SimulationError):
        am.check_grid(period * 1e12, dts[:40] + dts[42:])


def test_placement_of_a_fill_run_inside_an_arc():
    # a fill of three points inside the arc +65.6 .. +73.3 ps (across the wrap at +T/2)
    period, n, d_refd = 142.857e-12, 28, 110.3e-12
    rises = 0.3e-9 + np.arange(30) * period
    first, step = 67.5e-12, 1.9e-12
    t_first, p_ref = apd.placement(n, period, rises, d_refd, first, step)
    got = []
    for k in range(1, 4):
        refd = t_first + d_refd + k * p_ref
        near = rises[0] + round((refd - rises[0]) / period) * period
        got.append((near - refd) * 1e12)
    assert got[0] == pytest.approx(67.5, abs=1e-6)
    assert got[1] == pytest.approx(69.4, abs=1e-6)
    assert got[2] == pytest.approx(71.3, abs=1e-6)     # still inside +T/2 = 71.43


def test_gaps_lists_the_arcs_too_wide_widest_first():
    dts = [-70.0, -68.5, -60.0, 0.0, 1.5, 65.59]
    arcs = am.gaps(T, dts)
    assert arcs[0] == (1.5, 65.59)
    assert (-68.5, -60.0) in arcs and (-60.0, 0.0) in arcs
    assert arcs[-1] == pytest.approx((65.59, -70.0 + T))      # the wrap: 7.27 ps
    assert am.gaps(T, [-71.0 + 1.8 * k for k in range(80)]) == []
    with pytest.raises(spice.SimulationError):
        am.gaps(T, [])


def test_fill_edges_sit_on_the_runs_own_ring_edges():
    # a ring whose period drifts: the fill's reference edges follow the edges themselves
    n, d_refd = 28, 110.3e-12
    ring = np.cumsum(np.full(400, 142.857e-12) + np.linspace(0, 0.02e-12, 400)) + 0.3e-9
    offsets = [66.16e-12, 67.86e-12, 69.56e-12]
    times = apd.fill_edges(ring, n, d_refd, offsets)
    assert len(times) == 4
    assert times[0] >= apd.T_FIRST
    assert times[1] - times[0] == pytest.approx(apd.T_REF)
    for t, o in zip(times[1:], offsets):
        refd = t + d_refd
        near = ring[np.argmin(np.abs(ring - refd))]
        assert (near - refd) == pytest.approx(o, abs=1e-18)
    with pytest.raises(spice.SimulationError):
        apd.fill_edges(ring[:60], n, d_refd, offsets)


def test_reference_edges_source():
    line = apd.reference_edges([1.0e-9, 5.0e-9])
    assert line.startswith("Vref refs 0 pwl(0 0 ")
    assert "9.750000000e-10 0 1.025000000e-09 {vdd}" in line
    assert "2.975000000e-09 {vdd} 3.025000000e-09 0" in line
    with pytest.raises(spice.SimulationError):
        apd.reference_edges([1.0e-9, 2.5e-9])
