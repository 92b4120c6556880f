"""Runs the logic bench in Icarus through cocotb and prints its figures.

Usage: python3 benches/logic/run.py WORK_FOLDER. The model's parameter file comes
from MODEL_PARAMETERS (default benches/logic/model_tt.json). A run that did not
finish prints no figures and exits non-zero.
"""

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path[:0] = [str(ROOT), str(HERE)]

import figures  # noqa: E402
from radsync import model  # noqa: E402

RTL = ROOT / "rtl" / "radsync_logic.sv"
SEED = 20240611


def main(work: Path) -> int:
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    parameters_path = Path(os.environ.get("MODEL_PARAMETERS", "benches/logic/model_tt.json")).resolve()
    try:
        model.load(parameters_path)
    except model.ModelError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"logic: model parameters {parameters_path}")

    cases_path, reset_path, results_path = work / "cases.json", work / "reset.json", work / "results.xml"
    for stale in (cases_path, reset_path, results_path):
        stale.unlink(missing_ok=True)

    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    # The runner lays its own environment over extra_env, so the bench's settings go
    # into this process's environment.
    os.environ.update(MODEL_PARAMETERS=str(parameters_path), LOGIC_CASES=str(cases_path),
                      LOGIC_RESET=str(reset_path))
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="radsync_logic", build_dir=work / "sim_build",
                     build_args=["-Wall"], always=True, log_file=work / "build.log")
        runner.test(test_module="sequencer_bench", hdl_toplevel="radsync_logic",
                    build_dir=work / "sim_build", test_dir=work, seed=SEED,
                    results_xml=str(results_path), log_file=work / "sim.log")
    except (RuntimeError, SystemExit) as error:
        print(f"logic: the Icarus run failed ({error}); see {work}/build.log and sim.log",
              file=sys.stderr)
        return 1

    try:
        tests, failed = get_results(results_path)
        if tests != 2 or failed:
            raise figures.BenchError(f"{failed} of {tests} cocotb tests broke; see {work}/sim.log")
        cases = figures.read_cases(cases_path)
        unknown = figures.read_reset(reset_path)
    except (RuntimeError, figures.BenchError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print("\n".join(figures.report(cases, unknown)))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(Path(sys.argv[1])))
