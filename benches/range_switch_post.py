"""Windows after a range switch until the reading holds within 1% of its final value."""

import os
import sys
from pathlib import Path

from radsync import readout

SWITCH = 50.7e-6
RESET_RELEASE = 2.25e-6
STOP = 572e-6
SEGMENTS = [readout.Segment(RESET_RELEASE, SWITCH, 1e6, 16), readout.Segment(SWITCH, STOP, 50e3, 4)]
LEAD = 18e-9
SETTLED = 0.01


def settle_count(readings, tolerance=SETTLED):
    """1-based index of the first reading from which every later one lies within tolerance of the last."""
    if not readings:
        raise readout.ReadoutError("no window after the switch")
    final = readings[-1]
    count = len(readings)
    for index in range(len(readings) - 1, -1, -1):
        if abs(readings[index] - final) > tolerance * abs(final):
            break
        count = index + 1
    return count


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = readout.read_table(folder / "range_switch.txt")
    run = readout.trace(table, vdd, SEGMENTS)
    time, pins, output, found = run.time, run.pins, run.output, run.windows
    after = [window for window in found if window.start > SWITCH]
    gains = [readout.hold_values(time, output, window)[0]
             / readout.pin_inphase(time, pins, window, 50e3, 4, LEAD) for window in after]
    for index, gain in enumerate(gains, start=1):
        print(f"switch_gain_{index} = {gain:.5g}")
    print(f"windows = {settle_count(gains)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
