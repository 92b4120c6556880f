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
