import math

import numpy as np
import pytest

from radsync.extract import ExtractError, extract, extract_file, read_columns

FREQ = 1e6


def carrier(amplitude, phase_deg, periods=16, points=4000, offset=0.0, jitter=True, reference=0.0):
    rng = np.random.default_rng(7)
    time = np.linspace(0.0, periods / FREQ, points)
    if jitter:
        # uneven steps, as ngspice writes them
        time[1:-1] += rng.uniform(-0.3, 0.3, points - 2) * (time[1] - time[0])
        time.sort()
    value = offset + amplitude * np.sin(2 * math.pi * FREQ * (time - reference) + math.radians(phase_deg))
    return time, value


def test_known_amplitude_and_phase():
    time, value = carrier(0.0123, 30.0, offset=1.3)
    found = extract(time, value, FREQ, 16)
    assert found.amplitude == pytest.approx(0.0123, rel=1e-3)
    assert found.phase_deg == pytest.approx(30.0, abs=0.1)
    assert found.inphase == pytest.approx(0.0123 * math.cos(math.radians(30)), rel=1e-3)
    assert found.quadrature == pytest.approx(0.0123 * math.sin(math.radians(30)), rel=1e-3)
    assert found.offset == pytest.approx(1.3, abs=1e-5)


def test_phase_sign_is_kept():
    lead = extract(*carrier(0.01, 20.0), FREQ, 16)
    lag = extract(*carrier(0.01, -20.0), FREQ, 16)
    assert lead.phase_deg == pytest.approx(20.0, abs=0.1)
    assert lag.phase_deg == pytest.approx(-20.0, abs=0.1)
    assert lead.quadrature > 0 > lag.quadrature


def test_coarse_steps_keep_the_amplitude():
    # 20 points a period, as a transient with a 50 ns step gives at 1 MHz
    time, value = carrier(0.01, 10.0, points=321, jitter=False)
    found = extract(time, value, FREQ, 16)
    assert found.amplitude == pytest.approx(0.01, rel=1e-6)
    assert found.phase_deg == pytest.approx(10.0, abs=1e-4)


def test_factor_of_two_is_seen():
    small = extract(*carrier(0.005, 0.0), FREQ, 16)
    large = extract(*carrier(0.010, 0.0), FREQ, 16)
    assert large.amplitude / small.amplitude == pytest.approx(2.0, rel=1e-3)
    assert small.amplitude == pytest.approx(0.005, rel=1e-3)


def test_reference_time_shifts_phase():
    # a carrier delayed by 25 ns against its reference lags by 9 degrees at 1 MHz
    time, value = carrier(0.01, 0.0, reference=25e-9)
    assert extract(time, value, FREQ, 16).phase_deg == pytest.approx(-9.0, abs=0.1)
    assert extract(time, value, FREQ, 16, reference=25e-9).phase_deg == pytest.approx(0.0, abs=0.1)


def test_window_start_selects_periods():
    time, value = carrier(0.01, 0.0, periods=20)
    value = np.where(time < 4 / FREQ, 0.0, value)
    late = extract(time, value, FREQ, 16, start=4 / FREQ)
    assert late.amplitude == pytest.approx(0.01, rel=1e-3)
    early = extract(time, value, FREQ, 16, start=0.0)
    assert early.amplitude < 0.0085


def test_truncated_waveform_fails():
    time, value = carrier(0.01, 0.0, periods=8)
    with pytest.raises(ExtractError, match="shorter than the 16 periods"):
        extract(time, value, FREQ, 16)
    with pytest.raises(ExtractError, match="shorter"):
        extract(time, value, FREQ, 8, start=1e-6)


def test_bad_arrays_fail():
    with pytest.raises(ExtractError):
        extract([0.0], [1.0], FREQ, 1)
    with pytest.raises(ExtractError):
        extract([0.0, 1e-6, 2e-6], [0.0, float("nan"), 0.0], FREQ, 1)
    with pytest.raises(ExtractError):
        extract([0.0, 2e-6, 1e-6], [0.0, 0.0, 0.0], FREQ, 1)
    with pytest.raises(ExtractError):
        extract([0.0, 1e-6], [0.0, 0.0], FREQ, 0)


def test_file_round_trip(tmp_path):
    time, value = carrier(0.004, -45.0)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, value, time, -value]))
    assert extract_file(path, FREQ, 16).phase_deg == pytest.approx(-45.0, abs=0.1)
    assert extract_file(path, FREQ, 16, column=3).phase_deg == pytest.approx(135.0, abs=0.1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extract_file(tmp_path / "absent.txt", FREQ, 16)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0.1\n1e-7 0.2\n2e-7 nan?\n")
    with pytest.raises(ExtractError, match="not a row of numbers"):
        read_columns(path)
    path.write_text("0 0.1\n1e-7\n")
    with pytest.raises(ExtractError, match="columns"):
        read_columns(path)
    path.write_text("\n\n")
    with pytest.raises(ExtractError, match="no data"):
        read_columns(path)
    path.write_text("0 0.1\n1e-7 0.2\n")
    with pytest.raises(ExtractError, match="no column"):
        extract_file(path, FREQ, 1, column=2)
