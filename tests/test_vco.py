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


def test_deck_codes_are_lsb_first(tmp_path):
    text = vco.deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert "Xr1 vctl hi vss vss vss ren1 ring1 vr1 vss ring" in text
    assert "Xr8 vctl vss vss vss hi ren8 ring8 vr8 vss ring" in text
    assert text.count(" outbuf\n") == vco.BANDS


def test_ends_deck_loads_the_real_divider_at_28(tmp_path):
    text = vco.deck_ends(tmp_path / "header.spice", tmp_path / "cells.spice")
    # Ring 0 is band 15 at 0.20 V (fmin), ring 1 band 0 at 0.50 V (fmax); m = 28 is 11100.
    assert "Vctl0 vctl0 0 0.2\n" in text and "Vctl1 vctl1 0 0.5\n" in text
    assert "Xr0 vctl0 hi hi hi hi ren0 ring0 vr0 vss ring" in text
    assert "Xr1 vctl1 vss vss vss vss ren1 ring1 vr1 vss ring" in text
    assert "Xdiv0 ring0 hi vss vss hi hi hi div0 vdd vss div" in text


def test_time_step_is_a_fiftieth_of_the_fastest_period():
    # 11.0 GHz: 90.91 ps a cycle, 1.818 ps a step, rounded down (never up) to 1.81 ps.
    assert vco.step_for(11.0e9) == pytest.approx(1.81e-12, abs=1e-16)
    assert vco.step_for(15.76e9) == pytest.approx(1.26e-12, abs=1e-16)
    assert vco.step_for(10e9) * 10e9 * vco.STEPS_PER_CYCLE <= 1
    for bad in (0.0, -1e9, float("nan")):
        with pytest.raises(measure.MeasurementError):
            vco.step_for(bad)


def test_decks_run_at_the_step_given_with_klu_and_only_their_vectors_saved(tmp_path):
    for text, vectors in ((vco.deck(tmp_path / "h", tmp_path / "c", 1.81e-12), vco.columns()),
                          (vco.deck_ends(tmp_path / "h", tmp_path / "c", 1.81e-12), vco.end_columns()),
                          (vco.deck_probe(tmp_path / "h", tmp_path / "c"), vco.probe_columns())):
        lines = text.split("\n")
        assert ".options method=trap klu" in lines
        assert f".save {' '.join(vectors)}" in lines
        assert "interp" not in text
        tran = [line for line in lines if line.startswith(".tran")]
        assert len(tran) == 1
    assert ".tran 1.81e-12 1.1e-08 0 1.81e-12 uic" in vco.deck(tmp_path / "h", tmp_path / "c", 1.81e-12)
    assert ".tran 1.81e-12 2e-09 0 1.81e-12 uic" in vco.deck_ends(tmp_path / "h", tmp_path / "c", 1.81e-12)


def test_probe_deck_is_the_fastest_ring_with_stand_in_loads(tmp_path):
    text = vco.deck_probe(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert "Vctl0 vctl0 0 0.5\n" in text
    assert "Xr0 vctl0 vss vss vss vss ren0 ring0 vr0 vss ring" in text
    assert "Xapd0 vss vdd ring0 apd0 INVxp67_ASAP7_75t_R" in text and " div\n" not in text
    assert ".tran 1e-12 1e-09 0 1e-12 uic" in text


def test_ends_analysis_of_a_known_run():
    time, fast = clock(10.4e9, vco.FIRST)
    _, slow = clock(3.1e9, vco.FIRST)
    f_min, f_max = vco.analyse_ends({"time": time, "v(ring0)": slow, "v(ring1)": fast}, VDD)
    assert (f_min, f_max) == pytest.approx((3.1e9, 10.4e9), rel=1e-3)
    with pytest.raises(measure.MeasurementError, match="band 0"):
        vco.analyse_ends({"time": time, "v(ring0)": slow, "v(ring1)": np.zeros_like(time)}, VDD)


def synthetic_run(freq_of, stop=None):
    """Waveforms as the bench reads them: band k oscillates at freq_of(k, vctl) at each point."""
    ends = vco.point_ends()
    step = 1e-12
    time = np.arange(0, ends[-1] + step / 2, step)
    data = {"time": time}
    for code in range(vco.BANDS):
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


def test_analysis_of_a_known_run():
    def freq_of(code, vctl):
        return (8e9 - 0.25e9 * code) * (1 + 0.5 * (vctl - 0.2))

    curves = vco.analyse(synthetic_run(freq_of), VDD)
    assert curves[15]["f"][0] == pytest.approx(freq_of(15, 0.2), rel=2e-3)
    assert curves[0]["f"][-1] == pytest.approx(freq_of(0, 0.5), rel=2e-3)
    assert curves[3]["p"][2] == pytest.approx(VDD * 1e-3)


def test_analysis_fails_on_a_ring_that_stopped():
    with pytest.raises(measure.MeasurementError, match="band 6"):
        vco.analyse(synthetic_run(lambda code, vctl: 6e9, stop=6), VDD)


def test_analysis_fails_on_missing_data():
    data = synthetic_run(lambda code, vctl: 6e9)
    del data["v(ring9)"]
    with pytest.raises(KeyError):
        vco.analyse(data, VDD)


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        vco.main()
