"""Mean and sigma of a bench's printed figures over its runs of a sign-off.

The sign-off tool prints each figure's smallest and largest value and its sigma
over the samples, not its mean. A post script sees one sample only, so the mean
is taken here from the logs that the runs left.
"""

from __future__ import annotations

import statistics
import sys
from pathlib import Path

from radsync.system import FIGURE

LOGS = ("run.log", "post.log", "command.log")


class SpreadError(ValueError):
    """The runs cannot be read, or a figure is missing from one of them."""


def printed(folder: Path) -> dict:
    """The figures that one run printed, the last value of each name."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise SpreadError(f"{folder} holds no log")
    values = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.rstrip())
            if not match:
                continue
            name, text = match.groups()
            try:
                values[name] = float(text)
            except ValueError:
                raise SpreadError(f"{log}: {name} = {text} is not a number") from None
    return values


def spread(bench: Path, names) -> dict:
    """Mean, sigma and the number of runs of each named figure over a bench's run folders."""
    if not bench.is_dir():
        raise SpreadError(f"no bench folder at {bench}")
    runs = sorted(path for path in bench.iterdir() if path.is_dir())
    if len(runs) < 2:
        raise SpreadError(f"{bench} holds {len(runs)} run, and a sigma needs two")
    found = {name: [] for name in names}
    for run in runs:
        values = printed(run)
        for name in names:
            if name not in values:
                raise SpreadError(f"{run} printed no {name}")
            found[name].append(values[name])
    return {name: (statistics.fmean(numbers), statistics.stdev(numbers), len(numbers))
            for name, numbers in found.items()}


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m radsync.spread BUILD/signoff/NAME/spec/BENCH FIGURE [FIGURE ...]", file=sys.stderr)
        return 2
    try:
        result = spread(Path(argv[1]), argv[2:])
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':<24} {'runs':>5} {'mean':>12} {'sigma':>12}")
    for name, (mean, sigma, runs) in result.items():
        print(f"{name:<24} {runs:>5} {mean:>12.5g} {sigma:>12.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
