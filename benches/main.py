"""Main function at this corner, with the codes that the trim procedure picks here.

A user trims before reading: the offset by the logic's own search (which
benches/main.sp runs at reset), one gain code from a 1 MHz reading of the
reference resistor at the middle code, then the phase code by signed bisection
on a quadrature input at that gain code. This bench runs the gain and phase
trim runs as benches/gain.py and benches/quadrature.py do, then benches/main.sp
with the two codes, and reads it as benches/main_post.py does.
"""

import re
import sys
from pathlib import Path

from radsync import readout, system

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gain  # noqa: E402
import main_post  # noqa: E402
import quadrature  # noqa: E402

CODES = re.compile(r"(?m)^\.param ph3=\S+ ph2=\S+ ph1=\S+ ph0=\S+ g2=\S+ g1=\S+ g0=\S+$")


def main_deck(text: str, gain_code: int, phase_code: int, header: str, netlist: str, tighten: int = 0) -> str:
    """benches/main.sp on the sign-off's header and netlist, with its code and solver parameters set."""
    if not 0 <= gain_code <= 7 or not 0 <= phase_code <= 15:
        raise ValueError(f"codes out of range: gain {gain_code}, phase {phase_code}")
    if len(CODES.findall(text)) != 1:
        raise ValueError("benches/main.sp must hold exactly one line of code parameters")
    phase = " ".join(f"ph{bit}={(phase_code >> bit) & 1}" for bit in (3, 2, 1, 0))
    gain_bits = " ".join(f"g{bit}={(gain_code >> bit) & 1}" for bit in (2, 1, 0))
    text = CODES.sub(f".param {phase} {gain_bits}", text)
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".include $ROOT/"):
            included = (system.ROOT / line.split("$ROOT/", 1)[1].strip()).read_text()
            body += re.sub(r"\$ROOT\b|\$\{ROOT\}", str(system.ROOT), included).splitlines()
        else:
            body.append(line)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"
    return system.with_tightening(text, tighten)


def main():
    told = system.environment()
    vdd = float(told["SIGNOFF_VDD"])
    _, gain_code = gain.trimmed_code("main_gain_mid")
    # The phase trials keep the main deck's own solver settings whatever phase_trtol
    # says, so the code that they pick nulls the clock path that the main deck simulates.
    phase_code, _ = quadrature.search(lambda code: quadrature.trial(code, gain_code, system.TRTOL))

    folder = Path(told["SIGNOFF_DIR"])
    deck = main_deck((system.ROOT / "benches" / "main.sp").read_text(), gain_code, phase_code,
                     told["SIGNOFF_HEADER"], told["SIGNOFF_NETLIST"], system.tightened())
    system.ngspice(folder, "main", deck)
    print(f"gain_code = {gain_code}")
    print(f"phase_code = {phase_code}")
    for name, value in main_post.evaluate(readout.read_table(folder / "main.txt"), vdd).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
