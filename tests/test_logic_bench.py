import importlib.util
import json
import sys
from pathlib import Path

import pytest

LOGIC = Path(__file__).resolve().parent.parent / "benches" / "logic"


def load(name):
    spec = importlib.util.spec_from_file_location(f"logic_{name}", LOGIC / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


figures = load("figures")


# case verdicts
def test_a_code_that_matches_within_the_bound_passes():
    case = figures.judge("search", 41, 41, residual=0.1e-3, bound=0.219e-3)
    assert case.passed and case.why == ""


def test_a_wrong_code_and_a_large_residual_are_both_named():
    case = figures.judge("search", 31, 41, residual=2.2e-3, bound=0.219e-3)
    assert not case.passed
    assert "code 31, expected 41" in case.why and "beyond" in case.why


def test_a_residual_of_exactly_one_step_passes_despite_rounding():
    step = 0.219e-3
    residual = 0.0 - (31 - 32) * step
    assert figures.judge("zero", 31, 31, residual=residual * (1 + 1e-12), bound=step).passed


def test_a_negative_residual_is_judged_by_its_size():
    assert not figures.judge("low", 10, 10, residual=-0.3e-3, bound=0.219e-3).passed


def test_no_code_or_a_problem_fails_the_case():
    assert not figures.judge("hung", None, 41).passed
    case = figures.judge("late", 41, 41, problems=["no done within 238 falling edges"])
    assert not case.passed and "no done" in case.why


def test_a_missing_residual_fails_where_a_bound_is_set():
    assert not figures.judge("search", 41, 41, residual=None, bound=0.219e-3).passed


# worst residual
def test_the_worst_residual_is_found_in_either_order():
    small = figures.Case("small", True, residual=-0.05e-3, bound=0.219e-3)
    large = figures.Case("large", True, residual=-0.2e-3, bound=0.219e-3)
    unbound = figures.Case("end", True, residual=3e-3, bound=None)
    assert figures.worst_residual([small, large, unbound]).name == "large"
    assert figures.worst_residual([unbound, large, small]).name == "large"
    assert figures.worst_residual([unbound]) is None


# unknown outputs after reset
def test_unknown_outputs_are_counted_once_per_bit():
    samples = [{"dump": "0", "code": "100000"},
               {"dump": "x", "code": "1z0000"},
               {"dump": "X", "code": "1Z000x"}]
    assert figures.unknown_outputs(samples) == ["code[0]", "code[4]", "dump"]
    assert figures.unknown_outputs(list(reversed(samples))) == ["code[0]", "code[4]", "dump"]
    assert figures.unknown_outputs([{"dump": "0", "code": "100000"}]) == []


# result files
def test_results_round_trip_and_report_the_figures(tmp_path):
    cases = [figures.judge("good", 41, 41, 0.1e-3, 0.219e-3), figures.judge("bad", 31, 41)]
    figures.write_result(tmp_path / "cases.json", cases=[figures.case_record(c) for c in cases])
    figures.write_result(tmp_path / "reset.json", checks=80, unknown=["strobe"])
    read = figures.read_cases(tmp_path / "cases.json")
    unknown = figures.read_reset(tmp_path / "reset.json")
    assert [case.passed for case in read] == [True, False]
    lines = figures.report(read, unknown)
    assert lines[-2:] == ["sign_cases_failed = 1", "reset_unknowns = 1"]
    assert any(line.startswith("case bad") and "MISS" in line for line in lines)


@pytest.mark.parametrize("text", [None, "{not json", json.dumps({"cases": []}),
                                  json.dumps({"complete": True, "cases": []}),
                                  json.dumps({"complete": True, "cases": [{"name": "a"}]}),
                                  json.dumps({"complete": True, "cases": [{"name": "a", "passed": 1}]}),
                                  json.dumps(["complete"])])
def test_missing_garbled_or_incomplete_cases_fail(tmp_path, text):
    path = tmp_path / "cases.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(figures.BenchError):
        figures.read_cases(path)


@pytest.mark.parametrize("content", [{"unknown": []}, {"complete": True, "unknown": []},
                                     {"complete": True, "checks": 0, "unknown": []},
                                     {"complete": True, "checks": 5, "unknown": "none"}])
def test_a_reset_result_without_checks_fails(tmp_path, content):
    path = tmp_path / "reset.json"
    path.write_text(json.dumps(content))
    with pytest.raises(figures.BenchError):
        figures.read_reset(path)


# the runner
@pytest.mark.parametrize("text", [None, "{garbled", json.dumps({"corner": "tt"})])
def test_the_runner_refuses_missing_or_garbled_parameters(tmp_path, monkeypatch, capsys, text):
    run = load("run")
    path = tmp_path / "model.json"
    if text is not None:
        path.write_text(text)
    monkeypatch.setenv("MODEL_PARAMETERS", str(path))
    assert run.main(tmp_path / "work") == 1
    assert "sign_cases_failed" not in capsys.readouterr().out
