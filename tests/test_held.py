import pytest

from radsync import held

SIGNED = {"1v7_0c": -0.42, "1v7_70c": 1.31, "1v9_0c": -2.11, "1v9_70c": 0.19}


def write_run(folder, corner, signed, gain_code=4, phase_code=6):
    (folder / corner).mkdir(parents=True)
    lines = [f"gain_code = {gain_code}", f"phase_code = {phase_code}", "quad_ratio_pct = 0.3"]
    for label, value in signed.items():
        lines += [f"quad_held_signed_pct_{label} = {value}", f"quad_held_pct_{label} = {abs(value)}"]
    (folder / corner / "command.log").write_text("\n".join(lines) + "\n")


def three_runs(folder, ff=SIGNED):
    write_run(folder, "tt", {label: value / 10 for label, value in SIGNED.items()})
    write_run(folder, "ss_hot", {label: value / 5 for label, value in SIGNED.items()}, 2, 5)
    write_run(folder, "ff_cold", ff, 7, 9)


def test_every_silicon_and_crossing_is_a_row_with_its_limit(tmp_path):
    three_runs(tmp_path)
    table = held.rows(tmp_path)
    assert len(table) == 12
    fast = [row for row in table if row["process"] == "ff"]
    assert fast[0]["passives"] == "low"
    assert [(row["vdd"], row["temp"]) for row in fast] == [(1.7, 0.0), (1.7, 70.0), (1.9, 0.0), (1.9, 70.0)]
    assert [row["held_quad_pct"] for row in fast] == [-0.42, 1.31, -2.11, 0.19]
    assert [row["meets"] for row in fast] == [True, True, False, True]
    assert (fast[0]["gain_code"], fast[0]["phase_code"]) == (7, 9)


def test_the_worst_reading_is_the_largest_in_magnitude_in_either_order(tmp_path):
    three_runs(tmp_path)
    assert held.worst(held.rows(tmp_path))["held_quad_pct"] == -2.11
    other = tmp_path / "other"
    three_runs(other, ff={"1v7_0c": -0.42, "1v7_70c": 2.3, "1v9_0c": -2.11, "1v9_70c": 0.19})
    assert held.worst(held.rows(other))["held_quad_pct"] == 2.3


def test_the_table_records_failures_too(tmp_path):
    three_runs(tmp_path)
    out = tmp_path / "held.csv"
    assert held.main([str(tmp_path), str(out), "--run", "make held-quadrature at abc"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# make held-quadrature at abc")
    assert lines[1] == "process,passives,gain_code,phase_code,trim_quad_pct,vdd,temp,held_quad_pct,meets_2pct"
    assert "ff,low,7,9,0.3,1.9,0,-2.11,no" in lines
    assert all(len(line.split(",")) == 9 for line in lines[1:])
    assert len(lines) == 14


def test_a_missing_run_or_crossing_or_a_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "tt", SIGNED)
    write_run(tmp_path, "ss_hot", SIGNED)
    with pytest.raises(held.HeldError):
        held.rows(tmp_path)
    write_run(tmp_path, "ff_cold", {"1v7_0c": 0.1})
    with pytest.raises(held.HeldError):
        held.rows(tmp_path)
    (tmp_path / "ff_cold" / "command.log").write_text("gain_code = 7\nphase_code = nine\n")
    with pytest.raises(held.HeldError):
        held.rows(tmp_path)
    assert held.main([str(tmp_path), str(tmp_path / "x.csv"), "--run", "r"]) == 1
