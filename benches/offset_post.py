"""Offset after the start-up search, both ranges, at the start and the end of the hold."""

import os
import sys
from pathlib import Path

import numpy as np

from radsync import readout

LEAD = 18e-9
T50K, T1M = 190.7e-6, 1130.7e-6
RESET_RELEASE, STOP = 2.25e-6, 1184.5e-6
SEGMENTS = [readout.Segment(RESET_RELEASE, T50K, 1e6, 16), readout.Segment(T50K, T1M, 50e3, 4),
            readout.Segment(T1M, STOP, 1e6, 16)]
# the 50 kHz search ends with the window that starts integrating here
READ_50K = 1035e-6
TGAIN = 1166e-6 + LEAD
# the read-back windows carry no excitation: a schedule that lets the
# excitation spill into them fails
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

    # each range is read at the start and the end of its hold: 50 kHz in the window
    # after its search, 1 MHz in the second window after the switch back
    read_50k = readout.window_near(found, READ_50K)
    # the window that the switch itself cuts short opens within a period of it
    first_1m, second_1m = after_switch(found, T1M + 1e-6)

    # gain at 1 MHz: the excited window against the unexcited one before it
    excited = readout.window_near(found, TGAIN)
    if excited is second_1m or excited.start > second_1m.start + 20e-6:
        raise readout.ReadoutError("the gain window does not follow the 1 MHz read-back window")
    pin = readout.pin_inphase(time, pins, excited, 1e6, 16, LEAD)
    if not abs(pin) > 0:
        raise readout.ReadoutError(f"the gain window at {excited.start:.6g} s carries no excitation")
    for window in (first_1m, second_1m, read_50k):
        fc, periods = (50e3, 4) if window is read_50k else (1e6, 16)
        if abs(readout.pin_inphase(time, pins, window, fc, periods, LEAD)) > SPILL * abs(pin):
            raise readout.ReadoutError(f"the read-back window at {window.start:.6g} s holds part of an excitation")
    gain = (readout.hold_values(time, output, excited)[0] - readout.hold_values(time, output, second_1m)[0]) / pin

    # before the search: the last warm-up window at midscale
    untrimmed = readout.hold_values(time, output, found[3])[0] / gain
    trimmed_1m = [value / gain for value in readout.hold_values(time, output, second_1m)]
    trimmed_50k = [value / gain for value in readout.hold_values(time, output, read_50k)]
    first_1m_values = [value / gain for value in readout.hold_values(time, output, first_1m)]
    worst = max(abs(value) for value in trimmed_1m + trimmed_50k)

    # peak excursion of the 50 kHz windows from the output common mode
    fifty = [window for window in found if T50K < window.start < T1M]
    excursion = 0.0
    for window in fifty:
        inside = (time >= window.start) & (time <= window.end)
        excursion = max(excursion, float(np.max(np.abs(output[inside]))) / 2)

    return {
        "offset_gain": gain,
        "code_1mhz": readout.code_at(table, time, second_1m.end, vdd),
        "code_50khz": readout.code_at(table, time, read_50k.end, vdd),
        "untrimmed_uv": untrimmed * 1e6,
        "trimmed_1mhz_uv": max(abs(value) for value in trimmed_1m) * 1e6,
        "trimmed_50khz_uv": max(abs(value) for value in trimmed_50k) * 1e6,
        "trimmed_uv": worst * 1e6,
        "first_window_1mhz_uv": max(abs(value) for value in first_1m_values) * 1e6,
        "peak_excursion_mv": excursion * 1e3,
    }


def main():
    table = readout.read_table(Path(os.environ["SIGNOFF_DIR"]) / "offset.txt")
    for name, value in evaluate(table, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
