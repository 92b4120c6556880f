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
