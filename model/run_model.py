"""Runs Eclap's real-number model with the logic's RTL: one cold start, lock,
standby and wake at one channel, from one parameter file.

    python3 model/run_model.py PARAMS CHANNEL [--build DIR] [--trace FILE] [--step PS]

PARAMS is a parameter file in the format of model/README.md; CHANNEL is N, 20 to
28. The model (model/*.sv) and the RTL (rtl/*.sv) are built from source with
Verilator in DIR (default: a new temporary folder, removed afterwards; nothing is
cached), then run once (scenario "basic" of model/eclap_model_top.sv). Printed,
one `name = value` line each: coldstart_us, relock_us, band, gain, prechg,
kvco_count, cal_err, assertions. The run exits non-zero and prints no figure when
the build or the run fails, when a model assertion failed, when the logic set
cal_err, or when a figure is missing or unreadable. --trace FILE keeps the run's
per-cycle trace (t_ns dt_ps vctl_v state lock ren b g p f_ghz upd dnd). --step PS
adds a reference phase step of PS ps once the cold start's 3 us span has been
watched, watches 3 us more, and prints step_settle_ns as well: the time after the
step from which the phase error stays within 10 % of the step of its final value
(the mean over the last 1 us of that span; step_settle_ns).

Other scripts may import run() and parse_output(), and run_bench(): the model run as
the transistor loop bench runs the transistors (scenario bench of
model/eclap_model_top.sv: its reference edges, register writes and an optional
hand-over of the filter's nodes and the ring's phase), which returns the run's figures
and its per-cycle trace.
"""

import argparse
import math
import numbers
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["eclap_pkg.sv", "eclap_rstsync.sv", "eclap_sync.sv", "eclap_divcnt.sv",
       "eclap_pulsecatch.sv", "eclap_regs.sv", "eclap_seq.sv", "eclap_ctrl.sv"]
MODEL = ["eclap_model_pkg.sv", "ring_model.sv", "div_model.sv", "apd_pump_model.sv",
         "aid_model.sv", "aidgate_model.sv", "prechg_model.sv", "lpf_model.sv", "eclap_model_top.sv"]
TOP = "eclap_model_top"
N_MIN, N_MAX = 20, 28
# Figures of scenario "basic", in the order printed; integers where marked.
FIGURES = {"coldstart_us": float, "relock_us": float, "band": int, "gain": int,
           "prechg": int, "kvco_count": int, "cal_err": int}

FIG_LINE = re.compile(r"^FIG (\w+) = (\S+)\s*$")
EVENT_LINE = re.compile(r"^EVENT (\w+) (\S+)\s*$")
WITHIN_PS = 10.0      # the specification's bound on the phase error for relock and cold start
END_LINE = re.compile(r"^END assertions = (\d+)(?: fails = (\d+))?\s*$")


class ModelError(RuntimeError):
    """The model could not be built or run, or gave no usable figure."""


def sources():
    files = [ROOT / "rtl" / f for f in RTL] + [ROOT / "model" / f for f in MODEL]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise ModelError("missing source files: " + ", ".join(missing))
    return files


def build(folder):
    """Builds the model and the RTL into folder; returns the executable's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on PATH")
    cmd = ["verilator", "--binary", "--timing", "-O1", "--build-jobs", "1",
           "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
           "--top-module", TOP, "-Mdir", str(folder / "obj")] + [str(f) for f in sources()]
    log = folder / "build.log"
    with open(log, "w") as out:
        proc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT)
    exe = folder / "obj" / ("V" + TOP)
    if proc.returncode != 0 or not exe.is_file():
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise ModelError("the Verilator build failed:\n" + "\n".join(tail))
    return exe


def parse_output(text):
    """Figures and the assertion count of one run's output.

    Returns (figures, assertions, fails): figures is a dict of the FIG lines (each
    name once, its value a finite number); assertions and fails come from the END
    line, which must be there and be the last line of the model's own output."""
    figures = {}
    end = None
    for line in text.splitlines():
        line = line.strip()
        m = EVENT_LINE.match(line)
        if m:
            continue
        m = FIG_LINE.match(line)
        if m:
            name, value = m.group(1), m.group(2)
            try:
                number = float(value)
            except ValueError:
                raise ModelError(f"figure {name} = {value!r} is not a number") from None
            if not math.isfinite(number):
                raise ModelError(f"figure {name} = {value!r} is not finite")
            if name in figures and figures[name] != number:
                raise ModelError(f"figure {name} printed twice with different values")
            figures[name] = number
            continue
        m = END_LINE.match(line)
        if m:
            end = (int(m.group(1)), int(m.group(2) or 0))
        elif line.startswith("FIG ") or line.startswith("END "):
            raise ModelError(f"unreadable line: {line!r}")
    if end is None:
        raise ModelError("the run ended without its END line (crash or time-out)")
    return figures, end[0], end[1]


def parse_events(text):
    """The EVENT lines of a run: a dict name -> time in ns (each name once)."""
    events = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("EVENT"):
            continue
        m = EVENT_LINE.match(line)
        if not m:
            raise ModelError(f"unreadable line: {line!r}")
        name, value = m.groups()
        try:
            t = float(value)
        except ValueError:
            raise ModelError(f"event {name} at {value!r} is not a number") from None
        if not math.isfinite(t) or t < 0:
            raise ModelError(f"event {name} at {value!r} is not a time")
        if name in events:
            raise ModelError(f"event {name} printed twice")
        events[name] = t
    return events


def read_trace(path):
    """The per-cycle trace: a list of (t_ns, dt_ps, ren), in time order."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise ModelError(f"trace {path}: {err}") from None
    for k, line in enumerate(lines, 1):
        words = line.split()
        if len(words) < 6:
            raise ModelError(f"trace line {k}: {len(words)} columns, at least 6 expected")
        try:
            t, dt, ren = float(words[0]), float(words[1]), int(words[5])
        except ValueError:
            raise ModelError(f"trace line {k} unreadable: {line!r}") from None
        if not (math.isfinite(t) and math.isfinite(dt)) or ren not in (0, 1):
            raise ModelError(f"trace line {k} unreadable: {line!r}")
        if rows and t <= rows[-1][0]:
            raise ModelError(f"trace line {k}: time does not increase")
        rows.append((t, dt, ren))
    if not rows:
        raise ModelError(f"trace {path} is empty")
    return rows


def settle_ns(trace, t_from, t_to, within=WITHIN_PS):
    """The moment (ns) from which every cycle of the trace in (t_from, t_to] has the
    ring running and |dt| <= within ps: the time of the first cycle of the last run
    of such cycles that lasts to t_to. None if the last cycle in the span is not
    within, or the span holds no cycle."""
    if not t_to > t_from:
        raise ModelError(f"empty span {t_from} to {t_to} ns")
    span = [(t, dt, ren) for t, dt, ren in trace if t_from < t <= t_to]
    if not span:
        return None
    start = None
    for t, dt, ren in span:
        if ren == 1 and abs(dt) <= within:
            if start is None:
                start = t
        else:
            start = None
    return start


def settling(events, trace):
    """coldstart_us and relock_us from a run's events and trace.

    coldstart_us: from reset release to the later of the logic's lock and the moment
    from which the phase error stays within 10 ps until the end of the watched span
    (cold_end). relock_us: the same from wake to the end of its span (wake_end),
    against the lock after wake."""
    need = ["release", "lock", "cold_end", "wake", "relock", "wake_end"]
    missing = [n for n in need if n not in events]
    if missing:
        raise ModelError("events missing: " + ", ".join(missing) + " (no lock or no relock)")
    out = {}
    for fig, start, lock, end in [("coldstart_us", "release", "lock", "cold_end"),
                                  ("relock_us", "wake", "relock", "wake_end")]:
        t0, tl, te = events[start], events[lock], events[end]
        if not t0 <= tl <= te:
            raise ModelError(f"events {start}, {lock}, {end} out of order")
        ts = settle_ns(trace, t0, te)
        if ts is None:
            raise ModelError(f"the phase error is not within {WITHIN_PS:g} ps at the end of "
                             f"the span after {start}")
        out[fig] = (max(ts, tl) - t0) / 1000.0
    return out


STEP_TOL = 0.1       # a step response has settled within this share of the step
STEP_TAIL_NS = 1000.0  # its final value: the mean over this last part of the span


def step_settle_ns(trace, t_step, t_end, step_ps, tol=STEP_TOL, tail_ns=STEP_TAIL_NS):
    """Settling after a reference phase step of step_ps at t_step: the time (ns, from
    t_step) after which every cycle up to t_end has the ring running and dt within
    tol x |step_ps| of its final value, the mean dt over the last tail_ns of the span.
    None if the last cycle is not within; an error if the span is shorter than two
    tails or the step is 0."""
    if step_ps == 0:
        raise ModelError("a step of 0 ps has no settling time")
    if not t_end - t_step >= 2 * tail_ns:
        raise ModelError(f"span {t_step} to {t_end} ns shorter than {2 * tail_ns} ns")
    span = [(t, dt, ren) for t, dt, ren in trace if t_step < t <= t_end]
    tail = [dt for t, dt, ren in span if t > t_end - tail_ns and ren == 1]
    if not span or not tail:
        raise ModelError("no cycle in the step's span")
    final = sum(tail) / len(tail)
    band = tol * abs(step_ps)
    start = None
    for t, dt, ren in span:
        if ren == 1 and abs(dt - final) <= band:
            if start is None:
                start = t
        else:
            start = None
    return None if start is None else start - t_step


def figures_of(text, trace):
    """The figures of scenario basic, checked: every one present, integers whole,
    no assertion, no cal_err; coldstart_us and relock_us from the trace (a list of
    read_trace, or None: an error). Returns a dict name -> value."""
    figures, assertions, _ = parse_output(text)
    if assertions != 0:
        raise ModelError(f"{assertions} model assertions failed")
    if figures.get("cal_err", 0) != 0:
        raise ModelError("the logic set cal_err: calibration did not succeed")
    if trace is None:
        raise ModelError("the run wrote no trace")
    figures.update(settling(parse_events(text), trace))
    result = {}
    for name, kind in FIGURES.items():
        if name not in figures:
            raise ModelError(f"figure {name} missing (no lock, or no relock, in the run)")
        value = figures[name]
        if kind is int:
            if value != int(value):
                raise ModelError(f"figure {name} = {value} is not a whole number")
            value = int(value)
        elif value < 0:
            raise ModelError(f"figure {name} = {value} is negative")
        result[name] = value
    result["assertions"] = assertions
    return result


# ---------------------------------------------------------------- scenario bench
# The trace's columns (one line a reference cycle, 1 fs after refd's rise), in order:
# name and type. updnd is two digits (upd, dnd at that instant).
TRACE_COLUMNS = (("t_ns", float), ("dt_ps", float), ("vctl_v", float), ("state", int),
                 ("lock", int), ("ren", int), ("b", int), ("g", int), ("p", int),
                 ("f_ghz", float), ("updnd", str), ("refd_ps", float), ("aen", int),
                 ("edge_seen", int), ("icp_v", float), ("v1_v", float))
BIT_COLUMNS = ("lock", "ren", "aen", "edge_seen")
BENCH_FIGURES = ("ren_edge", "ren_rises")
HANDOVER_FIGURES = ("handover_shift_ps", "handover_state", "handover_model_icp_v",
                    "handover_model_n1_v", "handover_model_vctl_v")
HANDOVER_KEYS = ("t_ps", "icp_v", "n1_v", "vctl_v", "next_edge_ps")
T_REF_PS = 4000.0


def read_bench_trace(path):
    """The full trace of a run: a list of dicts, one a reference cycle, with the keys of
    TRACE_COLUMNS (updnd split into upd and dnd). Every line must have every column, each
    a finite number of its type; time must increase."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise ModelError(f"trace {path}: {err}") from None
    rows = []
    for k, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != len(TRACE_COLUMNS):
            raise ModelError(f"trace line {k}: {len(words)} columns, {len(TRACE_COLUMNS)} expected")
        row = {}
        for (name, kind), word in zip(TRACE_COLUMNS, words):
            if name == "updnd":
                if len(word) != 2 or any(c not in "01" for c in word):
                    raise ModelError(f"trace line {k}: upd and dnd {word!r} unreadable")
                row["upd"], row["dnd"] = int(word[0]), int(word[1])
                continue
            try:
                value = kind(word)
            except ValueError:
                raise ModelError(f"trace line {k} unreadable: {line!r}") from None
            if kind is float and not math.isfinite(value):
                raise ModelError(f"trace line {k}: {name} is not finite")
            if name in BIT_COLUMNS and value not in (0, 1):
                raise ModelError(f"trace line {k}: {name} = {value}, not 0 or 1")
            row[name] = value
        if rows and row["t_ns"] <= rows[-1]["t_ns"]:
            raise ModelError(f"trace line {k}: time does not increase")
        rows.append(row)
    if not rows:
        raise ModelError(f"trace {path} is empty")
    return rows


def _finite(name, value):
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(v):
        raise ModelError(f"{name} = {value!r} is not finite")
    return v


def bench_files(folder, refs_ps, writes, rst_ps, handover=None):
    """Writes the bench's inputs into folder: refs.txt (one ref_buf rise a line, ps),
    writes.txt ("rst_ps X", then "EDGE ADDR DATA" a write) and, with a hand-over,
    handover.txt. Returns their paths (refs, writes, handover or None). The inputs are
    checked as the model checks them: rises increasing 2 to 8 ns apart; writes on rises
    1 to the last, increasing, address 0 to 15, data 0 to 255; rst_n before the rise
    ahead of the first write; a hand-over with every key, inside the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    refs = [_finite("ref_buf rise", r) for r in refs_ps]
    if len(refs) < 2:
        raise ModelError("fewer than two ref_buf rises")
    if refs[0] <= 0:
        raise ModelError("the first ref_buf rise is not after 0 ps")
    for k in range(1, len(refs)):
        if not T_REF_PS / 2 <= refs[k] - refs[k - 1] <= 2 * T_REF_PS:
            raise ModelError(f"ref_buf rise {k} comes {refs[k] - refs[k - 1]:.3f} ps after rise {k - 1}, "
                             "not 2 to 8 ns")
    rst = _finite("rst_ps", rst_ps)
    last = 0
    lines = [f"rst_ps {rst:.6f}"]
    for w in writes:
        if len(w) != 3 or not all(isinstance(x, numbers.Integral) and not isinstance(x, bool) for x in w):
            raise ModelError(f"write {w!r} is not (edge, address, data) in whole numbers")
        edge, addr, data = (int(x) for x in w)
        if not (last < edge < len(refs) and 0 <= addr <= 15 and 0 <= data <= 255):
            raise ModelError(f"write {w!r}: edge 1 to {len(refs) - 1} and increasing, address 0 to 15, "
                             "data 0 to 255")
        last = edge
        lines.append(f"{edge} {addr} {data}")
    if not 0 <= rst or (writes and not rst < refs[int(writes[0][0]) - 1]):
        raise ModelError(f"rst_n rises at {rst} ps, not from 0 to before the rise ahead of the first write")
    (folder / "refs.txt").write_text("".join(f"{r:.6f}\n" for r in refs))
    (folder / "writes.txt").write_text("\n".join(lines) + "\n")
    hv_path = None
    if handover is not None:
        missing = [k for k in HANDOVER_KEYS if k not in handover]
        if missing or set(handover) - set(HANDOVER_KEYS):
            raise ModelError(f"the hand-over needs exactly {', '.join(HANDOVER_KEYS)}")
        values = {k: _finite(k, handover[k]) for k in HANDOVER_KEYS}
        if not refs[0] < values["t_ps"] < refs[-1] or not values["next_edge_ps"] > values["t_ps"]:
            raise ModelError("the hand-over lies outside the run, or its next edge is not after it")
        hv_path = folder / "handover.txt"
        hv_path.write_text(" ".join(f"{k} {values[k]:.6f}" for k in HANDOVER_KEYS) + "\n")
    return folder / "refs.txt", folder / "writes.txt", hv_path


def bench_figures(text, handover):
    """The figures of a scenario bench run, checked: no ASSERT line, the END line with 0
    assertions, ren_edge and ren_rises (and with a hand-over its figures) present, the
    integers whole. Returns a dict."""
    asserts = [line for line in text.splitlines() if line.startswith("ASSERT")]
    if asserts:
        raise ModelError("model assertions: " + "; ".join(asserts[:5]))
    figures, assertions, _ = parse_output(text)
    if assertions != 0:
        raise ModelError(f"{assertions} model assertions failed")
    need = BENCH_FIGURES + (HANDOVER_FIGURES if handover else ())
    missing = [n for n in need if n not in figures]
    if missing:
        raise ModelError("figures missing: " + ", ".join(missing))
    for name in ("ren_edge", "ren_rises", "handover_state"):
        if name in figures:
            if figures[name] != int(figures[name]) or figures[name] < 0:
                raise ModelError(f"figure {name} = {figures[name]} is not a whole number")
            figures[name] = int(figures[name])
    return figures


def run_bench(params, chan, refs_ps, writes, rst_ps, handover=None, folder=None, exe=None):
    """Runs the model as the transistor loop bench runs the transistors (scenario bench).

    refs_ps: the ref_buf rises (ps), rise 0 first; writes: [(edge, address, data)], each
    taken by rise `edge`; rst_ps: rst_n's rise; handover: None or a dict of t_ps, icp_v,
    n1_v, vctl_v, next_edge_ps (model/README.md). The inputs are written into folder (a
    new temporary folder, removed afterwards, when None); exe is a built model (build()),
    built into the folder when None. Returns (figures, trace rows: read_bench_trace).
    Raises ModelError on a non-zero exit, an ASSERT line, a missing figure or a garbled
    trace line."""
    params = Path(params).resolve()
    if not params.is_file():
        raise ModelError(f"parameter file {params} not found")
    chan = check_channel(str(chan))
    temp = None
    if folder is None:
        temp = tempfile.mkdtemp(prefix="eclap_bench_")
        folder = temp
    folder = Path(folder)
    try:
        f_refs, f_writes, f_hv = bench_files(folder, refs_ps, writes, rst_ps, handover)
        if exe is None:
            exe = build(folder / "build")
        trace_path = folder / "trace.txt"
        if trace_path.exists():
            trace_path.unlink()
        cmd = [str(exe), f"+params={params}", f"+chan={chan}", "+scenario=bench",
               f"+refs={f_refs}", f"+writes={f_writes}", f"+trace={trace_path}"]
        if f_hv is not None:
            cmd.append(f"+handover={f_hv}")
        try:
            proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, cwd=folder)
        except OSError as err:
            raise ModelError(f"the model could not be run: {err}") from None
        (folder / "bench.log").write_text(proc.stdout)
        if proc.returncode != 0:
            raise ModelError(f"the model run exited with {proc.returncode}:\n"
                             + "\n".join(proc.stdout.splitlines()[-20:]))
        figures = bench_figures(proc.stdout, handover is not None)
        rows = read_bench_trace(trace_path)
        return figures, rows
    finally:
        if temp is not None:
            shutil.rmtree(temp, ignore_errors=True)


def check_channel(text):
    try:
        chan = int(text)
    except ValueError:
        raise ModelError(f"channel {text!r} is not a whole number") from None
    if not N_MIN <= chan <= N_MAX:
        raise ModelError(f"channel {chan} is not 20 to 28")
    return chan


def run(params, chan, build_dir=None, trace=None, scenario="basic", step_ps=0.0):
    """Builds and runs the model; returns (the output text of the run, its trace as
    read_trace gives it, or None when the run wrote none). trace: a path to keep the
    trace file at."""
    params = Path(params).resolve()
    if not params.is_file():
        raise ModelError(f"parameter file {params} not found")
    chan = check_channel(str(chan))
    temp = None
    if build_dir is None:
        temp = tempfile.mkdtemp(prefix="eclap_model_")
        build_dir = temp
    try:
        exe = build(build_dir)
        trace_path = Path(trace).resolve() if trace else Path(build_dir) / "trace.txt"
        cmd = [str(exe), f"+params={params}", f"+chan={chan}", f"+scenario={scenario}",
               f"+trace={trace_path}"]
        if step_ps:
            cmd.append(f"+step_ps={step_ps}")
        proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, cwd=build_dir)
        if proc.returncode != 0:
            raise ModelError(f"the model run exited with {proc.returncode}:\n"
                             + "\n".join(proc.stdout.splitlines()[-20:]))
        trace_rows = None
        if trace_path.is_file() and trace_path.stat().st_size > 0:
            trace_rows = read_trace(trace_path)
        return proc.stdout, trace_rows
    finally:
        if temp is not None:
            shutil.rmtree(temp, ignore_errors=True)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params")
    ap.add_argument("channel")
    ap.add_argument("--build", help="build folder (kept)")
    ap.add_argument("--trace", help="per-cycle trace file")
    ap.add_argument("--step", type=float, default=0.0,
                    help="a reference phase step (ps) after the cold start's span")
    args = ap.parse_args(argv)
    try:
        text, trace = run(args.params, args.channel, args.build, args.trace,
                          step_ps=args.step)
        for line in text.splitlines():
            if line.startswith("ASSERT "):
                print(line, file=sys.stderr)
        result = figures_of(text, trace)
        if args.step:
            events = parse_events(text)
            if "step" not in events or "step_end" not in events:
                raise ModelError("the run gave no step events")
            settle = step_settle_ns(trace, events["step"], events["step_end"], args.step)
            if settle is None:
                raise ModelError("the step response had not settled at the end of its span")
            result["step_settle_ns"] = settle
    except ModelError as err:
        print(f"run_model: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
