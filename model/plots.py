import argparse
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import logic, loop
from model.parameters import Parameters

ROOT = pathlib.Path(__file__).resolve().parents[1]
LABELS = {"ring_white": "ring, white", "ring_flicker": "ring tails, flicker", "tail_and_bias": "vco_vi and mirrors",
          "filter": "filter R1", "pump": "pump", "reference": "reference (assumed profile)"}


def jitter_transfer(fitted, path, coefficients):
    parameters = Parameters(fitted)
    frequency = np.geomspace(1e4, 0.5 / loop.PERIOD, 400)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for n in (24, 28, 32):
        band = parameters.search(n)[0]
        code = logic.trim_code(coefficients, band, n)
        a_matrix, b_reference, _, _ = parameters.system(band, code, n)
        gain = 20 * np.log10(np.abs(loop.transfer(a_matrix, b_reference, frequency)))
        bandwidth, peak = loop.bandwidth_and_peaking(a_matrix, b_reference)
        axes.semilogx(frequency, gain, label=f"N = {n}, band {band}, code {code}: {bandwidth / 1e6:.2f} MHz, {peak:.2f} dB")
    axes.axhline(-3, color="0.6", lw=0.8, ls="--")
    axes.axvspan(4e6, 6e6, color="0.92")
    axes.set_ylim(-20, 3)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("jitter transfer (dB)")
    axes.set_title(f"Loop model, {fitted['corner']} full fit, trim reset values (schematic)", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path)


def phase_noise(fitted, path):
    spectra = fitted["spectra"]
    frequency = np.asarray(spectra["frequency_hz"])
    rms = fitted["results"]["jitter"][str(spectra["n"])]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    total = np.zeros_like(frequency)
    for name, values in spectra["dbc"].items():
        values = np.asarray(values)
        total += 10 ** (values / 10)
        axes.semilogx(frequency, values, label=f"{LABELS.get(name, name)}: {rms[name]:.3f} ps")
    axes.semilogx(frequency, 10 * np.log10(total), color="k", lw=1.5, label=f"total: {rms['total_ps']:.3f} ps")
    axes.set_ylim(-160, -80)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise at the ring (dBc/Hz)")
    axes.set_title(f"Estimate at N = {spectra['n']}, {fitted['corner']}, rms over 10 kHz to 50 MHz (schematic)", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter transfer and phase noise plots")
    parser.add_argument("fitted", nargs="?", default=str(ROOT / "model" / "fitted" / "tt.json"))
    parser.add_argument("--jtf", default=str(ROOT / "doc" / "jitter_transfer.png"))
    parser.add_argument("--trim", default=str(ROOT / "model" / "fitted" / "trim.json"))
    parser.add_argument("--noise", help="also plot the phase noise of a fit that holds the jitter spectra")
    arguments = parser.parse_args(argv)
    fitted = json.loads(pathlib.Path(arguments.fitted).read_text())
    trim = json.loads(pathlib.Path(arguments.trim).read_text())
    jitter_transfer(fitted, arguments.jtf, (trim["a"], trim["b"], trim["c"]))
    if arguments.noise:
        if "spectra" not in fitted:
            print(f"{arguments.fitted} holds no jitter spectra", file=sys.stderr)
            return 1
        phase_noise(fitted, arguments.noise)
    return 0


if __name__ == "__main__":
    sys.exit(main())
