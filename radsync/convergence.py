"""Convergence of the transient figures: each bench's own solver settings against tighter ones.

`make convergence` runs every bench of RUNS at each corner of CORNERS twice
with `signoff sim`: with the bench's own settings (--at tighten=0) and with
reltol ten times tighter and the largest step halved (--at tighten=1). A figure
that a locked row judges counts as converged where the second run moves it by
less than a tenth of the tightest of those rows' limits at that corner: a tenth
of a lone bound, or of half the width of a two-sided one. This module reads the
runs, compares them and writes the table of doc/convergence.rst.
"""

from __future__ import annotations

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# each run's label and bench: the quadrature bench also runs with its phase trials at
# trtol 1 (--at phase_trtol=1), the setting that converges its figure
RUNS = (("main", "main"), ("gain", "gain"), ("quadrature", "quadrature"), ("quadrature_trtol1", "quadrature"),
        ("offset", "offset"), ("model", "model"))
CORNERS = ("tt", "ss_hot")
# tighten: the bench's own settings, then reltol / 10 and the largest step / 2
SETTINGS = (0, 1)

# Figures shown beside the judged ones, with no limit of their own
SHOWN = {
    "main": ("calibration_gain", "tissue1_error_pct", "tissue2_error_pct", "gain_code", "phase_code"),
    "gain": ("gain_untrimmed_1mhz", "gain_code"),
    "quadrature": ("gain_code", "phase_code"),
    "offset": ("code_1mhz", "code_50khz", "untrimmed_uv"),
    "model": ("transistor_gain", "model_gain"),
}

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CPU = re.compile(r"^cpu_seconds = (\S+) (\S+)$")
# what a run prints its figures into: a command bench's output, or a deck's post script
LOGS = ("command.log", "post.log")


class ConvergenceError(ValueError):
    """The runs cannot be read or compared."""


@dataclass(frozen=True)
class Bound:
    row: str
    allowed: float        # the largest move that counts as converged
    text: str             # the row's limit as written


def run_figures(folder: Path) -> dict:
    """The figures that one run printed as 'name = number'."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise ConvergenceError(f"{folder} holds neither {' nor '.join(LOGS)}")
    figures = {}
    for log in logs:
        for line in log.read_text().splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            name, value = match.groups()
            try:
                value = float(value)
            except ValueError:
                raise ConvergenceError(f"{log}: {name} is printed as {value!r}") from None
            if name in figures and figures[name] != value:
                raise ConvergenceError(f"{log}: {name} is printed twice, as {figures[name]} and {value}")
            figures[name] = value
    return figures


def read_figures(folder: Path, bench: str) -> dict:
    """Figures of every run of one bench under a `signoff sim` output folder, by run.

    A run is named by its folder less the tighten setting: "tt", or "tt_sample_2".
    """
    runs_folder = folder / "spec" / bench
    if not runs_folder.is_dir():
        raise ConvergenceError(f"no runs of {bench} under {folder}")
    runs = {}
    for run in sorted(path for path in runs_folder.iterdir() if path.is_dir()):
        name = re.sub(r"_(tighten|phase_trtol)_[0-9.]+", "", run.name)
        runs[name] = run_figures(run)
    if not runs:
        raise ConvergenceError(f"{runs_folder} holds no run")
    return runs


def read_cpu(path: Path) -> float:
    """User plus system seconds that /usr/bin/time wrote for one `signoff sim`."""
    if not path.is_file():
        raise ConvergenceError(f"no CPU time at {path}")
    for line in path.read_text().splitlines():
        match = CPU.match(line.strip())
        if match:
            try:
                return float(match.group(1)) + float(match.group(2))
            except ValueError:
                break
    raise ConvergenceError(f"{path} holds no line 'cpu_seconds = USER SYSTEM'")


def bounds(limits: dict, bench: str, corner: str) -> dict:
    """The tightest allowed move of each figure of this bench that a row judges at this corner."""
    found = {}
    for row in limits.get("spec", []):
        prefix, _, figure = row["figure"].partition(".")
        if prefix != bench or ("corners" in row and corner not in row["corners"]):
            continue
        low, high = row.get("min"), row.get("max")
        if low is not None and high is not None:
            allowed, text = (high - low) / 20, f"{low:g} to {high:g}"
        elif high is not None:
            allowed, text = abs(high) / 10, f"at most {high:g}"
        elif low is not None:
            allowed, text = abs(low) / 10, f"at least {low:g}"
        else:
            continue
        if figure not in found or allowed < found[figure].allowed:
            found[figure] = Bound(row["name"], allowed, text)
    return found


@dataclass(frozen=True)
class Line:
    bench: str
    corner: str
    run: str
    figure: str
    own: float
    tight: float
    bound: Bound | None

    @property
    def move(self) -> float:
        return abs(self.tight - self.own)

    @property
    def converged(self) -> bool | None:
        return None if self.bound is None else self.move < self.bound.allowed


def compare(own: dict, tight: dict, judged: dict, shown=()) -> list:
    """Lines of one bench and corner: every judged figure of every run, then the shown ones."""
    if set(own) != set(tight):
        raise ConvergenceError(f"the two settings ran different runs: {sorted(own)} and {sorted(tight)}")
    lines = []
    for run in sorted(own):
        for figure in list(judged) + [name for name in shown if name not in judged]:
            missing = [side for side, runs in (("own", own), ("tightened", tight)) if figure not in runs[run]]
            if missing and figure in judged:
                raise ConvergenceError(f"run {run} printed no {figure} with the {missing[0]} settings")
            if missing:
                continue
            lines.append(Line("", "", run, figure, own[run][figure], tight[run][figure], judged.get(figure)))
    return lines


def collect(folder: Path, limits: dict):
    """Every line and the CPU seconds of every run under folder (BENCH-CORNER-TIGHTEN)."""
    lines, cpu = [], {}
    for label, bench in RUNS:
        for corner in CORNERS:
            runs = {}
            for tighten in SETTINGS:
                run = folder / f"{label}-{corner}-{tighten}"
                runs[tighten] = read_figures(run / "sim", bench)
                cpu[label, corner, tighten] = read_cpu(run / "time.txt")
            judged = bounds(limits, bench, corner)
            if not judged:
                raise ConvergenceError(f"no row judges a figure of {bench} at {corner}")
            for line in compare(runs[0], runs[1], judged, SHOWN.get(bench, ())):
                lines.append(Line(label, corner, line.run, line.figure, line.own, line.tight, line.bound))
    return lines, cpu


def number(value: float) -> str:
    return f"{value:.5g}"


def place(run: str) -> str:
    return run.replace("_sample_", ", sample ")


def list_table(headers) -> list:
    """The opening lines of an RST list-table with these column headers."""
    return [".. list-table::", "   :header-rows: 1", "", f"   * - {headers[0]}"] + [f"     - {name}" for name in headers[1:]]


def table(lines, cpu, run: str) -> str:
    out = [
        ".. Generated by radsync/convergence.py (make convergence); do not edit.",
        "",
        "Convergence of the transient figures",
        "====================================",
        "",
        f"Every figure below comes from {run}. Each bench ran at tt and ss_hot with its own solver",
        "settings and again with reltol ten times tighter and the largest step halved",
        "(``signoff sim --at tighten=1``). A figure that a locked row judges is converged where",
        "the move is under a tenth of that row's limit (of half the width of a two-sided limit),",
        "taking the tightest row at the corner. The other figures are shown for reference.",
        "The offset bench ran two mismatch samples, the other benches none. quadrature_trtol1",
        "is the quadrature bench with its phase trials at trtol 1 (``--at phase_trtol=1``);",
        "the sign-off runs them at 7.",
        "",
        *list_table(["Bench", "Corner", "Figure", "Own settings", "Tightened", "Move", "Allowed (row)", "Converged"]),
    ]
    for line in lines:
        where = place(line.run)
        allowed = "" if line.bound is None else f"{number(line.bound.allowed)} ({line.bound.row}, {line.bound.text})"
        verdict = "shown" if line.converged is None else ("yes" if line.converged else "NO")
        out += [f"   * - {line.bench}", f"     - {where}", f"     - {line.figure}", f"     - {number(line.own)}",
                f"     - {number(line.tight)}", f"     - {number(line.move)}", f"     - {allowed}",
                f"     - {verdict}"]
    failed = [line for line in lines if line.converged is False]
    if failed:
        out += ["", "Figures that moved by a tenth of their limit or more, with the shown figures of the same run:", ""]
    for line in failed:
        others = [other for other in lines if (other.bench, other.run) == (line.bench, line.run)
                  and other.bound is None and other.move > 0]
        moved = "; ".join(f"{other.figure} {number(other.own)} to {number(other.tight)}" for other in others)
        out.append(f"- {line.bench}, {place(line.run)}: {line.figure} "
                   f"{number(line.own)} to {number(line.tight)}" + (f" ({moved})" if moved else ""))
    out += [
        "",
        "CPU time of each ``signoff sim`` (user and system, the bench's ngspice runs included; the",
        "offset bench's two samples together). The runs shared the 8 cores with up to eighteen",
        "others, so the times compare only roughly:",
        "",
        *list_table(["Bench", "Corner", "Own settings (min)", "Tightened (min)"]),
    ]
    for label, _ in RUNS:
        for corner in CORNERS:
            out += [f"   * - {label}", f"     - {corner}", f"     - {cpu[label, corner, 0] / 60:.1f}",
                    f"     - {cpu[label, corner, 1] / 60:.1f}"]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("limits", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--run", required=True, help="what made the runs, for the table's text")
    args = parser.parse_args(argv)
    try:
        limits = tomllib.loads(args.limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConvergenceError(f"cannot read the limits at {args.limits}: {error}") from None
    lines, cpu = collect(args.folder, limits)
    args.out.write_text(table(lines, cpu, args.run))
    failed = [line for line in lines if line.converged is False]
    for line in failed:
        print(f"not converged: {line.bench} {line.run} {line.figure} moved {number(line.move)}, "
              f"allowed {number(line.bound.allowed)} ({line.bound.row})", file=sys.stderr)
    print(f"wrote {args.out}: {len(lines)} figures, {len(failed)} not converged")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
