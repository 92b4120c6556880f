import pytest

from radsync import jobs


def test_rate_is_runs_over_their_mean_time():
    assert jobs.rate([10.0, 10.0, 10.0, 10.0]) == pytest.approx(0.4)
    assert jobs.rate([20.0, 40.0]) == pytest.approx(2 / 30)


def test_every_core_where_it_does_clearly_more_work():
    # four at 23.5 s, eight at 32.4 s: eight do 1.45 times the work
    assert jobs.choose(8, [23.5] * 4, [32.4] * 8) == 8
    # four at 15 s, eight at 85 s: eight do 0.35 times the work
    assert jobs.choose(8, [15.0] * 4, [85.0] * 8) == 4
    # eight at 1.1 times the rate of four is not worth the risk
    assert jobs.choose(8, [20.0] * 4, [20.0 * 2 / 1.1] * 8) == 4


def test_the_worse_mean_decides_whichever_run_is_slow():
    fast_first = jobs.choose(8, [20.0, 20.0, 20.0, 20.0], [10.0, 60.0, 30.0, 30.0, 30.0, 30.0, 30.0, 30.0])
    slow_first = jobs.choose(8, [20.0, 20.0, 20.0, 20.0], [60.0, 10.0, 30.0, 30.0, 30.0, 30.0, 30.0, 30.0])
    assert fast_first == slow_first == 8
    assert jobs.choose(8, [20.0] * 4, [60.0] * 8) == 4


def test_small_machines_use_every_core():
    assert jobs.choose(2, [], []) == 2
    assert jobs.choose(4, [], []) == 4


def test_a_log_without_its_time_fails():
    assert jobs.analysis_seconds("Total iterations = 3079\nTransient analysis time = 1.6899\n") == pytest.approx(1.6899)
    with pytest.raises(RuntimeError):
        jobs.analysis_seconds("Total iterations = 3079\n")
    with pytest.raises(RuntimeError):
        jobs.analysis_seconds("Transient analysis time = \n")
    with pytest.raises(ValueError):
        jobs.rate([])
    with pytest.raises(ValueError):
        jobs.rate([0.0, 1.0])


def fake_root(tmp_path, main):
    (tmp_path / "design").mkdir()
    (tmp_path / "benches").mkdir()
    for name in jobs.DESIGN:
        (tmp_path / "design" / f"{name}.spice").write_text(f".subckt {name} a b\nmn1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    (tmp_path / "design" / "wrapper.spice").write_text('.model cosim d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
    (tmp_path / "benches" / "main.sp").write_text(main)
    return tmp_path


def test_the_probe_is_the_main_deck_cut_short(tmp_path):
    root = fake_root(tmp_path, "title\n.include $ROOT/design/wrapper.spice\nVdd vdd 0 1.8\n"
                               ".control\ntran 50n 258u\n.endc\n.end\n")
    deck = jobs.probe_deck("/nowhere", root)
    assert "Xmn1 a b b b sky130_fd_pr__nfet_01v8" in deck
    assert f'sim_args=["{root}/build/x.vvp"]' in deck
    assert "Vdd vdd 0 1.8" in deck
    assert f"tran 50n {jobs.STOP}" in deck and "258u" not in deck
    assert "/nowhere/sky130A/libs.tech/combined/continuous/models_fet.spice" in deck


def test_a_main_deck_without_control_fails(tmp_path):
    root = fake_root(tmp_path, "title\nVdd vdd 0 1.8\n.end\n")
    with pytest.raises(RuntimeError):
        jobs.probe_deck("/nowhere", root)
