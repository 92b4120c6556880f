import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from commutation import phases
from radsync import readout

spec = importlib.util.spec_from_file_location(
    "main_post", Path(__file__).resolve().parent.parent / "benches" / "main_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDD = 1.8
GAIN = 40.0


def run(tissue_scale=1.0, done_at=189.5e-6, reference=0.015, tissue=-0.015):
    """Fifteen windows as the logic makes them; output holds gain times the in-phase input."""
    time = np.arange(0, 258e-6, 10e-9)
    park = np.full_like(time, VDD)
    dump = np.zeros_like(time)
    output = np.zeros_like(time)
    amplitude = np.where(time > 223e-6 + post.LEAD, tissue, np.where(time > 189e-6 + post.LEAD, reference, 0.0))
    pins = amplitude * np.sin(2 * math.pi * post.FC * (time - post.LEAD))
    spans = []
    for window in range(15):
        start = 2.5e-6 + 17e-6 * window
        dump[(time >= start) & (time < start + 0.5e-6)] = VDD
        begin, end = start + 0.5e-6 + post.LEAD, start + 16.5e-6 + post.LEAD
        park[(time >= begin) & (time < end)] = 0.0
        spans.append((begin, end, post.FC))
        level = np.interp(begin + 8e-6, time, amplitude) * GAIN * (tissue_scale if begin > 223e-6 else 1.0)
        output[(time >= end) & (time < start + 17e-6)] = level
    done = np.where(time > done_at, VDD, 0.0)
    p1, p2 = phases(time, spans, VDD)
    return {"time": time, "v(inp)": pins / 2, "v(inn)": -pins / 2, "v(vop)": output / 2 + 0.9,
            "v(von)": 0.9 - output / 2, "v(xdut.pk)": park, "v(dump)": dump, "v(done)": done,
            "v(xdut.p1)": p1, "v(xdut.p2)": p2}


def test_exact_reading_has_no_error():
    figures = post.evaluate(run(), VDD)
    assert figures["calibration_gain"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["reading_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["windows_found"] == 15


@pytest.mark.parametrize("scale, expected", [(1.02, 2.0), (0.97, 3.0), (2.0, 100.0)])
def test_reading_error_in_both_directions(scale, expected):
    assert post.evaluate(run(tissue_scale=scale), VDD)["reading_error_pct"] == pytest.approx(expected, rel=0.03)


def test_flipped_sign_is_a_large_error():
    assert post.evaluate(run(tissue_scale=-1.0), VDD)["reading_error_pct"] == pytest.approx(200.0, rel=0.01)


def test_search_must_end_before_calibration():
    with pytest.raises(readout.ReadoutError, match="offset search"):
        post.evaluate(run(done_at=200e-6), VDD)


def test_missing_column_fails():
    table = run()
    del table["v(done)"]
    with pytest.raises(readout.ReadoutError, match="v\\(done\\)"):
        post.evaluate(table, VDD)
