"""The model's scenario bench (model/eclap_model_top.sv, +scenario=bench) through
model/run_model.py's run_bench: the model run as the transistor loop bench runs the
transistors, from its reference edges, its register writes and a hand-over.

The set: tests/cases/bench_tt28.params (typical, today's APD and aid path, the filter
preset at 0.39817 V, where band 6 runs at 7.0 GHz; refd 70 ps after ref_buf). The
preset written as benches/loop_logic.py's bus_program writes it (CTRL bypass + hold +
recal, BAND_SET 6, GAIN_SET 10, PRE_SET 10, LOCK_WIN 4, PRE_ACQ 0, CHAN 28), one register
a reference cycle from rise 2 on, rst_n at 500 ps, the reference from 1000 ps every 4 ns:
the logic raises ren and den on rise 13, as in bench loop (README, "How the loop runs").
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import loop_logic

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import run_model as rm  # noqa: E402

SET = ROOT / "tests" / "cases" / "bench_tt28.params"
N, BAND, GAIN, PRE = 28, 6, 10, 10
REFD = 70.0
S_LOCK = 10
REN_EDGE = 13


def pkg_addresses():
    """The register addresses and CTRL's bits as rtl/eclap_pkg.sv gives them."""
    text = (ROOT / "rtl" / "eclap_pkg.sv").read_text()
    addr = {m.group(1): int(m.group(2), 16)
            for m in re.finditer(r"localparam logic \[3:0\] (A_\w+)\s*=\s*4'h([0-9A-Fa-f]);", text)}
    ctrl = re.search(r"A_CTRL .*// rw (.*)", text).group(1)
    bits = {name: int(bit) for bit, name in re.findall(r"\[(\d)\] (\w+)", ctrl)}
    return addr, bits


def preset_writes():
    return [(2 + i, a, d) for i, (a, d) in enumerate(loop_logic.bus_program(N, BAND, GAIN, PRE, 4, 0))]


def refs(count, step_at=None, step=0.0):
    return [1000.0 + 4000.0 * k + (step if step_at is not None and k >= step_at else 0.0)
            for k in range(count)]


def ring_ghz(vctl, band=BAND):
    """band's frequency at vctl from the set's table, linear between points (as the model)."""
    par = {}
    for line in SET.read_text().splitlines():
        w = line.split("#")[0].split()
        if len(w) == 2:
            par[w[0]] = float(w[1])
    k = int(par["ring_points"])
    v = [par[f"ring_vctl_v_{i}"] for i in range(k)]
    f = [par[f"ring_f_hz_{band}_{i}"] for i in range(k)]
    i = 0
    while i < k - 2 and vctl > v[i + 1]:
        i += 1
    return (f[i] + (f[i + 1] - f[i]) * (vctl - v[i]) / (v[i + 1] - v[i])) * 1e-9


@pytest.fixture(scope="module")
def exe(tmp_path_factory):
    return rm.build(tmp_path_factory.mktemp("bench_build"))


@pytest.fixture(scope="module")
def locked(exe, tmp_path_factory):
    return rm.run_bench(SET, N, refs(150), preset_writes(), 500.0, exe=exe,
                        folder=tmp_path_factory.mktemp("locked"))


def row_at(rows, k, ref):
    """The trace row of refd's rise k (ref_buf rise k + refd's delay)."""
    hit = [r for r in rows if abs(r["refd_ps"] - (ref[k] + REFD)) < 0.01]
    assert len(hit) == 1, k
    return hit[0]


def test_the_writes_are_the_registers_of_the_rtl():
    addr, bits = pkg_addresses()
    assert (loop_logic.A_CTRL, loop_logic.A_CHAN, loop_logic.A_BAND_SET, loop_logic.A_GAIN_SET,
            loop_logic.A_PRE_SET, loop_logic.A_LOCK_WIN, loop_logic.A_PRE_ACQ, loop_logic.A_STATUS) == \
        (addr["A_CTRL"], addr["A_CHAN"], addr["A_BAND_SET"], addr["A_GAIN_SET"], addr["A_PRE_SET"],
         addr["A_LOCK_WIN"], addr["A_PRE_ACQ"], addr["A_STATUS"])
    assert (loop_logic.CTRL_RECAL, loop_logic.CTRL_BYPASS, loop_logic.CTRL_HOLD) == \
        (1 << bits["recal"], 1 << bits["bypass"], 1 << bits["hold"])
    assert preset_writes()[0] == (2, addr["A_CTRL"], 0x0E) and preset_writes()[-1] == (8, addr["A_CHAN"], N)


def test_ren_on_the_expected_edge_and_a_locked_trace(locked):
    figures, rows = locked
    assert figures["ren_edge"] == REN_EDGE and figures["ren_rises"] == 1
    ref = refs(150)
    assert len(rows) == 150
    # one row a refd rise, refd_delay_s after each ref_buf rise
    assert [r["refd_ps"] for r in rows] == pytest.approx([t + REFD for t in ref], abs=1e-3)
    assert all(r["ren"] == 0 for r in rows[:REN_EDGE]) and rows[REN_EDGE]["ren"] == 1
    # the ring starts a period after refd: no edge at ren's own refd, one from the next
    assert rows[REN_EDGE]["edge_seen"] == 0 and rows[REN_EDGE + 1]["edge_seen"] == 1
    # hold: pen low throughout; the preset's codes; the logic's lock, aen low, at the end
    tail = rows[-20:]
    assert all(r["lock"] == 1 and r["aen"] == 0 and r["state"] == S_LOCK for r in tail)
    assert all(r["b"] == BAND and r["g"] == GAIN and r["p"] == PRE for r in tail)
    assert max(abs(r["dt_ps"]) for r in tail) < 1.0
    assert all(abs(r["f_ghz"] / 7.0 - 1) < 1e-4 for r in tail)
    assert any(r["aen"] == 1 for r in rows[REN_EDGE:REN_EDGE + 10])


@pytest.mark.parametrize("step", [30.0, -30.0])
def test_a_reference_step_shows_as_dt_jumping(exe, tmp_path, step):
    # every reference edge from rise 100 on comes `step` later: the ring is then early
    # by as much at that cycle's refd (dt jumps by -step), within 1 ps
    ref = refs(130, 100, step)
    figures, rows = rm.run_bench(SET, N, ref, preset_writes(), 500.0, exe=exe, folder=tmp_path)
    before, at = row_at(rows, 99, ref), row_at(rows, 100, ref)
    assert at["dt_ps"] - before["dt_ps"] == pytest.approx(-step, abs=1.0)
    drift = before["dt_ps"] - row_at(rows, 98, ref)["dt_ps"]
    assert abs(drift) < 0.2


def own_edge_before(row, t):
    """The ring's last rising edge at or before t and its period, from a trace row (its
    edge nearest refd and its frequency then), in the locked loop."""
    period = 1000.0 / row["f_ghz"]
    e = row["refd_ps"] + row["dt_ps"]
    return e + np.floor((t - e) / period) * period, period


def test_handover_moves_the_filter_and_the_edge(exe, locked, tmp_path):
    _, base = locked
    ref = refs(150)
    r120, r121 = row_at(base, 120, ref), row_at(base, 121, ref)
    # half way between refd edges 120 and 121: at N = 28, 14 ring periods from refd, so
    # the model's own edge lies just before it
    t = (r120["refd_ps"] + r121["refd_ps"]) / 2
    before, period = own_edge_before(r120, t)
    assert 0 <= t - before < 2.0
    c = 0.40017                               # 2 mV above the locked level
    shifts = {}
    # the next edge asked: that edge 20 or 27 ps later (it comes again after t), or the
    # one after it 15 ps earlier
    for name, edge in (("late20", before + 20.0), ("late27", before + 27.0),
                       ("early15", before + period - 15.0)):
        hv = {"t_ps": t, "icp_v": c, "n1_v": c, "vctl_v": c, "next_edge_ps": edge}
        figures, rows = rm.run_bench(SET, N, ref, preset_writes(), 500.0, handover=hv, exe=exe,
                                     folder=tmp_path / name)
        shifts[name] = figures["handover_shift_ps"]
        assert figures["handover_state"] == S_LOCK
        # the model's own filter at t: the locked level of the rows about it
        assert figures["handover_model_vctl_v"] == pytest.approx(r120["vctl_v"], abs=1e-4)
        assert figures["handover_model_icp_v"] == pytest.approx(r120["icp_v"], abs=1e-3)
        assert figures["handover_model_n1_v"] == pytest.approx(r120["v1_v"], abs=1e-4)
        # no pump pulse between t and the next refd: the nodes stand where they were set,
        # and the ring's edges run on from the one set, at the new control voltage's frequency
        row = row_at(rows, 121, ref)
        assert (row["vctl_v"], row["icp_v"], row["v1_v"]) == pytest.approx((c, c, c), abs=2e-6)
        f = ring_ghz(c)
        assert row["f_ghz"] == pytest.approx(f, rel=1e-6)
        m = np.round((row["refd_ps"] - edge) * f / 1000.0)
        assert row["dt_ps"] == pytest.approx(edge + m * 1000.0 / f - row["refd_ps"], abs=0.01)
        # the rows before the hand-over are the base run's
        assert rows[:121] == base[:121]
    # the shift is measured from the model's own edge, whichever way it moved
    assert shifts["late20"] == pytest.approx(20.0, abs=0.2)
    assert shifts["late27"] - shifts["late20"] == pytest.approx(7.0, abs=1e-3)
    assert shifts["early15"] == pytest.approx(-15.0, abs=0.2)


@pytest.mark.parametrize("ahead", [1.2, -0.1])
def test_handover_outside_the_next_period_fails(exe, locked, tmp_path, ahead):
    _, base = locked
    ref = refs(150)
    r120, r121 = row_at(base, 120, ref), row_at(base, 121, ref)
    t = (r120["refd_ps"] + r121["refd_ps"]) / 2
    _, period = own_edge_before(r120, t)
    hv = {"t_ps": t, "icp_v": 0.398, "n1_v": 0.398, "vctl_v": 0.398, "next_edge_ps": t + ahead * period}
    with pytest.raises(rm.ModelError, match="handover|next edge"):
        rm.run_bench(SET, N, ref, preset_writes(), 500.0, handover=hv, exe=exe, folder=tmp_path)


@pytest.mark.parametrize("bad", [
    dict(refs_ps=[1000.0, 5000.0, 4000.0]),                  # not increasing
    dict(refs_ps=[1000.0, 1500.0, 5500.0]),                  # 0.5 ns apart
    dict(refs_ps=[1000.0, "x", 9000.0]),
    dict(writes=[(2, 16, 0)]),                               # address 16
    dict(writes=[(3, 0, 1), (3, 1, 28)]),                    # the same edge twice
    dict(writes=[(0, 0, 1)]),                                # rise 0: no rise before it
    dict(writes=[(2, 0, 1.0)]),
    dict(rst_ps=6000.0),                                     # after the rise before the first write
    dict(handover={"t_ps": 20000.0, "icp_v": 0.4, "n1_v": 0.4, "vctl_v": 0.4}),
    dict(handover={"t_ps": 2e6, "icp_v": 0.4, "n1_v": 0.4, "vctl_v": 0.4, "next_edge_ps": 2.1e6}),
])
def test_garbled_inputs_fail_before_the_run(tmp_path, bad):
    args = dict(refs_ps=refs(20), writes=[(2, 0, 14), (3, 1, 28)], rst_ps=500.0, handover=None)
    args.update(bad)
    with pytest.raises(rm.ModelError):
        rm.run_bench(SET, N, args["refs_ps"], args["writes"], args["rst_ps"], handover=args["handover"],
                     folder=tmp_path, exe=tmp_path / "never_run")


@pytest.mark.parametrize("refs_text, writes_text, hv_text", [
    ("1000\n5000x\n9000\n", "rst_ps 500\n2 0 14\n", None),
    ("1000\n5000\n9000\n", "rst 500\n2 0 14\n", None),
    ("1000\n5000\n9000\n", "rst_ps 500\n2 0\n", None),
    ("1000\n5000\n9000\n", "rst_ps 500\n5 0 14\n", None),           # no rise 5
    ("1000\n5000\n9000\n", "rst_ps 500\n", "t_ps 3000 icp_v 0.4 n1_v 0.4 vctl_v 0.4\n"),
    ("1000\n5000\n9000\n", "rst_ps 500\n", "t_ps 3000 icp_v 0.4 n1_v 0.4 vctl 0.4 next_edge_ps 3100\n"),
    ("", "rst_ps 500\n", None),
    (None, "rst_ps 500\n", None),                                    # no refs file
])
def test_the_model_refuses_garbled_files(exe, tmp_path, refs_text, writes_text, hv_text):
    cmd = [str(exe), f"+params={SET}", f"+chan={N}", "+scenario=bench", f"+writes={tmp_path / 'w.txt'}"]
    (tmp_path / "w.txt").write_text(writes_text)
    if refs_text is not None:
        (tmp_path / "r.txt").write_text(refs_text)
    cmd.append(f"+refs={tmp_path / 'r.txt'}")
    if hv_text is not None:
        (tmp_path / "h.txt").write_text(hv_text)
        cmd.append(f"+handover={tmp_path / 'h.txt'}")
    out = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=tmp_path)
    assert "ASSERT param" in out.stdout
    assert "FIG ren_edge" not in out.stdout
    with pytest.raises(rm.ModelError):
        rm.bench_figures(out.stdout, hv_text is not None)


GOOD = "FIG ren_rises = 1\nFIG ren_edge = 13\nEND assertions = 0 fails = 0\n"
HV = ("FIG handover_state = 10\nFIG handover_model_icp_v = 0.398\nFIG handover_model_n1_v = 0.398\n"
      "FIG handover_model_vctl_v = 0.398\nFIG handover_shift_ps = 1.5\n")


def test_bench_figures_known_answer_and_failures():
    assert rm.bench_figures(GOOD, False) == {"ren_rises": 1, "ren_edge": 13}
    assert rm.bench_figures(HV + GOOD, True)["handover_shift_ps"] == 1.5
    with pytest.raises(rm.ModelError, match="handover_shift_ps"):
        rm.bench_figures(HV.replace("FIG handover_shift_ps = 1.5\n", "") + GOOD, True)
    with pytest.raises(rm.ModelError, match="ren_edge"):
        rm.bench_figures(GOOD.replace("FIG ren_edge = 13\n", ""), False)
    with pytest.raises(rm.ModelError, match="ASSERT"):
        rm.bench_figures("ASSERT both_sides: upd and dnd high at once (t = 1.0 ns)\n" + GOOD, False)
    with pytest.raises(rm.ModelError, match="END"):
        rm.bench_figures(GOOD.replace("END assertions = 0 fails = 0\n", ""), False)
    with pytest.raises(rm.ModelError):
        rm.bench_figures(GOOD.replace("13", "13.5"), False)


ROW = "57.070 -6.509 0.40036 15 0 1 6 10 10 7.004000 01 57070.000 0 1 0.400100 0.399900"


def test_read_bench_trace_known_answer_and_garbled(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(ROW + "\n")
    (row,) = rm.read_bench_trace(path)
    assert row["dt_ps"] == -6.509 and row["state"] == 15 and (row["upd"], row["dnd"]) == (0, 1)
    assert row["refd_ps"] == 57070.0 and row["aen"] == 0 and row["edge_seen"] == 1
    assert row["icp_v"] == 0.4001 and row["v1_v"] == 0.3999
    for bad in (ROW.rsplit(" ", 1)[0], ROW + " 1", ROW.replace(" 01 ", " 0x "),
                ROW.replace(" 1 6 10", " 2 6 10"), ROW.replace("-6.509", "nan"),
                ROW.replace("15 0 1", "1.5 0 1")):
        path.write_text(bad + "\n")
        with pytest.raises(rm.ModelError):
            rm.read_bench_trace(path)
    path.write_text(ROW + "\n" + ROW + "\n")
    with pytest.raises(rm.ModelError, match="increase"):
        rm.read_bench_trace(path)
    with pytest.raises(rm.ModelError):
        rm.read_bench_trace(tmp_path / "none.txt")


def test_a_crashed_run_fails(tmp_path):
    fake = tmp_path / "fake_model"
    fake.write_text("#!/bin/sh\necho 'FIG ren_edge = 13'\nexit 3\n")
    fake.chmod(0o755)
    with pytest.raises(rm.ModelError, match="exited with 3"):
        rm.run_bench(SET, N, refs(20), [(2, 0, 14)], 500.0, folder=tmp_path, exe=fake)
    # a run that ends without its END line or its trace
    fake.write_text("#!/bin/sh\necho 'FIG ren_edge = 13'\necho 'FIG ren_rises = 1'\n")
    with pytest.raises(rm.ModelError, match="END"):
        rm.run_bench(SET, N, refs(20), [(2, 0, 14)], 500.0, folder=tmp_path, exe=fake)
    fake.write_text("#!/bin/sh\necho 'FIG ren_edge = 13'\necho 'FIG ren_rises = 1'\n"
                    "echo 'END assertions = 0 fails = 0'\n")
    with pytest.raises(rm.ModelError, match="trace"):
        rm.run_bench(SET, N, refs(20), [(2, 0, 14)], 500.0, folder=tmp_path, exe=fake)
