"""Bench loop's reference source and its codes (benches/loop.py): reference_edges and
reference_points (ref_in's edges with the start's jump and the phase step, and its PWL
points), start_fraction (the start table and its override), precharge_code and
gain_code, on known answers from loop.py's header and docstrings."""

import sys
from pathlib import Path

import numpy as np
import pytest

import loop
import spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_gain  # noqa: E402

NS, PS = 1e-9, 1e-12


# ---------------------------------------------------------------- reference_edges

def test_reference_edges_with_a_jump_and_a_step():
    # REF_START = 1 ns and T_REF = 4 ns; 100 ps later from edge 2, 30 ps more from edge 4
    edges = loop.reference_edges(6, 2, 100 * PS, 4, 30 * PS)
    want = np.array([1, 5, 9.1, 13.1, 17.13, 21.13]) * NS
    assert edges == pytest.approx(want, abs=1e-3 * PS)


def test_reference_edges_an_early_jump_and_a_step_before_it():
    # a negative jump moves the edges earlier; the step and the jump add in either order
    edges = loop.reference_edges(5, 3, -250 * PS, 1, 30 * PS)
    want = np.array([1, 5.03, 9.03, 12.78, 16.78]) * NS
    assert edges == pytest.approx(want, abs=1e-3 * PS)


def test_reference_edges_without_a_jump_or_a_step():
    edges = loop.reference_edges(4, 4, 100 * PS, 4, 30 * PS)
    assert edges == pytest.approx(np.array([1, 5, 9, 13]) * NS, abs=1e-3 * PS)
    assert np.diff(edges) == pytest.approx(np.full(3, loop.T_REF), abs=1e-3 * PS)


# ---------------------------------------------------------------- reference_points

def pwl_edges(points):
    """(rising, falling) 50 % points of a PWL given as (time, level 0 or 1)."""
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points], float)
    grid = np.arange(0, t[-1] + 0.5 * NS, 0.5 * PS)
    wave = np.interp(grid, t, v)
    return spice.crossings(grid, wave, 0.5), spice.crossings(grid, wave, 0.5, rising=False)


def test_reference_points_rise_through_each_edge_and_fall_2_ns_later():
    edges = loop.reference_edges(5, 2, 137 * PS, 3, 30 * PS)
    points = loop.reference_points(edges)
    assert points[0] == (0.0, 0)
    rises, falls = pwl_edges(points)
    assert rises == pytest.approx(edges, abs=0.01 * PS)
    # high 1.95 ns from the start of each 50 ps rise: the fall's 50 % point 2.0 ns after the rise's
    assert falls == pytest.approx(edges + 2.0 * NS, abs=0.01 * PS)
    # 50 ps edges, 0 to 1 (1 is vdd in the deck)
    first = points[1:5]
    assert [v for _, v in first] == [0, 1, 1, 0]
    assert first[1][0] - first[0][0] == pytest.approx(50 * PS, abs=1e-6 * PS)
    assert first[3][0] - first[2][0] == pytest.approx(50 * PS, abs=1e-6 * PS)
    assert first[0][0] == pytest.approx(edges[0] - 25 * PS, abs=1e-6 * PS)


def test_reference_points_keep_a_squeezed_cycle_that_still_rises_in_time():
    # edges 2.1 ns apart: the fall (ends 2.025 ns after an edge) precedes the next rise (starts 25 ps before)
    points = loop.reference_points(np.array([1, 3.1]) * NS)
    assert len(points) == 9


@pytest.mark.parametrize("edges", [
    np.array([1, 3.0]) * NS,          # 2.0 ns apart: the next rise starts before the fall ends
    np.array([5, 1]) * NS,            # out of order
    np.array([10 * PS, 4 * NS]),      # the first rise would start before time 0
])
def test_reference_points_refuse_edges_that_do_not_rise_in_time(edges):
    with pytest.raises(spice.SimulationError):
        loop.reference_points(edges)


def test_a_jump_beyond_the_fall_fails():
    # a start's jump of -2 ns leaves a 2 ns cycle, shorter than the 2.05 ns high time and fall
    with pytest.raises(spice.SimulationError):
        loop.reference_points(loop.reference_edges(4, 2, -2.0 * NS, 4, 0.0))
    assert len(loop.reference_points(loop.reference_edges(4, 2, -1.9 * NS, 4, 0.0))) == 17


# ---------------------------------------------------------------- start_fraction

@pytest.mark.parametrize("corner, n, frac", [
    ("tt", 28, +7 / 16), ("tt", 20, -5 / 16), ("ss", 28, -7 / 16),
    ("ss", 20, +3 / 16), ("ff", 28, +5 / 16), ("ff", 20, -3 / 16)])
def test_start_fraction_from_the_table(corner, n, frac):
    assert loop.start_fraction(corner, n, environ={}) == (pytest.approx(frac, abs=1e-12), "the bench's table")


def test_the_start_table_covers_both_halves():
    # each corner one start late and one early; 3/16, 5/16 and 7/16 once in each half
    for corner in ("tt", "ss", "ff"):
        assert loop.START_FRAC[(corner, 20)] * loop.START_FRAC[(corner, 28)] < 0
    late = sorted(round(16 * f) for f in loop.START_FRAC.values() if f > 0)
    early = sorted(round(-16 * f) for f in loop.START_FRAC.values() if f < 0)
    assert late == early == [3, 5, 7]


@pytest.mark.parametrize("text, frac", [("0.25", 0.25), ("-0.4375", -0.4375), (" +0.1 ", 0.1), ("-0.49", -0.49)])
def test_start_fraction_from_the_environment(text, frac):
    got, source = loop.start_fraction("tt", 28, environ={loop.START_VARIABLE: text})
    assert got == pytest.approx(frac, abs=1e-12) and source == "$ECLAP_LOOP_START"


def test_start_fraction_reads_the_process_environment(monkeypatch):
    monkeypatch.setenv(loop.START_VARIABLE, "-0.125")
    assert loop.start_fraction("ss", 20)[0] == pytest.approx(-0.125, abs=1e-12)
    monkeypatch.setenv(loop.START_VARIABLE, "  ")
    assert loop.start_fraction("ss", 20) == (pytest.approx(3 / 16, abs=1e-12), "the bench's table")
    monkeypatch.delenv(loop.START_VARIABLE)
    assert loop.start_fraction("ss", 20)[0] == pytest.approx(3 / 16, abs=1e-12)


@pytest.mark.parametrize("text", ["0.5", "-0.5", "0.75", "nan", "inf", "-inf", "x", "1/4", "7/16"])
def test_start_fraction_refuses_a_garbled_or_out_of_range_start(text):
    with pytest.raises(spice.SimulationError):
        loop.start_fraction("tt", 28, environ={loop.START_VARIABLE: text})


@pytest.mark.parametrize("corner, n", [("tt", 24), ("nocorner", 28), ("", 20), ("tt", "28"), ("TT", 28)])
def test_start_fraction_refuses_a_corner_or_channel_outside_the_table(corner, n):
    with pytest.raises(spice.SimulationError):
        loop.start_fraction(corner, n, environ={})


# ---------------------------------------------------------------- precharge_code

@pytest.mark.parametrize("v0, code", [
    (0.289, 4),      # tt, N = 28's control voltage: code 4 (201 + 20 mV x code)
    (0.201, 0), (0.501, 15), (0.361, 8),
    (0.2905, 4), (0.2915, 5),   # either side of the midpoint between codes 4 and 5 (291 mV)
    (0.10, 0), (0.65, 15),      # beyond the table: its end codes
])
def test_precharge_code_at_tt(monkeypatch, v0, code):
    monkeypatch.setattr(loop, "VDD", 0.70)
    assert loop.precharge_code(v0) == code


@pytest.mark.parametrize("vdd, v0, code", [
    (0.665, 0.318, 7),   # ss: 190.95 + 19.0 mV x code, 6.69 codes (the cell's table: 304 and 322 mV at 6 and 7)
    (0.735, 0.389, 8),   # ff: 211.05 + 21.0 mV x code, 8.47 codes (380 and 401 mV at 8 and 9)
    (0.700, 0.389, 9),   # the same level at tt: 9.4 codes
])
def test_precharge_code_scales_with_the_supply(monkeypatch, vdd, v0, code):
    monkeypatch.setattr(loop, "VDD", vdd)
    assert loop.precharge_code(v0) == code


# ---------------------------------------------------------------- gain_code

def test_gain_code_at_tt_28():
    # the header's tt, N = 28 model parameters: K_VCO 5.303 GHz/V; the typical steps, down
    # and up, 124.19 mV: dC = 5.303 / RHO x 0.12419 x 256 / 7 = 23.9, counted 24, the
    # logic's code for it
    import make_trim_pkg
    dc = round(5.303e9 / make_trim_pkg.RHO * 0.12419 * 256 / 7e9)
    assert dc == 24
    code = loop.gain_code(5.303e9, 28, step=0.12419)
    assert code == make_trim_pkg.pick(24)
    # within one code of the trim law's own choice for the local slope (trim_code)
    assert abs(code - loop_gain.trim_code(5.303e9, 28)[0]) <= 1


def test_gain_code_follows_k_vco_step_and_channel():
    # twice the K_VCO wants half the gain; a lower channel (N = 20) wants 20/28 of it; a
    # step 1.2 times larger (a corner whose bias current times R is larger) counts 1.2
    # times the dC and takes 1/1.2 of the gain
    step = 0.12419
    code = loop.gain_code(5.303e9, 28, step=step)
    double, half = loop.gain_code(2 * 5.303e9, 28, step=step), loop.gain_code(5.303e9 / 2, 28, step=step)
    assert double < code < half
    g = loop_gain.RELATIVE_GAIN
    assert g[code] / g[double] == pytest.approx(2.0, rel=0.1)
    assert g[half] / g[code] == pytest.approx(2.0, rel=0.1)
    low = loop.gain_code(5.303e9, 20, step=step)
    assert low < code
    assert g[low] / g[code] == pytest.approx(20 / 28, rel=0.1)
    big = loop.gain_code(5.303e9, 28, step=1.2 * step)
    assert big < code and g[big] / g[code] == pytest.approx(1 / 1.2, rel=0.1)


@pytest.mark.parametrize("kvco, n", [(0.0, 28), (-5.303e9, 28), (float("nan"), 28), (100e9, 28), (0.3e9, 28),
                                     (5.303e9, 0)])
def test_gain_code_refuses_a_k_vco_the_trim_cannot_take(kvco, n):
    with pytest.raises(spice.SimulationError):
        loop.gain_code(kvco, n, step=0.12419)


@pytest.mark.parametrize("step", [0.0, -0.1, float("nan"), 2.0])
def test_gain_code_refuses_a_garbled_step(step):
    with pytest.raises(spice.SimulationError):
        loop.gain_code(5.303e9, 28, step=step)
