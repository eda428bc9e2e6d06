"""Planted bugs (tests/faults/*.patch, each a deliberate test bug): applied with `patch -p1`
to a copy of model/ and rtl/, built and run, each must make the model's assertion fire,
so that the assertion is shown able to catch the slip it is there for; the project's own
files, built and run alike, must not.

- aid-creator-not-exclusive: the dead-zone creator's sides without their exclusive parts
  (upd from up2 alone, dnd from dn2 alone): both outputs rise in one cycle, ASSERT
  both_sides (model/aid_model.sv, driven by tests/aid_tb.sv);
- apd-pump-pulse-late: the main pump's pulse a reference period late: still running at
  the next refd edge, ASSERT both_sides (model/apd_pump_model.sv, tests/apd_tb.sv).
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

import model_tb

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
BASE = ROOT / "tests" / "cases" / "tt_nominal.params"
# the aid path of tests/test_aid_model.py: the creator's delays (38.0 and 41.4 ps) below
# the PFD's reset width (46.7 ps)
AID = {"dead_zone_s": "39.7e-12", "pfd_offset_s": "1.7e-12", "pfd_rst_s": "46.7e-12"}
CASES = {
    "aid-creator-not-exclusive.patch": ("aid_tb", "aid_model.sv"),
    "apd-pump-pulse-late.patch": ("apd_tb", "apd_pump_model.sv"),
}


def params(folder):
    text = BASE.read_text()
    for name, value in AID.items():
        text = re.sub(rf"(?m)^{name} .*\n", "", text)
        text += f"{name} {value}\n"
    path = folder / "fault.params"
    path.write_text(text)
    return path


def patched_copy(folder, name):
    """model/ and rtl/ copied into folder with the patch applied; the patch must apply."""
    shutil.copytree(ROOT / "model", folder / "model")
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    if shutil.which("patch") is None:
        raise AssertionError("patch is not on PATH: the planted bug can't be applied")
    done = subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULTS / name)], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, done.stdout
    return folder


def run(build, top, pfile, folder):
    if top == "aid_tb":
        data = folder / "offsets.txt"
        data.write_text("0.0\n5.0\n-5.0\n45.0\n-45.0\n")
        args = [f"+offsets={data}"]
    else:
        data = folder / "rows.txt"
        data.write_text("10.0 16 7.0 1\n-10.0 16 7.0 1\n10.0 16 7.0 1\n")
        args = [f"+rows={data}"]
    out = subprocess.run([str(build / "obj" / top), f"+params={pfile}", *args], stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, cwd=folder)
    assert out.returncode == 0, out.stdout[-2000:]
    m = re.search(r"(?m)^END assertions = (\d+)", out.stdout)
    assert m, out.stdout[-2000:]
    return int(m.group(1)), out.stdout


def test_each_patch_says_it_is_a_deliberate_test_bug():
    patches = sorted(FAULTS.glob("*.patch"))
    assert {p.name for p in patches} == set(CASES)
    for p in patches:
        assert p.read_text().splitlines()[0].startswith("Deliberate test bug"), p.name


@pytest.mark.parametrize("name", sorted(CASES))
def test_planted_bug_fires_both_sides(tmp_path_factory, name):
    top, model_file = CASES[name]
    copy = patched_copy(tmp_path_factory.mktemp("fault"), name)
    assert (copy / "model" / model_file).read_text() != (ROOT / "model" / model_file).read_text()
    build = model_tb.build(tmp_path_factory, top, model_file, f"{name}'s copy", root=copy)
    end, text = run(build, top, params(build), build)
    assert end >= 1 and "ASSERT both_sides" in text, text[-2000:]
    # the project's own model, the same bench and inputs: no assertion
    own = model_tb.shared(tmp_path_factory, top, model_file, "the model")
    end, text = run(own, top, params(own), own)
    assert end == 0 and "ASSERT" not in text, text[-2000:]


def test_a_patch_that_does_not_apply_fails(tmp_path):
    bad = tmp_path / "stale.patch"
    text = (FAULTS / "apd-pump-pulse-late.patch").read_text().replace("    pb = pa + chps", "    pb = pb + chps")
    bad.write_text(text)
    shutil.copytree(ROOT / "model", tmp_path / "model")
    done = subprocess.run(["patch", "-p1", "--batch", "--dry-run", "-i", str(bad)], cwd=tmp_path,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode != 0
