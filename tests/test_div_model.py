"""Known answers for the model's divider (model/div_model.sv), driven by tests/div_tb.sv
under Verilator: the ring's rising edges at k / f; den's rise starts the count from the
divider's standby state (analog/div.sp), so the first trigger edge is the ring's N-th
rising edge after den and every N-th after it; div rises div_delay_s (63.5 ps in
tests/cases/tt_nominal.params) after each trigger edge and is one ring period wide.
"""

import subprocess
from pathlib import Path

import pytest

import model_tb

ROOT = Path(__file__).resolve().parent.parent
BASE = ROOT / "tests" / "cases" / "tt_nominal.params"
D_DIV = 63.5


@pytest.fixture(scope="module")
def tb(tmp_path_factory):
    return model_tb.shared(tmp_path_factory, "div_tb", "div_model.sv", "divider model")


def run(folder, pfile=BASE, **args):
    cmd = [str(folder / "obj" / "div_tb"), f"+params={pfile}"] + [f"+{k}={v}" for k, v in args.items()]
    out = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder)
    assert out.returncode == 0, out.stdout[-2000:]
    rises, falls, end = [], [], None
    for line in out.stdout.splitlines():
        w = line.split()
        if w[:1] == ["DIV"]:
            rises.append(float(w[1]))
        elif w[:1] == ["FALL"]:
            falls.append(float(w[1]))
        elif w[:1] == ["END"]:
            end = int(w[3])
    assert end is not None, out.stdout[-2000:]
    return rises, falls, end


@pytest.mark.parametrize("n, f_ghz", [(20, 5.0), (28, 7.0), (24, 6.0)])
def test_first_count_is_n(tb, n, f_ghz):
    # den at 1030 ps: the first rising edge after it is edge k1 = ceil(1030 f); the first
    # trigger is edge k1 + n - 1, then every n-th
    period = 1000.0 / f_ghz
    k1 = int(-(-1030.0 // period))
    rises, falls, end = run(tb, n=n, f_ghz=f_ghz, den_ps=1030.0, stop_ps=14000.0)
    assert end == 0
    want = [(k1 + n - 1 + j * n) * period + D_DIV for j in range(3)]
    assert rises[:3] == pytest.approx(want, abs=1e-3)
    # one ring period wide, and N periods apart (a first count of 1 or of N + 1 is caught)
    assert [f - r for r, f in zip(rises, falls)][:3] == pytest.approx([period] * 3, abs=1e-3)
    assert rises[0] - 1030.0 == pytest.approx((k1 + n - 1) * period + D_DIV - 1030.0, abs=1e-3)
    assert rises[0] > 1030.0 + (n - 1) * period and rises[0] < 1030.0 + n * period + D_DIV


def test_den_just_after_an_edge(tb):
    # den 1 ps after edge 7 (7 GHz): edge 8 is the first count, edge 35 the trigger
    period = 1000.0 / 7.0
    rises, _, end = run(tb, n=28, f_ghz=7.0, den_ps=7 * period + 1.0, stop_ps=10000.0)
    assert end == 0
    assert rises[0] == pytest.approx(35 * period + D_DIV, abs=1e-3)


def test_restart_counts_n_again(tb):
    # den low at 6000 ps stops and clears; its rise at 6520 ps counts n from there
    period = 200.0
    rises, falls, end = run(tb, n=20, f_ghz=5.0, den_ps=1030.0, den_off_ps=6000.0, den_on_ps=6520.0,
                            stop_ps=12000.0)
    assert end == 0
    k1 = 6                                   # 1200 ps
    k2 = 33                                  # 6600 ps, the first edge after 6520
    assert rises == pytest.approx([(k1 + 19) * period + D_DIV, (k2 + 19) * period + D_DIV], abs=1e-3)


def test_ratio_out_of_range_and_missing_file_fail(tb):
    _, _, end = run(tb, n=19, f_ghz=5.0, den_ps=1030.0, stop_ps=9000.0)
    assert end >= 1
    rises, _, end = run(tb, pfile=tb / "no_such.params", n=20, f_ghz=5.0)
    assert end >= 1 and rises == []
