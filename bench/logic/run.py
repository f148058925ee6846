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

COCOTB_CASES = [f"lock_{corner}_{ratio}" for corner in ("tt", "slow", "fast") for ratio in (24, 28, 32)] + [
    "band_boundary", "calibration_fails", "reference_lost", "reference_lost_long", "reference_lost_in_search",
    "loss_on_phase_error", "loss_on_vctrl", "ratio_illegal", "reset_in_search", "start_cleared"]
MONITOR_CASE = "monitor_jitter"
CASES = COCOTB_CASES + [MONITOR_CASE]
MONITOR_LOCKED_CYCLES = 120000
MONITOR_FIGURES = ("false_losses", "lock_drops", "locked_cycles", "detected")


class SimulatorError(RuntimeError):
    pass


# COCOTB CASES

def run_cases(folder, cases):
    """Names of the cases that passed. A simulator that stops without its results ends the run."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SimulatorError(f"cocotb 2 is not installed: {error}") from None

    runner = get_runner("icarus")
    build = folder / "build"
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=build, build_args=["-g2012", "-Wall"],
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    except (Exception, SystemExit) as error:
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
            case_passed, _ = checks.case_results(results)
        except (Exception, SystemExit) as error:
            raise SimulatorError(f"{case}: the simulation stopped without its results ({error}), "
                                 f"see {folder / (case + '.log')}") from None
        passed += case_passed
        print(f"{case}: {'passed' if case in case_passed else 'FAILED'}", file=sys.stderr)
    return passed


# MONITOR WITH A JITTERED FEEDBACK CLOCK

def monitor_figures(output, returncode=0):
    found = {}
    for name in MONITOR_FIGURES:
        values = re.findall(rf"(?m)^monitor\.{name} = (\d+)$", output)
        if len(values) != 1:
            raise SimulatorError(f"the monitor test stopped without its {name}")
        found[name] = int(values[0])
    if returncode:
        raise SimulatorError(f"the monitor test exited with {returncode}")
    return found


def monitor_passed(figures):
    return (figures["false_losses"] == 0 and figures["lock_drops"] == 0
            and figures["locked_cycles"] >= MONITOR_LOCKED_CYCLES and figures["detected"] == 1)


def run_monitor_test(folder):
    image = folder / "monitor_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "monitor_tb",
                       f"-Pmonitor_tb.LOCKED_CYCLES={MONITOR_LOCKED_CYCLES}", "-Pmonitor_tb.SEED=1",
                       "-o", str(image), str(ROOT / "bench" / "logic" / "monitor_tb.sv"), *map(str, SOURCES)]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode:
        raise SimulatorError(f"Icarus could not compile the monitor test:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / f"{MONITOR_CASE}.log").write_text(run.stdout + run.stderr)
    figures = monitor_figures(run.stdout, run.returncode)
    passed = monitor_passed(figures)
    print(f"{MONITOR_CASE}: {'passed' if passed else 'FAILED'} "
          f"({', '.join(f'{name} {value}' for name, value in figures.items())})", file=sys.stderr)
    return passed


# RESET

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
        passed = []
        if MONITOR_CASE in cases and run_monitor_test(folder):
            passed.append(MONITOR_CASE)
        passed += run_cases(folder, [case for case in cases if case in COCOTB_CASES])
    except SimulatorError as error:
        print(error, file=sys.stderr)
        return 1
    failed = [case for case in cases if case not in passed]
    if failed:
        print(f"failed cases: {', '.join(failed)}", file=sys.stderr)
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {checks.failure_count(cases, passed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
