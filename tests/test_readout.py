import math

import numpy as np
import pytest

from commutation import phases
from radsync import readout

VDD = 1.8
FC = 1e6
N = 4


def run(windows=3, lead=20e-9, amplitude=0.01):
    """Park, dump and an output ramp as the logic and integrator make them."""
    period = 1 / FC
    time = np.arange(0, (windows * (N + 1) + 1) * period, 1e-9)
    park = np.full_like(time, VDD)
    dump = np.zeros_like(time)
    output = np.zeros_like(time)
    for index in range(windows):
        base = index * (N + 1) * period
        dump[(time >= base + 0.5 * period) & (time < base + period)] = VDD
        integrating = (time >= base + period + lead) & (time < base + (N + 1) * period + lead)
        park[integrating] = 0.0
        ramp = (time - (base + period + lead)) * 1e4 * (index + 1)
        output = np.where(integrating, ramp, output)
        held = (time >= base + (N + 1) * period + lead) & (time < base + (N + 1.5) * period)
        output = np.where(held, N * period * 1e4 * (index + 1), output)
    last = windows * (N + 1) * period
    dump[(time >= last + 0.5 * period) & (time < last + period)] = VDD
    pins = amplitude * np.sin(2 * math.pi * FC * (time - lead))
    return time, park, dump, output, pins


def test_windows_are_found_in_order():
    time, park, dump, _, _ = run()
    found = readout.windows(time, park, dump, VDD)
    assert len(found) == 3
    for index, window in enumerate(found):
        base = index * (N + 1) / FC
        assert window.start == pytest.approx(base + 1e-6 + 20e-9, abs=2e-9)
        assert window.end - window.start == pytest.approx(N / FC, abs=2e-9)
        assert window.hold_end == pytest.approx(base + (N + 1.5) / FC, abs=2e-9)


def schedule_run(windows=3):
    """A run's windows and phase edges, as the sequencer and drivers make them."""
    time, park, dump, _, _ = run(windows)
    spans = [(index * (N + 1) / FC + 1e-6 + 20e-9, index * (N + 1) / FC + (N + 1) / FC + 20e-9, FC)
             for index in range(windows)]
    p1, p2 = phases(time, spans, VDD)
    return time, park, dump, p1, p2


def check(time, park, dump, p1, p2, stop=16e-6):
    found = readout.windows(time, park, dump, VDD)
    readout.check_schedule(found, readout.crossings(time, p1, VDD / 2, rising=True),
                           readout.crossings(time, p2, VDD / 2, rising=True),
                           [readout.Segment(0.0, stop, FC, N)])
    return found


def test_schedule_of_whole_windows_passes():
    assert len(check(*schedule_run())) == 3


def test_a_skipped_half_period_fails():
    time, park, dump, p1, p2 = schedule_run()
    # the second p2 pulse of the second window is lost
    p2 = np.where((time > 7.52e-6) & (time < 8.0e-6), 0.0, p2)
    with pytest.raises(readout.ReadoutError, match="alternate"):
        check(time, park, dump, p1, p2)


def test_an_extra_window_fails():
    time, park, dump, p1, p2 = schedule_run()
    # park drops for 1 ns in the second dump, as a glitching driver would
    park = np.where((time > 5.52e-6) & (time < 5.5215e-6), 0.0, park)
    with pytest.raises(readout.ReadoutError, match="apart"):
        check(time, park, dump, p1, p2)


def test_a_missing_window_fails():
    time, park, dump, p1, p2 = schedule_run()
    second = (time > 6e-6) & (time < 10.1e-6)
    park = np.where(second, VDD, park)
    p1, p2 = np.where(second, 0.0, p1), np.where(second, 0.0, p2)
    with pytest.raises(readout.ReadoutError, match="apart"):
        check(time, park, dump, p1, p2)


def test_a_phase_outside_every_window_fails():
    time, park, dump, p1, p2 = schedule_run()
    p1 = np.where((time > 5.6e-6) & (time < 5.8e-6), VDD, p1)
    with pytest.raises(readout.ReadoutError, match="outside"):
        check(time, park, dump, p1, p2)


def test_windows_that_stop_early_fail():
    with pytest.raises(readout.ReadoutError, match="no window from"):
        check(*schedule_run(), stop=30e-6)


def test_trace_needs_the_phase_columns():
    time, park, dump, output, pins = run()
    table = {"time": time, "v(inp)": pins / 2, "v(inn)": -pins / 2, "v(vop)": output, "v(von)": 0 * output,
             "v(xdut.pk)": park, "v(dump)": dump}
    with pytest.raises(readout.ReadoutError, match="p1"):
        readout.trace(table, VDD, [readout.Segment(0.0, 16e-6, FC, N)])


def test_hold_values_follow_each_window():
    time, park, dump, output, _ = run()
    found = readout.windows(time, park, dump, VDD)
    first = readout.hold_values(time, output, found[0])
    third = readout.hold_values(time, output, found[2])
    assert first == pytest.approx((0.04, 0.04), rel=1e-3)
    assert third == pytest.approx((0.12, 0.12), rel=1e-3)


def test_pin_inphase_keeps_sign():
    time, park, dump, _, pins = run(amplitude=0.01)
    found = readout.windows(time, park, dump, VDD)
    assert readout.pin_inphase(time, pins, found[1], FC, N, 20e-9) == pytest.approx(0.01, rel=1e-3)
    assert readout.pin_inphase(time, -pins, found[1], FC, N, 20e-9) == pytest.approx(-0.01, rel=1e-3)


def test_window_near():
    time, park, dump, _, _ = run()
    found = readout.windows(time, park, dump, VDD)
    assert readout.window_near(found, 6e-6) is found[1]
    with pytest.raises(readout.ReadoutError):
        readout.window_near(found, 1.0)


def test_table_errors(tmp_path):
    with pytest.raises(FileNotFoundError):
        readout.read_table(tmp_path / "absent.txt")
    path = tmp_path / "bad.txt"
    path.write_text("time v(vop)\n0 1\n1e-9 oops\n")
    with pytest.raises(readout.ReadoutError, match="not a row"):
        readout.read_table(path)
    path.write_text("time v(vop)\n0 1\n")
    with pytest.raises(readout.ReadoutError, match="fewer than two"):
        readout.read_table(path)
    path.write_text("time v(vop)\n0 1\n1e-9 2\n2e-9 3\n")
    table = readout.read_table(path)
    with pytest.raises(readout.ReadoutError, match="no v\\(von\\)"):
        readout.column(table, "v(von)")


def test_sample_outside_run_fails():
    with pytest.raises(readout.ReadoutError):
        readout.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_pin_gains_recovers_known_gains_and_offset():
    # a quadrature input that reaches the pins with an in-phase part, as the fixture does
    gain_i, gain_q, offset = 40.0, -1.6, 3e-3
    inputs = [(0.08, 1.0), (-0.08, -1.0), (1.0, -0.08), (-1.0, 0.08)]
    rows = [(i, q, gain_i * i + gain_q * q + offset) for i, q in inputs]
    found = readout.pin_gains(rows)
    assert found == pytest.approx((gain_i, gain_q, offset), rel=1e-9, abs=1e-12)
    # the quadrature gain keeps its sign, and does not take the in-phase leak
    flipped = [(i, q, gain_i * i - gain_q * q + offset) for i, q in inputs]
    assert readout.pin_gains(flipped)[1] == pytest.approx(-gain_q, rel=1e-9)


def test_pin_gains_needs_both_axes_and_finite_values():
    with pytest.raises(readout.ReadoutError, match="span"):
        readout.pin_gains([(1.0, 0.0, 40.0), (-1.0, 0.0, -40.0), (0.5, 0.0, 20.0)])
    with pytest.raises(readout.ReadoutError, match="three windows"):
        readout.pin_gains([(1.0, 0.0, 40.0), (0.0, 1.0, 1.0)])
    with pytest.raises(readout.ReadoutError, match="finite"):
        readout.pin_gains([(1.0, 0.0, 40.0), (0.0, 1.0, float("nan")), (-1.0, 0.0, -40.0)])


def test_pin_carrier_reads_a_leading_input_as_positive_quadrature():
    import math
    fc, lead = 1e6, 10e-9
    time = np.arange(0, 20e-6, 5e-9)
    pins = 0.01 * np.sin(2 * math.pi * fc * (time - lead) + math.radians(85))
    window = readout.Window(start=2e-6, end=18e-6, hold_end=18.5e-6)
    inphase, quadrature = readout.pin_carrier(time, pins, window, fc, 16, lead)
    assert quadrature == pytest.approx(0.01 * math.sin(math.radians(85)), rel=1e-3)
    assert inphase == pytest.approx(0.01 * math.cos(math.radians(85)), rel=1e-3)
