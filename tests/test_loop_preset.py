"""Bench loop's preset (benches/loop.py, preset) on a fake ring: its band choice, its
secant steps and where they stop, and the ways it must fail.

run_copies is replaced by a fake whose ring runs at a known line of vctl in each band:
f = FA(band) + slope x (vctl - 0.35 V), with one line for the ring and its output buffer
alone (the band runs), another for the loaded pairs and a third for the single loaded
checks (the secant's runs), as the loads and the running divider move the real ring.
Its rising edges start 20 ps after ren; with den, the divider rises 30 ps after ring
edge DIV_AFTER (counted from 1) and every N ring edges after that. No ngspice runs.
"""

import numpy as np
import pytest

import loop
import spice

N = 28
TARGET = N * loop.F_REF             # 7.0 GHz
MID = 0.35                          # the middle of the control window (0.25 to 0.45 V)
DIV_AFTER = 5
GHZ, MHZ = 1e9, 1e6


def band_centre(band):
    """The light ring's frequency at 0.35 V: 10 GHz in band 0, 0.45 GHz less a band."""
    return 10 * GHZ - 0.45 * GHZ * band


class Ring:
    """The fake ring: a line of vctl per band and per kind of run, and the runs it was asked for."""

    def __init__(self, light_slope=5 * GHZ, loaded_shift=0.0, loaded_slope=4.5 * GHZ, check_shift=0.0,
                 check_slope=None, check=None, centre=band_centre, divider=True):
        self.light_slope, self.loaded_shift, self.loaded_slope = light_slope, loaded_shift, loaded_slope
        self.check_shift = check_shift
        self.check_slope = loaded_slope if check_slope is None else check_slope
        self.check = check            # a function (vctl, band, run number) in place of the check line
        self.centre, self.divider = centre, divider
        self.stages, self.checks, self.copies = [], [], {}

    def frequency(self, stage, vctl, band):
        if stage == "bands":
            return self.centre(band) + self.light_slope * (vctl - MID)
        if stage == "loaded":
            return self.centre(band) + self.loaded_shift + self.loaded_slope * (vctl - MID)
        if self.check is not None:
            return self.check(vctl, band, len(self.checks))
        return self.centre(band) + self.loaded_shift + self.check_shift + self.check_slope * (vctl - MID)

    def __call__(self, folder, head, stage, copies, n, t_stop, t_ren=None, den_time=None, light=False):
        t_ren = loop.T_REN if t_ren is None else t_ren
        kind = stage if stage in ("bands", "loaded") else "check"
        assert light == (kind == "bands") and n == N
        self.stages.append(stage)
        self.copies[stage] = list(copies)
        out = []
        for vctl, band in copies:
            f = self.frequency(kind, vctl, band)
            if kind == "check":
                self.checks.append((vctl, band, f))
            edges = 20e-12 + np.arange(0, max(f, 0) * (t_stop - t_ren)) / f if f > 0 else np.array([])
            edges = edges[edges < t_stop - t_ren]
            divs = np.array([])
            if den_time is not None and self.divider and edges.size >= DIV_AFTER:
                divs = edges[DIV_AFTER - 1::n] + 30e-12
            out.append((edges, divs))
        return out


@pytest.fixture
def fake(monkeypatch, tmp_path):
    def install(ring):
        monkeypatch.setattr(loop, "run_copies", ring)
        return ring
    return install


def run_preset(ring, fake, tmp_path):
    fake(ring)
    return loop.preset(tmp_path, "* head\n", N, loop.T_SETTLE)


def light_vctl(band):
    return MID + (TARGET - band_centre(band)) / (5 * GHZ)


def test_the_light_ranking():
    # band 7 needs 0.38 V and band 6 0.29 V: the two nearest the middle, band 7 the nearer
    assert light_vctl(7) == pytest.approx(0.38, abs=1e-9)
    assert light_vctl(6) == pytest.approx(0.29, abs=1e-9)
    assert light_vctl(8) == pytest.approx(0.47, abs=1e-9)


def test_the_loaded_pair_keeps_the_nearer_band(fake, tmp_path):
    ring = Ring()
    band, v0, edges, trigger, den_rel, slope = run_preset(ring, fake, tmp_path)
    # loaded: band 7 at 0.35 + 0.15 / 4.5 = 0.3833 V (0.033 from the middle), band 6 at 0.2833 V (0.067)
    assert band == 7
    assert v0 == pytest.approx(MID + 0.15 / 4.5, abs=1e-9)
    assert ring.stages == ["bands", "loaded", "check"]
    # every band at both ends of the window alone; then the two candidates loaded, nearer first
    assert ring.copies["bands"] == [(v, b) for b in range(loop.BANDS) for v in (loop.VCTL_LO, loop.VCTL_HI)]
    assert ring.copies["loaded"] == [(0.25, 7), (0.45, 7), (0.25, 6), (0.45, 6)]
    assert ring.copies["check"] == [(pytest.approx(v0, abs=1e-12), 7)]
    # K_VCO: the loaded pair's chord
    assert slope == pytest.approx(4.5 * GHZ, rel=1e-9)
    period = (edges[-1] - edges[loop.STEADY_SKIP]) / (edges.size - 1 - loop.STEADY_SKIP)
    assert 1 / period == pytest.approx(TARGET, rel=1e-9)
    assert trigger == DIV_AFTER - 1 and den_rel == 0.0


def test_the_loaded_pair_can_overturn_the_light_ranking(fake, tmp_path):
    # loaded 0.25 GHz slower: band 7 would need 0.3833 + 0.0556 = 0.4389 V (0.089 from the
    # middle), band 6 0.2833 + 0.0556 = 0.3389 V (0.011): band 6, though band 7 led alone
    ring = Ring(loaded_shift=-0.25 * GHZ)
    band, v0, *_ = run_preset(ring, fake, tmp_path)
    assert band == 6
    assert v0 == pytest.approx(MID + (TARGET - band_centre(6) + 0.25 * GHZ) / (4.5 * GHZ), abs=1e-9)
    assert ring.stages == ["bands", "loaded", "check"]


def test_the_secant_takes_up_an_offset_in_one_step(fake, tmp_path):
    # the check runs 20 MHz fast (2.9e-3): one step at the loaded slope lands on the line
    ring = Ring(check_shift=20 * MHZ)
    band, v0, edges, _, _, slope = run_preset(ring, fake, tmp_path)
    assert band == 7
    exact = MID + (TARGET - band_centre(7) - 20 * MHZ) / (4.5 * GHZ)
    assert v0 == pytest.approx(exact, abs=1e-9)
    assert v0 < MID + 0.15 / 4.5                 # fast: the control voltage goes down
    assert ring.stages == ["bands", "loaded", "check", "check2"]
    assert abs(ring.checks[-1][2] / TARGET - 1) < 1e-9
    assert slope == pytest.approx(4.5 * GHZ, rel=1e-6)


def test_the_secant_goes_up_for_a_slow_ring(fake, tmp_path):
    ring = Ring(check_shift=-20 * MHZ)
    band, v0, *_ = run_preset(ring, fake, tmp_path)
    assert v0 == pytest.approx(MID + (TARGET - band_centre(7) + 20 * MHZ) / (4.5 * GHZ), abs=1e-9)
    assert v0 > MID + 0.15 / 4.5
    assert ring.stages == ["bands", "loaded", "check", "check2"]


def test_the_secant_learns_the_check_slope(fake, tmp_path):
    # the checks' line is 0.6 as steep as the loaded pair's: the first step falls short, the
    # second, at the secant's slope, lands; the slope returned (K_VCO) is the checks'
    ring = Ring(check_shift=20 * MHZ, check_slope=2.7 * GHZ)
    band, v0, edges, _, _, slope = run_preset(ring, fake, tmp_path)
    assert v0 == pytest.approx(MID + (TARGET - band_centre(7) - 20 * MHZ) / (2.7 * GHZ), abs=1e-9)
    assert ring.stages == ["bands", "loaded", "check", "check2", "check3"]
    assert slope == pytest.approx(2.7 * GHZ, rel=1e-6)
    assert abs(ring.checks[-1][2] / TARGET - 1) < 1e-9


@pytest.mark.parametrize("shift, runs", [(1.0 * MHZ, 1), (-1.0 * MHZ, 1), (2.0 * MHZ, 2), (-2.0 * MHZ, 2)])
def test_the_secant_stops_at_its_tolerance(fake, tmp_path, shift, runs):
    # 1 MHz is 1.43e-4 of 7 GHz, inside PRESET_TOL (2e-4): no step; 2 MHz (2.86e-4) takes one
    ring = Ring(check_shift=shift)
    band, v0, *_ = run_preset(ring, fake, tmp_path)
    assert len(ring.checks) == runs
    error = ring.checks[-1][2] / TARGET - 1
    assert abs(error) <= loop.PRESET_TOL
    v_est = MID + 0.15 / 4.5
    if runs == 1:
        assert v0 == pytest.approx(v_est, abs=1e-12)
        assert error == pytest.approx(shift / TARGET, rel=1e-6)
    else:
        assert v0 == pytest.approx(v_est - shift / (4.5 * GHZ), abs=1e-9)


def test_a_ring_that_never_comes_near_the_channel_fails(fake, tmp_path):
    # the checks run 10 % fast whatever vctl does: PRESET_STEPS steps, then a failure
    ring = Ring(check=lambda vctl, band, k: TARGET * 1.10)
    with pytest.raises(spice.SimulationError, match="the preset ring runs at"):
        run_preset(ring, fake, tmp_path)
    assert len(ring.checks) == 1 + loop.PRESET_STEPS
    # the steps went down (the ring fast) and stopped at the window's edge less 50 mV
    assert [v for v, _, _ in ring.checks] == sorted([v for v, _, _ in ring.checks], reverse=True)
    assert min(v for v, _, _ in ring.checks) == pytest.approx(loop.VCTL_LO - 0.05, abs=1e-12)


def test_a_ring_that_wanders_fails(fake, tmp_path):
    # every check 0.6 % off the channel, its sign alternating: the secant never settles
    ring = Ring(check=lambda vctl, band, k: TARGET * (1 + (0.006 if k % 2 == 0 else -0.006)))
    with pytest.raises(spice.SimulationError, match="the preset ring runs at"):
        run_preset(ring, fake, tmp_path)
    assert len(ring.checks) == 1 + loop.PRESET_STEPS


@pytest.mark.parametrize("error, fails", [(0.004, False), (-0.004, False), (0.006, True), (-0.006, True)])
def test_outside_the_tolerance_the_preset_fails_beyond_half_a_percent(fake, tmp_path, error, fails):
    # The header: secant steps toward PRESET_TOL, at most PRESET_STEPS, and the preset
    # fails beyond 0.5 %; a ring left between the two is handed to the loop as it is.
    ring = Ring(check=lambda vctl, band, k: TARGET * (1 + error))
    if fails:
        with pytest.raises(spice.SimulationError, match="the preset ring runs at"):
            run_preset(ring, fake, tmp_path)
    else:
        run_preset(ring, fake, tmp_path)
    assert len(ring.checks) == 1 + loop.PRESET_STEPS


def test_no_band_inside_the_window_fails(fake, tmp_path):
    # every band 3 GHz slower: alone, band 0 reaches 7 GHz at 0.35 V and band 1 at 0.44 V, but
    # loaded 1.5 GHz slower they need 0.68 and 0.78 V, beyond the window's 0.50 V
    ring = Ring(centre=lambda band: max(band_centre(band) - 3 * GHZ, 1.5 * GHZ), loaded_shift=-1.5 * GHZ)
    with pytest.raises(spice.SimulationError, match="no band reaches"):
        run_preset(ring, fake, tmp_path)
    assert ring.stages == ["bands", "loaded"]


def test_a_channel_above_every_band_fails(fake, tmp_path):
    ring = Ring(centre=lambda band: 5 * GHZ - 0.1 * GHZ * band)
    with pytest.raises(spice.SimulationError, match="no band reaches"):
        run_preset(ring, fake, tmp_path)


def test_slow_bands_are_left_out(fake, tmp_path):
    # bands 13 to 15 below 2.8 GHz (too few edges in the band run) are skipped, not fatal
    ring = Ring(centre=lambda band: band_centre(band) if band < 13 else 1.5 * GHZ)
    band, *_ = run_preset(ring, fake, tmp_path)
    assert band == 7


def test_a_band_that_runs_after_a_slow_one_fails(fake, tmp_path):
    # band 10 too slow, band 11 running: the bands are not ordered
    ring = Ring(centre=lambda band: 2.0 * GHZ if band == 10 else band_centre(band))
    with pytest.raises(spice.SimulationError, match="not ordered"):
        run_preset(ring, fake, tmp_path)


def test_a_ring_that_does_not_run_fails(fake, tmp_path):
    ring = Ring(centre=lambda band: 0.0 if band == 3 else band_centre(band), light_slope=0.0)
    with pytest.raises(spice.SimulationError, match="does not run"):
        run_preset(ring, fake, tmp_path)


def test_a_divider_that_never_rises_fails(fake, tmp_path):
    ring = Ring(divider=False)
    with pytest.raises(spice.SimulationError, match="divider gave no rising edge"):
        run_preset(ring, fake, tmp_path)


def test_max_step_is_the_n20_period_share_above_0c_at_every_channel(monkeypatch):
    """Above 0 C one 50.37th of the 5.0 GHz period (3.971 ps) at N = 20 and at N = 28 alike;
    below 0 C one 50.37th of the 7.0 GHz period over sqrt(2) (2.005 ps)."""
    monkeypatch.setattr(loop, "TEMP", 25.0)
    assert loop.max_step(20) == pytest.approx(3.9706e-12, rel=1e-4)
    assert loop.max_step(28) == pytest.approx(3.9706e-12, rel=1e-4)
    assert loop.max_step(np.int64(24)) == loop.max_step(20)
    monkeypatch.setattr(loop, "TEMP", -40.0)
    assert loop.max_step(20) == pytest.approx(2.0054e-12, rel=1e-4)
    assert loop.max_step(28) == pytest.approx(2.0054e-12, rel=1e-4)


@pytest.mark.parametrize("bad", [19, 29, 28.0, "28", None, True])
def test_max_step_refuses_a_channel_that_is_not_one(monkeypatch, bad):
    monkeypatch.setattr(loop, "TEMP", 25.0)
    with pytest.raises(spice.SimulationError):
        loop.max_step(bad)
