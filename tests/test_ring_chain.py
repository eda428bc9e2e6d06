"""Known answers for the main path on the loop's own ring (benches/model.py, stage_ring_chain and
its users in bench model and bench loop), no simulator."""

import numpy as np
import pytest

import loop
import loopring
import model
import model_measure as mm
import spice

VDD = 0.7
PERIOD = 1 / 7e9
LINE = (0.93e-9, PERIOD)          # the ring's rising edges in the deck's time
REFD_DELAY = 69e-12

CELLS = {"ibias": ["en", "vbn", "vbp", "vdd", "vss"], "refbuf": ["ref_in", "ref_buf", "vdd", "vss"],
         "wingen": ["ref_buf", "vc", "win", "refd", "pul", "pulb", "rst_pac", "pg", "vdd", "vss"],
         "apd": ["ref_buf", "ring", "win", "up", "dn", "vdd", "vss"],
         "pfd": ["ref_buf", "div", "en", "up2", "dn2", "vdd", "vss"],
         "pac": ["up", "dn", "rst_pac", "g0", "g1", "g2", "g3", "g4", "vbp", "vp", "vn", "vdd", "vss"],
         "pump": ["vp", "vn", "pul", "pulb", "icp", "vbn", "vdd", "vss"],
         "ring": ["vctl", "b0", "b1", "b2", "b3", "ren", "ring", "vdd", "vss"],
         "outbuf": ["ring", "clk_out", "vdd", "vss"]}


class FakeBench:
    """Deck text from the real line builders; runs nothing (run returns the deck's text)."""
    vdd = VDD
    cells = CELLS

    def __init__(self):
        self.decks = {}

    def head(self, title, options=None):
        return f"* {title}\n.options rshunt=1e12\n"

    def x(self, name, cell, **nets):
        return model.instance(CELLS, name, cell, nets)

    def run(self, name, text, columns, t_end=None, op_stepping=True):
        self.decks[name] = text
        return {"text": text}


def ring(n=28, vctl=0.29):
    return {"band": 3, "vctl": vctl, "ic": {"n1": 0.68, "d10": 0.39}, "step": 2.836e-12, "line": LINE, "n": n,
            "f": 1 / LINE[1], "duty": 0.504}


def nearest_offset(t_ref, miss=0.0):
    """The ring edge nearest refd (the line's), minus refd: what a cycle measures."""
    refd = t_ref + REFD_DELAY
    edges = LINE[0] + np.arange(500) * LINE[1]
    return float(edges[np.argmin(np.abs(edges - refd))] - refd) + miss


def test_ring_chain_deck_holds_the_loops_ring_and_the_placed_reference():
    times = loopring.reference_times(LINE, [0.0, 10e-12], REFD_DELAY, model.RING_CHAIN_T0)
    text = model.ring_chain_deck(FakeBench(), "t", "d.txt", ring(), 11, times, 9e-9, 0.2904, model.CHAIN_COLUMNS)
    assert "Vref refs 0 pwl(0 0 " in text and "pulse(" not in text.split("Vref")[1].split("\n")[0]
    assert f"{times[1] - 25e-12:.9e} 0 {times[1] + 25e-12:.9e} {{vdd}}" in text
    assert "xring vctl b0 b1 b2 b3 ren ring vdd 0 ring" in text          # the ring cell drives the ring node
    assert "Vrg " not in text                                             # no ideal source on the ring node
    assert "Vicp icp 0 0.290400" in text
    assert ".ic v(xring.n1)=0.680000 v(xring.d10)=0.390000" in text
    assert ".tran 2.836000e-12 9.000000e-09 0 2.836000e-12" in text
    # gain code 11 = 01011: g0, g1, g3 high
    assert "Vg0 g0s 0 {vdd}" in text and "Vg2 g2s 0 0" in text and "Vg3 g3s 0 {vdd}" in text


def test_cycle_figures_takes_the_cycles_own_reference_edge():
    from test_model_measure import chain_cycle
    t_ref = model.T0 + 0.6e-9
    data = chain_cycle(10e-12, 48e-12, 38e-12, 0.427, 0.397, t_refd=t_ref + 100e-12)
    with pytest.raises(mm.MeasurementError):
        model.cycle_figures(data, VDD, 0)                     # no refd within 0.5 ns of T0
    c = model.cycle_figures(data, VDD, 0, t_ref=t_ref)
    assert c["refd"] == pytest.approx(t_ref + 100e-12, abs=0.1e-12)
    assert c["dt"] == pytest.approx(10e-12, abs=0.05e-12)


def run_stage(monkeypatch, names, offsets, miss=None, broken=()):
    """stage_ring_chain with cycle_figures standing in: each cycle measures the line's edge
    nearest its refd (plus miss[name]); a cycle named in broken raises."""
    seen = {}

    def figures(data, vdd, k, sample_after_pul=False, t0=model.T0, t_ref=None):
        name = names[k]
        if name in broken:
            raise mm.MeasurementError("no pump pulse")
        seen[name] = t_ref
        dt = nearest_offset(t_ref, (miss or {}).get(name, 0.0))
        return {"dt": dt, "captured": True, "vp": 0.4, "vn": 0.4, "refd": t_ref + REFD_DELAY}

    monkeypatch.setattr(model, "cycle_figures", figures)
    bench = FakeBench()
    out = model.stage_ring_chain(bench, {"refd_delay": REFD_DELAY, "pul": (0.22e-9, 1.25e-9)}, ring(), 16, offsets,
                                 names, 0.29, "chain_x")
    return out, seen, bench


def test_stage_ring_chain_places_and_measures_every_offset(monkeypatch):
    names = ["settle", "zero", "plus", "minus", "sweep0", "sweep1"]
    offsets = [0.0, 0.0, 10e-12, -10e-12, 0.45 * PERIOD, -0.45 * PERIOD]
    (cycles, errors, placed), seen, bench = run_stage(monkeypatch, names, offsets)
    assert errors == [] and list(cycles) == names
    for (name, asked, measured), dt in zip(placed, offsets):
        assert asked == dt and measured == pytest.approx(dt, abs=1e-16)   # not -dt: ring late is +
    # each cycle's own reference edge, in order, about one reference period apart
    gaps = np.diff([seen[name] for name in names])
    assert np.all(np.abs(gaps - model.T_REF) <= PERIOD)
    assert "Vref refs 0 pwl(" in bench.decks["chain_x"]
    # the deck ends RING_CHAIN_TAIL after the last cycle's pump pulse, not a whole period later
    t_stop = float(bench.decks["chain_x"].split(".tran ")[1].split()[1])
    assert t_stop == pytest.approx(seen["sweep1"] + REFD_DELAY + 1.25e-9 + model.RING_CHAIN_TAIL, rel=1e-6)


def test_stage_ring_chain_keeps_a_sweep_cycle_out_and_fails_on_a_main_one(monkeypatch):
    names = ["settle", "zero", "plus", "minus", "sweep0"]
    offsets = [0.0, 0.0, 10e-12, -10e-12, 30e-12]
    (cycles, errors, placed), _, _ = run_stage(monkeypatch, names, offsets, broken=("sweep0",))
    assert "sweep0" not in cycles and len(errors) == 1 and "+30.0 ps" in errors[0]
    with pytest.raises(mm.MeasurementError):
        run_stage(monkeypatch, names, offsets, broken=("plus",))


def test_stage_ring_chain_fails_on_an_edge_placed_too_far(monkeypatch):
    names = ["settle", "zero", "plus", "minus"]
    offsets = [0.0, 0.0, 10e-12, -10e-12]
    run_stage(monkeypatch, names, offsets, miss={"plus": 0.04 * PERIOD})        # within 5 %
    with pytest.raises(mm.MeasurementError):
        run_stage(monkeypatch, names, offsets, miss={"plus": 0.06 * PERIOD})
    with pytest.raises(mm.MeasurementError):
        run_stage(monkeypatch, names, offsets, miss={"minus": -PERIOD})         # the next edge


def test_bench_models_chains_on_the_loops_ring(monkeypatch):
    calls = []

    def stage(bench, timing, ring_, code, offsets, names, icp_level, name, stopped=None):
        calls.append((name, list(names), list(offsets), icp_level, code, stopped))
        cycles = {k: {"dt": o, "captured": True} for k, o in zip(names, offsets)}
        cycles[stopped] = {"dt": None, "captured": False}
        return cycles, [], [(k, o, o) for k, o in zip(names, offsets)]

    monkeypatch.setattr(model, "stage_ring_chain", stage)
    timing = {"refd_delay": REFD_DELAY, "win": (-45e-12, 48e-12)}
    bench = FakeBench()
    chain = model.stage_chain(bench, timing, (-40e-12, 41e-12), ring(28, 0.2904))
    name, names, offsets, icp, code, stopped = calls[-1]
    assert name == "chain" and names == model.CHAIN_NAMES and code == 16
    assert stopped == model.STOPPED and model.STOPPED in chain       # the stopped ring's cycle too
    assert icp == 0.2904                                      # the loop's control voltage, not 0.35 V
    assert offsets[4] == pytest.approx(44.5e-12) and offsets[5] == pytest.approx(-42.5e-12)
    assert chain["code"] == 16 and len(chain["placed"]) == 6
    low = model.stage_chain_channel(bench, timing, ring(20, 0.2805))
    name, names, offsets, icp, code, stopped = calls[-1]
    assert name == "chain_ch20" and names == model.CHANNEL_CHAIN_NAMES and icp == 0.2805
    assert stopped == model.STOPPED and model.STOPPED in low
    assert low["code"] == 16


def test_channel_lock_and_carry_by_key():
    cycles = {"zero": {"dt": 0.5e-12, "q_cycle": None}, "plus": {"dt": 10.5e-12}, "minus": {"dt": -9.5e-12}}
    gt = 7.4e3
    lock = -5.1e-12
    charges = {("ch28", name): gt * model.T_REF * (c["dt"] - lock) for name, c in cycles.items()}
    assert model.channel_lock(cycles, charges, "ch28") == pytest.approx(lock, abs=1e-16)
    assert model.channel_lock(cycles, {k: -q for k, q in charges.items()}, "ch28") == pytest.approx(lock, abs=1e-16)
    # the carry from the chain's own cycle 'plus' against the settled charges of that key
    step = charges[("ch28", "plus")] - charges[("ch28", "zero")]
    cycles["plus"]["q_cycle"] = charges[("ch28", "zero")] + 0.72 * step
    assert model.pump_carry(cycles, charges, "ch28") == pytest.approx(0.28)
    with pytest.raises(KeyError):
        model.pump_carry(cycles, charges)                     # no settled charges under "chain"


def test_loop_main_path_chain_on_the_presets_ring(monkeypatch):
    got = {}

    def loop_ring(bench, band, v, n, slope=None, prefix="capture"):
        got["ring"] = (band, v, n, slope, prefix)
        return dict(ring(n, v), f=6.99e9)

    def stage(bench, timing, ring_, code, offsets, names, icp_level, name, stopped=None):
        got["stage"] = (code, list(offsets), list(names), icp_level, name)
        got["stopped"] = stopped
        return ({k: {"dt": o, "captured": True} for k, o in zip(names, offsets)}, [],
                [(k, o, o + 0.2e-12) for k, o in zip(names, offsets)])

    monkeypatch.setattr(model, "loop_ring", loop_ring)
    monkeypatch.setattr(model, "stage_ring_chain", stage)
    chain, errors, ring_, placed = loop.main_path_chain(FakeBench(), {}, 11, 20, 0.27868, 7)
    assert got["ring"] == (7, 0.27868, 20, None, "loop_ring")  # the preset's band and vctl, no secant
    code, offsets, names, icp, name = got["stage"]
    assert code == 11 and icp == 0.27868 and name == "loop_chain"
    assert offsets[:4] == [0.0, 0.0, model.GT_OFFSET, -model.GT_OFFSET]
    # the table's far points at 0.45 of the channel's period (90 ps at 5.0 GHz), both sides
    assert offsets[4:] == [pytest.approx(x) for x in (30e-12, -30e-12, 45e-12, -45e-12, 90e-12, -90e-12)]
    assert names[4:] == [f"sweep{k}" for k in range(6)] and errors == []
    assert got["stopped"] == model.STOPPED                      # one cycle more, the ring stopped

    def uncaptured(bench, timing, ring_, code, offsets, names, icp_level, name, stopped=None):
        cycles, e, p = stage(bench, timing, ring_, code, offsets, names, icp_level, name, stopped)
        cycles["plus"]["captured"] = False
        return cycles, e, p

    monkeypatch.setattr(model, "stage_ring_chain", uncaptured)
    with pytest.raises(spice.SimulationError):
        loop.main_path_chain(FakeBench(), {}, 11, 20, 0.27868, 7)


IBIAS = """.subckt ibias en vbn vbp vdd vss
Nm0 vbn vbn vss vss nmos_rvt l=40n nfin=2
Nm1 nb nb vss vss nmos_rvt l=50n nfin=16
R1 ns vss {6.35k*rscale}
Nsa st vbn sx vdd pmos_rvt l=100n nfin=1
.ends ibias
"""


def test_read_bias_known_log_and_garbled():
    names = ["vbn", "vbp", "xib.nb", "xib.ns"]
    log = "note\nbias vbn = 4.199898e-01\nbias vbp = 0.2803549\nbias xib.nb = 0.342057\nbias xib.ns = 0.0515963\n"
    state = model.read_bias(log, names, 0.735)
    assert state == {"vbn": pytest.approx(0.4199898), "vbp": pytest.approx(0.2803549),
                     "xib.nb": pytest.approx(0.342057), "xib.ns": pytest.approx(0.0515963)}
    with pytest.raises(mm.MeasurementError):
        model.read_bias(log.replace("bias xib.ns = 0.0515963\n", ""), names, 0.735)    # a node not printed
    with pytest.raises(mm.MeasurementError):
        model.read_bias(log.replace("0.342057", "nan"), names, 0.735)
    with pytest.raises(mm.MeasurementError):
        model.read_bias(log.replace("4.199898e-01", "3.2e-05"), names, 0.735)         # the bias is off


def test_stage_pump_starts_its_bias_at_the_operating_point(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(IBIAS)
    bench = FakeBench()
    bench.netlist = netlist
    bench.bias = None
    bench.step = 2.0e-12
    printed = "\n".join(f"bias {k} = {v}" for k, v in (("vbn", 0.42), ("vbp", 0.28), ("xib.nb", 0.342),
                                                        ("xib.ns", 0.0516), ("xib.st", 0.0007), ("xib.sx", 0.734)))
    runs = []

    def run(name, text, columns, t_end=None, op_stepping=True):
        runs.append(name)
        bench.decks[name] = text
        if name == "bias_op":
            return printed
        time = np.linspace(0, t_end, 50)
        return {"time": time, **{c: np.full_like(time, 1e-9) for c in columns}}

    bench.run = run
    timing = {"pul": (0.73e-9, 1.76e-9)}
    q = model.stage_pump(bench, {("chain", "zero"): (0.40, 0.41)}, timing, icp_level=0.29)
    deck = bench.decks["pump"]
    assert ".nodeset v(vbn)=0.420000 v(vbp)=0.280000 v(xib.nb)=0.342000 v(xib.ns)=0.051600" in deck
    assert "Vicpk0 icpk0 0 0.290000" in deck
    assert q[("chain", "zero")] == pytest.approx(1e-9 * model.T_REF, rel=1e-6)
    # the bias deck asks for every inner node of the cell, and runs once a bench
    assert all(f"v(xib.{node})" in bench.decks["bias_op"] for node in ("nb", "ns", "st", "sx"))
    model.stage_pump(bench, {("chain", "zero"): (0.40, 0.41)}, timing, name="pump2")
    assert runs == ["bias_op", "pump", "pump2"]


def square_wave(time, period, high, t0):
    phase = np.mod(time - t0, period)
    return np.where((time >= t0) & (phase < high), VDD, 0.0)


def test_loop_ring_at_a_given_control_voltage_and_by_secant(tmp_path):
    """loop_ring on a ring made of rules: 7.0 GHz at 0.29 V, 10 GHz a volt; duty 0.52."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring vctl b0 b1 b2 b3 ren ring vdd vss\nNn1 n1 ring vss vss nmos_rvt l=20n nfin=2\n"
                       "Np1 ring n1 vdd vdd pmos_rvt l=20n nfin=2\n.ends ring\n")
    bench = FakeBench()
    bench.netlist, bench.step = netlist, 3.931e-12
    asked = []

    def run(name, text, columns, t_end=None, op_stepping=True):
        time = np.arange(0, t_end, 0.2e-12)
        if name.startswith("capture_settle"):
            stop = loopring.SETTLE_END - loopring.SETTLE_STOP_BEFORE
            ring_ = np.where(time < stop, square_wave(time, 1 / 7e9, 0.52 / 7e9, 0.3e-9), VDD)
            return {"time": time, "v(ring)": ring_, "v(xring.n1)": np.full_like(time, 0.1)}
        vctl = float(text.split("Vctl vctls 0 ")[1].split()[0])
        asked.append((name, vctl, t_end))
        f = 7e9 + 10e9 * (vctl - 0.29)
        return {"time": time, "v(ring)": square_wave(time, 1 / f, 0.52 / f, loopring.T_REN + 0.17e-9)}

    bench.run = run
    ring_ = model.loop_ring(bench, 3, 0.29, 28)
    assert [a[0] for a in asked] == ["capture_check1"]                  # one check, at the vctl given
    assert asked[0][1] == pytest.approx(0.29) and asked[0][2] == model.RING_LINE_END
    assert ring_["f"] == pytest.approx(7e9, rel=1e-4) and ring_["duty"] == pytest.approx(0.52, abs=0.01)
    assert ring_["step"] == pytest.approx(1 / (model.CAPTURE_STEPS_A_CYCLE * 7e9))   # 50 steps a cycle
    t_a, period = ring_["line"]
    assert period == pytest.approx(1 / 7e9, rel=1e-4)
    assert t_a > loopring.CHECK_FROM and t_a - loopring.CHECK_FROM < period   # the first edge after CHECK_FROM
    # by secant from a wrong estimate: runs until within PRESET_TOL of 7.0 GHz
    asked.clear()
    ring_ = model.loop_ring(bench, 3, 0.27, 28, slope=10e9)
    assert len(asked) >= 2 and ring_["vctl"] == pytest.approx(0.29, abs=1e-4)


# ---------------------------------------------------------------- the cycle with the ring stopped

def test_stage_ring_chain_adds_the_stopped_rings_cycle(monkeypatch):
    """stopped: one cycle more, a reference period after the last offset's, ren falling
    STOP_AFTER_PULSE after that cycle's pump pulse; its figures by cycle_figures with no
    ring edge, the ring node's level by mm.ring_still from STOP_STILL after ren's fall."""
    names = ["settle", "zero", "plus", "minus"]
    offsets = [0.0, 0.0, 10e-12, -10e-12]
    seen, still = {}, {}

    def figures(data, vdd, k, sample_after_pul=False, t0=model.T0, t_ref=None, ring_edge=True):
        if not ring_edge:
            seen["stopped"] = (k, t_ref)
            return {"dt": None, "captured": False, "vp": 0.30, "vn": 0.45, "refd": t_ref + REFD_DELAY}
        seen[names[k]] = t_ref
        return {"dt": nearest_offset(t_ref), "captured": True, "vp": 0.4, "vn": 0.4, "refd": t_ref + REFD_DELAY}

    def ring_still(time, volts, vdd, t_from, t_to):
        still["span"] = (t_from, t_to)
        return (0.699, 0.698, 0.700)

    monkeypatch.setattr(model, "cycle_figures", figures)
    monkeypatch.setattr(model.mm, "ring_still", ring_still)
    bench = FakeBench()
    bench.run = lambda name, text, columns, t_end=None, op_stepping=True: (bench.decks.__setitem__(name, text)
                                                                           or {"time": np.array(end),
                                                                               "v(ring)": np.zeros(3)})
    end = [0.0, 1e-9, 1.0]
    pul = (0.22e-9, 1.25e-9)
    cycles, errors, placed = model.stage_ring_chain(bench, {"refd_delay": REFD_DELAY, "pul": pul}, ring(), 16,
                                                    offsets, names, 0.29, "chain_s", stopped="stopped")
    assert list(cycles) == names + ["stopped"] and [p[0] for p in placed] == names   # not placed
    k, t_ref = seen["stopped"]
    assert k == 4 and t_ref == pytest.approx(seen["minus"] + model.T_REF, rel=1e-12)
    t_off = seen["minus"] + REFD_DELAY + pul[1] + model.STOP_AFTER_PULSE
    deck = bench.decks["chain_s"]
    ren = deck.split("Vren rens 0 pwl(")[1].split(")")[0].split()
    # ren rises at T_REN and falls about t_off (20 ps edges), low to the end
    assert float(ren[-4]) == pytest.approx(t_off - 10e-12, abs=1e-13) and ren[-3] == "{vdd}"
    assert float(ren[-2]) == pytest.approx(t_off + 10e-12, abs=1e-13) and ren[-1] == "0"
    t_stop = float(deck.split(".tran ")[1].split()[1])
    assert t_stop == pytest.approx(t_ref + REFD_DELAY + pul[1] + model.RING_CHAIN_TAIL, rel=1e-6)
    assert still["span"] == (pytest.approx(t_off + model.STOP_STILL), pytest.approx(t_stop))
    # data that ends a little before t_stop (the .tran line's rounding): to the data's end
    end[2] = t_stop - 5e-15
    model.stage_ring_chain(bench, {"refd_delay": REFD_DELAY, "pul": pul}, ring(), 16, offsets, names, 0.29,
                           "chain_s2", stopped="stopped")
    assert still["span"][1] == t_stop - 5e-15
    assert cycles["stopped"]["ring_v"] == (0.699, 0.698, 0.700)
    assert cycles["stopped"]["ren_off_before_refd"] == pytest.approx(t_ref + REFD_DELAY - t_off)
    assert 2.4e-9 < cycles["stopped"]["ren_off_before_refd"] < 2.6e-9
    # without stopped: no ren fall, no extra cycle
    seen.clear()
    cycles, _, _ = model.stage_ring_chain(bench, {"refd_delay": REFD_DELAY, "pul": pul}, ring(), 16, offsets, names,
                                          0.29, "chain_r")
    assert "stopped" not in cycles and "stopped" not in seen
    assert bench.decks["chain_r"].split("Vren rens 0 pwl(")[1].split(")")[0].split()[-1] == "{vdd}"


def test_loop_model_takes_the_stopped_rings_charge_apart_from_the_table(monkeypatch, tmp_path):
    """bench loop's loop_model: the stopped cycle's settled charge (its held levels through the
    pump, at the loop's control voltage) is stage["q_stopped"], signed, and no point of the
    table; a charge that is not one of a cycle fails."""
    gt, lock = 7.4e3, -5.1e-12
    offsets = {"zero": 0.5e-12, "plus": 10.5e-12, "minus": -9.5e-12, "sweep0": 30e-12, "sweep1": -30e-12}
    chain = {name: {"dt": dt, "captured": True, "vp": 0.40 + dt * 1e9, "vn": 0.40} for name, dt in offsets.items()}
    chain["settle"] = {"dt": 0.0, "captured": True, "vp": 0.4, "vn": 0.4}
    chain[model.STOPPED] = {"dt": None, "captured": False, "vp": 0.31, "vn": 0.46}
    stopped_q = [-1.29e-15]

    def pump(bench, pairs, timing, icp_levels=None, name="pump", icp_level=model.ICP_LEVEL):
        assert icp_level == 0.29038
        out = {}
        for key, (vp, vn) in pairs.items():
            name_ = key[1]
            out[key] = stopped_q[0] if name_ == model.STOPPED else gt * model.T_REF * (offsets[name_] - lock)
        return out

    chain["plus"]["q_cycle"] = pump(None, {("chain", "zero"): (0, 0)}, None, icp_level=0.29038)[("chain", "zero")] \
        + 0.72 * gt * model.T_REF * 10e-12
    monkeypatch.setattr(model, "stage_timing", lambda bench: {"pul": (0.22e-9, 1.25e-9), "refd_delay": 0.1e-9})
    monkeypatch.setattr(loop, "main_path_chain",
                        lambda bench, timing, code, n, v0, band: (chain, [], {"f": 6.99e9, "duty": 0.504},
                                                                  [("zero", 0.0, 0.5e-12)]))
    monkeypatch.setattr(model, "stage_pump", pump)
    monkeypatch.setattr(model, "stage_filter", lambda bench: {"r1": 6e3, "c1": 28e-12, "c2": 0.6e-12, "r2": 4e3,
                                                              "c3": 0.4e-12})
    monkeypatch.setattr(model, "lpf_wire_loads", lambda text, filt: {"n1": 0.15e-15})
    monkeypatch.setattr(loop, "aid_path", lambda bench, n, d: {"dz_up": 10e-12, "dz_dn": 33e-12, "i_up": 67e-6,
                                                               "i_dn": 76e-6, "pfd_offset": -6e-12, "pfd_rst": 46e-12,
                                                               "dz_up_each": [], "dz_dn_each": [],
                                                               "sides": {k: {"w0": 10e-12, "w0_spread": 0.2e-12,
                                                                             "w0_rows": 3, "wp": 12e-12,
                                                                             "wp_lo": 11.5e-12, "wp_hi": 12.5e-12,
                                                                             "wp_slope": 2e-4, "wp_rows": 3,
                                                                             "wp_all_zero": 5e-12, "wp_far_zero": 0.0,
                                                                             "gw": 5e-12, "gw_lo": 4.5e-12,
                                                                             "gw_hi": 5.5e-12, "runt_holds": 0,
                                                                             "wp_offset": 22e-12,
                                                                             "wp_model_offset": 20e-12,
                                                                             "gw_offset": 19e-12,
                                                                             "gw_model_offset": 18e-12}
                                                                         for k in ("up", "dn")}})
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lpf icp vctl vss\n.ends lpf\n")

    def bench_of(path):
        bench = FakeBench()
        bench.netlist = path
        return bench

    monkeypatch.setattr(model, "Bench", bench_of)
    _, _, lock_offset, figures, stage = loop.loop_model(28, 11, 5.35e9, netlist, 0.29038, 73e-12, 3)
    assert stage["q_stopped"] == -1.29e-15 and figures["model_q_stopped_fc"] == pytest.approx(-1.29)
    assert [dt for dt, _ in stage["qmain"]] == sorted(offsets.values())      # no stopped point in the table
    assert lock_offset == pytest.approx(lock, abs=1e-16)
    stopped_q[0] = float("nan")
    with pytest.raises(spice.SimulationError):
        loop.loop_model(28, 11, 5.35e9, netlist, 0.29038, 73e-12, 3)
