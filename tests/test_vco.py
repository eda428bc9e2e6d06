"""Known answers for the oscillator bench's measurements (benches/vco_measure.py, benches/vco.py)."""

import numpy as np
import pytest

import spice
import vco
import vco_measure as measure

VDD = 0.7


def clock(freq, t_end, delay=13e-12, step=1e-12, rise=10e-12, fall=20e-12):
    """A 0 to VDD trapezoid clock of frequency freq: rising ramps start at delay + k / freq."""
    time = np.arange(0, t_end + step / 2, step)
    period = 1 / freq
    phase = np.mod(time - delay, period)
    volts = np.where(phase < rise, phase / rise, 1.0)
    high = period / 2
    down = (phase >= high) & (phase < high + fall)
    volts = np.where(down, 1 - (phase - high) / fall, volts)
    volts = np.where(phase >= high + fall, 0.0, volts)
    return time, volts * VDD


@pytest.mark.parametrize("freq", [3.1e9, 6.25e9, 10.4e9])
def test_frequency_of_a_known_clock(freq):
    time, volts = clock(freq, 3e-9)
    # A factor of 2 (counting both edges, or every other one) would be 100 % or 50 % off.
    assert measure.frequency(time, volts, VDD, 2e-9, 3e-9) == pytest.approx(freq, rel=1e-3)


def test_frequency_of_a_sine():
    time = np.arange(0, 3e-9 + 0.25e-12, 0.5e-12)
    volts = VDD / 2 * (1 + np.sin(2 * np.pi * 7.3e9 * time))
    assert measure.frequency(time, volts, VDD, 2e-9, 3e-9) == pytest.approx(7.3e9, rel=1e-3)


def test_frequency_uses_only_its_window():
    # 5 GHz up to 2 ns, then 8 GHz: the last 1 ns must read 8 GHz, the first 5 GHz.
    t1, v1 = clock(5e9, 2e-9)
    t2, v2 = clock(8e9, 1e-9)
    time, volts = np.concatenate([t1, t2[1:] + 2e-9]), np.concatenate([v1, v2[1:]])
    assert measure.frequency(time, volts, VDD, 2e-9, 3e-9) == pytest.approx(8e9, rel=2e-3)
    assert measure.frequency(time, volts, VDD, 0.5e-9, 1.9e-9) == pytest.approx(5e9, rel=2e-3)


def test_a_flat_or_small_node_is_no_oscillation():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, np.full_like(time, VDD), VDD, 2e-9, 3e-9)
    small = VDD / 2 + 0.1 * np.sin(2 * np.pi * 6e9 * time)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, small, VDD, 2e-9, 3e-9)


def test_too_few_edges_fail():
    time, volts = clock(0.8e9, 3e-9)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, volts, VDD, 2e-9, 3e-9)


@pytest.mark.parametrize("bad", ["short", "nan"])
def test_missing_or_garbled_waveform_fails(bad):
    time, volts = clock(6e9, 3e-9)
    if bad == "short":
        time, volts = time[time < 2.5e-9], volts[time < 2.5e-9]
    else:
        volts[2500] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, volts, VDD, 2e-9, 3e-9)


def test_rise_and_fall_times_are_not_swapped():
    time, volts = clock(6e9, 3e-9, step=0.25e-12, rise=10e-12, fall=20e-12)
    rise, fall = measure.transition_times(time, volts, VDD, 2e-9, 3e-9)
    # 20 % to 80 % of a straight ramp is 60 % of it.
    assert rise == pytest.approx(6e-12, abs=0.1e-12)
    assert fall == pytest.approx(12e-12, abs=0.1e-12)


def test_overlap_of_made_up_bands_in_both_orders():
    fast, slow = (5.4, 6.2), (5.0, 5.6)
    # Overlap 5.4 to 5.6 = 0.2 GHz over the narrower span, 0.6 GHz.
    assert measure.overlap_pct(fast, slow) == pytest.approx(100 * 0.2 / 0.6)
    assert measure.overlap_pct(slow, fast) == pytest.approx(100 * 0.2 / 0.6)


def test_overlap_of_bands_that_do_not_meet_is_not_positive():
    assert measure.overlap_pct((5.0, 5.5), (5.7, 6.0)) == pytest.approx(-100 * 0.2 / 0.3)
    assert measure.overlap_pct((5.7, 6.0), (5.0, 5.5)) == pytest.approx(-100 * 0.2 / 0.3)
    assert measure.overlap_pct((5.0, 5.5), (5.5, 6.0)) == pytest.approx(0.0)


@pytest.mark.parametrize("band", [(5.0, 5.0), (5.5, 5.0), (float("nan"), 5.0)])
def test_overlap_of_an_empty_or_garbled_band_fails(band):
    with pytest.raises(measure.MeasurementError):
        measure.overlap_pct(band, (5.0, 6.0))


@pytest.mark.parametrize("curve", [[5.0, float("nan"), 5.4], [5.0, 0.0, 5.4], [5.0]])
def test_band_range_refuses_garbled_curves(curve):
    with pytest.raises(measure.MeasurementError):
        measure.band_range(curve)


def test_band_range_and_kvco_of_a_known_curve():
    vctl = [0.2, 0.3, 0.4, 0.5]
    freqs = [5.0, 5.1, 5.3, 5.6]
    assert measure.band_range(freqs[::-1]) == (5.0, 5.6)
    mean, low, high = measure.kvco(vctl, freqs)
    assert (mean, low, high) == pytest.approx((2.0, 1.0, 3.0))


def test_value_at_a_frequency():
    assert measure.at_frequency([6.0, 7.0, 8.0], [0.5, 0.7, 0.9], 7.5) == pytest.approx(0.8)
    with pytest.raises(measure.MeasurementError):
        measure.at_frequency([6.0, 6.5], [0.5, 0.6], 7.0)
    with pytest.raises(measure.MeasurementError):
        measure.at_frequency([7.5, 6.5], [0.5, 0.6], 7.0)


def test_groups_hold_every_band_once_fastest_first():
    bands = [code for group in vco.GROUPS for code in group.bands]
    assert bands == list(range(vco.BANDS))
    # Each window is the end of its point, after at least 0.5 ns of settling (0.7 ns
    # after ren in the first point), as in the former single deck.
    for group in vco.GROUPS:
        assert group.point - group.window >= 0.5e-9 - 1e-15
        assert group.first - group.window - vco.REN_RISE >= 0.7e-9 - 1e-15
    # The slow groups keep the former timing: 2 ns, then 1.5 ns points, 1 ns windows.
    for slow in vco.GROUPS[2:]:
        assert (slow.first, slow.point, slow.window) == (3.0e-9, 1.5e-9, 1.0e-9)
        assert slow.ends()[-1] == pytest.approx(12e-9)
    assert vco.group_of(0) is vco.GROUPS[0] and vco.group_of(15) is vco.GROUPS[-1]
    with pytest.raises(measure.MeasurementError):
        vco.group_of(16)


def test_deck_codes_are_lsb_first(tmp_path):
    texts = {group.name: vco.deck(tmp_path / "header.spice", tmp_path / "cells.spice", group)
             for group in vco.GROUPS}
    assert "Xr1 vctl hi vss vss vss ren1 ring1 vr1 vss ring" in texts[vco.group_of(1).name]
    assert "Xr8 vctl vss vss vss hi ren8 ring8 vr8 vss ring" in texts[vco.group_of(8).name]
    for group in vco.GROUPS:
        assert texts[group.name].count(" outbuf\n") == len(group.bands)
    assert sum(text.count(" outbuf\n") for text in texts.values()) == vco.BANDS


def test_ends_decks_load_the_real_divider_at_28(tmp_path):
    bottom, top = vco.ENDS
    text = vco.deck_end(tmp_path / "header.spice", tmp_path / "cells.spice", bottom)
    # fmin: band 15 at 0.20 V; fmax: band 0 at 0.50 V; m = 28 is 11100.
    assert "Vctl0 vctl0 0 0.2\n" in text
    assert "Xr0 vctl0 hi hi hi hi ren0 ring0 vr0 vss ring" in text
    assert "Xdiv0 ring0 hi vss vss hi hi hi div0 vdd vss div" in text and "Xapd0 vss ring0" in text
    text = vco.deck_end(tmp_path / "header.spice", tmp_path / "cells.spice", top)
    assert "Vctl0 vctl0 0 0.5\n" in text
    assert "Xr0 vctl0 vss vss vss vss ren0 ring0 vr0 vss ring" in text
    assert "Xdiv0 ring0 hi vss vss hi hi hi div0 vdd vss div" in text


def test_time_step_is_a_fiftieth_of_the_fastest_period():
    # 11.0 GHz: 90.91 ps a cycle, 1.818 ps a step, rounded down (never up) to 1.81 ps.
    assert vco.step_for(11.0e9) == pytest.approx(1.81e-12, abs=1e-16)
    assert vco.step_for(15.76e9) == pytest.approx(1.26e-12, abs=1e-16)
    assert vco.step_for(10e9) * 10e9 * vco.STEPS_PER_CYCLE <= 1
    for bad in (0.0, -1e9, float("nan")):
        with pytest.raises(measure.MeasurementError):
            vco.step_for(bad)


def test_too_few_steps_a_cycle_fail():
    # 1.81 ps at 11.0 GHz: 50.2 steps a cycle; 2 ps: 45.5, too few.
    assert vco.check_steps(11.0e9, 1.81e-12, "x") == pytest.approx(50.23, abs=0.01)
    with pytest.raises(measure.MeasurementError, match="45.45"):
        vco.check_steps(11.0e9, 2e-12, "x")
    for f, step in ((0.0, 1e-12), (float("nan"), 1e-12), (11e9, 0.0)):
        with pytest.raises(measure.MeasurementError):
            vco.check_steps(f, step, "x")


def made_up_curves(codes, top_of):
    """{code: {'f': [...], 'p': [...]}}: each band rising by 10 % to top_of(code) over the window."""
    return {code: {"f": [top_of(code) * (0.9 + 0.1 * k / (len(vco.VCTL) - 1)) for k in range(len(vco.VCTL))],
                   "p": [1e-3] * len(vco.VCTL)} for code in codes}


def test_a_later_group_steps_at_the_top_of_the_band_before_it():
    fast, middle, slow, slowest = vco.GROUPS
    curves = made_up_curves(range(vco.BANDS), lambda code: 11.0e9 - 0.4e9 * code)
    assert vco.group_step(curves, fast, 1.81e-12) == 1.81e-12
    # Band 3 tops out at 9.8 GHz: 102.04 ps, 2.0408 ps a step, down to 2.04 ps.
    assert vco.group_step(curves, middle, 1.81e-12) == pytest.approx(2.04e-12, abs=1e-16)
    # Band 7 at 8.2 GHz: 121.95 ps, 2.4390 ps, down to 2.43 ps.
    assert vco.group_step(curves, slow, 1.81e-12) == pytest.approx(2.43e-12, abs=1e-16)
    # Band 11 at 6.6 GHz: 151.52 ps, 3.0303 ps, down to 3.03 ps.
    assert vco.group_step(curves, slowest, 1.81e-12) == pytest.approx(3.03e-12, abs=1e-16)
    # The top of the band, not its bottom (0.9 of it) nor its last point.
    curves[7]["f"] = curves[7]["f"][::-1]
    assert vco.group_step(curves, slow, 1.81e-12) == pytest.approx(2.43e-12, abs=1e-16)
    del curves[7]
    with pytest.raises(measure.MeasurementError, match="band 7"):
        vco.group_step(curves, slow, 1.81e-12)


def test_each_end_runs_with_the_timing_of_its_bands_deck():
    bottom, top = vco.ENDS
    assert (bottom.band, bottom.vctl, top.band, top.vctl) == (15, 0.20, 0, 0.50)
    assert bottom.group is vco.GROUPS[-1] and top.group is vco.GROUPS[0]
    assert (bottom.length, bottom.window) == (3.0e-9, 1.0e-9)
    assert (top.length, top.window) == (vco.GROUPS[0].first, vco.GROUPS[0].window)


def test_decks_run_at_the_step_given_with_klu_and_only_their_vectors_saved(tmp_path):
    decks = ([(vco.deck(tmp_path / "h", tmp_path / "c", group, 1.81e-12), vco.columns(group))
              for group in vco.GROUPS]
             + [(vco.deck_end(tmp_path / "h", tmp_path / "c", end, 1.81e-12), vco.end_columns())
                for end in vco.ENDS]
             + [(vco.deck_probe(tmp_path / "h", tmp_path / "c"), vco.probe_columns())])
    for text, vectors in decks:
        lines = text.split("\n")
        assert ".options method=trap klu" in lines
        assert f".save {' '.join(vectors)}" in lines
        assert "interp" not in text
        tran = [line for line in lines if line.startswith(".tran")]
        assert len(tran) == 1
    fast, middle, slow, slowest = vco.GROUPS
    assert ".tran 1.81e-12 7.5e-09 0 1.81e-12 uic" in vco.deck(tmp_path / "h", tmp_path / "c", fast, 1.81e-12)
    assert ".tran 2.5e-12 8.9e-09 0 2.5e-12 uic" in vco.deck(tmp_path / "h", tmp_path / "c", middle, 2.5e-12)
    assert ".tran 3.3e-12 1.2e-08 0 3.3e-12 uic" in vco.deck(tmp_path / "h", tmp_path / "c", slow, 3.3e-12)
    bottom, top = vco.ENDS
    assert ".tran 6.3e-12 3e-09 0 6.3e-12 uic" in vco.deck_end(tmp_path / "h", tmp_path / "c", bottom, 6.3e-12)
    assert ".tran 1.81e-12 1.5e-09 0 1.81e-12 uic" in vco.deck_end(tmp_path / "h", tmp_path / "c", top, 1.81e-12)


def test_probe_deck_is_the_fastest_ring_with_stand_in_loads(tmp_path):
    text = vco.deck_probe(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert "Vctl0 vctl0 0 0.5\n" in text
    assert "Xr0 vctl0 vss vss vss vss ren0 ring0 vr0 vss ring" in text
    assert "Xapd0 vss vdd ring0 apd0 INVxp67_ASAP7_75t_R" in text and " div\n" not in text
    assert ".tran 1e-12 1e-09 0 1e-12 uic" in text


def test_ends_analysis_of_a_known_run():
    bottom, top = vco.ENDS
    time, fast = clock(10.4e9, top.length)
    f, duty = vco.analyse_end({"time": time, "v(ring0)": fast}, VDD, top)
    assert f == pytest.approx(10.4e9, rel=1e-3)
    # clock(): rise 10 ps from the period's start, fall 20 ps from its half: high from
    # 5 ps to T/2 + 10 ps, that is T/2 + 5 ps of the period.
    assert duty == pytest.approx(0.5 + 5e-12 * 10.4e9, abs=2e-3)
    time, slow = clock(3.1e9, bottom.length)
    f, duty = vco.analyse_end({"time": time, "v(ring0)": slow}, VDD, bottom)
    assert f == pytest.approx(3.1e9, rel=1e-3)
    assert duty == pytest.approx(0.5 + 5e-12 * 3.1e9, abs=2e-3)
    with pytest.raises(measure.MeasurementError, match="band 0"):
        vco.analyse_end({"time": time[time <= top.length], "v(ring0)": np.zeros_like(time[time <= top.length])},
                        VDD, top)
    # The bottom end measures its last 1 ns: 5 GHz up to 2 ns, then 3.1 GHz, reads 3.1 GHz.
    t1, v1 = clock(5e9, 2e-9)
    t2, v2 = clock(3.1e9, 1e-9)
    t, v = np.concatenate([t1, t2[1:] + 2e-9]), np.concatenate([v1, v2[1:]])
    assert vco.analyse_end({"time": t, "v(ring0)": v}, VDD, bottom)[0] == pytest.approx(3.1e9, rel=2e-3)


def synthetic_run(group, freq_of, stop=None):
    """A bands deck's waveforms as the bench reads them: band k at freq_of(k, vctl) at each point."""
    ends = group.ends()
    step = 1e-12
    time = np.arange(0, ends[-1] + step / 2, step)
    data = {"time": time}
    for code in group.bands:
        freq = np.zeros_like(time)
        start = 0.0
        for vctl, end in zip(vco.VCTL, ends):
            freq[(time >= start) & (time <= end)] = freq_of(code, vctl)
            start = end
        phase = 2 * np.pi * np.cumsum(freq) * step
        volts = VDD / 2 * (1 - np.cos(phase))
        if stop == code:
            volts = np.full_like(time, VDD)
        data[f"v(ring{code})"] = volts
        data[f"i(vr{code})"] = np.full_like(time, -1e-3)
    return data


@pytest.mark.parametrize("index", range(len(vco.GROUPS)))
def test_analysis_of_a_known_run(index):
    group = vco.GROUPS[index]

    def freq_of(code, vctl):
        return (8e9 - 0.25e9 * code) * (1 + 0.5 * (vctl - 0.2))

    curves = vco.analyse(synthetic_run(group, freq_of), VDD, group)
    assert sorted(curves) == list(group.bands)
    for code in group.bands:
        assert curves[code]["f"][0] == pytest.approx(freq_of(code, 0.2), rel=2e-3)
        assert curves[code]["f"][-1] == pytest.approx(freq_of(code, 0.5), rel=2e-3)
        assert curves[code]["f"][3] == pytest.approx(freq_of(code, 0.35), rel=2e-3)
    assert curves[group.bands[-1]]["p"][2] == pytest.approx(VDD * 1e-3)


def test_analysis_reads_each_point_at_its_own_end():
    # A ring that holds 6 GHz, but 5 GHz during the measured window of the fourth
    # point only: the window, not the whole point, decides.
    group = vco.GROUPS[0]
    ends = group.ends()
    data = synthetic_run(group, lambda code, vctl: 6e9)
    time = data["time"]
    freq = np.where((time > ends[3] - group.window) & (time <= ends[3]), 5e9, 6e9)
    data[f"v(ring{group.bands[0]})"] = VDD / 2 * (1 - np.cos(2 * np.pi * np.cumsum(freq) * 1e-12))
    f = vco.analyse(data, VDD, group)[group.bands[0]]["f"]
    assert f[3] == pytest.approx(5e9, rel=5e-3)
    assert f[2] == pytest.approx(6e9, rel=2e-3) and f[4] == pytest.approx(6e9, rel=2e-3)


def test_analysis_fails_on_a_ring_that_stopped():
    group = vco.group_of(6)
    with pytest.raises(measure.MeasurementError, match="band 6"):
        vco.analyse(synthetic_run(group, lambda code, vctl: 6e9, stop=6), VDD, group)


def test_analysis_fails_on_missing_data():
    group = vco.group_of(9)
    data = synthetic_run(group, lambda code, vctl: 6e9)
    del data["v(ring9)"]
    with pytest.raises(KeyError):
        vco.analyse(data, VDD, group)


def test_slowest_ring_of_a_group_needs_two_edges_in_its_window():
    # A 0.5 ns window: 4.5 GHz (2.25 periods) reads; 1.9 GHz (0.95 periods) holds one
    # rising edge at most and must fail rather than read.
    group = vco.GROUPS[0]
    curves = vco.analyse(synthetic_run(group, lambda code, vctl: 4.5e9), VDD, group)
    assert curves[group.bands[0]]["f"][0] == pytest.approx(4.5e9, rel=2e-3)
    with pytest.raises(measure.MeasurementError, match="rising edges"):
        vco.analyse(synthetic_run(group, lambda code, vctl: 1.9e9), VDD, group)


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        vco.main()


def test_power_is_averaged_over_whole_periods():
    # The ring draws 1 mA plus a 4 mA pulse in the first fifth of each period (after its
    # rising edge): 1.8 mA on average, 1.26 mW at 0.7 V. A 1 ns window of a 6.3 GHz ring
    # holds 6.3 periods, whose plain mean would weigh the extra 0.3 period's pulse.
    freq = 6.3e9
    time, volts = clock(freq, 3e-9, step=0.1e-12)
    phase = np.mod(time - 13e-12, 1 / freq) * freq
    current = -(1e-3 + 4e-3 * (phase < 0.2))
    assert measure.average_power(time, volts, current, VDD, 2e-9, 3e-9) == pytest.approx(VDD * 1.8e-3, rel=2e-3)
    # The sign: a source that takes current in (current > 0) gives negative power.
    assert measure.average_power(time, volts, -current, VDD, 2e-9, 3e-9) == pytest.approx(-VDD * 1.8e-3, rel=2e-3)


def test_power_needs_two_edges_and_whole_data():
    time, volts = clock(1.5e9, 3e-9)
    with pytest.raises(measure.MeasurementError):
        measure.average_power(time, volts, np.full_like(time, -1e-3), VDD, 2.5e-9, 3e-9)
    time, volts = clock(6e9, 3e-9)
    current = np.full_like(time, -1e-3)
    current[2600] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.average_power(time, volts, current, VDD, 2e-9, 3e-9)
    with pytest.raises(measure.MeasurementError):
        measure.average_power(time, volts, current[:-5], VDD, 2e-9, 3e-9)


def square(freq, t_end, high, delay=13e-12, step=0.25e-12, edge=4e-12):
    """A 0 to VDD clock of frequency freq, high for the share `high` of each period
    (between its vdd/2 crossings), with straight edges of `edge`."""
    time = np.arange(0, t_end + step / 2, step)
    period = 1 / freq
    phase = np.mod(time - delay, period)
    up = np.clip((phase + edge / 2) / edge, 0, 1)
    down = np.clip((phase - high * period + edge / 2) / edge, 0, 1)
    # the period wraps: a phase near its end lies in the next period's rising edge
    wrap = np.clip((phase - period + edge / 2) / edge, 0, 1)
    return time, VDD * np.clip(up - down + wrap, 0, 1)


@pytest.mark.parametrize("high", [0.5, 0.6, 0.4])
@pytest.mark.parametrize("freq", [3.1e9, 7.0e9, 11.0e9])
def test_high_fraction_of_known_squares(high, freq):
    # 0.6 and 0.4 are the same square with its edges swapped (inverted): a measure
    # that took the low time, or the falling edge for the rising one, reads 0.4 for 0.6.
    time, volts = square(freq, 3e-9, high)
    assert measure.high_fraction(time, volts, VDD, 2e-9, 3e-9) == pytest.approx(high, abs=1e-3)
    inverted = VDD - volts
    assert measure.high_fraction(time, inverted, VDD, 2e-9, 3e-9) == pytest.approx(1 - high, abs=1e-3)


def test_high_fraction_counts_whole_periods_only():
    # A 1 ns window of a 60 % square at 6.3 GHz holds 6.3 periods: the part period at
    # its end (high for its first 0.3 / 0.6 of the high time) must not move the figure.
    time, volts = square(6.3e9, 3e-9, 0.6)
    for start in (1.9e-9, 1.93e-9, 1.97e-9):
        assert measure.high_fraction(time, volts, VDD, start, start + 1e-9) == pytest.approx(0.6, abs=1e-3)


def test_high_fraction_with_a_missing_or_extra_edge_fails():
    time, volts = square(7e9, 3e-9, 0.5)
    # a missing edge pair: one period held high through its second half, so that a
    # falling and the next rising edge are gone and two periods read as one
    period = 1 / 7e9
    held = (time > 2.3e-9) & (time < 2.3e-9 + period)
    missing = np.where(held, VDD, volts)
    with pytest.raises(measure.MeasurementError, match="missing or extra"):
        measure.high_fraction(time, missing, VDD, 2e-9, 3e-9)
    # an extra pulse: a glitch low inside a high half makes two falling edges in a period
    glitch = volts.copy()
    rise = 13e-12 + period * np.ceil((2.4e-9 - 13e-12) / period)
    glitch[(time > rise + 0.15 * period) & (time < rise + 0.2 * period)] = 0.0
    with pytest.raises(measure.MeasurementError, match="missing or extra|falling edges"):
        measure.high_fraction(time, glitch, VDD, 2e-9, 3e-9)


def test_high_fraction_of_a_garbled_or_short_node_fails():
    time, volts = square(7e9, 3e-9, 0.5)
    bad = volts.copy()
    bad[9000] = np.nan
    for t, v in ((time, bad), (time[time < 2.5e-9], volts[time < 2.5e-9]), (time, np.full_like(time, VDD)),
                 (time, VDD / 2 + 0.1 * (volts / VDD - 0.5))):
        with pytest.raises(measure.MeasurementError):
            measure.high_fraction(t, v, VDD, 2e-9, 3e-9)
    # one rising edge in the window is no period
    time, volts = square(1.5e9, 3e-9, 0.5)
    with pytest.raises(measure.MeasurementError, match="rising edges"):
        measure.high_fraction(time, volts, VDD, 2.5e-9, 3e-9)


def duty_curves(values):
    """{code: {'d': [...]}}: made-up high fractions, one list of len(VCTL) a band."""
    return {code: {"d": list(d)} for code, d in values.items()}


def test_duty_figures_pick_the_lowest_and_highest_in_either_order():
    n = len(vco.VCTL)
    values = {0: [0.50] * n, 1: [0.50] * n, 2: [0.50] * n}
    values[2][1] = 0.47   # band 2 at vctl[1], lowest
    values[0][5] = 0.53   # band 0 at vctl[5], highest
    ends = {"bottom": 0.49, "top": 0.51}
    for order in (sorted(values), sorted(values, reverse=True)):
        figures = vco.duty_figures(duty_curves({code: values[code] for code in order}), ends)
        assert (figures["duty_min"], figures["duty_min_band"], figures["duty_min_vctl_v"]) == (0.47, 2, vco.VCTL[1])
        assert (figures["duty_max"], figures["duty_max_band"], figures["duty_max_vctl_v"]) == (0.53, 0, vco.VCTL[5])
        assert (figures["bottom_end_duty"], figures["top_end_duty"]) == (0.49, 0.51)


def test_duty_figures_with_a_point_missing_fail():
    n = len(vco.VCTL)
    with pytest.raises(measure.MeasurementError):
        vco.duty_figures(duty_curves({0: [0.5] * n, 1: [0.5] * (n - 1)}), {"bottom": 0.5, "top": 0.5})
    with pytest.raises(measure.MeasurementError):
        vco.duty_figures({}, {"bottom": 0.5, "top": 0.5})
    with pytest.raises(KeyError):
        vco.duty_figures(duty_curves({0: [0.5] * n}), {"bottom": 0.5})


def test_analysis_reads_each_band_duty():
    # A sine's high fraction is 0.5 at every point of every band.
    group = vco.GROUPS[1]
    curves = vco.analyse(synthetic_run(group, lambda code, vctl: 6e9), VDD, group)
    for code in group.bands:
        assert curves[code]["d"] == pytest.approx([0.5] * len(vco.VCTL), abs=2e-3)
