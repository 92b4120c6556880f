import pytest

from radsync import trim


def test_gain_code_nearest_target():
    # at the middle code the gain lies 20% high: C must grow by 20%
    reading = 48.0
    code = trim.pick_gain_code(reading, 4)
    predicted = reading * trim.capacitance(4) / trim.capacitance(code)
    assert abs(predicted - 40.0) <= 0.5 * 40.0 * trim.STEP_UNITS / trim.capacitance(code)
    assert code > 4
    assert trim.pick_gain_code(32.0, 4) < 4
    assert trim.pick_gain_code(40.0, 4) == 4


def test_gain_code_limits():
    assert trim.pick_gain_code(400.0, 4) == 7
    assert trim.pick_gain_code(4.0, 4) == 0
    with pytest.raises(ValueError):
        trim.pick_gain_code(-1.0, 4)
    with pytest.raises(ValueError):
        trim.capacitance(8)


@pytest.mark.parametrize("null", [0.0, 3.3, 7.5, 8.6, 14.2, 15.4])
def test_phase_bisection_finds_nearest_code(null):
    seen = []

    def reading(code):
        seen.append(code)
        return code - null

    best, readings = trim.phase_bisection(reading)
    assert len(seen) <= 5
    assert abs(best - null) <= 1.0
    assert all(readings[code] == code - null for code in readings)


def test_phase_bisection_slope_sign_matters():
    # a reading that falls with the code drives the search to the wrong end
    best, _ = trim.phase_bisection(lambda code: 6.0 - code)
    assert best in (0, 15) or abs(best - 6.0) > 1.0
