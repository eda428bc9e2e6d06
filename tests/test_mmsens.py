"""Known answers for the mismatch sensitivity decks' figures (benches/mmsens.py)."""

import pytest

import mmsens
import spice

PAC_LOG = """NOM vp=0.35 vn=0.35 vr=0.28 kpac_mv_ps=0.002
DEV pac.Nub dvpn_mv=-1.0
DEV pac.Ncpn dvpn_mv=0.5
"""
PUMP_LOG = """NOM inet0=1e-10
NOM gm_s=1e-05
DEV pump.Nmp dinet_a=-2e-08
DEV pump.Nmn dinet_a=2e-08
DEV pump.Nb0 dinet_a=0
"""


def test_pac_known_answer_and_sign():
    vp, vr, k, shifts = mmsens.parse_pac(PAC_LOG)
    assert (vp, vr, k) == pytest.approx((0.35, 0.28, 2.0))
    got = dict(shifts)
    # +2 mV of |Vth| on the up half's leg: VP - VN falls 1 mV, i.e. 0.25 ps a mV; the
    # loop settles with a longer up pulse, a positive shift
    assert got["pac.Nub"] == pytest.approx(0.25)
    assert got["pac.Ncpn"] == pytest.approx(-0.125)


def test_pac_rss_counts_both_halves():
    _, _, _, shifts = mmsens.parse_pac(PAC_LOG)
    assert mmsens.rss(shifts, both_halves=True) == pytest.approx((2 * (0.25 ** 2 + 0.125 ** 2)) ** 0.5)
    assert mmsens.rss(shifts) == pytest.approx((0.25 ** 2 + 0.125 ** 2) ** 0.5)


def test_pump_known_answer_and_sign():
    i0, gm, shifts = mmsens.parse_pump(PUMP_LOG, 2.0)
    got = dict(shifts)
    # dI = -20 nA for 2 mV: -10 nA a mV over g_m K_PAC = 10 uS x 2 mV/ps = 20 nA/ps
    assert got["pump.Nmp"] == pytest.approx(0.5)
    assert got["pump.Nmn"] == pytest.approx(-0.5)
    assert got["pump.Nb0"] == 0
    assert mmsens.rss(shifts) == pytest.approx(2 ** 0.5 * 0.5)


def test_missing_or_garbled_input_fails():
    with pytest.raises(spice.SimulationError):
        mmsens.parse_pac("DEV pac.Nub dvpn_mv=-1.0\n")
    with pytest.raises(spice.SimulationError):
        mmsens.parse_pac("NOM vp=0.35 vn=0.35 vr=0.28 kpac_mv_ps=0.002\n")
    with pytest.raises(spice.SimulationError):
        mmsens.parse_pac(PAC_LOG.replace("dvpn_mv=-1.0", "dvpn_mv="))
    with pytest.raises(spice.SimulationError):
        mmsens.parse_pump(PUMP_LOG.replace("NOM gm_s=1e-05\n", ""), 2.0)
    with pytest.raises(spice.SimulationError):
        mmsens.parse_pump(PUMP_LOG.replace("dinet_a=-2e-08", "dinet_a=nan"), 2.0)
    with pytest.raises(spice.SimulationError):
        mmsens.parse_pump(PUMP_LOG, 0.0)


def test_deck_gives_each_device_its_own_offset(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ibias en vbn vbp vdd vss\n.ends ibias\n"
                     ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\nNM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=3\n.ends\n"
                     ".subckt INVx2_ASAP7_75t_R VSS VDD A Y\nNM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=3\n.ends\n"
                     "* pac\n")
    src = tmp_path / "src" / "analog"
    src.mkdir(parents=True)
    (src / "pac.sp").write_text(".subckt pac up dn rst_pac g0 g1 g2 g3 g4 vbp vp vn vdd vss\n.ends pac\n")
    (src / "pump.sp").write_text(".subckt pump vp vn pul pulb icp vbn vdd vss\n"
                                 "Nmpa xp vp vss vss nmos_lvt l=700n nfin=1\n"
                                 "Nmpb xp vp vss vss nmos_lvt l=700n nfin=1\n.ends pump\n")
    deck = mmsens.write_deck(cells, tmp_path / "src", "ss", "pump", tmp_path, 8, 0.37).read_text()
    assert "Nmpa xp vp vss vss nmos_lvt l=700n nfin=1 delvtrand={-d_pump_nmpa}" in deck
    assert "delvtrand={-d_pump_nmpb}" in deck
    assert "7nm_SS.pm" in deck and ".temp 125" in deck and "rscale=1.15" in deck
    assert "alterparam d_pump_nmpa=0.002" in deck


def test_kit_cells_without_pac_marker_fail(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ibias en vbn vbp vdd vss\n.ends ibias\n")
    with pytest.raises(spice.SimulationError):
        mmsens.kit_part(cells)
