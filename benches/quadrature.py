"""Quadrature response at 1 MHz with the phase code that the trim procedure picks.

Every run reads its first three windows: the reference set-up driven 90, 270
and 0 degrees from the carrier. The source's phase turns by a few degrees before the
pins, so each window's input is measured at the pins (in-phase I and
quadrature Q against the carrier) and the output's hold value is solved for
out = G_I I + G_Q Q + offset. G_Q is the response to a quadrature input at the
pins. A commutation that lags the carrier answers an input that leads it (a
positive Q) with a negative output, so -G_Q / G_I, the lag of the commutation
in radians, rises with the code and is the signed reading of the phase
bisection. The figure is |G_Q / G_I| at the code that the bisection picks.

The phase is searched at the gain code that the trim procedure picks first from a
1 MHz reading of the reference resistor at the middle code, as benches/main.py
does.

A system finds both codes once, at test (1.8 V, 27 C), and holds them. A run at
those conditions therefore also reads the held codes at the ends of the supply
and temperature ranges (--at held=N picks some of them, system.CROSSINGS; all
four unless set), and prints each as quad_held_pct_<crossing>,
quad_held_pct_1v7_70c for example. At the corners that --held-at names, the
bench also trims the corner's silicon at the test conditions and reads the held
crossings given there. The quadrature_held bench (--held) trims at the test
conditions alone, for make held-quadrature.

The phase trials run at ngspice's truncation-error factor (trtol) of 7, as every
other run does. At 7 the commutation edges come out about 2 ns early, most of
it in the fast edges after the delay line's third stage (doc/failures.rst):
at tt the bench reads 0.80% at code 8 where the same bench at reltol 1e-4 and
half the step reads 0.25% at code 7. With --at phase_trtol=1 the trials run at
1 and the figure converges, but each trial takes 2.5 times the CPU, and a CI
run with that setting took 43.3 minutes, over its 40-minute ceiling.
"""

import argparse
import os
import sys
from pathlib import Path

from radsync import readout, system
from radsync.system import Setup
from radsync.trim import phase_bisection

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gain  # noqa: E402

AMPLITUDE = 60e-6
FC = 1e6
PERIODS = 16
PHASES = (90.0, 270.0, 0.0)


def trial(code, gain_code, trtol, conditions=None):
    """One phase trial at this phase code and gain code: (G_I, G_Q, offset).

    With conditions, the run is at that supply and temperature instead of the run's own.
    """
    excitations = [system.excitation_for(FC, PERIODS, index, index, AMPLITUDE, phase)
                   for index, phase in enumerate(PHASES)]
    name = f"quadrature_code{code}" + (f"_{conditions.label}" if conditions else "")
    setup = Setup(name=name, fc=FC, phase_code=code, gain_code=gain_code,
                  stop=system.dump_start(FC, PERIODS, len(PHASES)) + 0.1 / FC,
                  excitations=excitations, trtol=trtol, conditions=conditions)
    result = system.run(setup)
    expected = len(PHASES)
    if len(result.windows) < expected:
        raise readout.ReadoutError(f"{len(result.windows)} windows where {expected} were expected")
    rows = []
    for index in range(len(PHASES)):
        window = result.windows[index]
        inphase, quadrature = readout.pin_carrier(result.time, result.pins, window, FC, PERIODS, system.LEAD)
        rows.append((inphase, quadrature, readout.hold_values(result.time, result.output, window)[0]))
    return readout.pin_gains(rows)


def lag(gains):
    """The bisection's signed reading from (G_I, G_Q, offset): rises with the code."""
    gain_i, gain_q, _ = gains
    return -gain_q / gain_i


def search(run_trial):
    """Bisect the phase code on the pin-referred quadrature gain of each trial run."""
    gains = {}

    def quadrature_at(code):
        gains[code] = run_trial(code)
        return lag(gains[code])

    best, _ = phase_bisection(quadrature_at)
    return best, gains


def plan(argv, corner, run):
    """What a run trims and reads: (own trim, trim at the test conditions, held crossings).

    At the test conditions the run's own trim is the test trim. --held (the
    quadrature_held bench) trims at the test conditions alone; --held-at
    CORNER=MASK adds a test trim to that corner's own and reads the crossings
    of MASK (system.CROSSINGS) after it.
    """
    parser = argparse.ArgumentParser(prog="quadrature.py")
    parser.add_argument("--held", action="store_true")
    parser.add_argument("--held-at", action="append", default=[], metavar="CORNER=MASK")
    arguments = parser.parse_args(argv)
    held_at = {}
    for entry in arguments.held_at:
        name, _, mask = entry.partition("=")
        held_at[name] = system.held_crossings(mask)
    if system.at_test(run):
        return True, False, system.held_crossings()
    if arguments.held:
        return False, True, system.held_crossings()
    return True, corner in held_at, held_at.get(corner, [])


def trim(trtol, conditions=None):
    """The gain code, then the phase bisection at it: (gain code, phase code, trials)."""
    suffix = f"_{conditions.label}" if conditions else ""
    _, gain_code = gain.trimmed_code(f"quadrature_gain_mid{suffix}", conditions)
    best, gains = search(lambda code: trial(code, gain_code, trtol, conditions))
    return gain_code, best, gains


def report(gain_code, best, gains, prefix=""):
    for code in sorted(gains):
        gain_i, gain_q, _ = gains[code]
        print(f"{prefix}gain_q_code{code} = {gain_q:.4g}")
        print(f"{prefix}gain_i_code{code} = {gain_i:.4g}")
    gain_i, gain_q, _ = gains[best]
    print(f"{prefix}gain_code = {gain_code}")
    print(f"{prefix}phase_code = {best}")
    print(f"{prefix}quad_ratio_pct = {100 * abs(gain_q / gain_i):.4g}")


def main(argv=None):
    own, test_trim, held = plan(sys.argv[1:] if argv is None else argv, os.environ.get("SIGNOFF_CORNER", ""),
                              system.run_conditions())
    trtol = system.phase_trial_trtol()
    print(f"phase_trial_trtol = {trtol}")
    if own:
        gain_code, best, gains = trim(trtol)
        report(gain_code, best, gains)
    if test_trim:
        gain_code, best, gains = trim(trtol, system.Conditions(system.TEST_VDD, system.TEST_TEMP))
        report(gain_code, best, gains, "" if not own else "held_")

    # the codes found at test, held at the ends of the ranges
    for conditions in held:
        gain_i, gain_q, _ = trial(best, gain_code, trtol, conditions)
        print(f"quad_held_signed_pct_{conditions.label} = {100 * gain_q / gain_i:.4g}")
        print(f"quad_held_pct_{conditions.label} = {100 * abs(gain_q / gain_i):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
