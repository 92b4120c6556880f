"""Magic's extraction of a drawn cell, with its parallel transistor fingers merged.

Magic writes every finger of a multi-finger transistor as a device of its own,
and every dummy as one more, so the extracted transconductor simulates 100
transistors where its schematic has 28. Fingers that share their model, length,
gate, bulk and drain/source nets become one device of the summed width with nf
fingers and the summed junction areas and perimeters, as LVS merges them.
Dummies with all four terminals on one net carry no current and load only that
net, a supply, and are left out. Every other line (resistors, capacitors,
ports) is kept as Magic wrote it.

    python3 -m radsync.netlist build/extracted/gm.spice build/merged/gm.spice
"""

from __future__ import annotations

import sys
from pathlib import Path


class NetlistError(ValueError):
    """A transistor line that can't be read."""


def transistor(words):
    """(nodes, model, parameters) of an X line calling a kit transistor, else None."""
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__") and "fet_" in word]
    if words[0][:1] not in "Xx" or not models:
        return None
    index = models[0]
    nodes, model = words[1:index], words[index]
    if len(nodes) != 4:
        raise NetlistError(f"{words[0]}: {len(nodes)} nodes where a transistor has 4")
    parameters = {}
    for word in words[index + 1:]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: cannot read {word!r}")
        key, value = word.split("=", 1)
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"{words[0]}: {key} is {value!r}") from None
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{words[0]}: no {key}")
    return nodes, model, parameters


def merge(text: str) -> str:
    """The netlist with parallel fingers merged and tied-off dummies left out."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} subcircuits where the extraction of one cell has one")
    kept, groups = [], {}
    for line in lines:
        words = line.split()
        found = transistor(words) if words else None
        if found is None:
            kept.append(line)
            continue
        (drain, gate, source, bulk), model, parameters = found
        if drain == gate == source == bulk:
            continue
        key = (model, parameters["l"], frozenset((drain, source)), gate, bulk)
        group = groups.setdefault(key, {"name": words[0], "drain": drain, "source": source, "w": 0.0, "nf": 0,
                                        "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        # a finger written with its drain and source the other way round
        turned = drain != group["drain"]
        group["w"] += parameters["w"]
        group["nf"] += int(parameters.get("nf", 1))
        for near, far in (("ad", "as"), ("pd", "ps")):
            group[near] += parameters.get(far if turned else near, 0.0)
            group[far] += parameters.get(near if turned else far, 0.0)
    devices = [f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} l={length:g} "
               f"w={group['w']:.6g} nf={group['nf']} ad={group['ad']:.6g} as={group['as']:.6g} "
               f"pd={group['pd']:.6g} ps={group['ps']:.6g}"
               for (model, length, _, gate, bulk), group in groups.items()]
    start = next(index for index, line in enumerate(kept) if line.lower().startswith(".subckt")) + 1
    while start < len(kept) and kept[start].startswith("+"):
        start += 1
    return "\n".join(kept[:start] + devices + kept[start:]) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m radsync.netlist EXTRACTED MERGED")
    source, target = Path(argv[0]), Path(argv[1])
    if not source.is_file():
        raise SystemExit(f"no extracted netlist at {source}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merge(source.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
