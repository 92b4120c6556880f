"""Input-referred noise of one reading, estimated from two .noise runs.

ngspice has no periodic noise analysis, so the figure is an estimate:

* Sources ahead of the commutator (gm, bias, commutator switches, and the
  source impedance apart) are chopped. Each one's output density is referred
  to the input by the signal transfer H(f) of the held circuit, and the
  reading sees their sum over the carrier and its odd harmonics with weights
  8/(pi^2 k^2). One reading then has sigma = (pi/2) e / sqrt(2 T).
* The DAC and its reference from the bias feed the virtual grounds after the
  commutator, so their noise is not chopped. Referred to the input by the same H(f), it is weighed by the
  window's sinc^2(pi f T) and integrated from F_LOW upwards:
  sigma = (pi/2) sqrt(integral of e^2 sinc^2).
* The OTA and the dump switches are taken from a second run in the dump
  state, where the OTA follows itself: their output noise, integrated from
  F_LOW, is what the hold samples once (kT/C included).

The sampled term is divided by the reading's gain G = 4 n |H(fc)|.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# lowest frequency weighed: a reading sequence of 100 ms
F_LOW = 10.0
# odd harmonics summed one by one; the rest take the last one's density
HARMONICS = 31


class NoiseError(ValueError):
    """The .noise output cannot give the figure."""


@dataclass(frozen=True)
class Spectra:
    frequency: np.ndarray
    columns: dict

    def device_names(self):
        names = [name for name in self.columns
                 if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"]
        # a device's parts (thermal, 1overf, id, ...) repeat its name with a suffix
        known = set(names)
        return [name for name in names if not any(
            name[:cut] in known for cut in range(len(name)) if name[cut] in "._" and cut > len("onoise"))]

    def group(self, prefixes):
        """Sum of the power densities of the devices under the given instances."""
        total = np.zeros_like(self.frequency)
        matched = 0
        for name in self.device_names():
            path = name[len("onoise_"):].split(".")
            if any(prefix in path for prefix in prefixes):
                total += self.columns[name] ** 2
                matched += 1
        if matched == 0:
            raise NoiseError(f"no noise source lies under {', '.join(prefixes)}")
        return total


def read_spectra(path) -> Spectra:
    """Read wrdata output written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no noise file at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path} holds fewer than two frequencies")
    names = lines[0].split()
    if not names or names[0] != "frequency":
        raise NoiseError(f"{path} does not start with a frequency header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names):
            raise NoiseError(f"{path}:{number}: {len(row)} values under {len(names)} names")
        rows.append(row)
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequencies must rise and every value must be finite")
    if np.any(table[:, 1:] < 0):
        raise NoiseError(f"{path}: a negative noise density (a fully-on thick-oxide switch?)")
    columns = {name: table[:, index] for index, name in enumerate(names) if index > 0}
    for needed in ("inoise_spectrum", "onoise_spectrum"):
        if needed not in columns:
            raise NoiseError(f"{path} has no {needed}")
    return Spectra(frequency=table[:, 0], columns=columns)


def loglog(frequency, values, at):
    """Interpolate a positive density on log axes."""
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise NoiseError(f"the sweep ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz) does not reach "
                         f"{at.min():.3g} to {at.max():.3g} Hz")
    floor = np.maximum(values, 1e-300)
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(floor)))


def transfer_squared(spectra: Spectra):
    """|H(f)|^2 from the input to the output, as ngspice refers it."""
    return (spectra.columns["onoise_spectrum"] / spectra.columns["inoise_spectrum"]) ** 2


def chopped_sigma(spectra: Spectra, power, fc, periods):
    """sigma of one reading, input-referred, for sources ahead of the commutator."""
    referred = power / transfer_squared(spectra)
    harmonics = np.arange(1, HARMONICS + 1, 2)
    weights = 8.0 / (math.pi ** 2 * harmonics ** 2)
    densities = loglog(spectra.frequency, referred, harmonics * fc)
    effective = float(np.sum(weights * densities) + (1.0 - weights.sum()) * densities[-1])
    window = periods / fc
    return (math.pi / 2.0) * math.sqrt(effective) / math.sqrt(2.0 * window)


def reading_gain(spectra: Spectra, fc, periods):
    return 4.0 * periods * math.sqrt(float(loglog(spectra.frequency, transfer_squared(spectra), [fc])[0]))


def baseband_sigma(spectra: Spectra, power, fc, periods, f_low=F_LOW):
    """sigma of one reading, input-referred, for a current after the commutator.

    The source enters where the signal current does, so power / |H|^2 is its
    input-referred density whatever the held integrator does at low frequency.
    The window weighs it by sinc^2(pi f T) and nothing chops it.
    """
    window = periods / fc
    high = spectra.frequency[-1]
    step = 1.0 / (64.0 * window)
    grid = np.arange(max(f_low, spectra.frequency[0]), high, step)
    if grid.size < 2:
        raise NoiseError("the sweep is too short for the window weight")
    referred = loglog(spectra.frequency, power / transfer_squared(spectra), grid)
    weight = np.sinc(grid * window) ** 2
    return (math.pi / 2.0) * math.sqrt(float(np.trapezoid(referred * weight, grid)))


def sampled_sigma(spectra: Spectra, power, f_low=F_LOW):
    """sigma, output-referred, of noise that the hold samples once."""
    grid = np.geomspace(max(f_low, spectra.frequency[0]), spectra.frequency[-1], 4000)
    return math.sqrt(float(np.trapezoid(loglog(spectra.frequency, power, grid), grid)))


# The bias feeds the gm tails, where its noise is chopped, and the DAC reference,
# where it is not; its devices are counted in both groups, a small overestimate.
GROUPS = {
    "chopped": ["xgm", "xbias", "xcomm"],
    "source": ["xfixture"],
    "dac": ["xdac", "xbias"],
    "sampled": ["xota", "xcap"],
}


def estimate(integrating: Spectra, dumping: Spectra, fc, periods):
    gain = reading_gain(integrating, fc, periods)
    chopped = chopped_sigma(integrating, integrating.group(GROUPS["chopped"]), fc, periods)
    source = chopped_sigma(integrating, integrating.group(GROUPS["source"]), fc, periods)
    dac = baseband_sigma(integrating, integrating.group(GROUPS["dac"]), fc, periods)
    sampled = sampled_sigma(dumping, dumping.group(GROUPS["sampled"])) / gain
    total = math.sqrt(chopped ** 2 + dac ** 2 + sampled ** 2)
    return {
        "input_noise_uv": total * 1e6,
        "source_noise_uv": source * 1e6,
        "noise_chopped_uv": chopped * 1e6,
        "noise_dac_uv": dac * 1e6,
        "noise_sampled_uv": sampled * 1e6,
        "noise_gain": gain,
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="input-referred noise of one reading")
    parser.add_argument("integrating", help="wrdata of the .noise run with the commutator held in one phase")
    parser.add_argument("dumping", help="wrdata of the .noise run in the dump state")
    parser.add_argument("--fc", type=float, default=1e6)
    parser.add_argument("--periods", type=int, default=16)
    args = parser.parse_args(argv)
    try:
        figures = estimate(read_spectra(args.integrating), read_spectra(args.dumping), args.fc, args.periods)
    except (OSError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
