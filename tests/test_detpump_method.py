"""Known answers for the detector-and-pump bench's method: the seeds' zero from three
cycles with the track and hold's carry, the carry itself, the subtraction of the nominal
zero, the pairs' sensitivities, the state carried between runs (benches/detpump.py,
benches/detpump_measure.py)."""

import numpy as np
import pytest

import detpump
import detpump_measure as dm
import mismatch
import spice

G = 15e-6          # C/s: 15 aC a ps
C2 = 0.09e6        # C/s^2: 0.09 aC a ps^2 (convex, as measured)
SHAPE = (-2e-12, G, C2)


def cycles(xs, z, k=1.0, a=0.22, h_start=0.0, g=G, c2=C2):
    """Charges of successive cycles at offsets xs for a copy with zero z (the model)."""
    hs = dm.held_offsets(xs, a, h_start)
    return [k * dm.shape_value(h - z, g, c2) for h in hs]


@pytest.mark.parametrize("z", [7e-12, -9e-12])
def test_carry_zero_finds_a_known_zero_of_either_sign(z):
    xs = [-8e-12, -8e-12, 4e-12]
    qs = cycles(xs, z, k=0.7, a=0.22, h_start=5e-12)
    fit = dm.carry_zero(xs, qs, 0.22, SHAPE, 30e-12)
    assert fit["z"] == pytest.approx(z, abs=1e-16)
    assert fit["k"] == pytest.approx(0.7, rel=1e-9)
    assert fit["h_s"] == pytest.approx(5e-12, abs=1e-16)


def test_the_carry_matters():
    # the same points read without the carry miss the zero by far more than a ps
    z, xs = 7e-12, [-8e-12, -8e-12, 4e-12]
    qs = cycles(xs, z, a=0.22, h_start=-20e-12)
    assert dm.carry_zero(xs, qs, 0.22, SHAPE, 30e-12)["z"] == pytest.approx(z, abs=1e-16)
    # the secant through cycles 1 and 2 as if each were periodic
    secant = xs[1] - qs[1] * (xs[2] - xs[1]) / (qs[2] - qs[1])
    assert abs(secant - z) > 1e-12


def test_the_carry_ratio_of_a_known_track_and_hold():
    z, a = -2e-12, 0.23
    xs = [-8e-12, -8e-12, 4e-12]
    qs = cycles(xs, z, a=a, h_start=-8e-12)      # the nominal copy starts from its own state
    assert dm.carry_ratio(xs[1], qs[1], xs[2], qs[2], (z, G, C2)) == pytest.approx(a, rel=1e-9)
    with pytest.raises(spice.SimulationError):   # a ratio outside [0, 0.6)
        dm.carry_ratio(xs[1], qs[1], xs[2], cycles(xs, z, a=0.0)[2] * 1.5, (z, G, C2))


def test_nominal_shape_of_a_known_parabola():
    z = -4.5e-12
    xs = [-15e-12, 0.0, 15e-12]
    qs = [dm.shape_value(x - z, G, C2) for x in xs]
    zero, g, c2 = dm.nominal_shape(xs, qs)
    assert zero == pytest.approx(z, abs=1e-16)
    assert g == pytest.approx(G, rel=1e-9)
    assert c2 == pytest.approx(C2, rel=1e-9)
    assert dm.shape_inverse(dm.shape_value(6e-12, G, C2), G, C2) == pytest.approx(6e-12, rel=1e-9)
    assert dm.shape_inverse(dm.shape_value(-6e-12, G, C2), G, C2) == pytest.approx(-6e-12, rel=1e-9)


def test_the_subtraction_of_the_nominal_zero_keeps_its_sign():
    assert dm.static_phase_error(3e-12, -2e-12) == pytest.approx(5e-12)
    assert dm.static_phase_error(-2e-12, 3e-12) == pytest.approx(-5e-12)
    with pytest.raises(spice.SimulationError):
        dm.static_phase_error(float("nan"), 0.0)


def test_a_seed_with_no_zero_inside_the_capture():
    xs = [-8e-12, -8e-12, 4e-12]
    # the charge falls with the offset (the pump's sides swapped): no zero the loop holds
    falling = [-q for q in cycles(xs, 0.0)]
    with pytest.raises(dm.NoZero):
        dm.carry_zero(xs, falling, 0.22, SHAPE, 30e-12)
    # a zero 45 ps beyond the points
    far = cycles(xs, 43e-12)
    with pytest.raises(dm.NoZero):
        dm.carry_zero(xs, far, 0.22, SHAPE, 30e-12)
    # the same seed is measured with a wider reach
    assert dm.carry_zero(xs, far, 0.22, SHAPE, 60e-12)["z"] == pytest.approx(43e-12, abs=1e-15)
    # flat: the ring edge outside the window
    with pytest.raises(dm.NoZero):
        dm.carry_zero(xs, [-50e-18] * 3, 0.22, SHAPE, 30e-12)


def test_a_garbled_point_fails():
    with pytest.raises(spice.SimulationError):
        dm.carry_zero([0.0, 0.0, 1e-12], [1e-18, float("nan"), 2e-18], 0.22, SHAPE, 30e-12)
    with pytest.raises(spice.SimulationError):
        dm.carry_zero([0.0, 1e-12], [1e-18, 2e-18], 0.22, SHAPE, 30e-12)


def test_cycle_figures_from_ref_in_and_the_window():
    from test_detpump_measure import trapezoid, waves, VDD
    time, refd, ring, pul, meter = waves(12e-12, 50e-18)
    ref_in = trapezoid(time, [1.0e-9 - 104e-12], [2e-9])
    win = trapezoid(time, [1.0e-9 - 47e-12], [93e-12])
    f = dm.cycle_figures(time, refd, ring, pul, meter, VDD, 1.0e-9, ref_in=ref_in, win=win)
    assert f["ref_offset"] == pytest.approx(116e-12, abs=0.05e-12)     # ring - ref_in, not ref_in - ring
    assert f["refd_delay"] == pytest.approx(104e-12, abs=0.05e-12)
    assert f["win_width"] == pytest.approx(93e-12, abs=0.05e-12)
    with pytest.raises(spice.SimulationError):                          # no window
        dm.cycle_figures(time, refd, ring, pul, meter, VDD, 1.0e-9, win=np.zeros_like(win))


def test_split_devices_count_as_one():
    offsets = {"pump.Nmp_1": 0.004, "pump.Nmp_2": 0.002, "pump.Nmn": -0.001, "pump.Nmpx": 0.5,
               "wingen.Nn_w1_st": 0.003, "wingen.Nn_w1_c": 0.2}
    assert dm.pair_value(offsets, "pump.Nmp", "pump.Nmn") == pytest.approx(0.004)
    assert dm.pair_value(offsets, "wingen.Nn_w1_st") == pytest.approx(0.003)
    assert dm.pair_value(offsets, "pump.Npr", "pump.Npo") is None
    assert dm.matches("pump.nmp3", "pump.Nmp") and not dm.matches("pump.Nmpx", "pump.Nmp")


def test_sensitivities_of_a_known_set():
    rng = np.random.default_rng(3)
    n = 20
    x1, x2, x3 = (rng.normal(0, 17, n) for _ in range(3))
    y = 0.5 + 0.7 * x1 - 0.3 * x2 + 0.34 * x3 + rng.normal(0, 0.01, n)
    fitted, intercept, r2 = dm.fit_sensitivities({"a": x1, "b": x2, "c": x3}, y)
    assert fitted["a"][0] == pytest.approx(0.7, abs=0.01)
    assert fitted["b"][0] == pytest.approx(-0.3, abs=0.01)
    assert fitted["c"][0] == pytest.approx(0.34, abs=0.01)
    assert intercept == pytest.approx(0.5, abs=0.05)
    assert r2 > 0.999
    with pytest.raises(spice.SimulationError):
        dm.fit_sensitivities({"a": x1[:3], "b": x2[:3]}, y[:3])


def test_worst_seed_in_both_orders():
    assert dm.worst([4e-12, -11e-12, 6e-12]) == (1, -11e-12)
    assert dm.worst([6e-12, -11e-12, 4e-12][::-1]) == (1, -11e-12)
    assert dm.worst([-3e-12, 9e-12]) == (1, 9e-12)
    assert dm.worst([9e-12, -3e-12]) == (0, 9e-12)


def write_wrdata(path, names, rows):
    with open(path, "w") as stream:
        stream.write(" ".join(["time", *names]) + "\n")
        for row in rows:
            stream.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def test_the_state_is_the_last_row_at_the_boundary(tmp_path):
    path = tmp_path / "n.txt"
    write_wrdata(path, ["v(a)", "v(b)"], [(0.0, 0.1, 0.2), (1e-9, 0.3, 0.4)])
    assert dm.read_state(path, ["v(a)", "v(b)"], 1e-9) == {"v(a)": 0.3, "v(b)": 0.4}
    with pytest.raises(spice.SimulationError):          # cut short: ends before the boundary
        dm.read_state(path, ["v(a)", "v(b)"], 2e-9)


def test_a_garbled_or_truncated_data_file_fails(tmp_path):
    path = tmp_path / "g.txt"
    path.write_text("time v(a)\n0 0.1\n1e-9 0.2x\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["v(a)"], t_end=1e-9)
    path.write_text("time v(a)\n0 0.1\n1e-9\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["v(a)"], t_end=1e-9)
    path.write_text("")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["v(a)"])


def test_a_truncated_or_failed_log_fails():
    with pytest.raises(spice.SimulationError):           # cut off before the transient
        detpump.check_log("Circuit: x\nDoing analysis at TEMP = 25\n", "log")
    with pytest.raises(spice.SimulationError):
        detpump.check_log("Initial Transient Solution\nnode voltage\nError: timestep too small\n", "log")
    # the operating point's first Newton warning is no failure once gmin stepping completed
    detpump.check_log("Warning: singular matrix:  check node x\nDynamic gmin stepping completed\n"
                      "Initial Transient Solution\n", "log")
    with pytest.raises(spice.SimulationError):
        detpump.check_log("Warning: singular matrix:  check node x\nInitial Transient Solution\n", "log")


NETLIST = """.subckt cell a y vdd vss
M0 y a vss vss nmos_rvt L=2e-08
R1 y n1 10
C1 n1 vss 1f
.ends
.subckt blk in out vdd vss
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Vm mid mid2 0
Xc vss vdd mid2 out cell
Cw mid vss {cwire}
.ends
"""


def test_the_state_nodes_of_a_block():
    subckts = mismatch.parse_subckts(NETLIST)
    nodes = detpump.inner_nodes(subckts, "blk", "xb0")
    # ports are the parent's nets; nodes on a voltage source are left out; the cell's inner node by its path
    assert nodes == ["xb0.xc.n1"]


def test_the_pool_size(monkeypatch):
    import os
    monkeypatch.delenv("ECLAP_JOBS", raising=False)
    # a third of the cores a corner, so that three corners side by side never exceed them
    for cores, pool in ((8, 2), (9, 3), (24, 8), (2, 1), (1, 1), (None, 1)):
        monkeypatch.setattr(os, "cpu_count", lambda c=cores: c)
        assert detpump.jobs() == pool
    monkeypatch.setattr(os, "cpu_count", lambda: 24)
    monkeypatch.setenv("ECLAP_JOBS", "3")
    assert detpump.jobs() == 3
    # ECLAP_JOBS sets it lower, never higher
    monkeypatch.setenv("ECLAP_JOBS", "20")
    assert detpump.jobs() == 8
    monkeypatch.setenv("ECLAP_JOBS", "0")
    with pytest.raises(spice.SimulationError):
        detpump.jobs()
    monkeypatch.setenv("ECLAP_JOBS", "x")
    with pytest.raises(spice.SimulationError):
        detpump.jobs()


def test_the_charge_span_can_end_later_with_the_same_charge():
    from test_detpump_measure import waves, VDD
    leak = 3e-12
    time, refd, ring, pul, meter = waves(-6e-12, 40e-18, leak=leak)
    short = dm.cycle_figures(time, refd, ring, pul, meter, VDD, 1.0e-9)
    late = dm.cycle_figures(time, refd, ring, pul, meter, VDD, 1.0e-9, end_after=1.0e-9 + 2.4e-9)
    full = dm.cycle_figures(time, refd, ring, pul, meter, VDD, 1.0e-9, full=True)
    assert late["charge"] == pytest.approx(full["charge"], rel=1e-3)
    assert short["charge"] == pytest.approx(full["charge"], rel=1e-3)
    # ringing after pul in the short span's leak window moves only the short reading
    ringing = meter + np.where((time > 1.0e-9 + 1.5e-9) & (time < 1.0e-9 + 2.0e-9), 5e-9 * (-1) ** np.arange(time.size), 0)
    ringing[(time > 2.65e-9) & (time < 2.75e-9) & (np.arange(time.size) % 2 == 0)] += 5e-9
    assert dm.cycle_figures(time, refd, ring, pul, ringing, VDD, 1.0e-9, end_after=3.4e-9)["leak"] == pytest.approx(leak, rel=1e-6)


def test_the_run_ends_past_the_later_of_the_two_span_ends():
    edge = 8.3e-9
    # a short pul: the span ends QUIET after the edge, and the run 20 ps later
    assert detpump.run_end(edge + 0.1e-9, 0.2e-9, edge) == pytest.approx(edge + detpump.QUIET + 20e-12, abs=1e-18)
    # a long pul: STOP_MARGIN past pul's fall plus SETTLE
    late = edge + 0.1e-9 + 1.5e-9 + dm.SETTLE + detpump.STOP_MARGIN
    assert detpump.run_end(edge + 0.1e-9, 1.5e-9, edge) == pytest.approx(late, abs=1e-18)
    # later refd, later end
    assert detpump.run_end(edge + 0.2e-9, 1.5e-9, edge) > detpump.run_end(edge + 0.1e-9, 1.5e-9, edge)


def test_the_stop_lines_come_before_the_run(tmp_path):
    path = tmp_path / "d.sp"
    detpump.write_deck(path, "* head\n", "", ["R1 a 0 1k"], 2e-9, ["v(a)"], "d.txt", [], True,
                       stops=["stop when v(refd0) > 0.35"])
    lines = path.read_text().splitlines()
    assert lines.index("stop when v(refd0) > 0.35") == lines.index("run") - 1
    detpump.write_deck(path, "* head\n", "", ["R1 a 0 1k"], 2e-9, ["v(a)"], "d.txt", [], True)
    assert not any(line.startswith("stop") for line in path.read_text().splitlines())
    assert ".tran 2.500000e-12 2.000000e-09 0 2.500000e-12" in path.read_text()


def test_the_operating_point_of_each_corner():
    for corner in ("tt", "ss", "ff"):
        code, vctl = detpump.operating_point(corner)
        assert (code, vctl) == detpump.OPERATING_POINTS[corner]
        assert 0 <= code <= 31 and 0.20 <= vctl <= 0.50
    assert detpump.operating_point(" TT ") == detpump.OPERATING_POINTS["tt"]
    for bad in ("", None, "nokit", "fs"):
        with pytest.raises(spice.SimulationError):
            detpump.operating_point(bad)


@pytest.mark.parametrize("code, vctl", [(-1, 0.3), (32, 0.3), (8.0, 0.3), (True, 0.3), ("8", 0.3),
                                        (8, 0.19), (8, 0.51), (8, "0.3"), (8, None)])
def test_a_point_out_of_range_or_garbled_fails(code, vctl):
    with pytest.raises(spice.SimulationError):
        detpump.check_point(code, vctl)


def test_the_gain_code_and_control_voltage_reach_the_deck(monkeypatch):
    monkeypatch.setattr(detpump, "GAIN_CODE", 18)
    monkeypatch.setattr(detpump, "VCTL0", 0.30)
    names = {b: b for b in detpump.BLOCKS}
    lines = detpump.copy_lines(0, names, "0 0", 1e-9)
    # code 18 = 0b10010, LSB first: g1 and g4 high
    sources = {l.split()[0]: l.split()[-1] for l in lines if l.startswith("Vg")}
    assert sources == {"Vg0_0": "0", "Vg1_0": "{vdd}", "Vg2_0": "0", "Vg3_0": "0", "Vg4_0": "{vdd}"}
    assert detpump.filter_ics(0) == ["v(icf0)=0.3", "v(xlpf0.n1)=0.3", "v(vctl0)=0.3"]
    # an explicit code wins; none set fails
    lines = detpump.copy_lines(0, names, "0 0", 1e-9, code=9)
    assert [l.split()[-1] for l in lines if l.startswith("Vg")] == ["{vdd}", "0", "0", "{vdd}", "0"]
    monkeypatch.setattr(detpump, "GAIN_CODE", None)
    monkeypatch.setattr(detpump, "VCTL0", None)
    with pytest.raises(spice.SimulationError):
        detpump.copy_lines(0, names, "0 0", 1e-9)
    with pytest.raises(spice.SimulationError):
        detpump.filter_ics(0)


def test_the_bench_fails_a_ringing_meter_and_keeps_a_steady_leak(monkeypatch):
    from test_detpump_measure import waves, VDD
    monkeypatch.setattr(detpump, "VDD", VDD)
    time, refd, ring, pul, meter = waves(-6e-12, 40e-18, leak=1.5e-9)
    data = {"time": time, "v(refd0)": refd, "v(ring0)": ring, "v(pul0)": pul, "v(ri0)": refd, "v(win0)": refd}
    # ref_in and win stand in by refd's wave; the leak's span ends at end_after = edge + QUIET
    edge = 1.0e-9 + 2.4e-9 - detpump.QUIET
    data["v(ri0)"] = np.interp(time + 0.1e-9, time, refd)
    data["v(win0)"] = np.interp(time + 0.05e-9, time, refd) * (time < 1.0e-9 + 0.05e-9)
    data["i(vm0)"] = meter
    f = detpump.figures_of(data, 0, 1.0e-9, edge)
    assert f["leak"] == pytest.approx(1.5e-9, rel=1e-6)
    # a weak alternation (the quiet copies showed up to 0.08 nA) passes; 1.6 nA and 260 nA fail
    def alternation(amplitude):
        return meter + np.where(time > 3.0e-9, amplitude * (-1.0) ** np.arange(time.size), 0.0)
    data["i(vm0)"] = alternation(0.6e-9)
    assert detpump.figures_of(data, 0, 1.0e-9, edge)["leak"] == pytest.approx(1.5e-9, abs=0.05e-9)
    for amplitude in (1.6e-9, 260e-9):
        data["i(vm0)"] = alternation(amplitude)
        with pytest.raises(spice.SimulationError, match="rings"):
            detpump.figures_of(data, 0, 1.0e-9, edge)
