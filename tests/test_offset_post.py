import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from commutation import phases
from radsync import readout

spec = importlib.util.spec_from_file_location(
    "offset_post", Path(__file__).resolve().parent.parent / "benches" / "offset_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDD = 1.8
GAIN = 40.0
LEAD = post.LEAD


def run(untrimmed=2e-3, start_1m=100e-6, end_1m=100e-6, start_50k=50e-6, end_50k=50e-6, swing=0.05, codes=(45, 12),
        first_1m=700e-6, spill=0.0):
    """The offset bench's schedule with chosen hold values (input-referred volts).

    first_1m is the hold of the first window after the switch back to 1 MHz;
    spill moves the excitation later, into the next window, or earlier.
    """
    time = np.arange(0, 1184.5e-6, 20e-9)
    park = np.full_like(time, VDD)
    dump = np.zeros_like(time)
    output = np.zeros_like(time)
    pins = np.zeros_like(time)
    spans = []

    def window(dump_at, fc, periods, start_value, end_value, ramp=0.0):
        dump[(time >= dump_at) & (time < dump_at + 0.5 / fc)] = VDD
        begin, end = dump_at + 0.5 / fc + LEAD, dump_at + (periods + 0.5) / fc + LEAD
        inside = (time >= begin) & (time < end)
        park[inside] = 0.0
        spans.append((begin, end, fc))
        output[inside] = ramp * np.sin(math.pi * (time[inside] - begin) / (end - begin))
        middle = dump_at + (periods + 0.75) / fc
        output[(time >= end) & (time < middle)] = start_value * GAIN
        output[(time >= middle) & (time < dump_at + (periods + 1) / fc)] = end_value * GAIN

    for index in range(11):
        window(2.5e-6 + 17e-6 * index, 1e6, 16, untrimmed if index <= 3 else 0.0, untrimmed if index <= 3 else 0.0)
    for index in range(8):
        window(230e-6 + 100e-6 * index, 50e3, 4, 0.0, 0.0, ramp=2 * swing)
    window(1030e-6, 50e3, 4, start_50k, end_50k, ramp=2 * swing)
    dump[(time >= 1130e-6) & (time < 1130.5e-6)] = VDD
    window(1132.5e-6, 1e6, 16, first_1m, first_1m)
    window(1149.5e-6, 1e6, 16, start_1m, end_1m)
    dump_at = 1166.5e-6
    on = (time > dump_at - 0.5e-6 + LEAD + spill) & (time < dump_at + 16.5e-6 + LEAD + spill)
    pins[on] = 0.015 * np.sin(2 * math.pi * 1e6 * (time[on] - LEAD))
    window(dump_at, 1e6, 16, 0.015 + start_1m, 0.015 + start_1m)
    dump[time >= 1183.5e-6] = VDD
    table = {"time": time, "v(inp)": pins / 2, "v(inn)": -pins / 2, "v(vop)": 0.9 + output / 2,
             "v(von)": 0.9 - output / 2, "v(xdut.pk)": park, "v(dump)": dump}
    table["v(xdut.p1)"], table["v(xdut.p2)"] = phases(time, spans, VDD)
    fifty = (time > post.T50K) & (time < post.T1M)
    for bit in range(6):
        level = np.where(fifty, (codes[1] >> bit) & 1, (codes[0] >> bit) & 1) * VDD
        table[f"v(code{bit})"] = level
    return table


def test_known_offsets_and_gain():
    figures = post.evaluate(run(), VDD)
    assert figures["offset_gain"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["untrimmed_uv"] == pytest.approx(2000, rel=1e-3)
    assert figures["trimmed_1mhz_uv"] == pytest.approx(100, rel=1e-2)
    assert figures["trimmed_50khz_uv"] == pytest.approx(50, rel=1e-2)
    assert figures["trimmed_uv"] == pytest.approx(100, rel=1e-2)
    assert figures["peak_excursion_mv"] == pytest.approx(50, rel=2e-2)
    assert (figures["code_1mhz"], figures["code_50khz"]) == (45, 12)
    assert figures["first_window_1mhz_uv"] == pytest.approx(700, rel=1e-2)


def test_a_deck_stopped_before_the_second_window_fails():
    table = run()
    keep = table["time"] < 1160e-6
    with pytest.raises(readout.ReadoutError):
        post.evaluate({name: values[keep] for name, values in table.items()}, VDD)


@pytest.mark.parametrize("values, worst", [
    ({"start_1m": 100e-6, "end_1m": 300e-6}, 300),
    ({"start_1m": 300e-6, "end_1m": 100e-6}, 300),
    ({"start_50k": -400e-6, "end_50k": 10e-6}, 400),
    ({"start_50k": 10e-6, "end_50k": -400e-6}, 400),
])
def test_worst_of_both_ranges_and_both_hold_ends(values, worst):
    settings = {"start_1m": 0.0, "end_1m": 0.0, "start_50k": 0.0, "end_50k": 0.0} | values
    assert post.evaluate(run(**settings), VDD)["trimmed_uv"] == pytest.approx(worst, rel=1e-2)


def test_untrimmed_keeps_its_sign():
    assert post.evaluate(run(untrimmed=-1.5e-3), VDD)["untrimmed_uv"] == pytest.approx(-1500, rel=1e-3)


def test_missing_code_column_fails():
    table = run()
    del table["v(code3)"]
    with pytest.raises(readout.ReadoutError, match="code3"):
        post.evaluate(table, VDD)


@pytest.mark.parametrize("spill", [-1e-6, -17e-6])
def test_an_excitation_that_spills_into_another_window_fails(spill):
    with pytest.raises(readout.ReadoutError, match="excitation"):
        post.evaluate(run(spill=spill), VDD)
