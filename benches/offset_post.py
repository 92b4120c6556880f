"""Offset after the start-up search, both ranges, at the start and the end of the hold."""

import os
import sys
from pathlib import Path

import numpy as np

from radsync import readout

LEAD = 10e-9
T50K, T1M, T50K_BACK = 190.7e-6, 1450.7e-6, 1530.7e-6
RESET_RELEASE, STOP = 2.25e-6, 1772e-6
SEGMENTS = [readout.Segment(RESET_RELEASE, T50K, 1e6, 16), readout.Segment(T50K, T1M, 50e3, 4),
            readout.Segment(T1M, T50K_BACK, 1e6, 16), readout.Segment(T50K_BACK, STOP, 50e3, 4)]
TPLUS, TMINUS = 1486e-6 + LEAD, 1503e-6 + LEAD
# the read-back windows carry no excitation, and the two polarities are equal:
# a schedule that lets an excitation spill into the next window fails
SPILL = 0.01


def after_switch(found, switch):
    """The first and the second window that start after a range switch."""
    first = readout.window_near(found, switch)
    index = found.index(first)
    if index + 1 >= len(found):
        raise readout.ReadoutError(f"no second window after the switch at {switch:.6g} s")
    return first, found[index + 1]


def evaluate(table, vdd):
    run = readout.trace(table, vdd, SEGMENTS)
    time, pins, output, found = run.time, run.pins, run.output, run.windows

    # gain at 1 MHz from the reference set-up in both polarities
    plus, minus = readout.window_near(found, TPLUS), readout.window_near(found, TMINUS)
    gain, pin_plus, pin_minus = readout.polarity_gain(run, plus, minus, 1e6, 16, LEAD)
    if abs(pin_plus + pin_minus) > SPILL * abs(pin_plus - pin_minus):
        raise readout.ReadoutError(f"the gain windows' inputs differ: {pin_plus:.4g} V and {pin_minus:.4g} V")

    # before the search: the last warm-up window at midscale
    untrimmed = readout.hold_values(time, output, found[3])[0] / gain
    # each range is read at the start and the end of the hold of its second window
    # after the switch; the first window is printed, gating nothing
    first_1m, second_1m = after_switch(found, T1M)
    first_50k, second_50k = after_switch(found, T50K_BACK)
    if second_1m.start > TPLUS - LEAD:
        raise readout.ReadoutError("the second 1 MHz window after the switch overlaps the gain reading")
    for window in (first_1m, second_1m):
        if abs(readout.pin_inphase(time, pins, window, 1e6, 16, LEAD)) > SPILL * abs(pin_plus):
            raise readout.ReadoutError(f"the read-back window at {window.start:.6g} s holds part of an excitation")
    trimmed_1m = [value / gain for value in readout.hold_values(time, output, second_1m)]
    trimmed_50k = [value / gain for value in readout.hold_values(time, output, second_50k)]
    first_1m_values = [value / gain for value in readout.hold_values(time, output, first_1m)]
    first_50k_values = [value / gain for value in readout.hold_values(time, output, first_50k)]
    worst = max(abs(value) for value in trimmed_1m + trimmed_50k)

    # peak excursion of the 50 kHz windows from the output common mode
    fifty = [window for window in found if T50K < window.start < T1M or window.start > T50K_BACK]
    excursion = 0.0
    for window in fifty:
        inside = (time >= window.start) & (time <= window.end)
        excursion = max(excursion, float(np.max(np.abs(output[inside]))) / 2)

    return {
        "offset_gain": gain,
        "code_1mhz": readout.code_at(table, time, T1M + 10e-6, vdd),
        "code_50khz": readout.code_at(table, time, T50K_BACK + 100e-6, vdd),
        "untrimmed_uv": untrimmed * 1e6,
        "trimmed_1mhz_uv": max(abs(value) for value in trimmed_1m) * 1e6,
        "trimmed_50khz_uv": max(abs(value) for value in trimmed_50k) * 1e6,
        "trimmed_uv": worst * 1e6,
        "first_window_1mhz_uv": max(abs(value) for value in first_1m_values) * 1e6,
        "first_window_50khz_uv": max(abs(value) for value in first_50k_values) * 1e6,
        "peak_excursion_mv": excursion * 1e3,
    }


def main():
    table = readout.read_table(Path(os.environ["SIGNOFF_DIR"]) / "offset.txt")
    for name, value in evaluate(table, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
