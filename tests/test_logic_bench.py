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
