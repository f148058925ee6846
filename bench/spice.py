"""Run ngspice decks on the kit's models at one of the specification's corners."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import threading
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "apprel.limits.toml"
BUILD = pathlib.Path(os.environ.get("APPREL_NETLISTS", ROOT / "build"))

LIBRARIES = {
    "mos": ("cornerMOSlv.lib", "cornerMOShv.lib"),
    "res": ("cornerRES.lib",),
    "cap": ("cornerCAP.lib",),
    "hbt": ("cornerHBT.lib",),
    "dio": ("cornerDIO.lib",),
}
PASSIVE_SECTIONS = {None: "typ", "wcs": "wcs", "bcs": "bcs"}
RUNNING = set()
RUNNING_LOCK = threading.Lock()
STOPPED = threading.Event()
FAILURES = re.compile(r"(?im)^.*(error|timestep too small|singular matrix|no convergence|aborted).*$")


class SimulationError(RuntimeError):
    pass


def kit_models():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def corner(name):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SimulationError(f"no corner {name} in {LIMITS.name}")
    return corners[name]


def header(name):
    """The corner's model sections and parameters, or signoff's own header when a bench runs under it."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return pathlib.Path(given).read_text()
    return corner_header(corner(name), name)


def corner_header(entry, name):
    """Model sections, temperature and supplies of a corner given as a dict of the limits file's keys."""
    models = kit_models() / "models"
    lines = [f"* {name}"]
    for kind, files in LIBRARIES.items():
        if kind in ("mos", "dio"):
            section = f"{kind}_{entry['process']}"
        else:
            section = f"{kind}_{PASSIVE_SECTIONS[entry.get(kind)]}"
        lines += [f".lib {models / file} {section}" for file in files]
    lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
    lines.append(f".temp {entry['temp']}")
    lines.append(f".param vdd={entry['vdd']}")
    for key, value in entry.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def supplies(name):
    """(vdd, vcc, temp) of a corner, from signoff's environment when it runs the bench."""
    if os.environ.get("SIGNOFF_HEADER"):
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_TEMP"])
    entry = corner(name)
    return float(entry["vdd"]), float(entry["params"]["vcc"]), float(entry["temp"])


def cells(names, folder=None):
    """Subcircuits of the named blocks: signoff's netlist when it runs the bench, else build/ or folder."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given and folder is None:
        return pathlib.Path(given).read_text()
    text = []
    for name in names:
        path = pathlib.Path(folder or BUILD) / f"{name}.spice"
        if not path.exists():
            raise SimulationError(f"{path} is missing; run make netlists")
        text.append(path.read_text())
    return "\n".join(text)


def run(deck, folder, timeout=3600):
    """Run a deck in batch mode in its own folder and return the log; raise on any ngspice failure."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_models() / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with RUNNING_LOCK:
        if STOPPED.is_set():
            raise SimulationError(f"not started in {folder}: the bench has stopped")
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True, env=environment)
        RUNNING.add(process)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise SimulationError(f"ngspice ran past {timeout} s in {folder}") from None
    finally:
        with RUNNING_LOCK:
            RUNNING.discard(process)
    log = stdout + stderr
    (folder / "deck.log").write_text(log)
    if STOPPED.is_set():
        raise SimulationError(f"ngspice stopped in {folder}: the bench has stopped")
    failures = [match.group(0) for match in FAILURES.finditer(log) if "warning" not in match.group(0).lower()]
    if process.returncode != 0 or failures:
        raise SimulationError(f"ngspice failed in {folder}: " + "; ".join(failures[:3] or [f"exit {process.returncode}"]))
    return log


def stop_all():
    """Stop every ngspice run of this process and refuse new ones, after a failure that ends the bench."""
    with RUNNING_LOCK:
        STOPPED.set()
        for process in RUNNING:
            process.kill()


def figures(log):
    """Every 'name = number' line of a log, as floats."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log):
        try:
            found[name] = float(value)
        except ValueError:
            raise SimulationError(f"unreadable figure {name} = {value}") from None
    return found


def waveforms(path, names):
    """Columns that a wrdata line wrote: time, then each named vector."""
    path = pathlib.Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns, not {2 * len(names)}")
    result = {"time": data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1]
    return result


def main():
    parser = argparse.ArgumentParser(description="run a block testbench at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", required=True, help="comma-separated blocks that the deck instantiates")
    parser.add_argument("--dir", help="run folder (default runs/DECK/CORNER)")
    arguments = parser.parse_args()

    deck_path = pathlib.Path(arguments.deck)
    body = deck_path.read_text()
    title, _, rest = body.partition("\n")
    folder = arguments.dir or ROOT / "runs" / deck_path.stem / arguments.corner
    text = f"{title}\n{header(arguments.corner)}\n{cells(arguments.cells.split(','))}\n{rest}"
    try:
        log = run(text, folder)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures(log).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
