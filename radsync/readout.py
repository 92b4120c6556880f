"""Windows and readings of a transient run of the whole read-out."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from radsync.extract import ExtractError, extract

# the outside converter samples this long after the hold starts and before it ends
HOLD_GUARD = 20e-9
# park pulses shorter than this are glitches, not integration windows
MIN_WINDOW = 200e-9


class ReadoutError(ValueError):
    """The run cannot give the reading asked for."""


@dataclass(frozen=True)
class Window:
    start: float
    end: float
    hold_end: float


def read_table(path) -> dict:
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ReadoutError(f"{path} holds fewer than two time points")
    names = lines[0].split()
    if names[0] != "time":
        raise ReadoutError(f"{path} does not start with a time header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise ReadoutError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names):
            raise ReadoutError(f"{path}:{number}: {len(row)} values under {len(names)} names")
        rows.append(row)
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ReadoutError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise ReadoutError(f"the run wrote no {name} (it has {', '.join(table)})")
    return table[name]


def crossings(time, signal, level, rising):
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    left, right = signal[index], signal[index + 1]
    return time[index] + (level - left) / (right - left) * (time[index + 1] - time[index])


def windows(time, park, dump, vdd, shortest=MIN_WINDOW) -> list[Window]:
    """Integration windows: park low; each hold ends when the next dump rises.

    The drivers can drop park for about a nanosecond in the dump; such pulses
    are left out.
    """
    starts = crossings(time, park, vdd / 2, rising=False)
    ends = crossings(time, park, vdd / 2, rising=True)
    dumps = crossings(time, dump, vdd / 2, rising=True)
    found = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0:
            break
        end = later[0]
        if end - start < shortest:
            continue
        following = dumps[dumps > end]
        hold_end = following[0] if following.size else time[-1]
        found.append(Window(start=float(start), end=float(end), hold_end=float(hold_end)))
    return found


@dataclass(frozen=True)
class Trace:
    """A run's time axis, pin and output differences, and its integration windows."""
    time: np.ndarray
    pins: np.ndarray
    output: np.ndarray
    windows: list


def trace(table, vdd) -> Trace:
    """The differential pin and output voltages and the windows of a whole-circuit run."""
    time = column(table, "time")
    pins = column(table, "v(inp)") - column(table, "v(inn)")
    output = column(table, "v(vop)") - column(table, "v(von)")
    found = windows(time, column(table, "v(xdut.pk)"), column(table, "v(dump)"), vdd)
    return Trace(time, pins, output, found)


# the offset code's bits, most significant first
CODE_COLUMNS = [f"v(code{bit})" for bit in range(5, -1, -1)]


def code_at(table, time, at, vdd) -> int:
    """The 6-bit offset code that the logic drives at time `at`."""
    bits = [sample(time, column(table, name), at) > vdd / 2 for name in CODE_COLUMNS]
    return int("".join("1" if bit else "0" for bit in bits), 2)


def sample(time, signal, at):
    if at < time[0] or at > time[-1]:
        raise ReadoutError(f"no sample at {at:.6g} s in a run from {time[0]:.6g} to {time[-1]:.6g} s")
    return float(np.interp(at, time, signal))


def hold_values(time, output, window: Window):
    """The output at the start and at the end of the hold."""
    if window.hold_end - window.end < 2 * HOLD_GUARD:
        raise ReadoutError(f"the hold after {window.end:.6g} s is too short to sample")
    return (sample(time, output, window.end + HOLD_GUARD),
            sample(time, output, window.hold_end - HOLD_GUARD))


def pin_inphase(time, pins, window: Window, fc, periods, lead):
    """In-phase amplitude at the pins over the window's whole periods."""
    try:
        return extract(time, pins, fc, periods, start=window.start, reference=lead).inphase
    except ExtractError as error:
        raise ReadoutError(str(error)) from None


def pin_carrier(time, pins, window: Window, fc, periods, lead):
    """In-phase and quadrature amplitudes at the pins over the window's whole periods."""
    try:
        found = extract(time, pins, fc, periods, start=window.start, reference=lead)
    except ExtractError as error:
        raise ReadoutError(str(error)) from None
    return found.inphase, found.quadrature


def pin_gains(readings):
    """Solve out = G_I * I + G_Q * Q + offset over windows of known pin I and Q.

    readings holds (I, Q, out) for each window. The inputs must span both axes
    (an in-phase and a quadrature input at least) and there must be more
    windows than unknowns, so that the offset drops out. Returns (G_I, G_Q, offset).
    """
    rows = np.asarray(readings, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 3:
        raise ReadoutError("pin_gains needs (I, Q, out) for three windows or more")
    if not np.all(np.isfinite(rows)):
        raise ReadoutError("pin_gains was given a value that is not a finite number")
    basis = np.column_stack([rows[:, 0], rows[:, 1], np.ones(len(rows))])
    if np.linalg.matrix_rank(basis) < 3:
        raise ReadoutError("the windows' pin inputs do not span the in-phase and quadrature axes")
    solution = np.linalg.lstsq(basis, rows[:, 2], rcond=None)[0]
    return float(solution[0]), float(solution[1]), float(solution[2])


def polarity_gain(run: Trace, plus: Window, minus: Window, fc, periods, lead):
    """Gain from two windows driven in opposite polarities, the offset cancelled.

    Returns the gain (output at the start of the hold over the in-phase input at
    the pins) and the two windows' in-phase inputs.
    """
    pin_plus = pin_inphase(run.time, run.pins, plus, fc, periods, lead)
    pin_minus = pin_inphase(run.time, run.pins, minus, fc, periods, lead)
    held = hold_values(run.time, run.output, plus)[0] - hold_values(run.time, run.output, minus)[0]
    return held / (pin_plus - pin_minus), pin_plus, pin_minus


def window_near(found, at) -> Window:
    """The first window that starts at or after `at`."""
    for window in found:
        if window.start >= at:
            return window
    raise ReadoutError(f"no window starts after {at:.6g} s ({len(found)} found)")
