"""Builds a test bench of one real-number block model (model/*.sv) with Verilator, for the
tests of that model; a missing Verilator or a failed build fails the test."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def build(tmp_path_factory, top, model_file, what):
    """The folder holding the binary obj/TOP of tests/TOP.sv with model/eclap_model_pkg.sv and model_file."""
    if shutil.which("verilator") is None:
        raise AssertionError(f"verilator is not on PATH: the {what} can't be run")
    folder = tmp_path_factory.mktemp(top)
    cmd = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "-Wno-ZERODLY", "--top-module", top, "--Mdir", str(folder / "obj"), "-o", top,
           str(ROOT / "model" / "eclap_model_pkg.sv"), str(ROOT / "model" / model_file),
           str(ROOT / "tests" / f"{top}.sv")]
    done = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder)
    assert done.returncode == 0, done.stdout[-2000:]
    return folder
