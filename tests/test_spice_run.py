"""benches/spice.py's run on a stand-in ngspice: every way a run must fail, and a clean one.

The stand-in is a shell script named ngspice, first on PATH in a tmp folder: it
records its working folder and arguments, fails as ngspice does if the deck it was
given can't be opened from there, prints the log named by $FAKE_LOG (tests/cases/
spice_run_*.log, written by hand in the form of an ngspice 45 batch log: clean, aborted
by "Timestep too small" with exit 0, and cut off with neither an error nor the data
rows' count), copies $FAKE_DATA to the file named on the deck's wrdata line, as the
deck's wrdata would write it, and exits with $FAKE_RC. No real ngspice runs here.
"""

import os
import time
from pathlib import Path

import pytest

import spice

CASES = Path(__file__).resolve().parent / "cases"

FAKE = """#!/bin/sh
# a stand-in for `ngspice -b DECK` (tests/test_spice_run.py)
printf '%s\\n' "$PWD" "$@" > "$FAKE_CALLS"
[ -f "$2" ] || { echo "$2: No such file or directory" >&2; exit 1; }
[ -n "$FAKE_LOG" ] && cat "$FAKE_LOG"
[ -n "$FAKE_STDERR" ] && echo "$FAKE_STDERR" >&2
data=$(sed -n 's/^wrdata \\([^ ]*\\).*/\\1/p' "$2")
[ -n "$FAKE_DATA" ] && [ -n "$data" ] && cp "$FAKE_DATA" "$data"
[ -n "$FAKE_SLEEP" ] && exec sleep "$FAKE_SLEEP"
[ -n "$FAKE_KILL" ] && kill -9 $$
exit "${FAKE_RC:-0}"
"""

DECK = """* fake bench
V1 a 0 PWL(0 0 2n 0.7)
V2 b 0 PWL(0 0.7 2n 0)
.tran 10p 2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(a) v(b)
quit
.endc
.end
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A folder with a deck (run/deck.sp) and the stand-in ngspice first on PATH."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(FAKE)
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_CALLS", str(tmp_path / "calls.txt"))
    monkeypatch.setenv("FAKE_LOG", str(CASES / "spice_run_clean.log"))
    monkeypatch.setenv("FAKE_DATA", str(CASES / "spice_run_full.txt"))
    for name in ("FAKE_RC", "FAKE_STDERR", "FAKE_SLEEP", "FAKE_KILL"):
        monkeypatch.delenv(name, raising=False)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "deck.sp").write_text(DECK)
    return folder


def calls(folder):
    """(working folder, arguments) of the stand-in's last call."""
    lines = (folder.parent / "calls.txt").read_text().splitlines()
    return Path(lines[0]), lines[1:]


def test_a_clean_run_returns_its_log_and_its_data(fake):
    text = spice.run(fake / "deck.sp", fake / "deck.log")
    clean = (CASES / "spice_run_clean.log").read_text()
    assert text == clean
    assert (fake / "deck.log").read_text() == clean
    cwd, argv = calls(fake)
    # batch mode, in the deck's folder, where its wrdata writes
    assert cwd == fake and argv[0] == "-b" and (cwd / argv[1]).resolve() == (fake / "deck.sp").resolve()
    data = spice.read_wrdata(fake / "out.txt", ["v(a)", "v(b)"], t_end=2e-9)
    # v(a) rises and v(b) falls: columns in the order asked for, not swapped
    assert list(data["time"]) == [0.0, 1e-9, 2e-9]
    assert list(data["v(a)"]) == [0.0, 0.35, 0.7]
    assert list(data["v(b)"]) == [0.7, 0.35, 0.0]


def test_a_deck_named_from_another_folder_runs(fake, monkeypatch):
    # run's ngspice works in the deck's folder: a relative deck path must still name the deck
    monkeypatch.chdir(fake.parent)
    text = spice.run(Path("run/deck.sp"), Path("run/deck.log"))
    assert "No. of Data Rows : 3" in text
    assert (fake / "deck.log").is_file() and (fake / "out.txt").is_file()


def test_a_non_zero_exit_fails_and_keeps_its_log(fake, monkeypatch):
    monkeypatch.setenv("FAKE_RC", "1")
    with pytest.raises(spice.SimulationError, match="exited with code 1"):
        spice.run(fake / "deck.sp", fake / "deck.log")
    # the log is written for the reader even though the run failed
    assert "Circuit: * fake bench" in (fake / "deck.log").read_text()


def test_a_crash_fails(fake, monkeypatch):
    monkeypatch.setenv("FAKE_KILL", "1")
    with pytest.raises(spice.SimulationError, match="exited with code -9"):
        spice.run(fake / "deck.sp", fake / "deck.log")


def test_a_non_zero_exit_fails_under_a_lenient_check(fake, monkeypatch):
    monkeypatch.setenv("FAKE_RC", "2")
    with pytest.raises(spice.SimulationError, match="exited with code 2"):
        spice.run(fake / "deck.sp", fake / "deck.log", check=lambda text, where: None)


def test_ngspice_not_on_path_fails(fake, monkeypatch, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SimulationError, match="ngspice is not installed"):
        spice.run(fake / "deck.sp", fake / "deck.log")


def test_a_missing_deck_fails(fake):
    with pytest.raises(spice.SimulationError):
        spice.run(fake / "none.sp", fake / "none.log")


def test_an_aborted_analysis_that_exits_0_fails(fake, monkeypatch):
    monkeypatch.setenv("FAKE_LOG", str(CASES / "spice_run_aborted.log"))
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.run(fake / "deck.sp", fake / "deck.log")
    assert "simulation(s) aborted" in (fake / "deck.log").read_text()


def test_an_error_on_stderr_fails(fake, monkeypatch):
    # ngspice prints its errors on stderr: run must read them with the log
    monkeypatch.setenv("FAKE_STDERR", "Error: unknown subckt: x1 a b nocell")
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.run(fake / "deck.sp", fake / "deck.log")
    assert "unknown subckt" in (fake / "deck.log").read_text()


def test_a_bench_check_replaces_the_log_check(fake, monkeypatch):
    seen = []

    def strict(text, where):
        seen.append(where)
        raise spice.SimulationError("the bench's own reading")

    with pytest.raises(spice.SimulationError, match="the bench's own reading"):
        spice.run(fake / "deck.sp", fake / "deck.log", check=strict)
    assert seen == [str(fake / "deck.log")]
    # a lenient check lets through a line that the default check fails
    monkeypatch.setenv("FAKE_STDERR", "Warning: singular matrix:  check node x")
    with pytest.raises(spice.SimulationError, match="singular matrix"):
        spice.run(fake / "deck.sp", fake / "deck.log")
    assert "singular matrix" in spice.run(fake / "deck.sp", fake / "deck.log", check=lambda text, where: None)


def test_a_run_past_its_minutes_fails(fake, monkeypatch):
    monkeypatch.setenv("FAKE_SLEEP", "20")
    began = time.monotonic()
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.run(fake / "deck.sp", fake / "deck.log", minutes=0.005)
    assert time.monotonic() - began < 10


def test_a_run_cut_off_without_an_error_fails_at_its_data(fake, monkeypatch):
    # An analysis that stops with exit 0 and no error line in its log: run itself has
    # no test of the analysis' end; the benches' guard is read_wrdata's t_end.
    monkeypatch.setenv("FAKE_LOG", str(CASES / "spice_run_cut.log"))
    monkeypatch.setenv("FAKE_DATA", str(CASES / "spice_run_short.txt"))
    spice.run(fake / "deck.sp", fake / "deck.log")
    with pytest.raises(spice.SimulationError, match="before the end of the run"):
        spice.read_wrdata(fake / "out.txt", ["v(a)", "v(b)"], t_end=2e-9)


def test_a_run_that_wrote_no_data_fails(fake, monkeypatch):
    monkeypatch.setenv("FAKE_LOG", str(CASES / "spice_run_cut.log"))
    monkeypatch.delenv("FAKE_DATA")
    spice.run(fake / "deck.sp", fake / "deck.log")
    with pytest.raises(spice.SimulationError, match="wrote no data file"):
        spice.read_wrdata(fake / "out.txt", ["v(a)", "v(b)"], t_end=2e-9)


@pytest.mark.parametrize("text", [
    "",                                                                  # empty
    " time v(a) v(b) \n",                                                # the header alone
    " time v(a) v(b) \n 0 0 0.7\n",                                      # one row
    " time v(a) v(b) \n 0 0 0.7\n 1e-09 0.35 0.35\n 2e-09 0.7\n",        # the last line cut
    " time v(a) v(b) \n 0 0 0.7\n 1e-09 0.35 0.35 0.1\n 2e-09 0.7 0\n",  # a row with a value more
    " time v(a) v(b) \n 0 0 0.7\n 2e-09 0.7 0\n 1e-09 0.35 0.35\n",      # time runs backwards
    " time v(a) v(b) \n 0 0 0.7\n 1e-09 inf 0.35\n 2e-09 0.7 0\n",       # not finite
    " time v(a) v(b) \n 0 0 0.7\n 1e-09 0.35 ******\n 2e-09 0.7 0\n",    # not a number
    " time v(b) v(a) \n 0 0.7 0\n 1e-09 0.35 0.35\n 2e-09 0 0.7\n",      # the columns swapped
    " 0 0 0.7\n 1e-09 0.35 0.35\n 2e-09 0.7 0\n",                        # no header
])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_a_garbled_data_file_fails(fake, monkeypatch, tmp_path, text):
    data = tmp_path / "garbled.txt"
    data.write_text(text)
    monkeypatch.setenv("FAKE_DATA", str(data))
    spice.run(fake / "deck.sp", fake / "deck.log")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(fake / "out.txt", ["v(a)", "v(b)"], t_end=2e-9)
