import importlib.util
from pathlib import Path

import pytest

from radsync.readout import ReadoutError

spec = importlib.util.spec_from_file_location(
    "range_switch_post", Path(__file__).resolve().parent.parent / "benches" / "range_switch_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def test_settled_from_the_first_window():
    assert post.settle_count([40.0, 40.1, 39.9, 40.0]) == 1


def test_settling_counts_from_the_switch():
    assert post.settle_count([30.0, 39.0, 40.1, 40.0]) == 3
    assert post.settle_count([50.0, 41.0, 40.1, 40.0]) == 3


def test_late_excursion_restarts_the_count():
    assert post.settle_count([40.0, 40.0, 45.0, 40.0]) == 4


def test_no_window_fails():
    with pytest.raises(ReadoutError):
        post.settle_count([])
