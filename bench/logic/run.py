import argparse
import os
import pathlib
import re
import subprocess
import sys

from bench.logic import checks

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "apprel_ctrl"

CASES = [f"lock_{corner}_{ratio}" for corner in ("tt", "slow", "fast") for ratio in (24, 28, 32)] + [
    "band_boundary", "calibration_fails", "reference_lost", "loss_on_phase_error", "loss_on_vctrl",
    "ratio_illegal", "reset_in_search", "start_cleared"]


class SimulatorError(RuntimeError):
    pass


def run_cases(folder, cases):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SimulatorError(f"cocotb 2 is not installed: {error}") from None

    runner = get_runner("icarus")
    build = folder / "build"
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=build, build_args=["-g2012", "-Wall"],
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    except Exception as error:
        raise SimulatorError(f"Icarus could not compile the RTL: {error} (see {folder / 'build.log'})") from None

    environment = {"PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])}
    passed = []
    for case in cases:
        results = folder / f"{case}.xml"
        results.unlink(missing_ok=True)
        try:
            runner.test(test_module="bench.logic.test_ctrl", hdl_toplevel=TOP, testcase=case, build_dir=build,
                        test_dir=folder, results_xml=str(results), extra_env=environment, seed=1,
                        log_file=folder / f"{case}.log")
        except Exception as error:
            print(f"{case}: simulator stopped: {error}", file=sys.stderr)
        try:
            case_passed, case_failed = checks.case_results(results)
        except ValueError as error:
            print(f"{case}: no results: {error}", file=sys.stderr)
            continue
        passed += case_passed
        print(f"{case}: {'passed' if case in case_passed else 'FAILED'}", file=sys.stderr)
    return checks.failure_count(cases, passed)


def run_reset_test(folder):
    image = folder / "reset_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "reset_tb", "-o", str(image),
                       str(ROOT / "bench" / "logic" / "reset_tb.sv"), *map(str, SOURCES)]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode:
        raise SimulatorError(f"Icarus could not compile the reset test:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    return reset_unknowns(run.stdout, run.returncode)


def reset_unknowns(output, returncode=0):
    found = re.findall(r"(?m)^rtl\.reset_unknowns = (\d+)$", output)
    if returncode or len(found) != 1:
        raise SimulatorError("the reset test stopped without its count")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description="self-checking bench and reset test of the control logic")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else runs/logic/bench)")
    parser.add_argument("--cases", help="comma-separated cases (default all)")
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "runs" / "logic" / "bench")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = arguments.cases.split(",") if arguments.cases else CASES
    unknown = [case for case in cases if case not in CASES]
    if unknown:
        parser.error(f"no case {', '.join(unknown)}")

    try:
        unknowns = run_reset_test(folder)
        failures = run_cases(folder, cases)
    except SimulatorError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
