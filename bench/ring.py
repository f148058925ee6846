"""Ring oscillator bench: frequency and supply current of ring_vco with vco_vi and level_up."""

import argparse
import csv
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import measure, spice

DECK = pathlib.Path(__file__).resolve().parent / "blocks" / "ring_vco.sp"
CELLS = ["ring_vco", "vco_vi", "level_up", "ring_buf"]
BANDS = list(range(0, 32, 4)) + [31]
VCTRL = np.linspace(0.8, 1.7, 7)
CENTRE = 1.25
SKIPPED_EDGES = 4
COUNTED_EDGES = 15


def guess_ghz(band):
    """Rough frequency of a band at the window centre, only to size the run."""
    return 5.0 / (1 + 0.055 * band)


def deck(corner, band, vctrl, strength, stop, step):
    text = DECK.read_text()
    title, _, body = text.partition("\n")
    body = re.sub(r"(?m)^\.param band=.*$", f".param band={band} vctrl={vctrl:.6f} strength={strength}", body)
    body = re.sub(r"(?m)^tran .*$", f"tran {step:.4g} {stop:.4g}", body)
    body = body.replace("from=4n to=12n", f"from={stop / 3:.4g} to={stop:.4g}")

    # the deck's own count of edges fails on a short run, and the frequency is taken from ring.dat here
    body = "\n".join(line for line in body.splitlines() if not re.search(r"t_first|t_last|frequency_ghz", line))
    return f"{title}\n{spice.header(corner)}\n{spice.cells(CELLS)}\n{body}"


def run(corner, band, vctrl, strength=0, folder="runs/ring"):
    """Frequency (GHz) and supply currents (mA) of one band, VCTRL and strength code."""
    guess = guess_ghz(band)
    for attempt in range(3):
        period = 1e-9 / guess
        stop = 1.5e-9 + (SKIPPED_EDGES + COUNTED_EDGES + 2) * period
        step = min(period / 60, 4e-12)
        log = spice.run(deck(corner, band, vctrl, strength, stop, step), folder)
        waves = spice.waveforms(pathlib.Path(folder) / "ring.dat", ["ph0p", "ph0n", "isig", "icc"])
        edges = measure.crossings(waves["time"], waves["ph0p"] - waves["ph0n"])
        edges = edges[edges > 1.0e-9][SKIPPED_EDGES:]
        if edges.size >= COUNTED_EDGES:
            figures = spice.figures(log)
            return {
                "frequency_ghz": measure.frequency(edges[:COUNTED_EDGES]) / 1e9,
                "ivcc_ma": figures["ivcc_ma"],
                "ivdd_ma": figures["ivdd_ma"],
                "swing_mv": figures["swing_mv"],
            }
        if edges.size < 3:
            guess /= 2
        else:
            guess = 0.8 / 1e9 * measure.frequency(edges) if attempt else guess * 0.6
    raise spice.SimulationError(f"ring does not oscillate at band {band}, vctrl {vctrl:.3f} V in {folder}")


def frequency(corner, band, vctrl, strength, folder):
    return run(corner, band, vctrl, strength, folder)["frequency_ghz"]


def find_vctrl(corner, band, frequency_ghz, rs=0, folder="runs/ring/vctrl", tolerance=5e-4):
    """VCTRL at which a band runs at frequency_ghz, to a relative tolerance, by secant steps."""
    folder = pathlib.Path(folder)
    points = []
    vctrl = CENTRE
    for step in range(12):
        measured = frequency(corner, band, vctrl, rs, folder / f"step{step}")
        points.append((vctrl, measured))
        if abs(measured / frequency_ghz - 1) < tolerance:
            return vctrl
        if len(points) == 1:
            slope = 0.6
        else:
            (v1, f1), (v2, f2) = points[-2], points[-1]
            slope = (f2 - f1) / (v2 - v1) if v2 != v1 else 0.6
            if slope <= 0.05:
                slope = 0.6
        vctrl = float(np.clip(vctrl + (frequency_ghz - measured) / slope, 0.3, 2.2))
    raise spice.SimulationError(f"band {band} does not reach {frequency_ghz} GHz within 12 steps")


def choose_band(corner, frequency_ghz, folder="runs/ring/band"):
    """Band whose VCTRL for frequency_ghz lies nearest the window centre."""
    folder = pathlib.Path(folder)
    centre = {}

    def at_centre(band):
        if band not in centre:
            centre[band] = frequency(corner, band, CENTRE, 0, folder / f"band{band}")
        return centre[band]

    # bands slow down as the code rises, so bisect on the centre frequency
    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if at_centre(middle) > frequency_ghz:
            low = middle
        else:
            high = middle
    candidates = [band for band in (low, high) if 0 <= band <= 31]
    best, best_distance = None, None
    for band in candidates:
        if not 0.75 < at_centre(band) / frequency_ghz < 1.25:
            continue
        vctrl = find_vctrl(corner, band, frequency_ghz, 0, folder / f"vctrl{band}", tolerance=2e-3)
        distance = abs(vctrl - CENTRE)
        if best is None or distance < best_distance:
            best, best_distance = band, distance
    if best is None:
        raise spice.SimulationError(f"no band reaches {frequency_ghz} GHz")
    return best


# REALIGNMENT
RL_LOW, RL_HIGH = 1.15, 0.85   # below VCC
PULSE_WIDTH = 60e-12
PULSE_EDGE = 20e-12


def pulsed(text, centre, vcc):
    """Replace the idle realignment sources by one pulse centred at centre."""
    start = centre - PULSE_WIDTH / 2 - PULSE_EDGE / 2
    low, high = vcc - RL_LOW, vcc - RL_HIGH
    rise = f"PULSE({low} {high} {start:.6e} {PULSE_EDGE} {PULSE_EDGE} {PULSE_WIDTH - PULSE_EDGE:.6e} 1)"
    fall = f"PULSE({high} {low} {start:.6e} {PULSE_EDGE} {PULSE_EDGE} {PULSE_WIDTH - PULSE_EDGE:.6e} 1)"
    text = re.sub(r"(?m)^Vrp rp 0 .*$", f"Vrp rp 0 {rise}", text)
    return re.sub(r"(?m)^Vrn rn 0 .*$", f"Vrn rn 0 {fall}", text)


def edge_times(corner, band, vctrl, strength, folder, stop, centre=None):
    _, vcc, _ = spice.supplies(corner)
    text = deck(corner, band, vctrl, strength, stop, 1e-12)
    if centre is not None:
        text = pulsed(text, centre, vcc)
    spice.run(text, folder)
    waves = spice.waveforms(pathlib.Path(folder) / "ring.dat", ["ph0p", "ph0n", "isig", "icc"])
    return measure.crossings(waves["time"], waves["ph0p"] - waves["ph0n"])


def correction(corner, band, vctrl, strength, errors_ps, folder="runs/ring/beta"):
    """Edge shift (ps, positive: later) after one pulse, for each error (ps, positive: edge after the pulse centre)."""
    folder = pathlib.Path(folder)
    period = 1e-9 / guess_ghz(band)
    stop = 1.5e-9 + 16 * period
    free = edge_times(corner, band, vctrl, strength, folder / "free", stop)
    target = free[free > 1.5e-9 + 6 * period][0]
    later = free[free > target + 3 * period][:4]
    shifts = []
    for error in errors_ps:
        edges = edge_times(corner, band, vctrl, strength, folder / f"e{error:+.0f}", stop, centre=target - error * 1e-12)
        moved = [edges[np.argmin(abs(edges - edge))] - edge for edge in later]
        shifts.append(float(np.mean(moved)) * 1e12)
    return shifts


def beta(corner, band, vctrl, strength, error_ps=20.0, folder="runs/ring/beta"):
    """Correction per pulse and the null offset (ps) from pulses at plus and minus error_ps."""
    late, early = correction(corner, band, vctrl, strength, [error_ps, -error_ps], folder)
    slope = (late - early) / (2 * error_ps)
    return -slope, -(late + early) / 2 / slope if slope else float("nan")


# HEADROOM
def transistor_nodes():
    """Collector and emitter of every npn13G2 in ring_vco and vco_vi that is not diode-connected, as top-level nodes."""
    ports = {}
    for line in DECK.read_text().splitlines():
        words = line.split()
        if words and words[0] in ("Xring", "Xvi"):
            ports[words[-1]] = (words[0].lower(), words[1:-1])
    nodes = []
    for cell, (instance, connections) in ports.items():
        text = (spice.BUILD / f"{cell}.spice").read_text()
        header = re.search(rf"(?m)^\.subckt {cell} (.*)$", text).group(1).split()
        mapping = dict(zip(header, connections))

        def top(net):
            return mapping.get(net, f"{instance}.{net}")

        for line in text.splitlines():
            words = line.split()
            if len(words) > 5 and words[5] == "npn13G2" and words[1] != words[2]:
                nodes.append((words[0], top(words[1]), top(words[3])))
    return nodes


def vce_range(corner, band, vctrl, strength=0, folder="runs/ring/vce"):
    """The three least and three greatest collector-emitter voltages over a free-running stretch, with device names."""
    nodes = transistor_nodes()
    period = 1e-9 / guess_ghz(band)
    stop = 1.5e-9 + 8 * period
    text = deck(corner, band, vctrl, strength, stop, min(period / 60, 4e-12))
    lines = [f"let vce{index} = v({collector}) - v({emitter})" for index, (_, collector, emitter) in enumerate(nodes)]
    probe = "\n".join(lines)
    vectors = " ".join(f"vce{index}" for index in range(len(nodes)))
    text = text.replace("wrdata ring.dat", f"{probe}\nwrdata vce.dat {vectors}\nwrdata ring.dat")
    spice.run(text, folder)
    data = np.loadtxt(pathlib.Path(folder) / "vce.dat", ndmin=2)
    time = data[:, 0]
    keep = time > stop / 3
    values = data[keep][:, 1::2]
    least, most = values.min(axis=0), values.max(axis=0)
    names = [name for name, _, _ in nodes]
    return sorted(zip(least.tolist(), names))[:3], sorted(zip(most.tolist(), names))[-3:]


def sweep(corner, folder, bands=BANDS, points=VCTRL, workers=2):
    folder = pathlib.Path(folder)
    jobs = [(band, vctrl) for band in bands for vctrl in points]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: run(corner, job[0], job[1], 0, folder / f"b{job[0]}_v{job[1]:.3f}"), jobs))
    return [dict(band=band, vctrl=vctrl, **result) for (band, vctrl), result in zip(jobs, results)]


def plot(rows, path, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted({row["band"] for row in rows}):
        curve = [row for row in rows if row["band"] == band]
        axes.plot([row["vctrl"] for row in curve], [row["frequency_ghz"] for row in curve], marker="o", ms=3, label=f"band {band}")
    axes.axhspan(2.4, 3.2, color="0.9")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"ring_vco tuning curves, {corner}")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="tuning curves of ring_vco")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default="runs/ring")
    parser.add_argument("--plot", help="PNG of the tuning curves")
    parser.add_argument("--csv", help="CSV of the tuning curves")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()

    try:
        rows = sweep(arguments.corner, arguments.dir, workers=arguments.workers)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    if arguments.csv:
        with open(arguments.csv, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    if arguments.plot:
        plot(rows, arguments.plot, arguments.corner)
    for row in rows:
        print(f"# band {row['band']:2d} vctrl {row['vctrl']:.3f} V  {row['frequency_ghz']:.4f} GHz  {row['ivcc_ma']:.3f} mA")
    print(f"fmin_ghz = {min(row['frequency_ghz'] for row in rows):.4f}")
    print(f"fmax_ghz = {max(row['frequency_ghz'] for row in rows):.4f}")
    print(f"power_mw = {max(row['ivcc_ma'] * spice.supplies(arguments.corner)[1] + row['ivdd_ma'] * spice.supplies(arguments.corner)[0] for row in rows):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
