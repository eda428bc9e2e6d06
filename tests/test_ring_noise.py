"""Known answers for the ring phase-noise study's measurements (studies/ring_noise.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies"))

import ring_noise as rn  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
TWO_PI = 2 * math.pi


# ---------------------------------------------------------------- synthetic rings

def gamma_true(x):
    """A made-up ISF with a dc part, not symmetric."""
    return 1.5 + 4.0 * np.cos(x - 1.0) + 0.8 * np.sin(2 * x)


def kicked_phase(f, kicks, charges, q_max, settle=0.3):
    """The phase (rad) of a kicked ring against time: each kick moves it by
    gamma_true(x_k) dq_k / q_max, x_k the kicked ring's own phase at the kick, over
    `settle` cycles after it. Returns (phi(t) as a function, [x_k], [dphi_k])."""
    xs, steps, before = [], [], 0.0
    for t, dq in zip(kicks, charges):
        x = math.fmod(TWO_PI * f * t + before, TWO_PI)
        xs.append(x)
        steps.append(gamma_true(x) * dq / q_max)
        before += steps[-1]

    def phi(time):
        out = np.zeros_like(time)
        for t, step in zip(kicks, steps):
            ramp = np.clip((time - t) * f / settle, 0, 1)
            out += step * (3 * ramp ** 2 - 2 * ramp ** 3)
        return out
    return phi, np.array(xs), np.array(steps)


def sine(time, f, phi):
    return VDD / 2 * (1 + np.sin(TWO_PI * f * time + phi))


def square(time, f, phi, duty=0.3, edge=0.08):
    """A trapezoid clock whose rising half-swing point is where the phase is 0 mod 2 pi
    and whose falling one is `duty` of a cycle later; edges of `edge` of a cycle."""
    u = np.mod(f * time + phi / TWO_PI + edge / 2, 1.0)
    volts = np.clip(u / edge, 0, 1)
    down = u >= duty
    volts[down] = np.clip(1 - (u[down] - duty) / edge, 0, 1)
    return volts * VDD


def synthetic_run(shape, kicks=24, spacing=3, f=6.5e9, step=0.25e-12):
    period = 1 / f
    times, signs = rn.kick_times(12 * period, period, kicks, spacing)
    t_end = times[-1] + (spacing + rn.phase_step(kicks) / kicks) * period
    q_max = 80e-15
    charges = signs * rn.KICK_SIZE * q_max
    phi, xs, steps = kicked_phase(f, times, charges, q_max)
    time = np.arange(0, t_end + step / 2, step)
    ref = shape(time, f, np.zeros_like(time))
    kicked = shape(time, f, phi(time))
    return time, ref, kicked, times, charges, period, t_end, q_max, xs, steps


@pytest.mark.parametrize("shape", [sine, square])
def test_isf_from_kicks_of_a_known_ring(shape):
    time, ref, kicked, kicks, charges, period, t_end, q_max, xs, steps = synthetic_run(shape)
    x, h, spread = rn.kick_response(time, ref, kicked, VDD / 2, kicks, charges, period, t_end)
    # The phases from the rising crossing: a falling edge taken for the reference (the
    # square's is 0.3 cycle later) would move every phase by 108 degrees.
    assert np.allclose(np.angle(np.exp(1j * (x - xs))), 0, atol=2e-3)
    # Gamma in rad per unit of dq/q_max: a factor of 2 or a swapped sign would be far off.
    assert np.allclose(h * q_max, gamma_true(xs), atol=0.02 * np.max(np.abs(gamma_true(xs))))
    assert spread < 1e-15


def test_an_earlier_ring_is_a_positive_phase_shift():
    # A kicked copy whose crossings come 1 ps earlier after the kick: +2 pi 1 ps / T.
    f, step = 6.0e9, 0.25e-12
    period = 1 / f
    time = np.arange(0, 20 * period, step)
    kicks = np.array([10.3 * period])
    phi = np.where(time > kicks[0], TWO_PI * 1e-12 / period, 0.0)
    x, h, _ = rn.kick_response(time, sine(time, f, 0 * time), sine(time, f, phi), VDD / 2, kicks, [1e-15], period,
                               20 * period)
    assert h[0] * 1e-15 == pytest.approx(TWO_PI * 1e-12 / period, rel=1e-3)
    assert x[0] == pytest.approx(TWO_PI * 0.3, abs=1e-3)


def test_phase_shifts_from_delays():
    period = 150e-12
    # Delays 2 fs (baseline), then 2 - 100 fs, then back by 50 fs.
    shifts = rn.kick_phase_shifts(2e-15, [-98e-15, -48e-15], period)
    assert shifts == pytest.approx([TWO_PI * 100e-15 / period, -TWO_PI * 50e-15 / period])
    with pytest.raises(rn.StudyError):
        rn.kick_phase_shifts(0, [1e-15], 0)


def test_window_delays_fail_without_crossings_or_partners():
    time = np.arange(0, 2e-9, 0.5e-12)
    ref = sine(time, 5e9, 0 * time)
    with pytest.raises(rn.StudyError):
        rn.window_delays(time, ref, np.full_like(ref, VDD), VDD / 2, [(0.5e-9, 1e-9)], 200e-12)
    with pytest.raises(rn.StudyError):   # a copy half a period away has no partner within a quarter
        rn.window_delays(time, ref, sine(time, 5e9, np.pi + 0 * time), VDD / 2, [(0.5e-9, 1e-9)], 200e-12)
    with pytest.raises(rn.StudyError):   # an empty window
        rn.window_delays(time, ref, ref, VDD / 2, [(0.52e-9, 0.53e-9)], 200e-12)
    bad = ref.copy()
    bad[100] = np.nan
    with pytest.raises(rn.StudyError):
        rn.window_delays(time, ref, bad, VDD / 2, [(0.5e-9, 1e-9)], 200e-12)


def test_phases_at_known_times():
    rising = np.array([0.0, 100e-12, 210e-12])
    assert rn.phases_at([25e-12, 155e-12], rising) == pytest.approx([TWO_PI * 0.25, TWO_PI * 0.5])
    with pytest.raises(rn.StudyError):
        rn.phases_at([250e-12], rising)
    with pytest.raises(rn.StudyError):
        rn.phases_at([-1e-12], rising)


def test_kick_windows_need_room():
    period = 150e-12
    windows = rn.kick_windows([1e-9, 1.5e-9], period, 2e-9)
    assert windows[0] == pytest.approx((1e-9 - 3 * period, 1e-9 - 0.5 * period))
    assert windows[1] == pytest.approx((1e-9 + rn.SKIP_CYCLES * period, 1.5e-9 - 0.3 * period))
    with pytest.raises(rn.StudyError):
        rn.kick_windows([1e-9, 1.2e-9], period, 2e-9)


# ---------------------------------------------------------------- the ISF's figures

def test_isf_rms_and_dc_of_a_known_function():
    # Gamma = 0.7 + 2 cos x + 0.5 sin 3x: dc 0.7, rms sqrt(0.49 + 2 + 0.125).
    rng = np.random.default_rng(3)
    x = np.sort(np.mod(TWO_PI * (np.arange(64) + rng.uniform(-0.3, 0.3, 64)) / 64, TWO_PI))
    gamma = 0.7 + 2 * np.cos(x) + 0.5 * np.sin(3 * x)
    rms, dc = rn.isf_stats(x, gamma)
    assert dc == pytest.approx(0.7, abs=0.01)
    assert rms == pytest.approx(math.sqrt(0.49 + 2 + 0.125), rel=0.005)
    # The samples' order does not matter.
    order = rng.permutation(x.size)
    assert rn.isf_stats(x[order], gamma[order]) == pytest.approx((rms, dc))


def test_isf_of_a_zero_mean_function_has_no_dc():
    x = TWO_PI * np.arange(32) / 32
    rms, dc = rn.isf_stats(x, np.sin(x))
    assert abs(dc) < 1e-12
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_periodic_fails_on_bad_samples():
    with pytest.raises(rn.StudyError):
        rn.periodic([0.1, 0.2], [1, 2], rn.phase_grid(10))
    with pytest.raises(rn.StudyError):
        rn.periodic([0.1, 0.1, 0.3], [1, 2, 3], rn.phase_grid(10))
    with pytest.raises(rn.StudyError):
        rn.periodic([0.1, 0.2, 0.3], [1, np.nan, 3], rn.phase_grid(10))


# ---------------------------------------------------------------- L(f) and jitter

FREQS = np.logspace(4, 8, 41)


def test_white_noise_through_the_isf():
    grid = rn.phase_grid(720)
    s = 2e-22
    g = 3e13 + 5e13 * np.cos(grid)          # rad/C
    white, flicker = rn.phase_noise(FREQS, g, np.full((grid.size, FREQS.size), s), np.zeros((grid.size, FREQS.size)))
    expected = (3e13 ** 2 + 5e13 ** 2 / 2) * s / (2 * (TWO_PI * FREQS) ** 2)
    assert white == pytest.approx(expected, rel=1e-6)
    assert not np.any(flicker)


def test_flicker_noise_through_the_isf_dc_only():
    grid = rn.phase_grid(720)
    k = 5e-16                                # S_fl = k / f
    s_fl = np.tile(k / FREQS, (grid.size, 1))
    zero = np.zeros_like(s_fl)
    _, none = rn.phase_noise(FREQS, 5e13 * np.cos(grid), zero, s_fl)
    assert np.max(none) < 1e-12 * np.max(k / FREQS * 5e13 ** 2 / FREQS ** 2)
    _, flicker = rn.phase_noise(FREQS, 2e13 + 5e13 * np.cos(grid), zero, s_fl)
    assert flicker == pytest.approx((2e13) ** 2 * k / FREQS / (2 * (TWO_PI * FREQS) ** 2), rel=1e-6)


def test_cyclostationary_flicker_takes_the_amplitude():
    # S_fl(x) = s0 (1 + cos x)^2: amplitude sqrt(s0) (1 + cos x); with g = cos x the mean of
    # g times the amplitude is sqrt(s0) / 2, so L = s0 / 4 / (2 w^2).
    grid = rn.phase_grid(720)
    s0 = 1e-21
    s_fl = np.tile(((1 + np.cos(grid)) ** 2)[:, None] * s0, (1, FREQS.size))
    _, flicker = rn.phase_noise(FREQS, 1e13 * np.cos(grid), np.zeros_like(s_fl), s_fl)
    assert flicker == pytest.approx((1e13) ** 2 * s0 / 4 / (2 * (TWO_PI * FREQS) ** 2), rel=1e-4)


def test_phase_noise_fails_on_bad_densities():
    grid = rn.phase_grid(8)
    good = np.ones((grid.size, FREQS.size)) * 1e-22
    with pytest.raises(rn.StudyError):
        rn.phase_noise(FREQS, np.ones(grid.size), -good, good)
    with pytest.raises(rn.StudyError):
        rn.phase_noise(FREQS, np.ones(grid.size), good[:, :-1], good)
    with pytest.raises(rn.StudyError):
        rn.phase_noise(-FREQS, np.ones(grid.size), good, good)


def test_jitter_of_known_spectra():
    f0 = 7e9
    a = 1e-3                                # L = a / f^2
    expected = math.sqrt(2 * a * (1 / 1e4 - 1 / 1e8)) / (TWO_PI * f0)
    assert rn.integrated_jitter(FREQS, a / FREQS ** 2, f0) == pytest.approx(expected, rel=1e-9)
    b = 1e4                                 # L = b / f^3
    assert rn.integrate_power_law(FREQS, b / FREQS ** 3) == pytest.approx(b / 2 * (1e-8 - 1e-16), rel=1e-9)
    assert rn.integrate_power_law(FREQS, 3e-12 / FREQS) == pytest.approx(3e-12 * math.log(1e4), rel=1e-9)
    assert rn.integrate_power_law(FREQS, np.full(FREQS.size, 2e-15)) == pytest.approx(2e-15 * (1e8 - 1e4))
    with pytest.raises(rn.StudyError):
        rn.integrate_power_law(FREQS, np.zeros(FREQS.size))
    with pytest.raises(rn.StudyError):
        rn.integrated_jitter(FREQS, a / FREQS ** 2, 0)


def test_corner_frequency_of_known_parts():
    white, flicker = 1e-3 / FREQS ** 2, 2e3 / FREQS ** 3     # equal at 2 MHz
    assert rn.corner_frequency(FREQS, white, flicker) == pytest.approx(2e6, rel=1e-6)
    assert rn.corner_frequency(FREQS, white, white * 1e-9) is None


def test_at_offset_needs_the_point():
    values = np.arange(FREQS.size)
    assert rn.at_offset(FREQS, values, 1e6) == 20
    with pytest.raises(rn.StudyError):
        rn.at_offset(FREQS, values, 1.1e6)


def test_device_sensitivity_sign_and_supplies():
    h = {"a": np.full(4, 2.0), "b": np.full(4, 5.0)}
    # Current from drain a to source b: the charge leaves a and enters b.
    assert rn.device_sensitivity(h, "a", "b", 4) == pytest.approx(np.full(4, 3.0))
    assert rn.device_sensitivity(h, "b", "a", 4) == pytest.approx(np.full(4, -3.0))
    assert rn.device_sensitivity(h, "a", "vss", 4) == pytest.approx(np.full(4, -2.0))


def test_ring_phase_noise_sums_devices_with_kicked_nodes():
    grid = rn.phase_grid(360)
    x_inst = TWO_PI * np.arange(8) / 8
    s = np.full((8, FREQS.size), 1e-22)
    noise = {"p": (s, 0 * s), "q": (2 * s, 0 * s), "off": (s, 0 * s)}
    devices = [{"name": "p", "drain": "n", "source": "vdd"}, {"name": "q", "drain": "n", "source": "vss"},
               {"name": "off", "drain": "m", "source": "vss"}]
    h = {"n": np.full(grid.size, 1e13)}
    out = rn.ring_phase_noise(FREQS, devices, noise, h, x_inst, grid)
    assert set(out) == {"p", "q"}
    assert out["q"][0] == pytest.approx(2 * out["p"][0])
    assert out["p"][0] == pytest.approx(1e26 * 1e-22 / (2 * (TWO_PI * FREQS) ** 2))
    with pytest.raises(rn.StudyError):
        rn.ring_phase_noise(FREQS, devices[2:], noise, h, x_inst, grid)


# ---------------------------------------------------------------- the kicks

@pytest.mark.parametrize("kicks", [20, 24, 32, 50])
def test_kicks_sweep_the_cycle_and_alternate(kicks):
    period = 148e-12
    times, signs = rn.kick_times(1e-9, period, kicks, 3)
    phases = np.sort(np.mod((times - 1e-9) / period, 1.0))
    assert np.diff(phases) == pytest.approx(np.full(kicks - 1, 1 / kicks), abs=1e-9)
    assert np.all(signs[::2] == 1) and np.all(signs[1::2] == -1)
    assert np.all(np.diff(times) > 3 * period)


def test_phase_step_is_prime_to_the_count():
    for kicks in range(3, 60):
        m = rn.phase_step(kicks)
        assert math.gcd(m, kicks) == 1 and 0 < m < kicks
    with pytest.raises(rn.StudyError):
        rn.phase_step(2)


def pwl_charge(text):
    values = np.array(text.split(), float)
    t, i = values[0::2], values[1::2]
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


def test_pulses_carry_their_charge():
    assert pwl_charge(rn.trapezoid_pwl([1e-9, 2e-9], [2e-4, -2e-4])) == pytest.approx(0, abs=1e-24)
    one = rn.trapezoid_pwl([1e-9], [2e-4])
    assert pwl_charge(one) == pytest.approx(2e-4 * (rn.KICK_FLAT + rn.KICK_RAMP), rel=1e-6)
    tri = rn.triangle_pwl([1e-9], [3e-4])
    assert pwl_charge(tri) == pytest.approx(3e-4 * rn.CHECK_BASE / 2, rel=1e-6)


def test_pulse_prediction_of_a_flat_isf():
    t = np.linspace(0, 8e-12, 401)
    current = 1e-4 * (1 - np.abs(t - 4e-12) / 4e-12)
    x = TWO_PI * np.arange(16) / 16
    predicted = rn.pulse_prediction(t, current, np.full(t.size, 1.0), x, np.full(16, 2e13))
    assert predicted == pytest.approx(2e13 * 1e-4 * 4e-12, rel=1e-4)


def test_nearest_band_in_both_orders():
    assert rn.nearest_band({3: 7.5e9, 4: 6.75e9}) == 4
    assert rn.nearest_band({4: 6.75e9, 3: 7.5e9}) == 4
    assert rn.nearest_band({3: 7.1e9, 4: 6.75e9}) == 3
    assert rn.nearest_band({4: 6.75e9, 3: 7.1e9}) == 3
    with pytest.raises(rn.StudyError):
        rn.nearest_band({3: 7.25e9, 4: 6.75e9})
    with pytest.raises(rn.StudyError):
        rn.nearest_band({})


# ---------------------------------------------------------------- the netlist

def test_the_rings_noisy_nodes_from_its_netlist():
    ring = rn.Ring(ROOT / "analog" / "ring.sp")
    assert {"n1", "n2", "ring", "x1", "x2", "x3", "s1", "s2", "s3"} <= set(ring.noisy)
    assert not {"vctl", "ren", "b0", "vdd", "vss"} & set(ring.noisy)
    assert "ring" not in ring.internal and "ring" in ring.held
    open_text = ring.open_subckt()
    assert open_text.splitlines()[1].split()[:2] == [".subckt", "ring_open"]
    # Band 4 (b2 high): every band plate but those of bit 2 floats.
    lines = rn.loaded_ring(ring, "0", 4, "vctl")
    assert ring.floating(lines) == ["d10", "d11", "d13", "d20", "d21", "d23"]
    assert ring.floating(rn.loaded_ring(ring, "0", 15, "vctl")) == []


def test_groups_hold_no_device_twice():
    ring = rn.Ring(ROOT / "analog" / "ring.sp")
    groups, read = rn.noise_plan(ring)
    assert sorted(n for g in groups for n in g) == sorted(ring.held)
    for group in groups:
        for d in ring.devices:
            assert not (d["drain"] in group and d["source"] in group)
    assert sorted(d for names in read.values() for d in names) == sorted(d["name"] for d in ring.devices)


@pytest.mark.parametrize("case", ["ring_noise_subckt_inside.sp", "ring_noise_no_ring.sp", "ring_noise_unclosed.sp"])
def test_rings_the_study_cannot_read_fail(case):
    with pytest.raises(spice.SimulationError):
        rn.Ring(CASES / case)


def test_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(rn.StudyError):
        rn.kit_cells()


# ---------------------------------------------------------------- the simulator's output

def write_noise(path, freqs, devices, scale=1.0, total_extra=1.0):
    names = ["onoise_spectrum"] + [rn.noise_vector(d, s) for d in devices for s in ("", "_1overf")]
    rows = []
    for f in freqs:
        parts = [math.sqrt(2e-22 * scale + 1e-16 / f), math.sqrt(1e-16 / f)]
        values = parts * len(devices)
        total = math.sqrt(sum(v * v for v in values[0::2]) * total_extra)
        rows.append(" ".join(f"{v:.9e}" for v in [f, total, *values]))
    path.write_text(" ".join(["frequency", *names]) + "\n" + "\n".join(rows) + "\n")


def test_load_noise_reads_the_decks_files(tmp_path):
    freqs = np.logspace(4, 8, 5)
    groups, read = [["a"], ["b"]], {0: ["np1"], 1: ["nn1"]}
    for j in range(2):
        write_noise(tmp_path / f"noise_{j}_0.txt", freqs, read[0], scale=1 + j, total_extra=1.2)
        write_noise(tmp_path / f"noise_{j}_1.txt", freqs, read[1], total_extra=1.2)
    f, noise = rn.load_noise(tmp_path, 2, groups, read)
    assert f == pytest.approx(freqs)
    tot, fl = noise["np1"]
    assert tot.shape == (2, 5)
    assert fl[0] == pytest.approx(1e-16 / freqs, rel=1e-6)
    assert tot[1] - fl[1] == pytest.approx(np.full(5, 4e-22), rel=1e-4)


def test_load_noise_fails_on_missing_or_garbled_files(tmp_path):
    freqs = np.logspace(4, 8, 5)
    groups, read = [["a"]], {0: ["np1"]}
    with pytest.raises(rn.StudyError):
        rn.load_noise(tmp_path, 1, groups, read)
    write_noise(tmp_path / "noise_0_0.txt", freqs, read[0], total_extra=0.5)   # parts above the total
    with pytest.raises(rn.StudyError):
        rn.load_noise(tmp_path, 1, groups, read)
    write_noise(tmp_path / "noise_0_0.txt", freqs, read[0], total_extra=1.2)
    text = (tmp_path / "noise_0_0.txt").read_text().split("\n")
    (tmp_path / "noise_0_0.txt").write_text("\n".join(text[:3] + ["1e6 oops 1 2"] + text[3:]))
    with pytest.raises(rn.StudyError):
        rn.load_noise(tmp_path, 1, groups, read)
    write_noise(tmp_path / "noise_0_0.txt", freqs, ["nn1"], total_extra=1.2)   # other columns
    with pytest.raises(rn.StudyError):
        rn.load_noise(tmp_path, 1, groups, read)


def test_read_columns_checks_rows_and_values(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("frequency a\n1 2\n3 4\n")
    assert list(rn.read_columns(path, "frequency", ["a"], rows=2)["a"]) == [2, 4]
    with pytest.raises(rn.StudyError):
        rn.read_columns(path, "frequency", ["a"], rows=3)
    path.write_text("frequency a\n1 inf\n")
    with pytest.raises(rn.StudyError):
        rn.read_columns(path, "frequency", ["a"])
    path.write_text("")
    with pytest.raises(rn.StudyError):
        rn.read_columns(path, "frequency", ["a"])


def test_printed_values_need_every_name():
    log = "cap_0_n1 = 1.183e-13\nDoing analysis\ncap_0_n2 = nan\ncap_0_s1 = 3.0e-15,\n"
    assert rn.printed_values(log, ["cap_0_n1"]) == {"cap_0_n1": pytest.approx(1.183e-13)}
    for name in ("cap_0_n2", "cap_0_s1", "cap_0_x1"):
        with pytest.raises(rn.StudyError):
            rn.printed_values(log, [name])


def test_held_logs_fail_on_errors_but_not_on_the_first_newton_warning():
    rn.check_held_log("Warning: singular matrix:  check node xo0.a3\nNote: Dynamic gmin stepping completed\n", "log")
    with pytest.raises(spice.SimulationError):
        rn.check_held_log("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n", "log")
    with pytest.raises(spice.SimulationError):
        rn.check_held_log("Error: no such plot named noise5\n", "log")
    with pytest.raises(spice.SimulationError):
        rn.check_held_log("doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n", "log")


def test_check_prediction_at_the_pulsed_copys_own_phase():
    # h rises by 1e13 rad/C a radian; a copy 0.1 rad ahead of the reference sees h 1e12 higher.
    x = TWO_PI * np.arange(64) / 64
    h = 1e13 * np.where(x < np.pi, x, TWO_PI - x)
    period = 150e-12
    rising = np.arange(0, 10) * period
    centre = 3 * period + period * 0.25            # the reference's phase pi/2
    peak, base = 1e-4, 8e-12
    charge = peak * base / 2
    same = rn.check_predictions([centre], [peak], base, rising, [np.pi / 2], x, h)[0]
    ahead = rn.check_predictions([centre], [peak], base, rising, [np.pi / 2 + 0.1], x, h)[0]
    assert same == pytest.approx(1e13 * np.pi / 2 * charge, rel=1e-3)
    assert ahead - same == pytest.approx(1e13 * 0.1 * charge, rel=1e-2)


def test_choose_band_with_bands_too_slow_to_measure():
    bound = 2 / rn.PROBE_WINDOW                        # 3.33 GHz
    assert rn.choose_band({3: 7.5e9, 4: 6.75e9}, [14, 15], bound) == 4
    assert rn.choose_band({4: 6.75e9, 3: 7.5e9}, [15, 14], bound) == 4
    # The best measured band 3.5 GHz off 7 GHz: a band below 3.33 GHz (over 3.67 GHz off) is not nearer,
    # but with the best 3.8 GHz off it could.
    assert rn.choose_band({0: 10.5e9}, [15], bound) == 0
    with pytest.raises(rn.StudyError):
        rn.choose_band({0: 10.8e9}, [15], bound)


def test_driven_inputs_of_the_loaded_ring():
    ring = rn.Ring(ROOT / "analog" / "ring.sp")
    assert ring.driven_inputs(rn.loaded_ring(ring, "0", 4, "vctl")) == ["ren0"]
