"""Plot of the integrator outputs and window timing from a main bench run."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from radsync import readout


def plot(source: Path, target: Path, vdd: float, start: float | None, stop: float | None) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = readout.read_table(source)
    time = readout.column(table, "time")
    keep = (time >= (start if start is not None else time[0])) & (time <= (stop if stop is not None else time[-1]))
    micro = time[keep] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(8, 6.5), sharex=True, height_ratios=[3, 1.2, 1.6])
    axes[0].plot(micro, readout.column(table, "v(vop)")[keep], label="vop")
    axes[0].plot(micro, readout.column(table, "v(von)")[keep], label="von")
    axes[0].set_ylabel("integrator outputs (V)")
    axes[0].legend(loc="upper left")
    pins = readout.column(table, "v(inp)") - readout.column(table, "v(inn)")
    axes[1].plot(micro, pins[keep] * 1e3, color="tab:green")
    axes[1].set_ylabel("pins (mV)")
    for offset, name in enumerate(["v(xdut.pk)", "v(dump)", "v(strobe)", "v(xdut.p1)"]):
        if name in table:
            axes[2].plot(micro, readout.column(table, name)[keep] / vdd + 1.2 * offset, label=name[2:-1])
    axes[2].set_yticks([])
    axes[2].set_ylabel("park, dump, strobe, p1")
    axes[2].set_xlabel("time (us)")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--start", type=float)
    parser.add_argument("--stop", type=float)
    args = parser.parse_args(argv)
    try:
        plot(Path(args.source), Path(args.target), args.vdd, args.start, args.stop)
    except (OSError, readout.ReadoutError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
