import pytest

from radsync import spread


def make_run(folder, post):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\nvdd#branch  -9.2e-05\n")
    (folder / "post.log").write_text(post)


def test_mean_and_sigma_over_the_samples(tmp_path):
    for sample, value in enumerate([-100.0, 50.0, 140.0, -250.0], start=1):
        make_run(tmp_path / f"tt_sample_{sample}", f"offset_gain = 39.2\nuntrimmed_uv = {value}\n")
    result = spread.spread(tmp_path, ["untrimmed_uv", "offset_gain"])
    mean, sigma, runs = result["untrimmed_uv"]
    assert runs == 4
    assert mean == pytest.approx(-40.0)
    assert sigma == pytest.approx(171.464, abs=1e-3)
    assert result["offset_gain"][:2] == (pytest.approx(39.2), pytest.approx(0.0))


def test_a_missing_figure_or_garbled_value_fails(tmp_path):
    make_run(tmp_path / "tt_sample_1", "untrimmed_uv = 12.5\n")
    make_run(tmp_path / "tt_sample_2", "trimmed_uv = 80.0\n")
    with pytest.raises(spread.SpreadError, match="tt_sample_2 printed no untrimmed_uv"):
        spread.spread(tmp_path, ["untrimmed_uv"])
    (tmp_path / "tt_sample_2" / "post.log").write_text("untrimmed_uv = 1.2.3\n")
    with pytest.raises(spread.SpreadError, match="not a number"):
        spread.spread(tmp_path, ["untrimmed_uv"])


def test_one_run_or_no_folder_fails(tmp_path):
    with pytest.raises(spread.SpreadError, match="no bench folder"):
        spread.spread(tmp_path / "absent", ["untrimmed_uv"])
    make_run(tmp_path / "tt_sample_1", "untrimmed_uv = 12.5\n")
    with pytest.raises(spread.SpreadError, match="a sigma needs two"):
        spread.spread(tmp_path, ["untrimmed_uv"])
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(spread.SpreadError, match="holds no log"):
        spread.spread(tmp_path, ["untrimmed_uv"])
