"""Bench loop's start (benches/loop.py): where it puts the reference (start_placement and
loop_deck's reference source, against the arithmetic that the bench used before the
start was judged from the run, for CI's six starts), the start that a run got
(start_got: on the asked side, also past half a ring period), its log line, and the
loop model's figures after trim printed before the closed-loop run (report_trim,
run_loop), on synthetic inputs with known answers. No ngspice runs."""

import json
import re

import numpy as np
import pytest

import loop
import spice

PS = 1e-12


def period(n):
    return 1 / (n * loop.F_REF)


# ---------------------------------------------------------------- the placement, unchanged

def placement_before(e_ren, latency, d_rb, d_refd, edges, trigger, phase_err0):
    """loop_deck's lines of commit f9b764a (before start_placement), verbatim."""
    REF_START, T_REF = loop.REF_START, loop.T_REF
    t_ren = REF_START + e_ren * T_REF + d_rb + latency
    t_trigger = t_ren + edges[trigger]
    first = e_ren + 1                           # the reference edge paired with the trigger edge
    natural = t_trigger - (REF_START + first * T_REF + d_refd)
    t_refd1 = t_trigger - phase_err0
    jump = t_refd1 - d_refd - (REF_START + first * T_REF)
    return t_ren, first, natural, t_refd1, jump


def synthetic_preset(n, rng):
    """A preset's ring edges after ren (a ring within 0.1 % of the channel, its first edge
    18 to 21 ps after ren), the trigger edge near one reference period after ren, and the
    model stage's refd and ref_buf delays."""
    p = period(n) * (1 + rng.uniform(-1e-3, 1e-3))
    edges = 18e-12 + rng.uniform(0, 3e-12) + np.arange(80) * p
    trigger = int(round(loop.T_REF / p)) - 1 + int(rng.integers(0, 3))
    return edges, trigger, 80e-12 + rng.uniform(0, 15e-12), 50e-12 + rng.uniform(0, 8e-12)


CI_STARTS = sorted(loop.START_FRAC.items())


@pytest.mark.parametrize("key, frac", CI_STARTS)
def test_ci_starts_place_the_reference_as_before_to_the_last_digit(key, frac):
    corner, n = key
    rng = np.random.default_rng(11 + n)
    for _ in range(50):
        edges, trigger, d_refd, d_refd_after_rb = synthetic_preset(n, rng)
        d_rb = d_refd - d_refd_after_rb
        e_ren, latency = int(rng.integers(10, 16)), rng.uniform(20e-12, 60e-12)
        phase = frac / (n * loop.F_REF)
        got = loop.start_placement(e_ren, latency, d_rb, d_refd, edges[trigger], phase)
        want = placement_before(e_ren, latency, d_rb, d_refd, edges, trigger, phase)
        assert got == want          # exact: the same floats, not approximately
        first, jump = got[1], got[4]
        count = first + 79 + 3
        assert np.array_equal(loop.reference_edges(count, first, jump, first + 63, loop.STEP),
                              loop.reference_edges(count, want[1], want[4], want[1] + 63, loop.STEP))


def test_the_placement_puts_the_trigger_edge_the_start_after_the_first_refd_edge():
    # known answer: ren on edge 13, 40 ps after ref_buf; ref_buf 30 ps and refd 90 ps after
    # ref_in; the trigger edge 3.9 ns after ren; a start of +50 ps
    t_ren, first, natural, t_refd1, jump = loop.start_placement(13, 40 * PS, 30 * PS, 90 * PS, 3.9e-9, 50 * PS)
    assert t_ren == pytest.approx(1e-9 + 52e-9 + 70 * PS, abs=1e-6 * PS)
    assert first == 14
    trigger = t_ren + 3.9e-9
    # without a jump refd edge 14 is at 1 + 56 ns + 90 ps: the trigger lies 3.9 ns + 70 ps - 4 ns - 90 ps from it
    assert natural == pytest.approx(-120 * PS, abs=1e-6 * PS)
    assert trigger - t_refd1 == pytest.approx(50 * PS, abs=1e-6 * PS)
    # the reference moves 170 ps earlier so that refd comes 50 ps before the trigger edge
    assert jump == pytest.approx(-170 * PS, abs=1e-6 * PS)
    # a late start (ring late) moves the reference earlier still; the sign is not swapped
    assert loop.start_placement(13, 40 * PS, 30 * PS, 90 * PS, 3.9e-9, 60 * PS)[4] < jump


def pwl_line(deck_text):
    lines = [line for line in deck_text.splitlines() if line.startswith("Vref ref_s 0 PWL(")]
    assert len(lines) == 1
    return lines[0]


@pytest.mark.parametrize("key, frac", CI_STARTS)
def test_ci_starts_write_the_same_reference_source_as_before(tmp_path, monkeypatch, key, frac):
    corner, n = key
    rng = np.random.default_rng(29 + n)
    monkeypatch.setattr(loop, "CYCLES", 79)
    monkeypatch.setattr(loop, "STEP_CYCLE", 63)
    for trial in range(5):
        edges, trigger, d_refd, d_after = synthetic_preset(n, rng)
        e_ren, latency = 13, rng.uniform(20e-12, 60e-12)
        monkeypatch.setattr(loop, "logic_probe", lambda *args, **kwargs: (e_ren, latency))
        timing = {"refd_delay": d_refd, "refd_after_ref_buf": d_after}
        phase = frac / (n * loop.F_REF)
        folder = tmp_path / f"t{trial}"
        folder.mkdir()
        deck, t_stop, t_refd1, _, start = loop.loop_deck(folder, "* head\n", n, 5, 0.33, edges, trigger, timing,
                                                         11, 4, {"vbn": 0.44}, phase, "lib.so")
        # the same source from the arithmetic before start_placement
        _, first, natural, want_refd1, jump = placement_before(e_ren, latency, d_refd - d_after, d_refd, edges,
                                                               trigger, phase)
        ref = loop.reference_edges(first + 79 + 3, first, jump, first + 63, loop.STEP)
        pwl = " ".join(f"{t:.6e} {'{vdd}' if v else '0'}" for t, v in loop.reference_points(ref))
        assert pwl_line(deck.read_text()) == f"Vref ref_s 0 PWL({pwl})"
        assert t_refd1 == want_refd1 and start["jump_ps"] == jump * 1e12
        assert start["natural_ps"] == natural * 1e12
        assert t_stop == want_refd1 + 79 * loop.T_REF + loop.STEP + 0.5e-9


# ---------------------------------------------------------------- the start got

N = 28
REFD1 = 60e-9


def ring_from(start, n=N, before=6, after=40):
    """Ring edges of a ring at the channel with one edge `start` (s) after REFD1."""
    return REFD1 + start + np.arange(-before, after) * period(n)


@pytest.mark.parametrize("asked_frac, error_ps", [(+7 / 16, +3.0), (-5 / 16, -4.0), (+3 / 16, 0.0), (-7 / 16, +6.1)])
def test_a_start_within_half_a_period_is_the_nearest_edge(asked_frac, error_ps):
    asked = asked_frac * period(N)
    ring = ring_from(asked + error_ps * PS)
    got = loop.start_got(ring, REFD1, asked, N)
    assert got == pytest.approx(asked + error_ps * PS, abs=1e-6 * PS)
    # the same edge as the one nearest refd (what phase_err0_ps holds, and the check compared before)
    used, off = loop.loop_measure.offsets(ring, np.array([REFD1]))
    assert got == off[0]


@pytest.mark.parametrize("asked_frac, error_ps", [(+0.47, +8.3), (-0.47, -8.3), (+0.49, +4.0), (-0.45, -12.0)])
def test_a_start_that_lands_past_half_a_period_is_judged_on_the_side_asked(asked_frac, error_ps):
    p = period(N)
    asked = asked_frac * p
    true = asked + error_ps * PS
    assert abs(true) > p / 2                   # past half a period, on the side asked
    ring = ring_from(true)
    got = loop.start_got(ring, REFD1, asked, N)
    assert got == pytest.approx(true, abs=1e-6 * PS)
    assert np.sign(got) == np.sign(asked)
    # the ring edge nearest refd is the one before (late start) or after (early one): the other side
    _, off = loop.loop_measure.offsets(ring, np.array([REFD1]))
    assert off[0] == pytest.approx(true - np.sign(true) * p, abs=1e-6 * PS)
    assert np.sign(off[0]) == -np.sign(asked)
    # the check before compared that nearest edge with the start asked, and failed here
    assert abs(off[0] - asked) > loop.START_CHECK * p


def test_the_start_got_is_the_same_from_either_side_of_half_a_period():
    # one ring, its edge 0.52 of a period late, read from a start asked just inside
    # half a period on the late side and from one asked on the early side near it
    p = period(N)
    ring = ring_from(0.52 * p)
    assert loop.start_got(ring, REFD1, 0.49 * p, N) == pytest.approx(0.52 * p, abs=1e-6 * PS)
    assert loop.start_got(ring, REFD1, -0.49 * p, N) == pytest.approx(-0.48 * p, abs=1e-6 * PS)
    # and the mirror: 0.52 early
    ring = ring_from(-0.52 * p)
    assert loop.start_got(ring, REFD1, -0.49 * p, N) == pytest.approx(-0.52 * p, abs=1e-6 * PS)
    assert loop.start_got(ring, REFD1, 0.49 * p, N) == pytest.approx(0.48 * p, abs=1e-6 * PS)


@pytest.mark.parametrize("asked_frac, true_frac", [
    (+0.30, -0.30),     # a swapped sign
    (-0.1875, +0.1875),
    (+0.47, +0.47 + 0.15),   # past half a period by more than START_CHECK
    (+0.25, +0.25 - 0.11),
])
def test_a_start_elsewhere_than_the_one_asked_fails(asked_frac, true_frac):
    p = period(N)
    with pytest.raises(spice.SimulationError, match="wrong edge, sign or jump"):
        loop.start_got(ring_from(true_frac * p), REFD1, asked_frac * p, N)


def test_the_check_holds_to_a_tenth_of_the_ring_period_on_both_sides():
    p = period(N)
    asked = 0.45 * p
    for d in (+0.099, -0.099):
        assert loop.start_got(ring_from(asked + d * p), REFD1, asked, N) == pytest.approx(asked + d * p)
    for d in (+0.101, -0.101):
        with pytest.raises(spice.SimulationError):
            loop.start_got(ring_from(asked + d * p), REFD1, asked, N)


@pytest.mark.parametrize("ring, refd1, asked", [
    (np.array([]), REFD1, 10 * PS),                                   # no ring edge
    (np.array([REFD1]), REFD1, 10 * PS),                              # one
    (ring_from(10 * PS)[:6], REFD1, 10 * PS),                          # the ring stopped before the trigger edge
    (ring_from(10 * PS)[7:], REFD1, 10 * PS),                          # and none before it
    (np.where(np.arange(46) == 7, np.nan, ring_from(10 * PS)), REFD1, 10 * PS),   # a garbled edge
    (ring_from(10 * PS)[::-1], REFD1, 10 * PS),                        # out of order
    (ring_from(10 * PS), float("nan"), 10 * PS),
    (ring_from(10 * PS), REFD1, float("nan")),
])
def test_a_missing_or_garbled_input_fails(ring, refd1, asked):
    with pytest.raises(spice.SimulationError):
        loop.start_got(ring, refd1, asked, N)


def test_the_start_line_names_the_other_side_only_past_half_a_period():
    p = period(N)
    inside = loop.start_line(0.4375 * p, 0.4375 * p + 3 * PS, 0.4375 * p + 3 * PS, N)
    assert "asked +0.4375" in inside and "got +0.4585" in inside and "+3.00 ps off" in inside
    assert "other side" not in inside
    past = loop.start_line(0.47 * p, 0.47 * p + 8.3 * PS, 0.47 * p + 8.3 * PS - p, N)
    assert "got +0.5281" in past and "+8.30 ps off" in past and "other side" in past
    assert f"{(0.47 * p + 8.3 * PS - p) * 1e12:+.2f} ps" in past


# ---------------------------------------------------------------- the figures after trim

MODEL_FIGURES = {"model_gt_na_ps": 7.2, "model_bw_mhz": 5.169, "model_pm_deg": 61.53, "model_carry": 0.26}


def figure_lines(text):
    return re.findall(r"(?m)^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$", text)


def test_report_trim_prints_the_gain_code_bandwidth_and_margin_once(capsys):
    loop.report_trim(11, MODEL_FIGURES)
    lines = figure_lines(capsys.readouterr().out)
    assert lines == [("gain_code", "11"), ("model_bw_mhz", "5.169"), ("model_pm_deg", "61.53")]


@pytest.mark.parametrize("figures", [
    {"model_pm_deg": 61.53},                                   # no bandwidth
    {"model_bw_mhz": 5.169},                                   # no margin
    {"model_bw_mhz": float("nan"), "model_pm_deg": 61.53},
    {"model_bw_mhz": 5.169, "model_pm_deg": "61.53"},
    {"model_bw_mhz": None, "model_pm_deg": 61.53},
])
def test_report_trim_fails_on_a_missing_or_garbled_figure(figures, capsys):
    with pytest.raises(spice.SimulationError):
        loop.report_trim(11, figures)
    assert figure_lines(capsys.readouterr().out) == []


def test_report_leaves_the_trim_figures_out(capsys):
    figures = {"locked": 1, "lock_ns": 120.0, "gain_code": 11, "band": 5, "model_bw_mhz": 5.169,
               "model_pm_deg": 61.53, "start_frac": 0.4375, "start_got_frac": 0.458}
    loop.report(figures)
    names = [name for name, _ in figure_lines(capsys.readouterr().out)]
    assert "gain_code" not in names and "model_bw_mhz" not in names and "model_pm_deg" not in names
    assert {"locked", "lock_ns", "band", "start_frac", "start_got_frac"} <= set(names)
    assert len(names) == len(set(names))


class FakeChild:
    """The driven run's process, replaced: it ends with `status` and leaves `result`."""

    def __init__(self, folder, status, result):
        self.folder, self.status, self.result, self.killed = folder, status, result, False

    def wait(self):
        (self.folder / loop.DRIVE_RESULT).write_text(json.dumps(self.result))
        return self.status

    def poll(self):
        return self.status

    def kill(self):
        self.killed = True


def fake_stages(monkeypatch, tmp_path, fail_at):
    """run_loop's stages replaced by fakes; the stage named fail_at raises (the
    transient: the driven run's process ends with an error). Returns the list into which
    the fake child process is put."""
    def fail(name):
        def raise_it(*args, **kwargs):
            raise spice.SimulationError(f"{name} failed (fake)")
        return raise_it

    def preset(folder, head, n, t_ren, record):
        record.update(div_delay=60 * PS, ring_points=[(0.33, 7e9)], ring_start_after_ren=20 * PS)
        return 5, 0.33, np.arange(60) * period(n), 27, 0.0, 5.3e9

    children = []

    def popen(*args, **kwargs):
        children.append(FakeChild(tmp_path, 1 if fail_at == "transient" else 0,
                                  {"error": "the transient failed (fake)"} if fail_at == "transient" else
                                  {"step_cycle": 40, "cycles": 62, "t_stop": 300e-9, "tail_from": 80,
                                   "step_reason": "judged", "end_reason": "judged"}))
        return children[-1]

    stage = {"aid": None}
    monkeypatch.setattr(loop.loop_logic, "build", lambda folder: folder / "lib.so")
    monkeypatch.setattr(loop, "bias_point", lambda folder, head: {"vbn": 0.44})
    monkeypatch.setattr(loop, "preset", preset)
    monkeypatch.setattr(loop, "gain_code", lambda kvco, n, netlist: 11)
    monkeypatch.setattr(loop.model_bench, "stage_timing", lambda bench: {"refd_delay": 80 * PS})
    monkeypatch.setattr(loop.model_bench, "Bench", lambda netlist: object())
    monkeypatch.setattr(loop, "loop_model",
                        lambda *args: (object(), {}, -2 * PS, dict(MODEL_FIGURES), dict(stage)))
    monkeypatch.setattr(loop, "run_counts", fail("counts") if fail_at == "counts" else
                        lambda *args: {"step_cycle": 40})
    monkeypatch.setattr(loop, "loop_deck", fail("deck") if fail_at == "deck" else
                        lambda *args, **kwargs: (tmp_path / "loop.sp", 400e-9, 60e-9, [], {"natural_ps": 1.0},
                                                 {"fake": 1}))
    monkeypatch.setattr(loop.subprocess, "Popen", popen)
    monkeypatch.setattr(loop.spice, "read_wrdata", fail("the data"))
    return children


@pytest.mark.parametrize("fail_at", ["counts", "transient"])
def test_a_run_that_fails_after_its_model_stage_has_printed_the_trim_figures(monkeypatch, tmp_path, capsys,
                                                                               fail_at):
    monkeypatch.delenv(loop.START_VARIABLE, raising=False)
    children = fake_stages(monkeypatch, tmp_path, fail_at)
    with pytest.raises(spice.SimulationError, match="fake"):
        loop.run_loop("* head\n", tmp_path, 28, tmp_path / "cells.spice", "tt")
    lines = figure_lines(capsys.readouterr().out)
    assert lines == [("gain_code", "11"), ("model_bw_mhz", "5.169"), ("model_pm_deg", "61.53")]
    # the lock point went to the driven run, or the error
    sent = json.loads((tmp_path / loop.DRIVE_LOCK).read_text())
    if fail_at == "counts":
        assert "counts failed" in sent["error"]
    else:
        assert sent == {"lock_offset": -2 * PS}
    assert len(children) == 1


def test_a_run_whose_deck_fails_starts_no_closed_loop_run(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv(loop.START_VARIABLE, raising=False)
    children = fake_stages(monkeypatch, tmp_path, "deck")
    with pytest.raises(spice.SimulationError, match="fake"):
        loop.run_loop("* head\n", tmp_path, 28, tmp_path / "cells.spice", "tt")
    assert children == [] and figure_lines(capsys.readouterr().out) == []


def test_a_model_stage_that_fails_gives_the_driven_run_its_error(monkeypatch, tmp_path):
    monkeypatch.delenv(loop.START_VARIABLE, raising=False)
    children = fake_stages(monkeypatch, tmp_path, "none")

    def model_fails(*args):
        raise spice.SimulationError("the chain failed (fake)")
    monkeypatch.setattr(loop, "loop_model", model_fails)
    with pytest.raises(spice.SimulationError, match="chain failed"):
        loop.run_loop("* head\n", tmp_path, 28, tmp_path / "cells.spice", "tt")
    assert "chain failed" in json.loads((tmp_path / loop.DRIVE_LOCK).read_text())["error"]
    assert len(children) == 1


def test_the_cold_corners_bench_runs_at_its_niceness():
    assert loop.bench_niceness(25.0) == 0 and loop.bench_niceness(0) == 0 and loop.bench_niceness(125) == 0
    assert loop.bench_niceness(-40.0) == loop.COLD_NICE > 0
    for bad in (float("nan"), None, "-40", True):
        with pytest.raises(spice.SimulationError):
            loop.bench_niceness(bad)
    calls = []
    assert loop.lower_priority(-40.0, calls.append) == loop.COLD_NICE and calls == [loop.COLD_NICE]
    calls.clear()
    assert loop.lower_priority(25.0, calls.append) == 0 and calls == []
    with pytest.raises(spice.SimulationError):
        loop.lower_priority(float("nan"), calls.append)
    assert calls == []


def test_the_driven_runs_result_is_read_and_checked(tmp_path):
    good = {"step_cycle": 40, "cycles": 62, "t_stop": 300e-9, "tail_from": 80, "step_reason": "judged",
            "end_reason": "judged"}
    (tmp_path / loop.DRIVE_RESULT).write_text(json.dumps(good))
    assert loop.drive_result(tmp_path, 0) == good
    with pytest.raises(spice.SimulationError):
        loop.drive_result(tmp_path, 1)                       # a non-zero exit fails whatever it wrote
    (tmp_path / loop.DRIVE_RESULT).write_text(json.dumps({k: v for k, v in good.items() if k != "tail_from"}))
    with pytest.raises(spice.SimulationError):
        loop.drive_result(tmp_path, 0)
    (tmp_path / loop.DRIVE_RESULT).write_text("{not json")
    with pytest.raises(spice.SimulationError):
        loop.drive_result(tmp_path, 0)
    (tmp_path / loop.DRIVE_RESULT).write_text(json.dumps(good))
    (tmp_path / "loop.log").write_text("doAnalyses: TRAN: Timestep too small; time = 1e-8\n")
    with pytest.raises(spice.SimulationError, match="(?i)timestep too small"):
        loop.drive_result(tmp_path, 0)


# ---------------------------------------------------------------- the bias deck's name

def test_the_bias_point_has_a_deck_of_its_own(tmp_path, monkeypatch):
    # the model stage's bias_state writes bias_op.sp and bias_op.log in the same folder
    ran = []

    def fake_run(deck, log):
        ran.append((deck.name, log.name))
        return "\n".join(f"bias {name} = {0.44 if name == 'vbn' else 0.3}" for name in loop.BIAS_NODES)
    monkeypatch.setattr(loop.spice, "run", fake_run)
    monkeypatch.setattr(loop, "VDD", 0.7)
    values = loop.bias_point(tmp_path, "* head\n")
    assert ran == [("loop_bias_op.sp", "loop_bias_op.log")]
    assert (tmp_path / "loop_bias_op.sp").is_file() and not (tmp_path / "bias_op.sp").exists()
    assert values["vbn"] == 0.44 and values["xibias.ns"] == 0.3


def test_a_bias_point_that_printed_no_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.spice, "run", lambda deck, log: "bias vbn = 0.44\n")
    monkeypatch.setattr(loop, "VDD", 0.7)
    with pytest.raises(spice.SimulationError):
        loop.bias_point(tmp_path, "* head\n")
