"""Tests of the operating-point study's inputs (benches/detpump_point.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import detpump_point  # noqa: E402
import spice          # noqa: E402


def test_the_point_from_the_command_line():
    assert detpump_point.parse_point("18", "0.30") == (18, 0.30)
    assert detpump_point.parse_point("8", "0.35") == (8, 0.35)


@pytest.mark.parametrize("code, vctl", [("x", "0.3"), ("8", "v"), ("8.5", "0.3"), ("40", "0.3"), ("8", "0.6"),
                                        ("", "0.3")])
def test_a_garbled_point_fails(code, vctl):
    with pytest.raises(spice.SimulationError):
        detpump_point.parse_point(code, vctl)


def test_a_missing_run_folder_or_a_wrong_count_of_words_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        detpump_point.main(["x", str(tmp_path / "none"), "8", "0.3", str(tmp_path / "out")])
    with pytest.raises(spice.SimulationError):
        detpump_point.main(["x", str(tmp_path / "none"), "8"])
