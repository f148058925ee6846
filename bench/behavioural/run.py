"""Run the behavioural loop deck at one corner and report how it settles."""

import argparse
import pathlib
import resource
import sys

import numpy as np

from bench import spice

HERE = pathlib.Path(__file__).resolve().parent
SIGNALS = ["ref_pfd", "fb_pfd", "vctrl", "clk_out_p", "clk_out_n"]


def deck(path, corner):
    title, _, rest = path.read_text().partition("\n")
    cells = "\n".join(cell.read_text() for cell in sorted(HERE.glob("*.spice")))
    return f"{title}\n{spice.header(corner)}\n{cells}\n{rest}"


def rising(time, signal, level):
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settling(folder, corner):
    """Per reference cycle: the detector's phase error (fb minus ref) and VCTRL at the reference edge."""
    wave = spice.waveforms(folder / "loop.txt", SIGNALS)
    vdd, _, _ = spice.supplies(corner)
    time = wave["time"]
    reference = rising(time, wave["ref_pfd"], vdd / 2)
    feedback = rising(time, wave["fb_pfd"], vdd / 2)
    if len(reference) < 12 or len(feedback) < 12:
        raise spice.SimulationError(f"only {len(reference)} reference and {len(feedback)} feedback edges")
    error = np.array([feedback[np.argmin(abs(feedback - edge))] - edge for edge in reference])
    vctrl = np.interp(reference, time, wave["vctrl"])
    output = rising(time, wave["clk_out_p"] - wave["clk_out_n"], 0.0)
    late = output[output > reference[-11]]
    frequency = (len(late) - 1) / (late[-1] - late[0])
    return reference, error, vctrl, frequency


def main():
    parser = argparse.ArgumentParser(description="run the behavioural loop deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(spice.ROOT / "runs" / "behavioural" / "loop"))
    parser.add_argument("--deck", default=str(HERE / "loop.sp"))
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.dir)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log = spice.run(deck(pathlib.Path(arguments.deck), arguments.corner), folder)
        reference, error, vctrl, frequency = settling(folder, arguments.corner)
    except spice.SimulationError as problem:
        print(problem, file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    print("cycle  ref_edge_ns  error_ps  vctrl_v")
    for cycle, (edge, offset, level) in enumerate(zip(reference, error, vctrl)):
        print(f"{cycle:5d}  {edge * 1e9:11.3f}  {offset * 1e12:8.2f}  {level:.5f}")
    for name, value in spice.figures(log).items():
        print(f"{name} = {value:.6g}")
    print(f"cycles = {len(reference)}")
    print(f"error_first_ps = {error[0] * 1e12:.3f}")
    print(f"error_last_ps = {error[-1] * 1e12:.3f}")
    print(f"error_peak_last10_ps = {np.max(abs(error[-10:])) * 1e12:.3f}")
    print(f"vctrl_last_v = {vctrl[-1]:.5f}")
    print(f"vctrl_change_last10_mv = {(np.max(vctrl[-10:]) - np.min(vctrl[-10:])) * 1e3:.3f}")
    print(f"clk_out_ghz = {frequency * 1e-9:.6f}")
    print(f"cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
