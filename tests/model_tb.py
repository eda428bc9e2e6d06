"""Builds a test bench of one real-number block model (model/*.sv) with Verilator, for the
tests of that model; a missing Verilator or a failed build fails the test."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def build(tmp_path_factory, top, model_file, what, root=ROOT):
    """The folder holding the binary obj/TOP of tests/TOP.sv with model/eclap_model_pkg.sv and
    model_file, taken from root (the project, or a copy of its model/ with a planted bug)."""
    if shutil.which("verilator") is None:
        raise AssertionError(f"verilator is not on PATH: the {what} can't be run")
    folder = tmp_path_factory.mktemp(top)
    root = Path(root)
    # C++ unoptimised (-O0): a bench runs for microseconds, and the build is 2.4 times
    # faster (26 against 63 s for apd_tb on a shared machine)
    cmd = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "-Wno-ZERODLY", "-CFLAGS", "-O0", "--top-module", top, "--Mdir", str(folder / "obj"), "-o", top,
           str(root / "model" / "eclap_model_pkg.sv"), str(root / "model" / model_file),
           str(ROOT / "tests" / f"{top}.sv")]
    done = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder)
    assert done.returncode == 0, done.stdout[-2000:]
    return folder


_BUILT = {}


def shared(tmp_path_factory, top, model_file, what):
    """build() once a test session for each bench of the project's own model (the tests of
    several files share it)."""
    if top not in _BUILT:
        _BUILT[top] = build(tmp_path_factory, top, model_file, what)
    return _BUILT[top]
