"""Bench pstretch's measurement loop (benches/pstretch_deck.py, measure), run by ngspice on
synthetic waveforms with known answers: PWL sources stand in for the stretcher's input
and output and for the hand-over gate's pg, and a current source for the aid pump's
charge into icp. Each case is a short
ladder of pairs; the figures must come out as drawn, a worst picked in either order, and
a missing vector or a run cut short must show as an ngspice error (which voids a signoff
run), never as a clean set of figures."""

import re
import shutil
import subprocess

import pytest

import pstretch_deck as gen

VDD = 0.7
T0 = 3.0e-9
STEP = 1.0e-9
D = 10e-12   # every pair's offset here; the windows are T0 + k STEP - 0.1 ns .. + d + 0.6 ns


def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH: the measurement can't be checked"
    return path


def trapezoid(points, t0, t1, v):
    """A pulse whose half-level crossings are t0 and t1 (1 ps either side)."""
    points += [(t0 - 1e-12, 0.0), (t0 + 1e-12, v), (t1 - 1e-12, v), (t1 + 1e-12, 0.0)]


def case_deck(pulses, drop=None, t_stop=None):
    """pulses: [(w_in_ps, w_out_ps, q_fc[, held])] for pairs k = 0, 1, ...; w 0 = no pulse.
    The input pulse starts 30 ps after the pair's leading edge, the output 10 ps after the
    input, the charge (a 10 uA pulse of q / 10 uA) 40 ps after the leading edge; held 1
    pulls pg low from 0.1 to 0.9 ns after it (over the window's end, 0.61 ns after it),
    else pg stays at vdd."""
    vin, vout, iq, vpg = [(0, 0.0)], [(0, 0.0)], [(0, 0.0)], [(0, VDD)]
    sel = []
    for k, pulse in enumerate(pulses):
        w_in, w_out, q = pulse[:3]
        held = pulse[3] if len(pulse) > 3 else 0
        t = T0 + k * STEP
        sel.append((D, t))
        if w_in > 0:
            trapezoid(vin, t + 30e-12, t + 30e-12 + w_in * 1e-12, VDD)
        if w_out > 0:
            trapezoid(vout, t + 40e-12, t + 40e-12 + w_out * 1e-12, VDD)
        if q != 0:
            i = 1e-5 if q > 0 else -1e-5
            dur = abs(q) * 1e-15 / 1e-5
            trapezoid(iq, t + 40e-12, t + 40e-12 + dur, i)
        if held:
            vpg += [(t + 0.1e-9 - 1e-12, VDD), (t + 0.1e-9 + 1e-12, 0.0),
                    (t + 0.9e-9 - 1e-12, 0.0), (t + 0.9e-9 + 1e-12, VDD)]
    t_end = t_stop if t_stop else T0 + len(pulses) * STEP + 1e-9
    pwl = lambda pts: " ".join(f"{t:.7e} {v:.7e}" for t, v in pts)
    lines = ["pstretch measurement case", f"vvdd vdd 0 {VDD}",
             f"vin upd 0 pwl({pwl(vin)})", f"vout upq 0 pwl({pwl(vout)})",
             "vicp icp 0 0.35", f"iq 0 icp pwl({pwl(iq)})", f"vpg pgq 0 pwl({pwl(vpg)})",
             ".control", f"tran 0.5p {t_end:.7e} 0 0.5p",
             "let vh = vecmax(v(vdd))/2",
             "meas tran ib0 avg i(vicp) from=2.4e-9 to=2.9e-9"]
    lines += gen.measure("up", "upd", "upq", sel, "pgq")
    lines += ["echo \"case_done\"", ".endc", ".end"]
    text = "\n".join(lines) + "\n"
    if drop:
        text = text.replace(drop, "* removed: " + drop)
    return text


def run(tmp_path, text):
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    r = subprocess.run([ngspice(), "-b", str(deck)], capture_output=True, text=True, timeout=120,
                       cwd=tmp_path)
    out = r.stdout + r.stderr
    figs = {m.group(1): float(m.group(2)) for m in re.finditer(r"^up_(\w+) = (\S+)$", out, re.M)}
    return r.returncode, out, figs


def test_known_ladder(tmp_path):
    # no pulse, a 5 ps pulse without output, 10 ps moving 0.05 fC with an 80 ps output,
    # 20 ps moving 0.3 fC with an 80 ps output
    rc, out, f = run(tmp_path, case_deck([(0, 0, 0), (5, 0, 0), (10, 80, 0.05), (20, 80, 0.3)]))
    assert rc == 0 and "case_done" in out, out[-2000:]
    assert f["wq_ps"] == pytest.approx(20, abs=0.05)
    assert f["wq_below_ps"] == pytest.approx(10, abs=0.05)
    assert f["wmin_ps"] == pytest.approx(10, abs=0.05)
    assert f["wnone_ps"] == pytest.approx(5, abs=0.05)
    assert f["wnone_pout_v"] == pytest.approx(0, abs=1e-6)
    assert f["margin_ps"] == pytest.approx(10, abs=0.1)
    assert f["missed_n"] == 0 and f["partial_n"] == 0 and f["unended_n"] == 0
    assert f["wout_min_ps"] == pytest.approx(80, abs=0.05)
    assert f["wout_max_ps"] == pytest.approx(80, abs=0.05)
    # the output ends 10 ps + 80 ps - w_in after the input
    assert f["endaft_max_ps"] == pytest.approx(80, abs=0.1)
    lines = re.findall(r"^pstretch_point up (\d+) (\S+) (\S+) \S+ (\S+) (\S+)", out, re.M)
    assert len(lines) == 4
    assert float(lines[3][4 - 1]) == pytest.approx(0.3, abs=0.005)   # q of pair 3 in fC


@pytest.mark.parametrize("outs", [(90, 75), (75, 90)])
def test_worsts_in_both_orders_and_a_missed_pulse(tmp_path, outs):
    # pair 1 moves 0.2 fC but its output is 50 ps (partial): missed; pairs 2 and 3 full
    a, b = outs
    rc, out, f = run(tmp_path, case_deck([(0, 0, 0), (5, 50, 0.2), (10, a, 0.3), (20, b, -0.4)]))
    assert rc == 0 and "case_done" in out, out[-2000:]
    assert f["missed_n"] == 1 and f["partial_n"] == 1
    assert f["wq_ps"] == pytest.approx(5, abs=0.05)
    assert f["wq_below_ps"] == 0
    assert f["wmin_ps"] == pytest.approx(10, abs=0.05)
    assert f["margin_ps"] == pytest.approx(-5, abs=0.1)
    assert f["wout_min_ps"] == pytest.approx(75, abs=0.05)
    assert f["wout_max_ps"] == pytest.approx(90, abs=0.05)
    assert f["wnone_ps"] == 0


def test_a_full_output_before_a_failed_one_does_not_set_the_minimum(tmp_path):
    # full at 5 ps, then a 10 ps pulse without output, then full again at 20 ps: the
    # minimum is the width from which every wider pulse is full (20 ps)
    rc, out, f = run(tmp_path, case_deck([(5, 80, 0), (10, 0, 0), (20, 80, 0.3)]))
    assert rc == 0 and "case_done" in out
    assert f["wmin_ps"] == pytest.approx(20, abs=0.05)
    assert f["wnone_ps"] == pytest.approx(10, abs=0.05)


def test_no_full_output_gives_minus_one(tmp_path):
    rc, out, f = run(tmp_path, case_deck([(5, 0, 0), (10, 0, 0.3)]))
    assert rc == 0
    assert f["wmin_ps"] == -1 and f["margin_ps"] == -1 and f["missed_n"] == 1
    assert f["wout_min_ps"] == -1


def test_output_still_high_at_window_end_is_counted(tmp_path):
    # an output of 800 ps runs past its window (which ends 0.66 ns after the lead)
    rc, out, f = run(tmp_path, case_deck([(10, 800, 0.3), (20, 80, 0.3)]))
    assert rc == 0 and "case_done" in out
    assert f["unended_n"] == 1


def test_a_one_pair_ladder_is_an_error(tmp_path):
    # ngspice's compose makes a one-value vector a scalar, which the loop cannot index
    rc, out, f = run(tmp_path, case_deck([(10, 80, 0.3)]))
    assert re.search(r"error", out, re.I)


def test_missing_output_vector_is_an_error(tmp_path):
    text = case_deck([(0, 0, 0), (10, 80, 0.3)], drop="vout upq 0")
    rc, out, f = run(tmp_path, text)
    assert re.search(r"error", out, re.I), "a missing vector must show as an ngspice error"


def test_run_cut_short_is_an_error(tmp_path):
    # the transient stops inside the second pair's window
    text = case_deck([(10, 80, 0.3), (20, 80, 0.3)], t_stop=T0 + STEP + 0.2e-9)
    rc, out, f = run(tmp_path, text)
    assert re.search(r"error|out of interval|failed", out, re.I), out[-2000:]


def test_gate_known_ladder(tmp_path):
    # no pulse; 10 ps moving 0.1 fC not held; 20 ps moving 0.3 fC held (a hold without
    # charge); 30 ps moving 0.8 fC not held (above w_g); 45 ps moving 1.5 fC held; 50 ps
    # moving 2 fC not held (a wide pulse missed)
    rc, out, f = run(tmp_path, case_deck([(0, 0, 0, 0), (10, 80, 0.1, 0), (20, 80, 0.3, 1),
                                          (30, 80, 0.8, 0), (45, 80, 1.5, 1), (50, 80, 2.0, 0)]))
    assert rc == 0 and "case_done" in out, out[-2000:]
    assert f["caught_n"] == 2
    assert f["wg_ps"] == pytest.approx(20, abs=0.05)
    assert f["wg_q_fc"] == pytest.approx(0.3, abs=0.005)
    assert f["wg_below_ps"] == pytest.approx(10, abs=0.05)
    assert f["wg_below_q_fc"] == pytest.approx(0.1, abs=0.005)
    assert f["free_max_ps"] == pytest.approx(50, abs=0.05)
    assert f["free_max_q_fc"] == pytest.approx(2.0, abs=0.01)
    assert f["free_above_n"] == 2
    assert f["hold_qmin_fc"] == pytest.approx(0.3, abs=0.005)
    assert f["hold_noq_n"] == 1
    assert f["hold_nopulse_n"] == 0
    assert f["wide_missed_n"] == 1
    held = re.findall(r"^pstretch_point up \d+ (?:\S+ ){7}(\S+) (\S+)$", out, re.M)
    assert [h for h, _ in held] == ["0", "0", "1", "0", "1", "0"]
    assert float(held[2][1]) == pytest.approx(0, abs=1e-3)
    assert float(held[1][1]) == pytest.approx(VDD, abs=1e-3)


@pytest.mark.parametrize("order", [(30, 22), (22, 30)])
def test_gate_narrowest_hold_in_both_orders(tmp_path, order):
    # two held pulses in either order, one free pulse between them in width (26 ps):
    # w_g is the narrower held one, the free one lies above it; charges are magnitudes
    a, b = order
    qa, qb = (-1.2 if a == 30 else -0.7), (-1.2 if b == 30 else -0.7)
    rc, out, f = run(tmp_path, case_deck([(a, 80, qa, 1), (26, 80, -0.9, 0), (b, 80, qb, 1),
                                          (15, 80, -0.2, 0)]))
    assert rc == 0 and "case_done" in out, out[-2000:]
    assert f["wg_ps"] == pytest.approx(22, abs=0.05)
    assert f["wg_q_fc"] == pytest.approx(0.7, abs=0.005)
    assert f["hold_qmin_fc"] == pytest.approx(0.7, abs=0.005)
    assert f["free_above_n"] == 1
    assert f["wg_below_ps"] == pytest.approx(15, abs=0.05)
    assert f["wg_below_q_fc"] == pytest.approx(0.2, abs=0.005)
    assert f["free_max_ps"] == pytest.approx(26, abs=0.05)
    assert f["hold_noq_n"] == 0 and f["wide_missed_n"] == 0


def test_gate_hold_without_pulse_and_no_hold(tmp_path):
    # a pair held with no pulse counts as such and sets no w_g; nothing else is held
    rc, out, f = run(tmp_path, case_deck([(0, 0, 0, 1), (12, 80, 0.2, 0), (41, 80, 1.4, 0)]))
    assert rc == 0 and "case_done" in out, out[-2000:]
    assert f["hold_nopulse_n"] == 1
    assert f["caught_n"] == 0
    assert f["wg_ps"] == -1 and f["wg_q_fc"] == -1 and f["hold_qmin_fc"] == -1
    assert f["wg_below_ps"] == -1 and f["free_above_n"] == 0
    assert f["free_max_ps"] == pytest.approx(41, abs=0.05)
    assert f["wide_missed_n"] == 1


def test_missing_pg_vector_is_an_error(tmp_path):
    text = case_deck([(0, 0, 0), (10, 80, 0.3, 1)], drop="vpg pgq 0")
    rc, out, f = run(tmp_path, text)
    assert re.search(r"error", out, re.I), "a missing pg must show as an ngspice error"
