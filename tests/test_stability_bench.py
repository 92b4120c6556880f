import importlib.util
from pathlib import Path

import pytest

from radsync import system

BENCHES = Path(__file__).resolve().parent.parent / "benches"
spec = importlib.util.spec_from_file_location("stability_bench", BENCHES / "stability.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SCHEMATIC = """* two cells
.subckt ota vdd vss vcm
XRBK vcm vcmg vss sky130_fd_pr__res_high_po_5p73 l=0.5
XM1 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends ota
.subckt gm vdd vss fy
XRBK fy fyw vss sky130_fd_pr__res_high_po_5p73
+ l=0.5 $ test point
XR1 fy other vss sky130_fd_pr__res_high_po_1p41 l=16
.ends gm
"""

# as Magic writes a flat cell: renumbered, nodes in either order, w and l both given
EXTRACTED = """.subckt gm vdd vss fy
X0 outp inp s1 vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=20 l=1
X7 fyw fy vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=0.5
Cw0 fy vss 1e-15
.ends
"""


def test_finds_the_break_resistor_in_schematic_and_extracted_netlists():
    assert bench.break_resistor(SCHEMATIC, "ota", "vcm", "vcmg") == ("sky130_fd_pr__res_high_po_5p73", "l=0.5")
    assert bench.break_resistor(SCHEMATIC, "gm", "fy", "fyw") == ("sky130_fd_pr__res_high_po_5p73", "l=0.5")
    assert bench.break_resistor(EXTRACTED, "gm", "fy", "fyw") == ("sky130_fd_pr__res_high_po_5p73", "w=5.73 l=0.5")


def test_a_missing_doubled_or_unknown_break_fails():
    with pytest.raises(bench.BenchError):
        bench.break_resistor(SCHEMATIC.replace("XRBK vcm vcmg", "RWCM vcm vcmg 100 *"), "ota", "vcm", "vcmg")
    doubled = SCHEMATIC.replace(".ends gm", "XRB2 fyw fy vss sky130_fd_pr__res_high_po_5p73 l=1\n.ends gm")
    with pytest.raises(bench.BenchError):
        bench.break_resistor(doubled, "gm", "fy", "fyw")
    with pytest.raises(bench.BenchError):
        bench.break_resistor(SCHEMATIC, "absent", "fy", "fyw")


def test_printed_value_is_read_once_and_must_be_a_finite_number():
    assert system.printed("Note: op\nresistance = 101.08\n", "resistance") == pytest.approx(101.08)
    for output in ("", "resistance = 1\nresistance = 2\n", "resistance = nan\n", "resistance = 1e3x\n"):
        with pytest.raises(system.RunError):
            system.printed(output, "resistance")


def test_resistance_deck_measures_one_millivolt_over_the_current():
    deck = bench.resistance_deck("sky130_fd_pr__res_high_po_5p73", "l=0.5", "/h.spice")
    lines = deck.splitlines()
    assert lines[1] == ".include /h.spice"
    assert "Xbreak a 0 0 sky130_fd_pr__res_high_po_5p73 l=0.5" in lines
    assert "Vtest a 0 1m" in lines and "let r = -1m/i(vtest)" in lines


def test_stability_deck_sets_both_resistors_and_keeps_the_title_first():
    text = (BENCHES / "stability.sp").read_text()
    deck = bench.stability_deck(text, {"rbreak_ota": 101.08, "rbreak_gm": 96.5}, "/h.spice", "/n.spice")
    lines = deck.splitlines()
    assert lines[0] == text.splitlines()[0]
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert "set rbreak_ota = 101.08" in lines and "set rbreak_gm = 96.5" in lines
    assert "set rbreak_gm = 100" not in lines
    with pytest.raises(bench.BenchError):
        bench.stability_deck(text.replace("set rbreak_gm = 100\n", ""), {"rbreak_gm": 1.0}, "/h", "/n")


def test_deck_on_corner_includes_after_the_title_and_can_end_its_control_block():
    deck = "title line\nV1 a 0 1\n.control\nop\n* second part\ntran 1n 1u\n.endc\n.end\n"
    lines = system.on_corner(deck, "/h.spice", "/n.spice").splitlines()
    assert lines[:3] == ["title line", ".include /h.spice", ".include /n.spice"]
    assert lines[3] == "V1 a 0 1"
    cut = system.on_corner(deck, "/h.spice", "/n.spice", until="* second part").splitlines()
    assert cut[-4:] == ["op", ".endc", ".param tighten=0", ".end"]
    assert system.on_corner(deck, "/h", "/n", tighten=1).splitlines()[-2:] == [".param tighten=1", ".end"]
    with pytest.raises(system.RunError):
        system.on_corner(deck, "/h.spice", "/n.spice", until="* no such line")
