import importlib.util
from pathlib import Path

import pytest

_path = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
_spec = importlib.util.spec_from_file_location("logic_bench", _path)
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="cases" errors="0" failures="2" skipped="0" tests="3">
<testcase classname="cases" name="cold_tt" time="4.1"><properties /></testcase>
<testcase classname="cases" name="late_glitch" time="3.2"><failure message="1 of 5 checks failed" type="CheckFailed">
</failure><properties /></testcase>
<testcase classname="cases" name="cold_ff" time="0.0"><failure message="No such file" type="FileNotFoundError">
</failure><properties /></testcase>
<testcase classname="cases" name="registers" time="0.0"><error message="Test initialization failed" /></testcase>
</testsuite></testsuites>
"""


@pytest.fixture
def results(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    return path


def test_known_results(results):
    assert logic.read_case(results, "cold_tt") is True
    assert logic.read_case(results, "late_glitch") is False


@pytest.mark.parametrize("name", ["cold_ff", "registers", "band_fail_low"])
def test_crashed_or_absent_case_fails(results, name):
    with pytest.raises(logic.BenchError):
        logic.read_case(results, name)


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[: len(RESULTS) // 2])
    with pytest.raises(logic.BenchError):
        logic.read_case(path, "cold_tt")


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_case(tmp_path / "results.xml", "cold_tt")


def test_reset_count(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("reset held, no clock: 0 unknown output bits\nreset_unknowns = 3\nfinish\n")
    assert logic.read_reset(path) == 3


@pytest.mark.parametrize("text", ["reset_unknowns = \n", "reset_unknowns = x1\n", "nothing\n",
                                  "reset_unknowns = 0\nreset_unknowns = 0\n"])
def test_garbled_reset_log_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.read_reset(path)


def test_missing_reset_log_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_reset(tmp_path / "run.log")


def test_case_names_from_the_cases_module():
    names = logic.case_names()
    assert len(names) == len(set(names)) >= 6
    assert {"cold_tt", "cold_ss", "cold_ff", "band_count_crossing", "release_sweep", "registers"} <= set(names)
    assert {"band_zero_probe", "slow_wrong_band_timeout", "two_timeouts", "relock_after_loss"} <= set(names)


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "vvp" else "/usr/bin/" + tool)
    with pytest.raises(logic.BenchError, match="vvp"):
        logic.check_tools()


# LISTED MISSES
def test_listed_misses_read_from_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("ribspur:spec:jitter   not built\nlogic_miss_two_timeouts   false lock in a fast band\n"
                       "cp4_layout   not drawn\n")
    assert logic.listed_misses(pending) == {"two_timeouts": "false lock in a fast band"}


def test_listed_miss_without_a_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("logic_miss_two_timeouts\n")
    with pytest.raises(logic.BenchError):
        logic.listed_misses(pending)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.listed_misses(tmp_path / "pending")


def test_judge_keeps_unlisted_failures_in_both_orders():
    names = ["a", "b", "c", "d"]
    passed = {"a": False, "b": False, "c": True, "d": True}
    assert logic.judge(names, passed, {"b": "why"}) == (["a"], ["b"], [])
    assert logic.judge(names, passed, {"a": "why"}) == (["b"], ["a"], [])
    assert logic.judge(names, passed, {"c": "why"}) == (["a", "b"], [], ["c"])


def test_judge_refuses_a_miss_of_no_case():
    with pytest.raises(logic.BenchError):
        logic.judge(["a"], {"a": True}, {"z": "why"})
