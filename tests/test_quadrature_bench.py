import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "quadrature_bench", Path(__file__).resolve().parent.parent / "benches" / "quadrature.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def model(null, slope=0.013, gain_i=39.0):
    """A commutation that lags more with each code: G_Q falls through zero at `null`."""
    return lambda code: (gain_i, -slope * (code - null) * gain_i, 1e-3)


@pytest.mark.parametrize("null, expected", [(4.4, 4), (4.6, 5), (11.2, 11), (0.2, 0), (14.8, 15)])
def test_search_finds_the_code_nearest_the_null(null, expected):
    best, gains = bench.search(model(null))
    assert best == expected
    assert len(gains) <= 5


def test_lag_keeps_its_sign_whatever_the_output_polarity():
    assert bench.lag((39.0, -1.0, 0.0)) > 0
    assert bench.lag((-39.0, 1.0, 0.0)) > 0
    assert bench.lag((39.0, 1.0, 0.0)) < 0


TEST = bench.system.Conditions(1.8, 27.0)
SLOW_HOT = bench.system.Conditions(1.7, 70.0)
CONFIGURED = ["--held-at", "ss_hot=4", "--held-at", "ff_cold=2"]


def test_a_run_at_the_test_conditions_reads_all_four_crossings_after_its_own_trim(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HELD", raising=False)
    own, test_trim, held = bench.plan(CONFIGURED, "tt", TEST)
    assert (own, test_trim) == (True, False)
    assert [c.label for c in held] == ["1v7_0c", "1v7_70c", "1v9_0c", "1v9_70c"]


def test_a_named_corner_adds_a_trim_at_the_test_conditions_and_reads_its_mask():
    own, test_trim, held = bench.plan(CONFIGURED, "ss_hot", SLOW_HOT)
    assert (own, test_trim) == (True, True)
    assert held == [bench.system.Conditions(1.9, 0.0)]
    assert bench.plan(CONFIGURED, "ss_cold", bench.system.Conditions(1.7, 0.0)) == (True, False, [])


def test_the_held_bench_trims_at_the_test_conditions_alone(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HELD", "2")
    assert bench.plan(["--held"], "ff_cold", bench.system.Conditions(1.9, 0.0)) == (
        False, True, [bench.system.Conditions(1.7, 70.0)])


def test_a_garbled_corner_mask_fails():
    with pytest.raises(bench.system.RunError):
        bench.plan(["--held-at", "ss_hot=16"], "ss_hot", SLOW_HOT)
    with pytest.raises(bench.system.RunError):
        bench.plan(["--held-at", "ss_hot"], "ss_hot", SLOW_HOT)
