"""Loop stability of the OTA and transconductor, broken across their kit resistors.

Each CM loop is broken across a small res_high_po (XRBK in gm and ota), which
the formulas of benches/stability.sp need in ohm. The value is taken from the
netlist that runs, schematic or extracted, and simulated alone at this corner.
"""

import re
import sys
from pathlib import Path

from radsync import system

BREAKS = {"rbreak_ota": ("ota", "vcm", "vcmg"), "rbreak_gm": ("gm", "fy", "fyw")}


class BenchError(RuntimeError):
    """The netlist or a simulation can't give what the bench needs."""


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_body(text, name):
    body, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    raise BenchError(f"the netlist holds no subcircuit {name}")


def break_resistor(text, cell, first, second):
    """The one kit resistor of `cell` between nets `first` and `second`: (model, parameters)."""
    found = []
    for line in subckt_body(text, cell):
        words = line.split()
        if words[0][0].lower() != "x" or len(words) < 5:
            continue
        nodes = {words[1].lower(), words[2].lower()}
        model = words[4]
        if nodes == {first, second} and "__res_" in model:
            found.append((model, " ".join(word for word in words[5:] if "=" in word)))
    if len(found) != 1:
        raise BenchError(f"{len(found)} resistors between {first} and {second} in {cell}, where one was expected")
    return found[0]


def resistance_deck(model, parameters, header):
    return "\n".join([
        "break resistor alone",
        f".include {header}",
        f"Xbreak a 0 0 {model} {parameters}",
        "Vtest a 0 1m",
        ".control",
        "op",
        "let r = -1m/i(vtest)",
        'echo "resistance = $&r"',
        ".endc",
        ".end",
    ]) + "\n"


def stability_deck(text, values, header, netlist):
    """benches/stability.sp on the sign-off's header and netlist, with the break resistors set."""
    for name, value in values.items():
        pattern = re.compile(rf"(?m)^set {name} = \S+$")
        if len(pattern.findall(text)) != 1:
            raise BenchError(f"benches/stability.sp must set {name} exactly once")
        text = pattern.sub(f"set {name} = {value:.6g}", text)
    return system.on_corner(text, header, netlist)


def main():
    told = system.environment()
    folder = Path(told["SIGNOFF_DIR"])
    netlist = Path(told["SIGNOFF_NETLIST"]).read_text()
    values = {}
    for name, (cell, first, second) in BREAKS.items():
        model, parameters = break_resistor(netlist, cell, first, second)
        output = system.ngspice(folder, name, resistance_deck(model, parameters, told["SIGNOFF_HEADER"]))
        values[name] = system.printed(output, "resistance")
    deck = stability_deck((system.ROOT / "benches" / "stability.sp").read_text(), values,
                          told["SIGNOFF_HEADER"], told["SIGNOFF_NETLIST"])
    output = system.ngspice(folder, "stability", deck)
    for name, value in values.items():
        print(f"{name}_ohm = {value:.5g}")
    for line in output.splitlines():
        if system.FIGURE.match(line):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
