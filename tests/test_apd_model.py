"""Known answers for the model's main path (model/apd_pump_model.sv: the APD, PAC and
pump as one charge a reference cycle), driven by tests/apd_tb.sv under Verilator.

The set: tests/cases/tt_nominal.params (q_sat_c 1.5 fC, capture -40 to +32 ps,
G_t 7881.456 A/s at code 16 and 13938.31 A/s at code 31, T_ref 4 ns) with
apd_outside_up 0 (today's APD) unless a test sets it. Inside the capture
Q = G_t x dt x T_ref (at +10 ps and code 16: 0.31526 fC); outside it, on either side and
as far as half a ring period, Q = q_sat_c with the error's sign (analog/apd.sp: dn for
an early ring edge, before the aperture too, up for a late one). The window names are
not read: a set without them, or with a window narrower than the capture, runs alike.
"""

import re
import subprocess
from pathlib import Path

import pytest

import model_tb

ROOT = Path(__file__).resolve().parent.parent
BASE = ROOT / "tests" / "cases" / "tt_nominal.params"
QSAT = 1.5
Q10 = 7881.456 * 10e-12 * 4e-9 * 1e15      # fC at +10 ps, code 16


@pytest.fixture(scope="module")
def tb(tmp_path_factory):
    return model_tb.shared(tmp_path_factory, "apd_tb", "apd_pump_model.sv", "APD model")


def params(folder, name, outside_up=0, window=(-45e-12, 48e-12), capture=None, extra=""):
    """tt_nominal with apd_outside_up, the window lines (None: none) and the capture replaced."""
    text = BASE.read_text()
    text = re.sub(r"(?m)^(apd_outside_up|window_early_s|window_late_s) .*\n", "", text)
    text += f"apd_outside_up {outside_up}\n"
    if window is not None:
        text += f"window_early_s {window[0]:.6e}\nwindow_late_s {window[1]:.6e}\n"
    if capture is not None:
        text = re.sub(r"(?m)^capture_early_s .*$", f"capture_early_s {capture[0]:.6e}", text)
        text = re.sub(r"(?m)^capture_late_s .*$", f"capture_late_s {capture[1]:.6e}", text)
    path = folder / f"{name}.params"
    path.write_text(text + extra)
    return path


def run(folder, rows, pfile):
    """rows: (dt ps, code, ring GHz) or (dt, code, GHz, pg) a cycle (pg 1 when left out)."""
    rfile = folder / "rows.txt"
    rfile.write_text("".join(" ".join(str(x) for x in (tuple(r) + (1,))[:4]) + "\n" for r in rows))
    out = subprocess.run([str(folder / "obj" / "apd_tb"), f"+params={pfile}", f"+rows={rfile}"],
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder)
    assert out.returncode == 0, out.stdout[-2000:]
    got, end = [], None
    for line in out.stdout.splitlines():
        w = line.split()
        if w[:1] == ["ROW"]:
            got.append((float(w[4]), float(w[5]), int(w[6])))
        m = re.match(r"END assertions = (\d+)", line)
        if m:
            end = int(m.group(1))
    assert end is not None, out.stdout[-2000:]
    return got, end, out.stdout


# (dt ps, code, ring GHz), the charge in fC and the model's own offset
CASES = [
    ((10.0, 16, 7.0), Q10, 10.0),            # inside the capture: linear, late is positive
    ((-10.0, 16, 7.0), -Q10, -10.0),
    ((31.9, 31, 7.0), QSAT, 31.9),           # 1.78 fC on the line: clamped to q_sat_c
    ((-42.0, 16, 7.0), -QSAT, -42.0),        # early, outside the capture
    ((-50.0, 16, 7.0), -QSAT, -50.0),        # early, before win opens: dn through side x
    ((-71.0, 16, 7.0), -QSAT, -71.0),        # as far as half a 7 GHz period (71.43 ps)
    ((40.0, 16, 7.0), QSAT, 40.0),           # late, outside the capture
    ((60.0, 16, 7.0), QSAT, 60.0),           # late, after win closes: up alone
    ((-75.0, 16, 7.0), QSAT, 1e12 / 7e9 - 75.0),   # past half a period: the next edge, late
    ((-95.0, 16, 5.0), -QSAT, -95.0),        # 5 GHz: half a period is 100 ps
]


def test_charge_inside_and_outside_the_capture(tb):
    got, end, text = run(tb, [c[0] for c in CASES], params(tb, "today"))
    assert end == 0, text[-2000:]
    assert len(got) == len(CASES)
    for (row, q, dt), (q_got, dt_got, seen) in zip(CASES, got):
        assert q_got == pytest.approx(q, abs=1e-5), row
        assert dt_got == pytest.approx(dt, abs=1e-3), row
        assert seen == 1
    # the figures themselves: a factor of 2 or a swapped sign in the line is caught
    assert got[0][0] == pytest.approx(0.31526, abs=1e-4)
    assert got[4][0] == pytest.approx(-1.5, abs=1e-6)


def test_first_apd_gives_up_outside_the_capture(tb):
    rows = [(-50.0, 16, 7.0), (-42.0, 16, 7.0), (60.0, 16, 7.0), (10.0, 16, 7.0), (-10.0, 16, 7.0)]
    got, end, _ = run(tb, rows, params(tb, "first", outside_up=1))
    assert end == 0
    assert [g[0] for g in got] == pytest.approx([QSAT, QSAT, QSAT, Q10, -Q10], abs=1e-5)


def test_ring_stopped_gives_up(tb):
    got, end, _ = run(tb, [(0.0, 16, 0.0)], params(tb, "stopped"))
    assert end == 0
    assert got[0] == (pytest.approx(QSAT, abs=1e-6), 0.0, 0)


def test_window_not_read(tb):
    rows = [c[0] for c in CASES]
    ref, end, _ = run(tb, rows, params(tb, "today"))
    assert end == 0
    # no window lines at all
    got, end, text = run(tb, rows, params(tb, "nowindow", window=None))
    assert end == 0, text[-2000:]
    assert got == ref
    # a window that ends before the capture (win's fall at ff lay 0.6 ps inside the
    # capture's late edge): no longer a parameter error, the same charges
    got, end, text = run(tb, rows, params(tb, "narrow", window=(-30e-12, 30e-12)))
    assert end == 0, text[-2000:]
    assert got == ref


def test_pump_gate_low_holds_the_cycle(tb):
    # pg low at a cycle's refd edge: no charge that cycle, the offset still measured;
    # the cycles around it (pg high, or left out) charge as ever, in either order
    rows = [(10.0, 16, 7.0, 1), (10.0, 16, 7.0, 0), (-42.0, 16, 7.0, 0), (-42.0, 16, 7.0), (10.0, 16, 7.0, 1)]
    got, end, text = run(tb, rows, params(tb, "gate"))
    assert end == 0, text[-2000:]
    assert [g[0] for g in got] == pytest.approx([Q10, 0.0, 0.0, -QSAT, Q10], abs=1e-6)
    assert [g[1] for g in got] == pytest.approx([10.0, 10.0, -42.0, -42.0, 10.0], abs=1e-3)
    assert all(g[2] == 1 for g in got)


def test_capture_not_holding_refd_fails(tb):
    got, end, text = run(tb, [(10.0, 16, 7.0)], params(tb, "bad", capture=(5e-12, 32e-12)))
    assert end > 0 and got == []
    assert "the capture must hold refd" in text


def test_garbled_or_missing_input_fails(tb):
    # a window value that is not a number is still an error
    got, end, text = run(tb, [(10.0, 16, 7.0)], params(tb, "garbled", window=None, extra="window_late_s 4x8e-12\n"))
    assert end > 0 and got == []
    # the capture is still required
    path = params(tb, "nocapture")
    path.write_text(re.sub(r"(?m)^capture_late_s .*\n", "", path.read_text()))
    got, end, text = run(tb, [(10.0, 16, 7.0)], path)
    assert end > 0 and "missing required parameter capture_late_s" in text
