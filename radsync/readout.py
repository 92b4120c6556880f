"""Windows and readings of a transient run of the whole read-out."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from radsync.extract import ExtractError, extract

# the outside converter samples this long after the hold starts and before it ends
HOLD_GUARD = 20e-9
# window lengths and starts may differ this much from the sequencer's timing
SCHEDULE_TOLERANCE = 20e-9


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


def windows(time, park, dump, vdd) -> list[Window]:
    """Integration windows: park low; each hold ends when the next dump rises."""
    starts = crossings(time, park, vdd / 2, rising=False)
    ends = crossings(time, park, vdd / 2, rising=True)
    dumps = crossings(time, dump, vdd / 2, rising=True)
    found = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0:
            break
        end = later[0]
        following = dumps[dumps > end]
        hold_end = following[0] if following.size else time[-1]
        found.append(Window(start=float(start), end=float(end), hold_end=float(hold_end)))
    return found


@dataclass(frozen=True)
class Segment:
    """A stretch of a run with one carrier, from a reset release or a range switch."""
    start: float
    stop: float
    fc: float
    periods: int


def check_schedule(found, p1_edges, p2_edges, segments):
    """Refuse windows that do not follow the sequencer's schedule.

    In each segment the windows must follow each other every n + 1 periods from
    the first one, which starts within two windows of the segment's start, and
    run on until one window before its stop. Each lasts n periods and holds n
    rising edges of p1 and of p2, alternating from p1. A window that a range
    switch cuts short carries no reading, and only its phases must alternate. No
    phase edge may fall outside a window, but for the one the run ends in.
    """
    tolerance = SCHEDULE_TOLERANCE
    p1_edges, p2_edges = np.asarray(p1_edges), np.asarray(p2_edges)
    for number, segment in enumerate(segments):
        period = 1.0 / segment.fc
        spacing = (segment.periods + 1) * period
        inside = [window for window in found if segment.start <= window.start < segment.stop]
        if not inside:
            raise ReadoutError(f"no window from {segment.start:.6g} s to {segment.stop:.6g} s")
        if inside[0].start - segment.start > 2 * spacing + tolerance:
            raise ReadoutError(f"the first window after {segment.start:.6g} s starts late, at {inside[0].start:.6g} s")
        for index, window in enumerate(inside):
            first = p1_edges[(p1_edges > window.start) & (p1_edges < window.end)]
            second = p2_edges[(p2_edges > window.start) & (p2_edges < window.end)]
            order = np.sort(np.concatenate([first, second]))
            if first.size - second.size not in (0, 1) or not np.array_equal(order[0::2], first) \
                    or not np.array_equal(order[1::2], second):
                raise ReadoutError(f"the phases do not alternate in the window at {window.start:.6g} s")
            # A range switch cuts short the window that runs when it comes, or the one that
            # the logic opens on the new clock's first edge, before it has seen the switch.
            # Such a window carries no reading.
            cut = window.hold_end >= segment.stop - tolerance or (
                number > 0 and window.start < segment.start + period)
            if cut:
                continue
            length = window.end - window.start
            if abs(length - segment.periods * period) > tolerance:
                raise ReadoutError(f"the window at {window.start:.6g} s lasts {length * 1e6:.6g} us "
                                   f"where {segment.periods} periods were due")
            if first.size != segment.periods or second.size != segment.periods:
                raise ReadoutError(f"the window at {window.start:.6g} s holds {first.size} p1 and "
                                   f"{second.size} p2 edges where {segment.periods} of each were due")
            if index + 1 < len(inside):
                gap = inside[index + 1].start - window.start
                if abs(gap - spacing) > tolerance:
                    raise ReadoutError(f"the windows at {window.start:.6g} s and {inside[index + 1].start:.6g} s "
                                       f"are {gap * 1e6:.6g} us apart where {spacing * 1e6:.6g} us was due")
        if segment.stop - inside[-1].hold_end > spacing + tolerance:
            raise ReadoutError(f"no window from {inside[-1].hold_end:.6g} s to {segment.stop:.6g} s")
    # the edges after the last hold belong to a window that the run ends in
    for edge in np.concatenate([p1_edges, p2_edges]):
        if edge < found[-1].hold_end and not any(window.start < edge < window.end for window in found):
            raise ReadoutError(f"a phase edge at {edge:.6g} s falls outside every window")


@dataclass(frozen=True)
class Trace:
    """A run's time axis, pin and output differences, and its integration windows."""
    time: np.ndarray
    pins: np.ndarray
    output: np.ndarray
    windows: list


def trace(table, vdd, segments) -> Trace:
    """The differential pin and output voltages and the windows of a whole-circuit run.

    The windows must follow the sequencer's schedule in every segment.
    """
    time = column(table, "time")
    pins = column(table, "v(inp)") - column(table, "v(inn)")
    output = column(table, "v(vop)") - column(table, "v(von)")
    found = windows(time, column(table, "v(xdut.pk)"), column(table, "v(dump)"), vdd)
    check_schedule(found, crossings(time, column(table, "v(xdut.p1)"), vdd / 2, rising=True),
                   crossings(time, column(table, "v(xdut.p2)"), vdd / 2, rising=True), segments)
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
    (an in-phase and a quadrature input at least), and three windows or more
    solve the offset too. Returns (G_I, G_Q, offset).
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
