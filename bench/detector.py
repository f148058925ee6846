"""Frequency detection of the transistor detector and pump: net charge over a beat with the feedback off frequency."""

import argparse
import concurrent.futures
import os
import pathlib
import resource
import sys

from bench import spice
from model import detector

ROOT = pathlib.Path(__file__).resolve().parents[1]
REFERENCE_HZ = 100e6
FREQUENCY_ERROR = 0.01
# Input shapes of pll_top as measured on the top level at slow: ref_pfd high for 4.9 ns of each cycle,
# fb_pfd a 1.4 ns pulse.
REFERENCE_HIGH = 4.9e-9
FEEDBACK_HIGH = 1.4e-9
WINDOW_LEAD = 2e-9     # the window opens this long before the first edges, while both inputs are low
# The net charge over a beat at tt moves by 0.2 % (fb fast) and 0.6 % (fb slow) from an 8 ps step, at a
# third of the CPU.
MAX_STEP = 40e-12


def beat_cycles(error=FREQUENCY_ERROR):
    """Reference cycles in one beat between the reference and a feedback off by error."""
    cycles = 1 / abs(error)
    if abs(cycles - round(cycles)) > 1e-9:
        raise spice.SimulationError(f"a feedback error of {error} gives no whole number of cycles a beat")
    return round(cycles)


def deck(error, max_step=MAX_STEP):
    """pfd and cp deck with the feedback at (1 + error) times the reference, over one whole beat."""
    cycles = beat_cycles(error)
    feedback_hz = REFERENCE_HZ * (1 + error)
    start = detector.FIRST_EDGE - WINDOW_LEAD
    stop = start + cycles / REFERENCE_HZ
    reference = [detector.FIRST_EDGE + index / REFERENCE_HZ for index in range(cycles + 1)]
    feedback = [detector.FIRST_EDGE + index / feedback_hz
                for index in range(int((stop - detector.FIRST_EDGE) * feedback_hz) + 2)]
    sources = (detector.clock("refq", reference, REFERENCE_HIGH) + "\n"
               + detector.clock("fbq", feedback, FEEDBACK_HIGH))
    window = f"FROM={start * 1e9:g}n TO={stop * 1e9:g}n"
    lines = ["set num_threads=1", "save v(up) v(dn) v(vctrl) v(VCC) i(Vmeter)",
             f"tran {max_step * 1e12:g}p {stop * 1e9:g}n 0 {max_step * 1e12:g}p",
             f"meas tran beat_charge INTEG i(Vmeter) {window}",
             f"meas tran up_time INTEG v(up) {window}",
             f"meas tran dn_time INTEG v(dn) {window}",
             f"meas tran vctrl_end FIND v(vctrl) AT={stop * 1e9:g}n",
             "let up_high = up_time / v(VCC)[0]",
             "let dn_high = dn_time / v(VCC)[0]",
             'echo "beat_charge = $&beat_charge"',
             'echo "up_high = $&up_high"',
             'echo "dn_high = $&dn_high"',
             'echo "vctrl_end = $&vctrl_end"']
    control = "\n".join(lines)
    return f"{detector.circuit(sources)}\n.control\n{control}\n.endc\n.end\n"


def per_cycle(found, cycles):
    """Net charge (fC, positive: into VCTRL) and up and dn high times (ns) per reference cycle."""
    missing = [name for name in ("beat_charge", "up_high", "dn_high") if name not in found]
    if missing:
        raise spice.SimulationError(f"the beat deck printed no {', '.join(missing)}")
    return {"charge_fc": found["beat_charge"] / cycles * 1e15, "up_ns": found["up_high"] / cycles * 1e9,
            "dn_ns": found["dn_high"] / cycles * 1e9}


def simulate(corner, error, folder):
    title = f"* pfd and cp over one beat, feedback {error * 100:+g} % off the reference"
    text = f"{title}\n{spice.header(corner)}\n{spice.cells(detector.CELLS)}\n{deck(error)}"
    return per_cycle(spice.figures(spice.run(text, folder)), beat_cycles(error))


def main(argv=None):
    parser = argparse.ArgumentParser(description="net pump charge over a beat with the feedback 1 % fast and slow")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "runs" / "detector")))
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)

    base = pathlib.Path(arguments.dir) / arguments.corner
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    cases = {"fast": FREQUENCY_ERROR, "slow": -FREQUENCY_ERROR}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = {name: pool.submit(simulate, arguments.corner, error, base / name) for name, error in cases.items()}
        results = {}
        for name in cases:
            try:
                results[name] = runs[name].result()
            except spice.SimulationError as error:
                for queued in runs.values():
                    queued.cancel()
                spice.stop_all()
                print(f"feedback {name}: {error}", file=sys.stderr)
                return 1
    for name, found in results.items():
        print(f"up_ns_{name} = {found['up_ns']:.4f}")
        print(f"dn_ns_{name} = {found['dn_ns']:.4f}")
    print(f"down_fast_fc = {-results['fast']['charge_fc']:.3f}")
    print(f"up_slow_fc = {results['slow']['charge_fc']:.3f}")
    print(f"# {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.0f} s of CPU", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
