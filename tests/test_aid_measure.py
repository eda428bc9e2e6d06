"""Known answers for the aid bench's enable and dead-zone figures (benches/aid_measure.py)."""

import pytest

import aid_measure as am
import spice

T_RST = 45.0


def model(dz_up=30.0, dz_dn=30.0, offset=0.0, q_per_ps=0.07):
    """(up2, dn2, upd, dnd, q2) of a model aid path at offset off (ps)."""
    def respond(off):
        e = off - offset
        up2 = T_RST + max(e, 0.0)
        dn2 = T_RST + max(-e, 0.0)
        upd = max(e - dz_up, 0.0)
        dnd = max(-e - dz_dn, 0.0)
        return up2, dn2, upd, dnd, q_per_ps * (upd - dnd)
    return respond


def points(respond, pre=(0.0, 0.0, 0.0, 0.0, 0.0)):
    pts = {-1: (0.0, *pre)}
    for k, nominal in enumerate(am.NOMINAL_PS):
        off = nominal + 0.3
        pts[k] = (off, *respond(off))
    return pts


def log_text(pts):
    lines = ["Circuit: Eclap aid-path bench"]
    for k in sorted(pts):
        lines.append("aid_point " + " ".join(str(v) for v in (k, *pts[k])))
    return "\n".join(lines) + "\n"


def test_dead_zone_of_a_known_path():
    f = am.figures(points(model(dz_up=35.0, dz_dn=45.0)))
    # upd passes at +40.3 (5.3 ps) and +50.3 (15.3 ps): zero width at +35
    assert f["dz_ps"] == pytest.approx(35.0)
    assert f["dz_in_ps"] == pytest.approx(30.3) and f["dz_out_ps"] == pytest.approx(40.3)
    # dnd passes at -49.7 (4.7 ps) and -59.7 (14.7 ps): zero width at 45
    assert f["dz_dn_ps"] == pytest.approx(45.0)
    assert f["dz_dn_in_ps"] == pytest.approx(39.7)
    assert f["trst_ps"] == pytest.approx(T_RST)
    assert f["aid_offset_ps"] == pytest.approx(0.0, abs=1e-9)


def test_dead_zone_never_below_an_offset_that_passed_nothing():
    pts = points(model(dz_up=45.0))
    # upd: runts just past the threshold, 1 ps at +50.3 and 1.5 ps at +60.3: the line
    # through them ends at +30.3, below +40.3, which passed nothing
    for k, nominal in enumerate(am.NOMINAL_PS):
        if nominal in (50, 60):
            off, up2, dn2, _, dnd, q = pts[k]
            pts[k] = (off, up2, dn2, 1.0 if nominal == 50 else 1.5, dnd, q)
    f = am.figures(pts)
    assert f["dz_ps"] == pytest.approx(40.3)
    assert f["dz_in_ps"] == pytest.approx(40.3)
    assert f["dz_out_ps"] == pytest.approx(50.3)


def test_an_offset_path_and_its_sign():
    f = am.figures(points(model(offset=4.0)))
    assert f["aid_offset_ps"] == pytest.approx(4.0)
    f = am.figures(points(model(offset=-4.0)))
    assert f["aid_offset_ps"] == pytest.approx(-4.0)


def test_clean_enable():
    f = am.figures(points(model()))
    assert f["en_upd_ps"] == 0 and f["en_dnd_ps"] == 0
    assert f["en_q2_fc"] == pytest.approx(0.0)
    assert f["en_pair_err_ps"] == pytest.approx(0.0)
    assert f["en_pre_up2_ps"] == 0


def test_mispaired_enable_is_seen():
    pts = points(model())
    # cycle 0 paired with the next div edge: up2 about 4 ns wide, upd nearly as wide
    off = pts[0][0]
    pts[0] = (off, 4000.0, 45.0, 3960.0, 0.0, 280.0)
    f = am.figures(pts)
    assert f["en_upd_ps"] == pytest.approx(3960.0)
    assert f["en_pair_err_ps"] > 3000
    assert f["en_q2_fc"] == pytest.approx(280.0)
    # a pulse in cycle 1 alone, and a negative charge: the largest in both orders
    pts = points(model())
    off = pts[1][0]
    pts[1] = (off, 45.0, 80.0, 0.0, 20.0, -1.4)
    f = am.figures(pts)
    assert f["en_dnd_ps"] == pytest.approx(20.0)
    assert f["en_q2_fc"] == pytest.approx(1.4)


def test_pulse_before_enable_is_reported():
    f = am.figures(points(model(), pre=(3900.0, 0.0, 0.0, 0.0, 0.0)))
    assert f["en_pre_up2_ps"] == pytest.approx(3900.0)


def test_a_wide_dead_zone_with_one_passing_offset_fails():
    with pytest.raises(spice.SimulationError):
        am.figures(points(model(dz_up=150.0)))


def test_offsets_not_placed_fail():
    pts = points(model())
    pts[5] = (pts[5][0] + 30.0, *pts[5][1:])
    with pytest.raises(spice.SimulationError):
        am.figures(pts)


def test_swapped_up_and_dn_fail():
    pts = points(model())
    swapped = {k: (p[0], p[2], p[1], p[4], p[3], -p[5]) for k, p in pts.items()}
    with pytest.raises(spice.SimulationError):
        am.figures(swapped)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("aid_point 3 ", "aid_point 3 x"),          # garbled
    lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("aid_point 7 ")),  # missing
    lambda t: t + "aid_point 2 0.3 45 45 0 0 0\n",                 # doubled
    lambda t: t + "aid_point_missing 4 div\n",                      # no edge
    lambda t: t.replace("aid_point 0 15.3 ", "aid_point 0 nan "),   # not a number
])
def test_bad_logs_fail(edit):
    text = edit(log_text(points(model())))
    with pytest.raises(spice.SimulationError):
        am.figures(am.parse(text))


def test_main_reads_a_log_and_fails_on_an_error(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_text(points(model())))
    am.main(["aid_measure.py", str(log)])
    out = capsys.readouterr().out
    assert "dz_ps = 30" in out
    assert "upd_ps_p060 = 30.3" in out
    log.write_text("Error: Transient op failed, timestep too small\n" + log_text(points(model())))
    with pytest.raises(spice.SimulationError):
        am.main(["aid_measure.py", str(log)])
    with pytest.raises(spice.SimulationError):
        am.main(["aid_measure.py", str(tmp_path / "none.log")])
