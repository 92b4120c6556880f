"""Behavioural model of the read-out, with the block parameters of one corner.

The parameters come from block simulations (benches/model.py) and are kept as
JSON. Every reading is the differential output vop - von at the end of a window,
and every input figure is referred to the pins.
"""

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

FC = {0: 1e6, 1: 50e3}
PERIODS = {0: 16, 1: 4}
MIDSCALE = 32
FULL_SCALE = 20e-3


class ModelError(ValueError):
    """A parameter set that the model cannot use."""


@dataclass
class Parameters:
    corner: str
    temp_c: float
    # transconductor DC transfer, 1 MHz range: differential input (V) and the
    # current into each side (A), (i_p - i_n) / 2
    transfer_v: list
    transfer_a: list
    gm_50khz: float                 # S per side, 50 kHz range, small signal
    cint: list                      # F per side, gain codes 0 to 7
    charge_per_edge: float          # C, differential charge (q_p - q_n) / 2 per commutation edge
    dac_step: list                  # V at the pins per DAC code, 1 MHz and 50 kHz range
    comparator_offset: float        # V at the comparator's inputs
    clock_delay: list               # s, clk to the commutation edges, phase codes 0 to 15
    lead: float                     # s, the carrier clock's lead on the carrier at the pins
    cmfb_cap: float                 # F per side, CMFB sense and reference capacitors
    notes: dict = field(default_factory=dict)
    signal_lag: float = 0.0         # s, lag of the transconductor's output current at 1 MHz

    @property
    def gm(self) -> float:
        """Small-signal Gm per side at zero input, 1 MHz range."""
        return float(np.interp(0.0, self.transfer_v, np.gradient(self.transfer_a, self.transfer_v)))

    def gm_of(self, lf: int) -> float:
        return self.gm if lf == 0 else self.gm_50khz


def load(path) -> Parameters:
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model parameters at {path}")
    try:
        raw = json.loads(path.read_text())
        parameters = Parameters(**raw)
    except (json.JSONDecodeError, TypeError) as error:
        raise ModelError(f"{path} is not a model parameter file: {error}") from error
    check(parameters)
    return parameters


def save(parameters: Parameters, path) -> None:
    check(parameters)
    Path(path).write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def check(parameters: Parameters) -> None:
    if len(parameters.transfer_v) != len(parameters.transfer_a) or len(parameters.transfer_v) < 5:
        raise ModelError("the transfer curve needs five or more points of equal-length lists")
    if np.any(np.diff(parameters.transfer_v) <= 0):
        raise ModelError("the transfer curve's inputs must rise")
    if len(parameters.cint) != 8 or min(parameters.cint) <= 0:
        raise ModelError("C_int needs eight positive values, one a gain code")
    if len(parameters.dac_step) != 2 or min(parameters.dac_step) <= 0:
        raise ModelError("the DAC step needs a positive value for each range")
    if len(parameters.clock_delay) != 16:
        raise ModelError("the clock delay needs sixteen values, one a phase code")
    for name in ("gm_50khz", "cmfb_cap"):
        if not getattr(parameters, name) > 0:
            raise ModelError(f"{name} must be positive")
    if not parameters.gm > 0:
        raise ModelError("the transfer curve has no positive slope at zero input")


# conversion gain: (4/pi) Gm n / (fc C_int)
def linear_gain(parameters: Parameters, gain_code: int, lf: int = 0) -> float:
    return 4.0 / math.pi * parameters.gm_of(lf) * PERIODS[lf] / (FC[lf] * parameters.cint[gain_code])


# in-phase reading of a sine through the DC transfer, commutated over n periods:
# V = (2 n / C_int) integral over one period of i(A sin wt) sgn(sin wt) dt
def reading(parameters: Parameters, amplitude: float, gain_code: int, skew: float = 0.0,
            points: int = 2048) -> float:
    fc, periods = FC[0], PERIODS[0]
    theta = (np.arange(points) + 0.5) * 2.0 * math.pi / points
    current = np.interp(amplitude * np.sin(theta + 2.0 * math.pi * fc * skew),
                        parameters.transfer_v, parameters.transfer_a, left=np.nan, right=np.nan)
    if np.any(np.isnan(current)):
        raise ModelError(f"an amplitude of {amplitude} V runs off the transfer curve")
    charge_per_period = np.mean(current * np.sign(np.sin(theta))) / fc
    return 2.0 * periods * charge_per_period / parameters.cint[gain_code]


def gain(parameters: Parameters, amplitude: float, gain_code: int, skew: float = 0.0) -> float:
    return reading(parameters, amplitude, gain_code, skew) / amplitude


# nonlinearity: largest distance from the best straight line, share of full scale
def nonlinearity_pct_fs(parameters: Parameters, gain_code: int,
                        amplitudes=None) -> tuple[float, np.ndarray, np.ndarray]:
    if amplitudes is None:
        amplitudes = np.linspace(1e-3, FULL_SCALE, 20)
    amplitudes = np.asarray(amplitudes, dtype=float)
    readings = np.array([reading(parameters, value, gain_code) for value in amplitudes])
    slope, intercept = np.polyfit(amplitudes, readings, 1)
    residual = readings - (slope * amplitudes + intercept)
    full_scale = abs(slope) * FULL_SCALE
    return 100.0 * float(np.max(np.abs(residual))) / full_scale, amplitudes, readings


# skew error of the in-phase reading, equation 6(18) of
# "A modulator realised in NMOS technology for a BPSK demodulator" (1988):
# ((n + 1) / n) (1 - cos(2 pi fc delta))
def skew_error(fc: float, periods: int, skew: float) -> float:
    return (periods + 1) / periods * (1.0 - math.cos(2.0 * math.pi * fc * skew))


# quadrature leakage of a skew delta: sin(2 pi fc delta)
def quadrature_leakage(fc: float, skew: float) -> float:
    return math.sin(2.0 * math.pi * fc * skew)


def skew(parameters: Parameters, phase_code: int) -> float:
    """Commutation edges against the carrier's zero crossings at the pins.

    Positive when the commutation lags the signal current that it switches.
    """
    return parameters.clock_delay[phase_code] - parameters.lead - parameters.signal_lag


def phase_sweep(parameters: Parameters):
    """Quadrature (share of in-phase) and in-phase error of every phase code, 1 MHz."""
    rows = []
    for code in range(16):
        delta = skew(parameters, code)
        rows.append((code, delta, quadrature_leakage(FC[0], delta), skew_error(FC[0], PERIODS[0], delta)))
    return rows


# offset-trim DAC, referred to the pins: (code - 32) steps
def dac_offset(parameters: Parameters, code: int, lf: int) -> float:
    if not 0 <= code <= 63:
        raise ModelError(f"DAC code {code} is outside 0 to 63")
    return (code - MIDSCALE) * parameters.dac_step[lf]


def window_decision(parameters: Parameters, offset: float, dac: float, lf: int,
                    gain_code: int = 4) -> int:
    """cmp after a window with the input shorted and the DAC at `dac` (V at the pins).

    The output is G (offset - DAC), and the comparator adds its own offset.
    """
    return int(linear_gain(parameters, gain_code, lf) * (offset - dac) + parameters.comparator_offset > 0.0)


def comparator_decision(parameters: Parameters, offset: float, code: int, lf: int,
                        gain_code: int = 4) -> int:
    """cmp after a window at one code: 1 while the output is still positive."""
    return window_decision(parameters, offset, dac_offset(parameters, code, lf), lf, gain_code)


# start-up search: one bit a window from the MSB down, then a last window with half
# its periods at the code found and half at the next code up, whose sign picks the
# nearer of the two
def search(parameters: Parameters, offset: float, lf: int, gain_code: int = 4) -> tuple[int, float]:
    code = MIDSCALE
    for index in reversed(range(6)):
        keep = comparator_decision(parameters, offset, code, lf, gain_code)
        if not keep:
            code &= ~(1 << index)
        if index:
            code |= 1 << (index - 1)
    if code < 63:
        middle = (dac_offset(parameters, code, lf) + dac_offset(parameters, code + 1, lf)) / 2
        code += window_decision(parameters, offset, middle, lf, gain_code)
    return code, offset - dac_offset(parameters, code, lf)


def residual_offset_bound(parameters: Parameters, lf: int, gain_code: int = 4) -> float:
    """Largest residual that the search leaves: half a step and the comparator's offset."""
    return parameters.dac_step[lf] / 2 + abs(parameters.comparator_offset) / linear_gain(parameters, gain_code, lf)


# switch charge: the differential charge of every commutation edge lands on C_int;
# 2 n edges a window (32 at 1 MHz, 8 at 50 kHz), referred to the pins through G
def switch_charge_offset(parameters: Parameters, lf: int, gain_code: int = 4) -> float:
    edges = 2 * PERIODS[lf]
    output = 2.0 * edges * parameters.charge_per_edge / parameters.cint[gain_code]
    return output / linear_gain(parameters, gain_code, lf)


# kT/C of the dump on C_int and of the CMFB capacitors at the output, referred
# to the pins. The CMFB capacitors' share is counted as if all of it were
# differential, which errs high.
def ktc_noise(parameters: Parameters, lf: int = 0, gain_code: int = 4) -> float:
    kelvin = parameters.temp_c + 273.15
    output = math.sqrt(2.0 * BOLTZMANN * kelvin / parameters.cint[gain_code]
                       + 2.0 * BOLTZMANN * kelvin / parameters.cmfb_cap)
    return output / linear_gain(parameters, gain_code, lf)


def record(source, target, note: str) -> None:
    """Copy a model bench's parameter file, checked, with a note of where it came from."""
    parameters = load(source)
    parameters.notes = dict(parameters.notes, recorded=note)
    save(parameters, target)


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="record a model bench's parameter file")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--note", required=True)
    arguments = parser.parse_args()
    record(arguments.source, arguments.target, arguments.note)
