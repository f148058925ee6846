import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "apprel_ctrl"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
TIMING_CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 40 * 60
STA_TIMEOUT_S = 10 * 60
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# REPORT PARSING

def section(text, name):
    """Text between the SECTION and END lines that flow/timing.tcl prints around each report."""
    found = re.findall(rf"(?ms)^SECTION {name}$\n(.*?)^END {name}$", text)
    if len(found) != 1:
        raise FlowError(f"the report has {len(found)} '{name}' sections, not one")
    return found[0]


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"'{text}' is not a number") from None
    # OpenSTA prints about 1e30 for a slack that has no constrained path.
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"'{text}' is not a usable figure")
    return value


def worst_slack(report, check):
    """Worst setup ('max') or hold ('min') slack in ns from report_worst_slack."""
    name = {"max": "setup", "min": "hold"}[check]
    lines = [line.strip() for line in section(report, name).splitlines() if line.strip()]
    found = [line for line in lines if line.startswith(f"worst slack {check} ")]
    if len(found) != 1 or len(lines) != 1:
        raise FlowError(f"the {name} section holds {lines!r}, not one 'worst slack {check}' line")
    return number(found[0].split()[-1])


def setup_problems(report):
    """Lines of check_setup: unconstrained endpoints, unclocked registers, loops and the like."""
    return [line.strip() for line in section(report, "checks").splitlines() if line.strip()]


def unannotated_drivers(report):
    """Driver pins that the SPEF leaves without parasitics, less the clock tree's dummy loads."""
    text = section(report, "parasitics")
    counts = re.findall(r"(?m)^Found (\d+) (unannotated|partially unannotated) drivers\.$", text)
    if sorted(kind for _, kind in counts) != ["partially unannotated", "unannotated"]:
        raise FlowError("the parasitics section does not give both counts of unannotated drivers")
    pins = [line.strip() for line in text.splitlines() if line.startswith(" ") and line.strip()]
    if len(pins) != sum(int(count) for count, _ in counts):
        raise FlowError("the parasitics section lists a different number of pins than it counts")
    # The tree builder's dummy loads balance a branch and drive no net.
    return [pin for pin in pins if not pin.startswith("clkload")]


def power_mw(report):
    """Total power in mW from the Total row of report_power, which is in watts."""
    rows = [line.split() for line in section(report, "power").splitlines() if line.startswith("Total")]
    if len(rows) != 1:
        raise FlowError(f"the power section has {len(rows)} Total rows, not one")
    if len(rows[0]) < 5:
        raise FlowError(f"the power Total row is cut short: {' '.join(rows[0])}")
    return 1e3 * number(rows[0][4])


def design_size(report):
    """Cells and their area (um2) from report_cell_usage, fill cells left out."""
    rows = {name.strip(): (int(count), number(area))
            for name, count, area in re.findall(rf"(?m)^\s*(\S.*?)\s+(\d+)\s+({NUMBER})\s*$", section(report, "size"))}
    if "Total" not in rows:
        raise FlowError("the size section has no Total row")
    fill = rows.get("Fill cell", (0, 0.0))
    return rows["Total"][0] - fill[0], rows["Total"][1] - fill[1]


def route_violations(log):
    """Violations left by the detailed router: the last count that its log gives."""
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.?\s*$", log)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    last = counts[-1].rstrip(".")
    if not last.isdigit():
        raise FlowError(f"'{last}' is not a count of violations")
    return int(last)


def drc_markers(report):
    """Violations listed in the router's DRC report, one 'violation type' line each."""
    return len(re.findall(r"(?m)^\s*violation type:", report))


def worst(values):
    """Worst slack over corners, with the corner that gives it."""
    if not values:
        raise FlowError("no corner was timed")
    corner = min(values, key=values.get)
    return values[corner], corner


# FLOW

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def need(tool):
    if shutil.which(tool) is None:
        raise FlowError(f"{tool} is not on PATH")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the flow scripts")
    return pathlib.Path(home)


def run_flow(folder, cores):
    home = flow_home()
    for tool in ("make", "yosys", "openroad", "klayout"):
        need(tool)
    if not sorted((ROOT / "rtl").glob("*.sv")):
        raise FlowError("rtl/ holds no SystemVerilog")

    # Every run starts empty, because the flow reuses whatever results it finds.
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / part, ignore_errors=True)

    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={folder}", f"NUM_CORES={cores}"]
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    with open(folder / "flow.log", "w") as log:
        try:
            done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment,
                                  timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {FLOW_TIMEOUT_S // 60} minutes (see {folder / 'flow.log'})") from None
    if done.returncode:
        tail = (folder / "flow.log").read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"the flow stopped with status {done.returncode}:\n" + "\n".join(tail))


def results_of(folder):
    return folder / "results" / PLATFORM / DESIGN / "base"


def run_sta(folder, role, corner):
    home = flow_home()
    results = results_of(folder)
    environment = dict(os.environ,
                       FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_SDC=str(FLOW / "constraints.sdc"),
                       FLOW_LIBERTY=str(home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
                       FLOW_ROLE=role)
    for name in ("FLOW_ODB", "FLOW_SPEF", "FLOW_LIBERTY"):
        if not pathlib.Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")
    log = folder / f"sta_{role}_{corner}.log"
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment,
                              timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"openroad ran past {STA_TIMEOUT_S // 60} minutes on the {role} report at {corner}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FlowError(f"openroad stopped with status {done.returncode} on the {role} report at {corner} (see {log})")
    return done.stdout


def draw(folder, picture):
    home = flow_home()
    command = ["klayout", "-zz", "-rd", f"gds={results_of(folder) / '6_final.gds'}",
               "-rd", f"lyp={home / 'platforms' / PLATFORM / 'sg13g2.lyp'}", "-rd", f"png={picture}",
               "-r", str(FLOW / "layout_png.py")]
    picture.unlink(missing_ok=True)
    done = subprocess.run(command, capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    if done.returncode or not picture.is_file():
        raise FlowError(f"klayout drew no picture:\n{done.stdout}{done.stderr}")


def measure(folder, jobs):
    runs = [("timing", corner) for corner in TIMING_CORNERS] + [("power", "typical")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        reports = dict(zip(runs, pool.map(lambda run: run_sta(folder, *run), runs)))

    setup = {corner: worst_slack(reports["timing", corner], "max") for corner in TIMING_CORNERS}
    hold = {corner: worst_slack(reports["timing", corner], "min") for corner in TIMING_CORNERS}
    for corner in TIMING_CORNERS:
        for line in setup_problems(reports["timing", corner]):
            print(f"# check_setup at {corner}: {line}")
        missing = unannotated_drivers(reports["timing", corner])
        if missing:
            raise FlowError(f"{len(missing)} drivers have no parasitics at {corner}: {' '.join(missing[:10])}")

    power = reports["power", "typical"]
    cells, area = design_size(power)

    results = results_of(folder)
    route_log = folder / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"{route_log} is missing")
    violations = route_violations(route_log.read_text(errors="replace"))
    drc_report = folder / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    if drc_report.is_file():
        violations = max(violations, drc_markers(drc_report.read_text(errors="replace")))
    if not (results / "6_final.gds").is_file():
        raise FlowError("the flow wrote no 6_final.gds")

    return {"setup": setup, "hold": hold, "power_mw": power_mw(power), "route_violations": violations,
            "cells": cells, "area_um2": area}


def main():
    parser = argparse.ArgumentParser(description="stock OpenROAD flow of the control logic, with timing and power")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--cores", type=int, default=2, help="cores for the flow and its reports (default 2)")
    parser.add_argument("--reports-only", action="store_true", help="time an earlier run in the folder again")
    parser.add_argument("--picture", help="also draw the routed layout into this PNG")
    arguments = parser.parse_args()
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(arguments.dir or (pathlib.Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    start, wall = cpu_seconds(), time.monotonic()
    try:
        if not arguments.reports_only:
            run_flow(folder, arguments.cores)
        flow_cpu, flow_wall = cpu_seconds() - start, time.monotonic() - wall
        figures = measure(folder, min(arguments.cores, 3))
        if arguments.picture:
            draw(folder, pathlib.Path(arguments.picture).resolve())
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    setup, setup_corner = worst(figures["setup"])
    hold, hold_corner = worst(figures["hold"])
    for corner in TIMING_CORNERS:
        print(f"# {corner}: setup {figures['setup'][corner]:.4f} ns, hold {figures['hold'][corner]:.4f} ns, "
              f"5 % derate")
    print(f"# worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"# {figures['cells']} cells, {figures['area_um2']:.0f} um2, fill cells aside")
    print(f"# flow: {flow_wall:.0f} s of wall time, {flow_cpu:.0f} s of CPU; whole bench: "
          f"{time.monotonic() - wall:.0f} s of wall time, {cpu_seconds() - start:.0f} s of CPU")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"power_mw = {figures['power_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
