"""Tests of the mismatch-budget study's draw (benches/detpump_share.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import detpump_share  # noqa: E402
import mismatch       # noqa: E402
import spice          # noqa: E402


def draws(next_function, paths, seed=3):
    draw = mismatch.Draw(seed, 0.012)
    values = [next_function(draw, p) for p in paths]
    return values, draw.record


PATHS = ["ibias.Nm1", "pump.Nmp_a", "pac.xdi1.Nm2", "pump.Nmn_a", "wingen.Nn1"]


def test_kept_blocks_draw_the_bench_offsets_and_the_rest_zero():
    full, _ = draws(mismatch.Draw.next, PATHS)
    kept, record = draws(detpump_share.kept_draw({"pump"}), PATHS)
    assert kept[1] == full[1] and kept[3] == full[3] and full[1] != 0
    assert kept[0] == kept[2] == kept[4] == 0.0
    assert [p for p, _ in record] == PATHS and record[0][1] == 0.0 and record[1][1] == full[1]


def test_the_kept_offsets_are_the_bench_offsets_whichever_block_comes_first():
    full, _ = draws(mismatch.Draw.next, PATHS)
    kept, _ = draws(detpump_share.kept_draw({"wingen", "pac"}), PATHS)
    assert kept[2] == full[2] and kept[4] == full[4]
    assert np.count_nonzero(kept) == 2


def test_blocks_are_checked():
    assert detpump_share.parse_blocks("Pump, pac") == {"pump", "pac"}
    for bad in ("", "pump,ring", "nokit"):
        with pytest.raises(spice.SimulationError):
            detpump_share.parse_blocks(bad)


def test_supply_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.temp -40\n.param vdd=0.735\n")
    assert detpump_share.header_vdd(header) == "0.735"
    header.write_text("* ff\n.temp -40\n")
    with pytest.raises(spice.SimulationError):
        detpump_share.header_vdd(header)


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        detpump_share.main(["x", str(tmp_path / "none"), "pump", str(tmp_path / "out")])


def test_device_patterns_keep_only_their_devices():
    paths = ["pump.Ntp1", "pump.Nmp_a", "pump.Ntn2", "pac.Nt1"]
    full, _ = draws(mismatch.Draw.next, paths)
    kept, _ = draws(detpump_share.kept_draw({"pump.nt*"}), paths)
    assert kept == [full[0], 0.0, full[2], 0.0]
    assert detpump_share.parse_blocks("pump.nt*,pac") == {"pump.nt*", "pac"}
    with pytest.raises(spice.SimulationError):
        detpump_share.parse_blocks("ring.n*")


def test_the_corner_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include x\n.param vdd=0.665\n")
    assert detpump_share.header_corner(header) == "ss"
    header.write_text("* ff chan=28.0\n.param vdd=0.735\n")
    assert detpump_share.header_corner(header) == "ff"
    for text in ("* nokit\n", ".param vdd=0.7\n", ""):
        header.write_text(text)
        with pytest.raises(spice.SimulationError):
            detpump_share.header_corner(header)


def test_the_study_environment(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* ss\n.param vdd=0.665\n")
    (run / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    detpump_share.study_environment(run, tmp_path / "out")
    import os
    assert os.environ["SIGNOFF_CORNER"] == "ss" and os.environ["SIGNOFF_VDD"] == "0.665"
    assert (tmp_path / "out").is_dir()
    (run / "cells.spice").unlink()
    with pytest.raises(spice.SimulationError):
        detpump_share.study_environment(run, tmp_path / "out2")
