"""Known answers for the logic bench's counting (benches/logic.py) and the reset
bench's reading (benches/reset/run.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "reset"))

import logic  # noqa: E402
import run as reset  # noqa: E402


def full_run(fail=(), drop=(), end=True):
    lines = []
    for name in logic.EXPECTED["full"]:
        if name in drop:
            continue
        lines.append(f"CHECK {name} {'FAIL' if name in fail else 'PASS'} detail of {name}")
    if end:
        lines.append("END assertions = 0 fails = 0")
    return "\n".join(lines) + "\n"


def test_all_passed_is_no_failure():
    assert logic.parse_checks(full_run(), "full") == []


def test_each_failure_is_named_once():
    failed = logic.parse_checks(full_run(fail=("gain_code", "lol_clear")), "full")
    assert sorted(name for name, _ in failed) == ["gain_code", "lol_clear"]
    assert ("gain_code", "detail of gain_code") in failed


def test_missing_check_and_missing_end_fail():
    failed = logic.parse_checks(full_run(drop=("lol_clear", "reg_id"), end=False), "full")
    names = [name for name, _ in failed]
    assert sorted(names) == ["lol_clear", "reg_id", "run_end"]


def test_crash_fails_every_check():
    failed = logic.parse_checks("CHECK reset_outputs_safe PASS x\n", "calerr")
    assert len(failed) == len(logic.EXPECTED["calerr"]) - 1 + 1   # the rest, and no END


def test_repeated_or_garbled_check_fails():
    text = full_run() + "CHECK gain_code PASS again\nCHECK broken\n"
    names = [name for name, _ in logic.parse_checks(text, "full")]
    assert names.count("gain_code") == 1 and "unreadable_check_line" in names


def test_unknown_scenario_is_an_error():
    with pytest.raises(ValueError):
        logic.parse_checks(full_run(), "nonsense")


# ---------------------------------------------------------------- reset bench

def test_reset_run_known_answer():
    text = "UNKNOWN A b[0]\nUNKNOWN C lock[0]\nRESULT pattern=3 unknown=2\n"
    count, bits = reset.parse_run(text, 3)
    assert count == 2 and bits == [("A", "b", 0), ("C", "lock", 0)]
    assert reset.parse_run("RESULT pattern=0 unknown=0\n", 0) == (0, [])


@pytest.mark.parametrize("text", [
    "UNKNOWN A b[0]\n",                                   # no RESULT: the run did not end
    "RESULT pattern=4 unknown=0\n",                       # another pattern's result
    "UNKNOWN A b[0]\nRESULT pattern=1 unknown=0\n",       # count and list disagree
    "RESULT pattern=1 unknown=0\nRESULT pattern=1 unknown=0\n",
    "ERROR no +pattern\n",
    "RESULT pattern=1 unknown=two\n",
])
def test_reset_run_garbled_fails(text):
    with pytest.raises(reset.ResetError):
        reset.parse_run(text, 1)


# ---------------------------------------------------------------- the bench's own paths

def injected_run(scenario):
    lines = [f"CHECK {name} PASS x" for name in logic.EXPECTED[scenario]]
    return "\n".join(lines + ["END assertions = 0 fails = 0"]) + "\n"


@pytest.mark.parametrize("scenario", ["calerr", "acqmax", "realign", "lolcount"])
def test_other_scenarios_known_answer(scenario):
    assert logic.parse_checks(injected_run(scenario), scenario) == []
    text = injected_run(scenario).replace("CHECK err_exit PASS", "CHECK err_exit FAIL")
    assert [n for n, _ in logic.parse_checks(text, scenario)] == ["err_exit"]


def test_every_scenario_checks_the_realign_count():
    for scenario, names in logic.EXPECTED.items():
        assert names.count("realigns_counted") == 1, scenario
    text = injected_run("lolcount").replace("CHECK realigns_counted PASS x\n", "")
    assert [n for n, _ in logic.parse_checks(text, "lolcount")] == ["realigns_counted"]


def test_lolcount_is_a_case(tmp_path):
    cases = [c for c in logic.cases_of(tmp_path) if c[3] == "lolcount"]
    assert len(cases) == 1 and cases[0][2] == logic.INJECT_CHAN


def test_realigns_of_known_answer():
    text = ("FIG realigns_cold = 3\nFIG band = 4\nFIG realigns_wake = 0\n"
            "FIG realigns_lol = 12\nFIG realigns_bypass = x\n")
    # a garbled count is not read, so the run's list of acquisitions is short
    assert logic.realigns_of(text) == [("cold", 3), ("wake", 0), ("lol", 12)]


def test_write_flat(tmp_path):
    path = logic.write_flat(tmp_path)
    src = (ROOT / "tests" / "cases" / "tt_nominal.params").read_text().splitlines()
    out = path.read_text().splitlines()
    assert len(src) == len(out)
    table = {}
    for a, b in zip(src, out):
        if a.startswith("ring_f_hz_"):
            name, value = b.split()
            assert name == a.split()[0]
            band = name.split("_")[3]
            table.setdefault(band, set()).add(value)
        else:
            assert a == b
    assert len(table) == 16 and all(len(v) == 1 for v in table.values())
    # the band's frequency at the middle point of the source table
    mid = int(next(l.split()[1] for l in src if l.startswith("ring_points "))) // 2
    want = next(l.split()[1] for l in src if l.startswith(f"ring_f_hz_3_{mid} "))
    assert table["3"] == {want}


def test_missing_tool_cannot_run(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(logic.BenchError):
        logic.tool_checks(tmp_path)


def _stub_build(monkeypatch, tmp_path, run_case):
    monkeypatch.setattr(logic, "tool_checks", lambda folder: [])
    monkeypatch.setattr(logic.run_model, "build", lambda folder: tmp_path / "exe")
    monkeypatch.setattr(logic, "run_case", run_case)


@pytest.mark.parametrize("rc,text", [(0, "CHECK reset_outputs_safe PASS x\n"),   # no END
                                     (139, "END assertions = 0 fails = 0\n")])   # a crash
def test_crashed_run_cannot_run(monkeypatch, tmp_path, rc, text):
    _stub_build(monkeypatch, tmp_path, lambda *a, **k: (rc, text))
    with pytest.raises(logic.BenchError):
        logic.run_all(tmp_path)


def test_failed_build_cannot_run(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "tool_checks", lambda folder: [])

    def broken(folder):
        raise logic.run_model.ModelError("verilator failed")
    monkeypatch.setattr(logic.run_model, "build", broken)
    with pytest.raises(logic.BenchError):
        logic.run_all(tmp_path)


def test_missing_params_cannot_run(monkeypatch, tmp_path):
    _stub_build(monkeypatch, tmp_path, lambda *a, **k: (0, "END assertions = 0 fails = 0\n"))
    monkeypatch.setattr(logic, "cases_of", lambda folder: [
        ("nokit/20", tmp_path / "nokit.params", 20, "full", ())])
    with pytest.raises(logic.BenchError):
        logic.run_all(tmp_path)


def test_main_exits_non_zero_without_figure(monkeypatch, tmp_path, capsys):
    def cannot(folder):
        raise logic.BenchError("verilator is not on PATH")
    monkeypatch.setattr(logic, "run_all", cannot)
    assert logic.main(["logic.py", str(tmp_path)]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_main_counts_failures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "run_all", lambda folder: [("a/20", "gain_code", "x"),
                                                          ("b/24", "err_exit", "y")])
    assert logic.main(["logic.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "failures = 2" in out and "failed: b/24/err_exit y" in out



def test_full_run_without_the_hold_start_is_a_failure(monkeypatch, tmp_path):
    # a full run must report the realigns of every acquisition, the bypass start with
    # CTRL.hold among them, in order
    def realigns(names):
        return "".join(f"FIG realigns_{n} = 1\n" for n in names)

    def run_case(exe, folder, params, chan, scenario, trace=None, extra=()):
        names = [n for n in logic.ACQUISITIONS if n != "hold"]
        return 0, realigns(names) + full_run()
    _stub_build(monkeypatch, tmp_path, run_case)
    params = tmp_path / "nokit.params"
    params.write_text("x 1\n")
    monkeypatch.setattr(logic, "cases_of", lambda folder: [("nokit/24", params, 24, "full", ())])
    failed = logic.run_all(tmp_path)
    assert [d for c, n, d in failed if n == "realigns_shown"] and "hold" in logic.ACQUISITIONS

    def run_case_all(exe, folder, params, chan, scenario, trace=None, extra=()):
        return 0, realigns(logic.ACQUISITIONS) + full_run()
    monkeypatch.setattr(logic, "run_case", run_case_all)
    assert not [n for c, n, d in logic.run_all(tmp_path) if n == "realigns_shown"]


def test_the_loss_of_lock_rule_has_its_checks():
    # the captured 30 ps step, the stopped divider and the decay of the realign count
    # in lock are checks that every run of their scenario must print
    assert "phase_step_captured" in logic.EXPECTED["full"]
    assert "lol_div_stopped" in logic.EXPECTED["full"]
    assert "realigns_cleared" in logic.EXPECTED["lolcount"]
    assert "divstop" in logic.ACQUISITIONS
    text = full_run(fail=("phase_step_captured",), drop=("lol_div_stopped",))
    assert sorted(n for n, _ in logic.parse_checks(text, "full")) == ["lol_div_stopped",
                                                                     "phase_step_captured"]


def test_the_restart_rule_has_its_checks():
    # a step past the dead zone with no restart, and a stopped divider in an ordinary
    # acquisition after a restart (the stall test), are checks of every full run, the
    # decay of the event count in a lock that pulses one of scenario lolcount; a failed
    # one and a missing one each count, in either order of the two
    assert "phase_step_past_dead_zone" in logic.EXPECTED["full"]
    assert "acq_div_stopped" in logic.EXPECTED["full"]
    assert "realigns_decay_pulsed" in logic.EXPECTED["lolcount"]
    full = logic.EXPECTED["full"]
    assert full.index("phase_step_captured") < full.index("phase_step_past_dead_zone")
    assert full.index("lol_div_stopped") < full.index("acq_div_stopped")
    for fail, drop in (("phase_step_past_dead_zone", "acq_div_stopped"),
                       ("acq_div_stopped", "phase_step_past_dead_zone")):
        failed = logic.parse_checks(full_run(fail=(fail,), drop=(drop,)), "full")
        assert sorted(n for n, _ in failed) == sorted([fail, drop])
        assert [d for n, d in failed if n == drop] == [
            "not reached: the run ended before this check"]


def test_a_set_makes_the_30ps_step_pulse():
    # the captured step's check means something only where the step passes the aid
    # path's dead zone on its side (the ring early: dnd, dead_zone_dn_s)
    found = []
    for pset in logic.SETS:
        values = {}
        for line in (ROOT / "tests" / "cases" / f"{pset}.params").read_text().splitlines():
            parts = line.split()
            if len(parts) == 2 and not parts[0].startswith("#"):
                values[parts[0]] = parts[1]
        dn = float(values.get("dead_zone_dn_s", values["dead_zone_s"]))
        if dn < 30e-12:
            found.append(pset)
    assert found == ["bench_tt28", "bench_ff28"]
