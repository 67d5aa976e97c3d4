import pytest

from omelock import logic_bench as bench

CASES = {"test_a": ["one", "two/corner=tt"], "test_b": ["three"]}
EXPECTED = bench.case_names(CASES)


def results_file(tmp_path, cases):
    rows = []
    for module, name, outcome in cases:
        inner = {"pass": "", "fail": '<failure message="cycle 4: differ&#10;detail" />',
                 "error": '<error message="crash" />', "skip": "<skipped />"}[outcome]
        rows.append(f'<testcase classname="{module}" name="{name}" time="0.1">{inner}</testcase>')
    path = tmp_path / "results.xml"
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
