import math

import pytest

from radsync import model, sweeps
from test_model import linear

FIGURES = {"model_gain": 40.1, "transistor_gain": 39.9, "gain_error_signed_pct": 0.5}


def test_tables_carry_the_model_of_each_corner():
    parameters = {"tt": linear(), "ff_cold": linear(gm=40e-6)}
    tables = sweeps.sweeps(parameters, {"tt": FIGURES, "ff_cold": FIGURES})
    header, rows = tables["gain_codes.csv"]
    code4 = [row for row in rows if row[0] == "ff_cold" and row[1] == 4][0]
    assert float(code4[3]) == pytest.approx(model.linear_gain(parameters["ff_cold"], 4), abs=1e-3)
    header, rows = tables["phase.csv"]
    assert len(rows) == 32
    first = [row for row in rows if row[0] == "tt"][0]
    assert float(first[3]) == pytest.approx(100 * math.sin(2 * math.pi * 1e6 * (10e-9 - 18e-9)), abs=1e-3)
    header, rows = tables["linearity.csv"]
    assert max(abs(float(row[3])) for row in rows) < 1e-4
    header, rows = tables["terms.csv"]
    assert [row[0] for row in rows] == ["tt", "ff_cold"]
    assert rows[0][1:4] == ("40.1", "39.9", "0.5")


def test_printed_figures_refuse_a_missing_or_garbled_run(tmp_path):
    path = tmp_path / "noise.txt"
    with pytest.raises(sweeps.SweepError):
        sweeps.printed_figures(path, ["input_noise_uv"])
    path.write_text("input_noise_uv = 12.22\nsource_noise_uv = 0.91\n")
    assert sweeps.printed_figures(path, ["input_noise_uv"]) == {"input_noise_uv": 12.22}
    for text in ("input_noise_uv = twelve\n", "", "input_noise_uv = 1\ninput_noise_uv = 2\n"):
        path.write_text(text)
        with pytest.raises(sweeps.SweepError):
            sweeps.printed_figures(path, ["input_noise_uv"])
