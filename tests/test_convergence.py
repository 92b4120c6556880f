import pytest

from radsync import convergence
from radsync.convergence import Bound, ConvergenceError

LIMITS = {"spec": [
    {"name": "gain_1mhz", "figure": "gain.gain_1mhz", "min": 32.0, "max": 48.0},
    {"name": "range_ratio", "figure": "gain.range_ratio", "min": 0.985, "max": 1.0149},
    {"name": "range_ratio_typical", "figure": "gain.range_ratio", "min": 0.995, "max": 1.005, "corners": ["tt"]},
    {"name": "main_function_typical", "figure": "main.reading_error_pct", "max": 3.0, "corners": ["tt"]},
    {"name": "main_function", "figure": "main.reading_error_pct", "max": 10.0},
    {"name": "ota_phase_margin", "figure": "stability.ota_dm_pm_deg", "min": 60.0},
    {"name": "offset_untrimmed_sigma", "figure": "offset.untrimmed_uv", "samples": 20},
]}


def write_log(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_each_run_gives_the_figures_that_it_printed(tmp_path):
    write_log(tmp_path / "spec" / "gain" / "tt_tighten_0.0", "command.log",
              "gain_untrimmed_1mhz = 39.528\ngain_code = 4\nrange_ratio = 0.99837\nsome other line\n")
    assert convergence.read_figures(tmp_path, "gain") == {
        "tt": {"gain_untrimmed_1mhz": 39.528, "gain_code": 4.0, "range_ratio": 0.99837}}
    for sample, trimmed in ((1, "40.5"), (2, "12.25")):
        run = tmp_path / "spec" / "offset" / f"tt_tighten_1.0_sample_{sample}"
        write_log(run, "run.log", "supply = 1.8\n")
        write_log(run, "post.log", f"trimmed_uv = {trimmed}\ncode_1mhz = 31\n")
    runs = convergence.read_figures(tmp_path, "offset")
    assert runs == {"tt_sample_1": {"trimmed_uv": 40.5, "code_1mhz": 31.0},
                    "tt_sample_2": {"trimmed_uv": 12.25, "code_1mhz": 31.0}}
    write_log(tmp_path / "spec" / "quadrature" / "ss_hot_phase_trtol_1.0_tighten_1.0", "command.log", "quad_ratio_pct = 0.8\n")
    assert convergence.read_figures(tmp_path, "quadrature") == {"ss_hot": {"quad_ratio_pct": 0.8}}


def test_a_garbled_or_missing_run_fails(tmp_path):
    run = tmp_path / "spec" / "gain" / "tt_tighten_1.0"
    write_log(run, "command.log", "gain_1mhz = 39.5\nrange_ratio = nan?\n")
    with pytest.raises(ConvergenceError):
        convergence.read_figures(tmp_path, "gain")
    write_log(run, "command.log", "gain_1mhz = 39.5\ngain_1mhz = 39.6\n")
    with pytest.raises(ConvergenceError):
        convergence.read_figures(tmp_path, "gain")
    (run / "command.log").unlink()
    write_log(run, "run.log", "gain_1mhz = 39.5\n")
    with pytest.raises(ConvergenceError):
        convergence.read_figures(tmp_path, "gain")
    with pytest.raises(ConvergenceError):
        convergence.read_figures(tmp_path, "offset")


def test_cpu_is_user_plus_system(tmp_path):
    path = tmp_path / "time.txt"
    path.write_text("cpu_seconds = 610.25 4.75\n")
    assert convergence.read_cpu(path) == pytest.approx(615.0)
    path.write_text("Command exited with non-zero status 1\ncpu_seconds = 1.5 0.5\n")
    assert convergence.read_cpu(path) == pytest.approx(2.0)
    path.write_text("cpu_seconds = 610.25\n")
    with pytest.raises(ConvergenceError):
        convergence.read_cpu(path)
    with pytest.raises(ConvergenceError):
        convergence.read_cpu(tmp_path / "none.txt")


def test_a_tenth_of_a_lone_bound_or_of_half_a_window():
    judged = convergence.bounds(LIMITS, "gain", "ss_hot")
    assert judged["gain_1mhz"].allowed == pytest.approx(0.8)
    assert judged["range_ratio"].allowed == pytest.approx(0.001495)
    assert convergence.bounds(LIMITS, "main", "ss_hot")["reading_error_pct"].allowed == pytest.approx(1.0)
    assert convergence.bounds(LIMITS, "stability", "tt")["ota_dm_pm_deg"].allowed == pytest.approx(6.0)
    # a row with no bound judges nothing
    assert convergence.bounds(LIMITS, "offset", "tt") == {}


def test_the_tightest_row_at_the_corner_whatever_its_place():
    assert convergence.bounds(LIMITS, "gain", "tt")["range_ratio"] == Bound("range_ratio_typical", pytest.approx(0.0005),
                                                                            "0.995 to 1.005")
    reversed_rows = {"spec": list(reversed(LIMITS["spec"]))}
    assert convergence.bounds(reversed_rows, "gain", "tt")["range_ratio"].row == "range_ratio_typical"
    assert convergence.bounds(LIMITS, "main", "tt")["reading_error_pct"].allowed == pytest.approx(0.3)
    assert convergence.bounds(reversed_rows, "main", "tt")["reading_error_pct"].allowed == pytest.approx(0.3)


def test_a_move_under_the_tenth_converges_and_one_over_it_does_not():
    judged = convergence.bounds(LIMITS, "gain", "tt")
    own = {"tt": {"gain_1mhz": 39.528, "range_ratio": 0.99837, "gain_code": 4.0}}
    tight = {"tt": {"gain_1mhz": 39.544, "range_ratio": 0.99780, "gain_code": 4.0}}
    lines = {line.figure: line for line in convergence.compare(own, tight, judged, ("gain_code",))}
    assert lines["gain_1mhz"].move == pytest.approx(0.016)
    assert lines["gain_1mhz"].converged is True
    assert lines["range_ratio"].move == pytest.approx(0.00057)
    assert lines["range_ratio"].converged is False
    assert lines["gain_code"].converged is None
    # the same figures with the settings swapped move as far
    swapped = {line.figure: line for line in convergence.compare(tight, own, judged, ("gain_code",))}
    assert swapped["range_ratio"].move == pytest.approx(0.00057)
    assert swapped["range_ratio"].converged is False


def test_a_missing_figure_or_run_fails():
    judged = convergence.bounds(LIMITS, "gain", "tt")
    own = {"tt": {"gain_1mhz": 39.5, "range_ratio": 0.998}}
    with pytest.raises(ConvergenceError):
        convergence.compare(own, {"tt": {"gain_1mhz": 39.5}}, judged)
    with pytest.raises(ConvergenceError):
        convergence.compare(own, {"tt sample 1": own["tt"]}, judged)
    # a shown figure that one side lacks is left out
    assert len(convergence.compare(own, own, judged, ("gain_code",))) == 2


def write_run(folder, bench, corner, tighten, figures, seconds):
    run = folder / f"{bench}-{corner}-{tighten}"
    text = "".join(f"{name} = {value}\n" for name, value in figures.items())
    write_log(run / "sim" / "spec" / bench / f"{corner}_tighten_{tighten}.0", "command.log", text)
    (run / "time.txt").write_text(f"cpu_seconds = {seconds} 0\n")


def test_the_table_is_written_and_a_move_over_the_tenth_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(convergence, "RUNS", (("gain", "gain"),))
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "range_ratio"\nfigure = "gain.range_ratio"\nmin = 0.985\nmax = 1.0149\n')
    for corner in convergence.CORNERS:
        write_run(tmp_path / "runs", "gain", corner, 0, {"range_ratio": 0.99837}, 180)
        write_run(tmp_path / "runs", "gain", corner, 1, {"range_ratio": 0.99827}, 420)
    out = tmp_path / "convergence.rst"
    assert convergence.main([str(tmp_path / "runs"), str(limits), str(out), "--run", "a test"]) == 0
    text = out.read_text()
    assert "Generated by radsync/convergence.py" in text and "a test" in text
    assert "     - 0.0001\n     - 0.001495 (range_ratio, 0.985 to 1.0149)\n     - yes" in text
    assert "     - 3.0\n     - 7.0" in text
    (tmp_path / "runs" / "gain-tt-1" / "sim" / "spec" / "gain" / "tt_tighten_1.0" / "command.log").write_text(
        "range_ratio = 1.0\n")
    assert convergence.main([str(tmp_path / "runs"), str(limits), str(out), "--run", "a test"]) == 1
    assert "     - NO" in out.read_text()
    assert "- gain, tt: range_ratio 0.99837 to 1\n" in out.read_text()


def test_a_figure_that_moved_is_listed_with_the_shown_figures_of_its_run(tmp_path, monkeypatch):
    monkeypatch.setattr(convergence, "RUNS", (("offset", "offset"),))
    monkeypatch.setattr(convergence, "CORNERS", ("ss_hot",))
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "offset_trimmed"\nfigure = "offset.trimmed_uv"\nmax = 500.0\n')
    write_run(tmp_path / "runs", "offset", "ss_hot", 0, {"trimmed_uv": 155.58, "code_1mhz": 30, "untrimmed_uv": -1}, 1)
    write_run(tmp_path / "runs", "offset", "ss_hot", 1, {"trimmed_uv": 103.43, "code_1mhz": 31, "untrimmed_uv": -1}, 1)
    out = tmp_path / "convergence.rst"
    assert convergence.main([str(tmp_path / "runs"), str(limits), str(out), "--run", "a test"]) == 1
    assert "- offset, ss_hot: trimmed_uv 155.58 to 103.43 (code_1mhz 30 to 31)\n" in out.read_text()
