import pytest

from radsync.netlist import NetlistError, merge

CELL = """* gm, extracted by Magic
.subckt gm vdd vss outp inp s1
X0 outp inp s1 vss sky130_fd_pr__nfet_01v8_lvt ad=6 pd=22 as=3 ps=11 w=20 l=1
X1 s1 inp outp vss sky130_fd_pr__nfet_01v8_lvt ad=3 pd=11 as=6 ps=22 w=20 l=1
X2 outp inp s1 vss sky130_fd_pr__nfet_01v8_lvt ad=5 pd=20 as=4 ps=12 w=10 l=2
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
X4 outp s1 vss sky130_fd_pr__res_high_po_1p41 l=16
Cw0 outp vss 1e-15
.ends
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X") and "fet" in line]


def field(line, key):
    return float(next(word for word in line.split() if word.startswith(key + "="))[len(key) + 1:])


def test_fingers_merge_with_drain_and_source_kept_apart():
    merged = merge(CELL)
    fingers = [line for line in devices(merged) if " l=1 " in line]
    assert len(fingers) == 1
    line = fingers[0]
    assert line.split()[1:5] == ["outp", "inp", "s1", "vss"]
    assert field(line, "w") == 40 and field(line, "nf") == 2
    # X1 was written turned: its as is the drain side of X0's orientation
    assert field(line, "ad") == 12 and field(line, "as") == 6
    assert field(line, "pd") == 44 and field(line, "ps") == 22


def test_other_lengths_stay_apart_and_everything_else_is_kept():
    merged = merge(CELL)
    assert len(devices(merged)) == 2
    assert "X4 outp s1 vss sky130_fd_pr__res_high_po_1p41 l=16" in merged
    assert "Cw0 outp vss 1e-15" in merged
    assert merged.splitlines()[1].startswith(".subckt gm")
    assert merged.splitlines()[2].startswith("X")


def test_a_dummy_tied_to_one_net_is_left_out_but_not_a_diode():
    assert not any(line.startswith("X3 ") for line in merge(CELL).splitlines())
    diode = CELL.replace("X3 vss vss vss vss", "X3 vss vss s1 vss")
    assert any(line.startswith("X3 ") for line in merge(diode).splitlines())


def test_garbled_or_missing_input_fails():
    with pytest.raises(NetlistError):
        merge(CELL.replace("w=10 l=2", "l=2"))
    with pytest.raises(NetlistError):
        merge(CELL.replace("w=10 l=2", "w=ten l=2"))
    with pytest.raises(NetlistError):
        merge(CELL.replace("X0 outp inp s1 vss", "X0 outp inp s1"))
    with pytest.raises(NetlistError):
        merge("* nothing\n")
