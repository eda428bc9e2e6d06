"""Bench logic: the self-checking bench of Eclap's logic, its loops closed around the
real-number model.

Run by signoff (command bench `logic`, no_corners): it starts in the project's root
and works in $SIGNOFF_DIR (or the folder given as its argument). It builds from
source there, every time:
  1. the RTL alone, linted by Verilator (-Wall) and synthesised by Yosys (read_slang,
     synth -top eclap_ctrl), and the d_cosim wrapper linted;
  2. the model with the RTL (model/eclap_model_top.sv, as model/run_model.py builds it),
then runs the model, one run a case:
  - scenario full for every parameter set of SETS at channels 20, 24 and 28: reset,
    cold start with band search and gain trim, lock, the logic's choices against the
    model's own truths (band nearest the channel, gain code, kept precharge code),
    a 20 ps reference phase step, then bench loop's 30 ps step, tracked in lock (no
    lol, no realign, no re-arm, ren and den high throughout), then a step past the
    aid path's dead zone (20 ps beyond its nearer side from the locked phase error:
    at least one cycle with an aid pulse, no restart, ren and den high throughout,
    lock and within 10 ps at the end, tracked or re-armed), standby and wake (no
    band search), the register block, a loss of lock (a 2 % step of the ring's
    frequency: lol and a re-arm, with no restart and ren and den high until the
    relock) and its relock, a stopped divider in lock (the count test:
    lol and a restart before the aid pump goes on) and its relock, a stopped
    divider in an ordinary acquisition after that restart (the stall test: a
    restart within DIV_STALL + 3 cycles) and its relock, the KCNT,
    realign, LOCK_WIN and PRE_ACQ registers, a start with CTRL.bypass and forced codes
    (the calibration's band, the gain and precharge codes next to the calibration's;
    no band search, no trim, ring and divider stopped until S_RESTART ends, the codes
    those of the *_SET registers) with short PRE_ACQ and LOCK_WIN, a bypass start with
    CTRL.hold from the locked control voltage (pen low from the start to lock, vctl
    not moved by the precharge, PRE_SET four codes away), a band, a gain code and a
    precharge code each forced through OVR (b, g and p registers: the forced code one
    ref_buf edge after the OVR write, no code change off a ref_buf rising edge), and
    standby asked for during a calibration started with a shorter PRE_TIME (wake then
    calibrates again with the default);
  - scenario calerr for the set whose bands do not reach 7.0 GHz, at channel 28
    (cause: no precharge code reaches the channel), and for a copy of the nominal
    set whose ring does not tune (written here: every band's frequency the same at
    every control voltage; cause: dC below KCNT_MIN): cal_err set, the codes left
    safe, and the way out of S_ERR by a CHAN write;
  - scenario acqmax (nominal set, channel 24): pulses injected into the logic's upd
    input every 16 cycles from the first acquisition on: S_ERR after ACQ_MAX cycles,
    then out by CTRL.recal to a lock;
  - scenario realign (nominal set, channel 24): a pulse injected every cycle: S_ERR
    once REALIGN_MAX realigns are spent, then out by a CHAN write to a lock;
  - scenario lolcount (nominal set, channel 24): after the cold start's lock, pulses
    injected in lock until a loss of lock (the persistence test), then none until the
    relock; then lock held, REALIGNS one less after each 256-cycle window of it (the
    decay), until it reads 0; then two losses and a lock with pulses injected in 7 of
    every 16 cycles (below the persistence test's 8): no re-arm, and REALIGNS decays to
    0 all the same; then losses again
    and again: each a re-arm with ring and divider running, counted as an event, and
    the loss after REALIGN_MAX is S_ERR (from S_LOCK, lol and cal_err set); then out
    by a CHAN write to a lock;
  - in scenarios calerr, acqmax, realign and lolcount, standby asked for in S_ERR:
    pen low (the precharge off), S_ERR and cal_err kept, and pen high again without it;
  - in every scenario, REALIGNS checked in every cycle against the events (S_REALIGN
    entries and re-arms from S_LOCK) since the latest acquisition began after
    S_RESTART, less one for each FREQ_WIN window of lock with the div count exact;
  - a garbled parameter file, which the model must refuse.
Each check of a run prints `CHECK name PASS|FAIL detail`; every check of EXPECTED
must appear in its run (a run that ends early fails the checks it did not reach).
The settling figures are computed here from each run's trace and events, with
model/run_model.py's own code, and printed; they are not judged here (the rows
cold_start and relock judge bench model's figures of the same name, signoff's work).
The phase step's check asks only that the phase error be back within 10 ps before
the end of the 3 us watched after the step (the model's span, eclap_model_top.sv).
Printed: one line for each failed check (`failed: CASE/CHECK detail`); for every full
run an `info:` line with its cold-start, relock and step times, codes and the
realigns of each acquisition at its lock (cold start, wake, loss of lock, stopped
divider, bypass start, bypass start with hold, recalibration), and `coldstart_us = X`
and `relock_us = X` lines (model figures, one a run, judged by no row of this bench);
the realigns of every other run; then
`failures = N`, the row's figure (0 to pass). The bench exits non-zero, with no
`failures` line, when it can't run: a tool missing, the model's build failed, a
run crashed (a non-zero exit or no END line) or a parameter set is missing.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402

SETS = ["tt_nominal", "ss_slow", "ff_fast", "low_kvco", "high_kvco", "coarse_bands",
        "repaired_apd", "bench_tt28", "bench_ss28", "bench_ff28"]
CHANNELS = [20, 24, 28]
CALERR_SET, CALERR_CHAN = "unreachable", 28
FLAT = "flat_ring"           # written by this bench into its folder (cause kcnt)
GARBLED = "garbled"          # written by this bench into its folder
INJECT_SET, INJECT_CHAN = "tt_nominal", 24
ACQUISITIONS = ["cold", "wake", "lol", "divstop", "bypass", "hold", "recal"]   # realigns_<name> of a full run

# The checks that each scenario must print.
EXPECTED = {
    "full": ["reset_outputs_safe", "band_nearest", "gain_code", "prechg_code",
             "locked_aid_off", "locked_status", "phase_step_keeps_lock", "phase_step_captured",
             "phase_step_past_dead_zone",
             "standby_outputs", "wake_no_band_search",
             "reg_id", "reg_band", "reg_gain", "reg_status", "reg_chan_range",
             "reg_kcnt", "reg_realign", "reg_timing_defaults",
             "lol_detected", "lol_relock", "lol_sticky", "lol_clear", "lol_div_stopped",
             "acq_div_stopped",
             "bypass_start",
             "bypass_stopped", "bypass_codes", "bypass_hold",
             "reg_timing_short", "override_band", "override_release", "override_gain",
             "override_pre", "codes_registered", "standby_in_calibration", "pre_time",
             "wake_recalibrates", "den_in_step", "aen_after_div", "model_assertions"],
    "calerr": ["reset_outputs_safe", "calerr_flagged", "calerr_cause", "calerr_codes_safe",
               "calerr_vctl_held", "err_standby", "err_exit", "den_in_step", "aen_after_div",
               "model_assertions"],
    "acqmax": ["reset_outputs_safe", "injected_no_lock", "acqmax_flagged", "calerr_codes_safe",
               "calerr_vctl_held", "err_standby", "err_exit", "den_in_step", "aen_after_div",
               "model_assertions"],
    "realign": ["reset_outputs_safe", "injected_no_lock", "realign_bound", "calerr_codes_safe",
                "calerr_vctl_held", "err_standby", "err_exit", "den_in_step", "aen_after_div",
                "model_assertions"],
    "lolcount": ["reset_outputs_safe", "realigns_cleared", "realigns_decay_pulsed",
                 "lol_cycles_bound", "calerr_codes_safe",
                 "calerr_vctl_held", "err_standby", "err_exit", "den_in_step", "aen_after_div",
                 "model_assertions"],
}
# Every scenario but basic checks that REALIGNS counts every event (S_REALIGN, re-arm from
# lock) since the latest acquisition began after S_RESTART, less the decay's windows of lock.
for _names in EXPECTED.values():
    _names.insert(_names.index("model_assertions"), "realigns_counted")


class BenchError(RuntimeError):
    """The bench could not run: a tool missing, a failed build, a crashed run, a
    missing parameter set."""

CHECK_LINE = re.compile(r"^CHECK (\w+) (PASS|FAIL) ?(.*)$")


def parse_checks(text, scenario):
    """The failed checks of one run's output: a list of (name, detail).

    A check that failed, a check of EXPECTED[scenario] that is missing, a check
    printed twice, and a run with no END line (a crash) are each a failure."""
    if scenario not in EXPECTED:
        raise ValueError(f"unknown scenario {scenario!r}")
    seen = {}
    failed = []
    has_end = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("END "):
            has_end = True
        if not line.startswith("CHECK"):
            continue
        m = CHECK_LINE.match(line)
        if not m:
            failed.append(("unreadable_check_line", line))
            continue
        name, verdict, detail = m.groups()
        if name in seen:
            failed.append((name, "printed twice"))
            continue
        seen[name] = verdict
        if verdict == "FAIL":
            failed.append((name, detail))
    for name in EXPECTED[scenario]:
        if name not in seen:
            failed.append((name, "not reached: the run ended before this check"))
    if not has_end:
        failed.append(("run_end", "the run ended without its END line"))
    return failed


def tool_checks(folder):
    """Lint and synthesis of the RTL: a list of (name, detail) failures."""
    failed = []
    rtl = [str(ROOT / "rtl" / f) for f in run_model.RTL]
    cosim = str(ROOT / "rtl" / "eclap_ctrl_cosim.sv")
    for name, cmd in [
        ("rtl_lint", ["verilator", "--lint-only", "-Wall", "--top-module", "eclap_ctrl"] + rtl),
        ("cosim_lint", ["verilator", "--lint-only", "-Wall", "--top-module", "eclap_ctrl_cosim"]
         + rtl + [cosim]),
        ("rtl_synthesis", ["yosys", "-q", "-l", str(folder / "yosys.log"), "-p",
                           f"read_slang --top eclap_ctrl {' '.join(rtl)}; synth -top eclap_ctrl; "
                           "select -assert-none t:$dlatch t:$_DLATCH_*_"]),
    ]:
        if shutil.which(cmd[0]) is None:
            raise BenchError(f"{name}: {cmd[0]} is not on PATH")
        proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              cwd=ROOT)
        (folder / f"{name}.log").write_text(proc.stdout)
        if proc.returncode != 0:
            tail = " | ".join(proc.stdout.strip().splitlines()[-3:])
            failed.append((name, f"exit {proc.returncode}: {tail}"))
    return failed


def write_garbled(folder):
    """A copy of the nominal set with one value garbled and one name missing."""
    lines = (ROOT / "tests" / "cases" / "tt_nominal.params").read_text().splitlines()
    out = []
    for line in lines:
        if line.startswith("r1_ohm "):
            out.append("r1_ohm 16.5k")           # not a number in SI form
        elif line.startswith("c3_f "):
            continue                             # a required name missing
        else:
            out.append(line)
    path = folder / f"{GARBLED}.params"
    path.write_text("\n".join(out) + "\n")
    return path


def write_flat(folder):
    """A copy of the nominal set whose ring does not tune: in every band the frequency
    at every control voltage is the band's at the table's middle point."""
    lines = (ROOT / "tests" / "cases" / "tt_nominal.params").read_text().splitlines()
    values = {}
    points = None
    for line in lines:
        parts = line.split()
        if len(parts) == 2 and parts[0] == "ring_points":
            points = int(parts[1])
        if len(parts) == 2:
            values[parts[0]] = parts[1]
    if points is None:
        raise BenchError("tt_nominal.params has no ring_points")
    mid = points // 2
    out = []
    for line in lines:
        m = re.match(r"^ring_f_hz_(\d+)_(\d+)\s", line)
        if m:
            key = f"ring_f_hz_{m.group(1)}_{mid}"
            if key not in values:
                raise BenchError(f"tt_nominal.params has no {key}")
            out.append(f"ring_f_hz_{m.group(1)}_{m.group(2)} {values[key]}")
        else:
            out.append(line)
    path = folder / f"{FLAT}.params"
    path.write_text("\n".join(out) + "\n")
    return path


def _num(figures, name):
    return f"{figures[name]:.3f}" if name in figures else "none"


def _int(figures, name):
    return int(figures[name]) if name in figures else "none"


def run_case(exe, folder, params, chan, scenario, trace=None, extra=()):
    cmd = [str(exe), f"+params={params}", f"+chan={chan}", f"+scenario={scenario}"]
    cmd += list(extra)
    if trace is not None:
        cmd.append(f"+trace={trace}")
    proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          cwd=folder)
    return proc.returncode, proc.stdout


def timing_checks(text, trace_path):
    """The settling figures of a full run, from its trace and events: cold start and
    relock (model/run_model.py's settling), and the settling after the reference
    phase step, which must be back within 10 ps before the end of its watched span.
    No limit of the specification is judged here. Returns (figures, failures)."""
    failed = []
    figures = {}
    try:
        trace = run_model.read_trace(trace_path)
        events = run_model.parse_events(text)
        figures = run_model.settling(events, trace)
    except run_model.ModelError as err:
        return figures, [("settling", str(err))]
    if "step" not in events or "step_end" not in events:
        failed.append(("phase_step_settles", "no step events"))
    else:
        ts = run_model.settle_ns(trace, events["step"], events["step_end"])
        if ts is None:
            failed.append(("phase_step_settles", "not within 10 ps at the end of its span"))
        else:
            figures["step_us"] = (ts - events["step"]) / 1000.0
    return figures, failed


REALIGN_FIG = re.compile(r"^FIG realigns_(\w+) = (\d+)\s*$")


def realigns_of(text):
    """The realigns of each acquisition of a run (FIG realigns_NAME lines), in order:
    a list of (name, count)."""
    out = []
    for line in text.splitlines():
        m = REALIGN_FIG.match(line.strip())
        if m:
            out.append((m.group(1), int(m.group(2))))
    return out


def ended(text):
    """A run that printed its END line (one that did not is a crash)."""
    return any(line.startswith("END ") for line in text.splitlines())


def cases_of(folder):
    """Every run: (case name, parameter file, channel, scenario, extra plusargs)."""
    cases = []
    for pset in SETS:
        for chan in CHANNELS:
            cases.append((f"{pset}/{chan}", ROOT / "tests" / "cases" / f"{pset}.params", chan,
                          "full", ()))
    cases.append((f"{CALERR_SET}/{CALERR_CHAN}", ROOT / "tests" / "cases" /
                  f"{CALERR_SET}.params", CALERR_CHAN, "calerr", ("+expect_err=reach",)))
    cases.append((f"{FLAT}/{INJECT_CHAN}", write_flat(folder), INJECT_CHAN, "calerr",
                  ("+expect_err=kcnt",)))
    for scenario in ("acqmax", "realign", "lolcount"):
        cases.append((f"{INJECT_SET}/{INJECT_CHAN}/{scenario}", ROOT / "tests" / "cases" /
                      f"{INJECT_SET}.params", INJECT_CHAN, scenario, ()))
    return cases


def run_all(folder):
    """Builds and runs everything; returns the failures [(case, check, detail)].
    Raises BenchError when something can't run."""
    failed = []   # (case, check, detail)
    for name, detail in tool_checks(folder):
        failed.append(("rtl", name, detail))

    try:
        exe = run_model.build(folder / "model")
    except run_model.ModelError as err:
        raise BenchError(f"model build: {str(err).splitlines()[0]}") from err

    cases = cases_of(folder)
    for case, params, chan, scenario, extra in cases:
        if not params.is_file():
            raise BenchError(f"{case}: {params} missing")
    for case, params, chan, scenario, extra in cases:
        stem = case.replace("/", "_")
        trace = folder / f"{stem}.trace"
        rc, text = run_case(exe, folder, params, chan, scenario, trace, extra)
        (folder / f"{stem}.log").write_text(text)
        if rc != 0 or not ended(text):
            raise BenchError(f"{case}: the model run crashed (exit {rc}, "
                             f"{'an' if ended(text) else 'no'} END line; {stem}.log)")
        for check, detail in parse_checks(text, scenario):
            failed.append((case, check, detail))
        realigns = realigns_of(text)
        shown = (", ".join(f"{name} {count}" for name, count in realigns) or
                 "none (no acquisition)")
        if scenario != "full":
            print(f"info: {case}: scenario {scenario}, realigns {shown} (model)")
            continue
        try:
            figures, _, _ = run_model.parse_output(text)
        except run_model.ModelError:
            figures = {}
        timing, tfail = timing_checks(text, trace)
        figures.update(timing)
        for check, detail in tfail:
            failed.append((case, check, detail))
        names = [name for name, _ in realigns]
        if names != ACQUISITIONS:
            failed.append((case, "realigns_shown", f"acquisitions {names}, expected "
                                                   f"{ACQUISITIONS}"))
        print(f"info: {case}: coldstart_us {_num(figures, 'coldstart_us')}, "
              f"relock_us {_num(figures, 'relock_us')}, step_us "
              f"{_num(figures, 'step_us')}, band "
              f"{_int(figures, 'band')}, gain {_int(figures, 'gain')}, "
              f"prechg {_int(figures, 'prechg')}, realigns {shown} (model, {pset_of(case)})")
        for name in ("coldstart_us", "relock_us"):
            if name in figures:
                print(f"{name} = {figures[name]:.3f}")

    # a garbled parameter file must be refused: assertions, and no figure
    rc, text = run_case(exe, folder, write_garbled(folder), 28, "basic")
    (folder / "garbled.log").write_text(text)
    try:
        figures, assertions, _ = run_model.parse_output(text)
        refused = assertions >= 2 and not figures.get("coldstart_us")
    except run_model.ModelError:
        refused = False
    if not refused:
        failed.append(("garbled", "params_refused",
                       "a garbled and incomplete parameter file was not refused"))
    return failed


def pset_of(case):
    return case.split("/")[0]


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("logic: no run folder ($SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    folder = folder.resolve()
    start = time.time()
    try:
        failed = run_all(folder)
    except BenchError as err:
        print(f"logic: can't run: {err}", file=sys.stderr)
        return 1
    for case, check, detail in failed:
        print(f"failed: {case}/{check} {detail}")
    print(f"info: bench logic took {time.time() - start:.0f} s")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
