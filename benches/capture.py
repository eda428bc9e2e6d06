"""make capture: the transistor loop's acquisition from starts spread over one ring period.

A sweep outside CI (no [[bench]] row reads it). It runs bench loop (benches/loop.py)
at tt, N = 28 first, then N = 20, from each of START_COUNT starting phases spread
evenly over one ring period, (k + 0.5) / START_COUNT - 0.5 of the period for
k = 0 .. START_COUNT - 1 (the divider's trigger edge against the first refd edge,
positive when the ring is late), each from the preset frequency, through

    signoff sim signoff/eclap.toml loop --corner tt --at chan=N -j 1 --out build/capture/nN_kK

with the start passed in by the environment variable that bench loop reads
(loop.START_VARIABLE, ECLAP_LOOP_START; CI's runs do not set it, and take the
bench's own table). The runs share a pool of at most os.cpu_count() processes, one
ngspice thread each; ECLAP_JOBS sets fewer. Each run is bench loop whole (its
preset, its model stage, the closed loop of 57 reference cycles with its reference
step), so a run costs what one of CI's loop runs costs: 62 minutes at tt, N = 28 on a
machine loaded by other simulations (commit 52d6ef2, docs/failures/loop-late-start.md),
about 0.7 of that at N = 20 (a 3.971 ps step against 2.836): some 14 core-hours for
the sweep, about two hours on 8 cores.

From each run's log it takes bench loop's printed figures (loop.FIGURES) and writes
the table TABLE (docs/capture.md): the start asked, the start got (start_got_frac and
start_got_ps: the ring edge nearest the place that the bench set for the trigger edge,
which may lie a little past half a ring period when one near it is asked; bench loop
judges the run from it) and the ring edge nearest refd (phase_err0_ps), the cycles to lock (lock_cycle: the
first reference cycle from which every ring edge up to the step stays within 10 ps
of the lock point), the offset reached before the step against the design's lock
point (lock_point_ps, the offset from refd at which the main path's settled charge
is zero), the cycle slips before the step, the last cycle with an aid pulse (upd or
dnd; the logic's lock detector counts its quiet windows from there before it lets
aen fall), locked or not (bench loop's `locked`, at the lock point, before and after
the step), and the run (command, corner, commit). A run that failed (its bench
exited non-zero, its log or a figure is missing or garbled) is listed with its
reason. The script exits 1 when any start did not lock or any run failed, after it
has written the table.
"""

import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

import loop

CONFIG = "signoff/eclap.toml"
CORNER = "tt"
CHANNELS = (28, 20)            # N = 28 first
START_COUNT = 8
OUT = Path("build/capture")
TABLE = Path("docs/capture.md")
JOBS_VARIABLE = "ECLAP_JOBS"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
# the figures that a row of the table needs from a run that got as far as its loop
NEEDED = ("start_frac", "start_got_frac", "start_got_ps", "phase_err0_ps", "lock_point_ps", "locked",
          "locked_before_step", "lock_offset_before_ps", "slips_before_step", "slips", "aid_pulses")


class CaptureError(RuntimeError):
    """An input that the sweep can't use."""


def starts(count=START_COUNT):
    """The starting phases, fractions of the ring period: (k + 0.5) / count - 0.5."""
    if int(count) != count or count < 2:
        raise CaptureError(f"the sweep needs at least two starts, not {count}")
    return [(k + 0.5) / count - 0.5 for k in range(int(count))]


def jobs(environ=os.environ, cpus=None):
    """The pool's size: os.cpu_count(), or fewer from $ECLAP_JOBS (a whole number from 1)."""
    cpus = cpus if cpus is not None else (os.cpu_count() or 1)
    text = environ.get(JOBS_VARIABLE, "").strip()
    if not text:
        return cpus
    try:
        value = int(text)
    except ValueError:
        raise CaptureError(f"${JOBS_VARIABLE} is {text!r}, not a whole number") from None
    if value < 1:
        raise CaptureError(f"${JOBS_VARIABLE} is {value}: at least one process")
    return min(value, cpus)


def parse_figures(text):
    """{name: float} of the `name = number` lines of a bench log. A name printed twice
    with different values, or a value that is not a finite number, raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), match.group(2)
        try:
            number = float(value)
        except ValueError:
            raise CaptureError(f"figure {name} is {value!r}, not a number") from None
        if number != number or number in (float("inf"), float("-inf")):
            raise CaptureError(f"figure {name} is {value}, not a finite number")
        if name in found and found[name] != number:
            raise CaptureError(f"figure {name} is printed twice, {found[name]} and {number}")
        found[name] = number
    return found


def failure_reason(text):
    """The bench's own failure line ('loop bench failed: ...'), or None."""
    lines = [line.split("loop bench failed:", 1)[1].strip() for line in text.splitlines()
             if "loop bench failed:" in line]
    return lines[-1] if lines else None


def row(n, frac, figures, failure, command):
    """One row of the table: a dict of the table's columns (text), and whether the start
    locked. failure: the reason the run failed (None when it ran through)."""
    missing = [name for name in NEEDED if name not in figures]
    cells = {"n": str(n), "start": f"{frac:+.4f}", "start_got": "-", "start_ps": "-", "lock_cycle": "-",
             "reached": "-", "design": "-", "slips": "-", "aid_last": "-", "locked": "-", "command": command}
    if "start_got_frac" in figures and "start_got_ps" in figures:
        cells["start_got"] = f"{figures['start_got_frac']:+.4f} ({figures['start_got_ps']:+.1f} ps)"
    if "phase_err0_ps" in figures:
        cells["start_ps"] = f"{figures['phase_err0_ps']:+.1f}"
    if "start_frac" in figures and abs(figures["start_frac"] - frac) > 1e-6:
        failure = (failure + "; " if failure else "") + \
            f"the run started at {figures['start_frac']:+.4f} of the period, not {frac:+.4f}"
    if not missing:
        point = figures["lock_point_ps"]
        cells["design"] = f"{point:+.2f}"
        cells["reached"] = f"{point + figures['lock_offset_before_ps']:+.2f} ({figures['lock_offset_before_ps']:+.2f})"
        cells["slips"] = f"{int(figures['slips_before_step'])} ({int(figures['slips'])})"
        cells["aid_last"] = (str(int(figures["aid_last_cycle"])) if "aid_last_cycle" in figures
                             else "none" if figures["aid_pulses"] == 0 else "?")
        if "lock_cycle" in figures:
            cells["lock_cycle"] = str(int(figures["lock_cycle"]))
        cells["locked"] = f"{int(figures['locked'])} (before the step {int(figures['locked_before_step'])})"
    elif failure is None:
        failure = "figures missing from the log: " + ", ".join(missing)
    locked = failure is None and not missing and figures["locked"] == 1
    cells["failure"] = failure or ""
    return cells, locked


COLUMNS = (("n", "N"), ("start", "start asked (of the ring period)"),
           ("start_got", "start got (of the ring period, ps)"), ("start_ps", "nearest ring edge - refd at edge 0 (ps)"),
           ("lock_cycle", "cycles to lock"), ("reached", "offset reached before the step, ps from refd "
                                                           "(from the lock point)"),
           ("design", "design's lock point (ps from refd)"), ("slips", "slips before the step (whole run)"),
           ("aid_last", "last cycle with an aid pulse"), ("locked", "locked"))


def table(rows, commit, date):
    """The markdown of docs/capture.md from the rows (dicts of row()'s cells)."""
    lines = ["# Acquisition from starts over one ring period (make capture)", "",
             "Generated by `make capture` (benches/capture.py); do not edit by hand. "
             f"Run on {commit}, {date}. Every figure comes from the schematic (the kit's transistors "
             "with estimated wire loads, 0.15 fF a local net): bench loop at tt (0.70 V, 25 C), "
             "each run its own preset, model stage and closed-loop transient with the reference step.", "",
             "Start asked: the divider's trigger edge against the first refd edge, a fraction of the ring "
             "period (positive: the ring late), placed from the preset's ring. Start got: the ring edge "
             "nearest that place in the run, from the first refd edge (bench loop's start_got_frac and "
             "start_got_ps; the run fails beyond a tenth of the period from the one asked). It may lie "
             "past half a period, where the ring edge nearest refd (the next column) is the one on the "
             "other side, and the ring's move back inside half a period counts as one slip. Cycles to lock: the first "
             "reference cycle (from 0) from which every ring edge up to the step lies within 10 ps of "
             "the design's lock point (the offset from refd at which the main path's settled charge is "
             "zero, measured in the same run). Offset reached: the mean over the cycles judged before "
             "the step. Slips: reference cycles in which the ring edge nearest the reference moved "
             "by a ring period. Last aid pulse: the last reference cycle with an upd or dnd pulse; the "
             "logic's lock detector would let aen fall two quiet windows after it. Locked: bench "
             "loop's `locked` (within 10 ps of the lock point and 1e-4 of N x 250 MHz over the cycles "
             "judged before and after the step).", "",
             "| " + " | ".join(title for _, title in COLUMNS) + " |",
             "|" + "---|" * len(COLUMNS)]
    for cells in rows:
        lines.append("| " + " | ".join(cells[key] for key, _ in COLUMNS) + " |")
    failed = [cells for cells in rows if cells["failure"]]
    lines += ["", "## Failures", ""]
    if failed:
        lines += [f"- N = {c['n']}, start {c['start']}: {c['failure']}" for c in failed]
    else:
        lines.append("None: every run ran through.")
    lines += ["", "## Runs", ""]
    lines += [f"- N = {c['n']}, start {c['start']}: `{c['command']}`" for c in rows]
    return "\n".join(lines) + "\n"


def commit_name():
    """'commit X' for a clean tree, 'the working tree after commit X' otherwise."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CaptureError(f"git can't name the commit: {error}") from None
    return f"the working tree after commit {head}" if dirty else f"commit {head}"


def run_one(n, k, frac):
    """Run bench loop from one start; returns (n, frac, figures, failure, command)."""
    out = OUT / f"n{n}_k{k}"
    argv = ["signoff", "sim", CONFIG, "loop", "--corner", CORNER, "--at", f"chan={n}", "-j", "1",
            "--out", str(out)]
    command = f"{loop.START_VARIABLE}={frac:+.4f} " + " ".join(argv)
    env = dict(os.environ, **{loop.START_VARIABLE: f"{frac:.6f}"})
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(argv, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        return n, frac, {}, f"signoff could not run: {error}", command
    (OUT / f"n{n}_k{k}.log").write_text(done.stdout + done.stderr)
    logs = sorted(out.glob(f"spec/loop/{CORNER}_chan_{n}*/command.log"))
    if not logs:
        return n, frac, {}, f"no bench log under {out} (signoff exited {done.returncode})", command
    text = logs[0].read_text(errors="replace")
    try:
        figures = parse_figures(text)
    except CaptureError as error:
        return n, frac, {}, f"garbled log {logs[0]}: {error}", command
    failure = failure_reason(text) or failure_reason(done.stdout + done.stderr)
    if failure is None and done.returncode != 0:
        failure = f"signoff exited {done.returncode}"
    return n, frac, figures, failure, command


def main():
    try:
        pool_size = jobs()
        phases = starts()
        commit = commit_name()
    except CaptureError as error:
        print(f"capture failed: {error}", file=sys.stderr)
        return 1
    if not Path(CONFIG).is_file():
        print(f"capture failed: {CONFIG} is missing; run from the project's root", file=sys.stderr)
        return 1
    tasks = [(n, k, frac) for n in CHANNELS for k, frac in enumerate(phases)]
    print(f"capture: {len(tasks)} runs of bench loop at {CORNER}, N = 28 first, a pool of {pool_size}", flush=True)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=pool_size) as pool:
        futures = {pool.submit(run_one, *task): task for task in tasks}
        for future in concurrent.futures.as_completed(futures):
            n, k, frac = futures[future]
            results[(n, k)] = future.result()
            print(f"capture: N = {n}, start {frac:+.4f} done", flush=True)
    rows, all_locked = [], True
    for n, k, frac in tasks:
        cells, locked = row(*results[(n, k)])
        rows.append(cells)
        all_locked = all_locked and locked
    date = datetime.date.today().isoformat()
    TABLE.write_text(table(rows, commit, date))
    print(f"capture: {TABLE} written; {sum(1 for c in rows if c['failure'])} runs failed", flush=True)
    return 0 if all_locked else 1


if __name__ == "__main__":
    sys.exit(main())
