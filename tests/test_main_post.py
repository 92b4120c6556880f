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


def run(scale1=1.0, scale2=1.0, offset=0.0, done_at=189.5e-6, stop=326e-6):
    """Nineteen windows as the logic makes them; output holds gain times the in-phase input plus offset.

    The reference is on from 206 us, tissue 1 (15 mV) from 240 us and tissue 2 (7.5 mV) from 291 us.
    """
    time = np.arange(0, stop, 10e-9)
    park = np.full_like(time, VDD)
    dump = np.zeros_like(time)
    output = np.zeros_like(time)
    amplitude = np.select([time > 291e-6 + post.LEAD, (time > 240e-6 + post.LEAD) & (time < 274.6e-6),
                           (time > 206e-6 + post.LEAD) & (time < 223.6e-6)], [-0.0075, -0.015, 0.015], 0.0)
    pins = amplitude * np.sin(2 * math.pi * post.FC * (time - post.LEAD))
    spans = []
    for window in range(19):
        start = 2.5e-6 + 17e-6 * window
        if start + 17e-6 > stop:
            break
        dump[(time >= start) & (time < start + 0.5e-6)] = VDD
        begin, end = start + 0.5e-6 + post.LEAD, start + 16.5e-6 + post.LEAD
        park[(time >= begin) & (time < end)] = 0.0
        spans.append((begin, end, post.FC))
        scale = scale2 if begin > 274.6e-6 else scale1 if begin > 223.6e-6 else 1.0
        level = (np.interp(begin + 8e-6, time, amplitude) * scale + offset) * GAIN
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
    assert figures["tissue1_inphase_mv"] == pytest.approx(-15.0, rel=0.01)
    assert figures["tissue2_inphase_mv"] == pytest.approx(-7.5, rel=0.01)
    assert figures["windows_found"] == 19


def test_offset_drops_out_of_a_half_amplitude_reading():
    # 0.22 mV of offset would read tissue 2 about 1.5% off without the unexcited windows
    figures = post.evaluate(run(offset=0.22e-3), VDD)
    assert figures["offset_window_uv"] == pytest.approx(220.0, rel=0.01)
    assert figures["calibration_gain"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["reading_error_pct"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("scale1, scale2, expected", [(1.02, 0.97, 3.0), (0.97, 1.02, 3.0),
                                                      (1.0, 2.0, 100.0), (0.5, 1.0, 50.0)])
def test_reading_error_is_the_worse_tissue(scale1, scale2, expected):
    assert post.evaluate(run(scale1, scale2), VDD)["reading_error_pct"] == pytest.approx(expected, rel=0.03)


def test_flipped_sign_is_a_large_error():
    assert post.evaluate(run(scale2=-1.0), VDD)["reading_error_pct"] == pytest.approx(200.0, rel=0.01)


def test_search_must_end_before_calibration():
    with pytest.raises(readout.ReadoutError, match="offset search"):
        post.evaluate(run(done_at=192e-6), VDD)


def test_run_without_the_last_excited_window_fails():
    with pytest.raises(readout.ReadoutError):
        post.evaluate(run(stop=310e-6), VDD)


def test_missing_column_fails():
    table = run()
    del table["v(done)"]
    with pytest.raises(readout.ReadoutError, match="v\\(done\\)"):
        post.evaluate(table, VDD)
