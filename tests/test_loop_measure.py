"""Known answers for the closed loop's lock figures (benches/loop_measure.py)."""

import numpy as np
import pytest

import loop_measure as lm
import spice

T_REF = 4e-9
VDD = 0.7


def ring_edges_for(offsets_ps, n=28, multiple=1):
    """Ring edges: in reference cycle j, n * multiple edges evenly spaced from ref_j + offset_j."""
    edges = []
    period = T_REF / (n * multiple)
    for j, off in enumerate(offsets_ps):
        edges.extend(j * T_REF + off * 1e-12 + period * np.arange(n * multiple))
    return np.array(edges)


def ref_edges_for(cycles):
    return np.arange(cycles) * T_REF


def clock(edges, t_end, step=1e-12, rise=10e-12, high=None):
    """A 0 to VDD trapezoid whose rising half-swing points are the given edges."""
    time = np.arange(0, t_end, step)
    volts = np.zeros_like(time)
    edges = np.asarray(edges)
    width = high if high is not None else np.min(np.diff(edges)) / 2
    for e in edges:
        start = e - rise / 2
        up = (time >= start) & (time < start + rise)
        volts[up] = (time[up] - start) / rise * VDD
        flat = (time >= start + rise) & (time < start + width)
        volts[flat] = VDD
        down = (time >= start + width) & (time < start + width + rise)
        volts[down] = (1 - (time[down] - start - width) / rise) * VDD
    return time, volts


def test_a_locked_clock_gives_its_offset_and_frequency():
    ring = ring_edges_for(np.full(40, 30.0))
    # The ring runs before the first reference edge (at 4 ns), so it is locked from that edge.
    fig = lm.lock_figures(ring, ref_edges_for(40)[1:], n=28, span=20, lock_point=30e-12)
    assert fig["locked"] == 1
    assert fig["phase_offset_ps"] == pytest.approx(30.0, abs=1e-6)
    assert fig["lock_offset_ps"] == pytest.approx(0.0, abs=1e-6)
    assert fig["fout_ghz"] == pytest.approx(7.0, rel=1e-9)
    assert fig["freq_err"] == pytest.approx(0.0, abs=1e-9)
    assert fig["lock_ns"] == pytest.approx(0.0, abs=1e-9)


def test_a_ring_late_and_early_give_opposite_signs():
    late = lm.lock_figures(ring_edges_for(np.full(30, 25.0), n=20), ref_edges_for(30), n=20, span=20,
                           lock_point=25e-12)
    early = lm.lock_figures(ring_edges_for(np.full(30, -25.0), n=20), ref_edges_for(30), n=20, span=20,
                            lock_point=-25e-12)
    assert late["phase_offset_ps"] == pytest.approx(25.0, abs=1e-6)
    assert early["phase_offset_ps"] == pytest.approx(-25.0, abs=1e-6)
    assert late["fout_ghz"] == pytest.approx(5.0, rel=1e-9)
    assert late["locked"] == 1 and early["locked"] == 1


def test_swapped_ring_and_reference_flip_the_offset():
    a = np.arange(1, 30) * T_REF
    b = a + 30e-12
    _, forward = lm.offsets(b, a)
    _, backward = lm.offsets(a, b)
    assert forward == pytest.approx(np.full(forward.size, 30e-12), abs=1e-15)
    assert backward == pytest.approx(np.full(backward.size, -30e-12), abs=1e-15)


def test_a_ring_at_twice_the_channel_is_not_locked():
    ring = ring_edges_for(np.full(40, 30.0), n=28, multiple=2)
    fig = lm.lock_figures(ring, ref_edges_for(40), n=28, span=20, lock_point=30e-12)
    assert fig["fout_ghz"] == pytest.approx(14.0, rel=1e-9)
    assert fig["locked"] == 0 and fig["lock_ns"] is None


def test_a_ring_at_half_the_channel_is_not_locked():
    ring = ring_edges_for(np.full(40, 30.0), n=14)
    fig = lm.lock_figures(ring, ref_edges_for(40), n=28, span=20, lock_point=30e-12)
    assert fig["locked"] == 0


# ---------------------------------------------------------------- lock at the lock point

def test_a_run_held_at_the_lock_point_is_locked():
    # every judged cycle within 3 ps of a lock point of -7 ps, late and early of it
    offs = np.full(30, -7.0)
    offs[-8:] += [1, -2, 3, -3, 2, -1, 0, 0]
    fig = lm.lock_figures(ring_edges_for(offs), ref_edges_for(30), n=28, span=8, lock_point=-7e-12)
    assert fig["locked"] == 1
    assert fig["lock_worst_ps"] == pytest.approx(3.0, abs=1e-6)
    assert fig["lock_offset_ps"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("away_ps", [40.0, -40.0])
def test_a_run_locked_40_ps_from_the_lock_point_is_not_locked(away_ps):
    # steady (a false lock), on the channel's frequency, but 40 ps from the design's lock point
    offs = np.full(30, -7.0 + away_ps)
    fig = lm.lock_figures(ring_edges_for(offs), ref_edges_for(30), n=28, span=8, lock_point=-7e-12)
    assert fig["locked"] == 0 and fig["lock_ns"] is None
    assert fig["lock_offset_ps"] == pytest.approx(away_ps, abs=1e-6)
    assert fig["freq_err"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("away_ps, locked", [(9.0, 1), (11.0, 0), (-9.0, 1), (-11.0, 0)])
def test_the_lock_window_is_10_ps_either_side(away_ps, locked):
    offs = np.zeros(30)
    offs[-3] = away_ps
    fig = lm.lock_figures(ring_edges_for(offs), ref_edges_for(30), n=28, span=8, lock_point=0.0)
    assert fig["locked"] == locked


def ring_at(rel_freq, n=28, cycles=30, start=-1e-9, centre_ps=0.0):
    """Edges of a ring at n x 250 MHz x (1 + rel_freq), its edge at the middle
    reference edge of the last 8 cycles centre_ps late."""
    period = 1 / (n * 250e6 * (1 + rel_freq))
    t_mid = (cycles - 4.5) * T_REF + centre_ps * 1e-12
    k = np.arange(int((cycles * T_REF - start) / period) + 2)
    return t_mid + (k - np.floor((t_mid - start) / period)) * period


@pytest.mark.parametrize("rel_freq", [2e-4, -2e-4, 1.5e-4])
def test_a_ring_off_in_frequency_by_more_than_1e_4_is_not_locked(rel_freq):
    # within 10 ps of the lock point over the 8 judged cycles (at most 3.5 x 4 ns x 2e-4
    # = 2.8 ps from it), but not on the channel's frequency
    fig = lm.lock_figures(ring_at(rel_freq), ref_edges_for(30), n=28, span=8, lock_point=0.0)
    assert fig["lock_worst_ps"] < 10
    assert fig["freq_err"] == pytest.approx(rel_freq, rel=0.02)
    assert fig["locked"] == 0


@pytest.mark.parametrize("rel_freq", [7e-5, -7e-5])
def test_a_ring_within_1e_4_is_locked(rel_freq):
    fig = lm.lock_figures(ring_at(rel_freq), ref_edges_for(30), n=28, span=8, lock_point=0.0)
    assert fig["freq_err"] == pytest.approx(rel_freq, rel=0.02)
    assert fig["locked"] == 1


def test_a_faster_ring_has_a_positive_frequency_error():
    fast = lm.lock_figures(ring_at(5e-5, n=20), ref_edges_for(30), n=20, span=8, lock_point=0.0)
    slow = lm.lock_figures(ring_at(-5e-5, n=20), ref_edges_for(30), n=20, span=8, lock_point=0.0)
    assert fast["freq_err"] > 0 > slow["freq_err"]


def test_a_missing_reference_cycle_fails():
    ring = ring_edges_for(np.zeros(30))
    ref = np.delete(ref_edges_for(30), 26)       # inside the last 8 cycles
    with pytest.raises(spice.SimulationError):
        lm.lock_figures(ring, ref, n=28, span=8, lock_point=0.0)


def test_a_missing_cycle_before_the_step_fails():
    offs = np.zeros(16)
    ring, ref = ring_edges_for(offs), ref_edges_for(16)
    used, off = lm.offsets(ring, ref)
    used, off = np.delete(used, 8), np.delete(off, 8)
    with pytest.raises(spice.SimulationError):
        lm.acquisition(ring, used, off, ref[0], ref[11] - 0.5 * T_REF, 4, 0.0, 28)


def test_a_lock_point_that_is_not_a_number_fails():
    ring = ring_edges_for(np.zeros(30))
    with pytest.raises(spice.SimulationError):
        lm.lock_figures(ring, ref_edges_for(30), n=28, span=8, lock_point=np.nan)


@pytest.mark.parametrize("devs", [[12.0, -9.0], [-9.0, 12.0], [-12.0, 9.0], [9.0, -12.0]])
def test_the_worst_judged_cycle_in_either_order(devs):
    offs = np.zeros(30)
    offs[-5], offs[-2] = devs
    fig = lm.lock_figures(ring_edges_for(offs), ref_edges_for(30), n=28, span=8, lock_point=0.0)
    assert fig["lock_worst_ps"] == pytest.approx(12.0, abs=1e-6)
    assert fig["locked"] == 0


def test_an_offset_that_wanders_by_15_ps_is_not_locked():
    offs = np.full(40, 30.0)
    offs[30] = 45.0
    fig = lm.lock_figures(ring_edges_for(offs), ref_edges_for(40), n=28, span=20, lock_point=30e-12)
    assert fig["locked"] == 0


def test_an_offset_that_wanders_by_8_ps_stays_locked():
    offs = np.full(40, 30.0)
    offs[30] = 38.0
    fig = lm.lock_figures(ring_edges_for(offs), ref_edges_for(40), n=28, span=20, lock_point=30e-12)
    assert fig["locked"] == 1


def test_lock_time_is_after_the_last_excursion():
    offs = 30 + 60 * np.exp(-np.arange(60) / 4.0)     # 90 ps settling to 30 ps
    fig = lm.lock_figures(ring_edges_for(offs), ref_edges_for(60), n=28, span=20, lock_point=30e-12)
    # 60 exp(-k/4) <= 10 first at k = 8 (7.2 ps); k = 7 gives 10.4 ps.
    assert fig["locked"] == 1
    assert fig["lock_ns"] == pytest.approx(8 * 4.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(40.0, 11.5), (11.5, 40.0)])
def test_lock_time_takes_the_later_of_two_unequal_excursions(first, second):
    offs = np.zeros(60)
    offs[5], offs[20] = first, second
    fig = lm.lock_figures(ring_edges_for(offs), ref_edges_for(60), n=28, span=20, lock_point=0.0)
    assert fig["locked"] == 1
    assert fig["lock_ns"] == pytest.approx(21 * 4.0, abs=1e-6)


# ---------------------------------------------------------------- slips and aid pulses

def drifting_ring(n, cycles, shift_of_cycle):
    """Ring edges at n x 250 MHz whose lateness at time t is shift_of_cycle(t / T_REF) (s)."""
    period = T_REF / n
    k = np.arange(-2, cycles * n + 2)
    ideal = k * period
    return ideal + np.array([shift_of_cycle(t / T_REF) for t in ideal])


def test_a_ring_that_falls_a_period_behind_loses_one_edge():
    period = T_REF / 28
    # late by 0.2 of a period, falling behind to 1.2 of a period from cycle 5 to 9
    ring = drifting_ring(28, 20, lambda c: period * (0.2 + np.clip((c - 5) / 4, 0, 1)))
    used, off = lm.offsets(ring, ref_edges_for(20)[1:-1])
    slip = lm.slips(ring, used, off, 28)
    assert slip.sum() == -1 and np.count_nonzero(slip) == 1
    assert 4 <= int(np.nonzero(slip)[0][0]) <= 8


def test_a_ring_that_runs_a_period_ahead_gains_one_edge():
    period = T_REF / 20
    ring = drifting_ring(20, 20, lambda c: period * (-0.2 - np.clip((c - 5) / 4, 0, 1)))
    used, off = lm.offsets(ring, ref_edges_for(20)[1:-1])
    slip = lm.slips(ring, used, off, 20)
    assert slip.sum() == 1 and np.count_nonzero(slip) == 1


def test_a_ring_that_keeps_its_edge_has_no_slip():
    ring = ring_edges_for(30 + 20 * np.sin(np.arange(20)))
    used, off = lm.offsets(ring, ref_edges_for(20))
    assert np.count_nonzero(lm.slips(ring, used, off, 28)) == 0


def test_slips_with_a_missing_cycle_fail():
    ring = ring_edges_for(np.zeros(20))
    used, off = lm.offsets(ring, ref_edges_for(20))
    with pytest.raises(spice.SimulationError):
        lm.slips(ring, np.delete(used, 5), np.delete(off, 5), 28)


def test_pulses_are_counted_in_the_nearest_reference_cycle():
    ref = ref_edges_for(10) + 1e-9
    # pulses 60 ps after reference edge 2 and 40 ps before edge 7, 10 ps wide
    time, volts = clock([ref[2] + 60e-12, ref[7] - 40e-12], 45e-9, step=1e-12, rise=4e-12, high=10e-12)
    assert list(lm.pulse_cycles(time, volts, VDD, ref)) == [2, 7]


def test_no_pulse_gives_no_cycle():
    time = np.linspace(0, 40e-9, 4001)
    assert lm.pulse_cycles(time, np.zeros_like(time), VDD, ref_edges_for(10)).size == 0


def test_garbled_pulses_fail():
    time = np.linspace(0, 40e-9, 4001)
    volts = np.zeros_like(time)
    volts[100] = np.nan
    with pytest.raises(spice.SimulationError):
        lm.pulse_cycles(time, volts, VDD, ref_edges_for(10))


@pytest.mark.parametrize("values", [[30, 30, 44, 30, 22], [22, 30, 44, 30, 30], [30, 44, 30, 30, 22]])
def test_the_worst_deviation_in_any_order(values):
    # Mean 31.2: 44 is 12.8 away, 22 is 9.2 away.
    assert lm.max_deviation(values) == pytest.approx(12.8)


@pytest.mark.parametrize("values", [[30, 30, 18, 30, 40], [40, 30, 18, 30, 30]])
def test_the_worst_deviation_below_the_mean(values):
    # Mean 29.6: 18 is 11.6 away, 40 is 10.4 away.
    assert lm.max_deviation(values) == pytest.approx(11.6)


def test_the_whole_measurement_from_waveforms():
    cycles = 12
    ref = ref_edges_for(cycles) + 1e-9
    ring = ring_edges_for(np.full(cycles, 30.0)) + 1e-9
    t_end = ref[-1] + 1e-9
    time, vring = clock(ring[ring < t_end - 50e-12], t_end)
    _, vref = clock(ref, t_end, high=2e-9)
    amps = np.where(np.mod(time, 1e-9) < 0.5e-9, -1e-3, -3e-3)   # 2 mA drawn on average
    data = {"time": time, "v(ring)": vring, "v(ref)": vref, "i(vdd)": amps}
    fig = lm.measure(data, "v(ring)", "v(ref)", "i(vdd)", VDD, n=28, span=8, lock_point=30e-12)
    assert fig["locked"] == 1
    assert fig["phase_offset_ps"] == pytest.approx(30.0, abs=0.05)
    assert fig["fout_ghz"] == pytest.approx(7.0, rel=1e-5)
    assert fig["power_mw"] == pytest.approx(1.4, rel=2e-3)


def test_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    amps = np.where(time < 5e-9, -1e-3, -4e-3)
    # Over 5 to 10 ns, 4 mA at 0.7 V: 2.8 mW; over 0 to 10 ns, 2.5 mA: 1.75 mW.
    assert lm.average_power(time, 0.7, amps, 5e-9, 10e-9) == pytest.approx(2.8e-3, rel=1e-3)
    assert lm.average_power(time, 0.7, amps, 0, 10e-9) == pytest.approx(1.75e-3, rel=2e-3)


def test_power_on_uneven_steps_is_a_time_average():
    time = np.array([0, 1e-9, 1.1e-9, 1.2e-9, 10e-9])
    amps = np.array([-1e-3, -1e-3, -1e-3, -1e-3, -1e-3])
    assert lm.average_power(time, 0.7, amps, 0, 10e-9) == pytest.approx(0.7e-3, rel=1e-9)


def test_a_supply_current_of_the_wrong_sign_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(spice.SimulationError):
        lm.average_power(time, 0.7, np.full(101, 2e-3), 0, 10e-9)


@pytest.mark.parametrize("drop", ["v(ring)", "v(ref)", "i(vdd)", "time"])
def test_a_missing_column_fails(drop):
    time = np.linspace(0, 100e-9, 1001)
    data = {"time": time, "v(ring)": time * 0, "v(ref)": time * 0, "i(vdd)": time * 0 - 1e-3}
    del data[drop]
    with pytest.raises(spice.SimulationError):
        lm.measure(data, "v(ring)", "v(ref)", "i(vdd)", VDD, n=28, span=8, lock_point=0.0)


def test_a_garbled_value_fails():
    ring = ring_edges_for(np.full(30, 30.0))
    ring[100] = np.nan
    with pytest.raises(spice.SimulationError):
        lm.lock_figures(ring, ref_edges_for(30), n=28, span=20, lock_point=30e-12)


def test_a_ring_that_does_not_run_fails():
    time = np.linspace(0, 100e-9, 10001)
    _, vref = clock(ref_edges_for(20) + 1e-9, 100e-9, high=2e-9)
    data = {"time": time, "v(ring)": np.full(time.size, 0.1), "v(ref)": vref[:time.size],
            "i(vdd)": np.full(time.size, -1e-3)}
    with pytest.raises(spice.SimulationError):
        lm.measure(data, "v(ring)", "v(ref)", "i(vdd)", VDD, n=28, span=8, lock_point=0.0)


def test_a_span_longer_than_the_run_fails():
    with pytest.raises(spice.SimulationError):
        lm.lock_figures(ring_edges_for(np.full(10, 30.0)), ref_edges_for(10), n=28, span=20, lock_point=30e-12)


def test_the_lock_record_round_trip(tmp_path):
    edges = ref_edges_for(5) + 1e-9
    path = tmp_path / "lock.csv"
    lm.write_lock_csv(path, edges, np.array([30, 20, 10, 5, 1]) * 1e-12, np.array([0, 30e-9]),
                      np.array([0.3, 0.6]), lock_point=4e-12)
    data = lm.read_lock_csv(path)
    assert data["offset_ps"] == pytest.approx([30, 20, 10, 5, 1])
    # the offsets from the lock point: ring minus ref_buf less the lock point, signed
    assert data["from_lock_ps"] == pytest.approx([26, 16, 6, 1, -3])
    assert data["vctl_v"][0] == pytest.approx(0.3 + 0.3 * 1 / 30, abs=1e-5)


@pytest.mark.parametrize("text", [
    "time_ns,offset_ps,from_lock_ps,vctl_v\n1,x,1,0.3\n2,3,1,0.4\n",      # a value that is no number
    "time_ns,offset_ps,from_lock_ps,vctl_v\n1,2,1,0.3\n2,3,nan,0.4\n",    # not finite
    "time_ns,offset_ps,vctl_v\n1,2,0.3\n2,3,0.4\n",                     # the former header
    "time_ns,offset_ps,from_lock_ps,vctl_v\n1,2,1,0.3\n",               # one row
    "time_ns,offset_ps,from_lock_ps,vctl_v\n1,2,1,0.3\n2,3,1\n",         # a short row
    "time_ns,offset_ps,from_lock_ps,vctl_v\n2,2,1,0.3\n1,3,1,0.4\n",     # time runs backwards
    ""])
def test_a_garbled_lock_record_fails(tmp_path, text):
    path = tmp_path / "lock.csv"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        lm.read_lock_csv(path)


def test_a_missing_lock_record_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        lm.read_lock_csv(tmp_path / "none.csv")


def test_an_offset_past_half_a_ring_period_does_not_wrap_with_its_centre():
    # Ring 85 ps late at 7 GHz (period 142.9 ps): nearest to the edge itself is the
    # previous ring edge (-57.9 ps); nearest to the edge + 55 ps is the right one.
    ring = ring_edges_for(np.full(30, 85.0))
    plain = lm.lock_figures(ring, ref_edges_for(30)[1:], n=28, span=20, lock_point=85e-12)
    centred = lm.lock_figures(ring, ref_edges_for(30)[1:], n=28, span=20, lock_point=85e-12, centre=55e-12)
    assert plain["phase_offset_ps"] == pytest.approx(85.0 - 4000 / 28, abs=1e-6)
    assert centred["phase_offset_ps"] == pytest.approx(85.0, abs=1e-6)
    assert centred["locked"] == 1


@pytest.mark.parametrize("offset_ps, centre_ps, expected", [(60.0, 55.0, 5.0), (50.0, 55.0, -5.0),
                                                            (55.0, 0.0, 55.0)])
def test_the_offset_from_the_lock_point_is_signed(offset_ps, centre_ps, expected):
    ring = ring_edges_for([offset_ps] * 30)
    figures = lm.lock_figures(ring, ref_edges_for(30), n=28, span=20, lock_point=offset_ps * 1e-12,
                              centre=centre_ps * 1e-12)
    assert figures["phase_offset_ps"] == pytest.approx(offset_ps, abs=1e-6)
    assert figures["centre_offset_ps"] == pytest.approx(expected, abs=1e-6)


# ---------------------------------------------------------------- reference spur

def modulated_edges(amp_rad, f_mod, n=28, periods=12, f_ref=250e6, phase=0.3, drift=0.0):
    """Rising edges of an N x f_ref clock whose phase is amp_rad sin(2 pi f_mod t + phase),
    plus a slow drift, drift x t^2 (drift in 1/s), standing in for a loop's residual tail."""
    f_o = n * f_ref
    k = np.arange(int(n * periods) + 40)
    ideal = k / f_o
    return ideal - amp_rad * np.sin(2 * np.pi * f_mod * ideal + phase) / (2 * np.pi * f_o) + drift * ideal ** 2


@pytest.mark.parametrize("amp_rad", [0.02, 0.1])
def test_the_spur_of_a_known_phase_modulation(amp_rad):
    edges = modulated_edges(amp_rad, 250e6)
    expected = 20 * np.log10(amp_rad / 2)        # -40 dBc at 0.02 rad, -26 at 0.1
    assert lm.spur(edges, 0.0, 10) == pytest.approx(expected, abs=0.1)


def test_the_spur_doubles_with_the_modulation():
    small = lm.spur(modulated_edges(0.02, 250e6), 0.0, 10)
    large = lm.spur(modulated_edges(0.04, 250e6), 0.0, 10)
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_a_modulation_at_twice_the_reference_is_no_reference_spur():
    assert lm.spur(modulated_edges(0.05, 500e6), 0.0, 10) < -80


def test_the_spur_is_found_at_either_channel_end():
    for n in (20, 28):
        assert lm.spur(modulated_edges(0.03, 250e6, n=n), 0.0, 10) == pytest.approx(20 * np.log10(0.015), abs=0.1)


def test_a_slow_drift_over_the_span_does_not_read_as_a_spur():
    # 2 ps of quadratic drift over 40 ns (1250 / s x (40 ns)^2), a settling tail, with a -40 dBc spur
    edges = modulated_edges(0.02, 250e6, drift=1.25e3)
    assert lm.spur(edges, 0.0, 10) == pytest.approx(-40.0, abs=0.5)


def test_a_spur_span_outside_the_edges_fails():
    with pytest.raises(spice.SimulationError):
        lm.spur(modulated_edges(0.02, 250e6, periods=4), 0.0, 10)


@pytest.mark.parametrize("periods", [1, 2.5])
def test_a_spur_span_that_is_not_a_whole_count_fails(periods):
    with pytest.raises(spice.SimulationError):
        lm.spur(modulated_edges(0.02, 250e6), 0.0, periods)


def test_garbled_edges_fail_the_spur():
    edges = modulated_edges(0.02, 250e6)
    edges[100] = np.nan
    with pytest.raises(spice.SimulationError):
        lm.spur(edges, 0.0, 10)


def test_a_slow_drift_alone_gives_no_spur():
    assert lm.spur(modulated_edges(0.0, 250e6, drift=1.25e3), 0.0, 10) < -70


# ---------------------------------------------------------------- step settling

def decay(step_ps, tau_cycles, cycles, overshoot=0.0):
    k = np.arange(cycles)
    return step_ps * 1e-12 * np.exp(-k / tau_cycles) * np.cos(overshoot * k)


def test_the_settling_of_a_known_exponential():
    # 30 ps decaying with a time constant of 4 cycles enters +-10 ps at 4 ln 3 cycles
    times = np.arange(20) * T_REF
    t = lm.settle_time(times, decay(-30, 4.0, 20))
    exact = 4 * np.log(3) * T_REF
    assert abs(t - exact) < 0.05 * exact


def test_a_slower_response_settles_later_in_proportion():
    times = np.arange(30) * T_REF
    fast = lm.settle_time(times, decay(30, 4.0, 30))
    slow = lm.settle_time(times, decay(30, 8.0, 30))
    assert 1.9 < slow / fast < 2.1


def test_the_settling_is_the_last_entry_into_the_band():
    # inside at sample 2, out again at sample 4, inside from sample 5 on
    d = np.array([-30, -15, -5, -8, -12, -6, -3, -1, 0, 0], float) * 1e-12
    t = lm.settle_time(np.arange(d.size) * T_REF, d)
    assert 4 * T_REF < t < 5 * T_REF
    assert abs(t - (4 + 2 / 6) * T_REF) < 1e-15


def test_either_sign_of_the_step_settles_alike():
    times = np.arange(20) * T_REF
    assert lm.settle_time(times, decay(30, 4.0, 20)) == pytest.approx(lm.settle_time(times, decay(-30, 4.0, 20)))


def test_the_settling_counts_from_the_first_instant():
    times = 7e-9 + np.arange(20) * T_REF
    assert lm.settle_time(times, decay(30, 4.0, 20)) == pytest.approx(4 * np.log(3) * T_REF, rel=0.05)


def test_a_response_that_ends_outside_the_band_fails():
    with pytest.raises(spice.SimulationError):
        lm.settle_time(np.arange(8) * T_REF, decay(30, 20.0, 8))


def test_a_response_that_enters_on_its_last_sample_fails():
    d = np.array([-30, -25, -20, -15, -12, -9], float) * 1e-12
    with pytest.raises(spice.SimulationError):
        lm.settle_time(np.arange(d.size) * T_REF, d)


def test_a_step_inside_the_band_has_no_settling():
    with pytest.raises(spice.SimulationError):
        lm.settle_time(np.arange(10) * T_REF, decay(5, 4.0, 10))


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_a_garbled_step_response_fails(bad):
    d = decay(30, 4.0, 12)
    d[3] = bad
    with pytest.raises(spice.SimulationError):
        lm.settle_time(np.arange(12) * T_REF, d)


def test_unequal_instants_and_samples_fail():
    with pytest.raises(spice.SimulationError):
        lm.settle_time(np.arange(11) * T_REF, decay(30, 4.0, 12))


def test_the_lock_before_a_step():
    offs = [30, 20, 12, 6, 3, 1, 0, 0, 0, 0, -30, -20]
    ring = ring_edges_for(offs)
    ref = ref_edges_for(len(offs))
    used, off = lm.offsets(ring, ref)
    pre = lm.acquisition(ring, used, off, ref[0], ref[10] - 0.5 * T_REF, 4, 0.0, 28)
    assert pre["locked"] == 1 and pre["mean_ps"] == pytest.approx(0.0, abs=1e-6)
    # offsets within 10 ps of 0 from cycle 2 (12 ps is out, 6 ps in): cycle 3
    assert pre["lock_ns"] == pytest.approx(3 * T_REF * 1e9, abs=1e-6)


def test_a_lock_before_the_step_away_from_the_lock_point_is_none():
    # settled and steady, but at +40 ps where the design holds lock at 0
    offs = [60, 50, 45, 42, 40, 40, 40, 40, 40, 40, 10, 20]
    ring, ref = ring_edges_for(offs), ref_edges_for(len(offs))
    used, off = lm.offsets(ring, ref)
    pre = lm.acquisition(ring, used, off, ref[0], ref[10] - 0.5 * T_REF, 4, 0.0, 28)
    assert pre["locked"] == 0 and pre["lock_ns"] is None
    assert pre["mean_ps"] == pytest.approx(40.0, abs=1e-6)


def test_no_lock_before_a_step_when_still_moving():
    offs = [60, 45, 30, 15, 0, -15, -30, -30]
    ring, ref = ring_edges_for(offs), ref_edges_for(len(offs))
    used, off = lm.offsets(ring, ref)
    pre = lm.acquisition(ring, used, off, ref[0], ref[6] - 0.5 * T_REF, 4, 0.0, 28)
    assert pre["locked"] == 0 and pre["lock_ns"] is None


def test_too_few_cycles_before_a_step_fail():
    offs = [0, 0, 0, -30, -30]
    ring, ref = ring_edges_for(offs), ref_edges_for(len(offs))
    used, off = lm.offsets(ring, ref)
    with pytest.raises(spice.SimulationError):
        lm.acquisition(ring, used, off, ref[0], ref[3] - 0.5 * T_REF, 4, 0.0, 28)


def test_the_step_record_round_trip(tmp_path):
    t = np.arange(6) * T_REF
    lm.write_step_csv(tmp_path / "s.csv", t, decay(-30, 4.0, 6), decay(-30, 5.0, 6), step_cycle=2)
    data = lm.read_step_csv(tmp_path / "s.csv")
    assert data["time_ns"][1] == pytest.approx(4.0)
    assert list(data["step"]) == [0, 0, 1, 1, 1, 1]
    assert data["transistors_ps"][0] == pytest.approx(-30.0)
    assert data["model_ps"][2] == pytest.approx(-30 * np.exp(-2 / 5.0), abs=1e-3)


def test_a_step_record_without_the_model_marks_it_absent(tmp_path):
    t = np.arange(6) * T_REF
    lm.write_step_csv(tmp_path / "s.csv", t, decay(-30, 4.0, 6), None, step_cycle=3)
    assert "absent" in (tmp_path / "s.csv").read_text()
    data = lm.read_step_csv(tmp_path / "s.csv")
    assert np.all(np.isnan(data["model_ps"])) and data["transistors_ps"][5] == pytest.approx(-30 * np.exp(-5 / 4), abs=1e-3)
    # a model with values in some cycles only keeps them there
    model = decay(-30, 5.0, 6)
    model[:2] = np.nan
    lm.write_step_csv(tmp_path / "m.csv", t, decay(-30, 4.0, 6), model, step_cycle=3)
    data = lm.read_step_csv(tmp_path / "m.csv")
    assert np.isnan(data["model_ps"][:2]).all() and data["model_ps"][2] == pytest.approx(-30 * np.exp(-0.4), abs=1e-3)


@pytest.mark.parametrize("step_cycle", [0, 6, 2.5])
def test_a_step_outside_the_record_fails(tmp_path, step_cycle):
    t = np.arange(6) * T_REF
    with pytest.raises(spice.SimulationError):
        lm.write_step_csv(tmp_path / "s.csv", t, decay(-30, 4.0, 6), None, step_cycle=step_cycle)


HEAD = "cycle,time_ns,step,transistors_ps,model_ps\n"


@pytest.mark.parametrize("text", [
    HEAD + "0,0,0,abc,1\n1,4,1,2,2\n",             # the transistors' value no number
    HEAD + "0,0,0,1,absent\n1,4,1,absent,2\n",     # the transistors' value absent
    HEAD + "0,0,0,1,none\n1,4,1,2,2\n",            # the model's value neither a number nor absent
    HEAD + "0,0,0,1,1\n2,4,1,2,2\n",               # a cycle missing
    HEAD + "0,0,0,1,1\n1,4,0,2,2\n",               # no step
    HEAD + "0,0,1,1,1\n1,4,0,2,2\n",               # the step before the start
    HEAD + "0,4,0,1,1\n1,4,1,2,2\n",               # times that do not rise
    HEAD + "0,0,0,1,1\n",                           # one row
    "cycle,time_ns,transistors_ps,model_ps\n0,0,1,1\n1,4,2,2\n",   # the former header
    ""])
def test_a_garbled_step_record_fails(tmp_path, text):
    (tmp_path / "s.csv").write_text(text)
    with pytest.raises(spice.SimulationError):
        lm.read_step_csv(tmp_path / "s.csv")


def test_a_missing_step_record_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        lm.read_step_csv(tmp_path / "none.csv")


def test_refd_centre_is_the_median_delay_after_the_ref_buf_edge_before():
    ref = 1e-9 + 4e-9 * np.arange(8)
    delays = np.array([60, 61, 59, 90, 60, 200, 200]) * 1e-12      # the first five count
    assert lm.refd_centre(ref, ref[:7] + delays) == pytest.approx(60e-12)
    # the edge before is ref_buf's own, not the nearest: refd edges late by most of a period
    assert lm.refd_centre(ref, ref[:5] + 3.9e-9) == pytest.approx(3.9e-9)
    with pytest.raises(spice.SimulationError):
        lm.refd_centre(ref, np.concatenate([[0.5e-9], ref[:4] + 60e-12]))   # a refd edge before every ref_buf edge
    with pytest.raises(spice.SimulationError):
        lm.refd_centre(ref, [])
    with pytest.raises(spice.SimulationError):
        lm.refd_centre(ref, ref[:5] + np.array([60, np.nan, 60, 60, 60]) * 1e-12)
