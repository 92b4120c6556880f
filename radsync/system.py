"""One transient of the whole read-out, for benches that run the trim procedure.

The Icarus co-simulation of the logic starts once per ngspice process, so a
trim search runs one ngspice per step. Each run is built from the sign-off
header and netlist of the corner, the analog top, the logic wrapper, the
tissue fixture and the stimulus below.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from radsync import readout

ROOT = Path(__file__).resolve().parent.parent
DESIGN_FILES = ["design/radsync_analog.spice", "design/logic_if.spice", "benches/fixtures/tissue.spice"]

# The carrier clock leads the carrier's zero crossings at the pins by this much
# (an interface requirement). It puts the phase trim's null near the middle of its
# 16 codes at tt: the delay line and the drivers, less the signal path's lag at 1 MHz.
LEAD = 18e-9

# reference resistor of the calibration set-up, ohm
RREF = 250.0

# Solver settings. The trapezoidal rule integrates the commutated current with a
# relative error of about (pi / 2N)^2 / 3 for N steps a half period: 50 ns steps
# read the 1 MHz gain 0.7% low, 80 steps a period leave about 0.05%. The
# convergence check (signoff sim --at tighten=1) takes reltol tenfold down and
# halves the largest step.
RELTOL = 1e-3
STEPS_PER_PERIOD = 80
LARGEST_STEP = 50e-9
# ngspice's own truncation-error factor, which it lowers to 1 once XSPICE devices
# are present; every run sets it back
TRTOL = 7


# The trim procedure finds the gain and phase codes once, at test, at this supply
# and temperature, and the system holds them over the specification's ranges.
TEST_VDD = 1.8
TEST_TEMP = 27.0


@dataclass(frozen=True)
class Conditions:
    vdd: float        # V
    temp: float       # C

    @property
    def label(self) -> str:
        """1v7_70c for 1.7 V and 70 C."""
        return f"{self.vdd:g}".replace(".", "v") + f"_{self.temp:g}c".replace("-", "m")


# the ends of the supply and temperature ranges, in the order of the held bits
CROSSINGS = (Conditions(1.7, 0.0), Conditions(1.7, 70.0), Conditions(1.9, 0.0), Conditions(1.9, 70.0))


# Reset falls at 100 ns, so the co-simulated logic sees an edge on rst_n (a reset
# low from time zero never triggers it), and is released at 2.25 us. The logic
# starts its first window on the first falling clock edge after the release.
RESET_RELEASE = 2.25e-6


def first_dump(fc: float) -> float:
    """Start of the first window's dump: the first falling clock edge after reset.

    The clock rises at whole periods from 1/fc on and is low before that.
    """
    edge = 1.5 / fc
    while edge < RESET_RELEASE:
        edge += 1.0 / fc
    return edge


def dump_start(fc: float, periods: int, window: int) -> float:
    return first_dump(fc) + window * (periods + 1) / fc


def excitation_for(fc: float, periods: int, first: int, last: int, amplitude: float, phase_deg: float):
    """Excite windows first..last: from the rising edge before the first dump to the one before the next."""
    return Excitation(amplitude, phase_deg, dump_start(fc, periods, first) - 0.5 / fc,
                      dump_start(fc, periods, last + 1) - 0.5 / fc)


class RunError(RuntimeError):
    """ngspice failed or gave no usable waveform."""


FIGURE = re.compile(r"^(\w+) = (\S+)$")


def printed(output: str, name: str) -> float:
    """The value that ngspice printed once as 'name = number'; fails when absent or garbled."""
    values = [match.group(2) for match in map(FIGURE.match, output.splitlines()) if match and match.group(1) == name]
    if len(values) != 1:
        raise RunError(f"ngspice printed {name} {len(values)} times, where once was expected")
    try:
        value = float(values[0])
    except ValueError:
        raise RunError(f"ngspice printed {name} as {values[0]!r}") from None
    if not math.isfinite(value):
        raise RunError(f"ngspice printed {name} as {values[0]!r}")
    return value


@dataclass
class Excitation:
    amplitude: float          # peak current of the bench source, A
    phase_deg: float          # against the carrier: 0 in phase, 90 quadrature
    start: float              # s, rounded to a carrier zero crossing
    stop: float


@dataclass
class Setup:
    name: str
    fc: float = 1e6
    lf: int = 0
    phase_code: int = 8
    gain_code: int = 4
    cal: int = 0
    stop: float = 100e-6
    excitations: list = field(default_factory=list)
    lead: float = LEAD
    trtol: int = TRTOL
    conditions: Conditions | None = None     # None: the run's own supply and temperature


def whole_number(value, name: str, low: int, high: int) -> int:
    """A setting given as a number or its text, which must be a whole number from low to high."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = None
    if number is None or not low <= number <= high or number != int(number):
        raise RunError(f"{name} is {value!r}, where a whole number from {low} to {high} was expected")
    return int(number)


def checked_tighten(value) -> int:
    """The convergence check's setting, 0 or 1."""
    return whole_number(value, "tighten", 0, 1)


def phase_trial_trtol() -> int:
    """The phase trials' truncation-error factor: TRTOL, or 1 to 7 from --at phase_trtol=N."""
    return whole_number(os.environ.get("SIGNOFF_PHASE_TRTOL", str(TRTOL)), "phase_trtol", 1, TRTOL)


def held_crossings(mask=None) -> list[Conditions]:
    """The crossings of a mask over CROSSINGS (bit 0 is the first): by default --at held=N, all four unless set."""
    if mask is None:
        mask = os.environ.get("SIGNOFF_HELD", "15")
    mask = whole_number(mask, "held", 1, 2 ** len(CROSSINGS) - 1)
    return [conditions for index, conditions in enumerate(CROSSINGS) if mask >> index & 1]


def tightened() -> int:
    """1 where the sign-off runs the convergence check (--at tighten=1), else 0."""
    return checked_tighten(os.environ.get("SIGNOFF_TIGHTEN", "0"))


def with_tightening(text: str, tighten: int) -> str:
    """The deck with .param tighten set last, just before its .end line."""
    tighten = checked_tighten(tighten)
    lines = text.rstrip("\n").splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise RunError("the deck does not end with a .end line")
    return "\n".join(lines[:-1] + [f".param tighten={tighten}", lines[-1]]) + "\n"


def run_conditions() -> Conditions:
    told = environment()
    try:
        return Conditions(float(told["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError):
        raise RunError("SIGNOFF_VDD and SIGNOFF_TEMP must be set to numbers: run this bench through signoff") from None


def at_test(conditions: Conditions) -> bool:
    return abs(conditions.vdd - TEST_VDD) < 1e-9 and abs(conditions.temp - TEST_TEMP) < 1e-9


def retargeted(header: str, conditions: Conditions) -> str:
    """The sign-off header with its temperature and supply set to these conditions.

    The header names each once, as '.temp T' and '.param vdd=V'.
    """
    lines = header.splitlines()
    found = {"temp": 0, "vdd": 0}
    for index, line in enumerate(lines):
        if re.match(r"^\.temp\s+\S+\s*$", line, re.I):
            lines[index] = f".temp {conditions.temp:g}"
            found["temp"] += 1
        elif re.match(r"^\.param\s+vdd\s*=\s*\S+\s*$", line, re.I):
            lines[index] = f".param vdd={conditions.vdd:g}"
            found["vdd"] += 1
    if found != {"temp": 1, "vdd": 1}:
        raise RunError(f"the header sets the temperature {found['temp']} and the supply {found['vdd']} times, "
                       "where once each was expected")
    return "\n".join(lines) + "\n"


def environment():
    needed = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if key not in os.environ:
            raise RunError(f"{key} is not set: run this bench through signoff")
        needed[key] = os.environ[key]
    return needed


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def deck(setup: Setup, vdd: float, header: str, netlist: str, tighten: int = 0) -> str:
    period = 1.0 / setup.fc
    lines = [f"radsyncdemod {setup.name}", f".include {header}", f".include {netlist}"]
    for name in DESIGN_FILES:
        text = (ROOT / name).read_text()
        lines.append(re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text))
    lines += [
        f".param vdd={vdd}",
        "Vdd vdd 0 {vdd}",
        "Vcm vcm 0 1.3",
        f"Xclock clk 0 carrier_clock freq={setup.fc} level={vdd}",
        f"Vrst rst_raw 0 pwl(0 {{vdd}} 100n {{vdd}} 102n 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 2e-9:.6g} {{vdd}})",
        "Rrst rst_raw rst_n 1k",
        f"Vcal cal_raw 0 {vdd * setup.cal}",
        "Rcal cal_raw cal 1k",
        f"Vlf lf_raw 0 {vdd * setup.lf}",
        "Rlf lf_raw lf 1k",
    ]
    for index, bit in enumerate(bits(setup.phase_code, 4)):
        lines += [f"Vph{3 - index} ph{3 - index}_raw 0 {vdd * bit}", f"Rph{3 - index} ph{3 - index}_raw ph{3 - index} 1k"]
    for index, bit in enumerate(bits(setup.gain_code, 3)):
        lines += [f"Vg{2 - index} g{2 - index}_raw 0 {vdd * bit}", f"Rg{2 - index} g{2 - index}_raw g{2 - index} 1k"]
    lines += [
        "Xfixture drive_a drive_b inp inn vcm tetrapolar_ref rref=" + f"{RREF}",
    ]
    for index, excitation in enumerate(setup.excitations):
        # gate the source at the carrier's own zero crossings
        start = round(excitation.start / period) * period + setup.lead
        stop = round(excitation.stop / period) * period + setup.lead
        lines.append(f"Xsource{index} drive_a drive_b carrier_source amp={excitation.amplitude} freq={setup.fc} "
                     f"lead={setup.lead} phase={excitation.phase_deg} ton={start} toff={stop}")
    lines += [
        "Xdut vdd 0 inp inn clk ph3 ph2 ph1 ph0 g2 g1 g0 lf int_en int_en2 dump strobe",
        "+ short code5 code4 code3 code2 code1 code0 vop von cmp clkd radsync_analog",
        "Xlogic vdd 0 clkd rst_n lf cal cmp int_en int_en2 dump strobe short",
        "+ code5 code4 code3 code2 code1 code0 eoc done logic_if",
        ".control",
        "set num_threads=1",
        "save v(inp) v(inn) v(vop) v(von) v(xdut.pk) v(dump) v(xdut.p1) v(xdut.p2)",
        f"set xtrtol={setup.trtol}",
        *transient(setup, tighten),
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {setup.name}.txt v(inp) v(inn) v(vop) v(von) v(xdut.pk) v(dump) v(xdut.p1) v(xdut.p2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transient(setup: Setup, tighten: int = 0) -> list[str]:
    """The control lines that set the tolerance and run the transient."""
    tighten = checked_tighten(tighten)
    step = min(LARGEST_STEP, 1.0 / setup.fc / 20)
    largest = min(LARGEST_STEP, 1.0 / setup.fc / STEPS_PER_PERIOD) / 2 ** tighten
    return [f"option reltol={RELTOL / 10 ** tighten:.3g}",
            f"tran {step:.4g} {setup.stop:.6g} 0 {largest:.4g}"]


def ngspice(folder: Path, name: str, text: str) -> str:
    """Write NAME.sp into folder, run it in batch mode, keep NAME.log; returns ngspice's output."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*fatal)", output, re.I):
        raise RunError(f"ngspice failed on {name}.sp; see {name}.log")
    return output


def on_corner(text: str, header: str, netlist: str, until: str | None = None, tighten: int = 0) -> str:
    """A deck with the corner's header and netlist included after its title line.

    With `until`, its control block ends at that line. The deck's tighten
    parameter is set last, as the sign-off sets it.
    """
    lines = text.splitlines()
    if until is not None:
        if until not in lines:
            raise RunError(f"the deck has no line '{until}'")
        lines = lines[:lines.index(until)] + [".endc", ".end"]
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    return with_tightening(text, tighten)


def run(setup: Setup) -> readout.Trace:
    told = environment()
    folder = Path(told["SIGNOFF_DIR"])
    vdd = float(told["SIGNOFF_VDD"])
    header = told["SIGNOFF_HEADER"]
    if setup.conditions is not None:
        vdd = setup.conditions.vdd
        header = str(folder / f"header_{setup.conditions.label}.spice")
        Path(header).write_text(retargeted(Path(told["SIGNOFF_HEADER"]).read_text(), setup.conditions))
    ngspice(folder, setup.name, deck(setup, vdd, header, told["SIGNOFF_NETLIST"], tightened()))
    periods = 4 if setup.lf else 16
    segments = [readout.Segment(RESET_RELEASE, setup.stop, setup.fc, periods)]
    return readout.trace(readout.read_table(folder / f"{setup.name}.txt"), vdd, segments)
