"""Amplitude and phase of a carrier of known frequency in a sampled waveform."""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

class ExtractError(ValueError):
    """The waveform cannot give the figure asked for."""


@dataclass(frozen=True)
class Carrier:
    amplitude: float
    phase_deg: float
    inphase: float
    quadrature: float
    offset: float


def extract(time, value, freq: float, periods: int, start: float | None = None,
            reference: float = 0.0) -> Carrier:
    """Fit v(t) = offset + I sin(w (t - reference)) + Q cos(w (t - reference)).

    The fit runs over exactly `periods` whole periods from `start` (default:
    the last whole periods of the record). I is the in-phase amplitude, Q the
    quadrature one, and the phase is atan2(Q, I), so a carrier that leads the
    reference has a positive phase.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ExtractError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise ExtractError("the waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ExtractError("the waveform holds a value that is not a finite number")
    if np.any(np.diff(time) < 0):
        raise ExtractError("the time axis is not monotonic")
    if freq <= 0 or periods < 1 or int(periods) != periods:
        raise ExtractError("freq must be positive and periods a whole number of at least 1")

    span = periods / freq
    if start is None:
        start = time[-1] - span
    stop = start + span
    slack = 1e-9 * span
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ExtractError(
            f"the waveform covers {time[0]:.6g} s to {time[-1]:.6g} s, "
            f"shorter than the {periods} periods asked for ({start:.6g} s to {stop:.6g} s)")

    # Least squares on the simulator's own points, weighed by the time each one
    # stands for. A pure carrier is recovered exactly however coarse the steps;
    # interpolating onto a grid first would lose 0.8% at 20 points a period.
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([edges[0]], value[inside], [edges[1]]))
    if points.size < 8:
        raise ExtractError(f"only {points.size} points fall in the {periods} periods asked for")
    steps = np.diff(points)
    weights = np.concatenate(([steps[0]], steps[1:] + steps[:-1], [steps[-1]])) / 2.0
    phase = 2.0 * math.pi * freq * (points - reference)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    scaled = basis * weights[:, None]
    inphase, quadrature, offset = np.linalg.solve(basis.T @ scaled, scaled.T @ samples)
    return Carrier(amplitude=math.hypot(inphase, quadrature),
                   phase_deg=math.degrees(math.atan2(quadrature, inphase)),
                   inphase=float(inphase), quadrature=float(quadrature), offset=float(offset))


def read_columns(path) -> np.ndarray:
    """Read an ngspice wrdata file (or any whitespace table of numbers)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ExtractError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(rows[-1]) != len(rows[0]):
            raise ExtractError(f"{path}:{number}: {len(rows[-1])} columns where the first row has {len(rows[0])}")
    if not rows:
        raise ExtractError(f"{path} holds no data")
    return np.array(rows)


def extract_file(path, freq: float, periods: int, column: int = 1, start: float | None = None,
                 reference: float = 0.0) -> Carrier:
    """Extract from column `column` of a wrdata file whose column 0 is time."""
    table = read_columns(path)
    if column >= table.shape[1] or column < 1:
        raise ExtractError(f"{path} has no column {column}")
    return extract(table[:, 0], table[:, column], freq, periods, start, reference)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--column", type=int, default=1)
    parser.add_argument("--start", type=float)
    parser.add_argument("--reference", type=float, default=0.0)
    parser.add_argument("--name", default="carrier")
    args = parser.parse_args(argv)
    try:
        found = extract_file(args.file, args.freq, args.periods, args.column, args.start, args.reference)
    except (OSError, ExtractError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    print(f"{args.name}_amplitude = {found.amplitude:.6e}")
    print(f"{args.name}_inphase = {found.inphase:.6e}")
    print(f"{args.name}_phase_deg = {found.phase_deg:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
