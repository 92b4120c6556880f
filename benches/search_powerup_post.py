"""Offset after the start-up search that begins from a dead supply, 1 MHz range."""

import os
import sys
from pathlib import Path

from radsync import readout

LEAD = 10e-9
TPLUS, TMINUS = 206e-6 + LEAD, 223e-6 + LEAD
DONE_BY = 195e-6
CODES = [f"v(code{bit})" for bit in range(5, -1, -1)]


def evaluate(table, vdd):
    time = readout.column(table, "time")
    pins = readout.column(table, "v(inp)") - readout.column(table, "v(inn)")
    output = readout.column(table, "v(vop)") - readout.column(table, "v(von)")
    found = readout.windows(time, readout.column(table, "v(xdut.pk)"), readout.column(table, "v(dump)"), vdd)

    done = readout.crossings(time, readout.column(table, "v(done)"), vdd / 2, rising=True)
    if done.size == 0 or done[0] > DONE_BY:
        raise readout.ReadoutError(f"the search did not end by {DONE_BY * 1e6:.0f} us")

    plus, minus = readout.window_near(found, TPLUS - LEAD), readout.window_near(found, TMINUS - LEAD)
    gain = ((readout.hold_values(time, output, plus)[0] - readout.hold_values(time, output, minus)[0])
            / (readout.pin_inphase(time, pins, plus, 1e6, 16, LEAD) - readout.pin_inphase(time, pins, minus, 1e6, 16, LEAD)))

    # the window after the search, read at the start and the end of its hold
    after = readout.window_near(found, float(done[0]))
    if after.hold_end > plus.start:
        raise readout.ReadoutError("no unexcited window between the end of the search and the gain reading")
    trimmed = [value / gain for value in readout.hold_values(time, output, after)]
    code = int("".join("1" if readout.sample(time, readout.column(table, name), after.end) > vdd / 2 else "0"
                       for name in CODES), 2)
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
