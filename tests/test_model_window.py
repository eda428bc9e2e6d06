"""Known answers for bench model's measured window, precharge resistance, ring start,
saturated charges and per-channel figures (benches/model_measure.py, benches/model.py)."""

import numpy as np
import pytest

import model
import model_measure as mm

VDD = 0.7


def pump_curves(v, up_knee=0.55, dn_knee=0.15, i0=0.95e-6):
    """Synthetic pump currents: flat at i0, falling linearly past each side's knee to zero
    0.15 V beyond it (the up current at the top, the down current at the bottom)."""
    up = i0 * np.clip(1 - (v - up_knee) / 0.15, 0, 1)
    dn = i0 * np.clip(1 - (dn_knee - v) / 0.15, 0, 1)
    return up, dn


def test_current_window_known_edges_and_held_ends():
    v = np.arange(0, 0.7 + 1e-9, 5e-3)
    up, dn = pump_curves(v)
    w = mm.current_window(v, up, 0.35, 0.10)
    # 10 % down the up current's slope: 0.55 + 0.1 x 0.15 = 0.565 V; it holds to 0 V below
    assert w["hi"] == pytest.approx(0.565, abs=1e-9) and not w["hi_held"]
    assert w["lo"] == 0.0 and w["lo_held"]
    w = mm.current_window(v, dn, 0.35, 0.10)
    assert w["lo"] == pytest.approx(0.135, abs=1e-9) and not w["lo_held"]
    assert w["hi"] == pytest.approx(0.7) and w["hi_held"]
    # twice the share: twice as far down each slope (a factor of 2 shows)
    assert mm.current_window(v, up, 0.35, 0.20)["hi"] == pytest.approx(0.58, abs=1e-9)


def test_current_window_rising_current_and_interpolation():
    # a current that rises 1 % per 10 mV above 0.4 V leaves 10 % at 0.5 V, between points
    v = np.linspace(0, 0.7, 15)                     # 50 mV apart
    i = 1e-6 * (1 + np.clip(v - 0.4, 0, None))
    w = mm.current_window(v, i, 0.3, 0.10)
    assert w["hi"] == pytest.approx(0.5, abs=1e-9)


def test_pump_window_takes_the_narrower_side_in_both_orders():
    v = np.arange(0, 0.7 + 1e-9, 5e-3)
    up, dn = pump_curves(v)
    w = mm.pump_window(v, up, dn, 0.35, 0.10)
    assert (w["lo"], w["hi"]) == (pytest.approx(0.135), pytest.approx(0.565))
    # up and down swapped in the call: each side's limit is still the one current that falls there
    up2, dn2 = pump_curves(v, up_knee=0.45, dn_knee=0.25)
    w = mm.pump_window(v, up2, dn2, 0.35, 0.10)
    assert (w["lo"], w["hi"]) == (pytest.approx(0.235), pytest.approx(0.465))
    assert w["up"]["hi"] == pytest.approx(0.465) and w["dn"]["lo"] == pytest.approx(0.235)


def test_pump_window_fails_when_not_bracketed_or_garbled():
    v = np.arange(0, 0.7 + 1e-9, 5e-3)
    up, dn = pump_curves(v)
    flat = np.full_like(v, 0.95e-6)
    with pytest.raises(mm.MeasurementError, match="not bracketed"):
        mm.pump_window(v, flat, dn, 0.35, 0.10)          # nothing falls at the top
    with pytest.raises(mm.MeasurementError, match="not bracketed"):
        mm.pump_window(v, up, flat, 0.35, 0.10)          # nothing falls at the bottom
    with pytest.raises(mm.MeasurementError):
        mm.pump_window(v, -up, dn, 0.35, 0.10)           # the up current with the wrong sign
    with pytest.raises(mm.MeasurementError):
        mm.pump_window(v, np.zeros_like(v), dn, 0.35, 0.10)
    with pytest.raises(mm.MeasurementError):
        mm.pump_window(v, up, dn, 0.8, 0.10)             # the middle outside the sweep
    with pytest.raises(mm.MeasurementError):
        mm.pump_window(v[::-1], up[::-1], dn[::-1], 0.35, 0.10)   # a sweep that falls
    bad = up.copy()
    bad[10] = np.nan
    with pytest.raises(mm.MeasurementError):
        mm.pump_window(v, bad, dn, 0.35, 0.10)


def write_sweep(path, head, rows):
    path.write_text(" ".join(head) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in r) for r in rows) + "\n")


def test_read_sweep_known_file_and_garbled(tmp_path):
    path = tmp_path / "window.txt"
    v = np.arange(0, 0.7 + 1e-9, 0.1)
    write_sweep(path, ["v-sweep", "i(vamu)", "i(vamd)"], [(x, 1e-6, -2e-6) for x in v])
    data = mm.read_sweep(path, ["i(vamu)", "i(vamd)"])
    assert data["sweep"] == pytest.approx(v)
    assert data["i(vamu)"][0] == 1e-6 and data["i(vamd)"][0] == -2e-6     # the columns not swapped
    with pytest.raises(mm.MeasurementError):
        mm.read_sweep(tmp_path / "none.txt", ["i(vamu)"])
    with pytest.raises(mm.MeasurementError):
        mm.read_sweep(path, ["i(vamd)", "i(vamu)"])                       # other columns
    write_sweep(path, ["v-sweep", "i(vamu)"], [(0.0, 1.0), (0.1, 2.0)])
    with pytest.raises(mm.MeasurementError):
        mm.read_sweep(path, ["i(vamu)"])                                   # too few rows
    path.write_text("v-sweep i(vamu)\n0 1\n0.1 x\n0.2 3\n")
    with pytest.raises(mm.MeasurementError):
        mm.read_sweep(path, ["i(vamu)"])
    write_sweep(path, ["v-sweep", "i(vamu)"], [(0.0, 1.0), (0.2, 2.0), (0.1, 3.0)])
    with pytest.raises(mm.MeasurementError):
        mm.read_sweep(path, ["i(vamu)"])                                   # the sweep turns back


class FakeBench:
    """The Bench's parts that stage_window and stage_prechg use, with a simulator of rules."""

    vdd = VDD

    def __init__(self, folder, sweep=None, log=""):
        self.folder = folder
        self.sweep = sweep
        self.log = log
        self.decks = {}
        self.cells = {"prechg": ["p0", "p1", "p2", "p3", "pen", "tsu", "tsd", "vbp", "vbn", "vctl", "vdd", "vss"],
                      "ibias": ["en", "vbn", "vbp", "vdd", "vss"]}
        self.bias = {"vbn": 0.441, "vbp": 0.227}     # the bias reference's operating point, known

    def head(self, title, options=None):
        return f"* {title}\n"

    def x(self, name, cell, **nets):
        return f"x{name} {cell} " + " ".join(f"{k}={v}" for k, v in sorted(nets.items()))

    def run(self, name, text, columns, t_end=None, op_stepping=True):
        self.decks[name] = text
        if self.sweep is not None:
            write_sweep(self.folder / f"{name}.txt", ["v-sweep", "i(vamu)", "i(vamd)"], self.sweep)
        return self.log


def test_stage_window_reads_the_meters_with_their_signs(tmp_path):
    v = np.arange(0, VDD + 1e-9, model.WINDOW_STEP)
    up, dn = pump_curves(v)
    # the up copy sources into the swept node (positive), the down copy sinks (negative)
    bench = FakeBench(tmp_path, sweep=[(x, a, -b) for x, a, b in zip(v, up, dn)])
    w = model.stage_window(bench, (0.401, 0.399))
    assert (w["lo"], w["hi"]) == (pytest.approx(0.135), pytest.approx(0.565))
    assert w["i_up"] == pytest.approx(0.95e-6) and w["i_dn"] == pytest.approx(0.95e-6)
    deck = bench.decks["window"]
    # each copy has its own side's level and the other side at 0; the pulse held open
    assert "Vvpu vpu 0 0.401000" in deck and "Vvnu vnu 0 0" in deck
    assert "Vvnd vnd 0 0.399000" in deck and "Vvpd vpd 0 0" in deck
    assert "Vpl pls 0 {vdd}" in deck and "Vpb pbs 0 0" in deck and ".dc Vsw 0 0.700000" in deck
    # the down meter read with the up meter's sign: no down current, the run fails
    bench = FakeBench(tmp_path, sweep=[(x, a, b) for x, a, b in zip(v, up, dn)])
    with pytest.raises(mm.MeasurementError):
        model.stage_window(bench, (0.4, 0.4))
    # a sweep that stops short of vdd fails
    bench = FakeBench(tmp_path, sweep=[(x, a, -b) for x, a, b in zip(v, up, dn) if x < 0.6])
    with pytest.raises(mm.MeasurementError):
        model.stage_window(bench, (0.4, 0.4))


def test_source_resistance_known_answer_in_either_order():
    # 6 kohm: 2 uA drawn lowers the level by 12 mV, 2 uA fed raises it by 12 mV
    assert mm.source_resistance([2e-6, -2e-6], [0.388, 0.412]) == pytest.approx(6e3, rel=1e-9)
    assert mm.source_resistance([-2e-6, 2e-6], [0.412, 0.388]) == pytest.approx(6e3, rel=1e-9)
    with pytest.raises(mm.MeasurementError):
        mm.source_resistance([2e-6, -2e-6], [0.412, 0.388])     # a level that rises with the load
    with pytest.raises(mm.MeasurementError):
        mm.source_resistance([2e-6, 2e-6], [0.39, 0.41])        # one load only
    with pytest.raises(mm.MeasurementError):
        mm.source_resistance([2e-6, -2e-6], [0.39, float("nan")])


def precharge_log(resistance, code_count=16, load=model.PRECHG_LOAD, drop=(), up=0.0606, down=0.0636):
    lines = []
    for code in range(code_count):
        level = 0.2 + 0.02 * code
        r = resistance(code)
        for tag, i in (("", 0.0), ("d", load), ("f", -load)):
            if (tag, code) not in drop:
                lines.append(f"prechg{tag}_{code} = {level - r * i:.9f}")
    mid = 0.2 + 0.02 * model.PRECHG_STEP_CODE
    for tag, level in (("u", mid + up), ("w", mid - down)):
        if (tag, model.PRECHG_STEP_CODE) not in drop:
            lines.append(f"prechg{tag}_{model.PRECHG_STEP_CODE} = {level:.9f}")
    return "\n".join(lines) + "\n"


def test_stage_prechg_levels_and_resistances(tmp_path):
    # 5 kohm at the ends up to 10 kohm in the middle, as the tree's gates at mid-rail give
    def r(code):
        return 5e3 + 5e3 * (1 - abs(code - 7.5) / 7.5)
    bench = FakeBench(tmp_path, log=precharge_log(r))
    levels, resistances, steps = model.stage_prechg(bench)
    # the trim's steps: code 7's level with tsu high less its own, its own less that with tsd high
    assert steps == (pytest.approx(0.0606, abs=1e-9), pytest.approx(0.0636, abs=1e-9))
    assert levels[0] == pytest.approx(0.2) and levels[15] == pytest.approx(0.5)     # unloaded, not a loaded copy
    assert resistances == pytest.approx([r(c) for c in range(16)], rel=1e-6)
    assert model.prechg_resistance(resistances) == pytest.approx(r(7), rel=1e-6)
    deck = bench.decks["prechg"]
    assert deck.count("Ild") == 16 and deck.count("Ilf") == 16
    assert f"Ild3 lvd3 0 dc {model.PRECHG_LOAD:.6e}" in deck and f"Ilf3 lvf3 0 dc {-model.PRECHG_LOAD:.6e}" in deck
    # every copy but the steps' has tsu and tsd low; the steps' copies are at the trim's code
    assert deck.count("tsd=0 tsu=0") == 48 and deck.count("tsd=0 tsu=tson") == 1
    assert deck.count("tsd=tson tsu=0") == 1
    assert "xpcu7 prechg" in deck and "xpcw7 prechg" in deck and "Vts tson 0 {vdd}" in deck and "xib ibias" in deck
    # a loaded level missing from the log fails, and so does a missing or negative step
    bench = FakeBench(tmp_path, log=precharge_log(r, drop={("f", 9)}))
    with pytest.raises(mm.MeasurementError):
        model.stage_prechg(bench)
    for log in (precharge_log(r, drop={("u", model.PRECHG_STEP_CODE)}), precharge_log(r, up=-0.01),
                precharge_log(r, drop={("w", model.PRECHG_STEP_CODE)}), precharge_log(r, down=-0.01)):
        with pytest.raises(mm.MeasurementError):
            model.stage_prechg(FakeBench(tmp_path, log=log))
    # a prechg cell without the step's ports fails
    bench = FakeBench(tmp_path, log=precharge_log(r))
    bench.cells["prechg"] = ["p0", "p1", "p2", "p3", "pen", "tsu", "vbp", "vctl", "vdd", "vss"]
    with pytest.raises(mm.MeasurementError):
        model.stage_prechg(bench)


def test_stage_prechg_step_short_deck(tmp_path):
    # code 7 at 0.341 V, 0.4016 V with tsu high, 0.2775 V with tsd high: 60.6 mV up and
    # 63.5 mV down (not their signs turned, not swapped)
    bench = FakeBench(tmp_path, log="step_mid = 0.341\nstep_up = 0.4016\nstep_dn = 0.2775\n")
    level, (up, down) = model.stage_prechg_step(bench)
    assert level == pytest.approx(0.341) and up == pytest.approx(0.0606, abs=1e-9)
    assert down == pytest.approx(0.0635, abs=1e-9)
    deck = bench.decks["prechg_step"]
    assert deck.count("tsd=0 tsu=0") == 1 and deck.count("tsd=0 tsu=tson") == 1
    assert deck.count("tsd=tson tsu=0") == 1 and "Vq2 q2 0 {vdd}" in deck and "Vq3 q3 0 0" in deck
    for log in ("step_mid = 0.341\nstep_up = 0.2775\nstep_dn = 0.4016\n", "step_mid = 0.341\nstep_up = 0.4016\n",
                "step_mid = 0.341\nstep_up = x\nstep_dn = 0.2775\n"):
        with pytest.raises(mm.MeasurementError):
            model.stage_prechg_step(FakeBench(tmp_path, log=log))


def test_prechg_resistance_takes_the_largest_in_either_order():
    assert model.prechg_resistance([5e3, 10.3e3, 8.7e3]) == 10.3e3
    assert model.prechg_resistance([10.3e3, 5e3, 8.7e3][::-1]) == 10.3e3
    for bad in ([], [5e3, -1.0], [5e3, float("nan")]):
        with pytest.raises(mm.MeasurementError):
            model.prechg_resistance(bad)


def test_ring_start_from_refd():
    # the ring's rises 240, 442 ps after ren; ren 31 ps after ref_buf; refd 69.5 ps after ref_buf
    start = mm.ring_start([-50e-12, 240e-12, 442e-12], 31e-12, 69.5e-12)
    assert start == pytest.approx(31e-12 + 240e-12 - 69.5e-12)          # the first edge after ren, not before
    # refd later than ren's edge plus the start: a negative start (the ring before refd)
    assert mm.ring_start([20e-12], 5e-12, 69.5e-12) == pytest.approx(-44.5e-12)
    # the bench's own delay of ren: the bridges of bench loop, 31 ps
    assert model.REN_AFTER_REF_BUF == pytest.approx(31e-12)
    for bad in ([], [-10e-12], [5e-9], [float("nan")]):
        with pytest.raises(mm.MeasurementError):
            mm.ring_start(bad, 31e-12, 69.5e-12)
    with pytest.raises(mm.MeasurementError):
        mm.ring_start([240e-12], None, 69.5e-12)


def test_saturated_charges_by_side():
    sat = mm.saturated_charges(0.78e-15, -1.20e-15)
    assert (sat["q_sat_c"], sat["q_sat_dn_c"]) == (0.78e-15, 1.20e-15)
    assert (sat["late_sign"], sat["early_sign"], sat["apd_outside_up"]) == (1, -1, 0) and sat["untaken"] == []
    sat = mm.saturated_charges(1.69e-15, -0.96e-15)                        # the other side larger
    assert (sat["q_sat_c"], sat["q_sat_dn_c"]) == (1.69e-15, 0.96e-15)
    # the late side sinks (the down side's sign): its magnitude, its sign, and a note that
    # the model can't take it, not a failure
    sat = mm.saturated_charges(-2.259e-15, -1.116e-15)
    assert (sat["q_sat_c"], sat["q_sat_dn_c"]) == (2.259e-15, 1.116e-15)
    assert sat["late_sign"] == -1 and sat["early_sign"] == -1 and len(sat["untaken"]) == 1
    assert "-2.259 fC" in sat["untaken"][0]
    # an early edge that gives up: apd_outside_up, a sign the model takes
    sat = mm.saturated_charges(0.78e-15, 1.20e-15)
    assert sat["apd_outside_up"] == 1 and sat["early_sign"] == 1 and sat["untaken"] == []
    with pytest.raises(mm.MeasurementError):
        mm.saturated_charges(0.78e-15, 0.0)
    with pytest.raises(mm.MeasurementError):
        mm.saturated_charges(0.0, -1e-15)
    with pytest.raises(mm.MeasurementError):
        mm.saturated_charges(None, -1e-15)
    with pytest.raises(mm.MeasurementError):
        mm.saturated_charges(float("nan"), -1e-15)


def test_lock_margins_by_side():
    # lock point 5.1 ps early; dead zone 9.8 ps late, 33 ps early about refd
    early, late = mm.lock_margins(-5.1e-12, 9.8e-12, 33e-12)
    assert early == pytest.approx(27.9e-12) and late == pytest.approx(14.9e-12)
    # a late lock point: the late edge nearer, the early one further
    early, late = mm.lock_margins(+3.9e-12, 9.8e-12, 33e-12)
    assert early == pytest.approx(36.9e-12) and late == pytest.approx(5.9e-12)
    # the late edge inside the lock point: a negative margin, not a failure
    assert mm.lock_margins(12e-12, 9.8e-12, 33e-12)[1] == pytest.approx(-2.2e-12)
    for bad in ((None, 9.8e-12, 33e-12), (0.0, -9.8e-12, 33e-12), (0.0, 9.8e-12, 0.0), (float("inf"), 1e-12, 1e-12)):
        with pytest.raises(mm.MeasurementError):
            mm.lock_margins(*bad)


def test_channel_gt_and_pulse_timing():
    cycles = {"zero": {"dt": 0.5e-12, "pul": (0.229e-9, 1.253e-9)},
              "plus": {"dt": 10.5e-12, "pul": (0.229e-9, 1.253e-9)},
              "minus": {"dt": -9.5e-12, "pul": (0.230e-9, 1.252e-9)}}
    gt = 8.4e3
    charges = {("ch20", name): gt * model.T_REF * (c["dt"] + 1e-12) for name, c in cycles.items()}
    assert model.channel_gt(cycles, charges, "ch20") == pytest.approx(gt, rel=1e-9)
    with pytest.raises(mm.MeasurementError):
        model.channel_gt(cycles, {k: -q for k, q in charges.items()}, "ch20")
    with pytest.raises(KeyError):
        model.channel_gt(cycles, charges, "ch28")
    td, centre = model.pulse_timing(cycles)
    assert td == pytest.approx((1.024e-9 * 2 + 1.022e-9) / 3)
    assert centre == pytest.approx(0.741e-9)


def test_channel_tags_and_outer_limit():
    assert model.channel_tag(28) == "" and model.channel_tag(20) == "_ch20"
    assert model.outer_limit(1 / (20 * 250e6)) == pytest.approx(90e-12)
    assert model.outer_limit(1 / (28 * 250e6)) == pytest.approx(model.OUTER_LIMIT)


def test_first_lost_at_a_slower_ring_asks_further_out():
    asked = []

    def taken(dt):
        asked.append(dt)
        return dt <= 70e-12, dt

    # win's fall at +48 ps: +53, +63, +73; at 7.0 GHz +73 would be clipped to 61.4 ps
    assert model.first_lost(48e-12, 1, taken, model.outer_limit(200e-12)) == pytest.approx(73e-12)
    assert asked == [pytest.approx(53e-12), pytest.approx(63e-12), pytest.approx(73e-12)]


def test_capture_t0_moves_the_reference_only_where_needed():
    timing = {"refd_delay": 103e-12}
    # 7.0 GHz: the second edge 317 ps after ren reaches -61.4 ps with ren at 124.6 ps: T0
    ring28 = {"rises": [172e-12, 317e-12, 461e-12]}
    assert model.capture_t0(timing, ring28, model.OUTER_LIMIT) == model.T0
    # 5.0 GHz: the second edge 442 ps after ren; -90 ps needs ren at -29 ps: 79 ps later, 100 on the grid
    ring20 = {"rises": [240e-12, 442e-12, 642e-12]}
    t0 = model.capture_t0(timing, ring20, 90e-12)
    assert t0 == pytest.approx(model.T0 + 100e-12)
    ring20["t0"] = t0
    t_ren = model.capture_ren(-90e-12, timing, ring20)
    assert t_ren >= model.CAPTURE_REN_MIN
    assert t_ren + ring20["rises"][1] == pytest.approx(t0 + 103e-12 - 90e-12)
    with pytest.raises(mm.MeasurementError):
        model.capture_t0(timing, {"rises": []}, 90e-12)


def test_ring_driver_falls_half_the_given_period_later():
    lines = model.ring_driver([1e-9], period=200e-12)
    pwl = lines[0].split("pwl(")[1].rstrip(")").split()
    times = [float(t) for t in pwl[0::2]]
    # rise centred at 1 ns, fall centred 100 ps later (not the 7.0 GHz 71.4 ps)
    assert (times[1] + times[2]) / 2 == pytest.approx(1e-9)
    assert (times[3] + times[4]) / 2 == pytest.approx(1.1e-9)
    default = model.ring_driver([1e-9])[0].split("pwl(")[1].rstrip(")").split()
    assert (float(default[6]) + float(default[8])) / 2 == pytest.approx(1e-9 + 0.5 / (28 * 250e6))


def params_inputs():
    curves = {b: [5e9 + b, 5.5e9, 6e9, 6.4e9] for b in range(16)}
    timing = {"win": (-44e-12, 49e-12), "pul": (0.22e-9, 1.25e-9), "refd_after_ref_buf": 68e-12}
    table = {c: (3e3 + 100 * c, -1e-13, 0.8e-15, -1.2e-15) for c in range(32)}
    filt = {"r1": 6e3, "c1": 28e-12, "c2": 0.3e-12, "r2": 13e3, "c3": 0.2e-12}
    aid = {"dz_up": 17e-12, "dz_dn": 27e-12, "i_up": 67e-6, "i_dn": 75e-6, "pfd_offset": 1e-12, "pfd_rst": 46e-12,
           "sides": {"up": {"w0": 10e-12, "wp": 12e-12, "gw": 5e-12}, "dn": {"w0": 11e-12, "wp": 16e-12, "gw": 7e-12}}}
    measured = {"window": {"lo": 0.12, "hi": 0.59}, "prechg_r": [6e3], "prechg_steps": (0.0606, 0.0636), "ring_start": 133e-12,
                "channels": {20: {"capture": (-43e-12, 41e-12), "div_delay": 68e-12, "gt_scale": 0.99},
                             28: {"capture": (-42e-12, 42e-12), "div_delay": 62e-12, "gt_scale": 1.0}},
                "saturation": mm.saturated_charges(0.8e-15, -1.2e-15),
                "stopped": {20: -1.0e-15, 28: 0.4e-15}, "chain_code": 16}
    return [curves, timing, (-42e-12, 42e-12), {"code": 16}, table, filt, [0.2 + 0.02 * k for k in range(16)],
            62e-12, aid, measured]


def test_parameters_today_apd_and_rejections():
    p = model.parameters(*params_inputs())
    assert p["q_sat_c"] == 0.8e-15 and p["q_sat_dn_c"] == 1.2e-15 and p["apd_outside_up"] == 0
    args = params_inputs()
    args[-1]["window"] = {"lo": 0.36, "hi": 0.59}          # a window that does not hold 0.35 V
    with pytest.raises(mm.MeasurementError):
        model.parameters(*args)
    args = params_inputs()
    del args[-1]["channels"][20]
    with pytest.raises(mm.MeasurementError):
        model.parameters(*args)
    args = params_inputs()
    args[-1]["channels"][20]["capture"] = (5e-12, 41e-12)   # a capture that does not hold refd
    with pytest.raises(mm.MeasurementError):
        model.parameters(*args)
    args = params_inputs()
    args[-1]["channels"][28]["gt_scale"] = 0.0
    with pytest.raises(mm.MeasurementError):
        model.parameters(*args)
    # the stopped ring's charge: either sign kept as measured; a channel missing, a value
    # that is not a charge, or none at all fails
    assert (p["q_stopped_c_ch20"], p["q_stopped_c_ch28"], p["q_stopped_c"]) == (-1.0e-15, 0.4e-15, 0.4e-15)
    for bad in ({28: 0.4e-15}, {20: -1e-15, 28: float("nan")}, {20: -1e-15, 28: 1.2e-12}, {}):
        args = params_inputs()
        args[-1]["stopped"] = bad
        with pytest.raises(mm.MeasurementError):
            model.parameters(*args)
    args = params_inputs()
    del args[-1]["stopped"]
    with pytest.raises(KeyError):
        model.parameters(*args)
