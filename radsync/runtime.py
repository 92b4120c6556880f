"""Run time of each bench of a sign-off run, summed over its corners and samples.

Every run is one single-threaded ngspice (or one command bench that starts them
one after another), so its run time is its CPU time on a core of its own. A run
lasts from its command file (run.log.cmd or command.log.cmd) to the newest file
it left.
"""

from __future__ import annotations

import sys
from pathlib import Path

COMMANDS = ("run.log.cmd", "command.log.cmd")


class FolderError(ValueError):
    """The run folders cannot be read."""


def run_seconds(folder: Path) -> float:
    starts = [folder / name for name in COMMANDS if (folder / name).is_file()]
    if not starts:
        raise FolderError(f"{folder} holds no command file")
    start = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return end - start


def bench_seconds(spec: Path) -> dict:
    """Seconds of every bench under a sign-off run's spec folder, summed over its runs."""
    if not spec.is_dir():
        raise FolderError(f"no spec folder at {spec}")
    totals = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise FolderError(f"{bench} holds no run")
        totals[bench.name] = sum(run_seconds(run) for run in runs), len(runs)
    if not totals:
        raise FolderError(f"{spec} holds no bench")
    return totals


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m radsync.runtime BUILD/signoff/NAME/spec", file=sys.stderr)
        return 2
    totals = bench_seconds(Path(argv[1]))
    print(f"{'bench':<20} {'runs':>5} {'minutes':>9}")
    for name, (seconds, runs) in sorted(totals.items(), key=lambda item: -item[1][0]):
        print(f"{name:<20} {runs:>5} {seconds / 60:>9.1f}")
    print(f"{'all':<20} {sum(runs for _, runs in totals.values()):>5} "
          f"{sum(seconds for seconds, _ in totals.values()) / 60:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
