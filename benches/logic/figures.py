"""Verdicts and figures of the logic bench.

The cocotb bench judges each case with judge() and writes its cases and the reset
test's unknown outputs as JSON; the runner reads them back with read_cases() and
read_reset() and prints the two figures.
"""

from __future__ import annotations

import json
from dataclasses import asdict, dataclass
from pathlib import Path

# A residual that equals the bound (offset exactly on a code) may round a few
# ulps over it, so the bound gets one part in a billion of room.
BOUND_ROOM = 1e-9


class BenchError(RuntimeError):
    """A result that the bench cannot use: missing, garbled or incomplete."""


@dataclass
class Case:
    name: str
    passed: bool
    why: str = ""
    code: int | None = None
    expected: int | None = None
    residual: float | None = None
    bound: float | None = None


def judge(name: str, code: int | None, expected: int | None, residual: float | None = None,
          bound: float | None = None, problems=()) -> Case:
    reasons = list(problems)
    if code is None:
        reasons.append("no final code")
    elif expected is not None and code != expected:
        reasons.append(f"code {code}, expected {expected}")
    if bound is not None:
        if residual is None:
            reasons.append("no residual")
        elif abs(residual) > bound * (1.0 + BOUND_ROOM):
            reasons.append(f"residual {residual * 1e3:+.4f} mV beyond {bound * 1e3:.4f} mV")
    return Case(name, not reasons, "; ".join(reasons), code, expected, residual, bound)


def worst_residual(cases) -> Case | None:
    """The case whose residual takes the largest share of its bound."""
    judged = [case for case in cases if case.residual is not None and case.bound]
    if not judged:
        return None
    return max(judged, key=lambda case: abs(case.residual) / case.bound)


def unknown_outputs(samples) -> list[str]:
    """Output bits that were X or Z in any sample, each named once.

    A sample maps an output's name to its value string, MSB first.
    """
    unknown = set()
    for sample in samples:
        for name, value in sample.items():
            if len(value) == 1:
                if value not in "01":
                    unknown.add(name)
                continue
            for position, bit in enumerate(value):
                if bit not in "01":
                    unknown.add(f"{name}[{len(value) - 1 - position}]")
    return sorted(unknown)


# result files
def write_result(path, **content) -> None:
    Path(path).write_text(json.dumps({**content, "complete": True}, indent=1) + "\n")


def _read(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no result file {path}: the simulation did not finish")
    try:
        content = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is garbled: {error}") from error
    if not isinstance(content, dict) or content.get("complete") is not True:
        raise BenchError(f"{path} is incomplete")
    return content


def case_record(case: Case) -> dict:
    return asdict(case)


def read_cases(path) -> list[Case]:
    content = _read(path)
    records = content.get("cases")
    if not isinstance(records, list) or not records:
        raise BenchError(f"{path} holds no cases")
    try:
        cases = [Case(**record) for record in records]
    except TypeError as error:
        raise BenchError(f"{path} holds a garbled case: {error}") from error
    for case in cases:
        if not isinstance(case.passed, bool) or not case.name:
            raise BenchError(f"{path} holds a case without a name or a verdict")
    return cases


def read_reset(path) -> list[str]:
    content = _read(path)
    unknown, checks = content.get("unknown"), content.get("checks")
    if not isinstance(unknown, list) or not isinstance(checks, int) or checks <= 0:
        raise BenchError(f"{path} holds no reset checks")
    return unknown


def report(cases, unknown) -> list[str]:
    lines = []
    for case in cases:
        verdict = "pass" if case.passed else f"MISS: {case.why}"
        code = "--" if case.code is None else f"{case.code:2d}"
        lines.append(f"case {case.name:<50} code {code}  {verdict}")
    worst = worst_residual(cases)
    if worst is not None:
        lines.append(f"worst residual: {worst.residual * 1e3:+.4f} mV, "
                     f"{abs(worst.residual) / worst.bound:.2f} of its bound ({worst.name})")
    for name in unknown:
        lines.append(f"reset: {name} unknown")
    failed = sum(not case.passed for case in cases)
    lines.append(f"cases: {len(cases)} run, {failed} failed")
    lines.append(f"sign_cases_failed = {failed}")
    lines.append(f"reset_unknowns = {len(unknown)}")
    return lines
