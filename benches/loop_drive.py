"""Bench loop's closed-loop run, driven reference cycle by reference cycle: the reference
phase step once the loop has locked, and the run's end once it has settled again.

    python3 benches/loop_drive.py CONFIG.json

benches/loop.py writes the deck (loop_deck with driven=True) and CONFIG.json in the run
folder and starts this script there, beside its own model stage; the script runs the
deck in ngspice's shared library (libngspice, the same ngspice as `ngspice -b`), in
one thread, and stops the transient at a set time in every reference cycle (`stop when
time > T`, then `resume`), where it reads the probes that it needs and decides:

- The step. The deck's reference (ref_s) is ref_a + sel x (ref_b - ref_a), where ref_a
  is the reference without the step and ref_b the same edges STEP (30 ps) later, and
  sel a DC source at 0 V. At CHECK_AT (3 ns) after ref_in's rising edge of cycle k
  (counted from the first paired refd edge, 0), when ref_a and ref_b are both low, the
  script judges cycle k: the last PRE_SPAN cycles (to k), the span that the bench
  judges before the step, all within STEP_WORST_PS (7 ps) of the lock point and the
  ring's frequency within 1e-4 of N x 250 MHz (loop_measure.judge, the bench's own
  judge, at the lock point that the bench's model stage measured), with the logic's
  lock up and aen low (the aid pump off). The lock point comes in the file LOCK,
  which bench loop writes when its model stage ends; the script first needs it at
  cycle FIRST_CHECK (the aid path's pull-in and a judged span) and waits for it
  there. When the tests hold, or at cycle STEP_LAST whatever they show, it sets sel
  to 1: every reference edge from cycle k + 1 on comes STEP later, and the step's
  cycle is k + 1. The lock window is 10 ps; the step waits for 7, so that the main
  loop's slow tail after the aid path's hand-over (signoff/pending,
  loop-handover-tail) has turned back well inside it (the tail in CI's run of commit
  9a7de8c: beyond 7 ps for 35 to 38 cycles at tt and ff, N = 28). It does not wait
  for the step's cycle of the sampled loop model's counts as well: in that run, which
  did, the real-number model still did not settle at ss, N = 28, and the wait put the
  step at cycle 61 at ss, N = 20, where a run without it put it at 26 (the runs of
  the first form in docs/failures/ci-slow-machine.md).
- The end. From the step's cycle on, at the same point of each cycle, the last SPAN
  cycles within 10 ps of the lock point and the frequency within 1e-4 (the
  judge): the run has settled and holds lock. It then ends END_EXTRA (3) cycles later
  (CYCLES = k + END_EXTRA from the first paired edge, whatever they show), or at the
  step's cycle + POST_LAST if it never settles: the KCNT_HI read of the last cycles
  needs the bus to move to KCNT_HI midway through a cycle that has not begun (the
  address bits' DC sources, loop_logic.bus_sources, set at that point), and the run's
  last time is the static deck's for that count, t_refd1 + CYCLES T_REF + STEP +
  0.5 ns.
The run is bounded by those counts (its deck's .tran reaches the longest such run).
The script writes the probes (wrdata, as the static deck does), the log of ngspice
(LOG: its output lines, less the shared library's stdout/stderr tags), and RESULT
(JSON: the step's cycle and the reason, the run's cycles, its last time, the KCNT_HI
edge, each cycle's check). Anything that stops the transient before a time asked for,
a probe or lock point that is not a number, or LOCK holding an error, exits non-zero
with the reason in RESULT and on stderr.

The start-up file: the shared library reads a .spiceinit in the folder but not the one
that signoff points ngspice at ($SPICE_USERINIT_DIR/.spiceinit), so the script gives
that file's lines to ngspice as commands before the deck, where the folder holds none;
with neither, it fails.
"""

import ctypes
import ctypes.util
import json
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_logic  # noqa: E402
import loop_measure  # noqa: E402
import spice  # noqa: E402

CHECK_AT = 3.0e-9          # s after ref_in's rising edge: ref_a and ref_b are both low then
STEP_WORST_PS = 7.0        # the step waits until every judged cycle lies within this of the lock point
END_EXTRA = 3              # cycles after the end's check to the run's end (the KCNT_HI read)
LOCK_POLL = 2.0            # s between looks for the lock point's file, while the model stage runs


class DriveError(Exception):
    pass


def cycle_offsets(time, ring, ref_buf, refd, vdd, t_refd1, t_ref, cycles):
    """The offsets of reference cycles 0 .. cycles - 1 (from the first paired refd edge at
    t_refd1), as bench loop's analysis takes them: the nearest ring edge to each
    ref_buf edge plus refd's delay after ref_buf in the run (its median over the first
    five refd edges), ring minus ref_buf (s). Returns (ring edges, centre, edges,
    offsets), edges and offsets of length `cycles` with NaN where a cycle has no
    offset (the ring stopped about it)."""
    ring_e = loop_measure.rising_edges(time, ring, vdd)
    rb = loop_measure.rising_edges(time, ref_buf, vdd)
    rb = rb[rb > t_refd1 - 0.5 * t_ref]
    rd = loop_measure.rising_edges(time, refd, vdd)
    rd = rd[rd > t_refd1 - 0.5 * t_ref]
    if rb.size < 1 or rd.size < 5:
        raise DriveError("fewer than five refd edges after the first paired one")
    centre = loop_measure.refd_centre(rb, rd)
    first = t_refd1 - centre
    if abs(rb[0] - first) > 0.25 * t_ref:
        raise DriveError("the first ref_buf edge is not the first paired refd edge's")
    edges = np.full(cycles, np.nan)
    offs = np.full(cycles, np.nan)
    if ring_e.size >= 2:
        try:
            used, off = loop_measure.offsets(ring_e, rb, centre)
        except spice.SimulationError:
            used, off = np.array([]), np.array([])
        index = np.rint((used - first) / t_ref).astype(int)
        keep = (index >= 0) & (index < cycles)
        edges[index[keep]], offs[index[keep]] = used[keep], off[keep]
    return ring_e, centre, edges, offs


def window_judged(ring_e, edges, offs, lock_point, n, last, count):
    """The judge over cycles last - count + 1 .. last: None if one of them has no offset
    or lies before cycle 0, else loop_measure.judge's figures."""
    first = last - count + 1
    if first < 0 or last >= edges.size:
        return None
    e, o = edges[first:last + 1], offs[first:last + 1]
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(o))):
        return None
    return loop_measure.judge(ring_e, e, o, lock_point, n, 0, count)


def step_ready(judged, logic_locked, aid_on, worst_ps=STEP_WORST_PS):
    """The step's test on a window judged before it (window_judged's figures or None)."""
    return bool(judged is not None and judged["locked"] and judged["worst_ps"] <= worst_ps
                and logic_locked and not aid_on)


def end_ready(judged):
    """The end's test on the window judged after the step."""
    return bool(judged is not None and judged["locked"])


def run_end(t_refd1, cycles, t_ref, step):
    """The run's last time for a run of `cycles` cycles (the static deck's t_stop)."""
    return t_refd1 + cycles * t_ref + step + 0.5e-9


def tail_edge(ref_in, t_stop, t_ref):
    """The reference edge index (ref_in's, counted from REF_START) from which the bus
    reads KCNT_HI, as the static deck places it: the first edge at or after
    t_stop - 1.5 T_REF."""
    return int(np.searchsorted(np.asarray(ref_in, dtype=float), t_stop - 1.5 * t_ref))


def startup_lines(folder, environ=os.environ):
    """The start-up file's command lines for the shared library ([] where the folder
    holds its own .spiceinit, which the library reads itself)."""
    if (Path(folder) / ".spiceinit").is_file():
        return []
    where = environ.get("SPICE_USERINIT_DIR")
    path = Path(where) / ".spiceinit" if where else None
    if path is None or not path.is_file():
        raise DriveError("no start-up file: neither .spiceinit in the folder nor $SPICE_USERINIT_DIR/.spiceinit")
    return [line.strip() for line in path.read_text().splitlines()
            if line.strip() and not line.strip().startswith("*")]


class _Vector(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


class Shared:
    """ngspice's shared library, one circuit, commands in this thread."""

    _TEXT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    _EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                             ctypes.c_void_p)
    _BG = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

    def __init__(self, log):
        name = ctypes.util.find_library("ngspice")
        if not name:
            raise DriveError("ngspice's shared library (libngspice) is not installed")
        self.lib = ctypes.CDLL(name)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.log = log
        self.exited = None
        self._callbacks = (self._TEXT(self._text), self._TEXT(self._status), self._EXIT(self._exit),
                           self._BG(self._bg))
        c = self._callbacks
        if self.lib.ngSpice_Init(c[0], c[1], c[2], None, None, c[3], None) != 0:
            raise DriveError("ngspice's shared library did not start")

    def _text(self, text, ident, user):
        line = text.decode(errors="replace")
        for tag in ("stdout ", "stderr "):
            if line.startswith(tag):
                line = line[len(tag):]
                break
        self.log.write(line + "\n")
        self.log.flush()
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, immediate, quit_, ident, user):
        self.exited = int(status)
        return 0

    def _bg(self, running, ident, user):
        return 0

    def command(self, text):
        if self.exited is not None:
            raise DriveError(f"ngspice has exited (status {self.exited}); see the log")
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise DriveError(f"ngspice refused the command {text!r}")

    def vector(self, name):
        """A copy of the current plot's vector `name`."""
        pointer = self.lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise DriveError(f"the run has no vector {name}")
        vec = pointer.contents
        if vec.v_length < 1 or not vec.v_realdata:
            raise DriveError(f"the vector {name} is empty")
        return np.ctypeslib.as_array(vec.v_realdata, shape=(vec.v_length,)).copy()

    def now(self):
        return float(self.vector("time")[-1])


def vector_name(probe):
    """The plot's vector of a probe: v(x) is x, i(vsrc) is vsrc#branch."""
    if probe.startswith("v(") and probe.endswith(")"):
        return probe[2:-1]
    if probe.startswith("i(") and probe.endswith(")"):
        return probe[2:-1] + "#branch"
    raise DriveError(f"a probe {probe!r} that is neither v() nor i()")


def wait_lock_point(path, parent):
    """The lock point (s from refd's centre) from the file that bench loop writes when
    its model stage ends."""
    while not path.is_file():
        if os.getppid() != parent:
            raise DriveError("bench loop ended before its model stage gave the lock point")
        clock.sleep(LOCK_POLL)
    content = json.loads(path.read_text())
    if "error" in content:
        raise DriveError(f"the model stage gave no lock point: {content['error']}")
    value = content.get("lock_offset") if isinstance(content, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise DriveError(f"the lock point {value!r} is not a number")
    return float(value)


def drive(config):
    folder = Path(config["folder"])
    os.chdir(folder)
    parent = os.getppid()
    t_ref, vdd, n, step = config["t_ref"], config["vdd"], config["n"], config["step"]
    t_refd1, first = config["t_refd1"], config["first"]
    ref_in = np.asarray(config["ref_in"], dtype=float)          # ref_a's rising edges, from REF_START
    ref_buf_delay = config["ref_buf_delay"]
    pre_span, span = config["pre_span"], config["span"]
    step_last, post_last = config["step_last"], config["post_last"]
    result = {"checks": []}
    with open(config["log"], "w") as log:
        ng = Shared(log)
        for line in startup_lines(folder):
            ng.command(line)
        ng.command(f"source {config['deck']}")
        began = clock.time()
        started = False

        def run_to(t):
            nonlocal started
            ng.command("delete all")
            ng.command(f"stop when time > {t:.9e}")
            ng.command("resume" if started else "run")
            started = True
            reached = ng.now()
            if not reached >= t:
                raise DriveError(f"the transient stopped at {reached * 1e9:.4f} ns, before {t * 1e9:.4f} ns")
            return reached

        lock_point = None
        step_cycle = None
        k = 0
        stepped = 0.0
        while True:
            t_check = ref_in[first + k] + stepped + CHECK_AT
            now = run_to(t_check)
            record = {"cycle": k, "t_ns": now * 1e9}
            ahead = step_cycle is None
            count = pre_span if ahead else span
            if k >= config["first_check"] and k + 1 >= count and (ahead or k - count + 1 >= step_cycle):
                if lock_point is None:
                    lock_point = wait_lock_point(folder / config["lock"], parent)
                t = ng.vector("time")
                ring_e, centre, edges, offs = cycle_offsets(
                    t, ng.vector(vector_name(config["ring"])), ng.vector(vector_name(config["ref_buf"])),
                    ng.vector(vector_name(config["refd"])), vdd, t_refd1, t_ref, k + 1)
                judged = window_judged(ring_e, edges, offs, centre + lock_point, n, k, count)
                record["dev_ps"] = (None if not np.isfinite(offs[k])
                                    else float(offs[k] - centre - lock_point) * 1e12)
                if ahead:
                    locked = float(ng.vector(vector_name(config["lock_flag"]))[-1]) > vdd / 2
                    aid = float(ng.vector(vector_name(config["aen"]))[-1]) > vdd / 2
                    ready = step_ready(judged, locked, aid)
                    record.update(logic_lock=int(locked), aen=int(aid), ready=int(ready))
                else:
                    ready = end_ready(judged)
                    record["ready"] = int(ready)
                if judged is not None:
                    record["worst_ps"] = judged["worst_ps"]
            else:
                ready = False
            result["checks"].append(record)
            print("drive: " + ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                                        for key, value in record.items()), file=sys.stderr, flush=True)
            if ahead and (ready or k >= step_last):
                ng.command(f"alter {config['select']} dc=1")
                step_cycle, stepped = k + 1, step
                result["step_cycle"] = step_cycle
                result["step_reason"] = "judged" if ready else f"bound (cycle {step_last})"
                print(f"drive: the step from cycle {step_cycle} ({result['step_reason']})", file=sys.stderr,
                      flush=True)
            elif not ahead and (ready or k >= step_cycle + post_last):
                cycles = k + END_EXTRA
                result["end_reason"] = "judged" if ready else f"bound (step + {post_last})"
                break
            k += 1
        t_stop = run_end(t_refd1, cycles, t_ref, step)
        ref = ref_in + np.where(np.arange(ref_in.size) >= first + step_cycle, step, 0.0)   # as run, stepped
        tail_from = tail_edge(ref, t_stop, t_ref)
        t_tail = loop_logic.bus_mid(ref + ref_buf_delay, tail_from - 1) - config["bus_edge"] / 2
        if not t_tail > ng.now():
            raise DriveError("the KCNT_HI read's bus edge lies before the run's end was chosen")
        run_to(t_tail)
        for name, value in config["tail"]:
            ng.command(f"alter {name} dc={value:.6f}")
        run_to(t_stop)
        ng.command("set wr_singlescale")
        ng.command("set wr_vecnames")
        ng.command("option numdgt=12")
        ng.command(f"wrdata {config['data']} {' '.join(config['probes'])}")
        result.update(cycles=cycles, t_stop=t_stop, tail_from=tail_from, seconds=clock.time() - began)
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 benches/loop_drive.py CONFIG.json", file=sys.stderr)
        return 2
    config_path = Path(argv[1]).resolve()
    try:
        config = json.loads(config_path.read_text())
        out = Path(config["folder"]) / config["result"]
    except (OSError, ValueError, KeyError) as error:
        print(f"drive: the configuration {config_path}: {error}", file=sys.stderr)
        return 2
    try:
        result = drive(config)
    except (DriveError, spice.SimulationError, OSError, KeyError, ValueError) as error:
        out.write_text(json.dumps({"error": str(error)}))
        print(f"drive: {error}", file=sys.stderr)
        return 1
    out.write_text(json.dumps(result))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
