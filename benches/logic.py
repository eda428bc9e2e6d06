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
    a reference phase step, standby and wake (no band search), the register block,
    a loss of lock (a 2 % step of the ring's frequency) and its relock, a start with
    CTRL.bypass and the calibration's codes forced (no band search, no trim), a
    band forced through OVR, and standby asked for during a calibration (wake then
    calibrates again);
  - scenario calerr for the set whose bands do not reach 7.0 GHz, at channel 28:
    cal_err set and the codes left safe;
  - a garbled parameter file, which the model must refuse.
Each check of a run prints `CHECK name PASS|FAIL detail`; every check of EXPECTED
must appear in its run (a run that ends early fails the checks it did not reach).
The settling checks are made here from each run's trace and events, with
model/run_model.py's own code: cold start at most 10 us and relock at most 1.5 us
(the specification's), and at most 1.5 us to within 10 ps after the phase step.
Printed: one line for each failed check (`failed: CASE/CHECK detail`), the cold-start
and relock times of every run (`info:` lines, model figures), then
`failures = N`, the row's figure (0 to pass). The bench exits non-zero only when it
can't run at all (no build folder); every failure it can name is counted instead.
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
        "repaired_apd"]
CHANNELS = [20, 24, 28]
CALERR_SET, CALERR_CHAN = "unreachable", 28
GARBLED = "garbled"          # written by this bench into its folder
COLD_MAX_US = 10.0           # the specification's cold start with band search
RELOCK_MAX_US = 1.5          # the specification's relock from standby
STEP_MAX_US = 1.5            # settling after the 20 ps reference phase step (this bench's bound)

# The checks that each scenario must print.
EXPECTED = {
    "full": ["reset_outputs_safe", "band_nearest", "gain_code", "prechg_code",
             "locked_aid_off", "locked_status", "phase_step_keeps_lock",
             "standby_outputs", "wake_no_band_search",
             "reg_id", "reg_band", "reg_gain", "reg_status", "reg_chan_range",
             "lol_detected", "lol_relock", "lol_sticky", "lol_clear", "bypass_start",
             "override_band", "override_release", "standby_in_calibration",
             "wake_recalibrates", "den_in_step", "model_assertions"],
    "calerr": ["reset_outputs_safe", "calerr_flagged", "calerr_codes_safe",
               "calerr_vctl_held", "den_in_step", "model_assertions"],
}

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
            failed.append((name, f"{cmd[0]} is not on PATH"))
            continue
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


def _num(figures, name):
    return f"{figures[name]:.3f}" if name in figures else "none"


def _int(figures, name):
    return int(figures[name]) if name in figures else "none"


def run_case(exe, folder, params, chan, scenario, trace=None):
    cmd = [str(exe), f"+params={params}", f"+chan={chan}", f"+scenario={scenario}"]
    if trace is not None:
        cmd.append(f"+trace={trace}")
    proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          cwd=folder)
    return proc.returncode, proc.stdout


def timing_checks(text, trace_path):
    """The settling checks of a full run, from its trace and events: the specification's
    cold start (at most COLD_MAX_US) and relock (RELOCK_MAX_US), and the settling after
    the reference phase step (STEP_MAX_US). Returns (figures, failures)."""
    failed = []
    figures = {}
    try:
        trace = run_model.read_trace(trace_path)
        events = run_model.parse_events(text)
        figures = run_model.settling(events, trace)
    except run_model.ModelError as err:
        return figures, [("settling", str(err))]
    if figures["coldstart_us"] > COLD_MAX_US:
        failed.append(("cold_start_time", f"{figures['coldstart_us']:.3f} us"))
    if figures["relock_us"] > RELOCK_MAX_US:
        failed.append(("relock_time", f"{figures['relock_us']:.3f} us"))
    if "step" not in events or "step_end" not in events:
        failed.append(("phase_step_settles", "no step events"))
    else:
        ts = run_model.settle_ns(trace, events["step"], events["step_end"])
        if ts is None or (ts - events["step"]) / 1000.0 > STEP_MAX_US:
            failed.append(("phase_step_settles", "not within 10 ps" if ts is None else
                           f"{(ts - events['step']) / 1000.0:.3f} us"))
        else:
            figures["step_us"] = (ts - events["step"]) / 1000.0
    return figures, failed


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("logic: no run folder ($SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    folder = folder.resolve()
    failed = []   # (case, check, detail)
    start = time.time()

    for name, detail in tool_checks(folder):
        failed.append(("rtl", name, detail))

    try:
        exe = run_model.build(folder / "model")
    except run_model.ModelError as err:
        failed.append(("model", "build", str(err).splitlines()[0]))
        exe = None

    if exe is not None:
        cases = [(s, n, "full") for s in SETS for n in CHANNELS]
        cases.append((CALERR_SET, CALERR_CHAN, "calerr"))
        for pset, chan, scenario in cases:
            case = f"{pset}/{chan}"
            params = ROOT / "tests" / "cases" / f"{pset}.params"
            if not params.is_file():
                failed.append((case, "params", f"{params} missing"))
                continue
            trace = folder / f"{pset}_{chan}.trace"
            rc, text = run_case(exe, folder, params, chan, scenario, trace)
            (folder / f"{pset}_{chan}.log").write_text(text)
            if rc != 0:
                failed.append((case, "run_exit", f"exit {rc}"))
            for check, detail in parse_checks(text, scenario):
                failed.append((case, check, detail))
            try:
                figures, _, _ = run_model.parse_output(text)
            except run_model.ModelError:
                figures = {}
            if scenario == "full":
                timing, tfail = timing_checks(text, trace)
                figures.update(timing)
                for check, detail in tfail:
                    failed.append((case, check, detail))
                print(f"info: {case}: coldstart_us {_num(figures, 'coldstart_us')}, "
                      f"relock_us {_num(figures, 'relock_us')}, step_us "
                      f"{_num(figures, 'step_us')}, band "
                      f"{_int(figures, 'band')}, gain {_int(figures, 'gain')}, "
                      f"prechg {_int(figures, 'prechg')} (model, {pset})")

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

    for case, check, detail in failed:
        print(f"failed: {case}/{check} {detail}")
    print(f"info: bench logic took {time.time() - start:.0f} s")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
