"""Known answers for the shared measurement code of the benches (benches/spice.py)."""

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
    spice.check_log("Circuit: x\nNo. of Data Rows : 208\n")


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
