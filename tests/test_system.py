import pytest

from radsync import system
from radsync.system import Setup


def test_tighten_comes_from_the_sign_off_and_is_zero_or_one(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TIGHTEN", raising=False)
    assert system.tightened() == 0
    monkeypatch.setenv("SIGNOFF_TIGHTEN", "1.0")
    assert system.tightened() == 1
    monkeypatch.setenv("SIGNOFF_TIGHTEN", "0")
    assert system.tightened() == 0
    for garbled in ("2", "0.5", "yes", "", "nan"):
        monkeypatch.setenv("SIGNOFF_TIGHTEN", garbled)
        with pytest.raises(system.RunError):
            system.tightened()


def test_tighten_is_set_last_before_the_end_line():
    deck = "title\n.param tighten=0\nV1 a 0 1\n.end\n"
    lines = system.with_tightening(deck, 1).splitlines()
    assert lines[-2:] == [".param tighten=1", ".end"]
    assert lines[1] == ".param tighten=0"
    with pytest.raises(system.RunError):
        system.with_tightening("title\nV1 a 0 1\n", 0)
    with pytest.raises(system.RunError):
        system.with_tightening(deck, 2)


def test_the_step_is_an_eightieth_of_a_period_and_halves_when_tightened():
    one_mhz = Setup(name="x", fc=1e6, stop=52e-6)
    assert system.transient(one_mhz) == ["option reltol=0.001", "tran 5e-08 5.2e-05 0 1.25e-08"]
    assert system.transient(one_mhz, 1) == ["option reltol=0.0001", "tran 5e-08 5.2e-05 0 6.25e-09"]
    # at 50 kHz an eightieth of a period is 250 ns, over the 50 ns cap
    fifty_khz = Setup(name="y", fc=50e3, lf=1, stop=300e-6)
    assert system.transient(fifty_khz)[1] == "tran 5e-08 0.0003 0 5e-08"
    assert system.transient(fifty_khz, 1)[1] == "tran 5e-08 0.0003 0 2.5e-08"
    with pytest.raises(system.RunError):
        system.transient(one_mhz, 3)


def test_a_setup_sets_its_own_truncation_factor():
    lines = system.deck(Setup(name="x"), 1.8, "/h.spice", "/n.spice").splitlines()
    assert "set xtrtol=7" in lines and "set xtrtol=1" not in lines
    lines = system.deck(Setup(name="x", trtol=1), 1.8, "/h.spice", "/n.spice", tighten=1).splitlines()
    assert "set xtrtol=1" in lines
    assert lines.index("set xtrtol=1") < lines.index("option reltol=0.0001") < lines.index("tran 5e-08 0.0001 0 6.25e-09")


def test_the_phase_trials_truncation_factor_is_seven_unless_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PHASE_TRTOL", raising=False)
    assert system.phase_trial_trtol() == 7
    monkeypatch.setenv("SIGNOFF_PHASE_TRTOL", "1.0")
    assert system.phase_trial_trtol() == 1
    for garbled in ("0", "8", "1.5", "one", ""):
        monkeypatch.setenv("SIGNOFF_PHASE_TRTOL", garbled)
        with pytest.raises(system.RunError):
            system.phase_trial_trtol()


HEADER = "* tt\n.include models.spice\n.option seed=1\n.temp 27.0\n.param vdd=1.8\n.param code=9.0\n"


def test_a_header_is_retargeted_to_other_conditions():
    lines = system.retargeted(HEADER, system.Conditions(1.7, 70.0)).splitlines()
    assert ".temp 70" in lines and ".param vdd=1.7" in lines
    assert ".temp 27.0" not in lines and ".param vdd=1.8" not in lines
    assert ".param code=9.0" in lines and lines[1] == ".include models.spice"


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27.0\n", ""), HEADER.replace(".param vdd=1.8\n", ""),
                                    HEADER + ".temp 0\n", ""])
def test_a_header_without_exactly_one_temperature_and_supply_fails(header):
    with pytest.raises(system.RunError):
        system.retargeted(header, system.Conditions(1.9, 0.0))


def test_held_crossings_are_a_mask_over_the_ends_of_the_ranges(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HELD", raising=False)
    assert [c.label for c in system.held_crossings()] == ["1v7_0c", "1v7_70c", "1v9_0c", "1v9_70c"]
    monkeypatch.setenv("SIGNOFF_HELD", "2.0")
    assert system.held_crossings() == [system.Conditions(1.7, 70.0)]
    monkeypatch.setenv("SIGNOFF_HELD", "12")
    assert system.held_crossings() == [system.Conditions(1.9, 0.0), system.Conditions(1.9, 70.0)]
    for garbled in ("0", "16", "2.5", "all"):
        monkeypatch.setenv("SIGNOFF_HELD", garbled)
        with pytest.raises(system.RunError):
            system.held_crossings()


def test_the_test_conditions_are_1v8_and_27c(monkeypatch):
    assert system.at_test(system.Conditions(1.8, 27.0))
    assert not system.at_test(system.Conditions(1.7, 27.0))
    assert not system.at_test(system.Conditions(1.8, 70.0))
    for key, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": ".", "SIGNOFF_VDD": "1.9"}.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setenv("SIGNOFF_TEMP", "0.0")
    assert system.run_conditions() == system.Conditions(1.9, 0.0)
    monkeypatch.setenv("SIGNOFF_TEMP", "cold")
    with pytest.raises(system.RunError):
        system.run_conditions()


def test_a_setup_at_other_conditions_names_its_supply_in_the_deck():
    lines = system.deck(Setup(name="x", conditions=system.Conditions(1.7, 70.0)), 1.7, "/h.spice", "/n.spice").splitlines()
    assert ".param vdd=1.7" in lines
