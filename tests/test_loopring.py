"""Known answers for the loop's ring as the APD's input (benches/loopring.py)."""

import numpy as np
import pytest

import loopring
import spice

VDD = 0.7
RING = """* a ring cell of two stages
.subckt ring vctl b0 b1 b2 b3 ren ring vdd vss
Np1 n1 ring vdd vdd pmos_slvt l=40n nfin=8
Nn1 n1 ring x1 vss nmos_slvt l=40n nfin=8
+ m=2
Ne1 x1 ren vss vss nmos_slvt l=20n nfin=8
Cb10 n1 d10 {14f*cscale}
Ns10 d10 b0 vss vss nmos_rvt l=20n nfin=22
Np3 ring n1 vdd vdd pmos_slvt l=40n nfin=8
Nn3 ring n1 vss vss nmos_slvt l=40n nfin=8
Cw1 n1 vss {cwire}
.ends ring
.subckt other a b
R1 a q 1k
.ends other
"""


def test_inner_nodes_of_the_ring_cell():
    assert loopring.inner_nodes(RING, "ring") == ["d10", "n1", "x1"]
    assert loopring.inner_nodes(RING, "other") == ["q"]
    with pytest.raises(spice.SimulationError):
        loopring.inner_nodes(RING, "nokit")


def instance(name, cell, **nets):
    return f"x{name} " + " ".join(f"{k}={v}" for k, v in nets.items()) + f" {cell}"


def test_ring_lines_start_stop_and_state():
    lines = loopring.ring_lines(instance, 5, 0.35, {"d10": 0.39, "n1": 0.68}, t_ren=0.2e-9, t_stop=10e-9)
    text = "\n".join(lines)
    # band 5 = b0 and b2 high
    assert "Vb0 b0s 0 {vdd}" in text and "Vb1 b1s 0 0" in text and "Vb2 b2s 0 {vdd}" in text
    assert "Vctl vctls 0 0.350000" in text
    ren = [line for line in lines if line.startswith("Vren")][0]
    assert "1.900000e-10 0 2.100000e-10 {vdd}" in ren and "9.990000e-09 {vdd} 1.001000e-08 0" in ren
    assert lines[-1] == ".ic v(xring.d10)=0.390000 v(xring.n1)=0.680000"
    assert not any(line.startswith(".ic") for line in loopring.ring_lines(instance, 5, 0.35))


def test_pick_band_is_bench_loops_rule():
    # bands 0..3 at 0.25 and 0.45 V; 7.0 GHz lies outside band 0, at 0.40 V in band 1,
    # 0.34 V in band 2 and 0.3959 V in band 3
    f_lo = {0: 8.0e9, 1: 6.4e9, 2: 6.82e9, 3: 6.46e9}
    f_hi = {0: 9.0e9, 1: 7.2e9, 2: 7.22e9, 3: 7.2e9}
    band, v, slope = loopring.pick_band(f_lo, f_hi, 7.0e9)
    assert band == 2                                   # 0.34 V: nearest 0.35 V
    assert v == pytest.approx(0.34, rel=1e-9)
    assert slope == pytest.approx(0.4e9 / 0.2)
    # both orders of the dictionaries give the same answer
    assert loopring.pick_band(dict(reversed(list(f_lo.items()))), f_hi, 7.0e9)[0] == 2
    # the nearer band wins whichever side of the middle it lies on
    f_lo[3], f_hi[3] = 6.82e9 - 0.04e9, 7.22e9 - 0.04e9      # 0.36 V: 10 mV off, as band 2
    f_lo[2], f_hi[2] = 6.82e9 + 0.06e9, 7.22e9 + 0.06e9      # 0.31 V
    assert loopring.pick_band(f_lo, f_hi, 7.0e9)[0] == 3
    # no band reaches the target inside the window (+- 50 mV)
    with pytest.raises(spice.SimulationError):
        loopring.pick_band({0: 5e9}, {0: 5.5e9}, 7.0e9)
    with pytest.raises(spice.SimulationError):
        loopring.pick_band({0: float("nan")}, {0: 5.5e9}, 7.0e9)


def test_period_known_and_garbled():
    rises = 1e-9 + np.arange(20) * 142.857e-12
    assert loopring.period(rises) == pytest.approx(142.857e-12, rel=1e-9)
    with pytest.raises(spice.SimulationError):
        loopring.period(rises[:2])
    with pytest.raises(spice.SimulationError):
        loopring.period(np.delete(rises, 7))          # a missing edge
    with pytest.raises(spice.SimulationError):
        loopring.period(np.sort(np.append(rises, 1.5e-9)))   # an extra edge


def square(time, period, high, t0):
    phase = np.mod(time - t0, period)
    return np.where((time >= t0) & (phase < high), VDD, 0.0)


def test_check_frequency_and_settled_state():
    time = np.arange(0, loopring.CHECK_END, 0.1e-12)
    data = {"time": time, "v(ring)": square(time, 1 / 7e9, 0.6 / 7e9, 0.35e-9)}
    assert loopring.check_frequency(data, VDD) == pytest.approx(7e9, rel=1e-4)
    # the settling run: runs until its stop, then high
    end = loopring.SETTLE_END
    stop = end - loopring.SETTLE_STOP_BEFORE
    time = np.arange(0, end, 0.5e-12)
    ring = np.where(time < stop, square(time, 1 / 7e9, 0.6 / 7e9, 0.3e-9), VDD)
    data = {"time": time, "v(ring)": ring, "v(xring.d10)": np.linspace(0, 0.39, time.size)}
    state, (early, late) = loopring.settled_state(data, VDD, ["d10"])
    assert state == {"d10": pytest.approx(0.39)}
    assert early == pytest.approx(1 / 7e9, rel=1e-4) and late == pytest.approx(1 / 7e9, rel=1e-4)
    stopped_low = dict(data, **{"v(ring)": np.where(time < stop, ring, 0.0)})
    with pytest.raises(spice.SimulationError):
        loopring.settled_state(stopped_low, VDD, ["d10"])
    dead = dict(data, **{"v(ring)": np.where(time < 3e-9, ring, VDD)})
    with pytest.raises(spice.SimulationError):
        loopring.settled_state(dead, VDD, ["d10"])


def test_secant_reaches_the_target_from_either_side():
    target = 7.0e9

    def ring(v):
        return 6.0e9 + 4.0e9 * v + 2.0e9 * v * v     # a curved tuning law

    for v0 in (0.20, 0.30):
        calls = []

        def measure(v):
            calls.append(v)
            return ring(v)
        v, f = loopring.secant(measure, v0, 5.0e9, target)
        assert abs(f / target - 1) <= loopring.PRESET_TOL
        assert ring(v) == f
        assert len(calls) <= loopring.PRESET_STEPS + 1


def test_secant_that_can_not_reach_fails():
    with pytest.raises(spice.SimulationError):
        loopring.secant(lambda v: 5.0e9, 0.3, 5.0e9, 7.0e9)


def test_tran_lines():
    text = loopring.tran(2.836e-12, 1e-9, "x.txt", ["v(ring)"], uic=True)
    assert ".tran 2.836000e-12 1.000000e-09 0 2.836000e-12 uic" in text
    assert "method=trap" in text and "wrdata x.txt v(ring)" in text


def test_edge_line_known_train_and_garbled():
    rises = 0.35e-9 + np.arange(40) * 142.857e-12
    t_a, period = loopring.edge_line(rises, 0.8e-9)
    first = rises[rises > 0.8e-9][0]
    assert period == pytest.approx(142.857e-12, rel=1e-9)
    assert t_a == pytest.approx(first, abs=1e-16)             # edge 0 is the first after t_from
    with pytest.raises(spice.SimulationError):
        loopring.edge_line(rises[:6], 0.8e-9)                 # two edges after t_from
    with pytest.raises(spice.SimulationError):
        loopring.edge_line(np.delete(rises, 20), 0.8e-9)      # a missing edge


def test_reference_times_put_refd_at_each_offset_before_a_ring_edge():
    period = 1 / 7e9
    line = (0.9e-9, period)
    refd_delay = 69e-12
    offsets = [0.0, 10e-12, -10e-12, 0.45 * period, -0.45 * period, 30e-12]
    times = loopring.reference_times(line, offsets, refd_delay, 1.0e-9)
    for k, (t, dt) in enumerate(zip(times, offsets)):
        refd = t + refd_delay
        ring = line[0] + np.arange(400) * period
        near = ring[np.argmin(np.abs(ring - refd))]
        assert near - refd == pytest.approx(dt, abs=1e-16)    # ring late by dt: not -dt
        # each cycle within half a ring period of its nominal place
        assert abs(refd - (1.0e-9 + k * 4e-9 + refd_delay)) <= period / 2 + 1e-15
    # the sign: a late offset puts refd earlier against the same ring edge
    a = loopring.reference_times(line, [10e-12], refd_delay, 1.0e-9)[0]
    b = loopring.reference_times(line, [-10e-12], refd_delay, 1.0e-9)[0]
    assert a < b
    with pytest.raises(spice.SimulationError):
        loopring.reference_times(line, [0.6 * period], refd_delay, 1.0e-9)   # past half a period
    with pytest.raises(spice.SimulationError):
        loopring.reference_times((5e-9, period), [0.0], refd_delay, 1.0e-9)  # before the line's edges
    with pytest.raises(spice.SimulationError):
        loopring.reference_times((0.9e-9, 0.0), [0.0], refd_delay, 1.0e-9)


def test_reference_source_line():
    line = loopring.reference_source([1.0e-9, 4.98e-9])
    assert line.startswith("Vref refs 0 pwl(0 0 ")
    assert "9.750000000e-10 0 1.025000000e-09 {vdd}" in line
    assert "2.975000000e-09 {vdd} 3.025000000e-09 0" in line
    assert "4.955000000e-09 0 5.005000000e-09 {vdd}" in line
    with pytest.raises(spice.SimulationError):
        loopring.reference_source([1.0e-9, 2.5e-9])
    with pytest.raises(spice.SimulationError):
        loopring.reference_source([0.01e-9])


def test_check_deck_long_runs_to_its_end():
    text = loopring.check_deck_long("* head\n", instance, 3, 0.3, None, 2.836e-12, "c.txt", 6e-9)
    assert ".tran 2.836000e-12 6.000000e-09 0 2.836000e-12" in text
    assert f"{loopring.CHECK_END:.6e}" not in text.split(".tran")[1]
