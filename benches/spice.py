"""Running ngspice from Eclap's command benches, and reading what it wrote.

Every command bench writes its own deck from $SIGNOFF_HEADER (models, corner,
temperature, rscale and cscale) and $SIGNOFF_NETLIST (the cells), runs it here,
and reads the waveforms that the deck wrote with wrdata. Anything that makes the
figures worthless raises SimulationError: a missing tool or file, an ngspice error,
an aborted analysis (ASAP7 can exit 0 after one), a data file that is cut short or
garbled.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """The simulation or its output can't be trusted; the bench must fail."""


# Lines of an ngspice log that void a run.
FATAL = re.compile(
    r"(?im)^\s*(error\b(?!\s*=)|fatal)|simulation\(s\) aborted|timestep too small|"
    r"interrupted due to error|no such vector|singular matrix|"
    r"unable to open|can't find|no such command|too (few|many) parameters for subcircuit|"
    r"unknown subckt|could not find|is not a valid")


def environment_file(name):
    """The path in the environment variable name, which must name a file that exists."""
    value = os.environ.get(name, "")
    if not value or not Path(value).is_file():
        raise SimulationError(f"${name} does not name a file ({value!r}); run the bench through signoff")
    return Path(value)


def sign_off_inputs():
    """(header path, netlist path, run folder) that signoff gives a command bench."""
    header, netlist = environment_file("SIGNOFF_HEADER"), environment_file("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise SimulationError("$SIGNOFF_DIR is not a folder; run the bench through signoff")
    return header, netlist, folder


def deck_head(title, header, netlist, cwire="0.15f"):
    """The first lines of a deck: title, the corner's header, the cells, the wire load."""
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".param cwire={cwire}",
    ]) + "\n"


def run(deck, log, minutes=None, check=None):
    """Run ngspice in batch on deck, writing log. Raises SimulationError on any sign of failure.

    check: the log check (text, where) to apply, check_log by default; a bench with
    a stricter or more particular reading of its log passes its own.

    The benches set no time-out of their own (minutes None): signoff's `minutes` for
    the bench carries it. minutes is for runs outside signoff.
    """
    deck, log = Path(deck), Path(log)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              timeout=None if minutes is None else minutes * 60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {minutes} minutes on {deck.name}") from None
    text = done.stdout.decode(errors="replace")
    log.write_text(text)
    (check or check_log)(text, f"{log}")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with code {done.returncode}; see {log}")
    return text


def check_log(text, where="the log"):
    """Raise SimulationError if the log shows an error or an aborted analysis."""
    bad = [line.strip() for line in text.split("\n") if FATAL.search(line)]
    if bad:
        raise SimulationError(f"ngspice failed: {bad[0][:200]}; see {where}")


SINGULAR_WARNING = re.compile(r"^\s*Warning: singular matrix:")


def post_log_text(argv):
    """The text of a deck bench's ngspice log, for its post script, checked by check_log.

    The log is argv[1] if given, else run.log in $SIGNOFF_DIR. "Warning: singular
    matrix" lines are left out of the check: the first Newton attempt of the
    operating point may warn on an unpowered node before gmin stepping converges (a
    warning, not an error). A missing log or $SIGNOFF_DIR raises SimulationError.
    """
    if len(argv) > 1:
        log = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise SimulationError("$SIGNOFF_DIR is not set; run the bench through signoff")
        log = Path(folder) / "run.log"
    if not log.is_file():
        raise SimulationError(f"no log {log}")
    text = log.read_text(errors="replace")
    check_log("\n".join(line for line in text.splitlines() if not SINGULAR_WARNING.match(line)), str(log))
    return text


def read_wrdata(path, names, t_end=None):
    """Columns of a file written by 'set wr_singlescale', 'set wr_vecnames' and 'wrdata'.

    Returns {name: array} with 'time' and each name asked for. Raises SimulationError
    if the file is missing, has other columns, holds a value that is not a number,
    or (with t_end) stops short of the end of the run.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"the simulator wrote no data file {path}")
    with open(path) as stream:
        head = stream.readline().split()
        wanted = ["time", *names]
        if [word.lower() for word in head] != [word.lower() for word in wanted]:
            raise SimulationError(f"{path.name} has the columns {head}, not {wanted}")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path.name} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(wanted):
        raise SimulationError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, not {len(wanted)}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path.name}: time runs backwards")
    if t_end is not None and time[-1] < t_end * (1 - 1e-6):
        raise SimulationError(f"{path.name} ends at {time[-1]:.4g} s, before the end of the run at {t_end:.4g} s")
    return {name: data[:, index] for index, name in enumerate(wanted)}


def crossings(time, volts, level, rising=True):
    """Times at which volts crosses level upwards (rising) or downwards, by linear interpolation."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.ndim != 1:
        raise SimulationError("time and voltage differ in shape")
    above = volts >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1, t0, t1 = volts[index], volts[index + 1], time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def print_figure(name, value):
    """One line 'name = value', the form that signoff reads."""
    print(f"{name} = {value:.6g}", flush=True)
