import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from commutation import phases
from radsync import readout

spec = importlib.util.spec_from_file_location(
    "search_powerup_post", Path(__file__).resolve().parent.parent / "benches" / "search_powerup_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDD = 1.8
GAIN = 40.0
LEAD = post.LEAD


def run(start=120e-6, end=-80e-6, first=0.3, code=37, done_at=189.6e-6, stop=242e-6):
    """The bench's schedule: hold values of the window after the search (input-referred volts)."""
    time = np.arange(0, stop, 20e-9)
    park = np.full_like(time, VDD)
    dump = np.zeros_like(time)
    output = np.zeros_like(time)
    pins = np.zeros_like(time)
    spans = []

    def window(dump_at, start_value, end_value):
        dump[(time >= dump_at) & (time < dump_at + 0.5e-6)] = VDD
        begin, finish = dump_at + 0.5e-6 + LEAD, dump_at + 16.5e-6 + LEAD
        park[(time >= begin) & (time < finish)] = 0.0
        spans.append((begin, finish, 1e6))
        middle = dump_at + 16.75e-6
        output[(time >= finish) & (time < middle)] = start_value * GAIN
        output[(time >= middle) & (time < dump_at + 17e-6)] = end_value * GAIN

    window(2.5e-6, first / GAIN, first / GAIN)
    for index in range(1, 11):
        window(2.5e-6 + 17e-6 * index, 1e-3, 1e-3)
    window(189.5e-6, start, end)
    for dump_at, sign in ((206.5e-6, 1), (223.5e-6, -1)):
        on = (time > dump_at - 0.5e-6 + LEAD) & (time < dump_at + 16.5e-6 + LEAD)
        pins[on] = sign * 0.015 * np.sin(2 * math.pi * 1e6 * (time[on] - LEAD))
        window(dump_at, sign * 0.015, sign * 0.015)
    dump[time >= 240.5e-6] = VDD
    table = {"time": time, "v(inp)": pins / 2, "v(inn)": -pins / 2, "v(vop)": 0.9 + output / 2,
             "v(von)": 0.9 - output / 2, "v(xdut.pk)": park, "v(dump)": dump,
             "v(done)": np.where(time >= done_at, VDD, 0.0)}
    table["v(xdut.p1)"], table["v(xdut.p2)"] = phases(time, spans, VDD)
    for bit in range(6):
        table[f"v(code{bit})"] = np.full_like(time, ((code >> bit) & 1) * VDD)
    return table


def test_known_residual_gain_and_code():
    figures = post.evaluate(run(), VDD)
    assert figures["search_gain"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["trimmed_uv"] == pytest.approx(120, rel=1e-2)
    assert figures["code"] == 37
    assert figures["first_window_output_mv"] == pytest.approx(300, rel=1e-3)


@pytest.mark.parametrize("start, end", [(50e-6, -400e-6), (-400e-6, 50e-6)])
def test_worse_end_of_the_hold(start, end):
    assert post.evaluate(run(start=start, end=end), VDD)["trimmed_uv"] == pytest.approx(400, rel=1e-2)


def test_a_search_that_never_ends_fails():
    with pytest.raises(readout.ReadoutError, match="did not end"):
        post.evaluate(run(done_at=1.0), VDD)


def test_a_run_cut_before_the_gain_reading_fails():
    with pytest.raises(readout.ReadoutError):
        post.evaluate(run(stop=215e-6), VDD)


def test_missing_done_column_fails():
    table = run()
    del table["v(done)"]
    with pytest.raises(readout.ReadoutError, match="done"):
        post.evaluate(table, VDD)
