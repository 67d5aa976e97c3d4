import re
import sys
from pathlib import Path

import pytest

from omelock import logic_bench as bench

CASES = {"test_a": ["one", "two/corner=tt"], "test_b": ["three"]}
EXPECTED = bench.case_names(CASES)


def results_file(tmp_path, cases, file_name="results.xml"):
    rows = []
    for module, name, outcome in cases:
        inner = {"pass": "", "fail": '<failure message="cycle 4: differ&#10;detail" />',
                 "error": '<error message="crash" />', "skip": "<skipped />"}[outcome]
        rows.append(f'<testcase classname="{module}" name="{name}" time="0.1">{inner}</testcase>')
    path = tmp_path / file_name
    path.write_text('<?xml version="1.0"?><testsuites><testsuite name="s">' + "".join(rows)
                    + "</testsuite></testsuites>")
    return path


def test_one_failure_in_three_is_counted(tmp_path):
    path = results_file(tmp_path, [("test_a", "one", "pass"), ("test_a", "two/corner=tt", "fail"),
                                   ("test_b", "three", "pass")])
    outcomes = bench.read_results(path, EXPECTED)
    lines, failures = bench.count_failures(outcomes, listed={})
    assert failures == 1
    assert "case test_a.two/corner=tt: FAILED: cycle 4: differ" in lines


def test_errors_and_skips_count_as_failures(tmp_path):
    path = results_file(tmp_path, [("test_a", "one", "error"), ("test_a", "two/corner=tt", "skip"),
                                   ("test_b", "three", "fail")])
    assert bench.count_failures(bench.read_results(path, EXPECTED), listed={})[1] == 3


def test_listed_miss_is_printed_and_not_counted(tmp_path):
    path = results_file(tmp_path, [("test_a", "one", "fail"), ("test_a", "two/corner=tt", "fail"),
                                   ("test_b", "three", "pass")])
    outcomes = bench.read_results(path, EXPECTED)
    lines, failures = bench.count_failures(outcomes, listed={"test_a.one": "no parameter file yet"})
    assert failures == 1
    assert "case test_a.one: failed, listed miss: no parameter file yet" in lines
    _, swapped = bench.count_failures(outcomes, listed={"test_a.two/corner=tt": "reason"})
    assert swapped == 1


def test_missing_case_fails_the_bench(tmp_path):
    path = results_file(tmp_path, [("test_a", "one", "pass"), ("test_b", "three", "pass")])
    with pytest.raises(bench.BenchError, match="two/corner=tt"):
        bench.read_results(path, EXPECTED)


def test_unlisted_case_fails_the_bench(tmp_path):
    path = results_file(tmp_path, [("test_a", "one", "pass"), ("test_a", "two/corner=tt", "pass"),
                                   ("test_b", "three", "pass"), ("test_b", "four", "pass")])
    with pytest.raises(bench.BenchError, match="four"):
        bench.read_results(path, EXPECTED)


def test_missing_or_garbled_file_fails_the_bench(tmp_path):
    with pytest.raises(bench.BenchError, match="no results file"):
        bench.read_results(tmp_path / "absent.xml", EXPECTED)
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name=")
    with pytest.raises(bench.BenchError):
        bench.read_results(garbled, EXPECTED)


def test_case_reported_twice_fails_the_bench(tmp_path):
    path = results_file(tmp_path, [("test_a", "one", "pass"), ("test_a", "one", "fail"),
                                   ("test_a", "two/corner=tt", "pass"), ("test_b", "three", "pass")])
    with pytest.raises(bench.BenchError, match="twice"):
        bench.read_results(path, EXPECTED)


def test_every_listed_miss_is_a_case_with_a_reason():
    names = bench.case_names()
    for key, reason in bench.listed_misses().items():
        assert key in names
        assert reason.strip()


def test_corner_cases_are_listed_only_while_their_file_is_missing(tmp_path, monkeypatch):
    (tmp_path / "model_ss.json").write_text("{}")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(bench, "PARAMETER_FILE", tmp_path / "model_{corner}.json")
    misses = bench.listed_misses(CASES)
    assert "test_a.two/corner=tt" in misses and "model_tt.json" in misses["test_a.two/corner=tt"]
    cases = {"test_a": ["one/corner=ss", "two/corner=ff", "three"]}
    misses = bench.listed_misses(cases)
    assert sorted(misses) == ["test_a.two/corner=ff"]


# SHARES AND PROCESSES

def test_shares_hold_every_case_exactly_once():
    shares = bench.share_cases(bench.CASES, 4)
    assert 1 < len(shares) <= 4
    keys = [key for share in shares for key in bench.case_names(share)]
    assert sorted(keys) == sorted(bench.case_names())
    for share in shares:
        for toplevel, cases in bench.processes(share):
            assert {bench.TOPLEVELS[module] for module in cases} == {toplevel}


def test_longest_case_gets_a_share_of_its_own():
    cases = {"test_loop_cases": ["drift_in_lock_steps_acq", "latency_is_one_cycle", "drift_past_acq_rail_steps_pvt",
                                 "reset_in_lock"]}
    assert bench.share_cases(cases, 2) == [
        {"test_loop_cases": ["drift_past_acq_rail_steps_pvt"]},
        {"test_loop_cases": ["drift_in_lock_steps_acq", "latency_is_one_cycle", "reset_in_lock"]}]


def test_filter_picks_exactly_the_named_cases():
    pattern = bench.exact_filter({"test_loop_cases": ["relock_after_power_down", "cold_start/corner=tt"]})
    picked = [key for key in bench.case_names() if re.search(pattern, key)]
    assert picked == ["test_loop_cases.relock_after_power_down", "test_loop_cases.cold_start/corner=tt"]


# MERGING THE PROCESSES

def test_results_of_two_processes_are_merged(tmp_path):
    first = results_file(tmp_path, [("test_a", "one", "pass"), ("test_a", "two/corner=tt", "fail")], "first.xml")
    second = results_file(tmp_path, [("test_b", "three", "pass")], "second.xml")
    runs = [(["test_a.one", "test_a.two/corner=tt"], first), (["test_b.three"], second)]
    outcomes, problems = bench.merge_results(runs, EXPECTED)
    assert problems == []
    assert list(outcomes) == EXPECTED
    lines, failures = bench.count_failures(outcomes, listed={})
    assert failures == 1
    assert lines[1].startswith("case test_a.two/corner=tt: FAILED")


def test_case_in_no_result_is_a_failure(tmp_path):
    first = results_file(tmp_path, [("test_a", "one", "pass"), ("test_a", "two/corner=tt", "pass")])
    outcomes, problems = bench.merge_results([(["test_a.one", "test_a.two/corner=tt"], first)], EXPECTED)
    assert outcomes["test_b.three"][0] is False
    assert problems == ["no process ran test_b.three"]
    assert bench.count_failures(outcomes, listed={})[1] == 1


def test_garbled_results_fail_every_case_of_their_process(tmp_path):
    good = results_file(tmp_path, [("test_b", "three", "pass")])
    garbled = tmp_path / "garbled.xml"
    garbled.write_text('<testsuites><testcase classname="test_a" name=')
    runs = [(["test_a.one", "test_a.two/corner=tt"], garbled), (["test_b.three"], good)]
    outcomes, problems = bench.merge_results(runs, EXPECTED)
    assert len(problems) == 1 and "garbled.xml" in problems[0]
    assert bench.count_failures(outcomes, listed={})[1] == 2
    assert outcomes["test_b.three"] == (True, "")


def test_case_from_two_processes_is_a_failure(tmp_path):
    first = results_file(tmp_path, [("test_a", "one", "pass"), ("test_a", "two/corner=tt", "pass")], "first.xml")
    second = results_file(tmp_path, [("test_a", "one", "pass"), ("test_b", "three", "pass")], "second.xml")
    runs = [(["test_a.one", "test_a.two/corner=tt"], first), (["test_a.one", "test_b.three"], second)]
    outcomes, problems = bench.merge_results(runs, EXPECTED)
    assert problems == ["test_a.one reported by two processes"]
    assert bench.count_failures(outcomes, listed={})[1] == 1


class FakeRunner:
    """Passes every case the filter picks, or exits as the runner does when its simulator fails."""

    def __init__(self, calls, crash=None):
        self.calls, self.crash = calls, crash

    def build(self, **options):
        assert options["build_dir"].parent.name.startswith("run_")

    def test(self, test_module, hdl_toplevel, build_dir, test_dir, results_xml, seed, test_filter, log_file):
        self.calls.append((tuple(test_module), seed))
        keys = [key for key in bench.case_names({module: bench.CASES[module] for module in test_module})
                if re.search(test_filter, key)]
        if self.crash in keys:
            raise SystemExit(139)
        rows = [tuple(key.split(".", 1)) + ("pass",) for key in keys]
        results_file(Path(results_xml).parent, rows, Path(results_xml).name)


def run_fake(tmp_path, monkeypatch, crash=None):
    calls = []
    monkeypatch.setattr(bench, "icarus_runner", lambda: FakeRunner(calls, crash))
    runs = bench.run_shares(tmp_path, bench.share_cases(bench.CASES, 4))
    return bench.merge_results(runs, bench.case_names()), calls


def test_every_process_runs_its_own_cases_with_the_fixed_seed(tmp_path, monkeypatch):
    (outcomes, problems), calls = run_fake(tmp_path, monkeypatch)
    assert problems == []
    assert all(passed for passed, _ in outcomes.values())
    assert len(calls) >= 4 and {seed for _, seed in calls} == {bench.SEED}


def test_crashed_process_fails_its_cases(tmp_path, monkeypatch):
    crash = "test_loop_cases.reset_in_lock"
    (outcomes, problems), _ = run_fake(tmp_path, monkeypatch, crash)
    assert len(problems) == 1 and "simulator failed (139)" in problems[0]
    failed = [key for key, (passed, _) in outcomes.items() if not passed]
    assert crash in failed and 1 < len(failed) < len(outcomes)
    assert bench.count_failures(outcomes, listed={})[1] == len(failed)


def test_bench_gives_no_figure_after_a_crash(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "check_icarus", lambda: None)
    monkeypatch.setattr(bench, "listed_misses", lambda: {})
    monkeypatch.setattr(sys, "argv", ["logic_bench", "--folder", str(tmp_path)])
    monkeypatch.setattr(bench, "icarus_runner", lambda: FakeRunner([]))
    assert bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    reported = sorted(line.split(":")[0] for line in lines if line.startswith("case "))
    assert reported == sorted(f"case {key}" for key in bench.case_names())
    assert lines[-1] == "failures = 0"
    monkeypatch.setattr(bench, "icarus_runner", lambda: FakeRunner([], "test_dither_unit.dither_matches_copy"))
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert "case test_dither_unit.dither_matches_copy: FAILED: no result" in captured.out
    assert "failures =" not in captured.out and "simulator failed (139)" in captured.err
