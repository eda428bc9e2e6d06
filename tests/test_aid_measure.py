"""Known answers for the aid bench's enable, dead-zone and hand-over-gate figures (benches/aid_measure.py)."""

import pytest

import aid_measure as am
import spice

T_RST = 45.0
T_D = 1040.0
VDD = 0.7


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


def gate_holds(pts, rule="next"):
    """Fill each cycle's pump pulse (pul) and the upd/dnd peak as a gate following `rule`
    would: "next" holds the pulse after an aen-high cycle with upd or dnd (aen high in
    both), "none" never holds, "same" holds the pulse of the cycle with the aid pulse."""
    out = {}
    for k in sorted(pts):
        off, up2, dn2, upd, dnd, q2 = pts[k][:6]
        peak = VDD if (upd > 0 or dnd > 0) else 0.0
        out[k] = [off, up2, dn2, upd, dnd, q2, T_D, peak]
    for k in sorted(out):
        j = k - 1
        if rule == "next" and j in out and j not in am.AEN_LOW_CYCLES and k not in am.AEN_LOW_CYCLES \
                and (out[j][3] > 0 or out[j][4] > 0):
            out[k][6] = 0.0
        if rule == "same" and k not in am.AEN_LOW_CYCLES and (out[k][3] > 0 or out[k][4] > 0):
            out[k][6] = 0.0
    return {k: tuple(v) for k, v in out.items()}


def points(respond, pre=(0.0, 0.0, 0.0, 0.0, 0.0), rule="next"):
    pts = {-1: (0.0, *pre)}
    for k, nominal in enumerate(am.NOMINAL_PS):
        off = nominal + 0.3
        pts[k] = (off, *respond(off))
    return gate_holds(pts, rule)


def log_text(pts, vdd=VDD):
    lines = ["Circuit: Eclap aid-path bench"]
    for k in sorted(pts):
        lines.append("aid_point " + " ".join(str(v) for v in (k, *pts[k])))
    if vdd is not None:
        lines.append(f"vdd_v = {vdd}")
    return "\n".join(lines) + "\n"


def test_dead_zone_of_a_known_path():
    f = am.figures(points(model(dz_up=17.0, dz_dn=27.0)))
    # upd passes at +20.3 (3.3 ps) and +25.3 (8.3 ps): zero width at +17
    assert f["dz_ps"] == pytest.approx(17.0)
    assert f["dz_in_ps"] == pytest.approx(15.3) and f["dz_out_ps"] == pytest.approx(20.3)
    # dnd passes at -29.7 (2.7 ps) and -34.7 (7.7 ps): zero width at 27
    assert f["dz_dn_ps"] == pytest.approx(27.0)
    assert f["dz_dn_in_ps"] == pytest.approx(24.7)
    assert f["trst_ps"] == pytest.approx(T_RST)
    assert f["aid_offset_ps"] == pytest.approx(0.0, abs=1e-9)


def test_dead_zone_never_below_an_offset_that_passed_nothing():
    pts = points(model(dz_up=27.0))
    # upd: runts just past the threshold, 1 ps at +30.3 and 1.5 ps at +35.3: the line
    # through them ends at +20.3, below +25.3, which passed nothing
    for k, nominal in enumerate(am.NOMINAL_PS):
        if nominal in (30, 35):
            p = list(pts[k])
            p[3] = 1.0 if nominal == 30 else 1.5
            pts[k] = tuple(p)
    f = am.figures(pts)
    assert f["dz_ps"] == pytest.approx(25.3)
    assert f["dz_in_ps"] == pytest.approx(25.3)
    assert f["dz_out_ps"] == pytest.approx(30.3)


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
    p = list(pts[0])
    p[1:6] = [4000.0, 45.0, 3960.0, 0.0, 280.0]
    pts[0] = tuple(p)
    f = am.figures(pts)
    assert f["en_upd_ps"] == pytest.approx(3960.0)
    assert f["en_pair_err_ps"] > 3000
    assert f["en_q2_fc"] == pytest.approx(280.0)
    # a pulse in cycle 1 alone, and a negative charge: the largest in both orders
    pts = points(model())
    p = list(pts[1])
    p[1:6] = [45.0, 80.0, 0.0, 20.0, -1.4]
    pts[1] = tuple(p)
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
    swapped = {k: (p[0], p[2], p[1], p[4], p[3], -p[5], *p[6:]) for k, p in pts.items()}
    with pytest.raises(spice.SimulationError):
        am.figures(swapped)


def test_a_gate_that_holds_the_next_pump_pulse():
    f = am.figures(points(model(dz_up=17.0, dz_dn=27.0)))
    assert f["gate_missed_n"] == 0 and f["gate_false_n"] == 0 and f["gate_runt_holds_n"] == 0
    # the narrowest pulse that was followed by a hold: dnd at -29.7 ps, 2.7 ps
    assert f["gate_caught_min_ps"] == pytest.approx(2.7)
    assert f["gate_free_max_ps"] == 0 and f["gate_free_q2_fc"] == 0
    # +60 and -60 ps with aen low pass upd and dnd, and nothing is held after them
    assert f["gate_aen_low_pulses_n"] == 2
    assert f["pul_ps"] == pytest.approx(T_D)
    # +100 ps (cycle 19) passes upd: the pump pulse of cycle 20 is held
    assert f["held_m100"] == 1 and f["held_p100"] == 1 and f["held_p000"] == 0
    assert f["pul_ps_m100"] == 0 and f["pul_ps_p000"] == pytest.approx(T_D)
    # cycle 21 follows an aen-high pulse but has aen low: it runs
    assert f["held_p060_aenlow"] == 0 and f["held_m060_aenlow"] == 0


def test_a_gate_that_holds_nothing_is_seen():
    pts = points(model(dz_up=17.0, dz_dn=27.0), rule="none")
    f = am.figures(pts)
    # every aen-high cycle that passes a pulse and is followed by an aen-high cycle
    passing = [k for k, n in enumerate(am.NOMINAL_PS)
               if k + 1 < 21 and (n + 0.3 > 17.0 or n + 0.3 < -27.0)]
    assert f["gate_missed_n"] == len(passing) and f["gate_false_n"] == 0
    # the widest free pulse: upd at +100.3 ps (83.3 ps), and its charge
    assert f["gate_free_max_ps"] == pytest.approx(83.3)
    assert f["gate_free_q2_fc"] == pytest.approx(0.07 * 83.3)
    assert "gate_caught_min_ps" not in f


def test_a_gate_that_holds_the_same_cycle_is_seen():
    f = am.figures(points(model(dz_up=17.0, dz_dn=27.0), rule="same"))
    assert f["gate_missed_n"] > 0 and f["gate_false_n"] > 0


def test_a_hold_after_aen_low_or_after_nothing_is_false():
    pts = points(model(dz_up=17.0, dz_dn=27.0))
    # the pump pulse of cycle 22 held after the aen-low pulse of cycle 21
    p = list(pts[22])
    p[6] = 0.0
    pts[22] = tuple(p)
    f = am.figures(pts)
    assert f["gate_false_n"] == 1
    # a hold after the clean cycle 2 (offset 0): false
    pts = points(model(dz_up=17.0, dz_dn=27.0))
    p = list(pts[3])
    p[6] = 0.0
    pts[3] = tuple(p)
    assert am.figures(pts)["gate_false_n"] == 1


def test_a_hold_after_a_runt_is_counted_apart():
    pts = points(model(dz_up=17.0, dz_dn=27.0))
    # cycle 5 (+15 ps): no pulse at vdd/2, a peak of 0.3 V; the pump pulse of cycle 6 held
    p = list(pts[5])
    p[7] = 0.3
    pts[5] = tuple(p)
    p = list(pts[6])
    p[6] = 0.0
    pts[6] = tuple(p)
    f = am.figures(pts)
    assert f["gate_runt_holds_n"] == 1 and f["gate_false_n"] == 0
    # the same hold after a peak below RUNT_V x vdd is false
    p = list(pts[5])
    p[7] = 0.1
    pts[5] = tuple(p)
    f = am.figures(pts)
    assert f["gate_runt_holds_n"] == 0 and f["gate_false_n"] == 1


def test_gate_worsts_in_both_orders():
    # two free pulses of unequal width and charge, in either order: the wider and larger win
    for a, b in ((12.0, 5.0), (5.0, 12.0)):
        pts = points(model(dz_up=17.0, dz_dn=27.0))
        for k, (w, q) in zip((0, 1), ((a, 0.01 * a), (b, 0.01 * b))):
            p = list(pts[k])
            p[3], p[5], p[7] = w, q, VDD
            pts[k] = tuple(p)
        f = am.figures(pts)
        assert f["gate_free_max_ps"] == pytest.approx(12.0)
        assert f["gate_free_q2_fc"] == pytest.approx(0.12)
        assert f["gate_missed_n"] == 2


def test_every_pump_pulse_held_fails():
    pts = points(model())
    pts = {k: (*p[:6], 0.0, p[7]) for k, p in pts.items()}
    with pytest.raises(spice.SimulationError):
        am.figures(pts)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("aid_point 3 ", "aid_point 3 x"),          # garbled
    lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("aid_point 7 ")),  # missing
    lambda t: t + "aid_point 2 0.3 45 45 0 0 0 1040 0\n",          # doubled
    lambda t: t + "aid_point_missing 4 div\n",                      # no edge
    lambda t: t.replace("aid_point 0 5.3 ", "aid_point 0 nan "),    # not a number
    lambda t: t.replace(" 1040.0 0.0\n", " 1040.0\n", 1),           # a field missing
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
    assert "gate_missed_n = 0" in out
    for vdd in (None, "x", 7.0):
        log.write_text(log_text(points(model()), vdd=vdd))
        with pytest.raises(spice.SimulationError):
            am.main(["aid_measure.py", str(log)])
    with pytest.raises(spice.SimulationError):
        am.main(["aid_measure.py", str(tmp_path / "none.log")])
