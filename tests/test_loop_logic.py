"""Bench loop's logic helpers (benches/loop_logic.py): the preset's register writes, the bus
sources' timing, the read-back of STATUS and KCNT_HI, and the build's failures."""

import re
import subprocess

import numpy as np
import pytest

import loop
import loop_logic as L

T = 4e-9
VDD = 0.7


def test_the_preset_is_written_ctrl_first_and_chan_last():
    writes = L.bus_program(20, 3, 11, 4, 4, 0)
    assert writes[0] == (L.A_CTRL, L.CTRL_BYPASS | L.CTRL_HOLD | L.CTRL_RECAL)
    assert writes[-1] == (L.A_CHAN, 20)
    assert (L.A_BAND_SET, 3) in writes and (L.A_GAIN_SET, 11) in writes and (L.A_PRE_SET, 4) in writes
    assert (L.A_LOCK_WIN, 4) in writes and (L.A_PRE_ACQ, 0) in writes
    assert len({a for a, _ in writes}) == len(writes)


@pytest.mark.parametrize("args", [(29, 3, 11, 4, 4, 0), (19, 3, 11, 4, 4, 0), (28, 16, 11, 4, 4, 0),
                                  (28, 3, 32, 4, 4, 0), (28, 3, 11, -1, 4, 0), (28, 3, 11, 4, 256, 0),
                                  (28, 3.0, 11, 4, 4, 0)])
def test_a_preset_outside_its_fields_fails(args):
    with pytest.raises(L.LogicError):
        L.bus_program(*args)


def pwl_value(lines, name, t):
    """The value (0 or 1) of bus bit `name`'s PWL source at time t."""
    line = next(x for x in lines if x.startswith(f"Vlg_{name} "))
    body = re.search(r"PWL\((.*)\)", line).group(1).split()
    ts = [float(x) for x in body[0::2]]
    vs = [1.0 if v == "{vdd}" else 0.0 for v in body[1::2]]
    return np.interp(t, ts, vs)


def test_each_write_stands_across_the_edge_that_takes_it():
    edges = 1e-9 + T * np.arange(20)
    writes = [(0x3, 0x5), (0x4, 0x1A)]
    lines = L.bus_sources(edges, writes, 2, 0.5e-9, 15)
    for i, (addr, data) in enumerate(writes):
        e = edges[2 + i]
        for dt in (-1e-9, 0.0, 1e-9):            # around the edge that takes it
            assert pwl_value(lines, "we", e + dt) == 1
            assert sum(int(pwl_value(lines, f"ad{b}", e + dt)) << b for b in range(4)) == addr
            assert sum(int(pwl_value(lines, f"wd{b}", e + dt)) << b for b in range(8)) == data
    # before the first write and after the last: no write, the address STATUS; then KCNT_HI
    for t in (edges[1], edges[4], edges[13]):
        assert pwl_value(lines, "we", t) == 0
        assert sum(int(pwl_value(lines, f"ad{b}", t)) << b for b in range(4)) == L.A_STATUS
    assert sum(int(pwl_value(lines, f"ad{b}", edges[15])) << b for b in range(4)) == L.A_KCNT_HI
    rst = next(x for x in lines if x.startswith("Vlg_rst "))
    assert "4.9" in rst.split()[5] or float(rst.split()[5]) == pytest.approx(0.49e-9)


def test_bus_sources_refuse_what_does_not_fit():
    edges = 1e-9 + T * np.arange(10)
    with pytest.raises(L.LogicError):
        L.bus_sources(edges, [(0, 0)] * 8, 2, 0.5e-9, 9)        # writes run into the tail
    with pytest.raises(L.LogicError):
        L.bus_sources(edges, [(0, 0)], 2, 6e-9, 8)             # rst_n after the first write's edge
    with pytest.raises(L.LogicError):
        L.bus_sources(edges[::-1], [(0, 0)], 2, 0.5e-9, 8)


def bits_of(values, t, at_edges):
    """Columns (least significant first) of a byte that takes values[k] from at_edges[k]."""
    cols = []
    for b in range(8):
        v = np.zeros(t.size)
        for k, e in enumerate(at_edges):
            v[t >= e] = VDD * ((values[k] >> b) & 1)
        cols.append(v)
    return cols


def test_read_bits_and_status_fields_have_known_answers():
    t = np.linspace(0, 40e-9, 4001)
    values = [0x91, 0xA1, 0x9E, 0x08]      # S_ACQ locked? no: lock bit 1; S_LOCK; S_ACQ with lol, cal_err...; S_IDLE
    edges = [0.0, 10e-9, 20e-9, 30e-9]
    cols = bits_of(values, t, edges)
    got = L.read_bits(t, cols, VDD, np.array([5e-9, 15e-9, 25e-9, 35e-9]))
    assert list(got) == values
    lock, lol, cal, stopped, state = L.status_fields(got)
    assert list(lock) == [1, 1, 0, 0] and list(lol) == [0, 0, 1, 0] and list(cal) == [0, 0, 1, 0]
    assert list(stopped) == [0, 0, 1, 1] and list(state) == [9, 10, 9, 0]
    assert L.state_runs([0, 1, 2, 3], [9, 9, 10, 9]) == [(0, "S_ACQ"), (2, "S_LOCK"), (3, "S_ACQ")]


def test_a_read_between_levels_or_outside_the_run_fails():
    t = np.linspace(0, 10e-9, 1001)
    cols = [np.full(t.size, 0.35)] + [np.zeros(t.size)] * 7
    with pytest.raises(L.LogicError):
        L.read_bits(t, cols, VDD, np.array([5e-9]))
    with pytest.raises(L.LogicError):
        L.read_bits(t, [np.zeros(t.size)] * 8, VDD, np.array([11e-9]))


def test_the_build_fails_without_a_source_or_a_library(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    with pytest.raises(L.LogicError):
        L.build(tmp_path / "run", rtl=rtl)          # no sources
    for name in L.RTL_FILES:
        (rtl / name).write_text("// empty\n")

    def failing(command, **kw):
        return subprocess.CompletedProcess(command, 2, "error", "")

    def silent(command, **kw):                     # exit 0 but no library left
        return subprocess.CompletedProcess(command, 0, "", "")

    with pytest.raises(L.LogicError):
        L.build(tmp_path / "run", rtl=rtl, runner=failing)
    with pytest.raises(L.LogicError):
        L.build(tmp_path / "run", rtl=rtl, runner=silent)

    def missing(command, **kw):
        raise FileNotFoundError("ngspice")

    with pytest.raises(L.LogicError):
        L.build(tmp_path / "run", rtl=rtl, runner=missing)


def test_the_bridges_list_every_bit_once_in_the_wrappers_order():
    lines = L.bridge_lines("/x/eclap_ctrl.so")
    ctrl = next(x for x in lines if x.startswith("Alg_ctrl "))
    ins, outs = re.findall(r"\[([^\]]*)\]", ctrl)
    assert ins.split() == [f"lg_i_{b}" for b in L.IN_BITS] and len(L.IN_BITS) == 18
    assert outs.split() == [f"lg_o_{b}" for b in L.OUT_BITS] and len(L.OUT_BITS) == 31
    assert L.IN_BITS[-1] == "ref_buf" and L.IN_BITS[0] == "wd7"     # in[0] is the last node
    assert L.OUT_BITS[-1] == "b0" and L.OUT_BITS[0] == "rd7"
    assert any(x.startswith("Rlg_ren lg_d_ren ren 1k") for x in lines)
    assert "delay=2.000e-11" in next(x for x in lines if "d_cosim" in x)


def test_the_precharge_code_is_the_nearest_tap(monkeypatch):
    monkeypatch.setattr(loop, "VDD", 0.7)
    assert loop.precharge_code(0.289) == 4           # levels 0.201 + 0.020 k V: 0.281 nearest
    assert loop.precharge_code(0.293) == 5           # 0.301 nearer than 0.281
    monkeypatch.setattr(loop, "VDD", 0.665)
    assert loop.precharge_code(0.318) == 7           # ss: 0.191 + 0.019 k, 0.324 nearest
    assert loop.precharge_code(0.10) == 0 and loop.precharge_code(0.60) == 15


def logic_run(status_by_edge, t_refd1=1e-9 + 14 * T + 60e-12, first=14, aen=(2, 20), lock_at=20, kcnt_hi=0x20, ren_at=None):
    """Synthetic waveforms of the logic's outputs in a loop run: ref_buf edges at
    1 ns + k T; STATUS values by edge (from edge 9), KCNT_HI in the last cycles."""
    n_edges = len(status_by_edge) + 9 + 3
    t = np.arange(0, 1e-9 + n_edges * T, 5e-12)
    rb = 1e-9 + T * np.arange(n_edges)
    data = {"time": t, "v(ref_buf)": np.where(((t - 1e-9) % T) < T / 2, VDD, 0.0) * (t >= 1e-9 - 1e-12)}
    ren_at = rb[first - 1] + 31e-12 if ren_at is None else ren_at
    data["v(lg_d_ren)"] = np.where(t >= ren_at, VDD, 0.0)
    on, off = (t_refd1 + (c + 0.3) * T for c in aen)
    data["v(aen)"] = np.where((t >= on) & (t < off), VDD, 0.0)
    data["v(lg_lock)"] = np.where(t >= t_refd1 + (lock_at + 0.3) * T, VDD, 0.0)
    data["v(xdut.vctl)"] = np.full(t.size, 0.3)
    value = np.zeros(t.size, dtype=int)
    for k, v in enumerate(status_by_edge):
        value[t >= rb[9 + k] + 0.1e-9] = v
    tail = rb[9 + len(status_by_edge)] + T / 2
    value[t >= tail] = kcnt_hi
    for b in range(8):
        data[f"v(lg_rd{b})"] = VDD * ((value >> b) & 1).astype(float)
    start = {"t_ren": ren_at, "v0": 0.3, "first": first, "status_from": 9,
             "tail_from": 9 + len(status_by_edge)}
    return data, start


def test_logic_figures_read_the_states_aen_lock_and_realigns(monkeypatch):
    monkeypatch.setattr(loop, "VDD", VDD)
    arm, acq, lock = 0xF0, 0x90, 0xA1
    states = [0x70, 0x80, 0x80, 0x80, arm, arm, arm] + [acq] * 14 + [lock] * 10
    data, start = logic_run(states)
    t_refd1 = 1e-9 + 14 * T + 60e-12
    figures, aid_off = loop.logic_figures(data, t_refd1, start)
    assert figures["aen_on_cycle"] == 2 and figures["aen_off_cycle"] == 20 and aid_off == 20
    assert figures["aen_rises"] == 1 and figures["aen_falls"] == 1
    assert figures["logic_lock_cycle"] == 20 and figures["logic_locked_end"] == 1
    assert figures["realigns"] == 2 and figures["realign_states"] == 0
    assert figures["lol"] == 0 and figures["cal_err"] == 0
    assert figures["vctl_drift_ren_mv"] == pytest.approx(0.0)


def test_logic_figures_count_realigns_and_refuse_a_ren_elsewhere(monkeypatch):
    monkeypatch.setattr(loop, "VDD", VDD)
    states = [0x70, 0x80, 0xF0, 0xE0, 0xE0, 0xF0, 0x90, 0x90, 0xA1, 0xA3]
    data, start = logic_run(states, kcnt_hi=0x10, aen=(3, 8), lock_at=8)
    figures, _ = loop.logic_figures(data, 1e-9 + 14 * T + 60e-12, start)
    assert figures["realign_states"] == 1 and figures["realigns"] == 1 and figures["lol"] == 1
    start["t_ren"] += 5e-12
    with pytest.raises(L.LogicError):
        loop.logic_figures(data, 1e-9 + 14 * T + 60e-12, start)


def test_the_fields_agree_with_the_rtl():
    # addresses, STATUS bits, the state codes and KCNT_HI's realign field as the RTL
    # defines them (rtl/eclap_pkg.sv, rtl/eclap_regs.sv)
    from pathlib import Path
    rtl = Path(__file__).resolve().parent.parent / "rtl"
    pkg = (rtl / "eclap_pkg.sv").read_text()
    regs = (rtl / "eclap_regs.sv").read_text()
    addr = {n: int(v, 16) for n, v in re.findall(r"localparam logic \[3:0\] (A_\w+)\s*=\s*4'h([0-9A-Fa-f]);", pkg)}
    for name in ("A_CTRL", "A_CHAN", "A_BAND_SET", "A_GAIN_SET", "A_PRE_SET", "A_LOCK_WIN", "A_STATUS",
                 "A_KCNT_HI", "A_PRE_ACQ"):
        assert addr[name] == getattr(L, name), name
    bits = {n: int(v) for n, v in re.findall(r"localparam int ((?:ST|CTRL)_\w+)\s*=\s*(\d+);", pkg)}
    assert (L.CTRL_RECAL, L.CTRL_BYPASS, L.CTRL_HOLD) == tuple(1 << bits[n] for n in
                                                               ("CTRL_RECAL", "CTRL_BYPASS", "CTRL_HOLD"))
    for k, name in enumerate(("ST_LOCK", "ST_LOL", "ST_CAL_ERR", "ST_STOPPED")):
        fields = L.status_fields(np.array([1 << bits[name]]))
        assert [int(f[0]) for f in fields[:4]] == [int(i == k) for i in range(4)], name
    assert "reg_rdata[7:4]        = state;" in regs
    assert [int(f[0]) for f in L.status_fields(np.array([0xE0]))] == [0, 0, 0, 0, 14]
    states = {int(v): n for n, v in re.findall(r"(S_\w+)\s*=\s*4'd(\d+)", pkg)}
    assert states == L.STATES
    # KCNT_HI: the realign count in [7:4], which the bench reads as kcnt_hi >> 4
    assert "A_KCNT_HI:  reg_rdata = {realigns, kcnt[CNT_W-1:8]};" in regs
    assert "CNT_W   = 12;" in pkg
