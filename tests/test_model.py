import importlib.util
import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from radsync import model

BENCHES = Path(__file__).resolve().parent.parent / "benches"
spec = importlib.util.spec_from_file_location("model_ref_bench", BENCHES / "model_ref.py")
model_ref = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_ref)

GM = 31.8e-6
CINT = 16e-12


def linear(gm=GM, cubic=0.0, **changes):
    volts = np.linspace(-30e-3, 30e-3, 601)
    values = dict(
        corner="tt", temp_c=27.0, transfer_v=volts.tolist(),
        transfer_a=(gm * volts - cubic * volts ** 3).tolist(), gm_50khz=gm / 5,
        cint=[CINT * (0.6 + 0.1 * code) for code in range(8)], charge_per_edge=1e-15,
        dac_step=[0.2e-3, 0.2e-3], comparator_offset=0.0,
        clock_delay=[10e-9 + 2e-9 * code for code in range(16)], lead=18e-9, cmfb_cap=0.3e-12)
    values.update(changes)
    return model.Parameters(**values)


def test_linear_gain_is_four_over_pi_gm_n_over_fc_cint():
    parameters = linear()
    code = 4
    expected = 4 / math.pi * GM * 16 / (1e6 * parameters.cint[code])
    assert model.linear_gain(parameters, code) == pytest.approx(expected, rel=1e-9)
    assert model.linear_gain(parameters, code, lf=1) == pytest.approx(expected, rel=1e-9)
    assert parameters.gm == pytest.approx(GM, rel=1e-6)


def test_reading_of_a_linear_transfer_matches_the_closed_form():
    parameters = linear()
    for amplitude in (1e-3, 10e-3, -5e-3):
        assert model.gain(parameters, amplitude, 4) == pytest.approx(model.linear_gain(parameters, 4), rel=1e-4)


def test_skewed_reading_falls_as_the_cosine_and_leaks_as_the_sine():
    parameters = linear()
    full = model.gain(parameters, 10e-3, 4)
    for skew in (20e-9, -20e-9, 100e-9):
        angle = 2 * math.pi * 1e6 * skew
        assert model.gain(parameters, 10e-3, 4, skew) == pytest.approx(full * math.cos(angle), rel=1e-3)
    assert abs(model.gain(parameters, 10e-3, 4, 250e-9)) < 1e-3 * full
    assert model.quadrature_leakage(1e6, 10e-9) == pytest.approx(math.sin(2 * math.pi * 0.01))
    assert model.quadrature_leakage(1e6, -10e-9) < 0


def test_skew_bound_reproduces_the_published_errors():
    assert model.skew_error(4e6, 8, 0.0) == 0.0
    figures = model_ref.figures()
    assert figures["err_4mhz_10ns"] == pytest.approx(0.035, rel=0.15)
    assert figures["err_4mhz_20ns"] == pytest.approx(0.14, rel=0.15)
    assert figures["err_3mhz_10ns"] == pytest.approx(0.021, rel=0.15)
    assert figures["err_3mhz_20ns"] == pytest.approx(0.082, rel=0.15)
    assert figures["ratio_3mhz_to_4mhz"] < 0.99
    assert model.skew_error(1e6, 16, 5e-9) == pytest.approx(17 / 16 * (1 - math.cos(2 * math.pi * 5e-3)))


def test_phase_sweep_uses_the_delay_less_lead_and_lag():
    parameters = linear(signal_lag=1e-9)
    rows = model.phase_sweep(parameters)
    assert len(rows) == 16
    code, skew, quadrature, error = rows[5]
    assert skew == pytest.approx(10e-9 + 10e-9 - 18e-9 - 1e-9)
    assert quadrature == pytest.approx(math.sin(2 * math.pi * 1e6 * 1e-9))
    assert rows[0][2] < 0 < rows[15][2]


def test_nonlinearity_of_a_cubic_transfer():
    assert model.nonlinearity_pct_fs(linear(), 4)[0] < 1e-6
    # i = g v - a v^3: the reading goes as (2/pi) g A - (4 / 3pi) a A^3 per side
    cubic = 20 * GM
    percent, amplitudes, readings = model.nonlinearity_pct_fs(linear(cubic=cubic), 4)
    shape = (2 / math.pi) * GM * amplitudes - 4 / (3 * math.pi) * cubic * amplitudes ** 3
    slope, intercept = np.polyfit(amplitudes, shape, 1)
    expected = 100 * np.max(np.abs(shape - slope * amplitudes - intercept)) / (slope * 20e-3)
    assert percent == pytest.approx(expected, rel=0.02)
    assert model.nonlinearity_pct_fs(linear(cubic=2 * cubic), 4)[0] == pytest.approx(2 * percent, rel=0.05)


def test_reading_off_the_transfer_curve_fails():
    with pytest.raises(model.ModelError):
        model.reading(linear(), 40e-3, 4)


def test_search_ends_within_half_a_step_for_either_sign():
    parameters = linear()
    half = parameters.dac_step[0] / 2
    for offset in (3.35e-3, -3.35e-3, 3.25e-3, 0.05e-3, -0.05e-3, 0.15e-3, 6.0e-3, -6.0e-3):
        code, residual = model.search(parameters, offset, 0)
        assert -half - 1e-12 <= residual <= half + 1e-12, offset
        assert (code > 32) == (offset > 0.1e-3) or abs(offset) < 0.3e-3
    assert model.search(parameters, 3.35e-3, 0)[0] == 32 + 17
    assert model.search(parameters, 3.25e-3, 0)[0] == 32 + 16
    assert model.search(parameters, -3.35e-3, 0)[0] == 32 - 17
    assert model.search(parameters, 0.05e-3, 0)[0] == 32
    assert model.search(parameters, 0.15e-3, 0)[0] == 33
    assert model.search(parameters, -0.15e-3, 0)[0] == 31
    assert model.search(parameters, 10e-3, 1)[0] == 63
    assert model.search(parameters, -10e-3, 1)[0] == 0


def test_comparator_offset_tips_the_decision_by_its_input_referred_value():
    gain = model.linear_gain(linear(), 4)
    biased = linear(comparator_offset=0.1e-3 * gain)
    assert model.comparator_decision(biased, -0.05e-3, 32, 0) == 1
    assert model.comparator_decision(biased, -0.15e-3, 32, 0) == 0
    assert model.comparator_decision(linear(), 0.05e-3, 32, 0) == 1
    assert model.comparator_decision(linear(), -0.05e-3, 32, 0) == 0
    assert model.window_decision(biased, -0.05e-3, 0.04e-3, 0) == 1
    assert model.window_decision(biased, -0.05e-3, 0.06e-3, 0) == 0
    assert model.residual_offset_bound(biased, 0) == pytest.approx(0.2e-3)
    with pytest.raises(model.ModelError):
        model.dac_offset(biased, 64, 0)


def test_switch_charge_and_ktc_known_answers():
    parameters = linear()
    gain = model.linear_gain(parameters, 4)
    cint = parameters.cint[4]
    assert model.switch_charge_offset(parameters, 0) == pytest.approx(2 * 32 * 1e-15 / cint / gain)
    assert model.switch_charge_offset(parameters, 1) == pytest.approx(2 * 8 * 1e-15 / cint / model.linear_gain(parameters, 4, 1))
    kt = model.BOLTZMANN * 300.15
    assert model.ktc_noise(parameters) == pytest.approx(math.sqrt(2 * kt / cint + 2 * kt / 0.3e-12) / gain)


def test_parameter_file_round_trip_and_refusals(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(linear(), path)
    assert model.load(path).cint == linear().cint
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "missing.json")
    path.write_text("{ not json")
    with pytest.raises(model.ModelError):
        model.load(path)
    raw = json.loads(json.dumps(model.asdict(linear())))
    del raw["cint"]
    path.write_text(json.dumps(raw))
    with pytest.raises(model.ModelError):
        model.load(path)
    for bad in (dict(cint=[1e-12] * 7), dict(dac_step=[0.2e-3, -1.0]), dict(clock_delay=[0.0] * 15),
                dict(transfer_a=list(range(601))[::-1])):
        with pytest.raises(model.ModelError):
            model.save(replace(linear(), **bad), path)
