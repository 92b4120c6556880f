"""Trim procedure decisions: the gain code and the signed phase bisection."""

from __future__ import annotations

GAIN_TARGET = 40.0

# C_int of each gain code in trim units, as drawn in design/intcap.spice: a main
# array of four 30.92 um squares and one of 17.8 um, plus the code in units.
MAIN_UNITS = 4.0 + (17.8 / 30.92) ** 2
STEP_UNITS = 1.0


def capacitance(code: int) -> float:
    if not 0 <= code <= 7:
        raise ValueError(f"gain code {code} is outside 0 to 7")
    return MAIN_UNITS + STEP_UNITS * code


def pick_gain_code(gain: float, code: int) -> int:
    """The code whose gain lies nearest the target, from one reading at `code`.

    Gain goes as 1/C_int, so the reading scales by C(code)/C(other).
    """
    if not gain > 0:
        raise ValueError(f"a gain reading of {gain} cannot be trimmed")
    predicted = {other: gain * capacitance(code) / capacitance(other) for other in range(8)}
    return min(predicted, key=lambda other: (abs(predicted[other] - GAIN_TARGET), other))


def phase_bisection(quadrature_at):
    """Signed bisection over the 4-bit phase code.

    quadrature_at(code) returns the signed quadrature reading, which rises with
    the code (more delay makes the commutation lag the carrier). Four trials set
    the bits from the MSB down; a trial whose reading is still negative keeps
    its bit. The check then compares the last code with its upper neighbour
    where that one was read, and keeps the one nearer zero.
    """
    readings = {}
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        readings[trial] = quadrature_at(trial)
        if readings[trial] < 0:
            code = trial
    if code not in readings:
        readings[code] = quadrature_at(code)
    best = code
    if code + 1 in readings and abs(readings[code + 1]) < abs(readings[code]):
        best = code + 1
    return best, readings
