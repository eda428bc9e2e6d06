"""Known answers for the APD bench's figures (benches/apd_measure.py)."""

import pytest

import apd_measure as am
import spice

T = 143.2
T_RST = 38.0


def detector(lo, hi, early_out, late_out=108.0):
    """A model APD: follows edges in [lo, hi]; beyond, (up, dn) = late_out or early_out."""
    def respond(dt):
        if lo <= dt <= hi:
            up = T_RST + max(dt, 0.0)
            dn = T_RST + max(-dt, 0.0)
            return up, dn
        if dt > hi:
            return late_out, 0.0
        return early_out
    return respond


def points(respond, step=10.0, n=15):
    dts = [-(n - 1) / 2 * step + k * step for k in range(n)]
    return [(dt, *respond(dt)) for dt in dts]


def log_text(period, pts):
    lines = ["Circuit: Eclap APD bench", "Doing analysis at TEMP = 25.000000"]
    for k, (dt, up, dn) in enumerate(pts, start=1):
        lines.append(f"apd_point {k} {dt} {up} {dn}")
    lines.append(f"apd_period_ps = {period}")
    return "\n".join(lines) + "\n"


def test_capture_edges_and_centre_of_a_known_detector():
    # follows -40 .. +30; lost -50 and +40: edges -45 and +35, centre -5, half 40
    pts = points(detector(-40, 30, (108.0, 0.0)))
    f = am.figures(T, pts)
    assert f["capture_lo_ps"] == pytest.approx(-45.0)
    assert f["capture_hi_ps"] == pytest.approx(35.0)
    assert f["capture_lo_in_ps"] == -40 and f["capture_lo_out_ps"] == -50
    assert f["capture_hi_in_ps"] == 30 and f["capture_hi_out_ps"] == 40
    assert f["capture_centre_ps"] == pytest.approx(-5.0)
    assert f["capture_half_ps"] == pytest.approx(40.0)
    assert f["capture_complete"] == 1
    assert f["t_rst_ps"] == pytest.approx(T_RST)
    assert f["lock_diff_ps"] == pytest.approx(0.0)
    assert f["apd_gain"] == pytest.approx(1.0)
    assert f["lin_err_ps"] == pytest.approx(0.0)


def test_wrong_sign_beyond_the_early_edge_is_counted():
    # early lost points answer "up" (108, 0): wrong for dt = -50, -60 (-70 is in the wrap guard)
    f = am.figures(T, points(detector(-40, 30, (108.0, 0.0))))
    assert f["out_early_ps"] == pytest.approx(108.0)
    assert f["out_late_ps"] == pytest.approx(108.0)
    assert f["wrong_sign_n"] == 2


def test_right_sign_beyond_the_early_edge():
    f = am.figures(T, points(detector(-40, 30, (0.0, 108.0))))
    assert f["out_early_ps"] == pytest.approx(-108.0)
    assert f["wrong_sign_n"] == 0


def test_a_swapped_detector_is_not_followed():
    # up and dn swapped: only the point at dt = 0 follows; every other sign is wrong
    def swapped(dt):
        up, dn = detector(-40, 30, (0.0, 108.0))(dt)
        return dn, up
    f = am.figures(T, points(swapped))
    assert f["capture_half_ps"] == pytest.approx(5.0)
    assert f["capture_lo_ps"] == pytest.approx(-5.0)
    assert f["wrong_sign_n"] == 10


def test_a_gain_of_two_is_seen():
    def double(dt):
        return T_RST + max(2 * dt, 0.0), T_RST + max(-2 * dt, 0.0)
    f = am.figures(T, points(double))
    assert f["apd_gain"] == pytest.approx(2.0)
    # |2 dt - dt| <= 10 only for |dt| <= 10: the capture is -10 .. +10
    assert f["capture_lo_ps"] == pytest.approx(-15.0)
    assert f["capture_hi_ps"] == pytest.approx(15.0)


def test_worst_out_of_capture_point_in_both_orders():
    base = points(detector(-40, 30, (0.0, 108.0)))
    # one early lost point nearer the wrong sign, placed first and last among them
    a = [list(p) for p in base]
    a[1][1:] = [50.0, 60.0]       # dt = -60: up - dn = -10
    b = [list(p) for p in base]
    b[2][1:] = [50.0, 60.0]       # dt = -50: up - dn = -10
    for pts in (a, b):
        f = am.figures(T, [tuple(p) for p in pts])
        assert f["out_early_ps"] == pytest.approx(-10.0)
    c = [list(p) for p in base]
    c[-2][1:] = [20.0, 0.0]       # dt = +60: up - dn = 20, the smallest late output
    d = [list(p) for p in base]
    d[-4][1:] = [20.0, 0.0]       # dt = +40
    for pts in (c, d):
        f = am.figures(T, [tuple(p) for p in pts])
        assert f["out_late_ps"] == pytest.approx(20.0)


def test_points_at_the_wrap_are_left_out_of_the_outputs():
    pts = [list(p) for p in points(detector(-40, 30, (0.0, 108.0)))]
    pts[-1][1:] = [0.0, 108.0]    # dt = +70, within the guard of T/2 = 71.6: flips sign
    f = am.figures(T, [tuple(p) for p in pts])
    assert f["out_late_ps"] == pytest.approx(108.0)
    assert f["wrong_sign_n"] == 0


def test_order_of_the_lines_does_not_matter():
    pts = points(detector(-40, 30, (0.0, 108.0)))
    f1 = am.figures(T, pts)
    f2 = am.figures(T, list(reversed(pts)))
    assert f1 == f2


def test_parse_reads_the_log():
    pts = points(detector(-40, 30, (0.0, 108.0)))
    period, got = am.parse(log_text(T, pts))
    assert period == pytest.approx(T)
    assert got == [tuple(float(v) for v in p) for p in pts]


def test_capture_not_bracketed_is_flagged():
    f = am.figures(T, points(detector(-100, 100, (0.0, 108.0))))
    assert f["capture_complete"] == 0
    assert "out_early_ps" not in f and "out_late_ps" not in f


@pytest.mark.parametrize("bad", [
    "",                                                     # no points
    "apd_point 1 -10 40 50\napd_period_ps = 143.2\n",       # too few points
    "apd_point 1 x 40 50\n",                                # garbled number
    "apd_point 1 -10 40\n",                                 # missing column
    "apd_point_missing 3 ring\n",                           # the deck found no edge
])
def test_bad_logs_fail(bad):
    with pytest.raises(spice.SimulationError):
        am.figures(*am.parse(bad))


def test_missing_point_and_missing_period_fail():
    pts = points(detector(-40, 30, (0.0, 108.0)))
    text = log_text(T, pts).replace("apd_point 4 ", "apd_pointx 4 ")
    with pytest.raises(spice.SimulationError):
        am.parse(text)
    text = log_text(T, pts).replace("apd_period_ps = 143.2", "")
    with pytest.raises(spice.SimulationError):
        am.parse(text)


def test_offsets_that_miss_half_the_period_fail():
    pts = points(detector(-40, 30, (0.0, 108.0)), step=5.0, n=15)   # -35 .. +35 only
    with pytest.raises(spice.SimulationError):
        am.figures(T, pts)


def test_edge_nearest_refd_not_followed_fails():
    pts = points(detector(10, 30, (0.0, 108.0)))
    with pytest.raises(spice.SimulationError):
        am.figures(T, pts)


def test_main_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        am.main(["apd_measure.py"])


def test_main_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_text(T, points(detector(-40, 30, (0.0, 108.0)))))
    am.main(["apd_measure.py", str(log)])
    out = capsys.readouterr().out
    assert "capture_centre_ps = -5" in out
    assert "wrong_sign_n = 0" in out


def test_main_takes_a_singular_matrix_warning_but_not_an_error(tmp_path, capsys):
    log = tmp_path / "run.log"
    body = log_text(T, points(detector(-40, 30, (0.0, 108.0))))
    log.write_text("Warning: singular matrix:  check node n.xib.ncp#di\n" + body)
    am.main(["apd_measure.py", str(log)])
    assert "capture_lo_ps = -45" in capsys.readouterr().out
    log.write_text("Error: Transient op failed, timestep too small\n" + body)
    with pytest.raises(spice.SimulationError):
        am.main(["apd_measure.py", str(log)])


def test_tiny_negative_widths_are_zero_but_large_ones_fail():
    pts = points(detector(-40, 30, (0.0, 108.0)))
    pts = [(dt, up, -0.002 if dn == 0 else dn) for dt, up, dn in pts]
    assert am.figures(T, pts)["out_late_ps"] == pytest.approx(108.0)
    pts[-1] = (pts[-1][0], pts[-1][1], -3.0)
    with pytest.raises(spice.SimulationError):
        am.figures(T, pts)
