"""The model's full sweeps and the datasheet's plots, from model bench runs at each corner.

Usage: python3 -m radsync.sweeps RUNS RECORDS PLOTS --run TEXT, where RUNS holds
CORNER/model_parameters.json and CORNER/model_figures.txt (the model bench's
printed figures) for each corner, and noise.txt (those of a noise bench run). RECORDS gets the CSV tables, PLOTS the PNG plots; every
table's first line names the run that made it.
"""

from __future__ import annotations

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from radsync import model, system

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
MODEL_FIGURES = ["model_gain", "transistor_gain", "gain_error_signed_pct"]
NOISE_FIGURES = ["noise_chopped_uv", "noise_dac_uv", "noise_sampled_uv", "input_noise_uv", "source_noise_uv"]


class SweepError(RuntimeError):
    """A run that the sweeps need is missing or unreadable."""


def write_table(path: Path, run: str, header: list, rows: list) -> None:
    with path.open("w", newline="") as handle:
        handle.write(f"# {run}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def sweeps(parameters: dict, figures: dict) -> dict:
    """Every table of the sweeps, keyed by file name."""
    tables = {}

    rows = []
    for corner, corner_parameters in parameters.items():
        percent, amplitudes, readings = model.nonlinearity_pct_fs(
            corner_parameters, 4, np.linspace(1e-3, model.FULL_SCALE, 39))
        slope, intercept = np.polyfit(amplitudes, readings, 1)
        for amplitude, value in zip(amplitudes, readings):
            deviation = 100.0 * (value - slope * amplitude - intercept) / (abs(slope) * model.FULL_SCALE)
            rows.append((corner, f"{amplitude * 1e3:.3f}", f"{value * 1e3:.5f}", f"{deviation:.6f}"))
    tables["linearity.csv"] = (["corner", "input_mv", "reading_mv", "deviation_pct_fs"], rows)

    rows = []
    for corner, corner_parameters in parameters.items():
        for code, skew, quadrature, error in model.phase_sweep(corner_parameters):
            rows.append((corner, code, f"{skew * 1e9:.3f}", f"{100 * quadrature:.4f}", f"{100 * error:.5f}"))
    tables["phase.csv"] = (["corner", "phase_code", "skew_ns", "quadrature_pct", "inphase_error_pct"], rows)

    rows = []
    for corner, corner_parameters in parameters.items():
        for code in range(8):
            rows.append((corner, code, f"{corner_parameters.cint[code] * 1e12:.4f}",
                         f"{model.linear_gain(corner_parameters, code):.4f}",
                         f"{model.linear_gain(corner_parameters, code, 1):.4f}"))
    tables["gain_codes.csv"] = (["corner", "gain_code", "cint_pf", "gain_1mhz", "gain_50khz"], rows)

    rows = []
    for corner, corner_parameters in parameters.items():
        printed = figures[corner]
        rows.append((corner, f"{printed['model_gain']:.5g}", f"{printed['transistor_gain']:.5g}",
                     f"{printed['gain_error_signed_pct']:.4g}", f"{corner_parameters.gm * 1e6:.4f}", f"{corner_parameters.gm_50khz * 1e6:.4f}",
                     f"{corner_parameters.dac_step[0] * 1e6:.2f}", f"{corner_parameters.comparator_offset * 1e3:.4f}",
                     f"{model.residual_offset_bound(corner_parameters, 0) * 1e6:.2f}",
                     f"{model.switch_charge_offset(corner_parameters, 0) * 1e6:.3f}",
                     f"{model.ktc_noise(corner_parameters) * 1e6:.3f}"))
    tables["terms.csv"] = (["corner", "model_gain", "transistor_gain", "gain_error_pct", "gm_us", "gm_50khz_us", "dac_step_uv", "comparator_offset_mv",
                            "residual_bound_uv", "switch_charge_offset_uv", "ktc_noise_uv"], rows)
    return tables


def printed_figures(path: Path, names: list) -> dict:
    if not path.is_file():
        raise SweepError(f"no run at {path}")
    text = path.read_text()
    try:
        return {name: system.printed(text, name) for name in names}
    except system.RunError as error:
        raise SweepError(f"{path}: {error}") from error


def plot(tables: dict, noise: dict, folder: Path) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def rows(name):
        header, body = tables[name]
        return [dict(zip(header, row)) for row in body]

    def by_corner(table, name, x, y, xlabel, ylabel, band=None, line=None, marker="o"):
        figure, axis = plt.subplots(figsize=(5.5, 3.6))
        for corner in CORNERS:
            points = [row for row in rows(table) if row["corner"] == corner]
            axis.plot([float(row[x]) for row in points], [float(row[y]) for row in points],
                      marker=marker, label=corner)
        if band is not None:
            axis.axhspan(*band, color="0.92", zorder=0)
        if line is not None:
            axis.axhline(line, color="0.5", linewidth=0.8)
        axis.set_xlabel(xlabel)
        axis.set_ylabel(ylabel)
        axis.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(folder / name, dpi=90)
        plt.close(figure)

    by_corner("gain_codes.csv", "gain_codes.png", "gain_code", "gain_1mhz", "gain code",
              "conversion gain, 1 MHz (V/V)", band=(32, 48), line=40)
    by_corner("phase.csv", "phase_codes.png", "phase_code", "quadrature_pct", "phase code",
              "quadrature response (% of in-phase)", band=(-2, 2), line=0)
    by_corner("linearity.csv", "linearity.png", "input_mv", "deviation_pct_fs",
              "in-phase input amplitude (mV)", "deviation from best line (% FS)", marker=None)

    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    names = ["noise_chopped_uv", "noise_dac_uv", "noise_sampled_uv", "input_noise_uv", "source_noise_uv"]
    labels = ["gm, bias,\ncommutator", "DAC and\nits bias", "OTA and\nkT/C", "total", "source\n(apart)"]
    axis.bar(labels, [noise[name] for name in names], color=["tab:blue"] * 3 + ["tab:red", "0.6"])
    axis.axhline(15, color="0.5", linewidth=0.8)
    axis.set_ylabel("input-referred noise (uVrms)")
    figure.tight_layout()
    figure.savefig(folder / "noise.png", dpi=90)
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path)
    parser.add_argument("records", type=Path)
    parser.add_argument("plots", type=Path)
    parser.add_argument("--run", required=True, help="what made the runs, written atop each table")
    arguments = parser.parse_args(argv)
    try:
        parameters = {corner: model.load(arguments.runs / corner / "model_parameters.json") for corner in CORNERS}
        figures = {corner: printed_figures(arguments.runs / corner / "model_figures.txt", MODEL_FIGURES)
                   for corner in CORNERS}
        noise = printed_figures(arguments.runs / "noise.txt", NOISE_FIGURES)
    except (model.ModelError, SweepError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    tables = sweeps(parameters, figures)
    arguments.records.mkdir(parents=True, exist_ok=True)
    for name, (header, body) in tables.items():
        write_table(arguments.records / name, arguments.run, header, body)
    write_table(arguments.records / "noise_tt.csv", arguments.run, ["figure", "uv"],
                [(name, f"{value:.4g}") for name, value in noise.items()])
    arguments.plots.mkdir(parents=True, exist_ok=True)
    plot(tables, noise, arguments.plots)
    for name, (header, body) in tables.items():
        print(f"sweeps: {arguments.records / name}, {len(body)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
