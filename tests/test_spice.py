"""Known answers for the shared measurement code of the benches (benches/spice.py)."""

import re

import numpy as np
import pytest

import spice


def square(period, delay, t_end, step=1e-12, rise=10e-12):
    """A 0 to 0.7 V trapezoid clock: rising edges at delay + k * period."""
    time = np.arange(0, t_end, step)
    phase = np.mod(time - delay, period)
    volts = np.clip(phase / rise, 0, 1) * 0.7
    volts[phase > period / 2] = np.clip(1 - (phase[phase > period / 2] - period / 2) / rise, 0, 1) * 0.7
    return time, volts


def test_rising_edges_of_a_known_clock():
    time, volts = square(200e-12, 30e-12, 2e-9)
    edges = spice.crossings(time, volts, 0.35)
    # The half-swing point of a 10 ps ramp that starts at 30 ps is 35 ps.
    assert edges[0] == pytest.approx(35e-12, abs=0.05e-12)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 200e-12), abs=0.05e-12)


def test_falling_edges_are_not_rising_ones():
    time, volts = square(200e-12, 30e-12, 2e-9)
    falls = spice.crossings(time, volts, 0.35, rising=False)
    rises = spice.crossings(time, volts, 0.35)
    # A swapped edge would put the first falling edge at 35 ps, not 100 ps later.
    assert falls[0] - rises[0] == pytest.approx(100e-12, abs=0.05e-12)


def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a) \n 0 0.1\n 1e-9 0.2\n 2e-9 0.3\n")
    data = spice.read_wrdata(path, ["v(a)"], t_end=2e-9)
    assert list(data["v(a)"]) == [0.1, 0.2, 0.3]


@pytest.mark.parametrize("text", ["", " time v(b) \n 0 1\n 1e-9 2\n", " time v(a) \n 0 1\n 1e-9 x\n",
                                  " time v(a) \n 0 1\n 1e-9 nan\n"])
def test_read_wrdata_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["v(a)"])


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_read_wrdata_refuses_a_run_cut_short(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a) \n 0 0.1\n 1e-9 0.2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["v(a)"], t_end=5e-9)


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                  "tran simulation(s) aborted", "Error: no such vector v(x)"])
def test_an_aborted_run_fails(line):
    with pytest.raises(spice.SimulationError):
        spice.check_log(f"Circuit: x\n{line}\nTotal analysis time (seconds) = 1\n")


def test_a_clean_log_passes():
    # A clean batch log, with a measure named "error" (a value, not an error line)
    clean = ("Circuit: x\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
             "Using SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 208\nerror = 1.5e-12\n")
    assert spice.check_log(clean) is None
    # the same log with one fatal line, anywhere in it, fails: the pass is the check's own
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", "Error: no such vector v(x)"):
        with pytest.raises(spice.SimulationError, match=re.escape(line)):
            spice.check_log(f"{line}\n{clean}")
        with pytest.raises(spice.SimulationError, match=re.escape(line)):
            spice.check_log(f"{clean}{line}\n")


def test_a_post_script_reads_its_log_past_a_singular_warning(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: singular matrix:  check node x\nnote: gmin stepping completed\napd_period_ps = 142.9\n")
    assert "apd_period_ps" in spice.post_log_text(["post", str(log)])


def test_a_post_script_fails_on_an_error_or_a_missing_log(tmp_path, monkeypatch):
    log = tmp_path / "run.log"
    log.write_text("Error: no such vector\n")
    with pytest.raises(spice.SimulationError):
        spice.post_log_text(["post", str(log)])
    with pytest.raises(spice.SimulationError):
        spice.post_log_text(["post", str(tmp_path / "none.log")])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.post_log_text(["post"])


# merge_parallel: identical parallel transistors inside a .subckt as one with m = k.

CELL = """* a cell
.subckt cell a b vdd vss
N1_1 a b vss vss nmos_rvt l=20n nfin=2
N1_2 a b vss vss nmos_rvt l=20n nfin=2
N1_3 A B VSS VSS NMOS_RVT nfin=2 l=20n $x=0.07 $y=0.03
N2_1 a b vss vss nmos_rvt l=20n nfin=2 m=3
Np a b vdd vdd pmos_rvt l=20n nfin=2
Np2 a b vdd vdd pmos_rvt l=20n nfin=2 m=2
R1 a b 1k
R2 a b 1k
.ends cell
"""


def test_merge_parallel_known_netlist():
    text, counts = spice.merge_parallel(CELL)
    lines = [line for line in text.split("\n") if line and not line.startswith("*")]
    # N1_1..N1_3 and N2_1 (m=3) differ only in case, order and m: one device of m=6;
    # the two PMOS sum to m=3; resistors are not transistors and stay apart.
    assert lines == [".subckt cell a b vdd vss",
                     "N1_1 a b vss vss nmos_rvt l=20n nfin=2 m=6",
                     "Np a b vdd vdd pmos_rvt l=20n nfin=2 m=3",
                     "R1 a b 1k", "R2 a b 1k", ".ends cell"]
    assert counts == {"cell": (6, 2)}
    assert "* 4 parallel instances merged: N1_1, N1_2, N1_3, N2_1" in text


def test_merge_parallel_leaves_lines_differing_in_a_node_or_a_parameter():
    cell = """.subckt c a b c vss
Na a b vss vss nmos_rvt l=20n nfin=2
Nb a c vss vss nmos_rvt l=20n nfin=2
Nc a b vss vss nmos_rvt l=40n nfin=2
Nd a b vss vss nmos_rvt l=20n nfin=3
Ne a b vss vss nmos_lvt l=20n nfin=2
Nf a b vss vss nmos_rvt l=20n
Ng a b vss vss nmos_rvt l=20n nfin=2 m={k}
Nh b a vss vss nmos_rvt l=20n nfin=2
.ends c
"""
    text, counts = spice.merge_parallel(cell)
    assert text == cell
    assert counts == {"c": (8, 8)}


def test_merge_parallel_joins_continuations_and_keeps_the_rest():
    netlist = """* top
N0 a b 0 0 nmos_rvt l=20n nfin=1
N00 a b 0 0 nmos_rvt l=20n nfin=1
.subckt inv a
+ y vdd vss
Na y a vss vss nmos_rvt
+ l=20n nfin=1
* between
Nb y a vss vss
+ nmos_rvt l = 20n
+ nfin=1
.ends
"""
    text, counts = spice.merge_parallel(netlist)
    # the two top-level lines stay (outside every .subckt), the cell's two merge
    assert text.split("\n")[:3] == ["* top", "N0 a b 0 0 nmos_rvt l=20n nfin=1", "N00 a b 0 0 nmos_rvt l=20n nfin=1"]
    assert "Na y a vss vss nmos_rvt l=20n nfin=1 m=2" in text.split("\n")
    assert "Nb" not in text.replace("Na, Nb", "")
    assert "* between" in text
    assert counts == {"inv": (2, 1)}


def test_flat_count_expands_instances():
    netlist = CELL + ".subckt top a b vdd vss\nx1 a b vdd vss cell\nx2 b a vdd vss cell\nN9 a b vss vss nmos_rvt\n.ends\n"
    assert spice.flat_count(netlist, "top") == 2 * 6 + 1
    merged, _ = spice.merge_parallel(netlist)
    assert spice.flat_count(merged, "top") == 2 * 2 + 1
    with pytest.raises(spice.NetlistError):
        spice.flat_count(netlist + ".subckt bad a\nx1 a missing\n.ends\n", "bad")


@pytest.mark.parametrize("text", [
    "+ l=20n\n.subckt c a\n.ends\n",                                    # a continuation with nothing before it
    ".subckt c a b\nNa a b vss vss nmos_rvt l={2*lmin\n.ends\n",         # unbalanced brace
    ".subckt c a b\nNa a b nmos_rvt\n.ends\n",                           # two nodes
    ".subckt c a b\nNa a b vss vss nmos_rvt l=20n stray\n.ends\n",       # a word after the parameters
    ".subckt c a b\nNa a b vss vss nmos_rvt l=\n.ends\n",                # no value
    ".subckt c a b\nNa a b vss vss nmos_rvt l=20n l=40n\n.ends\n",       # a parameter twice
    ".subckt c a b\nNa a b vss vss nmos_rvt m=0\n.ends\n",               # m not positive
    ".subckt c a b\nNa a b vss vss nmos_rvt\n",                          # no .ends
    "Na a b vss vss nmos_rvt\n.ends\n",                                  # .ends with no .subckt
])
def test_merge_parallel_refuses_a_garbled_netlist(text):
    with pytest.raises(spice.NetlistError):
        spice.merge_parallel(text)


def test_merge_parallel_refuses_mismatch():
    cell = ".subckt c a b\nNa a b vss vss nmos_rvt delvtrand=0.012\nNb a b vss vss nmos_rvt delvtrand=-0.004\n.ends\n"
    with pytest.raises(spice.NetlistError, match="delvtrand"):
        spice.merge_parallel(cell)


def test_write_merged_cells(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(CELL)
    counts = spice.write_merged_cells(source, tmp_path / "merged.spice", "nobench")
    text = (tmp_path / "merged.spice").read_text()
    assert text.startswith(f"* {source}: identical parallel transistors merged")
    assert "N1_1 a b vss vss nmos_rvt l=20n nfin=2 m=6" in text
    assert counts == {"cell": (6, 2)}
    with pytest.raises(spice.NetlistError):
        source.write_text(".subckt c a\nNa a b vss vss nmos_rvt delvtrand=0.01\n.ends\n")
        spice.write_merged_cells(source, tmp_path / "merged.spice", "nobench")
