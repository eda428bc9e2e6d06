"""The whole model (model/*.sv with the logic's RTL) with the stopped ring's charge
(q_stopped_c): the check bypass_hold of scenario full follows it. The set:
tests/cases/bench_tt28.params (C1 + C2 + C3 = 29 pF, G_t 5952.472 A/s at code 9 and
7881.456 at code 16), with and without q_stopped_c. At N = 24 the trim keeps code 9
(the trim's target 4.35 MHz, model/loop_gain.py; code 10 at the former 4.75 MHz)."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import run_model as rm  # noqa: E402

SET = ROOT / "tests" / "cases" / "bench_tt28.params"
C_SUM = 28e-12 + 0.6e-12 + 0.4e-12
GT = {9: 5952.472, 16: 7881.456}
HOLD = re.compile(r"^CHECK bypass_hold (PASS|FAIL) .*moved (\S+) mV \((\S+) mV from the main path's charge of "
                  r"(\d+) cycles with the ring stopped\).* kept p \d+ g (\d+);", re.M)


@pytest.fixture(scope="module")
def exe(tmp_path_factory):
    return rm.build(tmp_path_factory.mktemp("stopped_build"))


def hold(exe, folder, add):
    params = folder / "set.params"
    params.write_text(SET.read_text() + add)
    out = subprocess.run([str(exe), f"+params={params}", "+chan=24", "+scenario=full"], stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, cwd=folder)
    m = HOLD.search(out.stdout)
    assert m, out.stdout[-2000:]
    verdict, moved, expect, cycles, code = m.groups()
    return verdict, float(moved), float(expect), int(cycles), int(code)


def test_bypass_hold_follows_the_stopped_charge(exe, tmp_path):
    verdict, moved, expect, cycles, code = hold(exe, tmp_path, "q_stopped_c -1.05e-15\nq_stopped_code 16\n")
    q = -1.05e-15 * GT[code] / GT[16]                 # scaled from code 16 to the kept code
    assert code == 9 and cycles > 64
    assert expect == pytest.approx(cycles * q / C_SUM * 1e3, abs=2e-3)      # down, not up
    assert verdict == "PASS" and moved < 0 and abs(moved - expect) < 0.3


def test_bypass_hold_without_the_name_the_former_rule(exe, tmp_path):
    verdict, moved, expect, cycles, code = hold(exe, tmp_path, "")
    assert expect == pytest.approx(cycles * 1.24e-15 / C_SUM * 1e3, abs=2e-3)     # +q_sat_c a cycle
    assert verdict == "PASS" and moved > 0
