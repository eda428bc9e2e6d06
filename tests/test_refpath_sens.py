"""Known answers for the sensitivity tools of the reference path (benches/refpath_sens.py)."""

import math

import pytest

import refpath_sens as rp

CELL = """* a made-up block
.subckt blk a y vdd vss
* Nx a comment line that looks like a device
Nn1 y a vss vss nmos_rvt l=20n nfin=2
Np1 y a vdd vdd pmos_rvt l=20n nfin=2 m=4
C1 y vss {cwire}
.ends blk
"""


def test_parametrize_gives_each_device_its_parameter():
    text, names = rp.parametrize(CELL, "blk")
    assert names == ["dv_blk_nn1", "dv_blk_np1"]
    assert "Nn1 y a vss vss nmos_rvt l=20n nfin=2 delvtrand={dv_blk_nn1}" in text
    assert "nfin=2 m=4 delvtrand={dv_blk_np1}" in text
    assert "C1 y vss {cwire}\n" in text
    assert "* Nx a comment line that looks like a device\n" in text


def test_parametrize_refuses_existing_offset_twice_named_and_empty():
    with pytest.raises(ValueError):
        rp.parametrize(CELL.replace("nfin=2\n", "nfin=2 delvtrand=1m\n", 1), "blk")
    with pytest.raises(ValueError):
        rp.parametrize(CELL.replace("Np1 ", "Nn1 "), "blk")
    with pytest.raises(ValueError):
        rp.parametrize(".subckt blk a\nR1 a 0 1k\n.ends\n", "blk")


def test_sigma_root_sum_of_squares_and_shares():
    # 0.1 and 0.2 ps per mV (100 and 200 ps per V) at 12 mV: 1.2 and 2.4 ps
    total, share = rp.sigma({"a": 100.0, "b": -200.0}, 0.012)
    assert total == pytest.approx(math.hypot(1.2, 2.4))
    assert share["a"] == pytest.approx(0.2)
    assert share["b"] == pytest.approx(0.8)
    total, share = rp.sigma({"b": -200.0, "a": 100.0}, 0.012)
    assert share["b"] == pytest.approx(0.8)


def test_parse_rows_reads_and_rejects_garbled():
    rows = rp.parse_rows("junk\nROW nominal 107.5 93.0 1027.5\nROW dv_x 108.0 93.5 1020\n")
    assert rows["nominal"] == (107.5, 93.0, 1027.5)
    assert rows["dv_x"][2] == 1020.0
    with pytest.raises(ValueError):
        rp.parse_rows("ROW nominal 107.5 93.0\n")
    with pytest.raises(ValueError):
        rp.parse_rows("ROW nominal 107.5 nan 1.0\n")
    with pytest.raises(ValueError):
        rp.parse_rows("ROW nominal 107.5 abc 1.0\n")


def test_apd_gain_and_offset_known_answers():
    import apd_sens
    nom = (40.0, 42.0, -1.0)
    # the ring 5 ps later: dn 5 ps shorter, up unchanged: gain 1
    assert apd_sens.detector_gain(nom, (40.0, 37.0, 4.0)) == pytest.approx(1.0)
    # gain 2: up - dn moves 10 ps for 5 ps
    assert apd_sens.detector_gain(nom, (45.0, 37.0, 4.0)) == pytest.approx(2.0)
    # up 0.6 ps longer at 12 mV, gain 2: +0.025 ps a mV (as if the ring were late)
    assert apd_sens.offset_per_mv(nom, (40.6, 42.0, -1.0), 2.0, 0.012) == pytest.approx(0.025)
    assert apd_sens.offset_per_mv(nom, (40.0, 42.6, -1.0), 2.0, 0.012) == pytest.approx(-0.025)


def test_apd_gain_rejects_a_dead_or_reversed_detector():
    import apd_sens
    nom = (40.0, 42.0, -1.0)
    with pytest.raises(ValueError):
        apd_sens.detector_gain(nom, (40.0, 42.0, 4.0))
    with pytest.raises(ValueError):
        apd_sens.detector_gain(nom, (40.0, 47.0, 4.0))
    with pytest.raises(ValueError):
        apd_sens.detector_gain(nom, (40.0, 37.0, -1.0))


def test_check_log_rejects_a_failed_analysis():
    rp.check_log("Circuit: x\nROW nominal 1 2 3\n")
    with pytest.raises(ValueError):
        rp.check_log("doAnalyses: TRAN:  Timestep too small\nROW nominal 0 0 0\n")
    with pytest.raises(ValueError):
        rp.check_log("Transient solution failed -\n")
