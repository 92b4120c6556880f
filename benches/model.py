"""Model parameters of this corner from block simulations, and the model against one transistor reading.

Each deck runs on the sign-off's header and netlist of the corner. The
parameters go to model_parameters.json in the run folder, for `make sweeps`.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from radsync import model, system

DECKS = system.ROOT / "benches"

# CMFB capacitors of one side in design/ota.spice: a 0.2 pF sense and a 0.1 pF reference
CMFB_CAP = 0.3e-12

READING_CODE = 4


def read_transfer(path: Path):
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise system.RunError(f"no transfer curve in {path}: {error}") from error
    if table.ndim != 2 or table.shape[1] < 2 or table.shape[0] < 5:
        raise system.RunError(f"{path} holds no transfer curve")
    return table[:, 0].tolist(), table[:, 1].tolist()


def main():
    told = system.environment()
    folder = Path(told["SIGNOFF_DIR"])
    header, netlist = told["SIGNOFF_HEADER"], told["SIGNOFF_NETLIST"]

    tighten = system.tightened()

    def run(name, path, until=None):
        return system.ngspice(folder, name, system.on_corner(path.read_text(), header, netlist, until, tighten))

    # transconductor
    output = run("gm_transfer", DECKS / "model" / "gm_transfer.sp")
    transfer_v, transfer_a = read_transfer(folder / "transfer.txt")
    lag = system.printed(output, "lag")
    gm_50khz = system.printed(output, "gm50")

    # C_int of each code
    output = run("cint_codes", DECKS / "model" / "cint_codes.sp")
    cint = [system.printed(output, f"cint_code{code}") * 1e-12 for code in range(8)]

    # switch charge, DAC step and comparator offset from their block decks
    output = run("commutator", DECKS / "commutator_block.sp")
    charge = (system.printed(output, "q_mismatch_fall_fc") + system.printed(output, "q_mismatch_rise_fc")) / 4 * 1e-15
    output = run("dac", DECKS / "dac.sp")
    dac_step = [(system.printed(output, f"span_low_{name}_mv") + system.printed(output, f"span_high_{name}_mv"))
                / 63 * 1e-3 for name in ("1mhz", "50khz")]
    # Only the offset search: with no mismatch the decision-time measure at vd = 0
    # finds no decision at ss_hot.
    output = run("comparator", DECKS / "comparator.sp", until="* supply current per decision, scaled to a 1 MHz strobe")
    comparator_offset = system.printed(output, "offset_mv") * 1e-3

    # clock path of every phase code
    output = run("clock_path", DECKS / "model" / "clock_path.sp")
    clock_delay = [system.printed(output, f"clock_delay_ns_code{code}") * 1e-9 for code in range(16)]

    parameters = model.Parameters(
        corner=os.environ.get("SIGNOFF_CORNER", "unknown"), temp_c=float(os.environ.get("SIGNOFF_TEMP", "27")),
        transfer_v=transfer_v, transfer_a=transfer_a, gm_50khz=gm_50khz, cint=cint,
        charge_per_edge=charge, dac_step=dac_step, comparator_offset=comparator_offset,
        clock_delay=clock_delay, lead=system.LEAD, cmfb_cap=CMFB_CAP, signal_lag=lag,
        notes={"written_by": "benches/model.py", "seed": os.environ.get("SIGNOFF_SEED", "none")})
    model.save(parameters, folder / "model_parameters.json")

    # transistor reading
    output = run("reading", DECKS / "model" / "reading.sp")
    measured = system.printed(output, "reading_gain")
    amplitude = system.printed(output, "reading_amplitude")
    reading_skew = system.printed(output, "reading_skew_ns") * 1e-9 - lag
    predicted = model.gain(parameters, amplitude, READING_CODE, reading_skew)
    nonlinearity, _, _ = model.nonlinearity_pct_fs(parameters, READING_CODE)

    print(f"gm_us = {parameters.gm * 1e6:.5g}")
    print(f"gm_50khz_us = {gm_50khz * 1e6:.5g}")
    print(f"signal_lag_ns = {lag * 1e9:.4g}")
    print(f"cint_code4_pf = {cint[READING_CODE] * 1e12:.5g}")
    print(f"dac_step_uv = {dac_step[0] * 1e6:.4g}")
    print(f"comparator_offset_mv = {comparator_offset * 1e3:.4g}")
    print(f"charge_per_edge_fc = {charge * 1e15:.4g}")
    print(f"switch_charge_offset_uv = {model.switch_charge_offset(parameters, 0) * 1e6:.4g}")
    print(f"ktc_noise_uv = {model.ktc_noise(parameters) * 1e6:.4g}")
    print(f"residual_bound_uv = {model.residual_offset_bound(parameters, 0) * 1e6:.4g}")
    print(f"model_gain = {predicted:.5g}")
    print(f"transistor_gain = {measured:.5g}")
    print(f"gain_error_signed_pct = {100.0 * (predicted - measured) / measured:.4g}")
    print(f"gain_error_pct = {100.0 * abs(predicted - measured) / measured:.4g}")
    print(f"nonlinearity_pct_fs = {nonlinearity:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
