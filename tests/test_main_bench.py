import importlib.util
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("main_bench", BENCHES / "main.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

DECK = (BENCHES / "main.sp").read_text()


def test_codes_become_bits_msb_first():
    deck = bench.main_deck(DECK, gain_code=2, phase_code=9, header="/h.spice", netlist="/n.spice")
    assert ".param ph3=1 ph2=0 ph1=0 ph0=1 g2=0 g1=1 g0=0" in deck
    deck = bench.main_deck(DECK, gain_code=5, phase_code=6, header="/h.spice", netlist="/n.spice")
    assert ".param ph3=0 ph2=1 ph1=1 ph0=0 g2=1 g1=0 g0=1" in deck


def test_header_netlist_and_includes_are_read_in():
    deck = bench.main_deck(DECK, gain_code=4, phase_code=8, header="/h.spice", netlist="/n.spice")
    lines = deck.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert "$ROOT" not in deck
    assert ".subckt radsync_analog" in deck and ".subckt logic_if" in deck
    assert "tran 50n 326u" in deck


def test_codes_out_of_range_or_a_deck_without_codes_fail():
    with pytest.raises(ValueError):
        bench.main_deck(DECK, gain_code=8, phase_code=8, header="/h", netlist="/n")
    with pytest.raises(ValueError):
        bench.main_deck(DECK, gain_code=4, phase_code=16, header="/h", netlist="/n")
    with pytest.raises(ValueError):
        bench.main_deck(DECK.replace(".param ph3=", ".param phx="), 4, 8, "/h", "/n")
