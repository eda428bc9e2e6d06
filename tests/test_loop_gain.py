"""Known answers for the linear loop model (model/loop_gain.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import loop_gain as lg  # noqa: E402


def integrator_with_zero(gt=3e3, kvco=4e9, n=28, r1=10e3, c1=20e-12, delay=0.5e-12, td=1e-12):
    """A loop whose filter is R1-C1 alone: G(s) = K0 (1 + s / wz) / s^2 x exp(-s delay)."""
    filt = lg.Filter(r1, c1, 0.0, 0.0, 0.0)
    return lg.Loop(filt, gt, kvco, n, delay, td=td, carry=0.0)


def closed_form(loop):
    k0 = loop.gt * loop.kvco / loop.f_vco / loop.filt.c1
    wz = 1 / (loop.filt.r1 * loop.filt.c1)
    wc = math.sqrt((k0 ** 2 / wz ** 2 + math.sqrt(k0 ** 4 / wz ** 4 + 4 * k0 ** 2)) / 2)
    return wc / (2 * math.pi), math.degrees(math.atan(wc / wz) - wc * loop.delay)


@pytest.mark.parametrize("gt,delay", [(3e3, 0.5e-12), (8e3, 0.8e-9), (1.5e3, 2e-9)])
def test_integrator_with_zero_crossover_and_margin(gt, delay):
    loop = integrator_with_zero(gt=gt, delay=delay, td=1e-12 if delay < 1e-9 else 1e-9)
    f_c, pm = lg.margins(loop)
    f_exp, pm_exp = closed_form(loop)
    assert f_c == pytest.approx(f_exp, rel=1e-6)
    assert pm == pytest.approx(pm_exp, abs=1e-6)


def test_crossover_follows_the_gain():
    # Well above the zero the crossover is G_t K_VCO R1 / f_vco: twice G_t, about twice f_c.
    one = integrator_with_zero(gt=4e3, c1=200e-12)
    two = integrator_with_zero(gt=8e3, c1=200e-12)
    assert lg.margins(two)[0] / lg.margins(one)[0] == pytest.approx(2.0, rel=0.01)
    assert lg.margins(one)[0] == pytest.approx(one.omega_estimate() / (2 * math.pi), rel=0.01)


def test_transimpedance_poles_with_c3_loading_icp():
    # Z's poles are the roots of C1 C2 C3 R1 R2 s^2 + (...) s + (C1 + C2 + C3), not 1/(R2 C3).
    f = lg.Filter(16.5e3, 16e-12, 0.3e-12, 13e3, 0.2e-12)
    r1, c1, c2, r2, c3 = 16.5e3, 16e-12, 0.3e-12, 13e3, 0.2e-12
    a = r1 * r2 * c1 * c2 * c3
    b = r1 * c1 * (c2 + c3) + r2 * c3 * (c1 + c2)
    c = c1 + c2 + c3
    roots = np.sort(-np.roots([a, b, c]).real / (2 * math.pi))
    assert f.poles_hz() == pytest.approx(list(roots), rel=1e-9)
    assert f.poles_hz()[0] < 1 / (2 * math.pi * r2 * c3) / 2
    # Z at DC-ish: 1 / (s (C1 + C2 + C3)); mid band: about R1 C1 / (C1 + C2 + C3)
    assert abs(f.z(10.0)) == pytest.approx(1 / (2 * math.pi * 10 * c), rel=1e-3)


def test_hold_carry_costs_its_phase():
    base = lg.Loop(lg.Filter(10e3, 20e-12, 0.3e-12, 5e3, 0.2e-12), 3e3, 4e9, 28, 0.8e-9, carry=0.0)
    held = lg.Loop(base.filt, 3e3, 4e9, 28, 0.8e-9, carry=0.09)
    f = 5e6
    w = 2 * math.pi * f * lg.T_REF
    extra = math.degrees(-math.atan2(0.09 * math.sin(w), 1 - 0.09 * math.cos(w)))
    assert lg.open_loop_phase_deg(held, f) - lg.open_loop_phase_deg(base, f) == pytest.approx(extra, abs=1e-9)
    assert abs(lg.open_loop(held, 1e3) / lg.open_loop(base, 1e3)) == pytest.approx(1.0, rel=1e-4)
    # the phase from the factors equals the angle of the complex gain
    g = lg.open_loop(held, f)
    assert math.radians(lg.open_loop_phase_deg(held, f)) % (2 * math.pi) == pytest.approx(
        np.angle(g) % (2 * math.pi), abs=1e-9)


def test_expm_of_known_matrices():
    a = np.array([[0.0, 1.0], [0.0, 0.0]])
    assert lg.expm(a * 3) == pytest.approx(np.array([[1, 3], [0, 1]]))
    d = np.diag([-1e3, -2.0, 0.5])
    assert lg.expm(d) == pytest.approx(np.diag(np.exp([-1e3, -2.0, 0.5])), abs=1e-12)
    rot = np.array([[0.0, -math.pi / 3], [math.pi / 3, 0.0]])
    c, s = math.cos(math.pi / 3), math.sin(math.pi / 3)
    assert lg.expm(rot) == pytest.approx(np.array([[c, -s], [s, c]]))


def proportional_loop(g, carry=0.0):
    """R1 alone in effect (C1 huge, C2 and C3 tiny): e(k+1) = e(k) (1 - g), g = G_t T_ref K_VCO R1 / f_vco."""
    r1, kvco, n = 10e3, 4e9, 28
    gt = g * n * lg.F_REF / (lg.T_REF * kvco * r1)
    filt = lg.Filter(r1, 1.0, 1e-16, 100.0, 1e-16)
    return lg.Loop(filt, gt, kvco, n, 0.8e-9, td=1.04e-9, carry=carry)


@pytest.mark.parametrize("g,cycles", [(0.3, 4), (1.3, 1), (0.5, 2)])
def test_sampled_step_of_a_proportional_loop(g, cycles):
    loop = proportional_loop(g)
    e = lg.sampled_response(loop, 30e-12, 8)
    assert e == pytest.approx(30e-12 * (1 - g) ** np.arange(9), rel=1e-4, abs=1e-18)
    assert lg.settling_cycles(loop, 30e-12, 10e-12) == cycles


def test_sampled_step_with_hold_carry():
    loop = proportional_loop(0.4, carry=0.2)
    e = lg.sampled_response(loop, 30e-12, 10)
    want, held = [30e-12], 0.0
    for _ in range(10):
        held = 0.8 * want[-1] + 0.2 * held
        want.append(want[-1] - 0.4 * held)
    assert e == pytest.approx(np.array(want), rel=1e-4, abs=1e-18)


def test_wrong_sign_or_unstable_loop_fails():
    with pytest.raises(lg.LoopModelError):
        lg.settling_cycles(proportional_loop(2.5), 30e-12, 10e-12)      # |1 - g| > 1
    with pytest.raises(lg.LoopModelError):
        lg.Loop(lg.Filter(1e4, 1e-11, 1e-13, 1e3, 1e-13), -3e3, 4e9, 28, 0.8e-9)


def test_sampled_and_delay_models_agree_at_low_bandwidth():
    filt = lg.Filter(6e3, 40e-12, 0.8e-12, 5e3, 0.5e-12, c_icp=20e-15, c_vctl=6e-15)
    loop = lg.Loop(filt, 8e3, 4.4e9, 28, 0.8e-9, td=1.04e-9)
    f_c, pm = lg.margins(loop)
    fs, pms = lg.sampled_margins(loop)
    assert 2e6 < f_c < 8e6
    assert fs == pytest.approx(f_c, rel=0.02)
    assert pms == pytest.approx(pm, abs=1.5)


def test_pulse_must_fit_in_the_cycle():
    filt = lg.Filter(1e4, 1e-11, 1e-13, 1e3, 1e-13)
    with pytest.raises(lg.LoopModelError):
        lg.Loop(filt, 3e3, 4e9, 28, 0.3e-9, td=1.04e-9)     # starts before the sampling instant
    with pytest.raises(lg.LoopModelError):
        lg.Loop(filt, 3e3, 4e9, 28, 3.8e-9, td=1.04e-9)     # runs into the next cycle


LPF_TEXT = """* a filter
.subckt lpf icp vctl vss
R1 icp n1 {12k*rscale}
C1 n1 vss {30p*cscale}
C2 icp vss {0.5p*cscale}
R2 icp vctl {4k*rscale}
C3 vctl vss {0.4p*cscale}
Cw1 n1 vss {cwire}
Cw2 vctl vss {cwire}
.ends lpf
"""


def test_read_filter_values_and_scales(tmp_path):
    path = tmp_path / "lpf.sp"
    path.write_text(LPF_TEXT)
    f = lg.read_filter(path, rscale=1.15, cscale=0.85, cwire=0.15e-15, c_icp=0.0, c_vctl=0.0)
    assert (f.r1, f.r2) == pytest.approx((12e3 * 1.15, 4e3 * 1.15))
    assert (f.c1, f.c2, f.c3) == pytest.approx((30e-12 * 0.85, 0.5e-12 * 0.85, 0.4e-12 * 0.85))
    assert (f.c_n1, f.c_vctl) == pytest.approx((0.15e-15, 0.15e-15))


def test_read_the_project_filter():
    f = lg.read_filter()
    assert f.r1 > 0 and f.c1 > f.c2 > 0 and f.r2 > 0 and f.c3 > 0


@pytest.mark.parametrize("bad", [
    LPF_TEXT.replace("{12k*rscale}", "12k"),
    LPF_TEXT.replace("{12k*rscale}", "{12k*cscale}"),
    LPF_TEXT.replace("{30p*cscale}", "{30x*cscale}"),
    LPF_TEXT.replace("C3 vctl vss {0.4p*cscale}\n", ""),
    LPF_TEXT.replace("Cw2 vctl vss {cwire}\n", ""),
    LPF_TEXT.replace("R2 icp vctl", "R2 icp n1"),
    LPF_TEXT.replace(".subckt lpf icp vctl vss", ".subckt filt icp vctl vss"),
])
def test_read_filter_garbled_fails(tmp_path, bad):
    path = tmp_path / "lpf.sp"
    path.write_text(bad)
    with pytest.raises(lg.LoopModelError):
        lg.read_filter(path)


def test_read_filter_missing_file_fails(tmp_path):
    with pytest.raises(lg.LoopModelError):
        lg.read_filter(tmp_path / "none.sp")


def cubic_curve(v):
    return 6e9 + 4e9 * (v - 0.35) + 5e9 * (v - 0.35) ** 2 - 30e9 * (v - 0.35) ** 3


def test_lock_point_of_a_cubic():
    v = np.array([0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50])
    f = cubic_curve(v)
    for target_v in (0.21, 0.33, 0.41, 0.49):
        vl, k = lg.lock_point(v, f, cubic_curve(target_v))
        assert vl == pytest.approx(target_v, abs=1e-9)
        x = target_v - 0.35
        assert k == pytest.approx(4e9 + 10e9 * x - 90e9 * x ** 2, rel=1e-6)


def test_lock_point_outside_or_falling_fails():
    v = np.array([0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50])
    with pytest.raises(lg.LoopModelError):
        lg.lock_point(v, cubic_curve(v), 9e9)
    with pytest.raises(lg.LoopModelError):
        lg.lock_point(v, cubic_curve(v)[::-1], 6e9)


def test_preset_candidates_in_either_order():
    v = np.array([0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50])
    curves = {0: (v, 7.0e9 + 4e9 * (v - 0.35)),     # 7.0 GHz at 0.35 V
              1: (v, 6.9e9 + 4e9 * (v - 0.35)),     # at 0.375 V
              2: (v, 7.3e9 + 4e9 * (v - 0.35))}     # at 0.275 V
    assert lg.preset_candidates(curves, 7.0e9) == [0, 1]
    assert lg.preset_candidates(dict(reversed(list(curves.items()))), 7.0e9) == [0, 1]


TUNING = "corner,temp_c,vdd_v,band,vctl_v,f_ghz,ring_power_mw\n" + "".join(
    f"tt,25.0,0.7,{b},{v:.3f},{5 + b + 4 * v:.5f},0.6\n" for b in (0, 1) for v in (0.2, 0.3, 0.4, 0.5))


def test_read_tuning(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text(TUNING)
    curves = lg.read_tuning(path)
    assert sorted(curves) == [0, 1]
    assert curves[1][1] == pytest.approx((6 + 4 * np.array([0.2, 0.3, 0.4, 0.5])) * 1e9)


@pytest.mark.parametrize("bad", [TUNING.replace("f_ghz", "freq"), TUNING.replace("5.80000", "x"),
                                 TUNING.replace("tt,25.0,0.7,1,0.500,8.00000,0.6\n", ""), ""])
def test_read_tuning_garbled_fails(tmp_path, bad):
    path = tmp_path / "tuning.csv"
    path.write_text(bad)
    with pytest.raises(lg.LoopModelError):
        lg.read_tuning(path)


def test_pac_units_and_gain_by_code():
    assert [lg.pac_units(c) for c in (0, 15, 16, 31)] == [16, 31, 32, 62]
    law = {c: 2.0e3 * lg.pac_units(c) ** 1.3 for c in (0, 15, 16, 31)}
    table = lg.gain_by_code(law)
    for c in (5, 14, 24):
        assert table[c] == pytest.approx(2.0e3 * lg.pac_units(c) ** 1.3, rel=1e-9)
    with pytest.raises(lg.LoopModelError):
        lg.gain_by_code({0: 1.0, 15: 1.5, 16: 2.0})                 # code 31 missing
    with pytest.raises(lg.LoopModelError):
        lg.gain_by_code({0: 1.0, 8: 1.6, 15: 1.5, 16: 2.0, 31: 3.0})  # falls inside a half
    with pytest.raises(lg.LoopModelError):
        lg.pac_units(32)


def test_each_half_interpolated_apart():
    # the MSB half 4 % low: code 16 below code 15, and each half keeps its own law
    law = {c: lg.pac_units(c) * (0.96 if c >= 16 else 1.0) for c in (0, 15, 16, 31)}
    table = lg.gain_by_code(law)
    assert table[16] < table[15]
    assert table[20] == pytest.approx(0.96 * lg.pac_units(20), rel=1e-9)
    assert table[10] == pytest.approx(lg.pac_units(10), rel=1e-9)


def test_usable_codes_drop_the_code_above_the_msb_step():
    table = [lg.pac_units(c) * (0.96 if c >= 16 else 1.0) for c in range(32)]
    codes = lg.usable_codes(table)        # 15 (31) above 16 (30.72): 15 goes
    assert 15 not in codes and 16 in codes and 14 in codes and len(codes) == 31
    rising = [float(c) for c in range(32)]
    assert lg.usable_codes(rising) == list(range(32))
    with pytest.raises(lg.LoopModelError):
        lg.usable_codes(rising[:31])


def linear_table():
    return [lg.pac_units(c) / 32 for c in range(32)]


def test_trim_picks_the_code_of_the_target():
    table, gt_ref, r1 = linear_table(), 3e3, 10e3
    target = lg.trim_estimate(20, 4e9, 28, gt_ref, table, r1)
    code, room = lg.trim_code(4e9, 28, target, gt_ref, table, r1)
    assert code == 20 and room == pytest.approx(11.0)
    # twice the K_VCO wants half the gain: code 20 is 40 units, 20 units is code 4
    assert lg.trim_code(8e9, 28, target, gt_ref, table, r1)[0] == 4
    # nearest in ratio, from either side
    lo, hi = (lg.trim_estimate(c, 4e9, 28, gt_ref, table, r1) for c in (19, 20))
    assert lg.trim_code(4e9, 28, lo * (hi / lo) ** 0.4, gt_ref, table, r1)[0] == 19
    assert lg.trim_code(4e9, 28, lo * (hi / lo) ** 0.6, gt_ref, table, r1)[0] == 20


def test_trim_outside_the_table_fails():
    table, gt_ref, r1 = linear_table(), 3e3, 10e3
    top = lg.trim_estimate(31, 4e9, 28, gt_ref, table, r1)
    with pytest.raises(lg.LoopModelError):
        lg.trim_code(4e9, 28, 1.2 * top, gt_ref, table, r1)
    bottom = lg.trim_estimate(0, 4e9, 28, gt_ref, table, r1)
    with pytest.raises(lg.LoopModelError):
        lg.trim_code(4e9, 28, 0.8 * bottom, gt_ref, table, r1)
    falling = table[::-1]
    with pytest.raises(lg.LoopModelError):
        lg.trim_code(4e9, 28, bottom, gt_ref, falling, r1)


def test_trim_skips_an_unusable_code():
    table, gt_ref, r1 = [lg.pac_units(c) * (0.96 if c >= 16 else 1.0) / 32 for c in range(32)], 3e3, 10e3
    target = lg.trim_estimate(15, 4e9, 28, gt_ref, table, r1)
    code, _ = lg.trim_code(4e9, 28, target, gt_ref, table, r1)
    assert code in (14, 16)


def test_read_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("case g0: q = 1\ngt_na_ps_g0 = 3.1\nnoise\ngt_na_ps_g16 = 8.25e+00\n")
    assert lg.read_figures(path, ["gt_na_ps_g0", "gt_na_ps_g16"]) == {"gt_na_ps_g0": 3.1, "gt_na_ps_g16": 8.25}
    with pytest.raises(lg.LoopModelError):
        lg.read_figures(path, ["gt_na_ps_g31"])
    path.write_text("gt_na_ps_g0 = nan\n")
    with pytest.raises(lg.LoopModelError):
        lg.read_figures(path, ["gt_na_ps_g0"])
    path.write_text("gt_na_ps_g0 = 3.1x\n")
    with pytest.raises(lg.LoopModelError):
        lg.read_figures(path, ["gt_na_ps_g0"])


def test_pump_timing_from_window_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("td_ratio = 0.25\npul_rise_ps = 300\npul_fall_ps = 1300\nrefd_ps = 72\n")
    td, delay = lg.pump_timing(path)
    assert td == pytest.approx(1e-9) and delay == pytest.approx(728e-12)
    path.write_text("td_ratio = 0.25\npul_rise_ps = 300\npul_fall_ps = 1300\n")
    with pytest.raises(lg.LoopModelError):
        lg.pump_timing(path)


def test_loop_gains_scale_with_the_pulse_width(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("".join(f"gt_na_ps_g{c} = {lg.pac_units(c) / 8:.6f}\n" for c in lg.GT_CODES))
    gains = lg.loop_gains(path, 2.08e-9)                 # twice the bench's pulse: twice the gain
    assert gains[16] == pytest.approx(2 * 4e3, rel=1e-6)
    assert gains[5] == pytest.approx(2 * 1e3 * lg.pac_units(5) / 8, rel=1e-6)
    path.write_text("gt_na_ps_g0 = 2\n")
    with pytest.raises(lg.LoopModelError):
        lg.loop_gains(path, 1.04e-9)


def test_corner_rows_trim_each_channel_to_the_target():
    v = np.array([0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50])
    # one band for each channel, locked at 0.35 V with 4 GHz/V; its neighbours 62.5 mV away
    curves = {b: (v, (28 - b) * 250e6 + 4e9 * (v - 0.35)) for b in range(10)}
    table = [lg.pac_units(c) / 32 for c in range(32)]
    gains = [8e3 * g for g in table]
    filt = lg.Filter(6e3, 28e-12, 0.6e-12, 4e3, 0.4e-12)
    target = 2 * math.pi * 4e6
    rows = lg.corner_rows(curves, gains, filt, 1.04e-9, 0.75e-9, channels=[20, 28],
                          target=target, gt_ref=8e3, table=table, r1=6e3)
    assert [r["n"] for r in rows] == [20, 28]
    for r in rows:
        assert r["kvco"] == pytest.approx(4e9, rel=1e-6) and r["vctl"] == pytest.approx(0.35, abs=1e-6)
        # the trim estimate of the chosen code lies within half a step of the target
        est = lg.trim_estimate(r["code"], 4e9, r["n"], 8e3, table, 6e3)
        assert abs(math.log(est / target)) < 0.035
    assert rows[1]["code"] > rows[0]["code"]           # N = 28 wants 1.4 times the gain of N = 20


def test_the_trim_table_is_the_measured_one():
    table = lg.gain_by_code(lg.GT_TT_NA_PS)
    assert len(lg.RELATIVE_GAIN) == 32 and lg.RELATIVE_GAIN[lg.REF_CODE] == 1.0
    assert lg.RELATIVE_GAIN == pytest.approx([g / table[lg.REF_CODE] for g in table], abs=6e-5)
    assert lg.usable_codes(lg.RELATIVE_GAIN) == [c for c in range(32) if c != 15]
    assert lg.GT_REF == pytest.approx(7.989e3 * 0.256495 * 4 / 1.04, rel=1e-6)


def test_the_trim_with_the_design_constants():
    # twice the K_VCO at the same channel wants half the gain, to within a code's step
    high, _ = lg.trim_code(6.0e9, 28)
    low, _ = lg.trim_code(3.0e9, 28)
    assert 0 < high < low < 31
    assert lg.RELATIVE_GAIN[low] / lg.RELATIVE_GAIN[high] == pytest.approx(2.0, rel=0.06)
    est = lg.trim_estimate(high, 6.0e9, 28)
    assert abs(math.log(est / lg.TRIM_TARGET)) < 0.035


def test_a_kick_of_a_proportional_loop():
    # e(k+1) = (1 - g) e(k); a kick of -20 ps at cycle 3 adds -20 ps there
    loop = proportional_loop(0.5)
    e = lg.sampled_response(loop, 30e-12, 6, kicks={3: -20e-12})
    want = [30, 15, 7.5, 3.75 - 20, (3.75 - 20) / 2, (3.75 - 20) / 4, (3.75 - 20) / 8]
    assert e == pytest.approx(np.array(want) * 1e-12, rel=1e-4, abs=1e-18)


def test_kicks_add_by_superposition():
    # the project's filter, a trimmed gain, the measured carry: every state is in play
    loop = lg.Loop(lg.read_filter(), 7e3, 4.5e9, 28, 0.73e-9, td=1.03e-9, carry=0.26)
    both = lg.sampled_response(loop, 30e-12, 40, kicks={12: -30e-12})
    start = lg.sampled_response(loop, 30e-12, 40)
    kick = lg.sampled_response(loop, -30e-12, 28)
    assert both[12:] == pytest.approx(start[12:] + kick, rel=1e-6, abs=1e-18)


@pytest.mark.parametrize("kicks", [{0: 1e-12}, {9: 1e-12}, {2: float("nan")}, {1.5: 1e-12}])
def test_a_kick_outside_the_run_or_garbled_fails(kicks):
    with pytest.raises(lg.LoopModelError):
        lg.sampled_response(proportional_loop(0.5), 30e-12, 8, kicks=kicks)
