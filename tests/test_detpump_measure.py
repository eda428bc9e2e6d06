"""Known answers for the detector-and-pump bench's figures (benches/detpump_measure.py)."""

import numpy as np
import pytest

import detpump_measure as dm
import spice

VDD = 0.7
STEP = 0.5e-12


def trapezoid(time, starts, widths, rise=10e-12):
    """0 to VDD pulses: each rises (half swing at its start) and falls width later."""
    volts = np.zeros_like(time)
    for start, width in zip(starts, widths):
        up = np.clip((time - (start - rise / 2)) / rise, 0, 1)
        down = np.clip((time - (start + width - rise / 2)) / rise, 0, 1)
        volts = np.maximum(volts, (up - down) * VDD)
    return volts


def waves(offset, q_net, td=1.04e-9, t_refd=1.0e-9, leak=0.0):
    """refd at t_refd, the ring offset later (and a ring cycle before it), pul from
    t_refd + 0.3 ns for td, a meter current of a source pulse and a sink pulse
    during pul whose difference is q_net, and a leak current throughout."""
    time = np.arange(0, 6e-9, STEP)
    refd = trapezoid(time, [t_refd], [2e-9])
    rise = t_refd + offset
    ring = trapezoid(time, [rise - dm.RING_PERIOD, rise], [dm.RING_PERIOD / 2] * 2)
    pul = trapezoid(time, [t_refd + 0.3e-9], [td])
    on = (time >= t_refd + 0.35e-9) & (time < t_refd + 0.35e-9 + 0.8e-9)
    meter = np.where(on, q_net / 0.8e-9, 0.0) + leak
    return time, refd, ring, pul, meter


def test_a_known_offset_charge_and_pulse_width():
    time, refd, ring, pul, meter = waves(12e-12, 50e-18)
    f = dm.cycle_figures(time, refd, ring, pul, meter, VDD, 1.0e-9, full=True)
    assert f["t_refd"] == pytest.approx(1.0e-9, abs=0.05e-12)
    # ring minus refd: a late ring is positive (a swapped sign gives -12 ps)
    assert f["offset"] == pytest.approx(12e-12, abs=0.05e-12)
    assert f["charge"] == pytest.approx(50e-18, rel=0.01)
    assert f["td"] == pytest.approx(1.04e-9, abs=0.1e-12)
    assert f["td_ratio"] == pytest.approx(0.26, abs=1e-4)


def test_an_early_ring_is_negative_and_the_leak_is_carried_over_the_period():
    leak = 2e-12
    time, refd, ring, pul, meter = waves(-20e-12, -30e-18, leak=leak)
    short = dm.cycle_figures(time, refd, ring, pul, meter, VDD, 1.0e-9)
    full = dm.cycle_figures(time, refd, ring, pul, meter, VDD, 1.0e-9, full=True)
    assert short["offset"] == pytest.approx(-20e-12, abs=0.05e-12)
    assert short["leak"] == pytest.approx(leak, rel=1e-6)
    # the leak over a whole 4 ns period is 8 aC: both ways give it
    assert full["charge"] == pytest.approx(-30e-18 + leak * 4e-9, rel=0.01)
    assert short["charge"] == pytest.approx(full["charge"], rel=0.01)


def test_charge_of_a_known_current():
    time = np.linspace(0, 4e-9, 4001)
    current = np.full_like(time, 1e-6)
    assert dm.charge(time, current, 1e-9, 3e-9) == pytest.approx(2e-15, rel=1e-9)
    ramp = time * 1e3            # A: from 0 to 4 uA
    assert dm.charge(time, ramp, 0.0, 2e-9) == pytest.approx(0.5 * 2e-9 * 2e-6, rel=1e-6)


def test_charge_outside_the_run_fails():
    time = np.linspace(0, 4e-9, 41)
    with pytest.raises(spice.SimulationError):
        dm.charge(time, np.zeros_like(time), 1e-9, 5e-9)


def test_worst_in_both_orders():
    assert dm.worst([3.0, -9.0, 5.0]) == (1, -9.0)
    assert dm.worst([5.0, -9.0, 3.0][::-1]) == (1, -9.0)
    assert dm.worst([-2.0, 8.0]) == (1, 8.0)
    assert dm.worst([8.0, -2.0]) == (0, 8.0)
    with pytest.raises(spice.SimulationError):
        dm.worst([])


def test_a_missing_ring_edge_or_pul_fails():
    time, refd, ring, pul, meter = waves(0.0, 0.0)
    with pytest.raises(spice.SimulationError):
        dm.cycle_figures(time, refd, np.zeros_like(ring), pul, meter, VDD, 1.0e-9)
    with pytest.raises(spice.SimulationError):
        dm.cycle_figures(time, refd, ring, np.zeros_like(pul), meter, VDD, 1.0e-9)
    with pytest.raises(spice.SimulationError):
        dm.cycle_figures(time, refd, ring, pul, meter[:-1], VDD, 1.0e-9)
    garbled = meter.copy()
    garbled[100] = np.nan
    with pytest.raises(spice.SimulationError):
        dm.cycle_figures(time, refd, ring, pul, garbled, VDD, 1.0e-9)


def test_quadratic_zero_of_a_known_parabola():
    # Q = 15 aC/ps x (x - z) + 0.09 aC/ps^2 x (x - z)^2, z = -4.5 ps: a convex curve, as measured
    z = -4.5e-12
    xs = [-15e-12, 0.0, 15e-12]
    qs = [15e-6 * (x - z) + 0.09e6 * (x - z) ** 2 for x in xs]
    assert dm.quadratic_zero(xs, qs) == pytest.approx(z, abs=1e-16)
    assert dm.quadratic_zero(xs[::-1], qs[::-1]) == pytest.approx(z, abs=1e-16)
    # the outer secant misses it by more than a ps: why the nominal takes the parabola
    secant = xs[0] - qs[0] * (xs[2] - xs[0]) / (qs[2] - qs[0])
    assert abs(secant - z) > 1e-12
    with pytest.raises(spice.SimulationError):
        dm.quadratic_zero(xs, [3e-18, 2e-18, 1e-18])   # falling: no zero the loop could hold


def test_settling_extrapolation():
    # a sequence settling to -5.6 ps by a ratio of 0.15 a cycle
    final, ratio = -5.6e-12, 0.15
    zs = [final + 4e-12 * ratio ** k for k in range(3)]
    assert dm.settling_ratio(*zs) == pytest.approx(ratio, rel=1e-9)
    assert dm.settled(zs[0], zs[1], ratio) == pytest.approx(final, abs=1e-18)
    assert dm.settling_ratio(1e-12, 1.05e-12, 3e-12) == 0.0
    with pytest.raises(spice.SimulationError):
        dm.settling_ratio(0.0, 1e-12, 3e-12)        # growing, not settling
    with pytest.raises(spice.SimulationError):
        dm.settled(0.0, 1e-12, 0.7)




def test_gain_of_a_known_line():
    xs = [-15e-12, 0.0, 15e-12]
    qs = [12.4e-6 * (x - 3e-12) for x in xs]
    assert dm.gain(xs, qs) == pytest.approx(12.4e-6, rel=1e-9)
    with pytest.raises(spice.SimulationError):
        dm.gain(xs, [-q for q in qs])


def test_the_spread_of_a_leak_and_of_ringing():
    time = np.arange(0, 1e-9, 2.5e-12)
    steady = np.full_like(time, 1.5e-9) + 0.02e-9 * time / 1e-9      # a leak drifting 0.02 nA a ns
    assert dm.leak_spread(time, steady, 0.5e-9, 0.6e-9) < 1e-15
    ringing = steady + 260e-9 * (-1.0) ** np.arange(time.size)      # the trapezoidal rule's alternation
    assert dm.leak_spread(time, ringing, 0.5e-9, 0.6e-9) == pytest.approx(260e-9, rel=0.05)
    with pytest.raises(spice.SimulationError):
        dm.leak_spread(time, steady, 0.5e-9, 0.505e-9)               # too few points
    with pytest.raises(spice.SimulationError):
        dm.leak_spread(time, np.where(time > 0.55e-9, np.nan, steady), 0.5e-9, 0.6e-9)


def test_a_steady_leak_above_a_nanoamp_is_a_leak_and_counts_in_the_charge():
    leak = 1.5e-9
    time, refd, ring, pul, meter = waves(-20e-12, -30e-18, leak=leak)
    short = dm.cycle_figures(time, refd, ring, pul, meter, VDD, 1.0e-9)
    full = dm.cycle_figures(time, refd, ring, pul, meter, VDD, 1.0e-9, full=True)
    assert short["leak"] == pytest.approx(leak, rel=1e-6)
    assert short["leak_spread"] < 1e-15
    # 1.5 nA over 4 ns is 6 aC, a fifth of the pulses' net -30 aC: a missing leak fails this
    assert short["charge"] == pytest.approx(-30e-18 + leak * 4e-9, rel=0.01)
    assert short["charge"] == pytest.approx(full["charge"], rel=0.01)
