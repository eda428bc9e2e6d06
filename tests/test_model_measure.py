"""Known answers for the model bench's measurements (benches/model_measure.py, benches/model.py)."""

import numpy as np
import pytest

import model
import model_measure as mm

VDD = 0.7


def trapezoid(t_rise, t_fall, edge=10e-12, t_end=2e-9, step=0.5e-12):
    """A 0-VDD-0 pulse, 50 % points at t_rise and t_fall."""
    time = np.arange(0, t_end + step / 2, step)
    up = np.clip((time - (t_rise - edge / 2)) / edge, 0, 1)
    down = np.clip(((t_fall + edge / 2) - time) / edge, 0, 1)
    return time, VDD * np.minimum(up, down)


def test_pulse_edges_and_width():
    time, volts = trapezoid(0.3e-9, 0.34e-9)
    rise, fall = mm.pulse(time, volts, VDD, 0.1e-9, 0.5e-9)
    assert rise == pytest.approx(0.3e-9, abs=0.05e-12)
    assert fall - rise == pytest.approx(40e-12, abs=0.1e-12)   # not 20 or 80: no factor of 2


def test_pulse_absent_and_unfinished():
    time, volts = trapezoid(0.3e-9, 0.34e-9)
    assert mm.pulse(time, volts, VDD, 0.5e-9, 1.0e-9) is None
    time, volts = trapezoid(1.9e-9, 5e-9)           # rises, never falls within the data
    with pytest.raises(mm.MeasurementError):
        mm.pulse(time, volts, VDD, 1.5e-9, 2e-9)


def test_first_crossing_falling_and_missing():
    time, volts = trapezoid(0.3e-9, 0.8e-9)
    assert mm.first_crossing(time, volts, VDD / 2, False, 0, 2e-9) == pytest.approx(0.8e-9, abs=0.05e-12)
    with pytest.raises(mm.MeasurementError):
        mm.first_crossing(time, volts, VDD / 2, True, 0.5e-9, 2e-9)


def test_charge_of_a_rectangle():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time >= 1e-9) & (time < 2e-9), 1e-6, 0.0)
    assert mm.charge(time, current, 0, 4e-9) == pytest.approx(1e-15, rel=2e-3)
    # a sink gives a negative charge
    assert mm.charge(time, -current, 0.5e-9, 3e-9) == pytest.approx(-1e-15, rel=2e-3)
    with pytest.raises(mm.MeasurementError):
        mm.charge(time, current, 1e-9, 5e-9)


def test_garbled_waveform_fails():
    time, volts = trapezoid(0.3e-9, 0.34e-9)
    volts[100] = np.nan
    with pytest.raises(mm.MeasurementError):
        mm.pulse(time, volts, VDD, 0, 1e-9)
    with pytest.raises(mm.MeasurementError):
        mm.value_at(time[:5], volts[:4], 0)


def test_line_fit_and_zero_crossing():
    x = np.array([-10e-12, 0.0, 10e-12])
    y = 8e3 * 4e-9 * (x + 3e-12)              # G_t = 8 nA/ps, zero at -3 ps
    slope, _ = mm.line_fit(x, y)
    assert slope / 4e-9 == pytest.approx(8e3, rel=1e-9)
    assert mm.zero_crossing(x, y) == pytest.approx(-3e-12, abs=1e-18)
    assert mm.zero_crossing(x[::-1], y[::-1]) == pytest.approx(-3e-12, abs=1e-18)
    with pytest.raises(mm.MeasurementError):
        mm.line_fit([1.0], [2.0])
    with pytest.raises(mm.MeasurementError):
        mm.line_fit([1.0, 1.0], [2.0, 3.0])


def test_captured():
    assert mm.captured((0, 1), (0, 1)) is True
    assert mm.captured((0, 1), None) is False
    assert mm.captured(None, (0, 1)) is False
    with pytest.raises(mm.MeasurementError):
        mm.captured(None, None)


@pytest.mark.parametrize("edge", [35.3e-12, -38.7e-12])
def test_bisect_edge_finds_a_known_boundary_on_either_side(edge):
    def inside(offset):
        return abs(offset) < abs(edge), offset + 0.4e-12    # measured a little off the asked offset
    outer = np.sign(edge) * 60e-12
    last_in, first_out = mm.bisect_edge(0.0, outer, inside, 1e-12)
    assert abs(last_in) < abs(edge) + 0.4e-12 and abs(first_out) > abs(edge) - 0.4e-12
    assert (last_in + first_out) / 2 == pytest.approx(edge + 0.4e-12, abs=0.6e-12)


def test_bisect_edge_gives_up():
    with pytest.raises(mm.MeasurementError):
        mm.bisect_edge(0.0, 60e-12, lambda x: x < 30e-12, 1e-15, max_steps=5)


def test_dead_zone_known_answer_in_either_order():
    offsets = np.array([0, 20, 40, 60, 80, 100, 130]) * 1e-12
    widths = np.clip(offsets - 50e-12, 0, None)           # a dead zone of 50 ps, slope 1
    assert mm.dead_zone(offsets, widths) == pytest.approx(50e-12, abs=1e-15)
    assert mm.dead_zone(offsets[::-1], widths[::-1]) == pytest.approx(50e-12, abs=1e-15)
    assert mm.dead_zone_bracket(offsets, widths) == (pytest.approx(40e-12), pytest.approx(60e-12))


def test_dead_zone_fails_on_bad_sweeps():
    offsets = np.array([0, 20, 40, 60]) * 1e-12
    with pytest.raises(mm.MeasurementError):
        mm.dead_zone(offsets, np.zeros(4))                       # never passes: beyond the sweep
    with pytest.raises(mm.MeasurementError):
        mm.dead_zone(offsets, np.array([5, 10, 20, 30]) * 1e-12)   # passes at 0: below the sweep
    with pytest.raises(mm.MeasurementError):
        mm.dead_zone(offsets, np.array([0, 10, 0, 30]) * 1e-12)    # not monotonic


def test_steady_frequency():
    time = np.arange(0, 3e-9, 0.5e-12)
    volts = VDD / 2 * (1 + np.sin(2 * np.pi * 6.3e9 * time))
    assert mm.steady_frequency(time, volts, VDD, 1e-9, 3e-9) == pytest.approx(6.3e9, rel=1e-3)
    with pytest.raises(mm.MeasurementError):
        mm.steady_frequency(time, 0.5 * volts, VDD, 1e-9, 3e-9)


def test_ring_edge_after():
    assert mm.ring_edge_after([1.0, 2.0, 3.0], 2.5) == 2.0
    with pytest.raises(mm.MeasurementError):
        mm.ring_edge_after([1.0, 2.0], 0.5)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "p.txt"
    mm.write_params(path, {"gt_a_s_g16": 8.1e3, "band03_f_hz": [5.1e9, 5.6e9, 6.0e9], "r1_ohm": 16500})
    text = path.read_text().split("\n")
    assert text[0] == "gt_a_s_g16 8100"
    back = mm.read_params(path)
    assert back["band03_f_hz"] == [5.1e9, 5.6e9, 6.0e9]
    assert back["r1_ohm"] == 16500.0


@pytest.mark.parametrize("line", ["gt 1 2", "Gt 1", "gt one", "gt nan", "gt 1,", ""])
def test_parameter_file_garbled(tmp_path, line):
    path = tmp_path / "p.txt"
    path.write_text(line + "\n")
    with pytest.raises(mm.MeasurementError):
        mm.read_params(path)


def test_parameter_file_refuses_bad_values(tmp_path):
    with pytest.raises(mm.MeasurementError):
        mm.write_params(tmp_path / "p.txt", {"x": float("inf")})
    with pytest.raises(mm.MeasurementError):
        mm.write_params(tmp_path / "p.txt", {"X y": 1.0})
    with pytest.raises(mm.MeasurementError):
        mm.write_params(tmp_path / "p.txt", {"x": []})


NETLIST = """* cells
.subckt lpf icp vctl vss
R1 icp n1 {16.5k*rscale}
C1 n1 vss {16p*cscale}
C2 icp vss {0.3p*cscale}
R2 icp vctl {13k*rscale}
C3 vctl vss {0.2p*cscale}
.ends lpf
.subckt pump vp vn pul pulb
+ icp vbn vdd vss
.ends pump
"""


def test_ports_and_instances():
    cells = model.read_ports(NETLIST)
    assert cells["pump"] == ["vp", "vn", "pul", "pulb", "icp", "vbn", "vdd", "vss"]
    line = model.instance(cells, "f", "lpf", {"vctl": "b", "icp": "a", "vss": "0"})
    assert line == "xf a b 0 lpf"
    with pytest.raises(model.spice.SimulationError):
        model.instance(cells, "f", "lpf", {"icp": "a", "vss": "0"})              # a port not driven
    with pytest.raises(model.spice.SimulationError):
        model.instance(cells, "f", "lpf", {"icp": "a", "vctl": "b", "vss": "0", "en": "1"})
    with pytest.raises(model.spice.SimulationError):
        model.instance(cells, "f", "nokit_cell", {})


def test_lpf_wire_loads():
    text = NETLIST.replace("C3 vctl vss {0.2p*cscale}", "C3 vctl vss {0.2p*cscale}\nCw1 n1 vss {cwire}\nCw2 vctl vss {cwire}")
    values = {"r1": 1, "c1": 1, "c2": 1, "r2": 1, "c3": 1, "cw1": 0.15e-15, "cw2": 0.2e-15}
    assert model.lpf_wire_loads(text, values) == {"n1": 0.15e-15, "vctl": 0.2e-15}


def test_lpf_elements():
    assert model.lpf_elements(NETLIST) == ["r1", "c1", "c2", "r2", "c3"]
    with pytest.raises(mm.MeasurementError):
        model.lpf_elements(".subckt ring a b\n.ends\n")


def test_ring_times_place_each_edge_at_its_offset():
    timing = {"refd_delay": 100e-12, "drive_delay": 28e-12}
    times = model.ring_times([0.0, 10e-12], timing)
    period = 1 / (28 * 250e6)
    assert len(times) == 8
    # the third edge of each group is the one at the offset, seen at the ring node
    assert times[2] + timing["drive_delay"] == pytest.approx(model.T0 + 100e-12)
    assert times[6] + timing["drive_delay"] == pytest.approx(model.T0 + model.T_REF + 110e-12)
    assert times[3] - times[2] == pytest.approx(period)


def test_gain_table_known_slope_and_sign():
    chain = {"zero": {"dt": 0.5e-12}, "plus": {"dt": 10.5e-12}, "minus": {"dt": -9.5e-12}}
    gt = 6e3                                           # A/s: 6 nA/ps
    charges = {}
    for name, c in chain.items():
        charges[(3, name)] = gt * model.T_REF * (c["dt"] + 2e-12)
    charges[(3, "sat_hi")], charges[(3, "sat_lo")] = 1.5e-15, -0.9e-15
    table = model.gain_table({3: None}, charges, chain)
    g, offset, hi, lo = table[3]
    assert g == pytest.approx(gt, rel=1e-9)
    assert offset == pytest.approx(-2e-12, abs=1e-18)
    assert (hi, lo) == (1.5e-15, -0.9e-15)
    # the wrong sign (more lag, less charge) must fail
    flipped = {k: -v for k, v in charges.items()}
    with pytest.raises(mm.MeasurementError):
        model.gain_table({3: None}, flipped, chain)


def test_interpolate_codes_between_simulated_codes():
    measured = {0: (2e3, -1e-12, 1e-15, 1e-15), 15: (5e3, -4e-12, 2e-15, 2e-15),
                16: (5.2e3, -4e-12, 2e-15, 2e-15), 31: (9e3, 2e-12, 3e-15, 3e-15)}
    saved = model.PAC_SEGMENTS
    try:
        model.PAC_SEGMENTS = [(0, 15), (16, 31)]
        table = model.interpolate_codes(measured, 32)
    finally:
        model.PAC_SEGMENTS = saved
    assert table[5][0] == pytest.approx(2e3 + 3e3 * 5 / 15)
    assert table[20][0] == pytest.approx(5.2e3 + 3.8e3 * 4 / 15)
    assert table[20][2] is None and table[16][2] == 2e-15
    with pytest.raises(mm.MeasurementError):
        model.interpolate_codes({0: measured[0], 31: measured[31]}, 32)   # 0..15 has no upper end


def test_scale_bank_maps_the_reference_code_onto_the_chain():
    chain = {"zero": {"vp": 0.396, "vn": 0.394, "vr": 0.300},
             "plus": {"vp": 0.427, "vn": 0.397, "vr": 0.302}}
    bank = {16: {"zero": (0.405, 0.403, 0.301), "plus": (0.433, 0.404, 0.301)},
            31: {"zero": (0.501, 0.499, 0.301), "plus": (0.551, 0.494, 0.301)}}
    levels, scales = model.scale_bank(bank, chain, 16)
    assert levels[16]["zero"] == (pytest.approx(0.396), pytest.approx(0.394))
    assert levels[16]["plus"] == (pytest.approx(0.427), pytest.approx(0.397))
    # code 31 rises twice as far above the reset level as code 16 in the bank: so on the chain
    rise16 = 0.396 - 0.300
    assert levels[31]["zero"][0] - 0.300 == pytest.approx(rise16 * 0.200 / 0.104, rel=1e-9)
    bad = {16: {"zero": (0.405, 0.403, 0.301), "plus": (0.500, 0.404, 0.301)}}
    with pytest.raises(mm.MeasurementError):
        model.scale_bank(bad, chain, 16)


def test_model_step_missing_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(model.spice.SimulationError, match="missing"):
        model.run_model_step(tmp_path / "p.txt", tmp_path, {})


def test_stepping_log_allowance():
    good = ("Warning: singular matrix:  check node xpc3.m\nNote: Starting dynamic gmin stepping\n"
            "Note: Dynamic gmin stepping completed\nprechg_0 = 0.2\n")
    model.check_stepping_log(good)
    with pytest.raises(model.spice.SimulationError):
        model.check_stepping_log("Warning: singular matrix:  check node xpc3.m\nprechg_0 = 0.2\n")
    with pytest.raises(model.spice.SimulationError):
        # a singular matrix after the stepping, or an aborted analysis, still fails
        model.check_stepping_log(good + "Warning: singular matrix: check node x\n")
    with pytest.raises(model.spice.SimulationError):
        model.check_stepping_log(good + "doAnalyses: TRAN:  Timestep too small\n")


def chain_cycle(dt, up_w, dn_w, vp, vn, t_refd=model.T0 + 100e-12, step=0.5e-12):
    """Synthetic waveforms of one chain cycle (cycle 0): refd, window, ring, pulses, held levels."""
    time = np.arange(0, model.T0 + model.T_REF + 0.2e-9, step)

    def pulse_wave(rise, fall, edge=8e-12):
        up = np.clip((time - (rise - edge / 2)) / edge, 0, 1)
        down = np.clip(((fall + edge / 2) - time) / edge, 0, 1)
        return VDD * np.minimum(up, down)

    later = t_refd + max(dt, 0.0)
    end = later + 38e-12
    data = {"time": time,
            "v(refd)": pulse_wave(t_refd, t_refd + 2e-9),
            "v(win)": pulse_wave(t_refd - 45e-12, t_refd + 49e-12),
            "v(ring)": pulse_wave(t_refd + dt, t_refd + dt + 70e-12),
            "v(up)": pulse_wave(end - up_w, end) if up_w else np.zeros_like(time),
            "v(dn)": pulse_wave(end - dn_w, end) if dn_w else np.zeros_like(time),
            "v(pul)": pulse_wave(t_refd + 220e-12, t_refd + 1250e-12),
            "v(rst_pac)": pulse_wave(t_refd + 1.5e-9, t_refd + 2.55e-9)}
    held = (time > end) & (time < t_refd + 1.5e-9)
    data["v(vp)"] = np.where(held, vp, 0.3)
    data["v(vn)"] = np.where(held, vn, 0.3)
    data["i(vicp)"] = np.where((time > t_refd + 220e-12) & (time < t_refd + 1250e-12), 1e-7, 0.0)
    return data


def test_cycle_figures_known_cycle():
    data = chain_cycle(10e-12, 48e-12, 38e-12, 0.427, 0.397)
    c = model.cycle_figures(data, VDD, 0)
    assert c["dt"] == pytest.approx(10e-12, abs=0.05e-12)        # ring late: positive, not -10
    assert c["win"] == (pytest.approx(-45e-12, abs=0.1e-12), pytest.approx(49e-12, abs=0.1e-12))
    assert c["captured"]
    assert (c["up"][1] - c["up"][0]) == pytest.approx(48e-12, abs=0.1e-12)
    assert (c["vp"], c["vn"]) == (pytest.approx(0.427), pytest.approx(0.397))   # not swapped
    assert c["pul"][1] - c["pul"][0] == pytest.approx(1.03e-9, abs=0.1e-12)
    assert c["vr"] == pytest.approx(0.3)
    assert c["q_cycle"] == pytest.approx(1e-7 * 1.03e-9, rel=1e-2)
    early = model.cycle_figures(chain_cycle(-10e-12, 38e-12, 48e-12, 0.397, 0.427), VDD, 0)
    assert early["dt"] == pytest.approx(-10e-12, abs=0.05e-12)


def test_cycle_figures_outside_capture_and_missing_window():
    c = model.cycle_figures(chain_cycle(60e-12, 108e-12, 0, 0.61, 0.30), VDD, 0)
    assert not c["captured"]
    data = chain_cycle(0.0, 40e-12, 40e-12, 0.4, 0.4)
    data["v(win)"] = np.zeros_like(data["time"])
    with pytest.raises(mm.MeasurementError):
        model.cycle_figures(data, VDD, 0)


def test_cycle_figures_with_the_ring_stopped():
    """ring_edge False: the ring node held high, the APD's dn alone (side x); no offset, the
    held levels sampled as in any cycle; with neither pulse, halfway from win's close."""
    data = chain_cycle(0.0, 0, 64e-12, 0.30, 0.45)
    data["v(ring)"] = np.full_like(data["time"], VDD)
    with pytest.raises(mm.MeasurementError):
        model.cycle_figures(data, VDD, 0)                       # a running cycle needs a ring edge
    c = model.cycle_figures(data, VDD, 0, ring_edge=False)
    assert c["dt"] is None and not c["captured"] and c["up"] is None
    assert (c["dn"][1] - c["dn"][0]) == pytest.approx(64e-12, abs=0.1e-12)
    assert (c["vp"], c["vn"]) == (pytest.approx(0.30), pytest.approx(0.45))   # not swapped
    assert c["t_sample"] == pytest.approx((c["dn"][1] - c["refd"] + 220e-12) / 2, abs=0.5e-12)
    quiet = chain_cycle(0.0, 0, 0, 0.30, 0.45)
    quiet["v(ring)"] = np.full_like(quiet["time"], VDD)
    with pytest.raises(mm.MeasurementError):
        model.cycle_figures(quiet, VDD, 0, ring_edge=True)
    c = model.cycle_figures(quiet, VDD, 0, ring_edge=False)
    assert c["up"] is None and c["dn"] is None
    assert c["t_sample"] == pytest.approx((49e-12 + 220e-12) / 2, abs=0.5e-12)


def test_ring_still_known_levels_and_a_ring_that_runs():
    time = np.arange(0, 4e-9, 1e-12)
    held = np.where(time < 1e-9, VDD * (np.sin(2 * np.pi * 7e9 * time) > 0), 0.69)
    mean, lo, hi = mm.ring_still(time, held, VDD, 1.5e-9, 3.5e-9)
    assert (mean, lo, hi) == (pytest.approx(0.69), pytest.approx(0.69), pytest.approx(0.69))
    low = np.where(time < 1e-9, held, 0.02)                 # held low: a level, not a failure
    assert mm.ring_still(time, low, VDD, 1.5e-9, 3.5e-9)[0] == pytest.approx(0.02)
    with pytest.raises(mm.MeasurementError):
        mm.ring_still(time, held, VDD, 0.5e-9, 3.5e-9)     # it still ran in the span
    late = held.copy()
    late[(time > 2e-9) & (time < 2.05e-9)] = 0.1           # one edge after the stop
    with pytest.raises(mm.MeasurementError):
        mm.ring_still(time, late, VDD, 1.5e-9, 3.5e-9)
    with pytest.raises(mm.MeasurementError):
        mm.ring_still(time, held, VDD, 1.5e-9, 5e-9)       # beyond the data
    with pytest.raises(mm.MeasurementError):
        mm.ring_still(time, np.where(time > 3e-9, np.nan, held), VDD, 1.5e-9, 3.5e-9)


def test_stopped_charges_keep_their_sign():
    assert mm.stopped_charges({20: -1.0e-15, 28: 0.5e-15}) == {20: -1.0e-15, 28: 0.5e-15}
    for bad in ({}, {28: float("nan")}, {28: 2e-13}, {28: -2e-13}, {28: "x"}, {28: None}):
        with pytest.raises(mm.MeasurementError):
            mm.stopped_charges(bad)


def test_saturated_offsets_inside_the_window_outside_the_capture():
    lo, hi = model.saturated_offsets((-38e-12, 36e-12), (-44.6e-12, 49e-12))
    assert lo == pytest.approx(-41.3e-12) and hi == pytest.approx(42.5e-12)
    # a capture as wide as the window: beyond the window's edges
    lo, hi = model.saturated_offsets((-44e-12, 48e-12), (-44.6e-12, 49e-12))
    assert lo == pytest.approx(-49.6e-12) and hi == pytest.approx(54e-12)


def test_parameter_names_are_the_model_files():
    """parameters() writes every required name of the model's parameter file and no other."""
    curves = {b: [5e9 + b, 5.5e9, 6e9, 6.4e9] for b in range(16)}
    timing = {"win": (-44e-12, 49e-12), "pul": (0.22e-9, 1.25e-9), "refd_after_ref_buf": 68e-12}
    table = {c: (3e3 + 100 * c, -1e-13 * (c + 1), 2.8e-15, 2.9e-15) for c in range(32)}
    chain = {"code": 16}
    filt = {"r1": 16.5e3, "c1": 16e-12, "c2": 0.3e-12, "r2": 13e3, "c3": 0.2e-12}
    aid = {"dz_up": 80e-12, "dz_dn": 84e-12, "i_up": 18e-6, "i_dn": 19e-6, "pfd_offset": 1e-12, "pfd_rst": 44e-12,
           "sides": {"up": {"w0": 10e-12, "wp": 12e-12, "gw": 5e-12}, "dn": {"w0": 11e-12, "wp": 16e-12, "gw": 7e-12}}}
    measured = {"window": {"lo": 0.12, "hi": 0.59}, "prechg_r": [6e3, 9e3, 7e3], "prechg_steps": (0.0606, 0.0636),
                "ring_start": 133e-12,
                "channels": {20: {"capture": (-43e-12, 41e-12), "div_delay": 68e-12, "gt_scale": 0.98},
                             28: {"capture": (-42e-12, 42e-12), "div_delay": 62e-12, "gt_scale": 1.01}},
                "saturation": mm.saturated_charges(2.8e-15, 2.9e-15),
                "stopped": {20: -0.9e-15, 28: -1.1e-15}, "chain_code": 16}
    p = model.parameters(curves, timing, (-38e-12, 36e-12), chain, table, filt, [0.2 + 0.02 * k for k in range(16)],
                         62e-12, aid, measured)
    required = ({"ring_points", "vctl_min_v", "vctl_max_v", "q_sat_c", "capture_early_s", "capture_late_s",
                 "pump_delay_s", "td_s", "dead_zone_s", "aid_i_a",
                 "div_delay_s", "r1_ohm", "c1_f", "c2_f", "r2_ohm", "c3_f"}
                | {f"ring_vctl_v_{k}" for k in range(4)} | {f"ring_f_hz_{b}_{k}" for b in range(16) for k in range(4)}
                | {f"gt_a_per_s_{c}" for c in range(32)} | {f"prechg_v_{k}" for k in range(16)})
    optional = ({"prechg_r_ohm", "prechg_step_up_v", "prechg_step_dn_v", "ring_start_s", "apd_outside_up", "pfd_offset_s", "pfd_rst_s", "vctl_init_v",
                 "refd_delay_s", "dead_zone_dn_s", "q_sat_dn_c", "q_stopped_c", "q_stopped_code",
                 "q_stopped_c_ch20", "q_stopped_c_ch28", "aid_w0_s", "aid_w0_dn_s", "aid_wp_s", "aid_wp_dn_s",
                 "gate_w_s", "gate_w_dn_s"}
                | {f"lock_offset_s_{c}" for c in range(32)}
                | {f"{name}_ch{n}" for n in (20, 28)
                   for name in ("capture_early_s", "capture_late_s", "div_delay_s", "gt_scale")})
    assert required <= set(p)
    assert set(p) <= required | optional
    assert p["pump_delay_s"] == pytest.approx(0.735e-9) and p["td_s"] == pytest.approx(1.03e-9)
    assert p["dead_zone_s"] == 80e-12 and p["dead_zone_dn_s"] == 84e-12   # up (late) and down (early) sides
    # each side's widths under the model's names, the up side's on the plain name
    assert (p["aid_w0_s"], p["aid_w0_dn_s"], p["aid_wp_s"], p["aid_wp_dn_s"], p["gate_w_s"], p["gate_w_dn_s"]) == \
        (10e-12, 11e-12, 12e-12, 16e-12, 5e-12, 7e-12)
    # q_sat_c the late (up) side's charge, q_sat_dn_c the early side's magnitude, not swapped
    assert p["q_sat_c"] == 2.8e-15 and p["q_sat_dn_c"] == 2.9e-15 and p["apd_outside_up"] == 1
    assert p["capture_early_s"] < 0 < p["capture_late_s"]
    # measured in place of the former typed window and defaults
    assert (p["vctl_min_v"], p["vctl_max_v"]) == (0.12, 0.59)
    assert p["prechg_r_ohm"] == 9e3 and p["ring_start_s"] == 133e-12 and p["prechg_step_up_v"] == 0.0606 and p["prechg_step_dn_v"] == 0.0636
    # each code's own offset, by its code (not shifted by one)
    assert p["lock_offset_s_7"] == pytest.approx(-8e-13) and p["lock_offset_s_0"] == pytest.approx(-1e-13)
    assert len([k for k in p if k.startswith("lock_offset_s_")]) == 32
    assert p["capture_early_s_ch20"] == -43e-12 and p["capture_late_s_ch20"] == 41e-12
    assert p["div_delay_s_ch20"] == 68e-12 and p["div_delay_s_ch28"] == 62e-12
    assert p["gt_scale_ch20"] == 0.98 and p["gt_scale_ch28"] == 1.01
    # the model reads no window: win's edges are figures only, not parameters
    assert "window_early_s" not in p and "window_late_s" not in p
    # the stopped ring's charge by channel, signed, not swapped; the plain name TOP_CHANNEL's
    assert (p["q_stopped_c_ch20"], p["q_stopped_c_ch28"], p["q_stopped_c"]) == (-0.9e-15, -1.1e-15, -1.1e-15)
    assert p["q_stopped_code"] == 16


def test_fine_offsets_fill_each_sides_bracket():
    ps = 1e-12
    # coarse rows (measured, upd, dnd, q): the drive adds 15 ps to every nominal offset
    nominal = [0.0, 10 * ps, -10 * ps, 20 * ps, -20 * ps, 30 * ps, -30 * ps, 40 * ps, -40 * ps, -50 * ps]
    def widths(o):
        return (max(o - 16.5 * ps, 0.0), max(-o - 27.2 * ps, 0.0))
    rows = [(n + 15 * ps, *widths(n + 15 * ps), 0.0) for n in nominal]
    placed = [(n, n + 15 * ps) for n in nominal]
    # up: quiet at +15, passing at +25: +17, +19, +21, +23 measured, nominal 15 ps less
    up = model.fine_offsets(rows, placed, 1, step=2 * ps)
    assert up == pytest.approx([2 * ps, 4 * ps, 6 * ps, 8 * ps])
    # down: quiet at -25 (measured), passing at -35: -27 .. -33 measured
    dn = model.fine_offsets(rows, placed, -1, step=2 * ps)
    assert dn == pytest.approx([-42 * ps, -44 * ps, -46 * ps, -48 * ps])
    # the bench's own step (AID_FINE_STEP, 1 ps): the bracket filled at 1 ps
    assert len(model.fine_offsets(rows, placed, 1)) == 9
    # in the other order the same offsets
    assert model.fine_offsets(rows[::-1], placed[::-1], 1, step=2 * ps) == pytest.approx(up)
    # a side that no coarse offset brackets fails
    with pytest.raises(mm.MeasurementError):
        model.fine_offsets([(r[0], 0.0, 0.0, 0.0) for r in rows], placed, 1)
    # a pulse at a smaller offset than one without fails
    bad = rows + [(12 * ps, 3 * ps, 0.0, 0.0), (14 * ps, 0.0, 0.0, 0.0)]
    with pytest.raises(mm.MeasurementError):
        model.fine_offsets(bad, placed + [(-3 * ps, 12 * ps), (-1 * ps, 14 * ps)], 1)


def test_beyond_offsets_past_a_sides_only_passing_offset():
    ps = 1e-12
    # the drive adds 24 ps to every nominal offset (as at ss, N = 28): the down side's
    # only passing offset is the far one, -64 nominal (-40 measured)
    nominal = [0.0, 12 * ps, -12 * ps, 36 * ps, -36 * ps, 64 * ps, -64 * ps]
    def widths(o):
        return (max(o - 20 * ps, 0.0), max(-o - 38 * ps, 0.0))
    rows = [(n + 24 * ps, *widths(n + 24 * ps), 0.0) for n in nominal]
    placed = [(n, n + 24 * ps) for n in nominal]
    # down: one passing offset (-40 measured): one more 2 ps past it, -42 measured, nominal 24 ps less
    assert model.beyond_offsets(rows, placed, -1, 2 * ps) == pytest.approx([-66 * ps])
    # three wanted: two more, 2 and 4 ps past it
    assert model.beyond_offsets(rows, placed, -1, 2 * ps, need=3) == pytest.approx([-66 * ps, -68 * ps])
    # up: +36, +60 and +88 measured pass already: nothing to add
    assert model.beyond_offsets(rows, placed, 1, 2 * ps) == []
    # in the other order the same
    assert model.beyond_offsets(rows[::-1], placed[::-1], -1, 2 * ps) == pytest.approx([-66 * ps])
    # a side with no passing offset at all: nothing here (fine_offsets fails there)
    quiet = [(r[0], r[1], 0.0, 0.0) for r in rows]
    assert model.beyond_offsets(quiet, placed, -1, 2 * ps) == []
    # the up side of a drive with no skew, one passing offset at +30: +33 with a 3 ps step
    rows0 = [(0.0, 0.0, 0.0, 0.0), (20 * ps, 0.0, 0.0, 0.0), (30 * ps, 4 * ps, 0.0, 0.0), (-30 * ps, 0.0, 2 * ps, 0.0)]
    placed0 = [(r[0], r[0]) for r in rows0]
    assert model.beyond_offsets(rows0, placed0, 1, 3 * ps) == pytest.approx([33 * ps])


def test_first_lost_steps_past_win_until_the_apd_lets_go():
    asked = []

    def taken_until(edge):
        def taken(dt):
            asked.append(dt)
            return (dt <= edge if dt > 0 else dt >= edge), dt + 0.1e-12
        return taken

    # late side: win's fall at +43.7 ps, the APD follows to +52 ps: +48.7 taken, +58.7 lost
    assert model.first_lost(43.7e-12, 1, taken_until(52e-12)) == pytest.approx(58.7e-12)
    assert asked == [pytest.approx(48.7e-12), pytest.approx(58.7e-12)]
    # early side, lost at the first offset (5 ps before win opens): one run
    asked.clear()
    assert model.first_lost(-41.9e-12, -1, taken_until(-44e-12)) == pytest.approx(-46.9e-12)
    assert len(asked) == 1
    # still followed at every offset inside half a 7 GHz period less 10 ps (61.4 ps): fails
    asked.clear()
    with pytest.raises(mm.MeasurementError):
        model.first_lost(43.7e-12, 1, taken_until(80e-12))
    assert max(asked) == pytest.approx(model.OUTER_LIMIT) and len(asked) == 3
    # win's fall within 5 ps of that limit (ss: +58.8 ps): asked at the limit, once
    asked.clear()
    assert model.first_lost(58.8e-12, 1, taken_until(55e-12)) == pytest.approx(model.OUTER_LIMIT)
    assert asked == [pytest.approx(model.OUTER_LIMIT)]
    asked.clear()
    assert model.first_lost(-58.8e-12, -1, taken_until(-55e-12)) == pytest.approx(-model.OUTER_LIMIT)
    asked.clear()
    with pytest.raises(mm.MeasurementError):
        model.first_lost(58.8e-12, 1, taken_until(70e-12))
    assert len(asked) == 1


LINE = (1.0, 2e-12)      # up - dn = dt + 2 ps inside the capture


def test_follows_line_takes_a_linear_output_and_rejects_a_departed_one():
    # dt = +30 ps: up 40 ps, dn 8 ps, difference 32 ps = the line's 32 ps
    assert mm.follows_line((0, 40e-12), (0, 8e-12), 30e-12, LINE, 5e-12) is True
    # the same pulses at -30 ps (a swapped sign) lie 60 ps off the line
    assert mm.follows_line((0, 40e-12), (0, 8e-12), -30e-12, LINE, 5e-12) is False
    # swapped edges: dn the longer at +30 ps
    assert mm.follows_line((0, 8e-12), (0, 40e-12), 30e-12, LINE, 5e-12) is False
    # half the slope (a factor of 2): difference 16 ps at +30 ps
    assert mm.follows_line((0, 24e-12), (0, 8e-12), 30e-12, LINE, 5e-12) is False


def test_follows_line_at_the_tolerance_in_both_directions():
    assert mm.follows_line((0, 44e-12), (0, 8e-12), 30e-12, LINE, 5e-12) is True     # 4 ps above
    assert mm.follows_line((0, 28e-12), (0, 0), 30e-12, LINE, 5e-12) is True        # 4 ps below
    assert mm.follows_line((0, 46e-12), (0, 8e-12), 30e-12, LINE, 5e-12) is False    # 6 ps above
    assert mm.follows_line((0, 26e-12), (0, 0), 30e-12, LINE, 5e-12) is False        # 6 ps below


def test_follows_line_one_sided_or_garbled():
    assert mm.follows_line((0, 60e-12), None, 50e-12, LINE, 5e-12) is False
    assert mm.follows_line(None, (0, 60e-12), -50e-12, LINE, 5e-12) is False
    with pytest.raises(mm.MeasurementError):
        mm.follows_line(None, None, 0.0, LINE, 5e-12)
    with pytest.raises(mm.MeasurementError):
        mm.follows_line((0, 1e-12), (0, 1e-12), 0.0, LINE, 0.0)


def test_wrong_sign_runs_known_rows():
    rows = [(-49.87e-12, 105.9e-12, 0.0),        # early, up alone: wrong (the tt capture stage)
            (-46.84e-12, 0.0, 64.6e-12),         # early, dn alone: right
            (-41.94e-12, 40.6e-12, 77.8e-12),    # early, both, dn longer: right
            (48.71e-12, 75.6e-12, 0.0),          # late, up alone: right
            (35.66e-12, 40.0e-12, 64.7e-12),     # late, dn longer (swapped): wrong
            (40e-12, 50e-12, 50e-12)]            # no difference: not the error's sign
    wrong = model.wrong_sign_runs(rows)
    assert [w[0] for w in wrong] == [-49.87e-12, 35.66e-12, 40e-12]
    assert model.wrong_sign_runs([]) == []
    with pytest.raises(mm.MeasurementError):
        model.wrong_sign_runs([(float("nan"), 1e-12, 0.0)])


def test_stage_capture_on_a_synthetic_apd(monkeypatch):
    """stage_capture's bisection and wrong-sign list on an APD made of rules, no simulator.

    Capture -39 to +32 ps (up - dn = dt - 1 ps, up 40 ps), outside it the error's sign
    (dn 77 ps alone early, up 70 ps alone late), except up 105.9 ps alone from -51.5 to
    -49 ps (the tt race); win -45.8 to +48.0 ps, so the outer runs are at -50.8 (wrong)
    and +53.0 ps.
    """
    def apd(dt):
        ps = dt * 1e12
        if -39 <= ps <= 32:
            return (0, 40e-12 + max(ps - 1, 0) * 1e-12), (0, 40e-12 + max(1 - ps, 0) * 1e-12)
        if -51.5 <= ps <= -49:
            return (0, 105.9e-12), None
        return ((None, (0, 77e-12)) if ps < 0 else ((0, 70e-12), None))

    monkeypatch.setattr(model, "capture_ren", lambda dt, timing, ring: dt)
    monkeypatch.setattr(model, "capture_deck", lambda bench, title, data, t_stop, t_ren, ring, cols: t_ren)

    def figures(dt, vdd, k, t0=model.T0):
        up, dn = apd(dt)
        return {"dt": dt, "up": up, "dn": dn, "captured": up is not None and dn is not None}

    monkeypatch.setattr(model, "cycle_figures", figures)

    class FakeBench:
        vdd = VDD

        def run(self, name, text, columns, t_end=None):
            return text

    timing = {"refd_delay": 100e-12, "win": (-45.8e-12, 48.0e-12)}
    lo, hi, runs, line, wrong = model.stage_capture(FakeBench(), timing, {"rises": [172e-12, 317e-12, 461e-12]})
    assert lo == pytest.approx(-39e-12, abs=1.5e-12) and hi == pytest.approx(32e-12, abs=1.5e-12)
    assert line[0] == pytest.approx(1.0, rel=1e-6)
    assert [w[0] for w in wrong] == [pytest.approx(-50.8e-12)]
    assert wrong[0][1] == pytest.approx(105.9e-12) and wrong[0][2] == 0.0
    assert 3 < runs < 30


def test_capture_ren_places_the_settled_edge_at_the_offset():
    # the ring's rising edges 172, 317, 461 ps after ren; refd 100 ps after T0
    ring = {"rises": [172e-12, 317e-12, 461e-12, 604e-12]}
    timing = {"refd_delay": 100e-12}
    t_refd = model.T0 + 100e-12
    # late offsets: the third edge after ren (two settled periods before it)
    t = model.capture_ren(30e-12, timing, ring)
    assert t + ring["rises"][2] == pytest.approx(t_refd + 30e-12)
    # an early offset whose third edge would need ren before CAPTURE_REN_MIN: the second edge
    early = t_refd - 60e-12 - ring["rises"][2]
    assert early < model.CAPTURE_REN_MIN
    t = model.capture_ren(-60e-12, timing, ring)
    assert t + ring["rises"][1] == pytest.approx(t_refd - 60e-12)
    with pytest.raises(mm.MeasurementError):
        model.capture_ren(-0.5e-9, timing, ring)


def test_capture_margins_by_side():
    # capture -45 to +35 ps, dead zone 34 ps up (late side) and 24 ps down (early side)
    early, late = mm.capture_margins(-45e-12, 35e-12, 34e-12, 24e-12)
    assert early == pytest.approx(21e-12, abs=1e-15)
    assert late == pytest.approx(1e-12, abs=1e-15)
    # the sides swap with the dead zones: unequal values in both orders
    early, late = mm.capture_margins(-45e-12, 35e-12, 24e-12, 34e-12)
    assert early == pytest.approx(11e-12, abs=1e-15)
    assert late == pytest.approx(11e-12, abs=1e-15)
    # a dead zone beyond the capture gives a negative margin on that side only
    early, late = mm.capture_margins(-65e-12, 55e-12, 58e-12, 62e-12)
    assert late == pytest.approx(-3e-12, abs=1e-15) and early == pytest.approx(3e-12, abs=1e-15)


@pytest.mark.parametrize("args", [(45e-12, 35e-12, 30e-12, 30e-12),     # capture not about refd
                                  (-45e-12, -5e-12, 30e-12, 30e-12),
                                  (-45e-12, 35e-12, -30e-12, 30e-12),    # a signed dead zone
                                  (-45e-12, 35e-12, 30e-12, float("nan")),
                                  (-45e-12, 35e-12, None, 30e-12)])
def test_capture_margins_reject_garbled_input(args):
    with pytest.raises(mm.MeasurementError):
        mm.capture_margins(*args)


def test_check_placement_within_and_beyond_its_share():
    period = 1 / 7e9
    rows = [("zero", 0.0, 0.4e-12), ("plus", 10e-12, 9.1e-12), ("far", 64e-12, 66e-12)]
    assert mm.check_placement(rows, period, 0.05) == pytest.approx(2e-12)
    # the largest miss by magnitude, whichever sign and order
    assert mm.check_placement(rows[::-1] + [("x", 0.0, -3e-12)], period, 0.05) == pytest.approx(-3e-12)
    # the nearest edge is another one (a whole period off) or the edge drifted past the share
    with pytest.raises(mm.MeasurementError):
        mm.check_placement([("far", 64e-12, 64e-12 - period)], period, 0.05)
    with pytest.raises(mm.MeasurementError):
        mm.check_placement([("far", 64e-12, 72e-12)], period, 0.05)
    with pytest.raises(mm.MeasurementError):
        mm.check_placement([], period, 0.05)
    with pytest.raises(mm.MeasurementError):
        mm.check_placement([("zero", 0.0, float("nan"))], period, 0.05)
    with pytest.raises(mm.MeasurementError):
        mm.check_placement(rows, -period, 0.05)


# ---------------------------------------------------------------- the aid path's widths

PS = 1e-12


def synth_side(x, zone, w0, grow):
    """A creator's pulse width at offset magnitude x: nothing inside the dead zone `zone`,
    then w0 + excess less a start-up shortfall that decays over `grow` (3 ps wide at the
    edge for w0 = 10 ps, within 0.1 ps of w0 + excess 20 ps past it)."""
    e = x - zone
    return 0.0 if e <= 0 else e + w0 - (w0 - 3 * PS) * np.exp(-e / grow)


def synth_aid_run(skew=0.3 * PS, up=(18.3 * PS, 10 * PS, 12 * PS, 5 * PS, 70e-6),
                  dn=(24.6 * PS, 11 * PS, 16 * PS, 6.5 * PS, 75e-6), start=100 * PS):
    """A stand-in for model.aid_run: each side (dead zone, first width, lost width, catch
    width, current); the drive adds `skew` to every nominal offset; the pump moves
    current x (width - lost width) past it, sourcing up, sinking down; the gate holds
    after a pulse at least its catch width wide."""
    calls = []

    def run(bench, div_delay, offsets, name, currents=False):
        calls.append((name, list(offsets)))
        rows, pfd, placed = [], [], []
        for n in offsets:
            o = n + skew
            wu = synth_side(o, up[0], up[1], 4 * PS) if o > 0 else 0.0
            wd = synth_side(-o, dn[0], dn[1], 4 * PS) if o < 0 else 0.0
            q = up[4] * max(wu - up[2], 0.0) - dn[4] * max(wd - dn[2], 0.0)
            held = int((wu > 0 and wu >= up[3]) or (wd > 0 and wd >= dn[3]))
            rows.append(model.AidRow(o, wu, wd, q, held, start if (wu or wd) else float("nan")))
            pfd.append((o, 46 * PS + max(o - 1 * PS, 0.0), 46 * PS + max(1 * PS - o, 0.0)))
            placed.append((n, o))
        return rows, pfd, placed, ((up[4], dn[4]) if currents else None)
    return run, calls


def test_stage_aid_measures_each_sides_widths(monkeypatch):
    run, calls = synth_aid_run()
    monkeypatch.setattr(model, "aid_run", run)
    aid = model.stage_aid(None, 62 * PS)
    # coarse, fill, refinement: three decks
    assert [c[0] for c in calls] == ["aid", "aid_fine", "aid_refine"] and aid["decks"] == 3
    up, dn = aid["sides"]["up"], aid["sides"]["dn"]
    # the dead zone to the fill's 1 ps
    assert abs(aid["dz_up"] - 18.3 * PS) < 1 * PS and abs(aid["dz_dn"] - 24.6 * PS) < 1 * PS
    # first widths: the far widths less the excess over the measured dead zone
    assert up["w0"] == pytest.approx(10 * PS + (aid["dz_up"] - 18.3 * PS), abs=0.05 * PS)
    assert dn["w0"] == pytest.approx(11 * PS + (aid["dz_dn"] - 24.6 * PS), abs=0.05 * PS)
    # lost widths: a straight charge line meets zero at them
    assert up["wp"] == pytest.approx(12 * PS, abs=0.01 * PS) and dn["wp"] == pytest.approx(16 * PS, abs=0.01 * PS)
    # catch widths, bracketed to about 1 ps of width after the refinement
    assert up["gw_lo"] < 5 * PS <= up["gw_hi"] and up["gw_hi"] - up["gw_lo"] <= 1.05 * PS
    assert dn["gw_lo"] < 6.5 * PS <= dn["gw_hi"] and dn["gw_hi"] - dn["gw_lo"] <= 1.05 * PS
    assert up["wp_hi"] - up["wp_lo"] <= 1.05 * PS and dn["wp_hi"] - dn["wp_lo"] <= 1.05 * PS
    # the parameter names and the figures of both sides, not swapped
    p = model.aid_width_parameters(aid["sides"])
    assert (p["aid_w0_s"], p["aid_wp_s"], p["gate_w_s"]) == (up["w0"], up["wp"], up["gw"])
    assert (p["aid_w0_dn_s"], p["aid_wp_dn_s"], p["gate_w_dn_s"]) == (dn["w0"], dn["wp"], dn["gw"])
    f = model.aid_width_figures(aid["sides"])
    assert f["aid_wp_up_ps"] == pytest.approx(12.0, abs=0.01) and f["aid_wp_dn_ps"] == pytest.approx(16.0, abs=0.01)
    assert f["gate_runt_holds_up_n"] == 0 and f["aid_w0_up_rows"] >= 2
    # the model's first clear charge (0.1 fC at the mean current, 72.5 uA: 1.379 ps past
    # aid_wp) in offset, against the circuit's first row that moved it
    want = aid["dz_up"] + up["wp"] + 0.1e-15 / 72.5e-6 - up["w0"]
    assert f["aid_onset_model_up_ps"] == pytest.approx(want * 1e12, abs=1e-6)
    clear = min(abs(r[0]) for r in aid["rows"] if r[0] > 0 and r[3] >= 0.1e-15)
    assert f["aid_onset_up_ps"] == pytest.approx(clear * 1e12, abs=1e-6)
    held = min(abs(r[0]) for r in aid["rows"] if r[0] < 0 and r[2] > 0 and r[4] == 1)
    assert f["gate_onset_dn_ps"] == pytest.approx(held * 1e12, abs=1e-6)
    # no offset measured twice, and none of the fill within half a step of a coarse one
    offs = [o for _, group in calls for o in group]
    assert len(offs) == len(set(round(o / PS, 3) for o in offs))


def test_stage_aid_other_order_of_sides(monkeypatch):
    # the sides' values swapped: each side keeps its own
    run, _ = synth_aid_run(up=(24.6 * PS, 11 * PS, 16 * PS, 6.5 * PS, 75e-6),
                           dn=(18.3 * PS, 10 * PS, 12 * PS, 5 * PS, 70e-6))
    monkeypatch.setattr(model, "aid_run", run)
    aid = model.stage_aid(None, 62 * PS)
    assert aid["sides"]["up"]["wp"] == pytest.approx(16 * PS, abs=0.01 * PS)
    assert aid["sides"]["dn"]["wp"] == pytest.approx(12 * PS, abs=0.01 * PS)
    assert aid["sides"]["up"]["gw_lo"] < 6.5 * PS <= aid["sides"]["up"]["gw_hi"]
    assert aid["sides"]["dn"]["gw_lo"] < 5 * PS <= aid["sides"]["dn"]["gw_hi"]


def test_stage_aid_fails_on_a_gate_that_never_holds(monkeypatch):
    run, _ = synth_aid_run(up=(18.3 * PS, 10 * PS, 12 * PS, 900 * PS, 70e-6))
    monkeypatch.setattr(model, "aid_run", run)
    with pytest.raises(mm.MeasurementError):
        model.stage_aid(None, 62 * PS)


def test_stage_aid_fails_on_a_pulse_inside_the_clear_window(monkeypatch):
    # every pulse starting before the reference edge: the catch bracket would measure the window
    run, _ = synth_aid_run(start=-20 * PS)
    monkeypatch.setattr(model, "aid_run", run)
    with pytest.raises(mm.MeasurementError):
        model.stage_aid(None, 62 * PS)


def test_first_width_known_and_failing():
    o = np.array([0, 10, 20, 30, 45, 60, 100]) * PS
    w = np.array([0, 0, 5, 21, 36, 51, 91]) * PS        # w = o - 20 + 11 from 30 ps on
    w0, spread, n = mm.aid_first_width(o, w, 20 * PS, 20 * PS)
    assert w0 == pytest.approx(11 * PS) and spread == pytest.approx(0.0, abs=1e-18) and n == 3
    # past 10 ps: the 30 ps row counts too (still 11 ps)
    assert mm.aid_first_width(o, w, 20 * PS, 10 * PS)[2] == 4
    # in the other order the same
    assert mm.aid_first_width(o[::-1], w[::-1], 20 * PS, 20 * PS)[0] == pytest.approx(11 * PS)
    with pytest.raises(mm.MeasurementError):
        mm.aid_first_width(o, w, 20 * PS, 70 * PS)              # one row that far past
    with pytest.raises(mm.MeasurementError):
        mm.aid_first_width(o, np.where(o > 50 * PS, 0.0, w), 20 * PS, 20 * PS)   # no pulse well past
    with pytest.raises(mm.MeasurementError):
        mm.aid_first_width(o, w[:-1], 20 * PS, 20 * PS)         # columns of unequal length
    with pytest.raises(mm.MeasurementError):
        mm.aid_first_width(o, np.where(o > 90 * PS, np.nan, w), 20 * PS, 20 * PS)


def test_lost_width_known_sides_and_signs():
    w = np.array([0, 3, 8, 12, 14, 16, 18, 60, 100]) * PS
    q = 70e-6 * np.clip(w - 12 * PS, 0, None)               # 0.07 fC a ps past 12 ps
    up = mm.aid_lost_width(w, q, 1, 0.1e-15, 3 * PS)
    assert up["wp"] == pytest.approx(12 * PS) and up["slope"] == pytest.approx(70e-6)
    assert up["lo"] == pytest.approx(12 * PS) and up["hi"] == pytest.approx(14 * PS)
    assert up["all_zero"] == pytest.approx(12 * PS) and up["far_zero"] == pytest.approx(12 * PS)
    # the down side sinks: the same line with the sign turned
    dn = mm.aid_lost_width(w, -q, -1, 0.1e-15, 3 * PS)
    assert dn["wp"] == pytest.approx(12 * PS)
    # a swapped side or sign fails, not a zero
    with pytest.raises(mm.MeasurementError):
        mm.aid_lost_width(w, -q, 1, 0.1e-15, 3 * PS)
    # a steep onset that joins the current's line further out: the onset line's zero is
    # the onset, the far line's the current's
    steep = np.where(w < 20 * PS, 200e-6 * np.clip(w - 12 * PS, 0, None), 70e-6 * w)
    s = mm.aid_lost_width(w, steep, 1, 0.1e-15, 3 * PS)
    assert s["wp"] == pytest.approx(12 * PS) and s["far_zero"] == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(mm.MeasurementError):
        mm.aid_lost_width(w, np.zeros_like(w), 1, 0.1e-15, 3 * PS)      # no clear charge
    with pytest.raises(mm.MeasurementError):
        mm.aid_lost_width(w[:-1], q, 1, 0.1e-15, 3 * PS)                 # unequal columns
    with pytest.raises(mm.MeasurementError):
        mm.aid_lost_width(w, np.where(w == 16 * PS, 0.0, q), 1, 0.1e-15, 3 * PS)   # not monotonic
    with pytest.raises(mm.MeasurementError):
        mm.aid_lost_width(w, q, 0, 0.1e-15, 3 * PS)                       # no side


def test_catch_width_known_and_failing():
    w = np.array([0, 2, 4, 6, 8, 12]) * PS
    h = np.array([1, 0, 0, 1, 1, 1])              # a runt at 0 ps held: not counted here
    assert mm.gate_catch_width(w, h) == pytest.approx((5 * PS, 4 * PS, 6 * PS))
    assert mm.gate_catch_width(w[::-1], h[::-1]) == pytest.approx((5 * PS, 4 * PS, 6 * PS))
    # every pulse held: the bracket's low end is no pulse (0)
    assert mm.gate_catch_width(w, np.ones(6)) == pytest.approx((1 * PS, 0.0, 2 * PS))
    with pytest.raises(mm.MeasurementError):
        mm.gate_catch_width(w, np.zeros(6))                         # never held
    with pytest.raises(mm.MeasurementError):
        mm.gate_catch_width(w, [0, 0, 1, 0, 1, 1])                  # not monotonic
    with pytest.raises(mm.MeasurementError):
        mm.gate_catch_width(w, [0, 0, 0, 2, 1, 1])                  # held not 0 or 1
    with pytest.raises(mm.MeasurementError):
        mm.gate_catch_width(w, h[:-1])


def test_held_reads_pg():
    t = np.arange(0, 1e-9, 1e-12)
    low, high, mid = np.zeros_like(t), np.full_like(t, VDD), np.full_like(t, VDD / 2)
    assert mm.held(t, low, VDD, 0.5e-9) == 1 and mm.held(t, high, VDD, 0.5e-9) == 0
    with pytest.raises(mm.MeasurementError):
        mm.held(t, mid, VDD, 0.5e-9)
    with pytest.raises(mm.MeasurementError):
        mm.held(t, low, VDD, 2e-9)                                   # no data there


def test_fill_and_refine_offsets():
    run, _ = synth_aid_run(skew=2 * PS)
    nominal = [0.0] + [s * o * PS for o in (10, 20, 30, 40, 60) for s in (1, -1)]
    rows, _, placed, _ = run(None, 0.0, nominal, "aid")
    # up: quiet at 12 ps measured, the first row that moves clear charge and holds at 32
    # (the one at 22, 10.9 ps wide, moves nothing): 13 .. 31 measured but 22, nominal 2 ps less
    up = model.fill_offsets(rows, placed, 1)
    assert up == pytest.approx([(x - 2) * PS for x in range(13, 32) if x != 22])
    # down: quiet at -18, done at -38 (-28 passes 11 ps and moves nothing)
    dn = model.fill_offsets(rows, placed, -1)
    assert dn == pytest.approx([-(x + 2) * PS for x in range(19, 38) if x != 28])
    assert model.fill_offsets(rows[::-1], placed[::-1], 1) == pytest.approx(up)
    rows2, _, _, _ = run(None, 0.0, up + dn, "aid_fine")
    more = model.refine_offsets(rows + rows2, placed, 1) + model.refine_offsets(rows + rows2, placed, -1)
    assert more and all(abs(o + 2 * PS) > 12 * PS for o in more)
    with pytest.raises(mm.MeasurementError):
        model.fill_offsets([r._replace(held=0) for r in rows], placed, 1)   # nothing holds: no end
    with pytest.raises(mm.MeasurementError):
        model.fill_offsets([r._replace(upd=0.0) for r in rows], placed, 1)  # no pulse at all


def test_aid_side_needs_its_inputs():
    run, _ = synth_aid_run()
    nominal = [0.0] + [s * o * PS for o in range(10, 70, 1) for s in (1, -1)]
    rows, _, _, _ = run(None, 0.0, nominal, "aid")
    d = model.aid_side(rows, 1, 18.3 * PS, 72.5e-6)
    assert d["wp"] == pytest.approx(12 * PS, abs=0.01 * PS)
    for current in (None, 0.0, float("nan"), "72.5e-6"):
        with pytest.raises(mm.MeasurementError):
            model.aid_side(rows, 1, 18.3 * PS, current)
    with pytest.raises(mm.MeasurementError):
        model.aid_side([r for r in rows if r[0] < 30 * PS], 1, 18.3 * PS, 72.5e-6)   # nothing well past the edge
    # the checked widths: one out of its range names itself
    with pytest.raises(mm.MeasurementError):
        model.check_aid_widths({"up": dict(d, w0=-1e-12), "dn": d})
    with pytest.raises(mm.MeasurementError):
        model.check_aid_widths({"up": d, "dn": dict(d, gw=2e-9)})
    assert model.check_aid_widths({"up": d, "dn": d})["up"] is d


def test_far_offsets_where_the_coarse_pass_stops_short():
    # a drive 24 ps late of every nominal offset, coarse offsets to 64 ps: the down side
    # passes at -40 measured only (its dead zone near 38 ps), so two offsets are added at
    # -60 and -70 measured (20 ps past it, then 10 ps on), nominal 24 ps less
    nominal = [0.0, 12 * PS, -12 * PS, 36 * PS, -36 * PS, 64 * PS, -64 * PS]
    def widths(o):
        return (max(o - 20 * PS, 0.0), max(-o - 38 * PS, 0.0))
    rows = [model.AidRow(n + 24 * PS, *widths(n + 24 * PS), 0.0, 0, float("nan")) for n in nominal]
    placed = [(n, n + 24 * PS) for n in nominal]
    assert model.far_offsets(rows, placed, -1) == pytest.approx([-84 * PS, -94 * PS])
    # up: passing from +24 measured (0 nominal) on, +60 and +88 20 ps or more past it: none
    assert model.far_offsets(rows, placed, 1) == []
    # with the +88 row gone, one more at +44 measured
    assert model.far_offsets(rows[:-2] + rows[-1:], placed[:-2] + placed[-1:], 1) == pytest.approx([20 * PS])
    assert model.far_offsets(rows[::-1], placed[::-1], -1) == pytest.approx([-84 * PS, -94 * PS])
    # a side that passes nothing: none here
    assert model.far_offsets([r._replace(dnd=0.0) for r in rows], placed, -1) == []
    # bench model's own coarse offsets reach 200 ps: nothing to add
    run, _ = synth_aid_run()
    offs = [0.0] + [s * o for o in model.AID_OFFSETS[1:] for s in (1, -1)]
    r2, _, p2, _ = run(None, 0.0, offs, "aid")
    assert model.far_offsets(r2, p2, 1) == [] and model.far_offsets(r2, p2, -1) == []


def test_refine_offsets_stay_apart():
    # a catch bracket of 2.5 to 7.5 ps of width over 1 ps of offset (the dead zone's edge
    # at ss): as many offsets as keep AID_REFINE_NEAR (0.15 ps) apart, 5 here, evenly
    rows = [model.AidRow(o * PS, 0.0, w * PS, 0.0, h, 100 * PS)
            for o, w, h in ((0.0, 0.0, 0), (-25.7, 0.0, 0), (-26.7, 2.5, 0), (-27.7, 7.5, 1), (-40.0, 20.0, 1))]
    placed = [(r[0], r[0]) for r in rows]
    out = model.refine_offsets(rows, placed, -1, q_clear=1.0)      # the onset: no row moves 1 C
    assert out == pytest.approx([-(26.7 + k / 6) * PS for k in range(1, 6)])
    assert min(abs(a - b) for a in out + [-26.7 * PS, -27.7 * PS] for b in out if a != b) >= 0.15 * PS
    # the same bracket 0.3 ps of offset wide: one offset, midway
    rows[3] = rows[3]._replace(offset=-27.0 * PS)
    assert model.refine_offsets(rows, [(r[0], r[0]) for r in rows], -1, q_clear=1.0) == pytest.approx([-26.85 * PS])
