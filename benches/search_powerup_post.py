"""Offset after the start-up search that begins from a dead supply, 1 MHz range."""

import os
import sys
from pathlib import Path

from radsync import readout

LEAD = 18e-9
TPLUS, TMINUS = 206e-6 + LEAD, 223e-6 + LEAD
DONE_BY = 195e-6
RESET_RELEASE = 2.25e-6
STOP = 242e-6


def evaluate(table, vdd):
    run = readout.trace(table, vdd, [readout.Segment(RESET_RELEASE, STOP, 1e6, 16)])
    time, output, found = run.time, run.output, run.windows

    done = readout.crossings(time, readout.column(table, "v(done)"), vdd / 2, rising=True)
    if done.size == 0 or done[0] > DONE_BY:
        raise readout.ReadoutError(f"the search did not end by {DONE_BY * 1e6:.0f} us")

    plus, minus = readout.window_near(found, TPLUS - LEAD), readout.window_near(found, TMINUS - LEAD)
    gain = readout.polarity_gain(run, plus, minus, 1e6, 16, LEAD)[0]

    # the window after the search, read at the start and the end of its hold
    after = readout.window_near(found, float(done[0]))
    if after.hold_end > plus.start:
        raise readout.ReadoutError("no unexcited window between the end of the search and the gain reading")
    trimmed = [value / gain for value in readout.hold_values(time, output, after)]
    code = readout.code_at(table, time, after.end, vdd)
    # the first warm-up window, which starts with the CMFB capacitors still discharged
    first = readout.hold_values(time, output, found[0])[0]
    return {
        "search_gain": gain,
        "done_us": float(done[0]) * 1e6,
        "code": code,
        "first_window_output_mv": first * 1e3,
        "trimmed_uv": max(abs(value) for value in trimmed) * 1e6,
    }


def main():
    table = readout.read_table(Path(os.environ["SIGNOFF_DIR"]) / "search_powerup.txt")
    for name, value in evaluate(table, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
