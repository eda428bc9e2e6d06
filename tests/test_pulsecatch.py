"""Known answers for the upd/dnd catcher (rtl/eclap_pulsecatch.sv), driven by
tests/pulsecatch_tb.sv in Icarus: ref_buf edge k at k x 4 ns, rst_n high from 14 ns.

A pulse between edges k-1 and k sets the flag, edge k samples it (s1) and clears it,
edge k+1 gives the strobe: one strobe, at edge k+1, whatever the pulse's width. A
pulse still high at edge k keeps the flag set through it: it counts at edges k+1 and
k+2. A pulse in reset counts nowhere."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
T = 4000.0


@pytest.fixture(scope="module")
def tb(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    folder = tmp_path_factory.mktemp("pulsecatch")
    exe = folder / "tb.vvp"
    out = subprocess.run(["iverilog", "-g2012", "-o", str(exe),
                          str(ROOT / "rtl" / "eclap_pulsecatch.sv"),
                          str(ROOT / "tests" / "pulsecatch_tb.sv")],
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert out.returncode == 0, out.stdout
    return folder, exe


def strobes(tb, pulses):
    folder, exe = tb
    pfile = folder / "pulses.txt"
    pfile.write_text("".join(f"{a} {w}\n" for a, w in pulses))
    out = subprocess.run(["vvp", "-n", str(exe), f"+pulses={pfile}"], stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    assert out.returncode == 0, out.stdout
    assert "END edges 80" in out.stdout, out.stdout
    assert "UNKNOWN" not in out.stdout, out.stdout
    return [int(m) for m in re.findall(r"(?m)^STROBE (\d+)$", out.stdout)]


def test_no_pulse_no_strobe(tb):
    assert strobes(tb, []) == []


@pytest.mark.parametrize("width", [5.0, 60.0, 1500.0])
def test_one_pulse_one_strobe(tb, width):
    # between edges 10 and 11: strobe at edge 12 only, for a 5 ps pulse as for a wide one
    assert strobes(tb, [(10 * T + 1000.0, width)]) == [12]


def test_pulse_every_cycle(tb):
    # 5 ps, 150 ps after edges 30 to 39: one strobe a cycle, edges 32 to 41
    assert strobes(tb, [(k * T + 150.0, 5.0) for k in range(30, 40)]) == list(range(32, 42))


def test_pulse_across_an_edge_counts_twice(tb):
    # from 1 ns before edge 21 to 1 ns after it: high at edge 21, so edges 22 and 23
    assert strobes(tb, [(21 * T - 1000.0, 2000.0)]) == [22, 23]


def test_pulse_order_kept(tb):
    # two pulses a cycle apart and a third three cycles later, given out of order
    got = strobes(tb, [(50 * T + 2000.0, 20.0), (40 * T + 300.0, 8.0), (41 * T + 300.0, 8.0)])
    assert got == [42, 43, 52]


def test_pulse_in_reset_not_counted(tb):
    # at 6 ns, rst_n low: edge 2 clears the flag while s1 and s2 are held in reset
    assert strobes(tb, [(6000.0, 30.0)]) == []
