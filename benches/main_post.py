"""Reading error of two tissue models, calibrated on the reference resistor.

Every reading is an excited window minus an unexcited window of the same set-up,
so the offset left after the search drops out whatever the input's amplitude.
"""

import os
import sys
from pathlib import Path

from radsync import readout

FC = 1e6
PERIODS = 16
LEAD = 18e-9
RESET_RELEASE = 2.25e-6
STOP = 326e-6

# each set-up: its relay time, and the excited window counted from the unexcited one
REFERENCE = (189e-6, 1)
TISSUES = {"tissue1": (223.6e-6, 2), "tissue2": (274.6e-6, 2)}


def reading(time, pins, output, found, after, skip):
    """The set-up connected at `after`: excited minus unexcited hold value and in-phase input."""
    unexcited = readout.window_near(found, after)
    index = found.index(unexcited) + skip
    if index >= len(found):
        raise readout.ReadoutError(f"no excited window {skip} after the one at {unexcited.start:.6g} s")
    excited = found[index]
    held_on, held_end = readout.hold_values(time, output, excited)
    held_off, _ = readout.hold_values(time, output, unexcited)
    pins_on = readout.pin_inphase(time, pins, excited, FC, PERIODS, LEAD)
    pins_off = readout.pin_inphase(time, pins, unexcited, FC, PERIODS, LEAD)
    return held_on - held_off, pins_on - pins_off, held_off, held_end - held_on


def evaluate(table, vdd):
    run = readout.trace(table, vdd, [readout.Segment(RESET_RELEASE, STOP, FC, PERIODS)])
    time, pins, output, found = run.time, run.pins, run.output, run.windows
    done = readout.crossings(time, readout.column(table, "v(done)"), vdd / 2, rising=True)
    first = readout.window_near(found, REFERENCE[0])
    if done.size == 0 or done[0] > first.start:
        raise readout.ReadoutError("the offset search had not ended before the calibration reading")

    # the resistor needs no settling; a tissue's membrane needs one window
    reference_out, reference_pins, reference_offset, _ = reading(time, pins, output, found, *REFERENCE)
    gain = reference_out / reference_pins
    figures = {
        "search_done_us": done[0] * 1e6,
        "windows_found": len(found),
        "calibration_gain": gain,
        "offset_window_uv": reference_offset / gain * 1e6,
    }
    errors = []
    for name, (after, skip) in TISSUES.items():
        tissue_out, tissue_pins, _, droop = reading(time, pins, output, found, after, skip)
        error = 100 * abs(tissue_out / gain - tissue_pins) / abs(tissue_pins)
        figures[f"{name}_inphase_mv"] = tissue_pins * 1e3
        figures[f"{name}_reading_mv"] = tissue_out / gain * 1e3
        figures[f"{name}_error_pct"] = error
        figures[f"{name}_hold_droop_mv"] = droop * 1e3
        errors.append(error)
    figures["reading_error_pct"] = max(errors)
    return figures


def main():
    table = readout.read_table(Path(os.environ["SIGNOFF_DIR"]) / "main.txt")
    for name, value in evaluate(table, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
