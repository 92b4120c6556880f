"""Conversion gain in both ranges after the gain trim, and their ratio.

The trim procedure picks one gain code from a 1 MHz reading of the reference
resistor at the middle code, and that code serves both ranges. Each reading is
taken in both polarities of the excitation, so the untrimmed offset drops out
of the difference.
"""

import sys

from radsync import readout, system
from radsync.system import Setup
from radsync.trim import GAIN_TARGET, pick_gain_code

AMPLITUDE = 60e-6   # A peak through 250 ohm: 15 mV at the pins
MIDDLE_CODE = 4


def polarity_setup(name, fc, lf, gain_code, periods, conditions=None):
    """Window 0 in one polarity, window 1 in the other.

    Neither the reference resistor nor the read-out needs a window to settle
    from the operating point: at tt the first two windows read within 0.03% of
    the second and third.
    """
    return Setup(name=name, fc=fc, lf=lf, gain_code=gain_code, conditions=conditions,
                 stop=system.dump_start(fc, periods, 2) + 0.1 / fc,
                 excitations=[system.excitation_for(fc, periods, 0, 0, AMPLITUDE, 0.0),
                              system.excitation_for(fc, periods, 1, 1, AMPLITUDE, 180.0)])


def polarity_gain(result, fc, periods):
    """(V+ - V-) over (A+ - A-) of the two excited windows."""
    if len(result.windows) < 2:
        raise readout.ReadoutError(f"{len(result.windows)} windows where 2 were expected")
    return readout.polarity_gain(result, result.windows[0], result.windows[1], fc, periods, system.LEAD)[0]


def polarity_reading(name, fc, lf, gain_code, periods, conditions=None):
    """One run of polarity_setup, read as polarity_gain."""
    return polarity_gain(system.run(polarity_setup(name, fc, lf, gain_code, periods, conditions)), fc, periods)


def trimmed_code(name, conditions=None):
    """One 1 MHz reading at the middle gain code, and the code that the trim picks from it."""
    untrimmed = polarity_reading(name, 1e6, 0, MIDDLE_CODE, 16, conditions)
    return untrimmed, pick_gain_code(untrimmed, MIDDLE_CODE)


def main():
    untrimmed, code = trimmed_code("gain_mid")
    # at the middle code the trimmed run would repeat the first one step for step
    gain_1mhz = untrimmed
    if code != MIDDLE_CODE:
        gain_1mhz = polarity_reading("gain_1mhz", 1e6, 0, code, 16)
    gain_50khz = polarity_reading("gain_50khz", 50e3, 1, code, 4)
    print(f"gain_untrimmed_1mhz = {untrimmed:.5g}")
    print(f"gain_code = {code}")
    print(f"gain_1mhz = {gain_1mhz:.5g}")
    print(f"gain_50khz = {gain_50khz:.5g}")
    print(f"range_ratio = {gain_50khz / gain_1mhz:.5f}")
    print(f"gain_target = {GAIN_TARGET:g}")
    print(f"gain_trim_error_pct = {100 * (gain_1mhz - GAIN_TARGET) / GAIN_TARGET:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
