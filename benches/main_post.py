"""Reading error of the tissue model, calibrated on the reference resistor."""

import os
import sys
from pathlib import Path

from radsync import readout

FC = 1e6
PERIODS = 16
LEAD = 18e-9
CALIBRATE_FROM = 189e-6
READ_FROM = 223e-6
RESET_RELEASE = 2.25e-6
STOP = 258e-6


def reading(time, pins, output, found, after, skip):
    """A window after `after`, `skip` windows on: hold values and in-phase amplitude at the pins."""
    first = readout.window_near(found, after)
    window = found[found.index(first) + skip]
    held = readout.hold_values(time, output, window)
    return held, readout.pin_inphase(time, pins, window, FC, PERIODS, LEAD)


def evaluate(table, vdd):
    run = readout.trace(table, vdd, [readout.Segment(RESET_RELEASE, STOP, FC, PERIODS)])
    time, pins, output, found = run.time, run.pins, run.output, run.windows
    done = readout.crossings(time, readout.column(table, "v(done)"), vdd / 2, rising=True)
    calibration = readout.window_near(found, CALIBRATE_FROM)
    if done.size == 0 or done[0] > calibration.start:
        raise readout.ReadoutError("the offset search had not ended before the calibration reading")

    # the resistor needs no settling; the tissue's membrane needs one window
    (reference_out, reference_end), reference_pins = reading(time, pins, output, found, CALIBRATE_FROM, 0)
    (tissue_out, tissue_end), tissue_pins = reading(time, pins, output, found, READ_FROM, 1)
    gain = reference_out / reference_pins
    return {
        "search_done_us": done[0] * 1e6,
        "windows_found": len(found),
        "calibration_gain": gain,
        "tissue_inphase_mv": tissue_pins * 1e3,
        "tissue_reading_mv": tissue_out / gain * 1e3,
        "hold_droop_mv": (tissue_end - tissue_out) * 1e3,
        "reading_error_pct": 100 * abs(tissue_out / gain - tissue_pins) / abs(tissue_pins),
    }


def main():
    table = readout.read_table(Path(os.environ["SIGNOFF_DIR"]) / "main.txt")
    for name, value in evaluate(table, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
