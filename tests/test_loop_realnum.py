"""Bench loop's real-number model stage (benches/loop_realnum.py) and the aid path's and
the main path's table helpers of benches/loop.py: known answers, both orders, and
missing or garbled input that must fail."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import loop_realnum as lm  # noqa: E402


def stage(**over):
    s = {"band": 3, "code": 11, "ring_points": [(0.45, 7.9e9), (0.25, 6.8e9), (0.29, 7.0e9)],
         "qmain": [(10e-12, 2e-15), (-10e-12, -2.2e-15), (0.0, 0.1e-15), (-64e-12, -6e-15), (64e-12, 6e-15)],
         "timing": {"pul": [0.2e-9, 1.25e-9]},
         "filter": {"r1": 6e3, "c1": 28e-12, "c2": 0.6e-12, "r2": 4e3, "c3": 0.4e-12},
         "wires": {"n1": 0.15e-15, "icp": 0.3e-15, "vctl": 0.45e-15},
         "aid": {"dz_up": 25e-12, "dz_dn": 20e-12, "i_up": 10e-6, "i_dn": 12e-6, "pfd_offset": 1e-12,
                 "pfd_rst": 45e-12,
                 "sides": {"up": {"w0": 10e-12, "wp": 12e-12, "gw": 5e-12},
                           "dn": {"w0": 11e-12, "wp": 16e-12, "gw": 7e-12}}},
         "div_delay": 73e-12, "gt_a_per_s": 7.2e3, "v0": 0.29, "c_icp_extra": 20e-15, "c_vctl_extra": 6e-15,
         "q_stopped": -1.049e-15}
    s.update(over)
    return s


def test_parameter_set_known_values():
    p = lm.parameter_set(stage(), 69e-12, 30e-12)
    assert p["ring_band_only"] == 3 and p["ring_points"] == 3
    # sorted by control voltage, the band's frequencies with them
    assert [p[f"ring_vctl_v_{k}"] for k in range(3)] == [0.25, 0.29, 0.45]
    assert [p[f"ring_f_hz_3_{k}"] for k in range(3)] == [6.8e9, 7.0e9, 7.9e9]
    assert p["gt_code_only"] == 11 and p["gt_a_per_s_11"] == 7.2e3
    assert p["qmain_points"] == 5
    assert [p[f"qmain_dt_s_{k}"] for k in range(5)] == [-64e-12, -10e-12, 0.0, 10e-12, 64e-12]
    assert p["qmain_c_0"] == -6e-15 and p["qmain_c_4"] == 6e-15     # the sign follows the offset
    assert p["pump_delay_s"] == pytest.approx(0.725e-9) and p["td_s"] == pytest.approx(1.05e-9)
    assert p["dead_zone_s"] == 25e-12 and p["dead_zone_dn_s"] == 20e-12   # up and down not swapped
    assert p["aid_i_a"] == pytest.approx(11e-6)
    # each side's widths: the up side's on the plain names, the down side's on _dn_, not swapped
    assert (p["aid_w0_s"], p["aid_w0_dn_s"], p["aid_wp_s"], p["aid_wp_dn_s"], p["gate_w_s"], p["gate_w_dn_s"]) == \
        (10e-12, 11e-12, 12e-12, 16e-12, 5e-12, 7e-12)
    assert p["c1_f"] == pytest.approx(28e-12 + 0.15e-15)
    assert p["c2_f"] == pytest.approx(0.6e-12 + 20e-15 + 0.3e-15)
    assert p["c3_f"] == pytest.approx(0.4e-12 + 6e-15 + 0.45e-15)
    assert p["refd_delay_s"] == 69e-12 and p["ring_start_s"] == 30e-12 and p["vctl_init_v"] == 0.29
    assert not any(k.startswith("prechg_v") for k in p)
    # the stopped ring's charge at the loop's code, its sign kept
    assert p["q_stopped_c"] == -1.049e-15 and p["q_stopped_code"] == 11


@pytest.mark.parametrize("drop", ["band", "qmain", "aid", "div_delay", "c_icp_extra", "q_stopped"])
def test_parameter_set_missing_fails(drop):
    s = stage()
    del s[drop]
    with pytest.raises(lm.ModelRunError):
        lm.parameter_set(s, 69e-12, 30e-12)


def test_parameter_set_garbled_fails():
    # the aid path's widths: a side or a width missing, or a width that is not a number
    for bad in ({"up": {"w0": 10e-12, "wp": 12e-12, "gw": 5e-12}},
                {"up": {"w0": 10e-12, "wp": 12e-12}, "dn": {"w0": 11e-12, "wp": 16e-12, "gw": 7e-12}},
                {"up": {"w0": "x", "wp": 12e-12, "gw": 5e-12}, "dn": {"w0": 11e-12, "wp": 16e-12, "gw": 7e-12}},
                {"up": {"w0": float("nan"), "wp": 12e-12, "gw": 5e-12},
                 "dn": {"w0": 11e-12, "wp": 16e-12, "gw": 7e-12}}):
        s = stage()
        s["aid"] = dict(s["aid"], sides=bad)
        with pytest.raises(lm.ModelRunError):
            lm.parameter_set(s, 69e-12, 30e-12)
    s = stage()
    del s["aid"]["sides"]
    with pytest.raises(lm.ModelRunError):
        lm.parameter_set(s, 69e-12, 30e-12)
    with pytest.raises(lm.ModelRunError):
        lm.parameter_set(stage(v0="x"), 69e-12, 30e-12)
    with pytest.raises(lm.ModelRunError):
        lm.parameter_set(stage(q_stopped="x"), 69e-12, 30e-12)
    with pytest.raises(lm.ModelRunError):
        lm.parameter_set(stage(q_stopped=float("nan")), 69e-12, 30e-12)
    with pytest.raises(lm.ModelRunError):
        lm.parameter_set(stage(), float("nan"), 30e-12)
    with pytest.raises(lm.ModelRunError):
        lm.parameter_set(stage(ring_points=[(0.3, 7e9)]), 69e-12, 30e-12)


def test_strictly_rising_merges_repeats():
    out = lm.strictly_rising([(0.3, 2.0), (0.1, 1.0), (0.3, 4.0)], "t")
    assert out == [(0.1, 1.0), (0.3, 3.0)]
    with pytest.raises(lm.ModelRunError):
        lm.strictly_rising([(0.3, 2.0), (0.3, 4.0)], "t")
    with pytest.raises(lm.ModelRunError):
        lm.strictly_rising([(0.3, float("nan")), (0.4, 4.0)], "t")


def square(time, edges, width, vdd=0.7):
    v = np.zeros_like(time)
    for e in edges:
        v[(time >= e) & (time < e + width)] = vdd
    return v


def test_ring_start_and_handover_known():
    time = np.arange(0, 20e-9, 1e-12)
    ref_edge = 4e-9
    data = {"v(ren)": square(time, [ref_edge + 40e-12], 1.0), "v(xdut.ring)": square(time, [4.2e-9, 4.35e-9, 9.0e-9], 60e-12),
            "v(xdut.icp)": np.full_like(time, 0.31), "v(xdut.xlpf.n1)": np.linspace(0.2, 0.4, time.size),
            "v(xdut.vctl)": np.full_like(time, 0.29)}
    # refd 69 ps after ref_buf: the ring's first edge (4.2 ns) lies 131 ps after it
    assert lm.ring_start(time, data, 0.7, ref_edge, 69e-12) == pytest.approx(131e-12, abs=1.5e-12)
    st = lm.handover_state(time, data, 0.7, 6e-9)
    assert st["icp_v"] == pytest.approx(0.31) and st["vctl_v"] == pytest.approx(0.29)
    assert st["n1_v"] == pytest.approx(0.2 + 0.2 * 6 / 20, abs=1e-4)
    assert st["next_edge_ps"] == pytest.approx(9000.0, abs=1.5)
    with pytest.raises(lm.ModelRunError):
        lm.handover_state(time, data, 0.7, 9.5e-9)      # no ring edge after it
    with pytest.raises(lm.ModelRunError):
        lm.handover_state(time, data, 0.7, 30e-9)       # outside the run
    with pytest.raises(lm.ModelRunError):
        lm.ring_start(time, {**data, "v(ren)": np.zeros_like(time)}, 0.7, ref_edge, 69e-12)


def test_model_offsets_pick_from_the_step():
    rows = [{"refd_ps": 4000.0 * k + 69, "dt_ps": -float(k)} for k in range(10)]
    t, dt = lm.model_offsets(rows, 5 * 4e-9 + 69e-12, 3)
    assert t[0] == pytest.approx(5 * 4e-9 + 69e-12) and list(dt * 1e12) == pytest.approx([-5, -6, -7])
    with pytest.raises(lm.ModelRunError):
        lm.model_offsets(rows, 5 * 4e-9 + 69e-12, 6)           # the trace ends too soon
    with pytest.raises(lm.ModelRunError):
        lm.model_offsets(rows, 100e-9, 2)                        # no edge near the step
    with pytest.raises(lm.ModelRunError):
        lm.model_offsets([{"refd_ps": "x", "dt_ps": 1}], 0.0, 1)


def test_settle_error_both_orders():
    assert lm.settle_error_pct(50e-9, 40e-9) == pytest.approx(25.0)
    assert lm.settle_error_pct(40e-9, 50e-9) == pytest.approx(20.0)
    with pytest.raises(lm.ModelRunError):
        lm.settle_error_pct(40e-9, 0.0)
    with pytest.raises(lm.ModelRunError):
        lm.settle_error_pct(float("nan"), 40e-9)


def test_sweep_offsets_both_sides():
    o = loop.sweep_offsets(28)
    assert len(o) == 6 and sum(o) == pytest.approx(0.0, abs=1e-18)
    assert max(o) == pytest.approx(0.45 / 7e9)
    assert loop.sweep_offsets(20)[-2] == pytest.approx(0.45 / 5e9)


def aid_rows(dz_up=25e-12, dz_dn=20e-12, jump=6e-12, wp=(10e-12, 14e-12), gw=(9e-12, 12e-12),
             amps=(10e-6, 12e-6)):
    """A creator whose pulses start `jump` wide at each side's dead zone and grow with the
    offset; a pump that moves amps x (width - wp) past its lost width wp (up, down); a gate
    that holds after a pulse of gw or wider (up, down); every pulse starting 100 ps after
    the reference edge. Rows (offset, upd, dnd, q, held, start) 2 ps apart, -50 to +56 ps."""
    rows = []
    for o in np.arange(-50, 57, 2.0) * 1e-12:
        wu = o - dz_up + jump if o > dz_up else 0.0
        wd = -o - dz_dn + jump if -o > dz_dn else 0.0
        q = amps[0] * max(wu - wp[0], 0.0) - amps[1] * max(wd - wp[1], 0.0)
        held = int((wu > 0 and wu >= gw[0]) or (wd > 0 and wd >= gw[1]))
        rows.append((float(o), wu, wd, q, held, 100e-12 if wu or wd else float("nan")))
    pfd = [(0.0, 46e-12, 45e-12), (2e-12, 48e-12, 45e-12), (-2e-12, 45e-12, 48e-12)]
    return rows, pfd


def test_aid_figures_known():
    rows, pfd = aid_rows()
    a = loop.aid_figures(rows, pfd, (10e-6, 12e-6))
    # the first passing offsets 26 and 22 ps, bracketed by 24 and 20 ps: the line through
    # the first two passing widths meets zero below the bracket, so the bracket's low end
    assert a["dz_up"] == pytest.approx(24e-12) and a["dz_dn"] == pytest.approx(20e-12)
    a2 = loop.aid_figures(*aid_rows(20e-12, 25e-12), (10e-6, 12e-6))
    assert a2["dz_up"] == pytest.approx(20e-12) and a2["dz_dn"] == pytest.approx(24e-12)
    # offset less width beyond the dead zone: the dead zone less the pulses' first width
    assert a["dz_up_each"][-1] == pytest.approx(19e-12) and a["dz_dn_each"][0] == pytest.approx(14e-12)
    assert a["pfd_rst"] == pytest.approx(45e-12) and a["pfd_offset"] == pytest.approx(-0.5e-12)
    assert a["i_up"] == 10e-6 and a["i_dn"] == 12e-6
    # each side's widths: first width (width less the excess over the dead zone found:
    # 6 - 1 ps up, 6 ps down), lost width (10 and 14 ps), catch width (between 7 and 9
    # ps up, 10 and 12 ps down)
    up, dn = a["sides"]["up"], a["sides"]["dn"]
    assert up["w0"] == pytest.approx(5e-12) and dn["w0"] == pytest.approx(6e-12)
    assert up["wp"] == pytest.approx(10e-12) and dn["wp"] == pytest.approx(14e-12)
    assert up["gw"] == pytest.approx(8e-12) and dn["gw"] == pytest.approx(11e-12)
    # the sides' values the other way round (catch between 11 and 13 ps up, 8 and 10 down)
    b = loop.aid_figures(*aid_rows(wp=(14e-12, 10e-12), gw=(12e-12, 9e-12)), (10e-6, 12e-6))
    assert b["sides"]["up"]["wp"] == pytest.approx(14e-12) and b["sides"]["dn"]["wp"] == pytest.approx(10e-12)
    assert b["sides"]["up"]["gw"] == pytest.approx(12e-12) and b["sides"]["dn"]["gw"] == pytest.approx(9e-12)
    # a linear creator: the dead zone where its widths meet zero
    lin = [(o, max(o - 21e-12, 0.0) if o > 0 else 0.0, max(-o - 17e-12, 0.0) if o < 0 else 0.0, q, held, st)
           for o, _, _, q, held, st in rows]
    a3 = loop.aid_figures(lin, pfd, (1e-6, 1e-6))
    assert a3["dz_up"] == pytest.approx(21e-12) and a3["dz_dn"] == pytest.approx(17e-12)


def test_aid_figures_fail():
    rows, pfd = aid_rows()
    with pytest.raises(Exception):
        loop.aid_figures(rows + [(40e-12, 0.0, 3e-12, 0.0, 1, 1e-10)], pfd, (1e-6, 1e-6))   # the wrong side pulsed
    with pytest.raises(Exception):
        loop.aid_figures([r for r in rows if r[0] >= 0], pfd, (1e-6, 1e-6))       # no down pulse at all
    with pytest.raises(Exception):
        loop.aid_figures(rows, [(0.0, 46e-12, 0.0)] + pfd[1:], (1e-6, 1e-6))      # no dn2 near zero
    with pytest.raises(Exception):
        loop.aid_figures(rows, pfd, None)
    with pytest.raises(loop.spice.SimulationError):
        loop.aid_figures([r[:4] for r in rows], pfd, (1e-6, 1e-6))                     # rows without held, start
    with pytest.raises(loop.spice.SimulationError):
        loop.aid_figures([r[:4] + (0, r[5]) for r in rows], pfd, (1e-6, 1e-6))          # the gate never held
    with pytest.raises(loop.spice.SimulationError):
        loop.aid_figures([r[:3] + (-r[3],) + r[4:] for r in rows], pfd, (1e-6, 1e-6))   # the charge's sign swapped


def compare_case(tmp_path, model_ren=2, model_ratio=0.6, model_last=None):
    tmp_path.mkdir(parents=True, exist_ok=True)
    n, vdd, centre, lock_offset = 28, 0.7, 60e-12, -5e-12
    t_o = 1 / (n * 250e6)
    time = np.arange(0, 70e-9, 1e-12)
    refs = 1e-9 + 4e-9 * np.arange(16)
    ring = refs[2] + centre + 30e-12 + t_o * np.arange(int((time[-1] - refs[2]) / t_o) - 2)
    data = {"time": time, "v(ref_buf)": square(time, refs, 2e-9), "v(ren)": square(time, [refs[2] + 40e-12], 1.0),
            "v(xdut.ring)": square(time, ring, t_o / 2), "v(xdut.icp)": np.full_like(time, 0.30),
            "v(xdut.xlpf.n1)": np.full_like(time, 0.29), "v(xdut.vctl)": np.full_like(time, 0.31)}
    edges = refs[3:]
    step_cycle = 5
    k = np.arange(edges.size)
    dev = np.where(k >= step_cycle, -30e-12 * 0.5 ** (k - step_cycle), 0.0)
    seen = {}

    def runner(path, chan, refs_ps, bus, rst_ps, handover, folder):
        seen.update(path=path, chan=chan, refs=refs_ps, bus=bus, rst=rst_ps, handover=handover)
        model_refs = np.array(refs_ps[3:]) * 1e-12           # the model's own, past the transistors' too
        km = np.arange(model_refs.size)
        dm = np.where(km >= step_cycle, -30e-12 * model_ratio ** (km - step_cycle), 0.0)
        rows = [{"refd_ps": (r + centre) * 1e12, "dt_ps": 0.0, "f_ghz": 7.0} for r in refs[:3]]
        rows += [{"refd_ps": (e + centre) * 1e12, "dt_ps": (lock_offset + d) * 1e12, "f_ghz": 7.0007}
                 for e, d in zip(model_refs, dm)]
        return {"ren_edge": model_ren, "handover_state": 5}, rows

    out = lm.compare(tmp_path, data, vdd, n, stage(), edges, dev, centre, lock_offset, step_cycle, 2,
                     [(1, 9), (2, 3)], 2, 0.5e-9, 0.5e-9, runner, model_last=model_last)
    return out, seen, edges, centre


def test_compare_known_settling(tmp_path):
    out, seen, edges, centre = compare_case(tmp_path)
    # transistors -30, -15, -7.5 ps: 1 2/3 cycles; model -30, -18, -10.8, -6.48: 2 + 0.8/4.32 cycles
    t_t, t_m = 4.0 * (1 + 2 / 3), 4.0 * (2 + 0.8 / 4.32)
    assert out["settle_model_ns"] == pytest.approx(t_m, abs=2e-3)
    assert out["settle_err_pct"] == pytest.approx(abs(t_m - t_t) / t_t * 100, abs=0.05)
    assert out["model_step_ps"] == pytest.approx(-30.0) and out["model_ren_edge"] == 2
    assert out["model_ring_start_ps"] == pytest.approx(30.0, abs=1.5)
    assert out["model_handover_freq_err_ppm"] == pytest.approx(100.0, abs=1e-6)
    assert out["model_handover_state"] == 5
    # the handover half a period before the step's refd edge, the filter's nodes in it
    assert seen["handover"]["t_ps"] == pytest.approx((edges[5] + centre - 2e-9) * 1e12)
    assert (seen["handover"]["icp_v"], seen["handover"]["n1_v"], seen["handover"]["vctl_v"]) == \
        pytest.approx((0.30, 0.29, 0.31))
    assert seen["bus"] == [(2, 1, 9), (3, 2, 3)] and seen["rst"] == pytest.approx(500.0)
    assert seen["refs"][0] == pytest.approx(1000.0, abs=1.5) and len(seen["refs"]) == 16
    assert (tmp_path / "model_params.txt").is_file() and (tmp_path / "step.csv").is_file()


def test_compare_model_slower_and_faster_both_orders(tmp_path):
    slow, *_ = compare_case(tmp_path / "a", model_ratio=0.6)
    fast, *_ = compare_case(tmp_path / "b", model_ratio=0.3)
    # the model's -30, -9, -2.7 ps settle within 1 cycle, before the transistors'
    assert fast["settle_model_ns"] < 4.0 * (1 + 2 / 3) < slow["settle_model_ns"]
    assert fast["settle_err_pct"] > 0 and slow["settle_err_pct"] > 0


def test_compare_fails_on_another_ren_edge(tmp_path):
    with pytest.raises(lm.ModelRunError):
        compare_case(tmp_path, model_ren=3)


def test_compare_fails_when_the_model_does_not_settle(tmp_path):
    with pytest.raises(lm.ModelRunError):
        compare_case(tmp_path, model_ratio=0.99)


def test_compare_fails_when_a_parameter_was_not_measured(tmp_path):
    with pytest.raises(lm.ModelRunError, match="not all measured"):
        lm.compare(tmp_path, {}, 0.7, 28, stage(errors=["the aid path: no pulse"]), np.zeros(3), np.zeros(3),
                   60e-12, 0.0, 1, 2, [], 2, 0.5e-9, 0.5e-9, lambda *a: None)


def test_a_model_that_settles_past_the_transistors_run_is_measured_on_its_own_cycles(tmp_path):
    # -30 ps x 0.96^j stays within 10 ps from j = 27, past the transistors' 8 cycles after
    # the step and inside the model's run to cycle 5 + 40
    out, seen, edges, centre = compare_case(tmp_path, model_ratio=0.96, model_last=45)
    assert len(seen["refs"]) == 3 + 46
    # past the transistors' last ref_buf edge the model's reference goes on at its period
    assert np.diff(seen["refs"][15:]) == pytest.approx(4000.0, abs=1e-6)
    j = int(np.ceil(np.log(10 / 30) / np.log(0.96)))
    assert edges.size - 5 < j < 40
    assert out["settle_model_ns"] == pytest.approx(4.0 * (j - 1) + 4.0 * (30 * 0.96 ** (j - 1) - 10)
                                                   / (30 * 0.96 ** (j - 1) - 30 * 0.96 ** j), abs=0.01)
    # its offset at the transistors' last edge, not at its own last
    assert out["model_offset_end_ps"] == pytest.approx(-30 * 0.96 ** (edges.size - 1 - 5), abs=1e-6)


def test_a_model_that_has_not_settled_by_its_last_cycle_gives_no_settling(tmp_path):
    with pytest.raises(lm.ModelRunError, match="settling"):
        compare_case(tmp_path, model_ratio=0.96, model_last=20)
    # a model_last inside the transistors' run changes nothing
    out, seen, _, _ = compare_case(tmp_path / "b", model_last=3)
    assert len(seen["refs"]) == 16 and out["settle_model_ns"] == pytest.approx(4.0 * (2 + 0.8 / 4.32), abs=2e-3)
