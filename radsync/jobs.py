"""How many ngspice runs the sign-off starts at a time on this machine.

A whole-circuit transient is bound by memory traffic, and machines of this
project's kind differ, from one machine to another and on one machine from
hour to hour: four 22 us cuts of the main deck side by side took 15 s each and
eight took 85 s on one (four at a time finished 2.5 times the work); on another,
four took 23.5 s and eight 32.4 s (eight finished 1.45 times the work), and an
hour later the probe below took 15.7 s each four at a time and 16.1 s eight at a
time. So the count is measured here, just before the sign-off, rather than fixed.

The probe is the main deck itself, cut to its first 16 us, on the kit's typical
models with per-device mismatch (as every sign-off transient has) and the kit's
standard cells, simulated by four copies side by side and then by one copy on
every core; it takes about 40 s. (A ring of 900 kit transistors slowed by 14%
from four to eight copies where the main deck slowed by 38%: the probe has to be
the real circuit.) Each run reports its own analysis time; the work done per
second is copies over the mean analysis time. All cores are used where that is
at least GAIN times the rate of four, else four. Nothing here changes what a
simulation computes: every run is one thread with fixed seeds, so only the wall
time of the sign-off depends on the answer.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

FOUR = 4
GAIN = 1.15
STOP = "16u"
ROOT = Path(__file__).resolve().parent.parent
# the kit's typical corner with mismatch, file by file as the sign-off's header has it
MODEL_FILES = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
               "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
               "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
               "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
               "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
               "rescap/res_typical__cap_typical__lin.spice"]
DESIGN = ["bias", "gm", "commutator", "drivers", "delay", "ota", "intcap", "dac", "comparator"]


def probe_deck(pdk_root: str, root: Path = ROOT) -> str:
    """benches/main.sp up to its control block, on the kit's tt_mm models, run to STOP."""
    kit = f"{pdk_root}/sky130A"
    models = f"{kit}/libs.tech/combined"
    lines = ["probe: the main deck's first microseconds",
             ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {models}/{name}" for name in MODEL_FILES]
    lines += [f".include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
              ".option seed=1", ".temp 27", ".param vdd=1.8"]
    # the kit's transistors are subcircuits: each M line becomes an X line, as the
    # sign-off's netlists have it
    for name in DESIGN:
        for line in (root / "design" / f"{name}.spice").read_text().splitlines():
            lines.append("X" + line if line[:1] in ("m", "M") else line)
    main = (root / "benches" / "main.sp").read_text()
    if ".control" not in main:
        raise RuntimeError("benches/main.sp has no control block")
    # the deck's own includes are read in here, so that the logic wrapper finds the
    # compiled sequencer under this root
    for line in main.split(".control")[0].splitlines()[1:]:
        if line.startswith(".include $ROOT/"):
            text = (root / line.split("$ROOT/", 1)[1].strip()).read_text()
            lines += text.replace("$ROOT", str(root)).splitlines()
        else:
            lines.append(line)
    lines += [".control", "set num_threads=1", "option klu", "set xtrtol=7",
              f"tran 50n {STOP}", "rusage trantime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def analysis_seconds(log: str) -> float:
    """The transient's analysis time that ngspice reports; a log without it fails."""
    found = re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    if not found:
        raise RuntimeError("the probe's ngspice log holds no transient analysis time")
    return float(found[-1])


def rate(seconds: list[float]) -> float:
    """Runs finished per second when these ran side by side."""
    if not seconds or min(seconds) <= 0:
        raise ValueError(f"no usable probe times: {seconds}")
    return len(seconds) / (sum(seconds) / len(seconds))


def choose(cores: int, seconds_four: list[float], seconds_every: list[float]) -> int:
    """All cores where they do at least GAIN times the work of four, else four."""
    if cores <= FOUR:
        return cores
    return cores if rate(seconds_every) >= GAIN * rate(seconds_four) else FOUR


# what the sign-off's own start-up file sets: the design's M lines call the kit's
# transistor subcircuits in this mode
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def side_by_side(deck: Path, copies: int) -> list[float]:
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(deck.parent))
    runs = [subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, env=environment) for _ in range(copies)]
    seconds = []
    for run in runs:
        log, _ = run.communicate()
        if run.returncode != 0:
            raise RuntimeError(f"the probe's ngspice failed (exit {run.returncode}):\n{log[-2000:]}")
        seconds.append(analysis_seconds(log))
    return seconds


def main() -> int:
    cores = os.cpu_count() or 1
    if cores <= FOUR:
        print(cores)
        return 0
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "probe.sp"
        deck.write_text(probe_deck(pdk_root))
        (Path(folder) / ".spiceinit").write_text(SPICEINIT)
        four = side_by_side(deck, FOUR)
        every = side_by_side(deck, cores)
    jobs = choose(cores, four, every)
    print(f"probe: {FOUR} side by side {sum(four) / len(four):.2f} s each, {cores} side by side "
          f"{sum(every) / len(every):.2f} s each; {jobs} at a time", file=sys.stderr)
    print(jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
