"""Quadrature response at 1 MHz with the phase code that the trim procedure picks.

Each trial reads the quadrature calibration input (the reference set-up driven
90 degrees ahead of the carrier) in both polarities, so the offset drops out.
The check run reads the in-phase input as well, and the figure is the ratio of
the two responses at the code found.
"""

import sys

from radsync import readout, system
from radsync.system import Setup
from radsync.trim import phase_bisection

AMPLITUDE = 60e-6
FC = 1e6
PERIODS = 16


def response(result, plus, minus):
    """Half the output difference between two windows of opposite polarity."""
    return 0.5 * (readout.hold_values(result.time, result.output, result.windows[plus])[0]
                  - readout.hold_values(result.time, result.output, result.windows[minus])[0])


def trial(code, with_inphase=False):
    phases = [90.0, 270.0] + ([0.0, 180.0] if with_inphase else [])
    excitations = [system.excitation_for(FC, PERIODS, index + 1, index + 1, AMPLITUDE, phase)
                   for index, phase in enumerate(phases)]
    setup = Setup(name=f"quadrature_code{code}" + ("_check" if with_inphase else ""), fc=FC,
                  phase_code=code, stop=system.dump_start(FC, PERIODS, len(phases) + 1) + 0.1 / FC,
                  excitations=excitations)
    result = system.run(setup)
    expected = 1 + len(phases)
    if len(result.windows) < expected:
        raise readout.ReadoutError(f"{len(result.windows)} windows where {expected} were expected")
    quadrature = response(result, 1, 2)
    inphase = response(result, 3, 4) if with_inphase else None
    return quadrature, inphase


def main():
    best, readings = phase_bisection(lambda code: trial(code)[0])
    quadrature, inphase = trial(best, with_inphase=True)
    for code in sorted(readings):
        print(f"quadrature_code{code}_mv = {readings[code] * 1e3:.4g}")
    print(f"phase_code = {best}")
    print(f"quad_ratio_pct = {100 * abs(quadrature / inphase):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
